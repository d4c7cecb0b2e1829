#!/usr/bin/env python3
"""DC log response of one pixel and the dark-step check of the simulator settings."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# Sweep ends written as %e can miss an exact decade by a rounding step.
SLACK_DECADES = 1e-6


def in_range(decades, low, high):
    return (decades >= low - SLACK_DECADES) & (decades <= high + SLACK_DECADES)


def figures(folder):
    data = measure.read_table(os.path.join(folder, "log.txt"), ["iph", "col", "sn"], axis="iph")
    dark = measure.read_values(os.path.join(folder, "dark.txt"), ["dark_col"])
    if data["iph"][0] <= 0:
        raise measure.MeasureError("log.txt: iph must be positive")
    decades = np.log10(data["iph"])
    if decades[0] > -12 + SLACK_DECADES or decades[-1] < -9 - SLACK_DECADES:
        raise measure.MeasureError("log.txt: the sweep does not span 1 pA to 1 nA")

    # monotonic over the whole range
    steps = np.diff(data["col"][in_range(decades, -12, -9)])
    if len(steps) == 0:
        raise measure.MeasureError("log.txt: fewer than two points from 1 pA to 1 nA")
    monotonic = 1 if np.all(steps > 0) or np.all(steps < 0) else 0

    # slope over the top decade, clear of junction leakage
    top = in_range(decades, -10, -9)
    if np.count_nonzero(top) < 2:
        raise measure.MeasureError("log.txt: fewer than two points from 100 pA to 1 nA")
    slope, _ = measure.line_fit(decades[top], 1e3 * data["col"][top])

    step = 1e3 * (measure.interp(decades, data["sn"], -12, SLACK_DECADES)
                  - measure.interp(decades, data["sn"], -11, SLACK_DECADES))
    expected = 1e3 * measure.thermal_voltage(measure.temperature()) * math.log(10)
    return [
        ("monotonic", monotonic),
        ("slope_mv_per_decade", slope),
        ("dark_v", dark["dark_col"]),
        ("sn_step_mv", step),
        ("ut_ln10_mv", expected),
        ("dark_step_ratio", step / expected),
    ]


def main(argv=None):
    return measure.run("post_log_response", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
