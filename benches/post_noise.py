#!/usr/bin/env python3
"""ERDR and SN reset-level noise, estimated from .noise with the column held in reset."""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

MODES = ("fast", "lp")
ERDR_BAND = (1e3, 1e8)
SN_BAND = (1e3, 1e10)
DENSITY_POINTS = (("1khz", 1e3), ("100khz", 1e5), ("1mhz", 1e6))
CAPACITANCE_AT = 1e9

# Our trapezoids and ngspice's own totals must agree this closely, which catches a file
# written in V/sqrt(Hz) instead of V^2/Hz.
TOTAL_TOLERANCE = 0.05

# Sweep ends written as %e can miss an exact decade by a rounding step.
SLACK = 1e-6

# devices whose noise at SN0 ngspice gives for the reset path
RESET_PATH = (".xdut.xcol.xrow0.xreset.", ".xdut.xrdr.")
POLY_RESISTOR = re.compile(r"onoise_total_r\.xdut\.xreg\.(.+)\.r(head|body)")


# spectra and integrals

def read_spectrum(path, column):
    data = measure.read_table(path, ["frequency", column], axis="frequency")
    label = os.path.basename(path)
    frequency, density = data["frequency"], data[column]
    if frequency[0] <= 0:
        raise measure.MeasureError(f"{label}: frequency must be positive")
    if np.any(density <= 0):
        at = frequency[int(np.argmax(density <= 0))]
        raise measure.MeasureError(f"{label}: noise density is not positive at {at:g} Hz "
                                   "(devices with negative noise outweigh the rest)")
    return frequency, density


def _covers(frequency, start, stop, what):
    if frequency[0] > start * (1 + SLACK) or frequency[-1] < stop * (1 - SLACK):
        raise measure.MeasureError(f"{what}: sweep {frequency[0]:g} to {frequency[-1]:g} Hz "
                                   f"does not cover {start:g} to {stop:g} Hz")
    return max(start, frequency[0]), min(stop, frequency[-1])


def integrate(frequency, density, start, stop, what="spectrum"):
    """Mean square of a density in V^2/Hz from start to stop, by trapezoids over the sweep points."""
    start, stop = _covers(frequency, start, stop, what)
    x, y = measure.window(frequency, density, start, stop)
    return float(np.trapezoid(y, x))


def density_at(frequency, density, at, what="spectrum"):
    """Density in V/sqrt(Hz) at one frequency, interpolated in log-log."""
    _covers(frequency, at, at, what)
    logf = np.log10(frequency)
    return math.sqrt(10 ** measure.interp(logf, np.log10(density), math.log10(at), SLACK))


def rms(mean_square, what):
    if not mean_square > 0:
        raise measure.MeasureError(f"{what}: mean square {mean_square:g} V^2 is not positive")
    return math.sqrt(mean_square)


# per-device totals

