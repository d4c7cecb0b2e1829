#!/usr/bin/env python3
"""doc/noise.rst and doc/erdr_noise.png from one run of the noise bench."""

import argparse
import math
import os
import re
import sys
import textwrap

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import post_noise  # noqa: E402

MODES = {"fast": "fast (MODE high)", "lp": "low-power (MODE low)"}
MODE_NAMES = {"fast": "fast", "lp": "low-power"}
COMMAND = "make noise"


def figure_names():
    names = []
    for mode in MODES:
        names += [f"erdr_density_{mode}_{label}_nv" for label, _ in post_noise.DENSITY_POINTS]
        names += [f"erdr_{name}_{mode}_{unit}" for name, unit in
                  [("noise", "uvrms"), ("xrc", "uvrms"), ("xrc", "pct"), ("negative", "uvrms")]]
        names += [f"sn_{name}_{mode}_{unit}" for name, unit in
                  [("erdr", "uvrms"), ("ktc", "uvrms"), ("reset_noise", "uvrms"), ("capacitance", "ff"),
                   ("resistance", "kohm"), ("reset_pole", "mhz"), ("spice", "uvrms"), ("switch_share", "pct"),
                   ("negative", "uvrms")]]
    return names


# netlist lookup, to name devices by path, model and nets

def logical_lines(path):
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.split("$")[0].split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                lines.append(line.strip())
    return lines


def read_netlist(paths):
    """Instances of every subcircuit, and of the top level under the name ''."""
    cells = {"": {}}
    current = ""
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                cells[current] = {}
            elif keyword == ".ends":
                current = ""
            elif not keyword.startswith("."):
                cells[current][keyword] = [word for word in words[1:] if "=" not in word]
    return cells


def describe(device, cells):
    """Path, model and nets of a device named the way ngspice names its noise."""
    path = device.split(".")[1:-1]
    cell = ""
    for depth, instance in enumerate(path):
        words = cells.get(cell, {}).get(instance)
        if words is None:
            break
        if words[-1].lower() in cells and depth < len(path) - 1:
            cell = words[-1].lower()
            continue
        model = words[-1].replace("sky130_fd_pr__", "")
        return ".".join(path), f"{model}, nets {' '.join(words[:-1])}"
    return ".".join(path) or device, ""


def device_rows(folder, node, cells, pick):
    """(mode, path, model and nets, uV rms, % of total power) for the devices that pick chooses."""
    rows = []
    for mode in MODES:
        name = f"devices_{node}_{mode}.txt"
        devices = post_noise.device_totals(post_noise.read_totals(os.path.join(folder, name)), name)
        total = sum(devices.values())
        for device, power in pick(devices, total):
            path, what = describe(device, cells)
            rows.append([MODE_NAMES[mode], f"``{path}``", what, number(1e6 * math.sqrt(abs(power))),
                         number(100 * power / total, 2)])
    return rows


def largest(devices, total):
    return sorted(devices.items(), key=lambda item: -item[1])[:5]


def negative(devices, total):
    chosen = sorted(devices.items(), key=lambda item: item[1])[:3]
    return [(device, power) for device, power in chosen if power < 0 and -power > 1e-3 * total]


# plot

def plot(folder, out, corner):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for mode, label in MODES.items():
        frequency, density = post_noise.read_spectrum(os.path.join(folder, f"erdr_{mode}.txt"), "erdr_psd")
        axis.loglog(frequency, density ** 0.5 * 1e9, label=f"ERDR, {label}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("nV/sqrt(Hz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"ERDR output noise, column in reset, {corner}, {COMMAND} (.noise estimate)", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "erdr_noise.png"), dpi=80)
    plt.close(figure)


# document

def table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), 100, break_on_hyphens=False) + [""]


def heading(text, underline="-"):
    return [text, underline * len(text), ""]


def number(value, digits=3):
    return f"{value:.{digits}g}"


