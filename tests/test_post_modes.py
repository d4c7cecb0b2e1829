import os
import subprocess
import sys

import numpy as np
import pytest

from test_posts import Piecewise, check

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE, VDD = 3.3, 3.28
STARTS = (100, 2100, 4100)


def reset_timing(trace, starts, width=200):
    """RDRX from P to P+220 ns and RSTX from P+10 to P+210 ns, with 1 ns edges."""
    for start in starts:
        trace.add("rdrx_in", (start - 0.5, 0), (start + 0.5, SOURCE),
                  (start + width + 19.5, SOURCE), (start + width + 20.5, 0))
        trace.add("rstx_in", (start + 9.5, 0), (start + 10.5, SOURCE),
                  (start + width + 9.5, SOURCE), (start + width + 10.5, 0))


# reset_linear

DROPS_MV = (1.0, 2.0, 3.0, 5.0, 10.0, 30.0, 100.0, 300.0)
LINEAR_ORDER = (["rdrx_in", "rstx_in", "vdd", "rdr", "rst", "col"] + [f"sn{k}" for k in range(8)]
                + ["isupply"])


def linear_columns(drops=DROPS_MV, rdr_offsets=((2200, -0.006), (3000, 0.004)),
                   rst_offsets=((3000, 0.007),)):
    """Three resets; the figures are read from the second on.

    Before the window, RDR dips by 0.5 V in the first reset, RST carries 50 mV at 1000 ns
    and COL falls to 0.2 V. RST is still at 0.1 V 6 ns after RSTX falls, inside the reset, and
    RDR's first offset lies inside the second reset.
    Pixel k resets to 2.0 + 0.01 k at 2100 ns and to 2.05 + 0.01 k at 4100 ns, and drops
    by drops[k] between 2410 and 4000 ns.
    """
    trace = Piecewise()
    reset_timing(trace, STARTS)
    trace.add("vdd", (0, VDD))

    rdr = [(0, VDD), (140, VDD), (150, VDD - 0.5), (160, VDD)]
    for time, offset in rdr_offsets:
        rdr += [(time - 1, VDD), (time, VDD + offset), (time + 1, VDD)]
    trace.add("rdr", *sorted(rdr))

    rst = [(0, 0.0), (999, 0.0), (1000, 0.05), (1001, 0.0)]
    for start in STARTS:
        rst += [(start + 12, 0.0), (start + 13, VDD), (start + 210, VDD), (start + 212, 0.12),
                (start + 216, 0.1), (start + 219, 0.0)]
    for time, offset in rst_offsets:
        rst += [(time - 1, 0.0), (time, offset), (time + 1, 0.0)]
    trace.add("rst", *sorted(rst))

    trace.add("col", (0, 0.6), (999, 0.6), (1000, 0.2), (1001, 0.6), (2999, 0.6), (3000, 0.4), (3001, 0.6))
    for k in range(8):
        first, second = 2.0 + 0.01 * k, 2.05 + 0.01 * k
        trace.add(f"sn{k}", (0, 0.3), (100, 0.3), (112, 1.9), (2100, 1.8), (2112, first), (2410, first),
                  (4000, first - 1e-3 * drops[k]), (4100, first - 1e-3 * drops[k]), (4112, second),
                  (4315, second), (5000, second - 0.01))
    trace.add("isupply", (0, 3e-6), (2100, 3e-6), (2101, 10e-6), (2300, 10e-6), (2301, 3e-6))
    return trace.columns(LINEAR_ORDER, 5000)


def expected_linear(**changes):
    figures = {"rdr_error_mv": 6.0, "rdr_outside_mv": 4.0, "rst_error_mv": 7.0, "monotonic": 1, "smallest_step_mv": 1.0,
               "soft_reset_v": 2.05, "lag_mv": 70.0, "col_min_v": 0.4, "supply_ua": 3.7}
    figures.update({f"sn_drop_mv_{k}": DROPS_MV[k] for k in range(8)})
    figures.update(changes)
    return figures


def run_linear(run_post, tmp_path, write_table, columns):
    write_table(tmp_path / "linear.txt", columns)
    return run_post("post_reset_linear", tmp_path)


def test_linear_known_run(run_post, tmp_path, write_table):
    code, figures, errors = run_linear(run_post, tmp_path, write_table, linear_columns())
    assert code == 0, errors
    check(figures, expected_linear())


