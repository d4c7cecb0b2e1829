import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_bench  # noqa: E402
from regulator_fit import measure  # noqa: E402

VDD = 3.3


# recovery error of each edge

def test_edge_errors_against_own_time():
    transistor = {"fast": {"falling": 30.0, "rising": 20.0}, "lp": {"falling": 100.0, "rising": 40.0}}
    model = {"fast": {"falling": 33.0, "rising": 25.0}, "lp": {"falling": 85.0, "rising": 44.0}}
    errors = model_bench.edge_errors(transistor, model)
    assert errors[("fast", "falling")] == pytest.approx(10.0)
    assert errors[("fast", "rising")] == pytest.approx(25.0)
    assert errors[("lp", "falling")] == pytest.approx(15.0)
    assert errors[("lp", "rising")] == pytest.approx(10.0)
    assert model_bench.recovery_error(transistor, model) == pytest.approx(25.0)


def test_edge_errors_floor_and_cap():
    # an edge under the floor is taken at 10 ns, and never longer than the slower edge
    transistor = {"lp": {"falling": 95.0, "rising": 2.8}, "fast": {"falling": 6.0, "rising": 0.0}}
    model = {"lp": {"falling": 95.0, "rising": 2.2}, "fast": {"falling": 6.0, "rising": 3.0}}
    errors = model_bench.edge_errors(transistor, model)
    assert errors[("lp", "rising")] == pytest.approx(6.0)
    assert errors[("fast", "rising")] == pytest.approx(50.0)


def test_recovery_error_worst_in_both_orders():
    transistor = {"fast": {"falling": 30.0, "rising": 2.0}, "lp": {"falling": 100.0, "rising": 4.0}}
    model = {"fast": {"falling": 33.0, "rising": 2.0}, "lp": {"falling": 85.0, "rising": 4.0}}
    assert model_bench.recovery_error(transistor, model) == pytest.approx(15.0)
    swapped = {"fast": transistor["lp"], "lp": transistor["fast"]}
    assert model_bench.recovery_error(swapped, {"fast": model["lp"], "lp": model["fast"]}) == pytest.approx(15.0)
    model["fast"]["rising"] = 11.0
    assert model_bench.recovery_error(transistor, model) == pytest.approx(90.0)


def test_recovery_error_is_never_looser_than_against_the_slower_edge():
    transistor = {"fast": {"falling": 30.0, "rising": 12.0}}
    for rising in (0.0, 5.0, 12.0, 20.0, 60.0):
        model = {"fast": {"falling": 30.0, "rising": rising}}
        slower = 100 * abs(rising - 12.0) / 30.0
        assert model_bench.recovery_error(transistor, model) >= slower - 1e-12


def test_edge_errors_bad_input_fails():
    flat = {"fast": {"falling": 0.0, "rising": 0.0}}
    with pytest.raises(measure.MeasureError, match="never leaves"):
        model_bench.edge_errors(flat, flat)
    with pytest.raises(measure.MeasureError, match="both give"):
        model_bench.edge_errors({"fast": {"falling": 30.0, "rising": 1.0}}, {"lp": {"falling": 30.0, "rising": 1.0}})
    with pytest.raises(measure.MeasureError, match="both give"):
        model_bench.edge_errors({"fast": {"falling": 30.0}}, {"fast": {"falling": 30.0}})


# a reset in a whole-column trace

def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def reset_trace(mode_edges=(), dips=()):
    """A trace with RDRX high from 1 to 3.02 us and RSTX from 1.01 to 3.01 us. RDR crosses its
    midpoint at 1.002 and 3.025 us, where ERDR dips 50 mV (20 ns tail) and rises 20 mV (40 ns tail).
    MODE toggles at each of mode_edges, and each (time, depth) in dips adds a 1 ns dip."""
    time = np.arange(0, 6e-6, 0.25e-9)
    rdrx = ramp(time, 1e-6, 1e-9, 0, VDD) - ramp(time, 3.02e-6, 1e-9, 0, VDD)
    rstx = ramp(time, 1.01e-6, 1e-9, 0, VDD) - ramp(time, 3.01e-6, 1e-9, 0, VDD)
    erdr = np.full(len(time), 1.4)
    after = time >= 1.002e-6
    erdr[after] -= 0.05 * np.exp(-(time[after] - 1.002e-6) / 20e-9)
    after = time >= 3.025e-6
    erdr[after] += 0.02 * np.exp(-(time[after] - 3.025e-6) / 40e-9)
    for at, depth in dips:
        erdr -= depth * np.clip(1 - np.abs(time - at) / 1e-9, 0, 1)
    rdr = VDD - ramp(time, 1.0015e-6, 1e-9, 0, VDD - 1.4) + ramp(time, 3.0245e-6, 1e-9, 0, VDD - 1.4)
    mode = np.zeros(len(time))
    for edge in mode_edges:
        mode = np.where(time >= edge, VDD - mode, mode)
    return {"time": time, "mode_in": mode, "rdrx_in": rdrx, "rstx_in": rstx, "vdd": np.full(len(time), VDD),
            "rdr": rdr, "erdr": erdr}


