#!/usr/bin/env python3
"""Reset accuracy, ERDR recovery, guards, supply and pixel reads of reset_fast and reset_lp."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

PIXELS = 8
BAND = 0.010
NS = 1e9

# No SEL edge may lie within CLEAR of a pixel read, because a select edge kicks SN by tens
# of mV. A read with an edge within NEAR moves to BACK_OFF before that edge. NEAR is wider
# than CLEAR so that an edge lying about CLEAR away does not make the read depend on rounding.
CLEAR = 100e-9
NEAR = 150e-9
BACK_OFF = 200e-9


def read(folder):
    columns = (["time", "rdrx_in", "rstx_in", "vdd", "vref", "rdr", "rst", "erdr", "erst", "col"]
               + [f"sn{k}" for k in range(PIXELS)] + [f"sel{k}" for k in range(PIXELS)] + ["isupply"])
    return measure.read_table(os.path.join(folder, "reset.txt"), columns, axis="time")


def find_pulses(data):
    """One dict per RDRX pulse, with its RSTX pulse and the instant RSTX starts to fall."""
    t = data["time"]
    rdrx_high = np.max(data["rdrx_in"])
    rstx_high = np.max(data["rstx_in"])
    if rdrx_high <= 0 or rstx_high <= 0:
        raise measure.MeasureError("rdrx_in or rstx_in never goes high")
    rdrx = measure.pulses(t, data["rdrx_in"], 0.5 * rdrx_high, "rdrx_in")
    rstx = measure.pulses(t, data["rstx_in"], 0.5 * rstx_high, "rstx_in")
    tops = measure.crossings(t, data["rstx_in"], 0.99 * rstx_high, "fall")

    found = []
    for index, (rise, fall) in enumerate(rdrx):
        inner = [pulse for pulse in rstx if rise < pulse[0] and pulse[1] < fall]
        if len(inner) != 1:
            raise measure.MeasureError(f"RDRX pulse {index} at {rise:g} s holds {len(inner)} RSTX pulses, not one")
        rstx_rise, rstx_fall = inner[0]
        starts_to_fall = tops[(tops > rstx_rise) & (tops <= rstx_fall)]
        if len(starts_to_fall) == 0:
            raise measure.MeasureError(f"RSTX pulse {index} never reaches 99% of its high level")
        found.append({"rise": rise, "fall": fall, "rstx_rise": rstx_rise, "rstx_fall": rstx_fall,
                      "top": float(starts_to_fall[-1])})
    if len(rstx) != len(rdrx):
        raise measure.MeasureError(f"{len(rstx) - len(rdrx)} RSTX pulses lie outside every RDRX pulse")
    return found


def long_index(pulses):
    widths = np.array([pulse["rstx_fall"] - pulse["rstx_rise"] for pulse in pulses])
    if len(widths) < 2:
        raise measure.MeasureError("the run needs a long reset and at least one checked reset")
    longest = int(np.argmax(widths))
    # A bench with equal pulses has no long reset, and picking one by rounding would hide that.
    if np.sum(widths >= 0.99 * widths[longest]) > 1:
        raise measure.MeasureError("no RSTX pulse is clearly the widest, so the long reset is unknown")
    return longest


def line_edges(data, pulses):
    """Crossing times of RDR and RST, per pulse, at the midpoint and at 10% above the low level."""
    t = data["time"]
    vdd, erdr, erst = data["vdd"], data["erdr"], data["erst"]
    levels = {
        "rdr_mid": 0.5 * (vdd + erdr),
        "rst_mid": 0.5 * (vdd + erst),
        "rdr_10": erdr + 0.1 * (vdd - erdr),
        "rst_10": erst + 0.1 * (vdd - erst),
    }

    edges = []
    for index, pulse in enumerate(pulses):
        stop = pulses[index + 1]["rise"] if index + 1 < len(pulses) else t[-1]

        def find(line, level, direction, after, what):
            return measure.first_crossing(t, data[line], levels[level], direction, after, stop,
                                          f"{what} in pulse {index}")

        edges.append({
            "rdr_fall": find("rdr", "rdr_mid", "fall", pulse["rise"], "RDR falling edge"),
            "rdr_rise": find("rdr", "rdr_mid", "rise", pulse["top"], "RDR rising edge"),
            "rst_fall": find("rst", "rst_mid", "fall", pulse["top"], "RST falling edge"),
            "rdr_low": find("rdr", "rdr_10", "fall", pulse["rise"], "RDR fall to 10%"),
            "rst_leaves": find("rst", "rst_10", "rise", pulse["rise"], "RST rise past 10%"),
            "rst_back": find("rst", "rst_10", "fall", pulse["top"], "RST fall to 10%"),
            "rdr_leaves": find("rdr", "rdr_10", "rise", pulse["top"], "RDR rise past 10%"),
        })
    return edges


def recovery_by_edge(data, pulses, edges, longest, checked):
    """Longest ERDR recovery after the falling and after the rising RDR edges, in ns."""
    t, erdr = data["time"], data["erdr"]
    held = measure.interp(t, erdr, edges[longest]["rst_fall"])

    worst = {"falling": 0.0, "rising": 0.0}
    for index in checked:
        # The rising-edge window stops at the next RDRX rise, where its final value is taken,
        # because the next pulse's dump already moves ERDR before RDR reaches its midpoint.
        if index + 1 < len(pulses):
            next_rise = pulses[index + 1]["rise"]
        else:
            next_rise = t[-1]
            measure.note(f"no pulse follows reset {index}, so its rising RDR edge is judged to the end of the trace")
        cases = [
            ("falling", edges[index]["rdr_fall"], edges[index]["rst_fall"], held),
            ("rising", edges[index]["rdr_rise"], next_rise, measure.interp(t, erdr, next_rise)),
        ]
        for name, start, stop, final in cases:
            length, settled = measure.settle_time(t, erdr, final, BAND, start, stop)
            if not settled:
                measure.note(f"ERDR had not settled {length * NS:.4g} ns after the {name} RDR edge of reset {index}")
            worst[name] = max(worst[name], length * NS)
    return worst


def recovery(data, pulses, edges, longest, checked):
    return max(recovery_by_edge(data, pulses, edges, longest, checked).values())


def guard(edges):
    gaps = []
    for edge in edges:
        gaps.append(edge["rst_leaves"] - edge["rdr_low"])
        gaps.append(edge["rdr_leaves"] - edge["rst_back"])
    return min(gaps) * NS


def select_edges(data):
    """Every crossing of every row select through half its high level, sorted."""
    t = data["time"]
    edges = []
    for k in range(PIXELS):
        select = data[f"sel{k}"]
        high = np.max(select)
        if high <= 0:
            raise measure.MeasureError(f"sel{k} never goes high")
        edges.extend(measure.crossings(t, select, 0.5 * high, "either"))
    return np.sort(np.array(edges))


def clear_instant(edges, target, earliest, what):
    """The read instant: target, or moved back until no SEL edge lies within NEAR of it."""
    read = target
    for _ in range(len(edges) + 1):
        near = edges[np.abs(edges - read) < NEAR]
        if len(near) == 0:
            break
        read = float(near[0]) - BACK_OFF
    if read < earliest:
        raise measure.MeasureError(f"no instant for {what} between {earliest:g} and {target:g} "
                                   f"lies {CLEAR * NS:g} ns clear of every SEL edge")
    nearest = float(np.min(np.abs(edges - read))) if len(edges) else math.inf
    if nearest <= CLEAR:
        raise measure.MeasureError(f"{what} at {read:g} s lies {nearest * NS:.3g} ns from a SEL edge")
    return read


def pixel_reads(data, pulses, longest):
    t = data["time"]
    if longest == 0:
        raise measure.MeasureError("the long reset is the first pulse, so there is no period before it")
    start, end = pulses[longest - 1]["rise"], pulses[longest]["rise"]
    edges = select_edges(data)

    # SN of every pixel at one instant, as late in the frame as the selects allow
    read = clear_instant(edges, end, pulses[longest - 1]["fall"], "the SN read")
    sn_read = [measure.interp(t, data[f"sn{k}"], read) for k in range(PIXELS)]

    # COL late in each row's own slot
    col_read = []
    for k in range(PIXELS):
        select = data[f"sel{k}"]
        level = 0.5 * np.max(select)
        release = measure.last_crossing(t, select, level, "fall", start, end,
                                        f"falling edge of sel{k} in the period before the long reset")
        rise = measure.last_crossing(t, select, level, "rise", t[0], release,
                                       f"rising edge of sel{k} before its release at {release:g} s")
        at = clear_instant(edges, release, rise, f"the COL read of row {k}")
        col_read.append(measure.interp(t, data["col"], at))

    figures = [("sn_read_at_us", 1e6 * read)]
    figures += [(f"sn_read_v_{k}", sn_read[k]) for k in range(PIXELS)]
    figures += [(f"col_read_v_{k}", col_read[k]) for k in range(PIXELS)]
    figures += [(f"sn_vs_dark_mv_{k}", 1e3 * (sn_read[k] - sn_read[0])) for k in range(1, PIXELS)]
    figures += [(f"col_vs_dark_mv_{k}", 1e3 * (col_read[k] - col_read[0])) for k in range(1, PIXELS)]
    return figures


def figures(folder):
    data = read(folder)
    t = data["time"]
    pulses = find_pulses(data)
    longest = long_index(pulses)
    checked = [index for index in range(len(pulses)) if index != longest]
    edges = line_edges(data, pulses)

    # reset level
    reference = np.array([measure.interp(t, data[f"sn{k}"], pulses[longest]["top"]) for k in range(PIXELS)])
    levels, vrefs, errors = [], [], []
    for index in checked:
        top = pulses[index]["top"]
        sn = np.array([measure.interp(t, data[f"sn{k}"], top) for k in range(PIXELS)])
        levels.extend(sn)
        vrefs.extend([measure.interp(t, data["vref"], top)] * PIXELS)
        errors.extend(np.abs(sn - reference))

    # supply over the normal periods
    if longest < 2:
        raise measure.MeasureError("the long reset comes before the second pulse, so there is no supply window")
    start, stop = pulses[1]["rise"], pulses[longest]["rise"]

    result = [
        ("sn_level_v", measure.farthest(levels, vrefs)),
        ("sn_error_mv", 1e3 * max(errors)),
        ("erdr_recovery_ns", recovery(data, pulses, edges, longest, checked)),
        ("guard_ns", guard(edges)),
        ("supply_ua", 1e6 * measure.mean(t, data["isupply"], start, stop)),
        ("col_min_v", measure.minimum(t, data["col"], start, stop)),
    ]
    return result + pixel_reads(data, pulses, longest)


def main(argv=None):
    return measure.run("post_reset", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
