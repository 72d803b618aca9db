import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import merge_parallel  # noqa: E402


def merged_case():
    with open(os.path.join(ROOT, "tests", "cases", "extracted_fingers.spice")) as handle:
        return merge_parallel.merge(handle.read().splitlines())


def devices(lines):
    return [merge_parallel.parse(line) for line in lines if line.startswith("Xm")]


def test_fingers_with_drain_and_source_exchanged_are_one_device():
    nfets = [device for device in devices(merged_case()) if device[1] == "sky130_fd_pr__nfet_01v8"]
    assert len(nfets) == 1
    nets, _, params = nfets[0]
    assert nets == ["out", "in", "vss", "vss"]
    assert params["m"] == "2" and params["mult"] == "2"
    # the second finger's drain is vss, so its source junction joins the drain side
    assert float(params["ad"]) == pytest.approx((0.2 + 0.1) / 2)
    assert float(params["as"]) == pytest.approx((0.1 + 0.3) / 2)
    assert float(params["pd"]) == pytest.approx((1.9 + 1.1) / 2)
    assert float(params["ps"]) == pytest.approx((1.1 + 2.9) / 2)


def test_devices_on_other_nets_stay_apart():
    pfets = [device for device in devices(merged_case()) if device[1] == "sky130_fd_pr__pfet_01v8"]
    assert len(pfets) == 2
    assert all("m" not in params for _, _, params in pfets)


def test_capacitor_units_merge_only_in_the_same_orientation():
    mims = [device for device in devices(merged_case()) if device[1] == "sky130_fd_pr__cap_mim_m3_1"]
    assert sorted(params.get("m", "1") for _, _, params in mims) == ["1", "2"]


def test_wiring_capacitors_and_ports_are_kept():
    lines = merged_case()
    assert "Cw0 vss out 1.5e-15" in lines
    assert ".subckt stage vdd vss in out" in lines
    assert lines[-1] == ".ends stage"


def test_a_device_outside_a_subcircuit_is_refused():
    with pytest.raises(SystemExit):
        merge_parallel.merge(["X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15"])
