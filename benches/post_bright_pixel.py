#!/usr/bin/env python3
"""Lowest ERDR with one pixel at 10 uA during a reset, both modes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

MODES = ("fast", "lp")


def lowest(path):
    label = os.path.basename(path)
    data = measure.read_table(path, ["time", "erdr", "rstx_in"], axis="time")
    t = data["time"]
    high = np.max(data["rstx_in"])
    rises = measure.crossings(t, data["rstx_in"], 0.5 * high, "rise") if high > 0 else []
    if len(rises) == 0:
        raise measure.MeasureError(f"{label}: rstx_in never rises")
    return measure.minimum(t, data["erdr"], float(rises[0]), float(t[-1]))


def figures(folder):
    per_mode = [(f"erdr_min_{mode}_v", lowest(os.path.join(folder, f"bright_{mode}.txt"))) for mode in MODES]
    return [("erdr_min_v", min(value for _, value in per_mode))] + per_mode


def main(argv=None):
    return measure.run("post_bright_pixel", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
