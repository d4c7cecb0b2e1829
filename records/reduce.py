"""Figures of the long records: reset levels, ERDR and its recovery per mode, PSRR and Zout."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402
import post_reset  # noqa: E402

from frames import MODES, PIXELS  # noqa: E402

NS = 1e9
COLUMNS = (["time", "mode_in", "rdrx_in", "rstx_in", "vdd", "rdr", "rst", "erdr", "erst"]
           + [f"sn{k}" for k in range(PIXELS)] + [f"sel{k}" for k in range(PIXELS)])

# Sweep ends written as %e can miss an exact decade by a rounding step.
SLACK_DECADES = 1e-6

# A rising-edge window that a MODE edge ends stops this long before it, because the model's kick
# reaches ERDR through VB at the very instant MODE crosses, a few ns before the circuit's would.
MODE_GUARD = 20e-9


def spread(values, what):
    """Mean, standard deviation, least and greatest of a list of readings."""
    values = np.asarray(values, dtype=float).ravel()
    if len(values) == 0:
        raise measure.MeasureError(f"no readings of {what}")
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"a reading of {what} is not finite")
    return {"mean": float(values.mean()), "std": float(values.std()),
            "min": float(values.min()), "max": float(values.max())}


def read_record(folder):
    return measure.read_table(os.path.join(folder, "record.txt"), COLUMNS, axis="time")


def frame_reads(data, modes):
    """SN and ERDR at the end of every reset, and ERDR's recovery after both RDR edges."""
    t, erdr = data["time"], data["erdr"]
    pulses = post_reset.find_pulses(data)
    if len(pulses) != len(modes):
        raise measure.MeasureError(f"the record holds {len(pulses)} resets, not {len(modes)}")
    edges = post_reset.line_edges(data, pulses)
    selects = post_reset.select_edges(data)
    half = 0.5 * np.max(data["vdd"])
    switches = measure.crossings(t, data["mode_in"], half, "either")

    reads = []
    for index, (pulse, mode) in enumerate(zip(pulses, modes)):
        seen = "fast" if measure.interp(t, data["mode_in"], pulse["top"]) > half else "lp"
        if seen != mode:
            raise measure.MeasureError(f"reset {index} ran in {seen} mode, but the frame list says {mode}")
        at = post_reset.clear_instant(selects, pulse["top"], pulse["rstx_rise"], f"the end of reset {index}")
        end = measure.interp(t, erdr, at)

        # The falling edge is judged against the level at the end of the same reset. The rising
        # edge is judged against the level where the next RDRX pulse starts, as post_reset does,
        # or just before MODE next moves, because a MODE edge moves ERDR too.
        fall, fall_settled = measure.settle_time(t, erdr, end, post_reset.BAND, edges[index]["rdr_fall"], at)
        stop = pulses[index + 1]["rise"] if index + 1 < len(pulses) else t[-1]
        later = switches[switches > edges[index]["rdr_rise"]]
        stop = min(stop, later[0] - MODE_GUARD) if len(later) else stop
        final = measure.interp(t, erdr, stop)
        rise, rise_settled = measure.settle_time(t, erdr, final, post_reset.BAND, edges[index]["rdr_rise"], stop)
        for name, settled, length in (("falling", fall_settled, fall), ("rising", rise_settled, rise)):
            if not settled:
                measure.note(f"ERDR had not settled {length * NS:.4g} ns after the {name} RDR edge of reset {index}")

        reads.append({"mode": mode, "at": at, "sn": [measure.interp(t, data[f"sn{k}"], at) for k in range(PIXELS)],
                      "erdr": end, "fall_ns": fall * NS, "rise_ns": rise * NS,
                      "unsettled": int(not fall_settled) + int(not rise_settled)})
    return reads


def extremes(t, values, chosen):
    """Least and greatest of the samples where chosen holds."""
    values = np.asarray(values, dtype=float)[np.asarray(chosen, dtype=bool)]
    if len(values) == 0:
        raise measure.MeasureError("no samples to take extremes over")
    return float(values.min()), float(values.max())


