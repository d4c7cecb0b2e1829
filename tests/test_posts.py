import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POSTS = ["post_erdr_dc", "post_reset", "post_psrr", "post_loop", "post_startup", "post_log_response",
         "post_mode_step", "post_bright_pixel", "post_highlight", "post_regulator_dc", "post_zout"]


class Piecewise:
    """Signals given by breakpoints in ns, sampled on the union of all breakpoints.

    Sampling exactly at the corners keeps linear interpolation exact, so every
    crossing below has a hand-computed answer.
    """

    def __init__(self):
        self.points = {}

    def add(self, name, *pairs):
        points = self.points.setdefault(name, [])
        for time, value in pairs:
            assert not points or time > points[-1][0], (name, time)
            points.append((time, value))

    def columns(self, order, end):
        for name in order:
            self.points.setdefault(name, [(0.0, 0.0)])
        times = sorted({0.0, end} | {time for points in self.points.values() for time, _ in points if time < end})
        t = np.array(times)
        result = {"time": t * 1e-9}
        for name in order:
            x, y = zip(*self.points[name])
            result[name] = np.interp(t, x, y)
        return result


# reset run

SOURCE, VDD, VREF, ERST, BASE = 3.3, 3.28, 1.4, 2.5, 1.4
RESET_ORDER = (["rdrx_in", "rstx_in", "vdd", "vref", "rdr", "rst", "erdr", "erst", "col"]
               + [f"sn{k}" for k in range(8)] + [f"sel{k}" for k in range(8)] + ["isupply"])


def reset_columns(starts=(100, 4100, 8100), widths=(200, 200, 600), end=9500, bumps=None, holds=None,
                  dips=None, rst_shift=None, rdr_shift=None, sn_top=None, glitch=False, slot=400,
                  short_slot=None, late_select=False):
    """A reset run with known answers.

    Per pulse: RDR falls from P+2 to P+4 ns (midpoint at P+3, 10% point at P+3.8), RST
    rises from P+12 (10% at P+12.1) and falls from P+w+12 (midpoint P+w+12.5, 10% P+w+12.9),
    RDR rises from P+w+22 (10% P+w+22.2, midpoint P+w+23). ERDR jumps by `bump` after the
    falling edge and decays at 1 mV/ns to `hold`, and dips by `dip` after the rising edge and
    recovers at 0.5 mV/ns. Row k is selected from P+250+k*slot for one slot, in every period
    before the long reset, and COL is flat while it is. `short_slot` cuts one row's last slot
    to 150 ns. `late_select` raises sel0 at the long reset's RDRX edge and kicks SN0 down there.
    """
    count = len(starts)
    longest = int(np.argmax(widths))
    bumps = bumps or [0.06] * count
    holds = holds or [1.408 if index == longest else 1.400 for index in range(count)]
    dips = dips or [0.03] * count
    rst_shift = rst_shift or [0.0] * count
    rdr_shift = rdr_shift or [0.0] * count
    sn_top = sn_top or {}

    trace = Piecewise()
    trace.add("vdd", (0, VDD))
    trace.add("vref", (0, VREF))
    trace.add("erst", (0, ERST))
    trace.add("rdr", (0, VDD))
    trace.add("rst", (0, ERST))
    trace.add("erdr", (0, BASE))
    for k in range(8):
        trace.add(f"sn{k}", (0, 1.9 + 0.01 * k))

    for index, (start, width) in enumerate(zip(starts, widths)):
        fall = start + width + 20
        following = starts[index + 1] if index + 1 < count else end
        trace.add("rdrx_in", (start - 0.5, 0), (start + 0.5, SOURCE), (fall - 0.5, SOURCE), (fall + 0.5, 0))
        trace.add("rstx_in", (start + 9.5, 0), (start + 10.5, SOURCE),
                  (start + 10 + width - 0.5, SOURCE), (start + 10 + width + 0.5, 0))
        trace.add("rdr", (start + 2, VDD), (start + 4, BASE),
                  (fall + 2 + rdr_shift[index], BASE), (fall + 4 + rdr_shift[index], VDD))
        trace.add("rst", (start + 12 + rst_shift[index], ERST), (start + 13 + rst_shift[index], VDD),
                  (start + width + 12, VDD), (start + width + 13, ERST))

        bump, hold, dip = bumps[index], holds[index], dips[index]
        if glitch and index > 0:
            trace.add("erdr", (start + 0.6, BASE), (start + 1.0, BASE + 0.05), (start + 1.4, BASE))
        trace.add("erdr", (start + 4, BASE), (start + 6, BASE + bump),
                  (start + 6 + (BASE + bump - hold) * 1000, hold), (start + width + 13, hold),
                  (start + width + 14, 1.385), (start + width + 17, BASE),
                  (start + width + 24, BASE), (start + width + 26, BASE - dip),
                  (start + width + 26 + dip * 2000, BASE))

        for k in range(8):
            top = sn_top.get((index, k), (1.402 if index == longest else 1.401) + 0.0005 * k)
            level = 1.7 + 0.01 * k + 0.05 * index
            # SN moves between the 99% and the 50% fall of RSTX, so sampling at the wrong one shows
            trace.add(f"sn{k}", (start + 2, trace.points[f"sn{k}"][-1][1]), (start + 14, top),
                      (start + width + 9.6, top), (start + width + 10, top + 0.05),
                      (following - 300, level), (following + 1, level))

    # row selects and column, in every period before the long reset, and three dips of COL
    # (before the supply window, inside it and after it)
    after = starts[longest] + 1000
    col = [(0, 0.9), (starts[0] + 99, 0.9), (starts[0] + 100, 0.2), (starts[0] + 101, 0.9),
           (starts[1] + 49, 0.9), (starts[1] + 50, 0.3), (starts[1] + 51, 0.9),
           (after - 1, 0.9), (after, 0.1), (after + 1, 0.9)]
    for index in range(longest):
        start = starts[index]
        col.append((start + 250, 0.9))
        for k in range(8):
            rise = start + 250 + slot * k
            release = rise + (150 if index == longest - 1 and k == short_slot else slot)
            trace.add(f"sel{k}", (rise - 0.5, 0), (rise + 0.5, SOURCE), (release - 0.5, SOURCE),
                      (release + 0.5, 0))
            value = 1.05 - 0.02 * k - 0.1 * index
            col += [(rise + 1, value), (release, value)]
        col.append((start + 251 + 8 * slot, 0.9))
    trace.add("col", *sorted(col))
    if late_select:
        trace.add("sel0", (starts[longest] - 0.5, 0), (starts[longest] + 0.5, SOURCE),
                  (starts[longest] + 399.5, SOURCE), (starts[longest] + 400.5, 0))

    # supply, 10 uA with one 1 pC spike inside the window and 100 uA outside it
    first, last = starts[1], starts[longest]
    if last > first + 410:
        trace.add("isupply", (0, 100e-6), (first - 1, 100e-6), (first, 10e-6), (first + 400, 10e-6),
                  (first + 405, 210e-6), (first + 410, 10e-6), (last, 10e-6), (last + 1, 100e-6))
    else:
        trace.add("isupply", (0, 10e-6))

    columns = trace.columns(RESET_ORDER, end)
    if late_select:
        kicked = (columns["time"] > starts[longest] * 1e-9) & (columns["time"] <= (starts[longest] + 1) * 1e-9)
        columns["sn0"] = np.where(kicked, columns["sn0"] - 0.03, columns["sn0"])
    return columns


