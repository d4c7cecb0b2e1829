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
    # recoveries of 161 and 104 ns against 241 and 104 ns
    reference = step_response([0.05, 0.02], [100e-9, 150e-9])
    slower = step_response([0.05, 0.02], [150e-9, 150e-9])
    assert fit.step_mismatch(reference, reference) == (0.0, 0.0)
    rms, timing = fit.step_mismatch(reference, slower)
    assert timing == pytest.approx(0.5, rel=0.02)
    assert rms > 0
    rms_back, timing_back = fit.step_mismatch(slower, reference)
    assert timing_back == pytest.approx(1 / 3, rel=0.02)
    assert rms_back == pytest.approx(rms)


def test_step_mismatch_leaves_out_short_recoveries():
    # 32 and 28 ns against 32 and 42 ns: only the RMS tells them apart
    reference = step_response([0.05, 0.02], [20e-9, 40e-9])
    slower = step_response([0.05, 0.02], [20e-9, 60e-9])
    rms, timing = fit.step_mismatch(reference, slower)
    assert timing == 0.0 and rms > 0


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
    start = fit.FOLLOWER_START["lp"]
    found = fit.fit_follower(frequency, voltages[:, 0], nodes, gm2, start)
    for name in ("gm1", "r_c", "c_c", "c_erdr"):
        assert found[name] == pytest.approx(ELEMENTS[name], rel=0.05)
    again = fit.follower_response(found, gm2, 2j * np.pi * frequency)[:, 0]
    assert np.max(np.abs(20 * np.log10(np.abs(again / voltages[:, 0])))) < 0.1
    halved = fit.fit_follower(frequency, voltages[:, 0], nodes, gm2 / 2, start)
    assert halved["gm1"] != pytest.approx(ELEMENTS["gm1"], rel=0.05)
    # elements held at given values stay there while the others fit
    shared = {name: ELEMENTS[name] for name in fit.SHARED_CAPACITANCES}
    held = fit.fit_follower(frequency, voltages[:, 0], nodes, gm2, start, shared)
    assert {name: held[name] for name in shared} == shared
    assert held["gm1"] == pytest.approx(ELEMENTS["gm1"], rel=0.05)


def test_follower_slope_sets_ib_and_tail():
    fitted = {"modes": {"lp": {"follower": {"gm1": 35e-6, "g_ota": 6e-6}}}}
    values = fit.follower_slope({"c_supply": 1e-12}, fitted, "lp", 0.05)
    assert values["lp_n_ut1"] == 0.05
    assert values["lp_i_b"] == pytest.approx(1.75e-6)
    assert values["lp_i_tail"] == pytest.approx(0.6e-6)
    assert values["c_supply"] == 1e-12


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
.subckt erdr_regulator VDD VSS EN MODE LIN LOG IBIAS VREF RDRX ERDR BN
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
    text = fit.model_subckt({"c_supply": 4.4e-14, "fast_g1": 0.626})
    assert ".subckt erdr_regulator VDD VSS EN MODE LIN LOG IBIAS VREF RDRX ERDR BN" in text
    assert "nmodel VDD VSS EN MODE LIN LOG IBIAS VREF RDRX ERDR BN erdr_regulator_fitted" in text
    assert "+ c_supply=4.4e-14" in text and "+ fast_g1=0.626" in text
    assert "erdr_regulator_model" in text


# the regulator's pins

def test_instance_takes_the_pin_list():
    assert fit.instance("xreg", "erdr_regulator", {"VDD": "vdd_pin", "VSS": "0"}) == \
        "xreg vdd_pin 0 en mode lin log ibias vref rdrx erdr bn erdr_regulator"
    assert fit.instance("nmodel", "m") == "nmodel " + " ".join(port.lower() for port in fit.PORTS) + " m"
    with pytest.raises(fit.FitError, match="no pin RDRY"):
        fit.instance("xreg", "erdr_regulator", {"RDRY": "rdrx"})


