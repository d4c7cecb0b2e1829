#!/usr/bin/env python3
"""RDR driver layout: kit devices from Magic's generator, wiring drawn on met1 and met2."""

import os
import subprocess

import gdstk

DEVICES = "build/devices/rdr_driver"
OUT = "build/gds/rdr_driver.gds"

NWELL = (64, 20)
HVI = (75, 20)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
PIN = {MET1: (68, 16), MET2: (69, 16)}
TEXT = {MET1: (68, 5), MET2: (69, 5)}

# one column each, PMOS over NMOS: (instance, kind, w, l, gate, drain, source)
COLUMNS = [
    (("linp", "pfet", 1, 0.5, "LIN", "LINLOG_STACK", "VDD"), ("linn", "nfet", 0.42, 0.5, "LIN", "LINLOG", "VSS")),
    (("logp", "pfet", 1, 0.5, "LOG", "LINLOG", "LINLOG_STACK"), ("logn", "nfet", 0.42, 0.5, "LOG", "LINLOG", "VSS")),
    (("holdp", "pfet", 1, 0.5, "LINLOG", "INVERTED", "VDD"),
     ("holdn", "nfet", 2, 0.5, "LINLOG", "INPUT_STACK", "VSS")),
    (("inputp", "pfet", 2.5, 0.5, "RDRX", "INVERTED", "VDD"),
     ("inputn", "nfet", 2, 0.5, "RDRX", "INVERTED", "INPUT_STACK")),
    (("pullgatep", "pfet", 2, 0.5, "INVERTED", "PULLUP_GATE", "VDD"),
     ("pullgaten", "nfet", 0.42, 1, "INVERTED", "PULLUP_GATE", "VSS")),
    (("passgatep", "pfet", 1.05, 1, "INVERTED", "PASS_GATE", "VDD"),
     ("passgaten", "nfet", 2.5, 0.5, "INVERTED", "PASS_GATE", "VSS")),
    (("pullup", "pfet", 2, 0.5, "PULLUP_GATE", "RDR", "VDD"), ("pass", "nfet", 10, 0.5, "PASS_GATE", "RDR", "ERDR")),
]
GAP = 0.14
TRACK = 0.3
TRACK_PITCH = 0.75
CHANNEL_MARGIN = 0.6

# channel rows on met1, top to bottom, nets sharing a row in order from the left
# A PMOS wire comes down and an NMOS wire comes up at the same x in the first three columns,
# so LINLOG_STACK sits above LINLOG and INVERTED above INPUT_STACK. PULLUP_GATE sits above
# PASS_GATE for the same reason at the output column.
ROWS = [
    ["LINLOG_STACK", "INVERTED"],
    ["LINLOG", "PULLUP_GATE"],
    ["LIN", "INPUT_STACK", "PASS_GATE"],
    ["LOG", "RDR"],
    ["RDRX"],
]
RAILS = {"pfet": "VDD", "nfet": "VSS"}
INPUTS = ["LIN", "LOG", "RDRX"]


def generate():
    """Every device from Magic's generator, gate contact on the channel side, ring metal on the rail side."""
    os.makedirs(DEVICES, exist_ok=True)
    lines = []
    for pair in COLUMNS:
        for name, kind, width, length, *_ in pair:
            top = 1 if kind == "nfet" else 0
            lines += [
                f"load {name} -silent",
                "box 0 0 0 0",
                f"set p [sky130::sky130_fd_pr__{kind}_g5v0d10v5_defaults]",
                f"dict set p w {width}",
                f"dict set p l {length}",
                "dict set p nf 1",
                f"dict set p topc {top}",
                f"dict set p botc {1 - top}",
                f"dict set p viagb {100 * top}",
                f"dict set p viagt {100 * (1 - top)}",
                f"magic::gencell sky130::sky130_fd_pr__{kind}_g5v0d10v5 device {{*}}$p",
                f"gds write {name}.gds",
            ]
    lines.append("quit -noprompt")
    with open(os.path.join(DEVICES, "generate.tcl"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "generate.tcl"], cwd=DEVICES,
                   check=True, stdout=subprocess.DEVNULL, stdin=subprocess.DEVNULL)