def expected_reset(**changes):
    figures = {"sn_level_v": 1.4045, "sn_error_mv": 1.0, "erdr_recovery_ns": 45.0, "guard_ns": 8.3,
               "supply_ua": 10.25, "col_min_v": 0.3, "sn_read_at_us": 8.1}
    for k in range(8):
        figures[f"sn_read_v_{k}"] = 1.75 + 0.01 * k
        figures[f"col_read_v_{k}"] = 0.95 - 0.02 * k
    for k in range(1, 8):
        figures[f"sn_vs_dark_mv_{k}"] = 10.0 * k
        figures[f"col_vs_dark_mv_{k}"] = -20.0 * k
    figures.update(changes)
    return figures


def check(figures, expected, abs_tol=1e-6, rel=1e-5):
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=rel, abs=abs_tol), name


def run_reset(run_post, tmp_path, write_table, **options):
    write_table(tmp_path / "reset.txt", reset_columns(**options))
    return run_post("post_reset", tmp_path)


def test_reset_known_run(run_post, tmp_path, write_table):
    code, figures, errors = run_reset(run_post, tmp_path, write_table)
    assert code == 0, errors
    check(figures, expected_reset())
    assert list(figures)[:6] == ["sn_level_v", "sn_error_mv", "erdr_recovery_ns", "guard_ns", "supply_ua",
                                 "col_min_v"]


@pytest.mark.parametrize("top, level, error", [
    ({(0, 3): 1.412}, 1.412, 8.5),
    ({(1, 6): 1.386}, 1.386, 19.0),
    ({(0, 3): 1.412, (1, 6): 1.386}, 1.386, 19.0),
    ({(0, 2): 1.380, (1, 6): 1.414}, 1.380, 23.0),
])
def test_reset_level_and_error_pick_the_worst(run_post, tmp_path, write_table, top, level, error):
    code, figures, errors = run_reset(run_post, tmp_path, write_table, sn_top=top)
    assert code == 0, errors
    check(figures, expected_reset(sn_level_v=level, sn_error_mv=error))


def test_reset_error_is_against_the_long_reset(run_post, tmp_path, write_table):
    # every pixel of the long reset 7 mV lower moves the error to 6 mV and leaves the level alone
    top = {(2, k): 1.395 + 0.0005 * k for k in range(8)}
    code, figures, errors = run_reset(run_post, tmp_path, write_table, sn_top=top)
    assert code == 0, errors
    check(figures, expected_reset(sn_error_mv=6.0))


@pytest.mark.parametrize("bumps, dips, recovery", [
    ([0.08, 0.06, 0.06], None, 65.0),
    ([0.06, 0.08, 0.06], None, 65.0),
    ([0.06, 0.06, 0.2], None, 45.0),
    (None, [0.05, 0.03, 0.03], 83.0),
    (None, [0.03, 0.05, 0.03], 83.0),
    (None, [0.03, 0.03, 0.1], 45.0),
])
def test_reset_recovery_worst_edge(run_post, tmp_path, write_table, bumps, dips, recovery):
    code, figures, errors = run_reset(run_post, tmp_path, write_table, bumps=bumps, dips=dips)
    assert code == 0, errors
    check(figures, expected_reset(erdr_recovery_ns=recovery))


def test_reset_recovery_after_rising_edge_stops_at_next_rdrx(run_post, tmp_path, write_table):
    code, figures, errors = run_reset(run_post, tmp_path, write_table, glitch=True)
    assert code == 0, errors
    check(figures, expected_reset())


def test_reset_recovery_not_settled(run_post, tmp_path, write_table):
    code, figures, errors = run_reset(run_post, tmp_path, write_table, holds=[1.42, 1.40, 1.408])
    assert code == 0, errors
    check(figures, expected_reset(erdr_recovery_ns=212.5 - 3.0))
    assert "not settled" in errors and "reset 0" in errors


@pytest.mark.parametrize("rst_shift, rdr_shift, guard", [
    ([-3, 0, -2], None, 5.3),
    ([-2, 0, -3], None, 5.3),
    (None, [0, 0, -4], 5.3),
    ([0, -10, 0], None, -1.7),
])
def test_reset_guard_smallest(run_post, tmp_path, write_table, rst_shift, rdr_shift, guard):
    code, figures, errors = run_reset(run_post, tmp_path, write_table, rst_shift=rst_shift, rdr_shift=rdr_shift)
    assert code == 0, errors
    check(figures, expected_reset(guard_ns=guard))


def test_reset_four_pulses(run_post, tmp_path, write_table):
    code, figures, errors = run_reset(run_post, tmp_path, write_table, starts=(100, 4100, 8100, 12100),
                                      widths=(200, 200, 200, 600), end=13500)
    assert code == 0, errors
    changes = {"supply_ua": 10.125, "sn_read_at_us": 12.1}
    for k in range(8):
        changes[f"sn_read_v_{k}"] = 1.8 + 0.01 * k
        changes[f"col_read_v_{k}"] = 0.85 - 0.02 * k
    check(figures, expected_reset(**changes))


def test_reset_long_pulse_not_last(run_post, tmp_path, write_table):
    code, figures, errors = run_reset(run_post, tmp_path, write_table, starts=(100, 4100, 8100, 12100),
                                      widths=(200, 200, 600, 200), end=13500)
    assert code == 0, errors
    check(figures, expected_reset())
    assert "end of the trace" in errors


def test_reset_reads_move_off_a_select_edge(run_post, tmp_path, write_table):
    # sel0 rises at the long reset's RDRX edge (8.1 us) and kicks SN0 down 30 mV there, so a
    # read at that edge would give 1.735 V. The read moves 200 ns back to 7.9 us.
    code, figures, errors = run_reset(run_post, tmp_path, write_table, late_select=True)
    assert code == 0, errors
    check(figures, expected_reset(sn_read_at_us=7.9))


def test_reset_col_read_fails_in_a_short_slot(run_post, tmp_path, write_table):
    code, figures, errors = run_reset(run_post, tmp_path, write_table, short_slot=5)
    assert code != 0 and figures == {}
    assert "COL read of row 5" in errors and len(errors.splitlines()) == 1


