#!/usr/bin/env python3
"""ERDR settling after EN rises, both modes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

MODES = ("fast", "lp")
SHORTEST_TAIL = 1e-6
BAND = 0.02
HELD = 2e-6
NEAREST_VREF = 0.04


def settle(path):
    label = os.path.basename(path)
    data = measure.read_table(path, ["time", "en_in", "erdr", "vref", "vb"], axis="time")
    t = data["time"]

    high = max(data["en_in"])
    rises = measure.crossings(t, data["en_in"], 0.5 * high, "rise") if high > 0 else []
    if len(rises) == 0:
        raise measure.MeasureError(f"{label}: en_in never rises")
    if len(rises) > 1:
        measure.note(f"{label}: en_in rises {len(rises)} times, timing from the first")
    start = float(rises[0])
    if t[-1] - start < SHORTEST_TAIL:
        raise measure.MeasureError(f"{label}: trace ends {1e6 * (t[-1] - start):.3g} us after EN rises")

    # The last value is the target only where it is the regulated level and ERDR holds it there,
    # because a stuck or dead regulator would otherwise settle at once to wherever it ends.
    final = data["erdr"][-1]
    vref = data["vref"][-1]
    if abs(final - vref) > NEAREST_VREF:
        raise measure.MeasureError(f"{label}: ERDR ends at {final:.4g} V, {1e3 * (final - vref):+.1f} mV from VREF")
    band = BAND * abs(final)
    if t[-1] - HELD < start:
        raise measure.MeasureError(f"{label}: trace ends within {1e6 * HELD:g} us of EN rising")
    _, tail = measure.window(t, data["erdr"], t[-1] - HELD, t[-1])
    worst = float(np.max(np.abs(tail - final)))
    if worst > band:
        raise measure.MeasureError(f"{label}: ERDR leaves its 2% band by {1e3 * (worst - band):.1f} mV "
                                   f"in the last {1e6 * HELD:g} us")

    length, _ = measure.settle_time(t, data["erdr"], final, band, start, t[-1])
    return length, data["vb"][-1]


def figures(folder):
    times, biases = [], []
    for mode in MODES:
        length, bias = settle(os.path.join(folder, f"startup_{mode}.txt"))
        times.append((f"settle_{mode}_us", 1e6 * length))
        biases.append((f"vb_final_{mode}_v", bias))
    worse = ("settle_us", max(value for _, value in times))
    return times + [worse] + biases


def main(argv=None):
    return measure.run("post_startup", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
