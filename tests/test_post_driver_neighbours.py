import os
import subprocess
import sys

import pytest

from test_posts import ROOT, Piecewise

VDD, ERDR, MICRO = 3.3, 1.4, 1e-6
ORDER = ["rdrx", "rstx", "vdd", "rdr", "erdr", "pullup_gate", "pass_gate", "vdd_current", "erdr_current",
         "pullup_current", "pass_current"]

DRIVER = """* The cells of bench driver_neighbours
.subckt rdr_driver VDD VSS RDRX LIN LOG ERDR RDR
xinputp INVERTED RDRX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5
xpullup RDR PULLUP_GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 ; pull-up
xpass RDR PASS_GATE ERDR VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
.ends rdr_driver
"""

EXTRACTED = """* rdr_driver, extracted by Magic
.subckt rdr_driver VDD VSS RDRX LIN LOG ERDR RDR
X2 VDD pullup_gate RDR VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X6 ERDR pass_gate RDR VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.9 pd=20.58
+ as=2.9 ps=20.58 w=10 l=0.5
Cw0 ERDR RDR 9.8e-16
.ends rdr_driver
"""

COPIES = """driver_neighbours
xpullup_copy copy_rdr copy_pullup_gate copy_vdd copy_vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58
xpass_copy copy_rdr copy_pass_gate copy_erdr 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
.end
"""


def neighbour_columns(edges, starts=(100, 1100), width=220, end=2000, rstx_lead=10, rstx_trail=10):
    """Resets with known answers, times in ns and currents in uA, so each area is in fC.

    RDRX crosses half of VDD at P and at Q = P + width, RSTX at P + lead and Q - trail. Each
    edge has a delay d (RDR crosses its midpoint at d, d at least 1.7), a kick above VDD
    (falling edge) or below ERDR (rising edge) at 0.3 ns, VDD and ERDR currents as 1 ns
    plateaus with 1 ns ramps (areas twice the plateau) and a crowbar: a pass pulse of height h
    inside the pull-up's 100 uA plateau, area 0.1 h, before the pass's own pulse.
    """
    trace = Piecewise()
    trace.add("vdd", (0, VDD))
    trace.add("erdr", (0, ERDR))
    trace.add("rdr", (0, VDD))
    for name in ("rdrx", "rstx", "pullup_gate", "pass_gate", "vdd_current", "erdr_current", "pullup_current",
                 "pass_current"):
        trace.add(name, (0, 0.0))

    for index, start in enumerate(starts):
        fall, rise = edges[2 * index], edges[2 * index + 1]
        stop = start + width
        trace.add("rdrx", (start - 0.5, 0), (start + 0.5, VDD), (stop - 0.5, VDD), (stop + 0.5, 0))
        for gate in ("pullup_gate", "pass_gate"):
            trace.add(gate, (start, 0), (start + 1, VDD), (stop, VDD), (stop + 1, 0))
        trace.add("rstx", (start + rstx_lead - 0.5, 0), (start + rstx_lead + 0.5, VDD),
                  (stop - rstx_trail - 0.5, VDD), (stop - rstx_trail + 0.5, 0))
        trace.add("rdr", (start, VDD), (start + 0.3, VDD + fall["kick"]), (start + 0.6, VDD),
                  (start + fall["delay"] - 1, VDD), (start + fall["delay"] + 1, ERDR),
                  (stop, ERDR), (stop + 0.3, ERDR - rise["kick"]), (stop + 0.6, ERDR),
                  (stop + rise["delay"] - 1, ERDR), (stop + rise["delay"] + 1, VDD))
        for at, values in ((start, fall), (stop, rise)):
            for name in ("vdd", "erdr"):
                level = values[name] * MICRO
                trace.add(f"{name}_current", (at + 1, 0), (at + 2, level), (at + 3, level), (at + 4, 0))
            trace.add("pullup_current", (at + 0.4, 0), (at + 0.5, 100 * MICRO), (at + 1.5, 100 * MICRO),
                      (at + 1.6, 0))
            overlap = values.get("pass_sign", 1) * values["crowbar"] * MICRO
            trace.add("pass_current", (at + 0.7, 0), (at + 0.8, overlap), (at + 0.9, 0), (at + 1.6, 0),
                      (at + 1.7, 100 * MICRO), (at + 2.6, 100 * MICRO), (at + 2.7, 0))
    return trace.columns(ORDER, end)


def edge(delay, kick, vdd, erdr, crowbar):
    return dict(delay=delay, kick=kick, vdd=vdd, erdr=erdr, crowbar=crowbar)


def standard_edges():
    return [edge(delay=2.0, kick=0.55, vdd=41.0, erdr=-40.0, crowbar=20.0),
            edge(delay=1.8, kick=0.35, vdd=72.0, erdr=10.0, crowbar=0.0),
            edge(delay=2.4, kick=0.57, vdd=40.5, erdr=-41.0, crowbar=30.0),
            edge(delay=1.9, kick=0.37, vdd=73.0, erdr=9.5, crowbar=10.0)]