def read_totals(path):
    """The `name = value` lines that ngspice's `print all` writes for an integrated-noise plot."""
    label = os.path.basename(path)
    values = {}
    try:
        handle = open(path, encoding="ascii", errors="replace")
    except OSError:
        raise measure.MeasureError(f"{label} is missing") from None
    with handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = re.fullmatch(r"(\S+) = (\S+)", line.strip())
            if not match:
                raise measure.MeasureError(f"{label} line {number}: not a 'name = value' line")
            name = match.group(1).lower()
            try:
                value = float(match.group(2))
            except ValueError:
                raise measure.MeasureError(f"{label} line {number}: cannot read {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise measure.MeasureError(f"{label} line {number}: {name} is {match.group(2)}")
            if name in values:
                raise measure.MeasureError(f"{label}: {name} is given twice")
            values[name] = value
    if "onoise_total" not in values:
        raise measure.MeasureError(f"{label}: no onoise_total")
    return values


def device_totals(values, label="totals"):
    """Output noise power of each device, without its separate generators.

    A generator's name is its device's name plus '.id', '_thermal' and the like.
    """
    names = {name for name in values if name.startswith("onoise_total") and name != "onoise_total"}
    devices = {}
    for name in names:
        generator = False
        for separator in "._":
            parent, _, suffix = name.rpartition(separator)
            if parent in names and re.fullmatch(r"[a-z0-9]+", suffix):
                generator = True
        if not generator:
            devices[name[len("onoise_total"):].lstrip("._")] = values[name]
    if not devices:
        raise measure.MeasureError(f"{label}: no device contributions")

    total = values["onoise_total"]
    scale = sum(abs(value) for value in devices.values())
    if abs(sum(devices.values()) - total) > 1e-3 * scale:
        raise measure.MeasureError(f"{label}: device contributions add up to {sum(devices.values()):g}, "
                                   f"not to onoise_total {total:g}")
    return devices


def negative_power(devices):
    return -sum(value for value in devices.values() if value < 0)


def poly_resistor_power(values, label="totals"):
    """Output noise power of the regulator's one poly resistor (head and body)."""
    parts = {}
    for name, value in values.items():
        match = POLY_RESISTOR.fullmatch(name)
        if match:
            parts.setdefault(match.group(1), []).append(value)
    if len(parts) != 1:
        raise measure.MeasureError(f"{label}: {len(parts)} poly resistors in the regulator, expected one")
    power = sum(next(iter(parts.values())))
    if not power > 0:
        raise measure.MeasureError(f"{label}: the poly resistor gives no noise ({power:g} V^2)")
    return power


def reset_path_power(devices):
    chosen = [value for name, value in devices.items() if any(part in f".{name}." for part in RESET_PATH)]
    if not chosen:
        raise measure.MeasureError("no reset-path devices among the SN0 contributions")
    return sum(chosen)


def check_total(mean_square, values, what):
    total = values["onoise_total"]
    if not abs(mean_square - total) <= TOTAL_TOLERANCE * abs(total):
        raise measure.MeasureError(f"{what}: integral {mean_square:g} V^2 against ngspice's {total:g} V^2")


# reset path

def read_complex(path, name):
    data = measure.read_table(path, ["frequency", f"{name}_re", f"{name}_im"], axis="frequency")
    return data["frequency"], data[f"{name}_re"] + 1j * data[f"{name}_im"]


def pole(frequency, transfer, what="transfer"):
    """First fall of |H| through 1/sqrt(2), in log-log interpolation."""
    magnitude = np.abs(transfer)
    if magnitude[0] < 1 / math.sqrt(2):
        raise measure.MeasureError(f"{what}: |H| starts below 1/sqrt(2)")
    falls = measure.crossings(np.log10(frequency), np.log10(magnitude), math.log10(1 / math.sqrt(2)), "fall")
    if len(falls) == 0:
        raise measure.MeasureError(f"{what}: |H| never falls to 1/sqrt(2)")
    return 10 ** float(falls[0])


def capacitance(frequency, admittance, at=CAPACITANCE_AT, what="admittance"):
    _covers(frequency, at, at, what)
    susceptance = measure.interp(np.log10(frequency), admittance.imag / (2 * math.pi * frequency),
                                 math.log10(at), SLACK)
    if not susceptance > 0:
        raise measure.MeasureError(f"{what}: SN0 is not capacitive at {at:g} Hz")
    return susceptance


# figures

def mode_figures(folder, mode, celsius):
    def path(name):
        return os.path.join(folder, name)

    figures = []
    frequency, erdr = read_spectrum(path(f"erdr_{mode}.txt"), "erdr_psd")
    for label, at in DENSITY_POINTS:
        figures.append((f"erdr_density_{mode}_{label}_nv", 1e9 * density_at(frequency, erdr, at, f"erdr_{mode}")))

    erdr_values = read_totals(path(f"devices_erdr_{mode}.txt"))
    erdr_square = integrate(frequency, erdr, *ERDR_BAND, f"erdr_{mode}")
    check_total(erdr_square, erdr_values, f"erdr_{mode}")
    erdr_devices = device_totals(erdr_values, f"devices_erdr_{mode}.txt")
    resistor = poly_resistor_power(erdr_values, f"devices_erdr_{mode}.txt")
    figures += [(f"erdr_noise_{mode}_uvrms", 1e6 * rms(erdr_square, f"erdr_{mode}")),
                (f"erdr_xrc_{mode}_uvrms", 1e6 * math.sqrt(resistor)),
                (f"erdr_xrc_{mode}_pct", 100 * resistor / erdr_square),
                (f"erdr_negative_{mode}_uvrms", 1e6 * math.sqrt(negative_power(erdr_devices)))]

    # ERDR through the reset path
    path_frequency, transfer = read_complex(path(f"path_{mode}.txt"), "transfer")
    start, stop = _covers(path_frequency, *SN_BAND, f"path_{mode}")
    inside = (frequency >= start * (1 - SLACK)) & (frequency <= stop * (1 + SLACK))
    gain = np.interp(np.log10(frequency[inside]), np.log10(path_frequency), np.abs(transfer) ** 2)
    through = integrate(frequency[inside], erdr[inside] * gain, *SN_BAND, f"erdr_{mode}")

    # kT/C of SN0
    node_frequency, admittance = read_complex(path(f"node_{mode}.txt"), "admittance")
    sn_capacitance = capacitance(node_frequency, admittance, what=f"node_{mode}")
    ktc = measure.BOLTZMANN * (celsius + measure.ZERO_CELSIUS) / sn_capacitance

    # ngspice's own view of SN0
    sn_frequency, sn = read_spectrum(path(f"sn_{mode}.txt"), "sn_psd")
    sn_values = read_totals(path(f"devices_sn_{mode}.txt"))
    sn_square = integrate(sn_frequency, sn, *SN_BAND, f"sn_{mode}")
    check_total(sn_square, sn_values, f"sn_{mode}")
    sn_devices = device_totals(sn_values, f"devices_sn_{mode}.txt")

    resistance = 1 / admittance.real[0]
    if not resistance > 0:
        raise measure.MeasureError(f"node_{mode}: SN0 has no resistive path at {node_frequency[0]:g} Hz")

    figures += [(f"sn_erdr_{mode}_uvrms", 1e6 * rms(through, f"sn_erdr_{mode}")),
                (f"sn_ktc_{mode}_uvrms", 1e6 * math.sqrt(ktc)),
                (f"sn_reset_noise_{mode}_uvrms", 1e6 * math.sqrt(through + ktc)),
                (f"sn_capacitance_{mode}_ff", 1e15 * sn_capacitance),
                (f"sn_resistance_{mode}_kohm", 1e-3 * resistance),
                (f"sn_reset_pole_{mode}_mhz", 1e-6 * pole(path_frequency, transfer, f"path_{mode}")),
                (f"sn_spice_{mode}_uvrms", 1e6 * rms(sn_square, f"sn_{mode}")),
                (f"sn_switch_share_{mode}_pct", 100 * reset_path_power(sn_devices) / ktc),
                (f"sn_negative_{mode}_uvrms", 1e6 * math.sqrt(negative_power(sn_devices)))]
    return figures


def figures(folder):
    celsius = measure.temperature()
    return [figure for mode in MODES for figure in mode_figures(folder, mode, celsius)]


def main(argv=None):
    return measure.run("post_noise", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
