#!/usr/bin/env python3
"""ERDR of the regulator alone at DC, both modes."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

MODES = ("fast", "lp")


def figures(folder):
    values = measure.read_values(os.path.join(folder, "regulator_dc.txt"),
                                 [f"erdr_{mode}" for mode in MODES] + ["vref"])
    levels = [values[f"erdr_{mode}"] for mode in MODES]
    worst = measure.farthest(levels, values["vref"])
    return [("erdr_v", worst)] + [(f"erdr_{mode}_v", level) for mode, level in zip(MODES, levels)]


def main(argv=None):
    return measure.run("post_regulator_dc", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
