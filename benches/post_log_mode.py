#!/usr/bin/env python3
"""DC response, line levels, supply and light-step settling of the log_mode bench."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# Sweep ends written as %e can miss an exact decade by a rounding step.
SLACK_DECADES = 1e-6
BAND = 0.010
FRAME_COLUMNS = ["time", "rdrx_in", "rstx_in", "vdd", "rdr", "rst", "col", "sn", "isupply"]


def sweep(folder, name):
    """One DC sweep, cut to 1 pA to 1 nA, with its decades."""
    label = f"{name}.txt"
    data = measure.read_table(os.path.join(folder, label), ["iph", "col", "sn"], axis="iph")
    if data["iph"][0] <= 0:
        raise measure.MeasureError(f"{label}: iph must be positive")
    decades = np.log10(data["iph"]) + 12
    if decades[0] > SLACK_DECADES or decades[-1] < 3 - SLACK_DECADES:
        raise measure.MeasureError(f"{label}: the sweep does not span 1 pA to 1 nA")
    inside = (decades >= -SLACK_DECADES) & (decades <= 3 + SLACK_DECADES)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"{label}: fewer than two points from 1 pA to 1 nA")
    return {"decades": decades, "col": data["col"], "sn": data["sn"], "inside": inside}


def slope(data, column):
    """Slope over the top decade, clear of junction leakage, in mV per decade."""
    top = (data["decades"] >= 2 - SLACK_DECADES) & (data["decades"] <= 3 + SLACK_DECADES)
    if np.count_nonzero(top) < 2:
        raise measure.MeasureError("fewer than two points from 100 pA to 1 nA")
    value, _ = measure.line_fit(data["decades"][top], 1e3 * data[column][top])
    return value


def resets(t, rdrx, label):
    high = np.max(rdrx)
    if high <= 0:
        raise measure.MeasureError(f"{label}: rdrx_in never goes high")
    return [rise for rise, _ in measure.pulses(t, rdrx, 0.5 * high, f"{label}: rdrx_in")]


def frame(folder, name, extra=()):
    """A transient run with its reset instants and the largest line offsets from VDD, in V."""
    label = f"{name}.txt"
    data = measure.read_table(os.path.join(folder, label), FRAME_COLUMNS + list(extra), axis="time")
    t = data["time"]
    rises = resets(t, data["rdrx_in"], label)
    if len(rises) < 3:
        raise measure.MeasureError(f"{label}: {len(rises)} resets, and a supply period needs three")
    return {
        "data": data,
        "rises": rises,
        "rdr": float(np.max(np.abs(data["rdr"] - data["vdd"]))),
        "rst": float(np.max(np.abs(data["rst"] - data["vdd"]))),
        "supply": measure.mean(t, data["isupply"], rises[1], rises[2]),
    }


def settling(run, final):
    """Time from the light step until SN stays within BAND of its new DC level."""
    data = run["data"]
    t = data["time"]
    step = measure.first_crossing(t, data["decade"], 2.0, "fall", t[0], t[-1], "light step in frame_lp.txt")
    length, settled = measure.settle_time(t, data["sn"], final, BAND, step, t[-1])
    if not settled:
        raise measure.MeasureError(f"SN is still {1e3 * abs(data['sn'][-1] - final):.3g} mV from its new "
                                   f"level {1e6 * length:.4g} us after the light step")
    return length


def figures(folder):
    sweeps = {mode: sweep(folder, f"log_{mode}") for mode in ("fast", "lp")}
    monotonic = 1
    col_min, col_max = np.inf, -np.inf
    for data in sweeps.values():
        col = data["col"][data["inside"]]
        if not np.all(np.diff(col) < 0):
            monotonic = 0
        col_min = min(col_min, float(np.min(col)))
        col_max = max(col_max, float(np.max(col)))

    fast = frame(folder, "frame_fast")
    lp = frame(folder, "frame_lp", extra=["decade"])
    final = measure.interp(sweeps["lp"]["decades"], sweeps["lp"]["sn"], 1.0, SLACK_DECADES)

    return [
        ("rdr_error_mv", 1e3 * max(fast["rdr"], lp["rdr"])),
        ("rst_error_mv", 1e3 * max(fast["rst"], lp["rst"])),
        ("monotonic", monotonic),
        ("col_min_v", col_min),
        ("col_max_v", col_max),
        ("slope_mv_per_decade", slope(sweeps["fast"], "col")),
        ("sn_slope_mv_per_decade", slope(sweeps["fast"], "sn")),
        ("sn_1pa_v", measure.interp(sweeps["fast"]["decades"], sweeps["fast"]["sn"], 0.0, SLACK_DECADES)),
        ("sn_1na_v", measure.interp(sweeps["fast"]["decades"], sweeps["fast"]["sn"], 3.0, SLACK_DECADES)),
        ("settle_us", 1e6 * settling(lp, final)),
        ("supply_fast_ua", 1e6 * fast["supply"]),
        ("supply_lp_ua", 1e6 * lp["supply"]),
    ]


def main(argv=None):
    return measure.run("post_log_mode", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
