#!/usr/bin/env python3
"""Edge charges, crowbar, excursions and delay of the RDR driver in driver_neighbours."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

COLUMNS = ["time", "rdrx", "rstx", "vdd", "rdr", "erdr", "pullup_gate", "pass_gate", "vdd_current",
           "erdr_current", "pullup_current", "pass_current"]

# Each edge is judged from BEFORE ahead of the RDRX edge at the pin to AFTER past it. AFTER is
# shorter than the 10 ns lead of RDRX, so the falling edge's window closes before RST moves.
BEFORE = 2e-9
AFTER = 8e-9

FEMTO = 1e15
NS = 1e9
MV = 1e3


# output stage copies against the netlist that ran

def _logical_lines(path):
    label = os.path.basename(path)
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            raw = handle.read().splitlines()
    except FileNotFoundError:
        raise measure.MeasureError(f"{label} is missing") from None
    lines = []
    for line in raw:
        line = line.split("$")[0].split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return label, [line.lower() for line in lines]


def _device(line):
    """(name, kind, nodes, sizes) of a kit MOSFET line, or None."""
    tokens = line.split()
    for position, token in enumerate(tokens[1:], 1):
        if token.endswith("fet_g5v0d10v5"):
            kind = "pfet" if "pfet" in token else "nfet"
            sizes = dict(item.split("=", 1) for item in tokens[position + 1:] if "=" in item)
            return tokens[0], kind, tokens[1:position], sizes
    return None


def _size(sizes, key, where):
    try:
        return float(sizes[key])
    except (KeyError, ValueError):
        raise measure.MeasureError(f"{where} has no readable {key}") from None


def driver_devices(path):
    """The pull-up and the pass device of the rdr_driver subcircuit, by their terminals."""
    label, lines = _logical_lines(path)
    inside, found = False, {"pullup": [], "pass": []}
    for line in lines:
        if line.startswith(".subckt"):
            inside = line.split()[1] == "rdr_driver"
        elif line.startswith(".ends"):
            inside = False
        elif inside and line.startswith("x"):
            device = _device(line)
            if device is None:
                continue
            name, kind, nodes, sizes = device
            if len(nodes) != 4:
                raise measure.MeasureError(f"{label}: {name} has {len(nodes)} terminals, not 4")
            drain, gate, source, _ = nodes
            ends = {drain, source}
            if kind == "pfet" and ends == {"vdd", "rdr"} and gate == "linlog":
                # the hold pull-up, off in lin-log mode, the only mode this bench runs
                continue
            if kind == "pfet" and ends == {"vdd", "rdr"}:
                found["pullup"].append((name, gate, sizes))
            elif kind == "nfet" and ends == {"rdr", "erdr"}:
                found["pass"].append((name, gate, sizes))

    gates = {"pullup": "pullup_gate", "pass": "pass_gate"}
    devices = {}
    for role, entries in found.items():
        if len(entries) != 1:
            raise measure.MeasureError(f"{label}: rdr_driver holds {len(entries)} {role} devices, and the bench "
                                       f"copies exactly one")
        name, gate, sizes = entries[0]
        if gate != gates[role]:
            raise measure.MeasureError(f"{label}: the {role} device {name} has its gate on {gate}, where the bench's "
                                       f"copy follows {gates[role]}")
        devices[role] = (_size(sizes, "w", name), _size(sizes, "l", name))
    return devices


def copy_devices(path):
    label, lines = _logical_lines(path)
    devices = {}
    for role in ("pullup", "pass"):
        matches = [line for line in lines if line.split()[0] == f"x{role}_copy"]
        if len(matches) != 1:
            raise measure.MeasureError(f"{label}: {len(matches)} lines for x{role}_copy")
        device = _device(matches[0])
        if device is None:
            raise measure.MeasureError(f"{label}: x{role}_copy is not a kit MOSFET")
        devices[role] = (_size(device[3], "w", f"x{role}_copy"), _size(device[3], "l", f"x{role}_copy"))
    return devices


def check_copies(folder):
    driver = driver_devices(os.path.join(folder, "cells.spice"))
    copies = copy_devices(os.path.join(folder, "run.sp"))
    for role in ("pullup", "pass"):
        if not np.allclose(driver[role], copies[role], rtol=1e-9, atol=0):
            raise measure.MeasureError(f"the {role} copy is {copies[role][0]:g}/{copies[role][1]:g} um but the "
                                       f"driver's {role} device is {driver[role][0]:g}/{driver[role][1]:g} um")


def check_gates(data, pulses):
    """Both copies' gates must follow RDRX, high inside every pulse and low before the first.

    A copy whose gate stays at a rail would give a current that means nothing.
    """
    t, half = data["time"], 0.5 * data["vdd"]
    before = 0.5 * (t[0] + pulses[0][0])
    inside = [0.5 * (rise + fall) for rise, fall in pulses]
    for name in ("pullup_gate", "pass_gate"):
        level = data[name] - half
        if measure.interp(t, level, before) >= 0 or any(measure.interp(t, level, at) <= 0 for at in inside):
            raise measure.MeasureError(f"the {name} copy does not follow RDRX")


# edges

def integral(t, y, start, stop):
    tw, yw = measure.window(t, y, start, stop)
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)))


def input_edges(data):
    """(rise, fall) of RDRX and of RSTX at their pins through half of VDD, one RSTX pulse in each RDRX pulse."""
    t, half = data["time"], 0.5 * data["vdd"]
    rdrx = measure.pulses(t, data["rdrx"] - half, 0.0, "rdrx")
    rstx = measure.pulses(t, data["rstx"] - half, 0.0, "rstx")
    if len(rstx) != len(rdrx):
        raise measure.MeasureError(f"{len(rstx)} RSTX pulses for {len(rdrx)} RDRX pulses")
    for index, ((rise, fall), (gate_rise, gate_fall)) in enumerate(zip(rdrx, rstx)):
        if gate_rise < rise + AFTER:
            raise measure.MeasureError(f"RSTX rises {(gate_rise - rise) * NS:.3g} ns after RDRX in reset {index}, "
                                       f"inside the falling edge's window")
        if gate_fall > fall - BEFORE:
            raise measure.MeasureError(f"RSTX falls {(fall - gate_fall) * NS:.3g} ns before RDRX in reset {index}, "
                                       f"inside the rising edge's window")
    return rdrx


def edge_figures(data, at, direction, stop, what):
    t = data["time"]
    middle = 0.5 * (data["vdd"] + data["erdr"])
    crossing = measure.first_crossing(t, data["rdr"] - middle, 0.0, direction, at, stop, what)
    start, end = at - BEFORE, at + AFTER
    if crossing > end:
        measure.note(f"{what} lies {(crossing - at) * NS:.3g} ns after RDRX, past its charge window")

    # Straight through from VDD to ERDR at any instant is at most the smaller of the two currents.
    through = np.maximum(0.0, np.minimum(data["pullup_current"], data["pass_current"]))
    _, above = measure.window(t, data["rdr"] - data["vdd"], start, end)
    _, below = measure.window(t, data["erdr"] - data["rdr"], start, end)
    return {
        "vdd_charge_fc": FEMTO * integral(t, data["vdd_current"], start, end),
        "erdr_charge_fc": FEMTO * integral(t, data["erdr_current"], start, end),
        "crowbar_fc": FEMTO * integral(t, through, start, end),
        "delay_ns": NS * (crossing - at),
        "above_vdd_mv": MV * float(np.max(above)),
        "below_erdr_mv": MV * float(np.max(below)),
    }


def figures(folder):
    data = measure.read_table(os.path.join(folder, "driver_neighbours.txt"), COLUMNS, axis="time")
    check_copies(folder)
    t = data["time"]
    pulses = input_edges(data)
    check_gates(data, pulses)

    per_edge = []
    for index, (rise, fall) in enumerate(pulses):
        following = pulses[index + 1][0] if index + 1 < len(pulses) else t[-1]
        per_edge.append((f"fall_{index}", edge_figures(data, rise, "fall", fall, f"RDR's fall in reset {index}")))
        per_edge.append((f"rise_{index}", edge_figures(data, fall, "rise", following, f"RDR's rise in reset {index}")))

    worst = [(name, max(values[name] for _, values in per_edge))
             for name in ("crowbar_fc", "delay_ns", "above_vdd_mv", "below_erdr_mv")]
    listed = [(f"{name}_{edge}", value) for edge, values in per_edge for name, value in values.items()]
    return worst + listed


def main(argv=None):
    return measure.run("post_driver_neighbours", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