def test_condition_known_answer():
    found = model_bench.condition(reset_trace(), 0, "test")
    assert found["falling"] == pytest.approx(20 * np.log(5), rel=0.01)
    assert found["rising"] == pytest.approx(40 * np.log(2), rel=0.01)
    assert found["lowest"] == pytest.approx(1.35, abs=1e-4)


def test_condition_window_follows_the_mode_edges():
    # a dip after a MODE edge before the reset counts, one after the MODE edge that follows does not
    data = reset_trace(mode_edges=(0.5e-6, 4.5e-6), dips=((0.6e-6, 0.08), (5e-6, 0.2)))
    at = model_bench.reset_window(data, 0)
    assert at["start"] == pytest.approx(0.5e-6, abs=1e-9)
    assert at["stop"] == pytest.approx(4.5e-6 - model_bench.MODE_GUARD, abs=1e-9)
    assert at["rdr_fall"] == pytest.approx(1.002e-6, abs=1e-10)
    assert at["rdr_rise"] == pytest.approx(3.025e-6, abs=1e-10)
    assert model_bench.condition(data, 0, "test")["lowest"] == pytest.approx(1.32, abs=1e-4)
    plain = model_bench.reset_window(reset_trace(dips=((5e-6, 0.2),)), 0)
    assert plain["start"] == pytest.approx(1e-6, abs=1e-9)
    assert model_bench.condition(reset_trace(dips=((5e-6, 0.2),)), 0, "test")["lowest"] == pytest.approx(1.2, abs=1e-4)


def test_condition_bad_traces_fail():
    data = reset_trace()
    with pytest.raises(measure.MeasureError, match="none has index 1"):
        model_bench.condition(data, 1, "test")
    flat = dict(data, rdrx_in=np.zeros(len(data["time"])))
    with pytest.raises(measure.MeasureError, match="never goes high"):
        model_bench.condition(flat, 0, "test")
    stuck = dict(data, rdr=np.full(len(data["time"]), VDD))
    with pytest.raises(measure.MeasureError, match="RDR falling edge"):
        model_bench.condition(stuck, 0, "test")


def test_read_trace_needs_every_column(tmp_path, write_table):
    data = reset_trace()
    path = tmp_path / "bright_lp.txt"
    write_table(path, data)
    assert model_bench.read_trace(str(path))["erdr"] == pytest.approx(data["erdr"])
    write_table(path, {name: values for name, values in data.items() if name != "rdr"})
    with pytest.raises(measure.MeasureError, match="missing column rdr"):
        model_bench.read_trace(str(path))
    with pytest.raises(measure.MeasureError, match="missing"):
        model_bench.read_trace(str(tmp_path / "none.txt"))


def case(falling, rising, lowest):
    return {"falling": falling, "rising": rising, "lowest": lowest}


def test_unfitted_figures_known_answer():
    transistor = {"bright_lp_10ua": case(2000.0, 100.0, 0.85), "mode_lp": case(100.0, 3.0, 1.38)}
    model = {"bright_lp_10ua": case(400.0, 110.0, 1.24), "mode_lp": case(105.0, 3.0, 1.386)}
    figures = dict(model_bench.unfitted_figures(transistor, model))
    assert figures["unfitted_bright_lp_10ua_falling_error_pct"] == pytest.approx(80.0)
    assert figures["unfitted_bright_lp_10ua_rising_error_pct"] == pytest.approx(10.0)
    assert figures["unfitted_mode_lp_falling_error_pct"] == pytest.approx(5.0)
    assert figures["unfitted_bright_lp_10ua_erdr_min_difference_mv"] == pytest.approx(390.0)
    assert figures["unfitted_mode_lp_erdr_min_difference_mv"] == pytest.approx(6.0)
    assert figures["unfitted_error_pct"] == pytest.approx(80.0)
    assert figures["highlight_erdr_min_error_mv"] == pytest.approx(390.0)