@pytest.mark.parametrize("offsets, error, outside", [
    (((2200, -0.006), (3000, 0.004)), 6.0, 4.0),
    (((2200, 0.004), (3000, -0.006)), 6.0, 6.0),
    (((2200, -0.006), (3000, 0.008)), 8.0, 8.0),
    (((2322, -0.005), (3000, 0.001)), 5.0, 5.0),
])
def test_linear_rdr_largest_offset_either_sign(run_post, tmp_path, write_table, offsets, error, outside):
    code, figures, errors = run_linear(run_post, tmp_path, write_table, linear_columns(rdr_offsets=offsets))
    assert code == 0, errors
    assert figures["rdr_error_mv"] == pytest.approx(error)
    assert figures["rdr_outside_mv"] == pytest.approx(outside)


@pytest.mark.parametrize("offsets, error", [
    # 12 ns after RSTX falls, RDRX has fallen and the reset is over
    (((2322, 0.02), (3000, 0.007)), 20.0),
    # just before RDRX rises counts too
    (((3000, 0.007), (4098, -0.009)), 9.0),
    # after RDRX rises it does not
    (((3000, 0.007), (4105, -0.009)), 7.0),
    (((3000, -0.007),), 7.0),
])
def test_linear_rst_counts_everything_outside_the_resets(run_post, tmp_path, write_table, offsets, error):
    code, figures, errors = run_linear(run_post, tmp_path, write_table, linear_columns(rst_offsets=offsets))
    assert code == 0, errors
    assert figures["rst_error_mv"] == pytest.approx(error)


@pytest.mark.parametrize("drops, step", [
    ((1.0, 3.0, 2.0, 5.0, 10.0, 30.0, 100.0, 300.0), -1.0),
    ((1.0, 2.0, 3.0, 5.0, 10.0, 30.0, 300.0, 100.0), -200.0),
    ((1.0, 2.0, 1.9, 5.0, 10.0, 30.0, 100.0, 300.0), -0.1),
])
def test_linear_response_out_of_order(run_post, tmp_path, write_table, drops, step):
    code, figures, errors = run_linear(run_post, tmp_path, write_table, linear_columns(drops=drops))
    assert code == 0, errors
    assert figures["monotonic"] == 0
    assert figures["smallest_step_mv"] == pytest.approx(step)


def test_linear_fails_with_two_resets(run_post, tmp_path, write_table):
    columns = linear_columns()
    keep = columns["time"] < 4000e-9
    code, figures, errors = run_linear(run_post, tmp_path, write_table,
                                       {name: values[keep] for name, values in columns.items()})
    assert code != 0 and figures == {} and "2 resets" in errors


@pytest.mark.parametrize("change, reason", [
    ("missing column", "missing column rst"),
    ("nan", "finite"),
    ("garbled", "line 12"),
])
def test_linear_fails_on_broken_file(run_post, tmp_path, write_table, change, reason):
    columns = linear_columns()
    if change == "missing column":
        del columns["rst"]
    elif change == "nan":
        columns["sn3"][20] = float("nan")
    path = tmp_path / "linear.txt"
    write_table(path, columns)
    if change == "garbled":
        lines = path.read_text().splitlines()
        lines[11] = lines[11].replace("e-", "x-", 1)
        path.write_text("\n".join(lines) + "\n")
    code, figures, errors = run_post("post_reset_linear", tmp_path)
    assert code != 0 and figures == {}
    assert reason in errors and len(errors.splitlines()) == 1


# log_mode

FRAME_ORDER = ["rdrx_in", "rstx_in", "vdd", "rdr", "rst", "col", "sn", "isupply"]


def log_sweep(top, slope=-0.08, flat_at=None):
    """COL = top + slope * decades above 1 pA, SN 0.1 V per decade above it, 0.05 decade steps."""
    decades = np.round(np.arange(-0.2, 3.2001, 0.05), 10)
    col = top + slope * decades
    if flat_at is not None:
        index = int(np.argmin(np.abs(decades - flat_at)))
        col[index + 1] = col[index]
    return {"v-sweep": decades, "iph": 1e-12 * 10.0 ** decades, "col": col, "sn": 2.7 - 0.1 * decades}