def test_subckt_ports_with_continuation():
    text = ".subckt erdr_regulator VDD VSS EN MODE\n+ LIN LOG IBIAS VREF RDRX ERDR BN\nm1 a b c d n\n.ends\n"
    assert fit.subckt_ports(text, "erdr_regulator") == fit.PORTS
    with pytest.raises(fit.FitError, match="no subcircuit"):
        fit.subckt_ports(text, "rdr_driver")


def test_model_cells_needs_the_regulators_pins():
    text = fit.model_cells(NETLIST, {"c_supply": 4.4e-14})
    assert text.count(".subckt erdr_regulator") == 1 and "erdr_regulator_fitted" in text
    assert ".subckt pixel" in text
    changed = NETLIST.replace("IBIAS VREF RDRX ERDR BN", "IBIAS VREF ERDR BN")
    with pytest.raises(fit.FitError, match="RDRX"):
        fit.model_cells(changed, {"c_supply": 4.4e-14})


def test_missing_characterisation_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        fit.read_characterisation(str(tmp_path))


def test_garbled_characterisation_fails(tmp_path):
    (tmp_path / "op_fast.txt").write_text("erdr_v = 1.4\nvref_v = oops\n")
    with pytest.raises(measure.MeasureError):
        fit.read_characterisation(str(tmp_path))


def test_fit_shares_the_capacitances_of_low_power_mode(monkeypatch):
    given = {}

    def fake_mode(mode_data, mode, c_supply, fixed=None):
        given[mode] = fixed
        if mode == "lp":
            return {"follower": dict(ELEMENTS, c_c=1.25e-12, v_vb=0.62)}
        return {"follower": dict(ELEMENTS, c_c=2.4e-12, v_vb=0.50)}

    monkeypatch.setattr(fit, "fit_mode", fake_mode)
    monkeypatch.setattr(fit, "free_capacitance", lambda data, key, modes: 4.4e-14)
    monkeypatch.setattr(fit, "fit_bn", lambda bn: {})
    fitted = fit.fit({"fast": {"op": {"vdd_v": 3.3}}, "lp": {}, "bn": {}})
    assert given["lp"] is None
    assert given["fast"] == {name: ELEMENTS[name] for name in fit.SHARED_CAPACITANCES}
    assert fitted["c_c_fast"] == pytest.approx(1.15e-12)
    # the kick steps VB by 120 mV when the supply swings 3.3 V onto it
    total = ELEMENTS["c_vb"] + ELEMENTS["c_vb_erdr"] + ELEMENTS["c_vb_x"]
    assert fitted["c_kick"] == pytest.approx(total * 0.12 / 3.3)
    assert list(fitted["modes"]) == list(fit.MODES)


# timed source

def source_step(x_rise=0.0, ramp_tau=2e-9, tails=(40e-9, 40e-9), depth=0.03):
    """A source step: X rises by x_rise while RDRX is high, the ramp node falls from 2.7 V with
    ramp_tau after RDRX rises, and ERDR dips by depth after each RDRX edge with the given tails."""
    time = np.arange(0, fit.SOURCE_STOP + 1e-9, 0.25e-9)
    rise, fall = fit.SOURCE_RISE, fit.SOURCE_RISE + fit.SOURCE_WIDTH
    on = (time >= rise) & (time < fall)
    x = 0.74 + np.where(on, x_rise, 0.0)
    ramp = np.where(time >= rise, 2.7 * np.exp(-np.clip(time - rise, 0, None) / ramp_tau), 2.7)
    erdr = np.full(len(time), 1.4)
    for start, tail in zip((rise, fall), tails):
        after = time >= start
        erdr[after] -= depth * np.exp(-(time[after] - start) / tail)
    return {"time": time, "erdr_v": erdr, "x_v": x, "ramp_v": ramp}


def steps_of(step):
    return {(mode, case): step for mode in fit.MODES for case in fit.SOURCE_CASES}


