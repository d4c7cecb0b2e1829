#!/usr/bin/env python3
"""ERDR regulator layout, written to build/gds/erdr_regulator.gds."""

# Each pin rises on met2 (met4 from a MIM) to one met3 track per net in the channel above its row,
# and a net with tracks in several channels is joined by a met4 spine. The MIMs are the bottom row
# so that no spine crosses their met4.

import os
import pathlib
import subprocess
from collections import defaultdict

import gdstk

BUILD = pathlib.Path("build")
GEN = BUILD / "gen"
OUT = BUILD / "gds" / "erdr_regulator.gds"
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
P, N = "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_g5v0d10v5"
MIM, RHP, RM1 = "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__res_generic_m1"
M1, V1, M2, V2, M3, V3, M4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
GAP, MARGIN, PITCH, TRACK, SPINE = 2.5, 2.0, 0.72, 0.4, 1.2  # um
NEAR = ["is_fast", "tail_fast", "ib_fast", "m2_fast", "it"]  # drains switched by MODE, tracks nearest their row
LABELLED = ["VDD", "VSS", "EN", "MODE", "LIN", "LOG", "IBIAS", "VREF", "RDRX", "ERDR", "BN", "VB", "VO", "X", "XG", "ramp"]


def alt(s, d, nf):
    """Stripes of nf fingers that share their diffusions: source, drain, source..."""
    return [(s, d)[i % 2] for i in range(nf + 1)]


def own(*devices):
    """Stripes and gates of fingers with diffusions of their own: (drain, gate, source) each."""
    return [n for d, g, s in devices for n in (s, d)], [g for d, g, s in devices]


# The OTA pair: dummy, A, B, B, A, dummy, in fingers of 5 um, since 2.5 um fingers fall in another model
# bin whose output conductance gave 22 mV of systematic offset. The mirror: dummy, A A, B B, B B, A A, dummy.
PAIR = own(("tail", "tail", "tail"), ("mirror", "VREF", "tail"), ("VO", "ERDR", "tail"),
           ("tail", "ERDR", "VO"), ("tail", "VREF", "mirror"), ("tail", "tail", "tail"))
MIRR = ["VSS", "VSS", "mirror", "VSS", "VO", "VSS", "VO", "VSS", "mirror", "VSS", "VSS"]
MIRR_G = ["VSS"] + ["mirror"] * 8 + ["VSS"]
# Unit PMOS on bp (xis*, xis_fast*, xtail*, and xbp itself), symmetric about the middle, a dummy at each end.
HALF = ["is_fast"] * 18
HALF[2:2] = ["is"]
HALF[5:5] = ["tail_fast"]
HALF[9:9] = ["tail_fast"]
HALF[13:13] = ["is"]
HALF[16:16] = ["tail_fast"]
HALF[20:20] = ["tail_fast"]
UNITS = ["VDD"] + HALF[::-1] + ["tail", "bp"] + HALF + ["VDD"]
UNIT_S, UNIT_G = own(*[(d, "VDD" if d == "VDD" else "bp", "VDD") for d in UNITS])

