import math

import numpy as np
import pytest

import measure
from measure import MeasureError


# run folder and output

def test_run_folder_prefers_argument(tmp_path, monkeypatch):
    other = tmp_path / "other"
    other.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(other))
    assert measure.run_folder([str(tmp_path)]) == str(tmp_path)
    assert measure.run_folder([]) == str(other)


def test_run_folder_fails_without_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        measure.run_folder([])
    with pytest.raises(MeasureError, match="does not exist"):
        measure.run_folder([str(tmp_path / "missing")])


def test_report_prints_name_equals_value(capsys):
    measure.report([("erdr_fast_v", 1.4012345678), ("guard_ns", -2.5e-3), ("monotonic", 1)])
    assert capsys.readouterr().out.splitlines() == ["erdr_fast_v = 1.40123", "guard_ns = -0.0025", "monotonic = 1"]


def test_report_refuses_nan_before_printing(capsys):
    with pytest.raises(MeasureError, match="sn_error_mv"):
        measure.report([("sn_level_v", 1.4), ("sn_error_mv", float("nan"))])
    assert capsys.readouterr().out == ""


def test_note_goes_to_stderr(capsys):
    measure.note("not settled")
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err == "not settled\n"


# temperature

def test_thermal_voltage_at_27c():
    assert measure.thermal_voltage(27.0) == pytest.approx(0.0258649, rel=1e-5)
    assert measure.thermal_voltage(85.0) / measure.thermal_voltage(-20.0) == pytest.approx(358.15 / 253.15)


def test_temperature_from_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-20")
    assert measure.temperature() == -20.0


@pytest.mark.parametrize("text", [None, "", "warm", "nan", "-300"])
def test_temperature_fails_when_missing_or_garbled(monkeypatch, text):
    if text is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", text)
    with pytest.raises(MeasureError, match="SIGNOFF_TEMP"):
        measure.temperature()


# tables

def test_read_table_by_name(tmp_path, write_table):
    path = tmp_path / "t.txt"
    write_table(path, {"time": [0, 1e-9, 2e-9], "b": [5, 6, 7], "a": [-1.5, 2.5e-12, 3]})
    table = measure.read_table(path, ["a", "time"], axis="time")
    assert list(table) == ["a", "time"]
    np.testing.assert_array_equal(table["a"], [-1.5, 2.5e-12, 3])
    np.testing.assert_array_equal(table["time"], [0, 1e-9, 2e-9])


@pytest.mark.parametrize("text, reason", [
    ("time a\n0 1\n1 2 3\n", "3 fields"),
    ("time a\n0 1\n1\n", "1 fields"),
    ("time a\n0 1\n1 x\n", "as a number"),
    ("time a\n0 1\n1 nan\n", "finite"),
    ("time a\n0 1\n1 -inf\n", "finite"),
    ("time b\n0 1\n1 2\n", "missing column a"),
    ("time a a\n0 1 1\n1 2 2\n", "twice"),
    ("time a\n0 1\n", "two rows"),
    ("", "empty"),
    ("time a\n0 1\n2 2\n1 3\n", "not increasing"),
    ("time a\n0 1\n1 2\n1 3\n", "not increasing"),
])
def test_read_table_fails_on_garbled_input(tmp_path, text, reason):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        measure.read_table(path, ["time", "a"], axis="time")


def test_read_table_fails_on_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="t.txt is missing"):
        measure.read_table(tmp_path / "t.txt", ["time"])


# value files

def test_read_values(tmp_path):
    path = tmp_path / "v.txt"
    path.write_text("vref = 1.400000e+00\n\nerdr_fast_idle=1.392e+00\n")
    assert measure.read_values(path, ["erdr_fast_idle", "vref"]) == {"erdr_fast_idle": 1.392, "vref": 1.4}


@pytest.mark.parametrize("text, reason", [
    ("vref = 1.4\n", "missing value erdr"),
    ("vref = 1.4\nerdr = \n", "name = value"),
    ("vref = 1.4\nerdr = 1.4,0.0\n", "as a number"),
    ("vref = 1.4\nerdr = nan\n", "finite"),
    ("vref = 1.4\nerdr = 1.3\nerdr = 1.5\n", "twice"),
    ("vref = 1.4\nerdr 1.3\n", "name = value"),
])
def test_read_values_fails_on_garbled_input(tmp_path, text, reason):
    path = tmp_path / "v.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        measure.read_values(path, ["vref", "erdr"])


def test_read_values_fails_on_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_values(tmp_path / "v.txt", ["vref"])


