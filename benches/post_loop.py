#!/usr/bin/env python3
"""Phase margin and crossover of the OTA and FVF loops, both modes, no load, full load and a bright pixel."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

MODES = ("fast", "lp")
LOADS = ("noload", "full", "bright")
LOOPS = ("ota", "fvf")


def figures(folder):
    cases, worst = [], {}
    for mode in MODES:
        for load in LOADS:
            for loop in LOOPS:
                name = f"{mode}_{load}_{loop}"
                data = measure.read_table(os.path.join(folder, f"loop_{name}.txt"),
                                          ["frequency", "tmag", "tphase"], axis="frequency")
                try:
                    margin, crossover = measure.phase_margin(data["frequency"], data["tmag"], data["tphase"])
                except measure.MeasureError as error:
                    raise measure.MeasureError(f"loop_{name}.txt: {error}") from None
                cases += [(f"pm_{name}_deg", margin), (f"ugf_{name}_mhz", crossover / 1e6)]
                worst[mode] = min(worst.get(mode, margin), margin)
    return cases + [(f"pm_{mode}_deg", worst[mode]) for mode in MODES]


def main(argv=None):
    return measure.run("post_loop", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