# name: (generator, parameters, stripes, gates, guard ring); a MIM: (generator, parameters, top, bottom)
CELLS = {
    "units": (P, dict(w=1, l=0.5, nf=52, doverlap=0), UNIT_S, UNIT_G, "VDD"),
    "timed": (P, dict(w=1, l=0.5, nf=24), alt("VDD", "it", 24), ["bp"] * 24, "VDD"),
    "pair": (P, dict(w=5, l=2, nf=6, doverlap=0), *PAIR, "tail"),
    "mirror": (N, dict(w=1.5, l=3, nf=10), MIRR, MIRR_G, "VSS"),
    "m1": (P, dict(w=10, l=0.5, nf=20), alt("ERDR", "X", 20), ["VB"] * 20, "ERDR"),
    "cascode": (P, dict(w=5, l=0.5, nf=8), alt("is", "ERDR", 8), ["bpc"] * 8, "VDD"),
    "timer_charge": (P, dict(w=1, l=1.5), ["VDD", "timer"], ["bp"], "VDD"),
    "ramp_diode": (P, dict(w=0.42, l=8), ["ramp_src", "ramp"], ["ramp"], "VDD"),
    "p4": (P, dict(w=4, l=0.5, nf=7, doverlap=0), *own(
        ("modei", "modeb", "VDD"), ("modei", "modeb", "VDD"), ("lowpower", "modei", "VDD"),
        ("lowpower", "modei", "VDD"), ("tail", "modeb", "tail_fast"), ("tail", "bootb", "tail_fast"),
        ("rdrxi", "rdrxb", "VDD")), "VDD"),
    "p2": (P, dict(w=2, l=0.5, nf=10, doverlap=0), *own(
        ("enb", "EN", "VDD"), ("modeb", "MODE", "VDD"), ("is", "modeb", "is_fast"),
        ("rdrxb", "RDRX", "VDD"), ("boot", "timer", "VDD"), ("bootb", "boot", "VDD"),
        ("on_a", "LIN", "VDD"), ("on_b", "LOG", "on_a"), ("on", "enb", "on_b"), ("off", "on", "VDD")), "VDD"),
    # the timed switch beside the cascode, so that node is keeps to one short track
    "it_switch": (P, dict(w=2, l=0.5), ["it", "is"], ["ramp"], "VDD"),
    "p1": (P, dict(w=1, l=0.5, nf=8, doverlap=0), *own(
        ("bpc", "bpc", "bp"), ("bp", "on", "VDD"), ("bpc", "on", "VDD"), ("is", "on", "VDD"),
        ("is_fast", "on", "VDD"), ("ramp_src", "rdrxi", "VDD"), ("it", "on", "VDD"), ("ramp_src", "on", "VDD")), "VDD"),
    "bn": (N, dict(w=4, l=2), ["VSS", "BN"], ["BN"], "VSS"),
    "ref": (N, dict(w=2, l=2, nf=2, doverlap=0), *own(("ref_leg", "BN", "VSS"), ("ref_leg", "BN", "ref_boot")), "VSS"),
    "ib": (N, dict(w=6, l=2), ["VSS", "X"], ["BN"], "VSS"),
    "ib_fast": (N, dict(w=9, l=2, nf=6), alt("VSS", "ib_fast", 6), ["BN"] * 6, "VSS"),
    "m2": (N, dict(w=2, l=0.5), ["VSS", "ERDR"], ["XG"], "VSS"),
    "m2_fast": (N, dict(w=3, l=0.5, nf=6), alt("m2_fast", "ERDR", 6), ["XG"] * 6, "VSS"),
    "m2_switch": (N, dict(w=3, l=0.5, nf=2), alt("VSS", "m2_fast", 2), ["modei"] * 2, "VSS"),
    "n4": (N, dict(w=4, l=0.5, nf=4, doverlap=0), *own(
        ("modei", "modeb", "VSS"), ("lowpower", "modei", "VSS"), ("X", "modei", "cx"), ("cx2", "modei", "cx")), "VSS"),
    "n2": (N, dict(w=2, l=0.5, nf=2, doverlap=0), *own(("rdrxi", "rdrxb", "VSS"), ("ramp", "rdrxi", "VSS")), "VSS"),
    "pass_return": (N, dict(w=5, l=0.5), ["ERDR", "ERDR"], ["rdrxb"], "VSS"),
    "n1": (N, dict(w=1, l=0.5, nf=22, doverlap=0), *own(
        ("enb", "EN", "VSS"), ("off", "on", "VSS"), ("modeb", "MODE", "VSS"), ("X", "modei", "ib_fast"),
        ("BN", "enb", "VSS"), ("VB", "off", "VSS"), ("X", "off", "VSS"), ("ERDR", "off", "VSS"), ("tail", "off", "VSS"),
        ("tail_fast", "off", "VSS"), ("mirror", "off", "VSS"), ("rdrxb", "RDRX", "VSS"), ("timer", "off", "VSS"),
        ("boot", "timer", "VSS"), ("bootb", "boot", "VSS"), ("ref_boot", "boot", "VSS"), ("ref_boot", "off", "VSS"),
        ("cx2", "off", "VSS"), ("bpc", "on", "ref_leg"), ("on", "LIN", "VSS"), ("on", "LOG", "VSS"),
        ("on", "enb", "VSS")), "VSS"),
    "rc": (RHP, dict(l=29, viagr=100), ["X", "cx"], [], "VSS"),
    "rbias": (RM1, dict(w=2, l=1), ["IBIAS", "BN"], [], None),
    "rbreak_vb": (RM1, dict(w=2, l=1), ["VO", "VB"], [], None),
    "rbreak_x": (RM1, dict(w=2, l=1), ["X", "XG"], [], None),
    "cvb": (MIM, dict(w=27, l=27), "VB", "VSS"),
    "cx1": (MIM, dict(w=25, l=25), "cx", "VSS"),
    "cx2": (MIM, dict(w=25, l=25), "cx2", "VSS"),
    "bypass_bn": (MIM, dict(w=15.7, l=15.7), "BN", "VSS"),
    "bypass_bp": (MIM, dict(w=15.7, l=15.7), "bp", "VDD"),
    "ce": (MIM, dict(w=12, l=12), "ERDR", "VSS"),
    "kick": (MIM, dict(w=6, l=6), "VB", "lowpower"),
    "timer_cap": (MIM, dict(w=5, l=5), "timer", "VSS"),
    "ramp_cap": (MIM, dict(w=6, l=6), "ramp", "VDD"),
}
ROWS = [  # bottom to top; the MIMs first, so that no spine crosses a met4 plate
    ["bypass_bn", "bypass_bp", "timer_cap", "ramp_cap", "kick", "ce", "cvb", "cx1", "cx2"],
    ["timed", "it_switch", "cascode", "bn", "ref", "p1", "units", "pair", "mirror"],
    ["rbias", "p4", "p2", "timer_charge", "ramp_diode", "ib_fast", "ib", "m1", "rbreak_vb"],
    ["n1", "n2", "n4", "pass_return", "m2_switch", "m2_fast", "m2", "rbreak_x", "rc"],
]