def test_unfitted_figures_worst_in_both_orders():
    low = {"bright_lp_10ua": case(100.0, 50.0, 1.39), "mode_lp": case(100.0, 50.0, 1.38)}
    high = {"bright_lp_10ua": case(100.0, 50.0, 1.385), "mode_lp": case(130.0, 50.0, 1.38)}
    first = dict(model_bench.unfitted_figures(low, high))
    second = dict(model_bench.unfitted_figures(high, low))
    assert first["unfitted_error_pct"] == pytest.approx(30.0)
    assert second["unfitted_error_pct"] == pytest.approx(100 * 30 / 130)
    # the highlight figure is the size of the difference, whichever lies lower
    assert first["highlight_erdr_min_error_mv"] == pytest.approx(5.0)
    assert second["highlight_erdr_min_error_mv"] == pytest.approx(5.0)
    assert first["unfitted_bright_lp_10ua_erdr_min_difference_mv"] == pytest.approx(-5.0)
    assert second["unfitted_bright_lp_10ua_erdr_min_difference_mv"] == pytest.approx(5.0)


def test_unfitted_figures_need_the_bright_reset():
    only = {"mode_lp": case(100.0, 3.0, 1.38)}
    with pytest.raises(measure.MeasureError, match="bright_lp_10ua"):
        model_bench.unfitted_figures(only, only)


# derived decks

BENCH = """.include benches/harness.spice
vmode mode_in 0 dc {vdd}
.control
save v(erdr)
+ v(rstx_in)
tran 1n 6u 0 5n
wrdata bright_fast.txt erdr rstx_in
alter vmode dc = 0
tran 1n 6u 0 5n
wrdata bright_lp.txt erdr
+ rstx_in
.endc
.end
"""


def test_traced_body_replaces_saves_and_wrdata():
    text = model_bench.traced_body(BENCH, "bench")
    lines = text.splitlines()
    assert "+ v(rstx_in)" not in lines and "+ rstx_in" not in lines
    assert lines.count("save " + " ".join(model_bench.TRACE_NODES.values())) == 1
    columns = " ".join(model_bench.TRACE_NODES)
    assert f"wrdata bright_fast.txt {columns}" in lines and f"wrdata bright_lp.txt {columns}" in lines
    assert lines.count("let rdr = v(xdut.rdr)") == 2
    assert "alter vmode dc = 0" in lines and lines.count("tran 1n 6u 0 5n") == 2
    with pytest.raises(measure.MeasureError, match="no wrdata"):
        model_bench.traced_body(BENCH.replace("wrdata", "print"), "bench")


def test_low_power_body():
    text = model_bench.low_power_body(BENCH, "bench")
    assert "vmode mode_in 0 dc 0\n" in text and "{vdd}" not in text
    with pytest.raises(measure.MeasureError, match="vmode"):
        model_bench.low_power_body(BENCH.replace("vmode", "vmod"), "bench")


def test_column_jobs_cover_both_regulators(monkeypatch):
    jobs = model_bench.column_jobs("/run", "header.spice", {"transistor": "cells.spice", "model": "model.spice"})
    keys = [key for key, _, _ in jobs]
    assert len(keys) == len(set(keys))
    for regulator in model_bench.REGULATORS:
        assert (regulator, "reset", "lp") in keys and (regulator, "unfitted", "bright_pixel") in keys
        assert (regulator, "ac", "psrr_lp") in keys and (regulator, "ac", "zout") in keys
    decks = {key: deck for key, _, deck in jobs}
    assert ".include model.spice" in decks[("model", "ac", "psrr_lp")]
    assert "vmode mode_in 0 dc 0" in decks[("model", "ac", "psrr_lp")]
    assert "vmode mode_in 0 dc {vdd}" in decks[("transistor", "ac", "psrr_fast")]
    folders = {key: run for key, run, _ in jobs}
    assert folders[("transistor", "reset", "fast")] == "/run/transistor_fast"


# AC with the compiled model

def write_zout(path, write_table, scale=1.0):
    frequency = np.logspace(0, 9, 181)
    magnitude = scale * 2.0 / np.abs(1 + 1j * frequency / 1e6)
    write_table(path, {"frequency": frequency, "zmag": magnitude, "zphase": np.zeros(len(frequency))})


def write_psrr(path, write_table, ratio=1000.0, stop=1e8):
    frequency = np.logspace(0, np.log10(stop), 161)
    vdd = np.ones(len(frequency))
    write_table(path, {"frequency": frequency, "erdr_mag": vdd / ratio * (1 + frequency / 1e5), "vdd_mag": vdd})