def write_run(folder, write_table, columns, driver=DRIVER, copies=COPIES):
    write_table(folder / "driver_neighbours.txt", columns)
    if driver is not None:
        (folder / "cells.spice").write_text(driver)
    if copies is not None:
        (folder / "run.sp").write_text(copies)


def run_neighbours(run_post, tmp_path, write_table, edges=None, **options):
    write_run(tmp_path, write_table, neighbour_columns(edges or standard_edges(), **options))
    return run_post("post_driver_neighbours", tmp_path)


def test_neighbours_known_run(run_post, tmp_path, write_table):
    code, figures, errors = run_neighbours(run_post, tmp_path, write_table)
    assert code == 0, errors
    assert list(figures)[:4] == ["crowbar_fc", "delay_ns", "above_vdd_mv", "below_erdr_mv"]
    expected = {
        "crowbar_fc": 3.0, "delay_ns": 2.4, "above_vdd_mv": 570.0, "below_erdr_mv": 370.0,
        "vdd_charge_fc_fall_0": 82.0, "erdr_charge_fc_fall_0": -80.0, "crowbar_fc_fall_0": 2.0,
        "delay_ns_fall_0": 2.0, "above_vdd_mv_fall_0": 550.0, "below_erdr_mv_fall_0": 0.0,
        "vdd_charge_fc_rise_0": 144.0, "erdr_charge_fc_rise_0": 20.0, "crowbar_fc_rise_0": 0.0,
        "delay_ns_rise_0": 1.8, "above_vdd_mv_rise_0": 0.0, "below_erdr_mv_rise_0": 350.0,
        "vdd_charge_fc_fall_1": 81.0, "erdr_charge_fc_fall_1": -82.0, "crowbar_fc_fall_1": 3.0,
        "delay_ns_fall_1": 2.4, "above_vdd_mv_fall_1": 570.0, "below_erdr_mv_fall_1": 0.0,
        "vdd_charge_fc_rise_1": 146.0, "erdr_charge_fc_rise_1": 19.0, "crowbar_fc_rise_1": 1.0,
        "delay_ns_rise_1": 1.9, "above_vdd_mv_rise_1": 0.0, "below_erdr_mv_rise_1": 370.0,
    }
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-6, abs=1e-6), name


@pytest.mark.parametrize("first, second", [(40.0, 10.0), (10.0, 40.0)])
def test_neighbours_worst_crowbar_either_order(run_post, tmp_path, write_table, first, second):
    edges = standard_edges()
    edges[0]["crowbar"], edges[3]["crowbar"] = first, second
    code, figures, errors = run_neighbours(run_post, tmp_path, write_table, edges)
    assert code == 0, errors
    assert figures["crowbar_fc"] == pytest.approx(0.1 * max(first, second, 30.0), rel=1e-6)


@pytest.mark.parametrize("first, second", [(4.5, 1.8), (1.8, 4.5)])
def test_neighbours_worst_delay_either_order(run_post, tmp_path, write_table, first, second):
    edges = standard_edges()
    edges[0]["delay"], edges[3]["delay"] = first, second
    code, figures, errors = run_neighbours(run_post, tmp_path, write_table, edges)
    assert code == 0, errors
    assert figures["delay_ns"] == pytest.approx(4.5, abs=1e-6)


def test_neighbours_crowbar_needs_both_currents_towards_erdr(run_post, tmp_path, write_table):
    # the pass carrying ERDR's charge back into RDR while the pull-up conducts is no crowbar
    edges = standard_edges()
    edges[2]["pass_sign"] = -1
    code, figures, errors = run_neighbours(run_post, tmp_path, write_table, edges)
    assert code == 0, errors
    assert figures["crowbar_fc_fall_1"] == pytest.approx(0.0, abs=1e-9)
    assert figures["crowbar_fc"] == pytest.approx(2.0, rel=1e-6)


def test_neighbours_notes_an_edge_past_its_window(run_post, tmp_path, write_table):
    edges = standard_edges()
    edges[1]["delay"] = 9.0
    code, figures, errors = run_neighbours(run_post, tmp_path, write_table, edges)
    assert code == 0, errors
    assert figures["delay_ns"] == pytest.approx(9.0, abs=1e-6)
    assert "past its charge window" in errors


def test_neighbours_reads_the_extracted_driver(run_post, tmp_path, write_table):
    write_run(tmp_path, write_table, neighbour_columns(standard_edges()), driver=EXTRACTED)
    code, figures, errors = run_post("post_driver_neighbours", tmp_path)
    assert code == 0, errors
    assert figures["crowbar_fc"] == pytest.approx(3.0, rel=1e-6)


