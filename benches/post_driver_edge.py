#!/usr/bin/env python3
"""RDR against the ERDR pin at the end of each reset of driver_edge."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def reset_ends(data):
    """The instant the RST source starts to fall, in each RDRX pulse."""
    t, rdrx, rst = data["time"], data["rdrx_in"], data["rst_in"]
    low, high = float(np.min(rst)), float(np.max(rst))
    if np.max(rdrx) <= 0 or not high > low:
        raise measure.MeasureError("rdrx_in or rst_in never goes high")
    resets = measure.pulses(t, rdrx, 0.5 * np.max(rdrx), "rdrx_in")
    gates = measure.pulses(t, rst, 0.5 * (low + high), "rst_in")
    tops = measure.crossings(t, rst, low + 0.99 * (high - low), "fall")
    if len(resets) < 2:
        raise measure.MeasureError("the run needs at least two resets")
    if len(gates) != len(resets):
        raise measure.MeasureError(f"{len(gates)} RST pulses for {len(resets)} RDRX pulses")

    ends = []
    for index, (rise, fall) in enumerate(resets):
        inner = [gate for gate in gates if rise < gate[0] and gate[1] < fall]
        if len(inner) != 1:
            raise measure.MeasureError(f"RDRX pulse {index} at {rise:g} s holds {len(inner)} RST pulses, not one")
        starts_to_fall = tops[(tops > inner[0][0]) & (tops <= inner[0][1])]
        if len(starts_to_fall) == 0:
            raise measure.MeasureError(f"RST pulse {index} never reaches 99% of its swing")
        ends.append(float(starts_to_fall[-1]))
    return ends


def figures(folder):
    data = measure.read_table(os.path.join(folder, "driver_edge.txt"), ["time", "rdrx_in", "rst_in", "rdr", "erdr"],
                              axis="time")
    t = data["time"]
    errors = [abs(measure.interp(t, data["rdr"], end) - measure.interp(t, data["erdr"], end))
              for end in reset_ends(data)]
    return [("rdr_error_mv", 1e3 * max(errors))]


def main(argv=None):
    return measure.run("post_driver_edge", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