@pytest.mark.parametrize("target, earliest, expected", [
    (1310, 0, 800),
    (1460, 0, 1460),
    (1420, 0, 800),
    (910, 0, 800),
])
def test_clear_instant_steps_back_past_every_near_edge(target, earliest, expected):
    post_reset = pytest.importorskip("post_reset")
    edges = np.array([1000, 1150, 1300]) * 1e-9
    read = post_reset.clear_instant(edges, target * 1e-9, earliest * 1e-9, "the test read")
    assert read == pytest.approx(expected * 1e-9, abs=1e-15)


def test_clear_instant_fails_before_earliest():
    post_reset = pytest.importorskip("post_reset")
    edges = np.array([1000, 1150, 1300]) * 1e-9
    with pytest.raises(post_reset.measure.MeasureError, match="no instant for the test read"):
        post_reset.clear_instant(edges, 1310e-9, 850e-9, "the test read")


@pytest.mark.parametrize("options, reason", [
    ({"widths": (600, 200, 200)}, "long reset"),
    ({"widths": (200, 600, 200)}, "second pulse"),
    ({"widths": (200, 200, 200)}, "widest"),
    ({"starts": (100,), "widths": (600,)}, "checked reset"),
])
def test_reset_fails_without_usable_long_reset(run_post, tmp_path, write_table, options, reason):
    if "starts" in options:
        columns = reset_columns(starts=(100, 1100), widths=(600, 200), end=2500)
        keep = columns["time"] < 1000e-9
        columns = {name: values[keep] for name, values in columns.items()}
        write_table(tmp_path / "reset.txt", columns)
        code, figures, errors = run_post("post_reset", tmp_path)
    else:
        code, figures, errors = run_reset(run_post, tmp_path, write_table, **options)
    assert code != 0 and figures == {}
    assert reason in errors and len(errors.splitlines()) == 1


def broken_reset(kind):
    columns = reset_columns()
    t = columns["time"]
    if kind == "missing column":
        del columns["sn5"]
    elif kind == "nan":
        columns["erdr"][len(t) // 2] = float("nan")
    elif kind == "time reversed":
        columns["time"] = t[::-1].copy()
    elif kind == "rdr stuck high":
        columns["rdr"] = np.where((t > 4000e-9) & (t < 5000e-9), VDD, columns["rdr"])
    elif kind == "no rstx in pulse":
        columns["rstx_in"] = np.where((t > 4000e-9) & (t < 5000e-9), 0.0, columns["rstx_in"])
    elif kind == "rdrx high at start":
        columns["rdrx_in"][0] = SOURCE
    elif kind == "trace ends in pulse":
        keep = t < 8500e-9
        columns = {name: values[keep] for name, values in columns.items()}
    elif kind == "sel never falls":
        columns["sel4"] = np.where(t > 4100e-9, 0.0, columns["sel4"])
    return columns


@pytest.mark.parametrize("kind, reason", [
    ("missing column", "missing column sn5"),
    ("nan", "finite"),
    ("time reversed", "not increasing"),
    ("rdr stuck high", "RDR"),
    ("no rstx in pulse", "RSTX"),
    ("rdrx high at start", "start"),
    ("trace ends in pulse", "end"),
    ("sel never falls", "sel4"),
])
def test_reset_fails_on_broken_run(run_post, tmp_path, write_table, kind, reason):
    write_table(tmp_path / "reset.txt", broken_reset(kind))
    code, figures, errors = run_post("post_reset", tmp_path)
    assert code != 0 and figures == {}
    assert reason in errors and len(errors.splitlines()) == 1


def test_reset_fails_on_ragged_line(run_post, tmp_path, write_table):
    path = tmp_path / "reset.txt"
    write_table(path, reset_columns())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 2)[0]
    path.write_text("\n".join(lines) + "\n")
    code, figures, errors = run_post("post_reset", tmp_path)
    assert code != 0 and figures == {} and "line 41" in errors


# erdr_dc

def test_erdr_dc_farthest_from_vref(run_post, tmp_path, write_values):
    write_values(tmp_path / "erdr_dc.txt", {"erdr_fast_idle": 1.385, "erdr_fast_held": 1.41,
                                            "erdr_lp_idle": 1.402, "erdr_lp_held": 1.42, "vref": 1.4})
    code, figures, errors = run_post("post_erdr_dc", tmp_path)
    assert code == 0, errors
    check(figures, {"erdr_fast_v": 1.385, "erdr_lp_v": 1.42})


def test_erdr_dc_follows_vref(run_post, tmp_path, write_values):
    write_values(tmp_path / "erdr_dc.txt", {"erdr_fast_idle": 1.385, "erdr_fast_held": 1.41,
                                            "erdr_lp_idle": 1.402, "erdr_lp_held": 1.42, "vref": 1.43})
    code, figures, errors = run_post("post_erdr_dc", tmp_path)
    assert code == 0, errors
    check(figures, {"erdr_fast_v": 1.385, "erdr_lp_v": 1.402})


@pytest.mark.parametrize("text", [
    "erdr_fast_idle = 1.4\nerdr_fast_held = 1.4\nerdr_lp_idle = 1.4\nvref = 1.4\n",
    "erdr_fast_idle = 1.4\nerdr_fast_held = 1.4\nerdr_lp_idle = 1.4\nerdr_lp_held = 1.4\nvref = oops\n",
    "erdr_fast_idle = 1.4\nerdr_fast_held = 1.4\nerdr_lp_idle = 1.4\nerdr_lp_held = 1.4\nvref\n",
])
def test_erdr_dc_fails_on_bad_file(run_post, tmp_path, text):
    (tmp_path / "erdr_dc.txt").write_text(text)
    code, figures, errors = run_post("post_erdr_dc", tmp_path)
    assert code != 0 and figures == {} and errors.startswith("post_erdr_dc: ")


# regulator_dc

@pytest.mark.parametrize("fast, lp, worst", [
    (1.385, 1.41, 1.385),
    (1.41, 1.385, 1.385),
    (1.42, 1.39, 1.42),
    (1.39, 1.42, 1.42),
])
def test_regulator_dc_worst_mode(run_post, tmp_path, write_values, fast, lp, worst):
    write_values(tmp_path / "regulator_dc.txt", {"erdr_fast": fast, "erdr_lp": lp, "vref": 1.4})
    code, figures, errors = run_post("post_regulator_dc", tmp_path)
    assert code == 0, errors
    check(figures, {"erdr_v": worst, "erdr_fast_v": fast, "erdr_lp_v": lp})
    assert list(figures) == ["erdr_v", "erdr_fast_v", "erdr_lp_v"]