def log_frame(rdr_offset, rst_offset, supply, light_step=False, settle_at=7000):
    """Resets at 100, 2100 and 4100 ns (and 6100 and 8100 ns with a light step at 4500 ns).

    After the step SN climbs from 2.4 V to 10 mV below its 10 pA level of 2.6 V at settle_at,
    and reaches it 1000 ns later.
    """
    trace = Piecewise()
    starts = STARTS + ((6100, 8100) if light_step else ())
    end = 9500 if light_step else 5000
    reset_timing(trace, starts)
    trace.add("vdd", (0, VDD))
    trace.add("rdr", (0, VDD), (2999, VDD), (3000, VDD + rdr_offset), (3001, VDD))
    trace.add("rst", (0, VDD), (3499, VDD), (3500, VDD + rst_offset), (3501, VDD))
    trace.add("col", (0, 1.3))
    trace.add("isupply", (0, supply))
    order = list(FRAME_ORDER)
    if light_step:
        trace.add("decade", (0, 3), (4500, 3), (4501, 1))
        trace.add("sn", (0, 2.4), (4501, 2.4), (settle_at, 2.59), (settle_at + 1000, 2.6))
        order.append("decade")
    else:
        trace.add("sn", (0, 2.4))
    return trace.columns(order, end)


def write_log_mode(tmp_path, write_table, fast=None, lp=None, frame_fast=None, frame_lp=None):
    write_table(tmp_path / "log_fast.txt", fast or log_sweep(1.5))
    write_table(tmp_path / "log_lp.txt", lp or log_sweep(1.7))
    write_table(tmp_path / "frame_fast.txt", frame_fast or log_frame(0.002, -0.003, 9e-6))
    write_table(tmp_path / "frame_lp.txt", frame_lp or log_frame(-0.001, 0.001, 2e-6, light_step=True))


def expected_log(**changes):
    figures = {"rdr_error_mv": 2.0, "rst_error_mv": 3.0, "monotonic": 1, "col_min_v": 1.26, "col_max_v": 1.7,
               "slope_mv_per_decade": -80.0, "sn_slope_mv_per_decade": -100.0, "sn_1pa_v": 2.7,
               "sn_1na_v": 2.4, "settle_us": 2.4995, "supply_fast_ua": 9.0, "supply_lp_ua": 2.0}
    figures.update(changes)
    return figures


def test_log_mode_known_run(run_post, tmp_path, write_table):
    write_log_mode(tmp_path, write_table)
    code, figures, errors = run_post("post_log_mode", tmp_path)
    assert code == 0, errors
    check(figures, expected_log())


@pytest.mark.parametrize("fast, lp, low, high", [
    (1.5, 1.7, 1.26, 1.7),
    (1.7, 1.5, 1.26, 1.7),
    (0.4, 1.5, 0.16, 1.5),
])
def test_log_mode_col_range_over_both_modes(run_post, tmp_path, write_table, fast, lp, low, high):
    write_log_mode(tmp_path, write_table, fast=log_sweep(fast), lp=log_sweep(lp))
    code, figures, errors = run_post("post_log_mode", tmp_path)
    assert code == 0, errors
    assert figures["col_min_v"] == pytest.approx(low)
    assert figures["col_max_v"] == pytest.approx(high)


@pytest.mark.parametrize("mode", ["fast", "lp"])
@pytest.mark.parametrize("flat_at", [0.0, 1.5, 2.95])
def test_log_mode_flat_step_is_not_monotonic(run_post, tmp_path, write_table, mode, flat_at):
    sweeps = {"fast": log_sweep(1.5), "lp": log_sweep(1.7)}
    sweeps[mode] = log_sweep(1.5 if mode == "fast" else 1.7, flat_at=flat_at)
    write_log_mode(tmp_path, write_table, **sweeps)
    code, figures, errors = run_post("post_log_mode", tmp_path)
    assert code == 0, errors
    assert figures["monotonic"] == 0


def test_log_mode_rising_col_is_not_monotonic(run_post, tmp_path, write_table):
    write_log_mode(tmp_path, write_table, lp=log_sweep(1.2, slope=0.08))
    code, figures, errors = run_post("post_log_mode", tmp_path)
    assert code == 0, errors
    assert figures["monotonic"] == 0


@pytest.mark.parametrize("fast, lp, rdr, rst", [
    ((0.002, -0.003), (-0.001, 0.001), 2.0, 3.0),
    ((0.001, 0.001), (-0.012, 0.004), 12.0, 4.0),
])
def test_log_mode_lines_worst_of_both_frames(run_post, tmp_path, write_table, fast, lp, rdr, rst):
    write_log_mode(tmp_path, write_table, frame_fast=log_frame(*fast, 9e-6),
                   frame_lp=log_frame(*lp, 2e-6, light_step=True))
    code, figures, errors = run_post("post_log_mode", tmp_path)
    assert code == 0, errors
    assert figures["rdr_error_mv"] == pytest.approx(rdr)
    assert figures["rst_error_mv"] == pytest.approx(rst)


