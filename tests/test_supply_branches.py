import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import supply_branches  # noqa: E402
from measure import MeasureError  # noqa: E402

NETLIST = """* block
.subckt block VDD VSS IN OUT
xsource OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollower VDD IN OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends block
.subckt other VDD VSS A
xother A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends other
"""


def write(tmp_path, text):
    path = tmp_path / "block.spice"
    path.write_text(text)
    return str(path)


def test_devices_on_vdd_by_source_or_drain(tmp_path):
    found = supply_branches.supply_devices(write(tmp_path, NETLIST), "block")
    assert found == [("xsource", "sky130_fd_pr__pfet_g5v0d10v5"), ("xfollower", "sky130_fd_pr__nfet_g5v0d10v5")]


def test_block_without_vdd_device_or_missing_fails(tmp_path):
    path = write(tmp_path, NETLIST)
    with pytest.raises(MeasureError):
        supply_branches.supply_devices(path, "other")
    with pytest.raises(MeasureError):
        supply_branches.supply_devices(path, "absent")


def test_branch_first_match_and_unmatched():
    assert supply_branches.branch_of("erdr_regulator", "xit3") == "timed"
    assert supply_branches.branch_of("erdr_regulator", "xramp_release") == "timed"
    assert supply_branches.branch_of("erdr_regulator", "xis_fast12") == "standing"
    assert supply_branches.branch_of("erdr_regulator", "xtail_fast0") == "tail"
    assert supply_branches.branch_of("erdr_regulator", "xenb_p") == "logic"
    with pytest.raises(MeasureError):
        supply_branches.branch_of("column_load", "xsink0")


def test_sum_against_the_pin():
    supply_branches.check_sum({"a": 6e-6, "b": 3.9e-6}, 10e-6)
    for pin in (5e-6, 20e-6, 0.0):
        with pytest.raises(MeasureError):
            supply_branches.check_sum({"a": 6e-6, "b": 4e-6}, pin)


def test_deck_saves_before_tran_and_writes_before_endc(tmp_path, monkeypatch):
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench\n.include benches/harness.spice\n.control\nsave v(a)\ntran 1n 1u\n"
                     "wrdata reset.txt a\n.endc\n.end\n")
    monkeypatch.setattr(supply_branches, "ROOT", str(tmp_path))
    deck = supply_branches.branch_deck("header.spice", "cells.spice", "bench.sp", ["@m.x1.m1[id]", "@m.x2.m2[id]"])
    lines = deck.splitlines()
    assert lines[0] == "* bench, supply by branch"
    assert lines.index("save @m.x1.m1[id]") < lines.index("tran 1n 1u")
    assert lines.index("let branch1 = abs(@m.x2.m2[id])") > lines.index("wrdata reset.txt a")
    assert lines.index("wrdata branches.txt branch0 branch1") < lines.index(".endc")
    assert f".include {tmp_path}/benches/harness.spice" in lines


def test_deck_without_tran_fails(tmp_path, monkeypatch):
    (tmp_path / "bench.sp").write_text("* bench\n.control\nop\n.endc\n")
    monkeypatch.setattr(supply_branches, "ROOT", str(tmp_path))
    with pytest.raises(MeasureError):
        supply_branches.branch_deck("h", "c", "bench.sp", ["@m.x[id]"])


def test_table_keeps_live_branches_and_the_pin():
    values = {f"{mode}_{figure}_ua": 0.0 for mode in ("fast", "lp") for figure, _, _, _ in supply_branches.BRANCHES}
    values.update({"fast_bias_ua": 2.0, "lp_bias_ua": 2.1, "lp_timed_ua": 1.2, "fast_total_ua": 35.5,
                   "lp_total_ua": 7.5})
    rows = supply_branches.table(values)
    assert rows[0] == "   * - IBIAS and the bench mirror's reference leg\n     - 2.00\n     - 2.10"
    assert rows[1] == "   * - timed source\n     - 0.00\n     - 1.20"
    assert rows[-1] == "   * - supply pin\n     - 35.50\n     - 7.50"
    assert len(rows) == 3