@pytest.mark.parametrize("fast, lp, vref, worst", [
    (1.385, 1.41, 1.40, 1.385),
    (1.385, 1.41, 1.43, 1.385),
    (1.40, 1.45, 1.43, 1.40),
    (1.45, 1.40, 1.43, 1.40),
])
def test_regulator_dc_follows_vref(run_post, tmp_path, write_values, fast, lp, vref, worst):
    write_values(tmp_path / "regulator_dc.txt", {"erdr_fast": fast, "erdr_lp": lp, "vref": vref})
    code, figures, errors = run_post("post_regulator_dc", tmp_path)
    assert code == 0, errors
    check(figures, {"erdr_v": worst, "erdr_fast_v": fast, "erdr_lp_v": lp})


@pytest.mark.parametrize("text, reason", [
    ("erdr_fast = 1.4\nvref = 1.4\n", "missing value erdr_lp"),
    ("erdr_fast = 1.4\nerdr_lp = nan\nvref = 1.4\n", "finite"),
    ("erdr_fast = 1.4\nerdr_lp = 1.4\nerdr_lp = 1.3\nvref = 1.4\n", "twice"),
    ("erdr_fast = 1.4\nerdr_lp 1.4\nvref = 1.4\n", "line 2"),
])
def test_regulator_dc_fails_on_bad_file(run_post, tmp_path, text, reason):
    (tmp_path / "regulator_dc.txt").write_text(text)
    code, figures, errors = run_post("post_regulator_dc", tmp_path)
    assert code != 0 and figures == {}
    assert errors.startswith("post_regulator_dc: ") and reason in errors


# psrr

def psrr_columns(frequency, vdd_mag=0.5):
    decades = np.log10(frequency)
    psrr = np.where(decades < 4, 60.0, 60.0 - 20.0 * (decades - 4))
    return {"frequency": frequency, "erdr_mag": vdd_mag * 10 ** (-psrr / 20), "vdd_mag": np.full_like(frequency, vdd_mag)}


def test_psrr_known_response(run_post, tmp_path, write_table):
    write_table(tmp_path / "psrr.txt", psrr_columns(np.logspace(0.1, 8.1, 25)))
    code, figures, errors = run_post("post_psrr", tmp_path)
    assert code == 0, errors
    check(figures, {"psrr_dc_db": 60.0, "psrr_1mhz_db": 20.0})


def test_psrr_sweep_ending_at_1mhz(run_post, tmp_path, write_table):
    write_table(tmp_path / "psrr.txt", psrr_columns(np.logspace(1, 6, 51)))
    code, figures, errors = run_post("post_psrr", tmp_path)
    assert code == 0, errors
    check(figures, {"psrr_dc_db": 60.0, "psrr_1mhz_db": 20.0})


@pytest.mark.parametrize("frequency, reason", [
    (np.logspace(1.5, 8, 30), "above 10 Hz"),
    (np.logspace(0, 5.9, 30), "1 MHz"),
])
def test_psrr_fails_on_short_sweep(run_post, tmp_path, write_table, frequency, reason):
    write_table(tmp_path / "psrr.txt", psrr_columns(frequency))
    code, figures, errors = run_post("post_psrr", tmp_path)
    assert code != 0 and figures == {} and reason in errors


def test_psrr_fails_on_zero_magnitude(run_post, tmp_path, write_table):
    columns = psrr_columns(np.logspace(0, 8, 30))
    columns["erdr_mag"][5] = 0.0
    write_table(tmp_path / "psrr.txt", columns)
    code, figures, errors = run_post("post_psrr", tmp_path)
    assert code != 0 and figures == {} and "positive" in errors


def test_psrr_fails_on_missing_column(run_post, tmp_path, write_table):
    columns = psrr_columns(np.logspace(0, 8, 30))
    del columns["vdd_mag"]
    write_table(tmp_path / "psrr.txt", columns)
    code, figures, errors = run_post("post_psrr", tmp_path)
    assert code != 0 and figures == {} and "vdd_mag" in errors


# loop

LOOP_CASES = [f"{mode}_{load}_{loop}" for mode in ("fast", "lp") for load in ("noload", "full", "bright")
              for loop in ("ota", "fvf")]


def loop_columns(pole, extra):
    frequency = np.logspace(0, 10, 201)
    response = 1000.0 / (1 + 1j * frequency / pole)
    return {"frequency": frequency, "tmag": np.abs(response), "tphase": np.degrees(np.angle(response)) - extra}


def single_pole_margin(pole, extra):
    crossover = pole * math.sqrt(1000.0 ** 2 - 1)
    return 180 - math.degrees(math.atan(crossover / pole)) - extra, crossover / 1e6


def write_loops(tmp_path, write_table, extras, skip=None):
    for index, case in enumerate(LOOP_CASES):
        if case != skip:
            write_table(tmp_path / f"loop_{case}.txt", loop_columns(10.0 ** (2 + index % 4), extras[index]))


# the bright case is the worst of fast mode in the first set and of LP mode in the second
@pytest.mark.parametrize("extras", [
    [10, 20, 30, 15, 40, 25, 5, 42, 20, 30, 15, 10],
    [40, 20, 30, 15, 10, 25, 5, 10, 20, 30, 15, 42],
])
def test_loop_margins_and_worst(run_post, tmp_path, write_table, extras):
    write_loops(tmp_path, write_table, extras)
    code, figures, errors = run_post("post_loop", tmp_path)
    assert code == 0, errors
    expected = {}
    for index, case in enumerate(LOOP_CASES):
        margin, crossover = single_pole_margin(10.0 ** (2 + index % 4), extras[index])
        expected[f"pm_{case}_deg"] = margin
        expected[f"ugf_{case}_mhz"] = crossover
    # the worst case carries 40 deg of extra lag in fast mode and 42 deg in LP mode
    expected["pm_fast_deg"] = single_pole_margin(1.0, 40)[0]
    expected["pm_lp_deg"] = single_pole_margin(1.0, 42)[0]
    assert set(figures) == set(expected)
    for name, value in expected.items():
        tolerance = 0.01 * value if name.startswith("ugf") else 0.05
        assert figures[name] == pytest.approx(value, abs=tolerance), name
    assert list(figures)[-2:] == ["pm_fast_deg", "pm_lp_deg"]


def test_loop_fails_on_missing_case(run_post, tmp_path, write_table):
    write_loops(tmp_path, write_table, [30] * 12, skip="lp_bright_ota")
    code, figures, errors = run_post("post_loop", tmp_path)
    assert code != 0 and figures == {} and "loop_lp_bright_ota.txt is missing" in errors


@pytest.mark.parametrize("change, reason", [
    (lambda columns: columns["tphase"].__iadd__(180.0), "not near 0"),
    (lambda columns: columns["tmag"].__imul__(1e-4), "already below 1"),
    (lambda columns: columns["tmag"].__imul__(1e12), "never falls"),
])
def test_loop_fails_on_bad_case(run_post, tmp_path, write_table, change, reason):
    write_loops(tmp_path, write_table, [30] * 12)
    columns = loop_columns(100.0, 30)
    change(columns)
    write_table(tmp_path / "loop_fast_full_fvf.txt", columns)
    code, figures, errors = run_post("post_loop", tmp_path)
    assert code != 0 and figures == {}
    assert "loop_fast_full_fvf.txt" in errors and reason in errors