def test_log_mode_fails_when_sn_never_settles(run_post, tmp_path, write_table):
    write_log_mode(tmp_path, write_table, frame_lp=log_frame(0.0, 0.0, 2e-6, light_step=True, settle_at=9600))
    code, figures, errors = run_post("post_log_mode", tmp_path)
    assert code != 0 and figures == {} and "after the light step" in errors


@pytest.mark.parametrize("change, reason", [
    ("no log_lp", "log_lp.txt is missing"),
    ("no decade", "missing column decade"),
    ("short sweep", "does not span"),
    ("garbled", "line 3"),
])
def test_log_mode_fails_on_broken_files(run_post, tmp_path, write_table, change, reason):
    write_log_mode(tmp_path, write_table)
    if change == "no log_lp":
        (tmp_path / "log_lp.txt").unlink()
    elif change == "no decade":
        write_table(tmp_path / "frame_lp.txt", log_frame(0.0, 0.0, 2e-6))
    elif change == "short sweep":
        sweep = log_sweep(1.5)
        keep = sweep["v-sweep"] < 2.5
        write_table(tmp_path / "log_fast.txt", {name: values[keep] for name, values in sweep.items()})
    elif change == "garbled":
        path = tmp_path / "frame_fast.txt"
        lines = path.read_text().splitlines()
        lines[2] = lines[2] + " 1.0"
        path.write_text("\n".join(lines) + "\n")
    code, figures, errors = run_post("post_log_mode", tmp_path)
    assert code != 0 and figures == {}
    assert reason in errors and len(errors.splitlines()) == 1


# mode_change

CHANGE_STARTS = (100, 2100, 4100, 6100, 8100)
CHANGE_ORDER = ["rdrx_in", "rstx_in", "lin_in", "log_in", "erdr"] + [f"sn{k}" for k in range(8)]


def change_columns(errors_mv=(1.0, -4.0, 2.0, 0.0, 0.5, 3.0, -1.0, 0.2), log_falls=7600, lin=(3000, 5500),
                   log=(5000,), start_in_linlog=True):
    """Lin-log, linear from 3000 ns, logarithmic from 5000 ns (both pins high to 5500 ns), and
    lin-log again from log_falls.

    The first reset starts from the DC point and ends 0.1 V high, the settled reset at 2100 ns
    ends at 1.40 + 0.001 k, and the first reset after the return misses it by errors_mv.
    """
    trace = Piecewise()
    reset_timing(trace, CHANGE_STARTS)
    trace.add("lin_in", (0, SOURCE if not start_in_linlog else 0))
    trace.add("lin_in", (lin[0] - 0.5, trace.points["lin_in"][-1][1]), (lin[0] + 0.5, SOURCE),
              (lin[1] - 0.5, SOURCE), (lin[1] + 0.5, 0))
    trace.add("log_in", (0, 0), (log[0] - 0.5, 0), (log[0] + 0.5, SOURCE))
    if log_falls is not None:
        trace.add("log_in", (log_falls - 0.5, SOURCE), (log_falls + 0.5, 0))

    tops = {100: 0.1, 4100: 0.4, 6100: 0.6}
    for k in range(8):
        points = [(0, 1.8)]
        for start in CHANGE_STARTS:
            settled = 1.40 + 0.001 * k
            top = settled + 1e-3 * errors_mv[k] if start == 8100 else settled + tops.get(start, 0.0)
            points += [(start + 2, points[-1][1]), (start + 14, top), (start + 215, top), (start + 300, 1.7)]
        trace.add(f"sn{k}", *points)
    trace.add("erdr", (0, 1.40), (8000, 1.40), (8100, 1.395))
    return trace.columns(CHANGE_ORDER, 9000)


def test_mode_change_known_run(run_post, tmp_path, write_table):
    write_table(tmp_path / "mode_change.txt", change_columns())
    code, figures, errors = run_post("post_mode_change", tmp_path)
    assert code == 0, errors
    check(figures, {"sn_error_mv": 4.0, "return_gap_us": 0.5, "erdr_settled_v": 1.40,
                    "erdr_return_v": 1.395})