def generate():
    """Runs Magic's generator once for every generated cell; returns {name: gdstk cell}."""
    GEN.mkdir(parents=True, exist_ok=True)
    tcl = ["proc mk {name dev params} {", "  load $name", "  box 0 0 0 0",
           "  set p [sky130::${dev}_defaults]", "  foreach {k v} $params { dict set p $k $v }",
           "  magic::gencell sky130::$dev ${name}_0 {*}$p", "  select top cell", "  gds write $name.gds", "}"]
    params = {name: dict(spec[1], **({"viagt": 100} if spec[0] in (P, N) else {})) for name, spec in CELLS.items()}
    tcl += [f"mk g_{name} {spec[0]} {{{' '.join(f'{k} {v}' for k, v in params[name].items())}}}" for name, spec in CELLS.items()]
    (GEN / "gen.tcl").write_text("\n".join(tcl + ["quit -noprompt", ""]))
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", f"{PDK}/sky130A/libs.tech/magic/sky130A.magicrc", "gen.tcl"],
                   cwd=GEN, check=True, stdin=subprocess.DEVNULL, stdout=open(GEN / "gen.log", "w"), stderr=subprocess.STDOUT)
    return {name: gdstk.read_gds(GEN / f"g_{name}.gds").top_level()[0] for name in CELLS}


def snap(v):
    return round(round(v / 0.005) * 0.005, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((round(min(x0, x1), 3), round(min(y0, y1), 3)), (round(max(x0, x1), 3), round(max(y0, y1), 3)),
                             layer=layer[0], datatype=layer[1]))


def rects(cell, layer):
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]