# startup

def startup_columns(peak, settled, final, bias, end=6.0, vref=1.4, tail=()):
    """EN rises over 0.45 to 0.55 us, ERDR ramps to peak at 1.6 us and falls to final at `settled` us.

    `tail` adds later (us, V) breakpoints of ERDR after it has settled.
    """
    trace = Piecewise()
    trace.add("en_in", (450, 0), (550, 3.3))
    trace.add("erdr", (0, 0), (600, 0), (1600, peak), (settled * 1000, final),
              *[(time * 1000, value) for time, value in tail])
    trace.add("vref", (0, vref))
    trace.add("vb", (0, 0), (600, 0), (1600, bias))
    return trace.columns(["en_in", "erdr", "vref", "vb"], end * 1000)


def run_startup(run_post, tmp_path, write_table, fast, lp):
    write_table(tmp_path / "startup_fast.txt", fast)
    write_table(tmp_path / "startup_lp.txt", lp)
    return run_post("post_startup", tmp_path)


def test_startup_known_settling(run_post, tmp_path, write_table):
    code, figures, errors = run_startup(run_post, tmp_path, write_table, startup_columns(1.5, 2.6, 1.4, 0.45),
                                        startup_columns(1.3, 3.6, 1.4, 0.40))
    assert code == 0, errors
    # fast mode falls from 1.5 V into the band at 2.32 us, and LP mode rises from 1.3 V into it at 3.04 us
    check(figures, {"settle_fast_us": 2.32 - 0.5, "settle_lp_us": 3.04 - 0.5, "settle_us": 3.04 - 0.5,
                    "vb_final_fast_v": 0.45, "vb_final_lp_v": 0.40})
    assert list(figures) == ["settle_fast_us", "settle_lp_us", "settle_us", "vb_final_fast_v", "vb_final_lp_v"]


def test_startup_worse_mode_in_both_orders(run_post, tmp_path, write_table):
    slow, quick = startup_columns(1.3, 3.6, 1.4, 0.40), startup_columns(1.5, 2.6, 1.4, 0.45)
    code, figures, errors = run_startup(run_post, tmp_path, write_table, slow, quick)
    assert code == 0, errors
    assert figures["settle_fast_us"] == pytest.approx(2.54)
    assert figures["settle_lp_us"] == pytest.approx(1.82)
    assert figures["settle_us"] == pytest.approx(2.54)


@pytest.mark.parametrize("columns, reason", [
    (startup_columns(2.3, 2.6, 2.3, 0.45), "ERDR ends at 2.3 V, +900.0 mV from VREF"),
    (startup_columns(0.0, 2.6, 0.0, 0.0), "ERDR ends at 0 V, -1400.0 mV from VREF"),
    (startup_columns(1.5, 2.6, 1.4, 0.45, vref=1.2), "+200.0 mV from VREF"),
    (startup_columns(1.5, 2.6, 1.445, 0.45), "+45.0 mV from VREF"),
])
def test_startup_fails_off_vref(run_post, tmp_path, write_table, columns, reason):
    code, figures, errors = run_startup(run_post, tmp_path, write_table, startup_columns(1.3, 3.6, 1.4, 0.40),
                                        columns)
    assert code != 0 and figures == {}
    assert "startup_lp.txt" in errors and reason in errors


def test_startup_final_within_40_mv_of_vref(run_post, tmp_path, write_table):
    code, figures, errors = run_startup(run_post, tmp_path, write_table, startup_columns(1.5, 2.6, 1.435, 0.45),
                                        startup_columns(1.3, 3.6, 1.365, 0.40))
    assert code == 0, errors
    assert figures["vb_final_fast_v"] == pytest.approx(0.45)


@pytest.mark.parametrize("tail, reason", [
    # a 60 mV dip 1.5 us before the end, 32 mV outside the band
    (((4.4, 1.4), (4.5, 1.34), (4.6, 1.4)), "leaves its 2% band by 32.0 mV in the last 2 us"),
    # still ringing down at the end
    (((5.0, 1.4), (5.2, 1.45), (5.4, 1.38), (5.6, 1.41), (6.0, 1.4)), "leaves its 2% band by 22.0 mV"),
])
def test_startup_fails_when_erdr_leaves_band_at_the_end(run_post, tmp_path, write_table, tail, reason):
    code, figures, errors = run_startup(run_post, tmp_path, write_table,
                                        startup_columns(1.5, 2.6, 1.4, 0.45, tail=tail),
                                        startup_columns(1.3, 3.6, 1.4, 0.40))
    assert code != 0 and figures == {}
    assert "startup_fast.txt" in errors and reason in errors


def test_startup_excursion_before_the_hold_counts_in_settling(run_post, tmp_path, write_table):
    # a dip out of the band at 3.5 us, before the last 2 us, moves the settling time there
    tail = ((3.4, 1.4), (3.5, 1.34), (3.6, 1.4))
    code, figures, errors = run_startup(run_post, tmp_path, write_table,
                                        startup_columns(1.5, 2.6, 1.4, 0.45, tail=tail),
                                        startup_columns(1.3, 3.6, 1.4, 0.40))
    assert code == 0, errors
    # back inside 1.372 V on the way up from 1.34 V at 3.5 + 0.1 * 32 / 60 us
    assert figures["settle_fast_us"] == pytest.approx(3.5 + 0.1 * 32 / 60 - 0.5, abs=1e-5)
    assert figures["settle_us"] == pytest.approx(3.5 + 0.1 * 32 / 60 - 0.5, abs=1e-5)


def test_startup_fails_on_short_trace(run_post, tmp_path, write_table):
    code, figures, errors = run_startup(run_post, tmp_path, write_table,
                                        startup_columns(1.5, 2.6, 1.4, 0.45, end=1.45),
                                        startup_columns(1.3, 3.6, 1.4, 0.40))
    assert code != 0 and figures == {} and "startup_fast.txt" in errors


def test_startup_fails_when_hold_reaches_before_en(run_post, tmp_path, write_table):
    code, figures, errors = run_startup(run_post, tmp_path, write_table,
                                        startup_columns(1.5, 1.8, 1.4, 0.45, end=2.0),
                                        startup_columns(1.3, 3.6, 1.4, 0.40))
    assert code != 0 and figures == {} and "within 2 us of EN rising" in errors


