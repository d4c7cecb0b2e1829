#!/usr/bin/env python3
"""ERDR at DC with resets idle and held, both modes."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

MODES = ("fast", "lp")


def figures(folder):
    names = [f"erdr_{mode}_{state}" for mode in MODES for state in ("idle", "held")] + ["vref"]
    values = measure.read_values(os.path.join(folder, "erdr_dc.txt"), names)
    vref = values["vref"]
    return [(f"erdr_{mode}_v", measure.farthest([values[f"erdr_{mode}_idle"], values[f"erdr_{mode}_held"]], vref))
            for mode in MODES]


def main(argv=None):
    return measure.run("post_erdr_dc", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
