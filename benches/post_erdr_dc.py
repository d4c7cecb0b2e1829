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
    try:
        measure.report(figures(measure.run_folder(argv)))
    except measure.MeasureError as error:
        measure.note(f"post_erdr_dc: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
