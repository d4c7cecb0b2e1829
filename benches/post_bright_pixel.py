#!/usr/bin/env python3
"""ERDR and the dark pixels' reset level with one bright pixel, both modes."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

MODES = ("fast", "lp")
LIGHTS = (0, 1, 3, 10)  # uA, the first dark
CHECKED = 10
DARK = [f"sn{k}" for k in range(1, 8)]
SETTLE = 100e-9
BAND_MV = 10.0


def read(folder, mode, light, prefix="bright"):
    path = os.path.join(folder, f"{prefix}_{mode}_{light}ua.txt")
    data = measure.read_table(path, ["time", "erdr", "rstx_in"] + DARK, axis="time")
    t, rstx = data["time"], data["rstx_in"]
    high = np.max(rstx)
    label = os.path.basename(path)
    if not high > 0:
        raise measure.MeasureError(f"{label}: rstx_in never rises")
    reset = measure.pulses(t, rstx, 0.5 * high, f"{label}: rstx_in")
    if len(reset) != 1:
        raise measure.MeasureError(f"{label}: {len(reset)} resets, not one")
    rise, fall = reset[0]
    # SN is read where RSTX starts to fall, as in the reset benches
    tops = measure.crossings(t, rstx, 0.99 * high, "fall")
    tops = tops[(tops > rise) & (tops <= fall)]
    if len(tops) == 0:
        raise measure.MeasureError(f"{label}: rstx_in never reaches 99% of its high level")
    top = float(tops[-1])
    if not top > rise + SETTLE:
        raise measure.MeasureError(f"{label}: the reset is shorter than {SETTLE * 1e9:g} ns")
    return {
        "lowest": measure.minimum(t, data["erdr"], rise, float(t[-1])),
        "ripple": 1e3 * float(np.ptp(measure.window(t, data["erdr"], rise + SETTLE, top)[1])),
        "sn": np.array([measure.interp(t, data[name], top) for name in DARK]),
    }


def offset(run, reference):
    """The dark pixels' largest SN difference between two runs, in mV."""
    return 1e3 * float(np.max(np.abs(run["sn"] - reference["sn"])))


def highlight(offsets, lights=LIGHTS):
    """The largest current of the sweep up to which every dark pixel holds within the band."""
    held = 0.0
    for light in lights[1:]:
        if offsets[light] > BAND_MV:
            break
        held = float(light)
    return held


def figures(folder):
    result, worst = [], {"erdr_min_v": [], "bright_sn_mv": [], "bright_ripple_mv": []}
    for mode in MODES:
        runs = {light: read(folder, mode, light) for light in LIGHTS}
        offsets = {light: offset(runs[light], runs[0]) for light in LIGHTS[1:]}
        checked = runs[CHECKED]
        result += [(f"erdr_min_{mode}_v", checked["lowest"]), (f"bright_sn_{mode}_mv", offsets[CHECKED]),
                   (f"bright_ripple_{mode}_mv", checked["ripple"])]
        result += [(f"bright_sn_{mode}_{light}ua_mv", offsets[light]) for light in LIGHTS[1:]]
        worst["erdr_min_v"].append(checked["lowest"])
        worst["bright_sn_mv"].append(offsets[CHECKED])
        worst["bright_ripple_mv"].append(checked["ripple"])
    return [("erdr_min_v", min(worst["erdr_min_v"])), ("bright_sn_mv", max(worst["bright_sn_mv"])),
            ("bright_ripple_mv", max(worst["bright_ripple_mv"]))] + result


def main(argv=None):
    return measure.run("post_bright_pixel", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
