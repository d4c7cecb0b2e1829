#!/usr/bin/env python3
"""RDR-to-RST skew of reset_fast and reset_lp, run after post_reset on the same reset.txt."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import post_reset  # noqa: E402

NS = 1e9


def skews(data):
    """Signed skew per reset at the leading and the trailing edge, in ns.

    Each is the time from the first line's midpoint to the second's, less the same time between
    the inputs, so a negative skew is guard lost between the pins and the lines.
    """
    t = data["time"]
    pulses = post_reset.find_pulses(data)
    edges = post_reset.line_edges(data, pulses)
    rst_middle = 0.5 * (data["vdd"] + data["erst"])

    found = []
    for index, (pulse, edge) in enumerate(zip(pulses, edges)):
        rst_rise = measure.first_crossing(t, data["rst"] - rst_middle, 0.0, "rise", pulse["rise"], pulse["top"],
                                          f"RST rising edge in pulse {index}")
        leading = (rst_rise - edge["rdr_fall"]) - (pulse["rstx_rise"] - pulse["rise"])
        trailing = (edge["rdr_rise"] - edge["rst_fall"]) - (pulse["fall"] - pulse["rstx_fall"])
        found.append((NS * leading, NS * trailing))
    return found


def figures(folder):
    found = skews(post_reset.read(folder))
    worst = max(max(abs(leading), abs(trailing)) for leading, trailing in found)
    listed = []
    for index, (leading, trailing) in enumerate(found):
        listed += [(f"skew_ns_leading_{index}", leading), (f"skew_ns_trailing_{index}", trailing)]
    return [("skew_ns", worst)] + listed


def main(argv=None):
    return measure.run("post_skew", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