def report(values, tables, corner, celsius, netlists):
    def pair(name):
        return [number(values[name.format(mode=mode)]) for mode in MODES]

    def both(name, unit):
        return " and ".join(f"{number(values[name.format(mode=mode)])} {unit}" for mode in MODES)

    columns = ["", "unit", "fast", "low-power"]
    widths = [40, 16, 12, 12]
    device_header = ["mode", "device", "model and nets", "uV rms", "% of total power"]
    device_widths = [10, 28, 40, 10, 12]

    lines = [f".. Generated by tools/noise_report.py ({COMMAND}); edit the script, not this file.", ""]
    lines += heading("Noise of ERDR and of the SN reset level", "=")
    lines += paragraph(
        "ERDR is the level that every sense node (SN) is reset to, so the regulator's output noise is "
        "frozen on SN at the end of each reset, together with the kT/C of SN itself. The figures below are "
        "estimates from ngspice's small-signal .noise analysis with the column held in reset (RDRX, RSTX "
        "and SEL0 high, so RDR sits at ERDR and RST at VDD). ngspice has no periodic noise analysis, so the "
        "switched circuit is replaced by its reset state, and every figure here is an estimate of that kind.")
    lines += paragraph(
        f"They come from the noise testbench at {corner}, run by ``{COMMAND}`` (``signoff sim "
        f"signoff/logdrive.toml noise --corner tt``), with {netlists}. The supply pin is the noise "
        "input, and the densities are integrated by trapezoids over the sweep points, 20 per decade.")

    lines += heading("ERDR")
    lines += paragraph(
        "The density is highest at low frequency, where flicker noise dominates, is nearly flat from "
        "about 100 kHz to a few MHz and falls above, where the loop gain runs out.")
    rows = [[f"density at {label.replace('khz', ' kHz').replace('mhz', ' MHz')}", "nV/sqrt(Hz)"]
            + pair(f"erdr_density_{{mode}}_{label}_nv") for label, _ in post_noise.DENSITY_POINTS]
    rows.append(["integrated, 1 kHz to 100 MHz", "uV rms"] + pair("erdr_noise_{mode}_uvrms"))
    lines += table(["ERDR"] + columns[1:], rows, widths)
    lines += [".. image:: erdr_noise.png", f"   :alt: ERDR noise density in both modes at {corner}", ""]
    lines += paragraph(
        "The largest contributors over the same band are listed below. The bias reference and the OTA "
        "carry most of it. Note that xbias is the testbench's PMOS mirror feeding IBIAS, so its share "
        "belongs to the bias source rather than to the IP.")
    lines += table(device_header, tables["largest"], device_widths)

    lines += heading("Poly resistor of the FVF compensation")
    lines += paragraph(
        "The 30 kOhm zero resistor xrc (res_high_po) is in the FVF compensation in low-power mode and is "
        "shorted by xrc_switch in fast mode. ngspice lists its own contribution to ERDR (the head and "
        "body resistors of the kit's model together), so we read its noise from there rather than from a "
        "second run with it shorted, which would also move the compensation zero.")
    rows = [["xrc at ERDR, 1 kHz to 100 MHz", "uV rms"] + pair("erdr_xrc_{mode}_uvrms"),
            ["share of the ERDR noise power", "%"] + pair("erdr_xrc_{mode}_pct")]
    lines += table(["xrc"] + columns[1:], rows, widths)
    lines += paragraph(
        "The resistor is not silent, so the kit's poly model does make thermal noise in ngspice. Shorted "
        "in fast mode it adds almost nothing, and in low-power mode it is a small share beside the "
        "transistors.")

    lines += heading("SN reset level")
    lines += paragraph(
        "During a reset SN0 sits at the end of an RC path from ERDR (the RDR pass device, the RDR line with "
        "the other seven pixels, and the reset transistor in triode). What is frozen on SN when the reset "
        "ends has two uncorrelated parts, which we add as a root-sum-square. Note that the ERDR part is "
        "common to the eight pixels of the column, which are reset together, while kT/C is each pixel's own.")
    lines += [
        "* ERDR's noise band-limited by the reset path. The transfer H from ERDR to SN0 comes from an AC",
        "  run with a current injected at the ERDR pin, and the ERDR density times abs(H) squared is",
        "  integrated from 1 kHz to 10 GHz.",
        "* The kT/C of SN0, computed by hand. C is the susceptance of SN0 at 1 GHz over 2 pi f, from an AC",
        "  run with a current injected at the SN0 pin. At 1 GHz the node is well above its reset pole and",
        "  looks like a capacitor.",
        "",
    ]
    rows = [["ERDR through the reset path", "uV rms"] + pair("sn_erdr_{mode}_uvrms"),
            ["kT/C of SN0", "uV rms"] + pair("sn_ktc_{mode}_uvrms"),
            ["reset level noise, root-sum-square", "uV rms"] + pair("sn_reset_noise_{mode}_uvrms"),
            ["SN0 capacitance", "fF"] + pair("sn_capacitance_{mode}_ff"),
            ["resistance seen from SN0 at 1 kHz", "kOhm"] + pair("sn_resistance_{mode}_kohm"),
            ["-3 dB point of H, ERDR to SN0", "MHz"] + pair("sn_reset_pole_{mode}_mhz"),
            ["ngspice's own SN0 noise, 1 kHz to 10 GHz", "uV rms"] + pair("sn_spice_{mode}_uvrms")]
    lines += table(["SN0"] + columns[1:], rows, widths)

    kelvin = celsius + measure.ZERO_CELSIUS
    white = " and ".join(
        f"{number(1e9 * math.sqrt(4 * measure.BOLTZMANN * kelvin * 1e3 * values[f'sn_resistance_{mode}_kohm']))}"
        " nV/sqrt(Hz)" for mode in MODES)
    lines += paragraph(
        "kT/C holds for any resistive switch. The resistance R behind SN0 (mostly the reset transistor and "
        f"the pass device) makes a white density of 4kTR, {white} (fast, low-power), and the node's RC "
        "noise bandwidth of 1/(4RC) turns it into kT/C whatever R is. The regulator's own output "
        "resistance is counted in both parts, which makes the sum slightly pessimistic.")

    lines += heading("Limits of the estimate")
    share = max(values[f"sn_switch_share_{mode}_pct"] for mode in MODES)
    lines += paragraph(
        "The kit gives a fully-on nfet_g5v0d10v5 negative or low thermal noise, and this bench meets both. "
        f"At SN0 ngspice credits the reset transistor and the whole RDR driver with at most {share:.0f} % "
        "of kT/C, although they are most of the resistance behind SN0 and should give nearly all of it. "
        "The SN0 total that ngspice reports is therefore too low, and the reset level above takes kT/C "
        "by hand instead of from .noise.")
    lines += paragraph(
        "Devices whose noise comes out negative are listed below (at most three for each node and mode, "
        "from 0.1 % of the total power). Each is an NMOS whose gate is driven to VDD, which is the "
        "fully-on case. They lower the totals, and their true noise is left out of the estimate.")
    if tables["negative_erdr"]:
        lines += table(["ERDR, mode"] + device_header[1:], tables["negative_erdr"], device_widths)
    if tables["negative_sn"]:
        lines += table(["SN0, mode"] + device_header[1:], tables["negative_sn"], device_widths)
    bound = " and ".join(
        f"{number(math.sqrt(values[f'erdr_noise_{mode}_uvrms'] ** 2 + 2 * values[f'erdr_negative_{mode}_uvrms'] ** 2))}"
        " uV rms" for mode in MODES)
    lines += paragraph(
        f"Summed, the negative contributions at ERDR come to {both('erdr_negative_{mode}_uvrms', 'uV rms')} "
        f"(fast, low-power). If each had the same size with the right sign, ERDR would read {bound} "
        f"instead of {both('erdr_noise_{mode}_uvrms', 'uV rms')}.")
    lines += paragraph(
        "Noise below 1 kHz is not counted. It is mostly flicker noise, which moves every reset level of a "
        "frame together and is slow compared with the 20 us frame. The reset level is taken as one sample "
        "with no correlated double sampling. The bench holds the reset on, so it says nothing about charge "
        "injection or about noise that the edges of RDR and RST add.")
    return "\n".join(lines)


