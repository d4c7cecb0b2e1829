#!/usr/bin/env python3
"""ERDR after the second RDR falling edge, transistors against model, from a sign-off run's model bench."""

import argparse
import os
import sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
MODES = {"fast": "fast mode", "lp": "low-power mode"}
REGULATORS = {"transistor": ("transistors (extracted)", "k", "-"), "model": ("model", "C3", "--")}
# window from RDRX rising, per mode
WINDOWS = {"fast": (-20e-9, 200e-9), "lp": (-20e-9, 500e-9)}
BAND = 0.010
SIZE = (7.5, 5.5)
DPI = 90


def erdr_after_edge(path, mode):
    """Time from the second RDRX rise and ERDR less its level at the end of the window."""
    data = measure.read_table(path, ["time", "rdrx_in", "erdr"], axis="time")
    t = data["time"]
    rises = measure.crossings(t, data["rdrx_in"], 0.5 * np.max(data["rdrx_in"]), "rise")
    if len(rises) < 2:
        raise measure.MeasureError(f"{path}: fewer than two RDRX pulses")
    before, after = WINDOWS[mode]
    window_t, erdr = measure.window(t, data["erdr"], rises[1] + before, rises[1] + after)
    return (window_t - rises[1]) * 1e9, (erdr - erdr[-1]) * 1e3


def draw(run, corners, out):
    figure, axes = plt.subplots(len(MODES), len(corners), figsize=SIZE, squeeze=False)
    for row, mode in enumerate(MODES):
        for column, corner in enumerate(corners):
            axis = axes[row, column]
            for regulator, (label, color, style) in REGULATORS.items():
                path = os.path.join(run, "model", corner, f"{regulator}_{mode}", "reset.txt")
                time, erdr = erdr_after_edge(path, mode)
                axis.plot(time, erdr, color=color, linestyle=style, linewidth=1.2, label=label)
            for level in (BAND, -BAND):
                axis.axhline(1e3 * level, color="0.6", linewidth=0.8, linestyle=":")
            axis.set_ylim(-30, 30)
            axis.grid(True, alpha=0.3)
            axis.set_title(f"{MODES[mode]}, {corner}", fontsize=9)
            if row == len(MODES) - 1:
                axis.set_xlabel("time from RDRX rising (ns)")
            if column == 0:
                axis.set_ylabel("ERDR - final (mV)")
    axes[0, 0].legend(fontsize=8, loc="upper right")
    figure.suptitle("ERDR after the second reset's RDR falling edge, 10 mV band dotted", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="spec folder of a signoff run of signoff/logdrive.toml")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        draw(args.run, CORNERS, args.out)
    except measure.MeasureError as error:
        print(f"model_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
