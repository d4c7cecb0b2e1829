#!/usr/bin/env python3
"""ERDR disturbance and settling after MODE changes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

BAND = 0.010


def figures(folder):
    data = measure.read_table(os.path.join(folder, "mode_step.txt"), ["time", "mode_in", "erdr", "rdrx_in"],
                              axis="time")
    t, erdr = data["time"], data["erdr"]
    edges = measure.crossings(t, data["mode_in"], 0.5 * np.max(data["mode_in"]), "either")
    if len(edges) == 0:
        raise measure.MeasureError("mode_step.txt: mode_in never changes")
    resets = measure.crossings(t, data["rdrx_in"], 0.5 * np.max(data["rdrx_in"]), "rise")

    step, settle = 0.0, 0.0
    for edge in edges:
        later = resets[resets > edge]
        stop = float(later[0]) if len(later) else float(t[-1])
        reference = measure.interp(t, erdr, edge)
        _, values = measure.window(t, erdr, edge, stop)
        step = max(step, float(np.max(np.abs(values - reference))))
        length, _ = measure.settle_time(t, erdr, values[-1], BAND, edge, stop)
        settle = max(settle, length)
    return [("erdr_step_mv", 1e3 * step), ("mode_settle_ns", 1e9 * settle)]


def main(argv=None):
    return measure.run("post_mode_step", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
