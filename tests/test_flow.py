import os
import shutil
import sys
from decimal import Decimal

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import flow  # noqa: E402


CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def text(name):
    return flow.read_text(case(name))


def flow_folders(tmp_path, timing="flow_corner_timing.rpt", route="flow_route.json",
                 report="flow_report.json", constraints="flow_final.sdc"):
    """A finished flow's folders holding the named cases under the names the flow gives them."""
    folders = {"work": tmp_path, "RESULTS_DIR": tmp_path / "results", "LOG_DIR": tmp_path / "logs"}
    folders["RESULTS_DIR"].mkdir()
    folders["LOG_DIR"].mkdir()
    for name, target in ((timing, tmp_path / "corner_timing.rpt"),
                         (route, folders["LOG_DIR"] / "5_2_route.json"),
                         (report, folders["LOG_DIR"] / "6_report.json"),
                         (constraints, folders["RESULTS_DIR"] / "6_final.sdc")):
        if name is not None:
            shutil.copy(case(name), target)
    return {key: str(value) for key, value in folders.items()}


# known answers
def test_each_figure_from_a_finished_flow(tmp_path):
    found, slacks, own = flow.figures(flow_folders(tmp_path))
    assert found == {
        "setup_slack_ns": Decimal("-0.1312"),
        "hold_slack_ns": Decimal("0.130572"),
        "route_violations": 2,
        "period_ns": Decimal("2.5"),
        "derate_pct": Decimal("5"),
    }
    assert slacks["slow"] == {"max": Decimal("-0.1312"), "min": Decimal("0.271709")}
    assert slacks["fast"] == {"max": Decimal("1.662731"), "min": Decimal("0.130572")}
    assert own == {"setup": Decimal("-0.1312"), "hold": Decimal("0.122703")}
    flow.check_agreement(found, own)


def test_derate_is_the_smaller_side():
    # early 0.94 is 6% and late 1.05 is 5%
    assert flow.derate_percent(text("flow_final.sdc")) == Decimal("5")


def test_slack_rounds_toward_a_miss():
    assert flow.slack_text(Decimal("-0.00004")) == "-0.0001"
    assert flow.slack_text(Decimal("0.000193")) == "0.0001"
    assert flow.slack_text(Decimal("-0.1312")) == "-0.1312"


# worse corner
def test_worse_corner_slow_setup_fast_hold():
    setup, hold = flow.worst_slacks(flow.corner_slacks(text("flow_corner_timing.rpt")))
    assert setup == Decimal("-0.1312")
    assert hold == Decimal("0.130572")


def test_worse_corner_fast_setup_slow_hold():
    setup, hold = flow.worst_slacks(flow.corner_slacks(text("flow_corner_timing_swapped.rpt")))
    assert setup == Decimal("-0.02")
    assert hold == Decimal("0.04")


# failures
@pytest.mark.parametrize("missing", ["flow_corner_timing.rpt", "flow_route.json", "flow_report.json",
                                     "flow_final.sdc"])
def test_missing_report_fails(tmp_path, missing):
    names = {"timing": "flow_corner_timing.rpt", "route": "flow_route.json", "report": "flow_report.json",
             "constraints": "flow_final.sdc"}
    names = {key: (None if value == missing else value) for key, value in names.items()}
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.figures(flow_folders(tmp_path, **names))


def test_missing_corner_section_fails():
    with pytest.raises(flow.FlowError, match="no section for corner fast"):
        flow.corner_slacks(text("flow_corner_timing_no_fast.rpt"))


def test_missing_hold_line_fails():
    with pytest.raises(flow.FlowError, match="corner fast has no worst slack min"):
        flow.corner_slacks(text("flow_corner_timing_no_hold.rpt"))


def test_missing_route_key_fails():
    with pytest.raises(flow.FlowError, match="has no detailedroute__route__drc_errors"):
        flow.route_violations(case("flow_route_no_count.json"))


def test_missing_flow_slack_key_fails():
    with pytest.raises(flow.FlowError, match="has no finish__timing__hold__ws"):
        flow.flow_slacks(case("flow_report_no_hold.json"))


def test_missing_derate_fails():
    with pytest.raises(flow.FlowError, match="no late derate"):
        flow.derate_percent(text("flow_final_no_late_derate.sdc"))


def test_missing_clock_fails():
    with pytest.raises(flow.FlowError, match="create 0 clocks"):
        flow.clock_period(text("flow_final_no_clock.sdc"))


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="'0.02.9017' is not a number"):
        flow.corner_slacks(text("flow_corner_timing_garbled.rpt"))


def test_unconstrained_slack_fails():
    with pytest.raises(flow.FlowError, match="'INF' is not a number"):
        flow.corner_slacks(text("flow_corner_timing_unconstrained.rpt"))


def test_garbled_route_count_fails():
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.route_violations(case("flow_route_garbled.json"))


def test_garbled_period_fails():
    with pytest.raises(flow.FlowError, match="'2.5O00' is not a number"):
        flow.clock_period(text("flow_final_garbled_period.sdc"))


def test_unknown_derate_form_fails():
    with pytest.raises(flow.FlowError, match="derate line not understood"):
        flow.derate_percent(text("flow_final_cell_derate.sdc"))


def test_disagreement_with_the_flow_fails(tmp_path):
    found, _, own = flow.figures(flow_folders(tmp_path))
    own["hold"] = Decimal("0.09")
    with pytest.raises(flow.FlowError, match="hold slack"):
        flow.check_agreement(found, own)


def test_clearing_keeps_what_the_bench_did_not_write(tmp_path):
    for folder in flow.FLOW_FOLDERS:
        (tmp_path / folder / "sky130hd").mkdir(parents=True)
    (tmp_path / "flow.log").write_text("make\n")
    (tmp_path / "timing_slow.tcl").write_text("read_liberty x\n")
    (tmp_path / "notes.txt").write_text("kept\n")
    (tmp_path / "rtl").mkdir()
    flow.clear_work(str(tmp_path))
    assert sorted(path.name for path in tmp_path.iterdir()) == ["notes.txt", "rtl"]
