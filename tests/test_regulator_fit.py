import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_bench  # noqa: E402
import regulator_fit as fit  # noqa: E402
from regulator_fit import measure  # noqa: E402


# vector fit

def synthetic_admittance(frequency):
    s = 2j * np.pi * frequency
    return s * 0.6e-12 + 0.4e-3 + 0.6 / (1 + s / (2 * np.pi * 12e3)) - 3e-3 / (1 + s / (2 * np.pi * 1.1e6))


def test_vector_fit_recovers_branches():
    frequency = np.logspace(0, 9, 181)
    s = 2j * np.pi * frequency
    admittance = synthetic_admittance(frequency)
    result = fit.vector_fit(s, admittance, fit.starting_poles(frequency, 2), 1 / np.abs(admittance))
    assert result["capacitance"] == pytest.approx(0.6e-12, rel=0.01)
    assert result["direct"] == pytest.approx(0.4e-3, rel=0.01)
    (g1, f1), (g2, f2) = result["branches"]
    assert f1 < f2
    assert (g1, f1) == (pytest.approx(0.6, rel=0.01), pytest.approx(12e3, rel=0.01))
    assert (g2, f2) == (pytest.approx(-3e-3, rel=0.01), pytest.approx(1.1e6, rel=0.01))
    assert np.allclose(fit.evaluate(result, s), admittance, rtol=1e-3)


def test_vector_fit_with_fixed_capacitance():
    frequency = np.logspace(0, 9, 181)
    s = 2j * np.pi * frequency
    admittance = synthetic_admittance(frequency)
    result = fit.vector_fit(s, admittance, fit.starting_poles(frequency, 2), 1 / np.abs(admittance),
                            capacitance=0.6e-12)
    assert result["capacitance"] == 0.6e-12
    assert result["branches"][0][0] == pytest.approx(0.6, rel=0.01)


# load limits

def sweep(limit, direction):
    current = np.linspace(0, 2 * limit, 201)
    moved = np.where(current < limit, 1e-3 * current / limit, 0.2 * (current - limit) / limit * 10 + 1e-3)
    return current, (1.4 - moved if direction == "source" else 1.4 + moved)


@pytest.mark.parametrize("direction", ["source", "sink"])
def test_limit_current_known_answer(direction):
    current, erdr = sweep(30e-6, direction)
    found = fit.limit_current(current, erdr, direction)
    assert found == pytest.approx(30e-6 * (1 + 0.049 / 2), rel=0.01)


def test_limit_current_direction_matters():
    current, erdr = sweep(30e-6, "source")
    with pytest.raises(fit.FitError, match="never moves"):
        fit.limit_current(current, erdr, "sink")
    with pytest.raises(fit.FitError, match="unknown direction"):
        fit.limit_current(current, erdr, "both")


def test_limit_current_needs_zero_start():
    current, erdr = sweep(30e-6, "source")
    with pytest.raises(fit.FitError, match="start at zero"):
        fit.limit_current(current + 1e-6, erdr, "source")


# BN diode