@pytest.mark.parametrize("errors_mv, worst", [
    ((1.0, -4.0, 2.0, 0.0, 0.5, 3.0, -1.0, 0.2), 4.0),
    ((1.0, 4.0, 2.0, 0.0, 0.5, 3.0, -6.0, 0.2), 6.0),
    ((0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 12.0), 12.0),
])
def test_mode_change_worst_pixel(run_post, tmp_path, write_table, errors_mv, worst):
    write_table(tmp_path / "mode_change.txt", change_columns(errors_mv=errors_mv))
    code, figures, errors = run_post("post_mode_change", tmp_path)
    assert code == 0, errors
    assert figures["sn_error_mv"] == pytest.approx(worst)


@pytest.mark.parametrize("options, reason", [
    ({"log_falls": None}, "never returns"),
    ({"start_in_linlog": False}, "does not start in lin-log"),
    ({"log_falls": 8500}, "no reset follows the return"),
    ({"lin": (1000, 5500)}, "no reset after the first"),
])
def test_mode_change_fails_on_unusable_run(run_post, tmp_path, write_table, options, reason):
    write_table(tmp_path / "mode_change.txt", change_columns(**options))
    code, figures, errors = run_post("post_mode_change", tmp_path)
    assert code != 0 and figures == {}
    assert reason in errors and len(errors.splitlines()) == 1


def test_mode_change_fails_on_garbled_file(run_post, tmp_path, write_table):
    path = tmp_path / "mode_change.txt"
    write_table(path, change_columns())
    lines = path.read_text().splitlines()
    lines[7] = lines[7].split()[0]
    path.write_text("\n".join(lines) + "\n")
    code, figures, errors = run_post("post_mode_change", tmp_path)
    assert code != 0 and figures == {} and "line 8" in errors


# every post-script of this file in an empty run folder

@pytest.mark.parametrize("post", ["post_reset_linear", "post_log_mode", "post_mode_change"])
def test_post_fails_on_empty_folder(tmp_path, post):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, f"benches/{post}.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and "missing" in result.stderr


# fpn

FRAME_NS = 2000
FPN_ORDER = ["rdrx_in", "rstx_in", "col", "light"] + [f"sel{k}" for k in range(8)]
ALTERNATE = np.array([1, -1, 1, -1, 1, -1, 1, -1])
HALVES = np.array([1, 1, 1, 1, -1, -1, -1, -1])
PAIRS = np.array([1, 1, -1, -1, 1, 1, -1, -1])


def fpn_columns(offsets=0.003, slopes=None, tied=True, light_jump=None, extra_row=None, frames=24):
    """A lead frame and one frame a row and light, every FRAME_NS from 100 ns.

    Row k reads S1 = 0.9 + offsets * ALTERNATE[k] and S2 = S1 - 0.04 * light + slopes[light] * HALVES[k],
    or with tied false S2 = 0.9 - 0.04 * light + slopes[light] * HALVES[k]. The light steps to 100 pA
    inside the reset of frame 8 and to 1 nA inside that of frame 16, or at light_jump.
    """
    slopes = slopes or {1: 0.004, 2: 0.004, 3: 0.004}
    starts = [100 + FRAME_NS * index for index in range(frames + 2)]
    trace = Piecewise()
    reset_timing(trace, starts)
    third = light_jump if light_jump is not None else starts[17] + 100
    trace.add("light", (0, 1.0), (starts[9] + 100, 1.0), (starts[9] + 101, 2.0), (third, 2.0), (third + 1, 3.0))

    selects = {row: [] for row in range(8)}
    col = [(0, 0.0)]
    for frame in range(frames):
        start, end = starts[frame + 1], starts[frame + 2]
        row, light = frame % 8, 1 + frame // 8
        selects[row] += [(start - 205.5, 0), (start - 204.5, SOURCE), (end - 200.5, SOURCE), (end - 199.5, 0)]
        first = 0.9 + offsets * ALTERNATE[row]
        second = (first if tied else 0.9) - 0.04 * light + slopes[light] * HALVES[row]
        col += [(start + 300, first), (start + 450, first), (end - 350, second), (end - 250, second)]
    if extra_row is not None:
        selects[extra_row] += [(starts[6] - 401, 0), (starts[6] - 400, SOURCE), (starts[6] - 251, SOURCE),
                               (starts[6] - 250, 0)]
    for row, points in selects.items():
        if points:
            trace.add(f"sel{row}", *sorted(points))
    trace.add("col", *col)
    return trace.columns(FPN_ORDER, starts[-1] + 500)