def read_heading(path):
    """Corner name and temperature from the first line of run.sp ('* run at tt, 3.3 V, 27 C')."""
    with open(path) as handle:
        heading = handle.readline()
    match = re.fullmatch(r"\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C", heading.strip())
    if not match:
        raise measure.MeasureError(f"run.sp: cannot read the corner from {heading.strip()!r}")
    return match.group(1), f"{match.group(1)} ({match.group(2)} V, {match.group(3)} C)", float(match.group(3))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/logdrive.sim.noise/spec/noise/tt",
                        help="run folder of the noise bench")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()

    try:
        values = measure.read_values(os.path.join(args.run, "post.log"), figure_names())
        name, corner, celsius = read_heading(os.path.join(args.run, "run.sp"))
        cells_path = os.path.join(args.run, "cells.spice")
        with open(cells_path) as handle:
            extracted = re.findall(r"^\* (\w+), extracted by Magic", handle.read(), re.M)
        cells = read_netlist([os.path.join(args.run, "run.sp"), cells_path])
        tables = {"largest": device_rows(args.run, "erdr", cells, largest),
                  "negative_erdr": device_rows(args.run, "erdr", cells, negative),
                  "negative_sn": device_rows(args.run, "sn", cells, negative)}
        plot(args.run, args.out, name)
    except (OSError, measure.MeasureError) as error:
        sys.exit(f"noise_report: {error}")

    netlists = (f"the {' and '.join(extracted)} blocks on their extracted netlists" if extracted
                else "every block on its schematic")
    with open(os.path.join(args.out, "noise.rst"), "w") as handle:
        handle.write(report(values, tables, corner, celsius, netlists))


if __name__ == "__main__":
    main()
