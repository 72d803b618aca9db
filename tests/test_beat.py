import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import beat  # noqa: E402


def test_stage_nets_follow_the_netlist(tmp_path, monkeypatch):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt core a\n.ends core\n.subckt ring a\n.ends ring\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt core a\nX0 xdut_s1 a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends core\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(schematic))
    assert beat.ring_net("dut", "s1") == "xdut.s1"
    assert beat.ring_net("ref", "ring_tap") == "ref_ring_tap"
    monkeypatch.setenv("SIGNOFF_NETLIST", str(extracted))
    assert beat.ring_net("dut", "s1") == "xdut_s1"
    assert beat.ring_net("ref", "s10") == "xref_s10"
