#!/usr/bin/env python3
"""Linear and logarithmic responses from runs of the reset_linear and log_mode benches."""

import argparse
import os
import re
import sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import post_reset_linear  # noqa: E402

SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, "k": 1e3, "g": 1e9}


def spice_number(text):
    """A SPICE value such as 3.162p, with any unit letters after the scale."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)[a-z]*", text.lower())
    if not match:
        raise measure.MeasureError(f"cannot read {text!r} as a SPICE number")
    return float(match.group(1)) * SUFFIXES[match.group(2)]


def photocurrents(folder):
    """Each pixel's photocurrent from the deck that ran, 0 for a pixel with no source."""
    path = os.path.join(folder, "run.sp")
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().lower().splitlines()
    except FileNotFoundError:
        raise measure.MeasureError(f"{path} is missing") from None
    currents = [0.0] * post_reset_linear.PIXELS
    for line in lines:
        match = re.match(r"iph(\d)\s+sn(\d)\s+0\s+dc\s+(\S+)", line)
        if match and match.group(1) == match.group(2) and int(match.group(1)) < len(currents):
            currents[int(match.group(1))] = spice_number(match.group(3))
    if sum(current > 0 for current in currents) < 2:
        raise measure.MeasureError(f"{path} gives fewer than two lit pixels")
    return currents


def linear_response(folder):
    """(photocurrent, SN drop in mV) of every pixel over the last whole frame of a reset_linear run."""
    figures = dict(post_reset_linear.figures(folder))
    drops = [figures[f"sn_drop_mv_{k}"] for k in range(post_reset_linear.PIXELS)]
    return np.array(photocurrents(folder)), np.array(drops)


def log_response(path):
    data = measure.read_table(path, ["iph", "col", "sn"], axis="iph")
    if np.min(data["iph"]) <= 0:
        raise measure.MeasureError(f"{os.path.basename(path)}: a photocurrent is not positive")
    return data


def plot_linear(runs, out):
    # The dimmest pixels can end the frame slightly above their reset level, so the drop axis is
    # logarithmic only beyond 1 mV and linear through zero.
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for label, folder in runs:
        current, drop = linear_response(folder)
        lit = current > 0
        dark = ", ".join(f"{value:.3g}" for value in drop[~lit])
        axis.plot(current[lit], drop[lit], "o-", label=f"{label} (dark pixel {dark} mV)" if dark else label)
    axis.set_xscale("log")
    axis.set_yscale("symlog", linthresh=1.0)
    axis.set_xlabel("photocurrent (A)")
    axis.set_ylabel("SN drop over the frame (mV)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Linear mode, in-frame response, tt (reset_linear_fast, reset_linear_lp)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def plot_log(runs, out):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for label, path in runs:
        data = log_response(path)
        axis.semilogx(data["iph"], data["sn"], label=f"SN, {label}")
        axis.semilogx(data["iph"], data["col"], "--", label=f"COL, {label}")
    axis.set_xlabel("photocurrent (A)")
    axis.set_ylabel("V")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Logarithmic mode, DC response of row 3, tt (log_mode)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--linear-fast", required=True, help="run folder of reset_linear_fast")
    parser.add_argument("--linear-lp", required=True, help="run folder of reset_linear_lp")
    parser.add_argument("--log", required=True, help="run folder of log_mode")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        plot_linear([("fast resets", args.linear_fast), ("low-power resets", args.linear_lp)],
                    os.path.join(args.out, "linear_response_tt.png"))
        plot_log([("fast", os.path.join(args.log, "log_fast.txt")),
                  ("low-power", os.path.join(args.log, "log_lp.txt"))], os.path.join(args.out, "log_mode_tt.png"))
    except measure.MeasureError as error:
        print(f"mode_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