def load(name):
    """The generated device cell and its met1 shapes: ring strip, source and drain strips, gate pad."""
    library = gdstk.read_gds(os.path.join(DEVICES, f"{name}.gds"))
    cells = [cell for cell in library.cells if cell.name != name]
    if len(cells) != 1:
        raise SystemExit(f"rdr_driver.py: Magic wrote no single device into {name}.gds")
    cell = cells[0]
    shapes = [polygon.bounding_box() for polygon in cell.polygons
              if (polygon.layer, polygon.datatype) == MET1]
    ring = max(shapes, key=lambda box: box[1][0] - box[0][0])
    strips = sorted((box for box in shapes if abs(box[0][0] + box[1][0]) > 0.2), key=lambda box: box[0][0])
    gate = next(box for box in shapes if box is not ring and box not in strips)
    return cell, {"ring": ring, "drain": strips[0], "source": strips[1], "gate": gate}


def main():
    generate()
    library = gdstk.Library()
    top = gdstk.Cell("rdr_driver")
    library.add(top)

    def rect(layer, x0, y0, x1, y1):
        top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                layer=layer[0], datatype=layer[1]))

    def via(x, y, width=0.32):
        rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        rect(MET1, x - width / 2, y - 0.16, x + width / 2, y + 0.16)
        rect(MET2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def pin(layer, net, x0, y0, x1, y1):
        rect(PIN[layer], x0, y0, x1, y1)
        top.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=TEXT[layer][0],
                            texttype=TEXT[layer][1]))

    # placement
    devices = {}
    for pair in COLUMNS:
        for name, kind, *_ in pair:
            cell, metal = load(name)
            if cell.name not in [known.name for known in library.cells]:
                library.add(cell)
            devices[name] = (kind, cell, metal)
    nmos_top = max(devices[nmos[0]][1].bounding_box()[1][1] * 2 for _, nmos in COLUMNS)
    pmos_height = max(devices[pmos[0]][1].bounding_box()[1][1] * 2 for pmos, _ in COLUMNS)
    lowest_track = nmos_top + CHANNEL_MARGIN + TRACK / 2
    track_y = {net: lowest_track + (len(ROWS) - 1 - index) * TRACK_PITCH
               for index, row in enumerate(ROWS) for net in row}
    pmos_bottom = lowest_track + (len(ROWS) - 1) * TRACK_PITCH + TRACK / 2 + CHANNEL_MARGIN
    pmos_top = pmos_bottom + pmos_height

    # columns as close as their widest device allows
    halves = [max(devices[name][1].bounding_box()[1][0] for name, *_ in pair) for pair in COLUMNS]
    gate_x = [0.0]
    for before, after in zip(halves, halves[1:]):
        gate_x.append(gate_x[-1] + before + GAP + after)
    left = -halves[0] - GAP / 2
    right = gate_x[-1] + halves[-1] + GAP / 2

    place = {}
    for x, pair in zip(gate_x, COLUMNS):
        for name, kind, *_ in pair:
            cell = devices[name][1]
            half = cell.bounding_box()[1][1]
            y = half if kind == "nfet" else pmos_top - half
            top.add(gdstk.Reference(cell, (x, y)))
            place[name] = (x, y)

    def point(name, shape):
        """Centre of a device's met1 shape, and that shape's box, in the top cell."""
        (x, y), metal = place[name], devices[name][2][shape]
        box = ((metal[0][0] + x, metal[0][1] + y), (metal[1][0] + x, metal[1][1] + y))
        return ((box[0][0] + box[1][0]) / 2, (box[0][1] + box[1][1]) / 2), box

    def gate_via(name):
        """Via on the gate pad, grown away from the source and drain strips."""
        (x, _), box = point(name, "gate")
        y = box[1][1] - 0.16 if devices[name][0] == "pfet" else box[0][1] + 0.16
        via(x, y)
        return x, y

    def strip_via(name, shape):
        (x, y), _ = point(name, shape)
        via(x, y, width=0.26)
        return x, y

    def wire(x, y0, y1):
        rect(MET2, x - 0.07, y0, x + 0.07, y1)

    def to_rail(name):
        """Source strip stretched onto the guard ring's metal, which the rail covers."""
        _, strip = point(name, "source")
        _, ring = point(name, "ring")
        if devices[name][0] == "pfet":
            rect(MET1, strip[0][0], strip[1][1] - 0.1, strip[1][0], ring[0][1] + 0.1)
        else:
            rect(MET1, strip[0][0], strip[0][1] + 0.1, strip[1][0], ring[1][1] - 0.1)

    # wells: one n-well and thick-oxide marker over the PMOS row, one marker over the NMOS row
    rect(NWELL, left + 0.3, pmos_bottom, right - 0.3, pmos_top)
    rect(HVI, left + 0.3, pmos_bottom, right - 0.3, pmos_top)
    rect(HVI, left + 0.3, 0, right - 0.3, nmos_top)

    # rails
    _, ring = point(COLUMNS[0][0][0], "ring")
    rect(MET1, left, ring[0][1], right, ring[1][1] + 0.2)
    pin(MET1, "VDD", left, ring[0][1], left + 0.6, ring[1][1] + 0.2)
    _, ring = point(COLUMNS[0][1][0], "ring")
    rect(MET1, left, ring[0][1] - 0.2, right, ring[1][1])
    pin(MET1, "VSS", left, ring[0][1] - 0.2, left + 0.6, ring[1][1])

    # gates, drains and sources: each net's wires run in met2 to its own track
    landings = {net: [] for row in ROWS for net in row}
    for x, (pmos, nmos) in zip(gate_x, COLUMNS):
        if pmos[4] == nmos[4]:
            _, y_top = gate_via(pmos[0])
            _, y_bottom = gate_via(nmos[0])
            wire(x, y_bottom, y_top)
            landings[pmos[4]].append(x)
        else:
            for name, _, _, _, gate, *_ in (pmos, nmos):
                _, y = gate_via(name)
                wire(x, y, track_y[gate])
                landings[gate].append(x)
        for name, kind, _, _, _, drain, source in (pmos, nmos):
            for shape, net in (("drain", drain), ("source", source)):
                if net == RAILS[kind]:
                    to_rail(name)
                elif net in landings:
                    xs, ys = strip_via(name, shape)
                    wire(xs, ys, track_y[net])
                    landings[net].append(xs)

    # one via for each landing, or one pad where two land closer than the via spacing
    for net, xs in landings.items():
        y = track_y[net]
        xs = sorted(xs)
        groups = [[xs[0]]]
        for x in xs[1:]:
            if x - groups[-1][-1] < 0.5:
                groups[-1].append(x)
            else:
                groups.append([x])
        for group in groups:
            via(group[0], y)
            if len(group) > 1:
                rect(MET2, group[0] - 0.16, y - 0.16, group[-1] + 0.16, y + 0.16)
        start = left if net in INPUTS else xs[0] - 0.2
        end = right if net == "RDR" else xs[-1] + 0.2
        rect(MET1, start, y - TRACK / 2, end, y + TRACK / 2)

    # input pins on the left, RDR on the right
    for net in INPUTS:
        y = track_y[net]
        pin(MET1, net, left, y - TRACK / 2, left + 0.6, y + TRACK / 2)
    y = track_y["RDR"]
    pin(MET1, "RDR", right - 0.6, y - TRACK / 2, right, y + TRACK / 2)

    # ERDR on the pass device's source
    xs, ys = strip_via("pass", "source")
    rect(MET2, xs - 0.16, ys - 0.16, right, ys + 0.16)
    pin(MET2, "ERDR", right - 0.6, ys - 0.16, right, ys + 0.16)

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    library.write_gds(OUT)


if __name__ == "__main__":
    main()