# axes and interpolation

def test_require_increasing():
    measure.require_increasing([0, 1, 3], "t")
    for bad in ([0, 1, 1], [0, 2, 1], [0], [0, float("nan")]):
        with pytest.raises(MeasureError):
            measure.require_increasing(bad, "t")


def test_interp_inside_and_outside():
    x, y = [0.0, 1.0, 3.0], [0.0, 10.0, -10.0]
    assert measure.interp(x, y, 0.25) == pytest.approx(2.5)
    assert measure.interp(x, y, 2.0) == pytest.approx(0.0)
    assert measure.interp(x, y, 3.0) == pytest.approx(-10.0)
    assert measure.interp(x, y, 3.0 + 1e-7, slack=1e-6) == pytest.approx(-10.0)
    for outside in (-0.1, 3.1):
        with pytest.raises(MeasureError, match="outside"):
            measure.interp(x, y, outside)


def test_window_adds_interpolated_ends():
    xw, yw = measure.window([0, 1, 2, 3], [0, 10, 20, 30], 0.5, 2.0)
    np.testing.assert_allclose(xw, [0.5, 1, 2.0])
    np.testing.assert_allclose(yw, [5, 10, 20])
    with pytest.raises(MeasureError):
        measure.window([0, 1], [0, 1], 0.5, 1.5)
    with pytest.raises(MeasureError):
        measure.window([0, 1], [0, 1], 0.8, 0.2)


# crossings

def test_crossings_by_direction():
    x = [0, 1, 2, 3, 4]
    y = [0, 2, 0, 2, 0]
    np.testing.assert_allclose(measure.crossings(x, y, 0.5, "rise"), [0.25, 2.25])
    np.testing.assert_allclose(measure.crossings(x, y, 0.5, "fall"), [1.75, 3.75])
    np.testing.assert_allclose(measure.crossings(x, y, 0.5), [0.25, 1.75, 2.25, 3.75])


def test_crossings_against_a_moving_level():
    # y = 2 - t against a level of t meets at t = 1
    x = np.array([0.0, 2.0])
    np.testing.assert_allclose(measure.crossings(x, 2 - x, x, "fall"), [1.0])
    assert len(measure.crossings(x, 2 - x, x, "rise")) == 0


def test_crossings_at_a_sample_alternate():
    # a touch of the level from below counts once each way, a touch from above not at all
    np.testing.assert_allclose(measure.crossings([0, 1, 2], [0, 1, 0], 1.0, "rise"), [1.0])
    np.testing.assert_allclose(measure.crossings([0, 1, 2], [0, 1, 0], 1.0, "fall"), [1.0])
    assert len(measure.crossings([0, 1, 2], [2, 1, 2], 1.0)) == 0


def test_first_and_last_crossing_within_bounds():
    x = np.arange(7.0)
    y = [0, 1, 0, 1, 0, 1, 0]
    assert measure.first_crossing(x, y, 0.5, "rise", 1.0, 6.0, "edge") == pytest.approx(2.5)
    assert measure.last_crossing(x, y, 0.5, "fall", 0.0, 5.0, "edge") == pytest.approx(3.5)
    with pytest.raises(MeasureError, match="no edge"):
        measure.first_crossing(x, y, 0.5, "rise", 4.6, 6.0, "edge")
    with pytest.raises(MeasureError, match="no edge"):
        measure.last_crossing(x, y, 0.5, "fall", 0.0, 1.4, "edge")


def test_pulses():
    x = np.arange(7.0)
    assert measure.pulses(x, [0, 2, 0, 0, 2, 2, 0], 1.0, "p") == [(0.5, 1.5), (3.5, 5.5)]
    with pytest.raises(MeasureError, match="start"):
        measure.pulses(x, [2, 0, 0, 0, 2, 2, 0], 1.0, "p")
    with pytest.raises(MeasureError, match="end"):
        measure.pulses(x, [0, 2, 0, 0, 2, 2, 2], 1.0, "p")
    with pytest.raises(MeasureError, match="never"):
        measure.pulses(x, np.zeros(7), 1.0, "p")


# settling and averages

def test_settle_time_from_above_and_below():
    t = [0.0, 10.0, 20.0]
    # 1.1 falling to 1.0, leaves the 10 mV band at 1.01, 9 units in
    assert measure.settle_time(t, [1.1, 1.0, 1.0], 1.0, 0.01, 0.0, 20.0) == (pytest.approx(9.0), True)
    assert measure.settle_time(t, [0.9, 1.0, 1.0], 1.0, 0.01, 0.0, 20.0) == (pytest.approx(9.0), True)
    # measured from a later start
    assert measure.settle_time(t, [1.1, 1.0, 1.0], 1.0, 0.01, 5.0, 20.0) == (pytest.approx(4.0), True)