def test_bench_copies_match_the_driver_schematic():
    post = pytest.importorskip("post_driver_neighbours")
    driver = post.driver_devices(os.path.join(ROOT, "spice", "rdr_driver.spice"))
    copies = post.copy_devices(os.path.join(ROOT, "benches", "driver_neighbours.sp"))
    assert driver == copies


@pytest.mark.parametrize("driver, reason", [
    (DRIVER.replace("w=10 l=0.5", "w=12 l=0.5"), "pass copy is 10/0.5 um but the driver's pass device is 12/0.5 um"),
    (DRIVER.replace("l=0.5 ad=0.58", "l=1 ad=0.58"), "pullup copy is 2/0.5 um"),
    (DRIVER.replace(".ends", "xpass2 RDR PASS_GATE ERDR VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5\n.ends"),
     "holds 2 pass devices"),
    (DRIVER.replace("RDR PULLUP_GATE VDD", "RDR INVERTED VDD"), "gate on inverted"),
    (DRIVER.replace("xpass RDR", "xpass RDR_INT"), "holds 0 pass devices"),
    (DRIVER.replace("w=10 l=0.5", "w=10"), "xpass has no readable l"),
    (None, "cells.spice is missing"),
])
def test_neighbours_fails_on_a_stale_copy(run_post, tmp_path, write_table, driver, reason):
    write_run(tmp_path, write_table, neighbour_columns(standard_edges()), driver=driver)
    code, figures, errors = run_post("post_driver_neighbours", tmp_path)
    assert code != 0 and figures == {}
    assert reason in errors


def test_neighbours_fails_without_the_deck(run_post, tmp_path, write_table):
    write_run(tmp_path, write_table, neighbour_columns(standard_edges()), copies=None)
    code, figures, errors = run_post("post_driver_neighbours", tmp_path)
    assert code != 0 and figures == {} and "run.sp is missing" in errors


@pytest.mark.parametrize("lead, trail, reason", [(6, 10, "inside the falling edge's window"),
                                                 (10, 1, "inside the rising edge's window"),
                                                 (None, 10, "1 RSTX pulses for 2 RDRX pulses")])
def test_neighbours_fails_on_wrong_timing(run_post, tmp_path, write_table, lead, trail, reason):
    columns = neighbour_columns(standard_edges(), rstx_lead=lead or 10, rstx_trail=trail)
    if lead is None:
        columns["rstx"][columns["time"] > 1000e-9] = 0.0
    write_run(tmp_path, write_table, columns)
    code, figures, errors = run_post("post_driver_neighbours", tmp_path)
    assert code != 0 and figures == {} and reason in errors


@pytest.mark.parametrize("gate, level", [("pass_gate", 0.0), ("pullup_gate", 0.0), ("pass_gate", VDD)])
def test_neighbours_fails_when_a_copy_gate_does_not_follow(run_post, tmp_path, write_table, gate, level):
    # a copy's gate stuck at either rail would make its current meaningless
    columns = neighbour_columns(standard_edges())
    columns[gate][:] = level
    write_run(tmp_path, write_table, columns)
    code, figures, errors = run_post("post_driver_neighbours", tmp_path)
    assert code != 0 and figures == {} and f"the {gate} copy does not follow RDRX" in errors


def test_neighbours_fails_when_rdr_never_falls(run_post, tmp_path, write_table):
    columns = neighbour_columns(standard_edges())
    columns["rdr"] = columns["vdd"].copy()
    write_run(tmp_path, write_table, columns)
    code, figures, errors = run_post("post_driver_neighbours", tmp_path)
    assert code != 0 and figures == {} and "RDR's fall in reset 0" in errors


def test_neighbours_fails_on_missing_column(run_post, tmp_path, write_table):
    columns = neighbour_columns(standard_edges())
    del columns["pass_current"]
    write_run(tmp_path, write_table, columns)
    code, figures, errors = run_post("post_driver_neighbours", tmp_path)
    assert code != 0 and figures == {} and "missing column pass_current" in errors


def test_neighbours_fails_on_garbled_table(run_post, tmp_path):
    (tmp_path / "driver_neighbours.txt").write_text(" ".join(["time"] + ORDER) + "\n"
                                                    + " ".join(["0"] * 12) + "\n" + " ".join(["1e-9"] * 11) + " x\n")
    (tmp_path / "cells.spice").write_text(DRIVER)
    (tmp_path / "run.sp").write_text(COPIES)
    code, figures, errors = run_post("post_driver_neighbours", tmp_path)
    assert code != 0 and figures == {} and "line 3" in errors


def test_neighbours_fails_on_empty_folder(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "benches/post_driver_neighbours.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0 and result.stdout == ""
    assert "driver_neighbours.txt is missing" in result.stderr
