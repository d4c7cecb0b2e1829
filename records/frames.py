"""Frame list of the long records and the deck lines that play it."""

import numpy as np

SEED = 1
PER_MODE = 50
PIXELS = 8
MODES = ("fast", "lp")

# frame timing, as in the reset_fast and reset_lp benches
PERIOD = 20e-6
RESET_AT = 1e-6
LEAD = 10e-9
EDGE = 1e-9
WIDTH = {"fast": 200e-9, "lp": 2e-6}

# Light and MODE move in the frame before the one they belong to, midway between two
# select edges, so that no reset and no SN read sees a ramp.
LIGHT_AT = 9.65e-6
MODE_AT = 14.65e-6
RAMP = 100e-9

DIMMEST = 1e-12
BRIGHTEST = 1e-9


def make_frames(seed=SEED, per_mode=PER_MODE):
    """A shuffled list of frames, per_mode of each mode, with a photocurrent per pixel."""
    if per_mode < 1:
        raise ValueError("a record needs at least one frame of each mode")
    rng = np.random.default_rng(seed)
    modes = rng.permutation(np.array(MODES).repeat(per_mode))
    light = 10.0 ** rng.uniform(np.log10(DIMMEST), np.log10(BRIGHTEST), size=(len(modes), PIXELS))
    return [{"mode": str(mode), "light": light[index]} for index, mode in enumerate(modes)]


def stop_time(frames):
    return len(frames) * PERIOD


def _pwl(name, nodes, points):
    pairs = [f"{time:.12g} {value}" for time, value in points]
    lines = [f"{name} {nodes} pwl({' '.join(pairs[:6])}"]
    for start in range(6, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    lines[-1] += ")"
    return lines


def _level(mode):
    return "{vdd}" if mode == "fast" else "0"


def sources(frames):
    """Source lines for MODE, RDRX, RSTX, the row selects and the photocurrents."""
    rdrx, rstx = [(0, 0)], [(0, 0)]
    mode = [(0, _level(frames[0]["mode"]))]
    light = [[(0, f"{frames[0]['light'][k]:.6g}")] for k in range(PIXELS)]

    for index, frame in enumerate(frames):
        start = index * PERIOD
        width = WIDTH[frame["mode"]]

        # RDRX leads and trails RSTX by LEAD
        rise = start + RESET_AT
        rdrx += [(rise, 0), (rise + EDGE, "{vdd}"), (rise + EDGE + width + 2 * LEAD, "{vdd}"),
                 (rise + 2 * EDGE + width + 2 * LEAD, 0)]
        rise += LEAD
        rstx += [(rise, 0), (rise + EDGE, "{vdd}"), (rise + EDGE + width, "{vdd}"), (rise + 2 * EDGE + width, 0)]

        if index == 0:
            continue
        before = frames[index - 1]
        if frame["mode"] != before["mode"]:
            at = start - PERIOD + MODE_AT
            mode += [(at, _level(before["mode"])), (at + EDGE, _level(frame["mode"]))]
        at = start - PERIOD + LIGHT_AT
        for k in range(PIXELS):
            light[k] += [(at, f"{before['light'][k]:.6g}"), (at + RAMP, f"{frame['light'][k]:.6g}")]

    lines = ["* enable and mode", "ven en_in 0 dc {vdd}"]
    lines += _pwl("vmode", "mode_in 0", mode)
    lines += ["", "* reset timing"]
    lines += _pwl("vrdrx", "rdrx_in 0", rdrx)
    lines += _pwl("vrstx", "rstx_in 0", rstx)

    # row selects as in the reset benches, 2.5 us slots with 5 ns overlap
    lines += ["", "* row select", "vsel7 sel7_in 0 pulse(0 {vdd} 0.9u 1n 1n 2.505u 20u)"]
    for k in range(7):
        lines.append(f"vsel{k} sel{k}_in 0 pulse(0 {{vdd}} {3.4 + 2.5 * k:.1f}u 1n 1n 2.505u 20u)")

    lines += ["", "* photocurrents"]
    for k in range(PIXELS):
        lines += _pwl(f"iph{k}", f"sn{k} 0", light[k])
    return lines