def test_ac_figures_known_answer(tmp_path, write_table):
    write_zout(tmp_path / "zt.txt", write_table)
    write_zout(tmp_path / "zm.txt", write_table, scale=2.0)
    write_psrr(tmp_path / "pt.txt", write_table, ratio=1000.0)
    write_psrr(tmp_path / "pm.txt", write_table, ratio=100.0)
    transistor = {("zout", "fast"): model_bench.zout_db(str(tmp_path / "zt.txt")),
                  ("psrr", "fast"): model_bench.psrr_db(str(tmp_path / "pt.txt"))}
    model = {("zout", "fast"): model_bench.zout_db(str(tmp_path / "zm.txt")),
             ("psrr", "fast"): model_bench.psrr_db(str(tmp_path / "pm.txt"))}
    figures = dict(model_bench.ac_figures(transistor, model))
    for name in model_bench.AC_FREQUENCIES:
        assert figures[f"ac_zout_fast_{name}_error_db"] == pytest.approx(20 * np.log10(2), abs=1e-6)
        assert figures[f"ac_psrr_fast_{name}_error_db"] == pytest.approx(-20.0, abs=1e-6)
    # the transistors' PSRR at 1 MHz is 60 dB less the pole at 100 kHz
    assert model_bench.at_frequencies(transistor[("psrr", "fast")], "t")["1mhz"] == \
        pytest.approx(60 - 20 * np.log10(11), abs=0.01)
    back = dict(model_bench.ac_figures(model, transistor))
    assert back["ac_zout_fast_1mhz_error_db"] == pytest.approx(-20 * np.log10(2), abs=1e-6)


def test_ac_bad_input_fails(tmp_path, write_table):
    write_psrr(tmp_path / "short.txt", write_table, stop=1e6)
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        model_bench.at_frequencies(model_bench.psrr_db(str(tmp_path / "short.txt")), "short")
    write_zout(tmp_path / "z.txt", write_table)
    curve = model_bench.zout_db(str(tmp_path / "z.txt"))
    with pytest.raises(measure.MeasureError, match="no psrr curve"):
        model_bench.ac_figures({("psrr", "lp"): curve}, {("psrr", "fast"): curve})
    (tmp_path / "bad.txt").write_text("frequency zmag zphase\n1 2 0\n10 oops 0\n")
    with pytest.raises(measure.MeasureError):
        model_bench.zout_db(str(tmp_path / "bad.txt"))
    write_table(tmp_path / "zero.txt", {"frequency": [1.0, 10.0], "zmag": [1.0, 0.0], "zphase": [0.0, 0.0]})
    with pytest.raises(measure.MeasureError, match="positive"):
        model_bench.zout_db(str(tmp_path / "zero.txt"))
    with pytest.raises(measure.MeasureError, match="missing"):
        model_bench.psrr_db(str(tmp_path / "none.txt"))


# printed parameters

def test_parameter_figures_units():
    figures = dict(model_bench.parameter_figures({"c_supply": 4.4e-14, "fast_g1": 0.626, "fast_f1": 12.5e3,
                                                  "lp_i_b": 2.6e-6, "lp_offset": 1.65e-3,
                                                  "bn_gm_id": 14.9, "lp_n_ut1": 0.058, "lp_r_c": 33e3,
                                                  "lp_v_x": 0.82, "lp_g_ota": 6e-6, "timed_power": 2.0,
                                                  "timed_off": 0.7e-6, "i_timed": 11.4e-6, "q_timed": 4e-15}))
    assert figures["model_c_supply_pf"] == pytest.approx(0.044)
    assert figures["model_fast_g1_ms"] == pytest.approx(626)
    assert figures["model_fast_f1_khz"] == pytest.approx(12.5)
    assert figures["model_lp_i_b_ua"] == pytest.approx(2.6)
    assert figures["model_lp_offset_mv"] == pytest.approx(1.65)
    assert figures["model_bn_gm_id_per_v"] == pytest.approx(14.9)
    assert figures["model_lp_n_ut1_mv"] == pytest.approx(58)
    assert figures["model_lp_r_c_kohm"] == pytest.approx(33)
    assert figures["model_lp_v_x_v"] == pytest.approx(0.82)
    assert figures["model_lp_g_ota_ms"] == pytest.approx(6e-3)
    assert figures["model_timed_power_exponent"] == pytest.approx(2.0)
    assert figures["model_timed_off_ns"] == pytest.approx(700)
    assert figures["model_i_timed_ua"] == pytest.approx(11.4)
    assert figures["model_q_timed_fc"] == pytest.approx(4.0)
    with pytest.raises(measure.MeasureError, match="no printed unit"):
        model_bench.parameter_figures({"lp_unknown": 1.0})
