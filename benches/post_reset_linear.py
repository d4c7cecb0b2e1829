#!/usr/bin/env python3
"""Line levels, in-frame response, soft reset and supply of reset_linear_fast and reset_linear_lp."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from post_reset import find_pulses  # noqa: E402

PIXELS = 8

# SN is sampled AFTER the reset, clear of RST's falling edge, and BEFORE the next one.
AFTER = 100e-9
BEFORE = 100e-9


def read(folder):
    columns = (["time", "rdrx_in", "rstx_in", "vdd", "rdr", "rst", "col"]
               + [f"sn{k}" for k in range(PIXELS)] + ["isupply"])
    return measure.read_table(os.path.join(folder, "linear.txt"), columns, axis="time")


def largest_offset(t, signal, reference, intervals):
    """Largest |signal - reference| over a list of (start, stop) intervals, in V."""
    worst = 0.0
    for start, stop in intervals:
        if stop <= start:
            continue
        _, values = measure.window(t, signal - reference, start, stop)
        worst = max(worst, float(np.max(np.abs(values))))
    return worst


def between_resets(pulses, start, stop):
    """The intervals from start to stop that lie outside every reset, from RDRX's rise to its fall."""
    intervals = []
    for pulse in pulses:
        if pulse["rise"] > start:
            intervals.append((start, min(pulse["rise"], stop)))
        start = max(start, pulse["fall"])
    intervals.append((start, stop))
    return intervals


def figures(folder):
    data = read(folder)
    t = data["time"]
    pulses = find_pulses(data)
    if len(pulses) < 3:
        raise measure.MeasureError(f"linear.txt holds {len(pulses)} resets, and the run needs a first reset "
                                   "from the DC point and two more")

    # normal operation runs from the second reset to the end of the trace
    start, end = pulses[1]["rise"], float(t[-1])
    outside = between_resets(pulses, start, end)
    rdr_error = largest_offset(t, data["rdr"], data["vdd"], [(start, end)])
    rdr_outside = largest_offset(t, data["rdr"], data["vdd"], outside)
    rst_error = largest_offset(t, data["rst"], 0.0, outside)

    # in-frame drop of every pixel over the last whole frame
    first, last = pulses[-2], pulses[-1]
    after, before = first["rstx_fall"] + AFTER, last["rise"] - BEFORE
    if before <= after:
        raise measure.MeasureError("the last frame is too short to read SN in")
    drops = np.array([measure.interp(t, data[f"sn{k}"], after) - measure.interp(t, data[f"sn{k}"], before)
                      for k in range(PIXELS)])
    steps = np.diff(drops)
    monotonic = 1 if np.all(steps > 0) else 0

    # soft-reset level at the end of the last reset, when RSTX starts to fall
    reset_dark = measure.interp(t, data["sn0"], last["top"])
    reset_bright = measure.interp(t, data[f"sn{PIXELS - 1}"], last["top"])

    result = [
        ("rdr_error_mv", 1e3 * rdr_error),
        ("rdr_outside_mv", 1e3 * rdr_outside),
        ("rst_error_mv", 1e3 * rst_error),
        ("monotonic", monotonic),
        ("smallest_step_mv", 1e3 * float(np.min(steps))),
    ]
    result += [(f"sn_drop_mv_{k}", 1e3 * drops[k]) for k in range(PIXELS)]
    result += [
        ("soft_reset_v", reset_dark),
        ("lag_mv", 1e3 * (reset_bright - reset_dark)),
        ("col_min_v", measure.minimum(t, data["col"], start, end)),
        ("supply_ua", 1e6 * measure.mean(t, data["isupply"], first["rise"], last["rise"])),
    ]
    return result


def main(argv=None):
    return measure.run("post_reset_linear", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
