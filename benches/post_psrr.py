#!/usr/bin/env python3
"""PSRR from VDD to ERDR at DC and at 1 MHz."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

# Sweep ends written as %e can miss an exact decade by a rounding step.
SLACK_DECADES = 1e-6


def figures(folder):
    data = measure.read_table(os.path.join(folder, "psrr.txt"), ["frequency", "erdr_mag", "vdd_mag"],
                              axis="frequency")
    frequency = data["frequency"]
    if frequency[0] <= 0 or np.any(data["erdr_mag"] <= 0) or np.any(data["vdd_mag"] <= 0):
        raise measure.MeasureError("psrr.txt: frequency and magnitudes must be positive")
    if np.log10(frequency[0]) > 1 + SLACK_DECADES:
        raise measure.MeasureError(f"psrr.txt: lowest frequency {frequency[0]:g} Hz is above 10 Hz")

    psrr = 20 * np.log10(data["vdd_mag"] / data["erdr_mag"])
    try:
        at_1mhz = measure.interp(np.log10(frequency), psrr, 6.0, SLACK_DECADES)
    except measure.MeasureError:
        raise measure.MeasureError("psrr.txt: 1 MHz lies outside the sweep") from None
    return [("psrr_dc_db", psrr[0]), ("psrr_1mhz_db", at_1mhz)]


def main(argv=None):
    return measure.run("post_psrr", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