def test_startup_fails_without_en_edge(run_post, tmp_path, write_table):
    columns = startup_columns(1.3, 3.6, 1.4, 0.40)
    columns["en_in"][:] = 3.3
    code, figures, errors = run_startup(run_post, tmp_path, write_table, startup_columns(1.5, 2.6, 1.4, 0.45),
                                        columns)
    assert code != 0 and figures == {} and "startup_lp.txt: en_in never rises" in errors


def test_startup_fails_on_missing_mode(run_post, tmp_path, write_table):
    write_table(tmp_path / "startup_fast.txt", startup_columns(1.5, 2.6, 1.4, 0.45))
    code, figures, errors = run_post("post_startup", tmp_path)
    assert code != 0 and figures == {} and "startup_lp.txt is missing" in errors


def test_startup_fails_without_vref_column(run_post, tmp_path, write_table):
    columns = startup_columns(1.3, 3.6, 1.4, 0.40)
    del columns["vref"]
    code, figures, errors = run_startup(run_post, tmp_path, write_table, startup_columns(1.5, 2.6, 1.4, 0.45),
                                        columns)
    assert code != 0 and figures == {} and "startup_lp.txt: missing column vref" in errors


@pytest.mark.parametrize("old, new, reason", [
    ("1.400000000000000e+00", "1.4OO", "cannot read"),
    (None, "1.0 2.0\n", "fields under a header"),
])
def test_startup_fails_on_garbled_file(run_post, tmp_path, write_table, old, new, reason):
    write_table(tmp_path / "startup_fast.txt", startup_columns(1.5, 2.6, 1.4, 0.45))
    path = tmp_path / "startup_lp.txt"
    write_table(path, startup_columns(1.3, 3.6, 1.4, 0.40))
    text = path.read_text()
    path.write_text(text.replace(old, new, 1) if old else text + new)
    code, figures, errors = run_post("post_startup", tmp_path)
    assert code != 0 and figures == {}
    assert "startup_lp.txt line" in errors and reason in errors


# log_response

def log_columns():
    decades = -13.05 + 0.1 * np.arange(51)
    col = np.where(decades >= -10, 0.8 - 0.095 * (decades + 9), 0.895 - 0.03 * (decades + 10))
    sn = 1.8 - 0.0595 * (decades + 12)
    return {"iph": 10 ** decades, "col": col, "sn": sn}


def run_log(run_post, tmp_path, write_table, write_values, monkeypatch, columns, temp="27"):
    write_table(tmp_path / "log.txt", columns)
    write_values(tmp_path / "dark.txt", {"dark_col": 0.92, "dark_sn": 1.82})
    if temp is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temp)
    return run_post("post_log_response", tmp_path)


def ut_ln10_mv(celsius):
    return 1e3 * 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19 * math.log(10)


@pytest.mark.parametrize("temp", ["27", "-20", "85"])
def test_log_response_known_sweep(run_post, tmp_path, write_table, write_values, monkeypatch, temp):
    code, figures, errors = run_log(run_post, tmp_path, write_table, write_values, monkeypatch, log_columns(), temp)
    assert code == 0, errors
    expected = ut_ln10_mv(float(temp))
    check(figures, {"monotonic": 1, "slope_mv_per_decade": -95.0, "dark_v": 0.92, "sn_step_mv": 59.5,
                    "ut_ln10_mv": expected, "dark_step_ratio": 59.5 / expected})
    assert ut_ln10_mv(27.0) == pytest.approx(59.556, abs=1e-3)


@pytest.mark.parametrize("where, change, monotonic", [
    (20, "flat", 0), (20, "up", 0), (40, "flat", 0), (1, "up", 1), (45, "flat", 1), (49, "up", 1),
])
def test_log_response_monotonic_range(run_post, tmp_path, write_table, write_values, monkeypatch, where, change,
                                      monotonic):
    # samples 20 and 40 lie near 9 pA and 0.9 nA, samples 1, 45 and 49 outside 1 pA to 1 nA
    columns = log_columns()
    columns["col"][where] = columns["col"][where - 1] + (0.0 if change == "flat" else 0.02)
    code, figures, errors = run_log(run_post, tmp_path, write_table, write_values, monkeypatch, columns)
    assert code == 0, errors
    assert figures["monotonic"] == monotonic


def test_log_response_monotonic_rising(run_post, tmp_path, write_table, write_values, monkeypatch):
    columns = log_columns()
    columns["col"] = -columns["col"]
    code, figures, errors = run_log(run_post, tmp_path, write_table, write_values, monkeypatch, columns)
    assert code == 0, errors
    assert figures["monotonic"] == 1 and figures["slope_mv_per_decade"] == pytest.approx(95.0)


@pytest.mark.parametrize("temp, reason", [(None, "SIGNOFF_TEMP"), ("room", "SIGNOFF_TEMP")])
def test_log_response_fails_without_temperature(run_post, tmp_path, write_table, write_values, monkeypatch,
                                                temp, reason):
    code, figures, errors = run_log(run_post, tmp_path, write_table, write_values, monkeypatch, log_columns(), temp)
    assert code != 0 and figures == {} and reason in errors


def test_log_response_fails_on_short_sweep(run_post, tmp_path, write_table, write_values, monkeypatch):
    columns = {name: values[:35] for name, values in log_columns().items()}
    code, figures, errors = run_log(run_post, tmp_path, write_table, write_values, monkeypatch, columns)
    assert code != 0 and figures == {} and "1 nA" in errors


def test_log_response_fails_on_unsorted_sweep(run_post, tmp_path, write_table, write_values, monkeypatch):
    columns = {name: values[::-1].copy() for name, values in log_columns().items()}
    code, figures, errors = run_log(run_post, tmp_path, write_table, write_values, monkeypatch, columns)
    assert code != 0 and figures == {} and "not increasing" in errors


def test_log_response_fails_without_dark_file(run_post, tmp_path, write_table, monkeypatch):
    write_table(tmp_path / "log.txt", log_columns())
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    code, figures, errors = run_post("post_log_response", tmp_path)
    assert code != 0 and figures == {} and "dark.txt is missing" in errors


# mode_step

def mode_columns(first, second, end=3000, settle_to=1.4):
    """MODE edges at 500 and 1500 ns, RDRX rising at 1000 and 2000 ns, with an RDR dump after each.

    Each disturbance is (height in V, rise time, recovery time) in ns.
    """
    trace = Piecewise()
    trace.add("mode_in", (499.5, 3.3), (500.5, 0), (1499.5, 0), (1500.5, 3.3))
    trace.add("rdrx_in", (0, 0))
    for rise in (1000, 2000):
        if rise < end:
            trace.add("rdrx_in", (rise - 0.5, 0), (rise + 0.5, 3.3), (rise + 200, 3.3), (rise + 201, 0))
    trace.add("erdr", (0, 1.4))
    for edge, (height, rise, recovery) in ((500, first), (1500, second)):
        trace.add("erdr", (edge, 1.4), (edge + rise, 1.4 + height), (edge + rise + recovery, settle_to),
                  (edge + 501, settle_to), (edge + 503, settle_to + 0.2), (edge + 510, 1.4))
    return trace.columns(["mode_in", "erdr", "rdrx_in"], end)