def record_figures(data, reads):
    figures = []
    fast = data["mode_in"] > 0.5 * np.max(data["vdd"])
    for mode in MODES:
        mine = [read for read in reads if read["mode"] == mode]
        if not mine:
            raise measure.MeasureError(f"no {mode} frames in the record")
        figures.append((f"{mode}_frames", len(mine)))

        sn = spread([read["sn"] for read in mine], f"SN, {mode} mode")
        end = spread([read["erdr"] for read in mine], f"ERDR, {mode} mode")
        figures += [(f"{mode}_sn_mean_v", sn["mean"]), (f"{mode}_sn_std_mv", 1e3 * sn["std"]),
                    (f"{mode}_sn_min_v", sn["min"]), (f"{mode}_sn_max_v", sn["max"])]
        figures += [(f"{mode}_erdr_end_mean_v", end["mean"]), (f"{mode}_erdr_end_std_mv", 1e3 * end["std"]),
                    (f"{mode}_erdr_end_min_v", end["min"]), (f"{mode}_erdr_end_max_v", end["max"])]

        low, high = extremes(data["time"], data["erdr"], fast if mode == "fast" else ~fast)
        figures += [(f"{mode}_erdr_min_v", low), (f"{mode}_erdr_max_v", high)]

        for edge in ("fall", "rise"):
            times = spread([read[f"{edge}_ns"] for read in mine], f"ERDR recovery, {mode} mode")
            figures += [(f"{mode}_recovery_{edge}_mean_ns", times["mean"]),
                        (f"{mode}_recovery_{edge}_max_ns", times["max"])]
        figures.append((f"{mode}_recovery_unsettled", sum(read["unsettled"] for read in mine)))
    return figures


def read_sweep(path, columns):
    data = measure.read_table(path, ["frequency"] + columns, axis="frequency")
    label = os.path.basename(path)
    if data["frequency"][0] <= 0 or any(np.any(data[name] <= 0) for name in columns):
        raise measure.MeasureError(f"{label}: frequency and magnitudes must be positive")
    return data


def at_frequency(frequency, values, hertz, label):
    try:
        return measure.interp(np.log10(frequency), values, np.log10(hertz), SLACK_DECADES)
    except measure.MeasureError:
        raise measure.MeasureError(f"{label}: {hertz:g} Hz lies outside the sweep") from None


def ac_figures(folder, mode):
    ripple = read_sweep(os.path.join(folder, f"psrr_{mode}.txt"), ["erdr_mag", "vdd_mag"])
    probe = read_sweep(os.path.join(folder, f"zout_{mode}.txt"), ["zout_mag"])
    psrr = 20 * np.log10(ripple["vdd_mag"] / ripple["erdr_mag"])
    zout = probe["zout_mag"]
    for data, label in ((ripple, f"psrr_{mode}.txt"), (probe, f"zout_{mode}.txt")):
        if data["frequency"][0] > 1 * 10 ** SLACK_DECADES or data["frequency"][-1] < 1e8 * 10 ** -SLACK_DECADES:
            raise measure.MeasureError(f"{label}: the sweep does not span 1 Hz to 100 MHz")

    worst_psrr = int(np.argmin(psrr))
    worst_zout = int(np.argmax(zout))
    return [
        (f"{mode}_psrr_dc_db", psrr[0]),
        (f"{mode}_psrr_1mhz_db", at_frequency(ripple["frequency"], psrr, 1e6, f"psrr_{mode}.txt")),
        (f"{mode}_psrr_min_db", psrr[worst_psrr]),
        (f"{mode}_psrr_min_hz", ripple["frequency"][worst_psrr]),
        (f"{mode}_zout_dc_ohm", zout[0]),
        (f"{mode}_zout_1mhz_ohm", at_frequency(probe["frequency"], zout, 1e6, f"zout_{mode}.txt")),
        (f"{mode}_zout_max_ohm", zout[worst_zout]),
        (f"{mode}_zout_max_hz", probe["frequency"][worst_zout]),
    ]


def write_reads(path, reads):
    with open(path, "w") as handle:
        handle.write(" ".join(["frame", "fast", "at", "erdr", "fall_ns", "rise_ns"]
                              + [f"sn{k}" for k in range(PIXELS)]) + "\n")
        for index, read in enumerate(reads):
            values = [index, int(read["mode"] == "fast"), read["at"], read["erdr"], read["fall_ns"], read["rise_ns"]]
            handle.write(" ".join(f"{value:.9g}" for value in values + read["sn"]) + "\n")
