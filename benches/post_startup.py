#!/usr/bin/env python3
"""ERDR settling after EN rises, both modes."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

MODES = ("fast", "lp")
SHORTEST_TAIL = 1e-6


def settle(path):
    label = os.path.basename(path)
    data = measure.read_table(path, ["time", "en_in", "erdr", "vb"], axis="time")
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

    final = data["erdr"][-1]
    length, _ = measure.settle_time(t, data["erdr"], final, 0.02 * abs(final), start, t[-1])
    return length, data["vb"][-1]


def figures(folder):
    times, biases = [], []
    for mode in MODES:
        length, bias = settle(os.path.join(folder, f"startup_{mode}.txt"))
        times.append((f"settle_{mode}_us", 1e6 * length))
        biases.append((f"vb_final_{mode}_v", bias))
    return times + biases


def main(argv=None):
    return measure.run("post_startup", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
