#!/usr/bin/env python3
"""Datasheet plots from testbench runs (reset_fast and log_response at tt)."""
import argparse
import sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if rows.shape[1] != len(names):
        sys.exit(f"{path}: {rows.shape[1]} columns under {len(names)} names")
    return {name: rows[:, index] for index, name in enumerate(names)}


def plot_reset(path, out):
    data = read_table(path)
    time = data["time"]

    # second normal reset, 21 us into the run
    start, stop = 20.95e-6, 21.45e-6
    window = (time >= start) & (time <= stop)
    t_ns = (time[window] - 21e-6) * 1e9

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    upper.plot(t_ns, data["rdr"][window], label="RDR")
    upper.plot(t_ns, data["rst"][window], label="RST")
    for pixel in (0, 4, 7):
        upper.plot(t_ns, data[f"sn{pixel}"][window], label=f"SN{pixel}")
    upper.set_ylabel("V")
    upper.legend(loc="right", fontsize=8)
    upper.grid(True, alpha=0.3)

    lower.plot(t_ns, data["erdr"][window] * 1e3)
    lower.set_ylabel("ERDR (mV)")
    lower.set_xlabel("time from RDRX rising (ns)")
    lower.grid(True, alpha=0.3)

    figure.suptitle("Fast-mode reset, tt, schematic (reset_fast)")
    figure.tight_layout()
    figure.savefig(f"{out}/reset_fast_tt.png", dpi=90)


def plot_log(path, out):
    data = read_table(path)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.semilogx(data["iph"], data["col"], label="COL")
    axis.semilogx(data["iph"], data["sn"], label="SN")
    axis.set_xlabel("photocurrent (A)")
    axis.set_ylabel("V")
    axis.legend()
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title("DC log response, tt, schematic (log_response)")
    figure.tight_layout()
    figure.savefig(f"{out}/log_response_tt.png", dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reset", required=True)
    parser.add_argument("--log", required=True)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    plot_reset(args.reset, args.out)
    plot_log(args.log, args.out)


if __name__ == "__main__":
    main()