def settle_ns(height, rise, recovery):
    return rise + recovery * (abs(height) - 0.010) / abs(height)


@pytest.mark.parametrize("first, second", [
    ((-0.08, 10, 200), (0.03, 5, 50)),
    ((0.03, 5, 50), (-0.08, 10, 200)),
])
def test_mode_step_worst_edge(run_post, tmp_path, write_table, first, second):
    write_table(tmp_path / "mode_step.txt", mode_columns(first, second))
    code, figures, errors = run_post("post_mode_step", tmp_path)
    assert code == 0, errors
    check(figures, {"erdr_step_mv": 80.0, "mode_settle_ns": settle_ns(-0.08, 10, 200)})


def test_mode_step_step_and_settle_from_different_edges(run_post, tmp_path, write_table):
    write_table(tmp_path / "mode_step.txt", mode_columns((-0.08, 10, 20), (0.03, 5, 300)))
    code, figures, errors = run_post("post_mode_step", tmp_path)
    assert code == 0, errors
    check(figures, {"erdr_step_mv": 80.0, "mode_settle_ns": settle_ns(0.03, 5, 300)})


def test_mode_step_settles_to_new_level(run_post, tmp_path, write_table):
    # ERDR ends 15 mV low, so the step counts from 1.4 and the band is around 1.385
    write_table(tmp_path / "mode_step.txt", mode_columns((-0.05, 10, 100), (-0.05, 10, 100), settle_to=1.385))
    code, figures, errors = run_post("post_mode_step", tmp_path)
    assert code == 0, errors
    # from 1.35 at 10 ns, ERDR enters the band at 1.375 after 25/35 of its 100 ns recovery
    check(figures, {"erdr_step_mv": 50.0, "mode_settle_ns": 10 + 100 * 25 / 35})


def test_mode_step_window_to_trace_end(run_post, tmp_path, write_table):
    write_table(tmp_path / "mode_step.txt", mode_columns((0.03, 5, 50), (-0.08, 10, 200), end=1900))
    code, figures, errors = run_post("post_mode_step", tmp_path)
    assert code == 0, errors
    check(figures, {"erdr_step_mv": 80.0, "mode_settle_ns": settle_ns(-0.08, 10, 200)})


def test_mode_step_fails_without_mode_edge(run_post, tmp_path, write_table):
    columns = mode_columns((0.03, 5, 50), (-0.08, 10, 200))
    columns["mode_in"][:] = 3.3
    write_table(tmp_path / "mode_step.txt", columns)
    code, figures, errors = run_post("post_mode_step", tmp_path)
    assert code != 0 and figures == {} and "mode_in never changes" in errors


def test_mode_step_fails_on_garbled_table(run_post, tmp_path):
    (tmp_path / "mode_step.txt").write_text("time mode_in erdr rdrx_in\n0 0 1.4 0\n1e-9 3.3 1.4 -\n")
    code, figures, errors = run_post("post_mode_step", tmp_path)
    assert code != 0 and figures == {} and "line 3" in errors


# bright_pixel

BRIGHT_LIGHTS = (0, 1, 3, 10)
HIGHLIGHT_LIGHTS = (0, 1, 3, 10, 30, 100)


def bright_columns(lowest=1.3, offsets=(0.0,) * 7):
    """One reset: RSTX rises through half at 100 ns and starts to fall at 2100.01 ns (its 99% point).

    ERDR dips to 1.0 V before the reset, which must not count, and peaks at 1.6 V within the first
    100 ns, which the ripple must not count. It then dips from 1.4 V to `lowest`. The dark pixels
    sit at 1.40 + 0.01 k V less their offset while RSTX starts to fall.
    """
    trace = Piecewise()
    trace.add("rstx_in", (99.5, 0), (100.5, 3.3), (2100, 3.3), (2101, 0))
    trace.add("erdr", (0, 1.4), (40, 1.0), (99, 1.4), (150, 1.6), (190, 1.4), (300, 1.4), (700, lowest), (1500, 1.4))
    for k in range(1, 8):
        level = 1.40 + 0.01 * k - offsets[k - 1]
        trace.add(f"sn{k}", (0, 2.0), (101, 2.0), (400, level), (3000, level))
    return trace.columns(["erdr", "rstx_in"] + [f"sn{k}" for k in range(1, 8)], 4000)


def write_bright(tmp_path, write_table, mode, lowest, offsets_mv, skip=None, lights=BRIGHT_LIGHTS):
    """offsets_mv gives, per light, the offset of each dark pixel in mV ("loose" for the repeated 10 uA run)."""
    for light in lights + (("loose",) if lights == HIGHLIGHT_LIGHTS else ()):
        if light == skip:
            continue
        offsets = [1e-3 * value for value in offsets_mv.get(light, (0.0,) * 7)]
        name = "loose_{mode}_10ua.txt" if light == "loose" else f"bright_{mode}_{light}ua.txt"
        write_table(tmp_path / name.format(mode=mode), bright_columns(lowest if light in (10, "loose") else 1.35, offsets))


# fast: every light up to 10 uA holds, the worst pixel at 10 uA is pixel 5, 8 mV low, and 30 uA misses
FAST_OFFSETS = {1: (0.5, 0, 0, 0, 0, 0, 0), 3: (0, 2, 0, 0, 0, 0, 0), 10: (1, 0, 0, 0, 8, 0, -3),
                30: (0, 0, 25, 0, 0, 0, 0), 100: (0, 0, 0, 0, 0, 300, 0), "loose": (1, 0, 0, 0, 8.02, 0, -3)}
# LP: 3 uA misses by pixel 2 reading 12 mV high, so the highlight stops at 1 uA though 10 and 30 uA hold
LP_OFFSETS = {1: (0, 0, 0, 0, 0, 0, 4), 3: (0, -12, 0, 0, 0, 0, 0), 10: (0, 0, 6, 0, 0, 0, 0),
              100: (50, 0, 0, 0, 0, 0, 0), "loose": (0, 0, 6.5, 0, 0, 0, 0)}


