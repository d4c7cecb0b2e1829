#!/usr/bin/env python3
"""SN at the first lin-log reset after a mode change, against a settled lin-log reset."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from post_reset import find_pulses  # noqa: E402

PIXELS = 8


def read(folder):
    columns = (["time", "rdrx_in", "rstx_in", "lin_in", "log_in", "erdr"]
               + [f"sn{k}" for k in range(PIXELS)])
    return measure.read_table(os.path.join(folder, "mode_change.txt"), columns, axis="time")


def linlog_spans(data):
    """(start, stop) of every stretch in lin-log mode, with LIN and LOG both low."""
    t = data["time"]
    high = max(np.max(data["lin_in"]), np.max(data["log_in"]))
    if high <= 0:
        raise measure.MeasureError("mode_change.txt: neither lin_in nor log_in ever goes high")

    # the mode holds between the crossings of either pin, so judge it halfway between them
    edges = np.sort(np.concatenate([measure.crossings(t, data[pin], 0.5 * high) for pin in ("lin_in", "log_in")]))
    bounds = np.concatenate(([t[0]], edges, [t[-1]]))
    spans = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        middle = 0.5 * (start + stop)
        linlog = all(measure.interp(t, data[pin], middle) < 0.5 * high for pin in ("lin_in", "log_in"))
        if not linlog:
            continue
        if spans and spans[-1][1] == start:
            spans[-1] = (spans[-1][0], float(stop))
        else:
            spans.append((float(start), float(stop)))
    if not spans or spans[0][0] != t[0]:
        raise measure.MeasureError("mode_change.txt: the run does not start in lin-log mode")
    if len(spans) < 2:
        raise measure.MeasureError("mode_change.txt: the run never returns to lin-log mode")
    return spans


def figures(folder):
    data = read(folder)
    t = data["time"]
    pulses = find_pulses(data)
    spans = linlog_spans(data)

    def inside(pulse, span):
        return span[0] <= pulse["rise"] and pulse["fall"] <= span[1]

    # The settled reference is the last reset of the first lin-log stretch, and never the
    # first reset of the run, which starts from the DC point.
    settled = [index for index, pulse in enumerate(pulses) if index > 0 and inside(pulse, spans[0])]
    if not settled:
        raise measure.MeasureError("no reset after the first lies in the first lin-log stretch")
    reference = pulses[settled[-1]]
    sn_reference = np.array([measure.interp(t, data[f"sn{k}"], reference["top"]) for k in range(PIXELS)])

    error, gap, erdr = 0.0, np.inf, []
    for span in spans[1:]:
        first = [pulse for pulse in pulses if inside(pulse, span)]
        if not first:
            raise measure.MeasureError(f"no reset follows the return to lin-log mode at {span[0]:g} s")
        pulse = first[0]
        sn = np.array([measure.interp(t, data[f"sn{k}"], pulse["top"]) for k in range(PIXELS)])
        error = max(error, float(np.max(np.abs(sn - sn_reference))))
        gap = min(gap, pulse["rise"] - span[0])
        erdr.append(measure.interp(t, data["erdr"], pulse["top"]))

    return [
        ("sn_error_mv", 1e3 * error),
        ("return_gap_us", 1e6 * gap),
        ("erdr_settled_v", measure.interp(t, data["erdr"], reference["top"])),
        ("erdr_return_v", measure.farthest(erdr, measure.interp(t, data["erdr"], reference["top"]))),
    ]


def main(argv=None):
    return measure.run("post_mode_change", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