def test_timed_current_known_answer():
    current = 11.4e-6
    moved = LAW["n_ut2"] * np.log((LAW["i_m2"] + current) / LAW["i_m2"]) + LAW["r_s2"] * current
    found = fit.timed_current(steps_of(source_step(x_rise=moved)), LAW)
    assert found == pytest.approx(current, rel=1e-4)
    with pytest.raises(fit.FitError, match="no timed source"):
        fit.timed_current(steps_of(source_step(x_rise=-0.01)), LAW)


def test_switch_time_takes_the_slower_case():
    steps = steps_of(source_step(ramp_tau=2e-9))
    assert fit.switch_time(steps) == pytest.approx(2e-9, rel=0.05)
    for key in (("fast", "dark"), ("lp", "bright")):
        slower = dict(steps)
        slower[key] = source_step(ramp_tau=4e-9)
        assert fit.switch_time(slower) == pytest.approx(4e-9, rel=0.05)
    flat = dict(steps)
    flat[("lp", "dark")] = dict(source_step(), ramp_v=np.zeros(len(source_step()["time"])))
    with pytest.raises(fit.FitError, match="above VSS"):
        fit.switch_time(flat)


def test_source_mismatch_known_answer():
    reference = steps_of(source_step(tails=(40e-9, 40e-9)))
    assert fit.source_mismatch(reference, reference, "fall") == (0.0, 0.0)
    shifted = {key: dict(step, erdr_v=step["erdr_v"] + 1e-3) for key, step in reference.items()}
    assert fit.source_mismatch(reference, shifted, "rise")[0] == pytest.approx(1e-3)
    # recoveries of 110 and 220 ns after RDRX falls
    reference = steps_of(source_step(tails=(40e-9, 100e-9)))
    slower = steps_of(source_step(tails=(40e-9, 200e-9)))
    assert fit.source_mismatch(reference, slower, "fall")[1] == pytest.approx(1.0, rel=0.02)
    assert fit.source_mismatch(slower, reference, "fall")[1] == pytest.approx(0.5, rel=0.02)
    assert fit.source_mismatch(reference, slower, "rise")[0] == pytest.approx(0.0, abs=1e-12)
    # a step that recovers within 44 ns does not enter by its recovery time
    short = steps_of(source_step(tails=(40e-9, 40e-9)))
    shorter = steps_of(source_step(tails=(40e-9, 20e-9)))
    assert fit.source_mismatch(short, shorter, "fall")[1] == 0.0
    with pytest.raises(fit.FitError, match="unknown window"):
        fit.source_mismatch(reference, reference, "middle")
    with pytest.raises(fit.FitError, match="cases"):
        fit.source_mismatch(reference, {("lp", "dark"): reference[("lp", "dark")]}, "fall")


def test_high_pass_matches_its_recursion():
    time = np.concatenate([np.arange(0, 300e-9, 0.5e-9), 300e-9 + np.arange(1, 200) * 2e-9])
    drive = np.where(time >= 20e-9, 1.0, 0.0) - np.where(time >= 400e-9, 0.3, 0.0) + 1e-3 * np.sin(time / 7e-9)
    found = fit.high_pass(time, drive, 50e-9)
    expected = np.zeros(len(time))
    for n in range(1, len(time)):
        expected[n] = expected[n - 1] * np.exp(-(time[n] - time[n - 1]) / 50e-9) + drive[n] - drive[n - 1]
    assert found == pytest.approx(expected, abs=1e-12)


KICKS = (0.12, 0.15, 80e-9)
RAMP = (20e-9, 2.0, 600e-9)


def supply_step(kicks=KICKS, ramp=RAMP, i_timed=11e-6, i_source=(18e-6, 2e-6)):
    """Dark source steps whose supply pin draws the model's timed source on top of 20 uA."""
    step = source_step()
    steps = {}
    for mode, standing in zip(fit.MODES, i_source):
        for case in fit.SOURCE_CASES:
            current = 20e-6 + fit.source_current(step["time"], kicks, ramp, i_timed, standing)
            steps[(mode, case)] = dict(step, ivdd_a=current)
    return steps