def pins(name, cell, spec):
    """[(net, x, y, kind)] in the cell's own frame: kind 'v' a vertical met1 stripe (via at its top), 'h' a
    horizontal met1 pad, 'm4' a met4 plate (riser from its top edge)."""
    if spec[0] == MIM:
        plates = sorted(rects(cell, M4), key=lambda r: r[0][0])  # the top plate, then the bottom plate's strip at its right
        return [(net, (r[0][0] + r[1][0]) / 2, r[1][1], "m4") for net, r in zip(spec[2:4], plates)]
    m1 = rects(cell, M1)
    if spec[0] == RM1:  # one met1 body, its ends above and below the marker
        (x0, y0), (x1, y1) = m1[0]
        return [(spec[2][0], x0 + 0.4, y1 - 0.13, "h"), (spec[2][1], x1 - 0.4, y0 + 0.13, "h")]
    if spec[0] == RHP:  # turned a quarter: ends left and right, the guard ring's met1 on top
        ring = max(m1, key=lambda r: r[1][0] - r[0][0])
        ends = sorted((r for r in m1 if r is not ring), key=lambda r: r[0][0])
        out = [(net, (r[0][0] + r[1][0]) / 2, (r[0][1] + r[1][1]) / 2, "h") for net, r in zip(spec[2], ends)]
        return out + [(spec[4], ring[0][0] + 0.16, (ring[0][1] + ring[1][1]) / 2, "h")]
    ring = max(m1, key=lambda r: r[1][1])
    stripes = sorted((r for r in m1 if r[1][1] - r[0][1] > r[1][0] - r[0][0]), key=lambda r: r[0][0])
    top = max(r[1][1] for r in stripes)
    pads = sorted((r for r in m1 if r is not ring and r[0][1] > top), key=lambda r: r[0][0])
    stripe_nets, gate_nets = spec[2], spec[3]
    assert len(stripes) == len(stripe_nets) and len(pads) == len(gate_nets), (name, len(stripes), len(pads))
    out = [(net, (r[0][0] + r[1][0]) / 2, r[1][1] - 0.16, "v") for net, r in zip(stripe_nets, stripes)]
    i = 0
    while i < len(pads):  # a run of neighbouring gates on one net is one met1 bar with one via in its middle
        j = i
        while j + 1 < len(pads) and gate_nets[j + 1] == gate_nets[i]:
            j += 1
        y0, y1 = pads[i][0][1], pads[i][1][1]
        out.append((gate_nets[i], (pads[(i + j) // 2][0][0] + pads[(i + j) // 2][1][0]) / 2, (y0 + y1) / 2, "h", (pads[i][0][0], y0, pads[j][1][0], y1)))
        i = j + 1
    return out + [(spec[4], ring[0][0] + 0.16, (ring[0][1] + ring[1][1]) / 2, "h")]


def build():
    made = generate()
    top = gdstk.Cell("erdr_regulator")
    lib = gdstk.Library("erdr_regulator")
    for cell in made.values():
        for c in [cell, *cell.dependencies(True)]:
            if c.name not in {x.name for x in lib.cells}:
                lib.add(c)
    tracks = defaultdict(list)  # net: [(channel, y, x0, x1)]
    m4_risers = []
    y = 0.0
    for row_index, row in enumerate(ROWS):
        x, placed, refs = 0.0, [], []
        for name in row:
            spec = CELLS[name]
            cell = made[name]
            rotation = 1.5707963267948966 if spec[0] == RHP else 0
            refs.append((name, spec, cell, rotation, gdstk.Reference(cell, rotation=rotation)))
        tallest = max(ref.bounding_box()[1][1] - ref.bounding_box()[0][1] for *_, ref in refs)
        for name, spec, cell, rotation, ref in refs:
            # Each cell sits at the top of its row, so that its risers to the channel are short. Long
            # risers on the switched drains (is_fast, tail_fast) held charge that a MODE edge put into ERDR.
            (bx0, by0), (bx1, by1) = ref.bounding_box()
            ref.origin = (round(x - bx0, 3), round(y + tallest - by1, 3))
            top.add(ref)
            flat = gdstk.Cell("flat").add(gdstk.Reference(cell, ref.origin, rotation)).flatten()
            placed += [((p[0], snap(p[1]), snap(p[2]), *p[3:]), name) for p in pins(name, flat, spec)]
            x += bx1 - bx0 + GAP
        height = max(ref.bounding_box()[1][1] for ref in top.references if ref.bounding_box()[0][1] >= y - 1e-6) - y
        nets = sorted({p[0][0] for p in placed}, key=lambda n: (n not in NEAR, min(p[0][1] for p in placed if p[0][0] == n)))
        ty = {net: y + height + MARGIN + PITCH * i for i, net in enumerate(nets)}
        landings = defaultdict(list)  # net: riser x's that land on its track by via2
        for pin, name in placed:
            net, px, py, kind = pin[:4]
            t = ty[net]
            if kind == "m4":
                box(top, M4, px - 0.3, py - 0.3, px + 0.3, t + 0.2)
                m4_risers.append((px, kind))
                box(top, V3, px - 0.1, t - 0.1, px + 0.1, t + 0.1)
            else:
                if len(pin) > 4:
                    box(top, M1, *pin[4])
                dx, dy = (0.13, 0.16) if kind == "v" else (0.16, 0.13)
                box(top, M1, px - dx, py - dy, px + dx, py + dy)
                box(top, V1, px - 0.075, py - 0.075, px + 0.075, py + 0.075)
                box(top, M2, px - dx, py - dy, px + dx, py + dy)
                box(top, M2, px - 0.07, py, px + 0.07, t)
                landings[net].append(px)
        for net, xs in landings.items():  # risers closer than a via2 pitch share one pad and one via2
            xs.sort()
            groups = [[xs[0]]]
            for x_ in xs[1:]:
                (groups[-1].append(x_) if x_ - groups[-1][-1] < 0.6 else groups.append([x_]))
            t = ty[net]
            for g in groups:
                box(top, M2, g[0] - 0.14, t - 0.185, g[-1] + 0.14, t + 0.185)
                box(top, V2, g[0] - 0.1, t - 0.1, g[0] + 0.1, t + 0.1)
        for net in nets:
            xs = [p[0][1] for p in placed if p[0][0] == net]
            tracks[net].append([row_index, ty[net], min(xs) - 0.3, max(xs) + 0.3])
        y += height + 2 * MARGIN + PITCH * len(nets)
    spines, risers = {}, [x_ for x_, kind in m4_risers]
    for net in sorted((n for n in tracks if len(tracks[n]) > 1), key=lambda n: -len(tracks[n])):
        # the spine goes where it lengthens the net's tracks least, clear of other spines and the MIMs' risers
        ends = sorted(x_ for t in tracks[net] for x_ in t[2:])
        cost = lambda sx: sum(max(t[2] - sx, 0, sx - t[3]) for t in tracks[net])
        sx = snap(min(ends, key=cost))
        taken = list(spines.values()) + (risers if tracks[net][0][0] == 0 else [])
        step = 0
        while any(abs(sx + step - o) < SPINE for o in taken):
            step = -step if step > 0 else -step + 0.1
        sx = snap(sx + step)
        spines[net] = sx
        box(top, M4, sx - 0.3, tracks[net][0][1] - 0.3, sx + 0.3, tracks[net][-1][1] + 0.3)
        for track in tracks[net]:
            track[2], track[3] = min(track[2], sx - 0.3), max(track[3], sx + 0.3)
            box(top, V3, sx - 0.1, track[1] - 0.1, sx + 0.1, track[1] + 0.1)
    for net, found in tracks.items():
        for _, ty_, x0, x1 in found:
            box(top, M3, x0, ty_ - TRACK / 2, x1, ty_ + TRACK / 2)
        if net in LABELLED:
            _, ty_, x0, x1 = found[0]
            box(top, (70, 16), x1 - 0.5, ty_ - TRACK / 2, x1, ty_ + TRACK / 2)
            top.add(gdstk.Label(net, (x1 - 0.25, ty_), layer=70, texttype=5))
    lib.add(top)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(OUT)
    (bx0, by0), (bx1, by1) = top.bounding_box()
    print(f"wrote {OUT}: {bx1 - bx0:.1f} x {by1 - by0:.1f} um, {len(spines)} spines")


if __name__ == "__main__":
    build()
