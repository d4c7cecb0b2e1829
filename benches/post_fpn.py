#!/usr/bin/env python3
"""Pixel-to-pixel spread of COL at S2, and of S2 - S1, in lin-log and logarithmic mode."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from post_reset import find_pulses  # noqa: E402

PIXELS = 8
LIGHTS = {1: "10pa", 2: "100pa", 3: "1na"}

# S1 is taken once RST is back at ERST and COL has followed SN, S2 late in the frame
# and clear of the next row's select edge 205 ns before the reset.
S1_AFTER = 200e-9
S2_BEFORE = 300e-9


def light_at(t, light, at):
    value = measure.interp(t, light, at)
    decade = int(round(value))
    if abs(value - decade) > 1e-3 or decade not in LIGHTS:
        raise measure.MeasureError(f"the light at {at:g} s is 10^{value:g} pA, not one of the read lights")
    return decade


def selected_row(data, at):
    t = data["time"]
    rows = [k for k in range(PIXELS) if measure.interp(t, data[f"sel{k}"], at) > 0.5 * data["high"][k]]
    if len(rows) > 1:
        raise measure.MeasureError(f"rows {rows} are selected together at {at:g} s")
    return rows[0] if rows else None


def linlog_reads(folder):
    """S1 and S2 of every row at every light, as {(light, row): (s1, s2)}."""
    columns = ["time", "rdrx_in", "rstx_in", "col", "light"] + [f"sel{k}" for k in range(PIXELS)]
    data = measure.read_table(os.path.join(folder, "frames.txt"), columns, axis="time")
    data["high"] = [np.max(data[f"sel{k}"]) for k in range(PIXELS)]
    if min(data["high"]) <= 0:
        raise measure.MeasureError("frames.txt: a row is never selected")
    t = data["time"]

    pulses = find_pulses(data)
    reads = {}
    for this, following in zip(pulses[:-1], pulses[1:]):
        first, second = this["rstx_fall"] + S1_AFTER, following["rise"] - S2_BEFORE
        row = selected_row(data, first)
        if row != selected_row(data, second):
            raise measure.MeasureError(f"the frame from {this['rise']:g} s reads different rows at S1 and S2")
        if row is None:
            continue
        light = light_at(t, data["light"], first)
        if light_at(t, data["light"], second) != light:
            raise measure.MeasureError(f"the light changes inside the frame from {this['rise']:g} s")
        if (light, row) in reads:
            raise measure.MeasureError(f"row {row} is read twice at 10^{light} pA")
        reads[(light, row)] = (measure.interp(t, data["col"], first), measure.interp(t, data["col"], second))

    missing = [f"row {row} at 10^{light} pA" for light in LIGHTS for row in range(PIXELS)
               if (light, row) not in reads]
    if missing:
        raise measure.MeasureError(f"frames.txt: no frame reads {', '.join(missing[:3])}"
                                   + (" and more" if len(missing) > 3 else ""))
    return reads


def log_reads(folder):
    """COL of every row at every light in logarithmic mode, as {(light, row): col}."""
    reads = {}
    for row in range(PIXELS):
        label = f"log_row{row}.txt"
        data = measure.read_table(os.path.join(folder, label), ["light", "col"], axis="light")
        for light in LIGHTS:
            found = np.nonzero(np.abs(data["light"] - light) < 1e-6)[0]
            if len(found) != 1:
                raise measure.MeasureError(f"{label}: no point at 10^{light} pA")
            reads[(light, row)] = float(data["col"][found[0]])
    return reads


def spread(values):
    """rms deviation from the mean, in V."""
    values = np.asarray(values, dtype=float)
    return float(np.sqrt(np.mean((values - values.mean()) ** 2)))


def swing(means):
    """Change of the mean output per decade from 10 pA to 1 nA, in V."""
    return abs(means[3] - means[1]) / 2


def figures(folder):
    linlog = linlog_reads(folder)
    log = log_reads(folder)

    kinds = {
        "s2": {light: [linlog[(light, row)][1] for row in range(PIXELS)] for light in LIGHTS},
        "cds": {light: [linlog[(light, row)][1] - linlog[(light, row)][0] for row in range(PIXELS)]
                for light in LIGHTS},
        "log": {light: [log[(light, row)] for row in range(PIXELS)] for light in LIGHTS},
    }

    result, worst = [], {}
    for kind, values in kinds.items():
        per_decade = swing({light: np.mean(values[light]) for light in LIGHTS})
        if per_decade <= 0:
            raise measure.MeasureError(f"the {kind} output does not move with light")
        for light, name in LIGHTS.items():
            result.append((f"{kind}_spread_mv_{name}", 1e3 * spread(values[light])))
        result.append((f"{kind}_swing_mv_per_decade", 1e3 * per_decade))
        worst[kind] = (max(spread(values[light]) for light in LIGHTS), per_decade)

    ratios = []
    for light in LIGHTS:
        alone = spread(kinds["s2"][light])
        if alone <= 0:
            raise measure.MeasureError(f"S2 has no spread at 10^{light} pA to compare with")
        ratios.append(spread(kinds["cds"][light]) / alone)

    result += [(f"{kind}_spread_mv", 1e3 * value) for kind, (value, _) in worst.items()]
    result += [(f"{kind}_fpn_pct", 100 * value / per_decade) for kind, (value, per_decade) in worst.items()]
    result.append(("cds_ratio", max(ratios)))
    return result


def main(argv=None):
    return measure.run("post_fpn", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