def test_source_current_kicks_and_ramp():
    time = np.arange(0, fit.SOURCE_STOP, 0.5e-9)
    current = fit.source_current(time, KICKS, RAMP, 10e-6, 20e-6)
    at = lambda t: np.interp(t, time, current)  # noqa: E731
    rise, fall = fit.SOURCE_RISE, fit.SOURCE_RISE + fit.SOURCE_WIDTH
    assert at(rise - 1e-9) == 0.0
    # the gate line's kick on both sources right after RDRX rises, then its decay
    assert at(rise + 1e-9) == pytest.approx(10e-6 + 0.12 * 30e-6, rel=0.02)
    assert at(rise + 80e-9 + 1e-9) - 10e-6 == pytest.approx(0.12 * 30e-6 / np.e, rel=0.03)
    assert at(fall - 1e-9) == pytest.approx(10e-6, rel=1e-3)
    # RDRX's own kick as it falls, more current while the hold lasts
    assert at(fall + 1e-9) == pytest.approx(10e-6 + 0.15 * 30e-6, rel=0.02)
    # the ramp-off on its own, without the kicks: (1 + 600 / 600)^-2 after the 20 ns hold
    plain = fit.source_current(time, (0.0, 0.0, 80e-9), RAMP, 10e-6, 20e-6)
    assert np.interp(fall + 20e-9 + 600e-9, time, plain) == pytest.approx(10e-6 * 0.25, rel=0.01)
    # with them, the line follows the ramp-off late and takes a little more current away
    assert at(fall + 20e-9 + 600e-9) < 10e-6 * 0.25


def test_fit_supply_recovers_the_model():
    values, rms = fit.fit_supply(supply_step(), {"fast": 18e-6, "lp": 2e-6})
    assert rms < 1e-9
    assert values["timed_power"] == 2.0
    assert values["timed_kick"] == pytest.approx(KICKS[0], rel=0.02)
    assert values["rdrx_kick"] == pytest.approx(KICKS[1], rel=0.02)
    assert values["timed_kick_time"] == pytest.approx(KICKS[2], rel=0.02)
    assert values["timed_off"] == pytest.approx(RAMP[2], rel=0.02)
    assert values["timed_hold"] == pytest.approx(RAMP[0], abs=2e-9)


def test_fit_supply_needs_a_rising_supply():
    steps = supply_step()
    flat = dict(steps[("lp", "dark")], ivdd_a=np.full(len(steps[("lp", "dark")]["time"]), 20e-6))
    steps[("lp", "dark")] = flat
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.fit_supply(steps, {"fast": 18e-6, "lp": 2e-6})


def test_read_source_steps_missing_and_short(tmp_path, write_table):
    step = source_step()
    for mode in fit.MODES:
        for case in fit.SOURCE_CASES:
            write_table(tmp_path / f"source_step_{mode}_{case}.txt", step)
    steps = fit.read_source_steps(str(tmp_path), "source_step", ["erdr_v", "x_v", "ramp_v"])
    assert steps[("lp", "bright")]["erdr_v"] == pytest.approx(step["erdr_v"])
    short = {name: values[:1000] for name, values in step.items()}
    write_table(tmp_path / "source_step_fast_dark.txt", short)
    with pytest.raises(fit.FitError, match="ends before"):
        fit.read_source_steps(str(tmp_path), "source_step", ["erdr_v"])
    (tmp_path / "source_step_fast_dark.txt").unlink()
    with pytest.raises(measure.MeasureError, match="missing"):
        fit.read_source_steps(str(tmp_path), "source_step", ["erdr_v"])


def test_characterisation_probes_the_follower_in_both_modes():
    deck = fit.characterisation_deck("header.spice", "cells.spice", 3.3)
    assert "follower_fast.txt" in deck and "follower_lp.txt" in deck
    assert "xreg vdd_pin 0 en mode lin log ibias vref rdrx erdr bn erdr_regulator" in deck
    assert "vrdrx rdrx 0 dc 0" in deck
