#!/usr/bin/env python3
"""Highlight limit: the largest photocurrent of the sweep up to which the dark pixels hold their reset."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import post_bright_pixel as bright  # noqa: E402

LIGHTS = (0, 1, 3, 10, 30, 100)  # uA, the first dark
REPEATED = 10  # uA, run again with the settings of the brightest runs


def figures(folder):
    result = []
    for mode in bright.MODES:
        runs = {light: bright.read(folder, mode, light) for light in LIGHTS}
        offsets = {light: bright.offset(runs[light], runs[0]) for light in LIGHTS[1:]}
        loose = bright.read(folder, mode, REPEATED, prefix="loose")
        result.append((f"highlight_{mode}_ua", bright.highlight(offsets, LIGHTS)))
        result += [(f"highlight_sn_{mode}_{light}ua_mv", offsets[light]) for light in LIGHTS[1:]]
        result.append((f"solver_shift_{mode}_mv", bright.offset(loose, runs[REPEATED])))
    return result


def main(argv=None):
    return measure.run("post_highlight", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
