import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import drive  # noqa: E402


def test_halve_steps_in_every_form():
    deck = "\n".join([
        ".control",
        "set tran_step = 20p",
        "set step_periods = 300",
        "tran 19.51p 3.2e-06",
        "  tran 20p 400n",
        "echo tran 20p is a comment here",
        ".endc",
    ])
    halved = drive.halve_steps(deck).splitlines()
    assert halved[1] == "set tran_step = 10p"
    assert halved[2] == "set step_periods = 600"
    assert halved[3] == "tran 9.755p 3.2e-06"
    assert halved[4] == "  tran 10p 400n"
    assert halved[5] == "echo tran 20p is a comment here"


def test_halve_steps_leaves_other_lines():
    deck = "vclk clk 0 pulse(0 1.8 0 20p 20p 1n 2n)\n.tran 20p 1u\n"
    assert drive.halve_steps(deck) == deck


def test_inline_leaves_out_a_file_that_the_netlist_holds(tmp_path, monkeypatch):
    block = tmp_path / "block.sp"
    block.write_text(".subckt block a b\nr1 a b 1k\n.ends block\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n.include {block}\nxblock 1 0 block\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a\n.ends other\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert ".subckt block" in drive.inline(str(deck))
    netlist.write_text(".subckt other a\n.ends other\n.SUBCKT Block a b\nc1 a b 1f\n.ends\n")
    text = drive.inline(str(deck))
    assert ".subckt block" not in text
    assert "xblock 1 0 block" in text


def test_inline_refuses_a_missing_netlist(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text(".subckt block a b\n.ends block\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(drive.MeasurementError):
        drive.inline(str(deck))