def test_fit_bn_known_answer():
    voltage = np.linspace(0.85, 0.88, 9)
    current = 1e-6 * np.exp(15.0 * (voltage - 0.866))
    frequency = np.logspace(6, 8, 21)
    impedance = 1 / (1e-5 + 2j * np.pi * frequency * 0.74e-12)
    result = fit.fit_bn({"current": current, "voltage": voltage, "frequency": frequency,
                         "impedance": impedance})
    assert result["gm_id"] == pytest.approx(15.0, rel=1e-6)
    assert result["current"] == pytest.approx(1e-6 * np.exp(15.0 * (0.865 - 0.866)), rel=1e-6)
    assert result["capacitance"] == pytest.approx(0.74e-12, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.fit_bn({"current": -current, "voltage": voltage, "frequency": frequency, "impedance": impedance})


# step responses

def step_response(depths, tails, time=None):
    """ERDR rising by each depth at each event start and decaying with its tail time."""
    time = np.linspace(0, fit.STEP_STOP, 70001) if time is None else time
    erdr = np.full(len(time), 1.4)
    for (start, _), depth, tail in zip(fit.step_events(time), depths, tails):
        after = time > start
        erdr[after] += depth * np.exp(-(time[after] - start) / tail)
    return time, erdr


def test_step_recoveries_known_answer():
    time, erdr = step_response([0.05, 0.02], [20e-9, 40e-9])
    times = fit.step_recoveries(time, erdr)
    assert times[0] == pytest.approx(20e-9 * np.log(5), rel=0.01)
    assert times[1] == pytest.approx(40e-9 * np.log(2), rel=0.01)


def test_step_mismatch_in_both_orders():
    reference = step_response([0.05, 0.02], [20e-9, 40e-9])
    slower = step_response([0.05, 0.02], [20e-9, 60e-9])
    assert fit.step_mismatch(reference, reference) == (0.0, 0.0)
    rms, timing = fit.step_mismatch(reference, slower)
    assert timing == pytest.approx(0.5, rel=0.02)
    assert rms > 0
    rms_back, timing_back = fit.step_mismatch(slower, reference)
    assert timing_back == pytest.approx(1 / 3, rel=0.02)
    assert rms_back == pytest.approx(rms)


def test_step_response_too_short_fails():
    time = np.linspace(0, fit.STEP_PULSES[-1][0] * 0.9, 100)
    with pytest.raises(fit.FitError):
        fit.step_events(time)


def test_step_events_group_pulses():
    events = fit.step_events(np.linspace(0, fit.STEP_STOP, 10))
    assert [start for start, _ in events] == [fit.STEP_PULSES[0][0], fit.STEP_PULSES[2][0]]


# least squares and the follower

def test_least_squares_known_answer():
    t = np.linspace(0, 1, 50)
    data = 3.0 * np.exp(-2.0 * t)
    x, cost = fit.least_squares(lambda p: p[0] * np.exp(-p[1] * t) - data, [1.0, 0.5])
    assert x == pytest.approx([3.0, 2.0], rel=1e-4)
    assert cost < 1e-12


def test_least_squares_needs_a_finite_start():
    with pytest.raises(fit.FitError, match="not finite"):
        fit.least_squares(lambda p: np.array([np.nan]), [1.0])


LAW = {"i_m2": 2.4e-6, "n_ut2": 0.063, "r_s2": 3.7e3}


def shunt_sweep(law, stop=100e-6):
    current = np.arange(0, stop + 1e-12, 0.5e-6)
    x = 0.82 + law["n_ut2"] * np.log1p(current / law["i_m2"]) + law["r_s2"] * current
    return current, np.full(len(current), 1.4), x


def test_shunt_current_inverts_the_law():
    current = np.array([0.1e-6, 2.4e-6, 10e-6, 60e-6])
    x = LAW["n_ut2"] * np.log(current / LAW["i_m2"]) + LAW["r_s2"] * (current - LAW["i_m2"])
    assert fit.shunt_current(x, LAW) == pytest.approx(current, rel=1e-9)


def test_fit_shunt_known_answer():
    law = fit.fit_shunt(shunt_sweep(LAW), 108e-6)
    for name in ("i_m2", "n_ut2", "r_s2"):
        assert law[name] == pytest.approx(LAW[name], rel=1e-3)
    doubled = fit.fit_shunt(shunt_sweep(dict(LAW, n_ut2=2 * LAW["n_ut2"])), 108e-6)
    assert doubled["n_ut2"] == pytest.approx(2 * LAW["n_ut2"], rel=1e-3)


def test_fit_shunt_bad_sweeps_fail():
    current, erdr, x = shunt_sweep(LAW)
    with pytest.raises(fit.FitError, match="start at zero"):
        fit.fit_shunt((current + 1e-6, erdr, x), 108e-6)
    with pytest.raises(fit.FitError, match="fewer than six"):
        fit.fit_shunt((current, erdr, x), 4e-6)


ELEMENTS = {"g_erdr": 4e-6, "gm1": 35e-6, "g_ds1": 0.5e-6, "c_erdr": 0.46e-12, "c_erdr_x": 70e-15, "c_x": 60e-15,
            "g_x": 0.5e-6, "r_c": 33e3, "c_c": 2.4e-12, "g_ota": 6e-6, "g_vb": 45e-9, "c_vb": 1.3e-12,
            "c_vb_erdr": 0.14e-12, "c_vb_x": 40e-15}


def test_follower_response_limits():
    gm2 = 32e-6
    s = 2j * np.pi * np.array([1e-3, 1e12])
    response = fit.follower_response(ELEMENTS, gm2, s)
    # at high frequency ERDR sees its capacitances, at DC the OTA's gain raises the loop
    high = ELEMENTS["c_erdr"] + ELEMENTS["c_vb_erdr"] + ELEMENTS["c_erdr_x"]
    assert abs(1 / response[1, 0]) == pytest.approx(2 * np.pi * 1e12 * high, rel=0.3)
    assert abs(response[0, 0]) < 1 / (ELEMENTS["gm1"] * gm2 / ELEMENTS["g_x"])
    # no current flows into the compensation node at DC, so it sits at X
    assert response[0, 3] == pytest.approx(response[0, 2], rel=1e-6)


def test_fit_follower_known_answer():
    gm2 = 32e-6
    frequency = np.logspace(0, 9, 91)
    voltages = fit.follower_response(ELEMENTS, gm2, 2j * np.pi * frequency)
    nodes = {"vb": voltages[:, 1], "x": voltages[:, 2], "cx": voltages[:, 3]}
    found = fit.fit_follower(frequency, voltages[:, 0], nodes, gm2)
    for name in ("gm1", "r_c", "c_c", "c_erdr"):
        assert found[name] == pytest.approx(ELEMENTS[name], rel=0.05)
    again = fit.follower_response(found, gm2, 2j * np.pi * frequency)[:, 0]
    assert np.max(np.abs(20 * np.log10(np.abs(again / voltages[:, 0])))) < 0.1
    halved = fit.fit_follower(frequency, voltages[:, 0], nodes, gm2 / 2)
    assert halved["gm1"] != pytest.approx(ELEMENTS["gm1"], rel=0.05)


def test_fit_boost_known_answer():
    gain, let_go = 27.0, 1.2e-6
    x = np.linspace(0, -0.4, 81)
    m2 = fit.shunt_current(x, LAW)
    width = 0.05 * let_go
    boost = gain * width * np.logaddexp(0, (let_go - m2) / width)
    load = boost + LAW["i_m2"] - m2
    found = fit.fit_boost((load, np.full(len(x), 1.4), 0.82 + x), LAW, 1.4)
    assert found["boost_gain"] == pytest.approx(gain, rel=1e-3)
    assert found["i_let_go"] == pytest.approx(let_go, rel=1e-3)
    with pytest.raises(fit.FitError, match="no boost"):
        fit.fit_boost((LAW["i_m2"] - m2, np.full(len(x), 1.4), 0.82 + x), LAW, 1.4)


def test_follower_slope_sets_ib_and_tail():
    fitted = {"modes": {"lp": {"follower": {"gm1": 35e-6, "g_ota": 6e-6}}}}
    values = fit.follower_slope({"c_out": 1e-12}, fitted, "lp", 0.05)
    assert values["lp_n_ut1"] == 0.05
    assert values["lp_i_b"] == pytest.approx(1.75e-6)
    assert values["lp_i_tail"] == pytest.approx(0.6e-6)
    assert values["c_out"] == 1e-12


def follower_fitted(zout_scale=1.0):
    frequency = np.logspace(0, 9, 46)
    s = 2j * np.pi * frequency
    law = dict(LAW)
    gm2 = 1 / (law["n_ut2"] / law["i_m2"] + law["r_s2"])
    zout = fit.follower_response(ELEMENTS, gm2, s)[:, 0]
    supply = {"direct": 1e-6, "capacitance": 40e-15, "branches": [(2e-6, 3e3)]}
    psrr = fit.evaluate(supply, s) * zout
    data = {"lp": {"frequency": frequency, "zout": zout_scale * zout, "psrr": psrr}}
    fitted = {"c_supply": 40e-15, "modes": {"lp": {"follower": ELEMENTS, "shunt": law,
                                                   "supply": {"direct": 1e-6, "branches": [(2e-6, 3e3)]}}}}
    return data, fitted


def test_fit_errors_of_the_follower(monkeypatch):
    monkeypatch.setattr(fit, "MODES", ("lp",))
    data, fitted = follower_fitted()
    zout_db, psrr_db = fit.fit_errors(data, fitted)["lp"]
    assert zout_db == pytest.approx(0, abs=1e-9) and psrr_db == pytest.approx(0, abs=1e-9)
    data, fitted = follower_fitted(zout_scale=2.0)
    zout_db, psrr_db = fit.fit_errors(data, fitted)["lp"]
    assert zout_db == pytest.approx(20 * np.log10(2), rel=1e-6)
    assert psrr_db == pytest.approx(0, abs=1e-9)


def test_read_follower_missing_and_mismatched(tmp_path):
    with pytest.raises(measure.MeasureError):
        fit.read_follower(str(tmp_path), "lp", np.array([1.0, 10.0]))
    columns = " ".join(f"{node}_re {node}_im" for node in fit.FOLLOWER_NODES)
    rows = "\n".join(f" {f:e} " + " ".join(["1.0"] * 6) for f in (1.0, 10.0))
    (tmp_path / "follower_lp.txt").write_text(f" frequency {columns}\n{rows}\n")
    with pytest.raises(fit.FitError, match="different frequencies"):
        fit.read_follower(str(tmp_path), "lp", np.array([1.0, 100.0]))


def test_golden_minimum():
    x, value = fit.golden_minimum(lambda x: (x - 0.3) ** 2 + 1, -1, 2, 40)
    assert x == pytest.approx(0.3, abs=1e-6)
    assert value == pytest.approx(1.0)


# netlists and the model card

NETLIST = """* cells
* erdr_regulator, extracted
.subckt erdr_regulator VDD VSS EN MODE IBIAS VREF ERDR BN
x1 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
.subckt pixel VDD VSS RDR RST SEL SN COL
x1 a b c d sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends pixel
"""


def test_without_subckt():
    rest = fit.without_subckt(NETLIST, "erdr_regulator")
    assert ".subckt erdr_regulator" not in rest
    assert ".subckt pixel" in rest and rest.count(".ends") == 1
    with pytest.raises(fit.FitError, match="no subcircuit"):
        fit.without_subckt(NETLIST, "column_load")
    with pytest.raises(fit.FitError, match="no .ends"):
        fit.without_subckt(NETLIST.split(".ends")[0], "erdr_regulator")


def test_model_subckt_carries_every_parameter():
    text = fit.model_subckt({"c_out": 6.4e-13, "fast_g1": 0.626})
    assert ".subckt erdr_regulator VDD VSS EN MODE IBIAS VREF ERDR BN" in text
    assert "+ c_out=6.4e-13" in text and "+ fast_g1=0.626" in text
    assert "erdr_regulator_model" in text


def test_missing_characterisation_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        fit.read_characterisation(str(tmp_path))


def test_garbled_characterisation_fails(tmp_path):
    (tmp_path / "op_fast.txt").write_text("erdr_v = 1.4\nvref_v = oops\n")
    with pytest.raises(measure.MeasureError):
        fit.read_characterisation(str(tmp_path))


# agreement figure

def test_recovery_error_worst_of_modes_and_edges():
    transistor = {"fast": {"falling": 30.0, "rising": 2.0}, "lp": {"falling": 100.0, "rising": 4.0}}
    model = {"fast": {"falling": 33.0, "rising": 2.0}, "lp": {"falling": 85.0, "rising": 4.0}}
    assert model_bench.recovery_error(transistor, model) == pytest.approx(15.0)
    swapped = {"fast": model["lp"], "lp": model["fast"]}
    assert model_bench.recovery_error({"fast": transistor["lp"], "lp": transistor["fast"]},
                                      swapped) == pytest.approx(15.0)
    model["fast"]["rising"] = 11.0
    assert model_bench.recovery_error(transistor, model) == pytest.approx(30.0)


def test_recovery_error_needs_a_recovery():
    flat = {"fast": {"falling": 0.0, "rising": 0.0}}
    with pytest.raises(measure.MeasureError):
        model_bench.recovery_error(flat, flat)


def test_parameter_figures_units():
    figures = dict(model_bench.parameter_figures({"c_out": 6.4e-13, "fast_g1": 0.626, "fast_f1": 12.5e3,
                                                  "lp_i_b": 2.6e-6, "lp_offset": 1.65e-3,
                                                  "bn_gm_id": 14.9, "lp_n_ut1": 0.058, "lp_r_c": 33e3,
                                                  "lp_v_x": 0.82, "lp_g_ota": 6e-6, "lp_boost_gain": 27.0}))
    assert figures["model_c_out_pf"] == pytest.approx(0.64)
    assert figures["model_fast_g1_ms"] == pytest.approx(626)
    assert figures["model_fast_f1_khz"] == pytest.approx(12.5)
    assert figures["model_lp_i_b_ua"] == pytest.approx(2.6)
    assert figures["model_lp_offset_mv"] == pytest.approx(1.65)
    assert figures["model_bn_gm_id_per_v"] == pytest.approx(14.9)
    assert figures["model_lp_n_ut1_mv"] == pytest.approx(58)
    assert figures["model_lp_r_c_kohm"] == pytest.approx(33)
    assert figures["model_lp_v_x_v"] == pytest.approx(0.82)
    assert figures["model_lp_g_ota_ms"] == pytest.approx(6e-3)
    assert figures["model_lp_boost_gain_a_per_a"] == pytest.approx(27.0)
    with pytest.raises(measure.MeasureError, match="no printed unit"):
        model_bench.parameter_figures({"lp_unknown": 1.0})