@pytest.mark.parametrize("fast, lp", [(1.30, 1.25), (1.25, 1.30)])
def test_bright_pixel_known_run(run_post, tmp_path, write_table, fast, lp):
    write_bright(tmp_path, write_table, "fast", fast, FAST_OFFSETS)
    write_bright(tmp_path, write_table, "lp", lp, LP_OFFSETS)
    code, figures, errors = run_post("post_bright_pixel", tmp_path)
    assert code == 0, errors
    check(figures, {
        "erdr_min_v": 1.25, "bright_sn_mv": 8.0, "bright_ripple_mv": 150.0,
        "erdr_min_fast_v": fast, "bright_sn_fast_mv": 8.0, "bright_ripple_fast_mv": 1e3 * (1.4 - fast),
        "bright_sn_fast_1ua_mv": 0.5, "bright_sn_fast_3ua_mv": 2.0, "bright_sn_fast_10ua_mv": 8.0,
        "erdr_min_lp_v": lp, "bright_sn_lp_mv": 6.0, "bright_ripple_lp_mv": 1e3 * (1.4 - lp),
        "bright_sn_lp_1ua_mv": 4.0, "bright_sn_lp_3ua_mv": 12.0, "bright_sn_lp_10ua_mv": 6.0,
    }, abs_tol=1e-6)


@pytest.mark.parametrize("fast_mv, lp_mv", [(9.0, 4.0), (4.0, 9.0)])
def test_bright_pixel_worst_mode(run_post, tmp_path, write_table, fast_mv, lp_mv):
    write_bright(tmp_path, write_table, "fast", 1.3, {10: (0, 0, 0, fast_mv, 0, 0, 0)})
    write_bright(tmp_path, write_table, "lp", 1.3, {10: (0, 0, 0, 0, 0, -lp_mv, 0)})
    code, figures, errors = run_post("post_bright_pixel", tmp_path)
    assert code == 0, errors
    assert figures["bright_sn_mv"] == pytest.approx(9.0, abs=1e-6)
    assert figures["bright_sn_fast_mv"] == pytest.approx(fast_mv, abs=1e-6)
    assert figures["bright_sn_lp_mv"] == pytest.approx(lp_mv, abs=1e-6)


def test_highlight_known_run(run_post, tmp_path, write_table):
    write_bright(tmp_path, write_table, "fast", 1.3, FAST_OFFSETS, lights=HIGHLIGHT_LIGHTS)
    write_bright(tmp_path, write_table, "lp", 1.3, LP_OFFSETS, lights=HIGHLIGHT_LIGHTS)
    code, figures, errors = run_post("post_highlight", tmp_path)
    assert code == 0, errors
    check(figures, {
        "highlight_fast_ua": 10, "highlight_sn_fast_1ua_mv": 0.5, "highlight_sn_fast_3ua_mv": 2.0,
        "highlight_sn_fast_10ua_mv": 8.0, "highlight_sn_fast_30ua_mv": 25.0, "highlight_sn_fast_100ua_mv": 300.0,
        "solver_shift_fast_mv": 0.02,
        "highlight_lp_ua": 1, "highlight_sn_lp_1ua_mv": 4.0, "highlight_sn_lp_3ua_mv": 12.0,
        "highlight_sn_lp_10ua_mv": 6.0, "highlight_sn_lp_30ua_mv": 0.0, "highlight_sn_lp_100ua_mv": 50.0,
        "solver_shift_lp_mv": 0.5,
    }, abs_tol=1e-6)


def test_highlight_no_light_or_every_light_holds(run_post, tmp_path, write_table):
    write_bright(tmp_path, write_table, "fast", 1.3, {1: (11, 0, 0, 0, 0, 0, 0)}, lights=HIGHLIGHT_LIGHTS)
    write_bright(tmp_path, write_table, "lp", 1.3, {}, lights=HIGHLIGHT_LIGHTS)
    code, figures, errors = run_post("post_highlight", tmp_path)
    assert code == 0, errors
    assert figures["highlight_fast_ua"] == 0 and figures["highlight_lp_ua"] == 100


def test_highlight_fails_without_the_repeated_run(run_post, tmp_path, write_table):
    write_bright(tmp_path, write_table, "fast", 1.3, {}, lights=HIGHLIGHT_LIGHTS)
    write_bright(tmp_path, write_table, "lp", 1.3, {}, lights=HIGHLIGHT_LIGHTS, skip="loose")
    code, figures, errors = run_post("post_highlight", tmp_path)
    assert code != 0 and figures == {} and "loose_lp_10ua.txt is missing" in errors


def test_highlight_fails_without_the_brightest_run(run_post, tmp_path, write_table):
    write_bright(tmp_path, write_table, "fast", 1.3, {}, lights=HIGHLIGHT_LIGHTS, skip=100)
    write_bright(tmp_path, write_table, "lp", 1.3, {}, lights=HIGHLIGHT_LIGHTS)
    code, figures, errors = run_post("post_highlight", tmp_path)
    assert code != 0 and figures == {} and "bright_fast_100ua.txt is missing" in errors


def test_bright_pixel_fails_without_rstx_edge(run_post, tmp_path, write_table):
    write_bright(tmp_path, write_table, "fast", 1.3, {})
    write_bright(tmp_path, write_table, "lp", 1.3, {})
    columns = bright_columns()
    columns["rstx_in"][:] = 0.0
    write_table(tmp_path / "bright_fast_3ua.txt", columns)
    code, figures, errors = run_post("post_bright_pixel", tmp_path)
    assert code != 0 and figures == {} and "bright_fast_3ua.txt: rstx_in never rises" in errors


def test_bright_pixel_fails_on_missing_light(run_post, tmp_path, write_table):
    write_bright(tmp_path, write_table, "fast", 1.3, {})
    write_bright(tmp_path, write_table, "lp", 1.3, {}, skip=0)
    code, figures, errors = run_post("post_bright_pixel", tmp_path)
    assert code != 0 and figures == {} and "bright_lp_0ua.txt is missing" in errors


def test_bright_pixel_fails_on_garbled_table(run_post, tmp_path, write_table):
    write_bright(tmp_path, write_table, "fast", 1.3, {})
    write_bright(tmp_path, write_table, "lp", 1.3, {})
    header = "time erdr rstx_in " + " ".join(f"sn{k}" for k in range(1, 8))
    (tmp_path / "bright_lp_10ua.txt").write_text(header + "\n0 1.4 0" + " 2" * 7 + "\n1e-9 1.4 x" + " 2" * 7 + "\n")
    code, figures, errors = run_post("post_bright_pixel", tmp_path)
    assert code != 0 and figures == {} and "bright_lp_10ua.txt" in errors and "line 3" in errors


# command line

def test_post_runs_from_project_root_with_signoff_dir(tmp_path, write_values):
    write_values(tmp_path / "erdr_dc.txt", {"erdr_fast_idle": 1.385, "erdr_fast_held": 1.41,
                                            "erdr_lp_idle": 1.402, "erdr_lp_held": 1.42, "vref": 1.4})
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "benches/post_erdr_dc.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "erdr_fast_v = 1.385\nerdr_lp_v = 1.42\n"


@pytest.mark.parametrize("post", POSTS)
def test_post_fails_on_empty_folder(tmp_path, post):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, f"benches/{post}.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and "missing" in result.stderr
