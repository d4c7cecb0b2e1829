#!/usr/bin/env python3
"""Datasheet curves from the tt runs of `signoff sim signoff/logdrive.toml BENCH --corner tt`."""

import argparse
import os
import sys

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402

SIZE = (6, 3.5)
DPI = 100
SOURCE = "extracted layout, tt"
MODES = {"fast": "fast mode", "lp": "low-power mode"}

# Edge windows around the second reset, from RDRX rising and from RDRX falling
WINDOWS = {"fast": (-20e-9, 200e-9), "lp": (-50e-9, 500e-9)}


def path_of(runs, bench, name, corner):
    return os.path.join(runs, f"logdrive.sim.{bench}", "spec", bench, corner, name)


def finish(figure, title, out, name):
    figure.suptitle(f"{title} ({SOURCE})", fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(out, name), dpi=DPI)
    plt.close(figure)


def plot_reset(path, mode, out):
    data = measure.read_table(path, ["time", "rdrx_in", "rdr", "erdr"], axis="time")
    t = data["time"]
    high = np.max(data["rdrx_in"])
    rises = measure.crossings(t, data["rdrx_in"], 0.5 * high, "rise")
    falls = measure.crossings(t, data["rdrx_in"], 0.5 * high, "fall")
    if len(rises) < 2 or len(falls) < 2:
        raise measure.MeasureError(f"{os.path.basename(path)}: fewer than two RDRX pulses")

    before, after = WINDOWS[mode]
    figure, axes = plt.subplots(2, 2, sharex="col", sharey="row", figsize=SIZE)
    for column, (edge, label, title) in enumerate([(rises[1], "RDRX rising", "RDR falling edge"),
                                                   (falls[1], "RDRX falling", "RDR rising edge")]):
        t_w, rdr = measure.window(t, data["rdr"], edge + before, edge + after)
        _, erdr = measure.window(t, data["erdr"], edge + before, edge + after)
        axes[0, column].plot((t_w - edge) * 1e9, rdr, color="C1")
        axes[1, column].plot((t_w - edge) * 1e9, erdr * 1e3, color="C0")
        axes[0, column].set_title(title, fontsize=9)
        axes[1, column].set_xlabel(f"time from {label} (ns)")
        for axis in axes[:, column]:
            axis.grid(True, alpha=0.3)
    axes[0, 0].set_ylabel("RDR (V)")
    axes[1, 0].set_ylabel("ERDR (mV)")
    finish(figure, f"Reset, {MODES[mode]}", out, f"datasheet_reset_{mode}.png")


def plot_psrr(path, out):
    data = measure.read_table(path, ["frequency", "erdr_mag", "vdd_mag"], axis="frequency")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(data["frequency"], 20 * np.log10(data["vdd_mag"] / data["erdr_mag"]))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.grid(True, which="both", alpha=0.3)
    finish(figure, "PSRR of ERDR, fast mode, reset held", out, "datasheet_psrr.png")


def plot_zout(paths, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for mode, path in paths.items():
        data = measure.read_table(path, ["frequency", "zmag"], axis="frequency")
        axis.loglog(data["frequency"], data["zmag"], label=MODES[mode])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Z| of ERDR (ohm)")
    axis.legend()
    axis.grid(True, which="both", alpha=0.3)
    finish(figure, "ERDR output impedance, reset held", out, "datasheet_zout.png")


def plot_loop(paths, mode, out):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for (load, loop), path in paths.items():
        data = measure.read_table(path, ["frequency", "tmag", "tphase"], axis="frequency")
        label = f"{loop.upper()} loop, {'no load' if load == 'noload' else 'full load'}"
        upper.semilogx(data["frequency"], 20 * np.log10(data["tmag"]), label=label)
        lower.semilogx(data["frequency"], data["tphase"], label=label)
    upper.set_ylabel("|T| (dB)")
    upper.axhline(0, color="gray", linewidth=0.8)
    upper.legend(fontsize=7)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axis in (upper, lower):
        axis.grid(True, which="both", alpha=0.3)
    finish(figure, f"Loop gain, {MODES[mode]}", out, f"datasheet_loop_{mode}.png")


def plot_startup(paths, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for mode, path in paths.items():
        data = measure.read_table(path, ["time", "en_in", "erdr"], axis="time")
        axis.plot(data["time"] * 1e6, data["erdr"], label=f"ERDR, {MODES[mode]}")
    axis.plot(data["time"] * 1e6, data["en_in"], color="gray", linewidth=0.8, label="EN")
    axis.set_xlim(0, 6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    finish(figure, "Start-up after EN rises", out, "datasheet_startup.png")


def plot_log(path, out):
    data = measure.read_table(path, ["iph", "col", "sn"], axis="iph")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(data["iph"], data["sn"], label="SN")
    axis.semilogx(data["iph"], data["col"], label="COL")
    axis.set_xlabel("photocurrent (A)")
    axis.set_ylabel("V")
    axis.legend()
    axis.grid(True, which="both", alpha=0.3)
    finish(figure, "DC log response, row 3 selected", out, "datasheet_log_response.png")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff", help="folder holding the logdrive.sim.BENCH runs")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    at = lambda bench, name: path_of(args.runs, bench, name, args.corner)

    try:
        for mode in MODES:
            plot_reset(at(f"reset_{mode}", "reset.txt"), mode, args.out)
        plot_psrr(at("psrr", "psrr.txt"), args.out)
        plot_zout({mode: at("zout", f"zout_{mode}.txt") for mode in MODES}, args.out)
        for mode in MODES:
            plot_loop({(load, loop): at("loop", f"loop_{mode}_{load}_{loop}.txt")
                       for load in ("noload", "full") for loop in ("fvf", "ota")}, mode, args.out)
        plot_startup({mode: at("startup", f"startup_{mode}.txt") for mode in MODES}, args.out)
        plot_log(at("log_response", "log.txt"), args.out)
    except measure.MeasureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