def test_settle_time_takes_the_last_excursion():
    t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    y = [1.1, 1.0, 1.0, 0.9, 1.0, 1.0]
    assert measure.settle_time(t, y, 1.0, 0.01, 0.0, 5.0) == (pytest.approx(3.9), True)


def test_settle_time_inside_and_unsettled():
    assert measure.settle_time([0, 1], [1.0, 1.005], 1.0, 0.01, 0.0, 1.0) == (0.0, True)
    assert measure.settle_time([0, 2], [1.1, 1.02], 1.0, 0.01, 0.0, 1.0) == (1.0, False)


def test_mean_weights_by_time():
    # 1 for 1 s then 3 for 3 s, with a 0 s step between
    t = [0.0, 1.0, 1.0 + 1e-12, 4.0]
    y = [1.0, 1.0, 3.0, 3.0]
    assert measure.mean(t, y, 0.0, 4.0) == pytest.approx(2.5, rel=1e-9)
    assert measure.mean([0, 2], [0, 2], 0.5, 1.5) == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="empty"):
        measure.mean([0, 2], [0, 2], 1.0, 1.0)


def test_minimum_in_window():
    t = [0, 1, 2, 3, 4]
    y = [-5, 2, 1, 3, -5]
    assert measure.minimum(t, y, 0.5, 3.5) == pytest.approx(-1.5)
    assert measure.minimum(t, y, 1.0, 3.0) == pytest.approx(1.0)


@pytest.mark.parametrize("values, expected", [
    ([1.45, 1.39, 1.41], 1.45),
    ([1.41, 1.39, 1.35], 1.35),
    ([1.39, 1.41], 1.39),
])
def test_farthest_returns_the_value(values, expected):
    assert measure.farthest(values, 1.4) == expected


def test_farthest_against_moving_references():
    assert measure.farthest([1.0, 2.0], [0.5, 2.1]) == 1.0
    assert measure.farthest([1.0, 2.0], [0.95, 1.5]) == 2.0


def test_line_fit():
    x = np.array([-10.0, -9.5, -9.0])
    slope, intercept = measure.line_fit(x, -60.0 * x + 7.0 + np.array([0.5, -1.0, 0.5]))
    assert slope == pytest.approx(-60.0)
    assert intercept == pytest.approx(7.0)
    with pytest.raises(MeasureError):
        measure.line_fit([1.0], [1.0])
    with pytest.raises(MeasureError):
        measure.line_fit([1.0, 1.0], [1.0, 2.0])


# loop gain

def single_pole(frequency, dc_gain, pole, extra):
    """|T| and unwrapped phase of dc_gain / (1 + jf/pole), with an extra constant phase lag."""
    response = dc_gain / (1 + 1j * frequency / pole)
    return np.abs(response), np.degrees(np.angle(response)) - extra


def test_phase_margin_of_a_single_pole():
    frequency = np.logspace(0, 9, 91)
    magnitude, phase = single_pole(frequency, 1000.0, 1e4, 30.0)
    margin, crossover = measure.phase_margin(frequency, magnitude, phase)
    assert crossover == pytest.approx(1e7, rel=0.01)
    assert margin == pytest.approx(180 - 90 - 30, abs=0.2)


def test_phase_margin_takes_the_first_crossing():
    frequency = np.array([1.0, 10.0, 100.0, 1000.0])
    margin, crossover = measure.phase_margin(frequency, [10.0, 0.1, 10.0, 0.1], [0.0, -100.0, -200.0, -300.0])
    assert crossover == pytest.approx(math.sqrt(10.0))
    assert margin == pytest.approx(180 - 50)


@pytest.mark.parametrize("magnitude, phase, reason", [
    ([0.5, 0.2, 0.1], [0, -90, -135], "already below 1"),
    ([5.0, 3.0, 2.0], [0, -90, -135], "never falls"),
    ([5.0, 0.5, 0.1], [180, 90, 45], "not near 0"),
    ([5.0, 0.0, 0.1], [0, -90, -135], "positive"),
])
def test_phase_margin_fails(magnitude, phase, reason):
    with pytest.raises(MeasureError, match=reason):
        measure.phase_margin([1.0, 10.0, 100.0], magnitude, phase)