def write_fpn(tmp_path, write_table, columns=None, skip_row=None):
    write_table(tmp_path / "frames.txt", columns or fpn_columns())
    for row in range(8):
        if row != skip_row:
            lights = np.array([1.0, 2.0, 3.0])
            write_table(tmp_path / f"log_row{row}.txt",
                        {"v-sweep": lights, "light": lights, "col": 1.5 - 0.08 * lights + 0.006 * PAIRS[row]})


def test_fpn_known_run(run_post, tmp_path, write_table):
    write_fpn(tmp_path, write_table)
    code, figures, errors = run_post("post_fpn", tmp_path)
    assert code == 0, errors
    expected = {"cds_ratio": 0.8, "s2_swing_mv_per_decade": 40.0, "cds_swing_mv_per_decade": 40.0,
                "log_swing_mv_per_decade": 80.0, "s2_spread_mv": 5.0, "cds_spread_mv": 4.0, "log_spread_mv": 6.0,
                "s2_fpn_pct": 12.5, "cds_fpn_pct": 10.0, "log_fpn_pct": 7.5}
    for name in ("10pa", "100pa", "1na"):
        expected.update({f"s2_spread_mv_{name}": 5.0, f"cds_spread_mv_{name}": 4.0, f"log_spread_mv_{name}": 6.0})
    check(figures, expected)


@pytest.mark.parametrize("slopes, ratio, cds", [
    ({1: 0.004, 2: 0.006, 3: 0.004}, 6.0 / 45 ** 0.5, 6.0),
    ({1: 0.004, 2: 0.004, 3: 0.006}, 6.0 / 45 ** 0.5, 6.0),
    ({1: 0.008, 2: 0.004, 3: 0.004}, 8.0 / 73 ** 0.5, 8.0),
])
def test_fpn_worst_light(run_post, tmp_path, write_table, slopes, ratio, cds):
    write_fpn(tmp_path, write_table, fpn_columns(slopes=slopes))
    code, figures, errors = run_post("post_fpn", tmp_path)
    assert code == 0, errors
    assert figures["cds_ratio"] == pytest.approx(ratio)
    assert figures["cds_spread_mv"] == pytest.approx(cds)


def test_fpn_cds_can_spread_more(run_post, tmp_path, write_table):
    # S2 free of S1's offsets leaves them in S2 - S1
    write_fpn(tmp_path, write_table, fpn_columns(tied=False))
    code, figures, errors = run_post("post_fpn", tmp_path)
    assert code == 0, errors
    assert figures["cds_ratio"] == pytest.approx(1.25)
    assert figures["s2_spread_mv"] == pytest.approx(4.0)
    assert figures["cds_spread_mv"] == pytest.approx(5.0)


def test_fpn_fails_without_spread_of_s2(run_post, tmp_path, write_table):
    write_fpn(tmp_path, write_table, fpn_columns(tied=False, slopes={1: 0.0, 2: 0.0, 3: 0.0}))
    code, figures, errors = run_post("post_fpn", tmp_path)
    assert code != 0 and figures == {} and "S2 has no spread" in errors


@pytest.mark.parametrize("change, reason", [
    ("no log row", "log_row5.txt is missing"),
    ("light inside frame", "light changes inside"),
    ("two rows", "selected together"),
    ("short run", "no frame reads"),
])
def test_fpn_fails_on_unusable_run(run_post, tmp_path, write_table, change, reason):
    columns, skip = None, None
    if change == "no log row":
        skip = 5
    elif change == "light inside frame":
        columns = fpn_columns(light_jump=100 + FRAME_NS * 16 + 1000)
    elif change == "two rows":
        columns = fpn_columns(extra_row=6)
    elif change == "short run":
        columns = fpn_columns(frames=20)
    write_fpn(tmp_path, write_table, columns, skip_row=skip)
    code, figures, errors = run_post("post_fpn", tmp_path)
    assert code != 0 and figures == {}
    assert reason in errors and len(errors.splitlines()) == 1


def test_fpn_fails_on_garbled_file(run_post, tmp_path, write_table):
    write_fpn(tmp_path, write_table)
    path = tmp_path / "log_row2.txt"
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("e+00", "e+0x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, errors = run_post("post_fpn", tmp_path)
    assert code != 0 and figures == {} and "log_row2.txt line 3" in errors
