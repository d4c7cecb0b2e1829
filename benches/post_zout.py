#!/usr/bin/env python3
"""ERDR output impedance at DC and at 1 MHz, both modes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

MODES = ("fast", "lp")

# Sweep ends written as %e can miss an exact decade by a rounding step.
SLACK_DECADES = 1e-6


def impedance(path):
    label = os.path.basename(path)
    data = measure.read_table(path, ["frequency", "zmag", "zphase"], axis="frequency")
    frequency, magnitude = data["frequency"], data["zmag"]
    if frequency[0] <= 0 or np.any(magnitude <= 0):
        raise measure.MeasureError(f"{label}: frequency and |Z| must be positive")
    if np.log10(frequency[0]) > 1 + SLACK_DECADES:
        raise measure.MeasureError(f"{label}: lowest frequency {frequency[0]:g} Hz is above 10 Hz")

    logf = np.log10(frequency)
    try:
        at_1mhz = 10 ** measure.interp(logf, np.log10(magnitude), 6.0, SLACK_DECADES)
    except measure.MeasureError:
        raise measure.MeasureError(f"{label}: 1 MHz lies outside the sweep") from None
    peak = int(np.argmax(magnitude))
    return magnitude[0], at_1mhz, magnitude[peak], frequency[peak]


def figures(folder):
    found = []
    for mode in MODES:
        dc, at_1mhz, peak, where = impedance(os.path.join(folder, f"zout_{mode}.txt"))
        found += [(f"zout_{mode}_dc_ohm", dc), (f"zout_{mode}_1mhz_ohm", at_1mhz),
                  (f"zout_{mode}_peak_ohm", peak), (f"zout_{mode}_peak_mhz", where / 1e6)]
    return found


def main(argv=None):
    return measure.run("post_zout", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
