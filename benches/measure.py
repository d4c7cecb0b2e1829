"""Measurement functions shared by the bench post-scripts."""

import math
import os
import re
import sys
import warnings

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


class MeasureError(Exception):
    """A figure that cannot be measured, with the reason."""


# run folder and output

def run_folder(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    folder = args[0] if args else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give the folder as the first argument")
    if not os.path.isdir(folder):
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def note(text):
    print(text, file=sys.stderr)


def format_figures(figures):
    lines = []
    for name, value in figures:
        value = float(value)
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
        lines.append(f"{name} = {value:.6g}")
    return lines


def report(figures):
    lines = format_figures(figures)
    for line in lines:
        print(line)


def run(script, figures, argv=None):
    """Print a post-script's figures; on any MeasureError print nothing and return 1."""
    try:
        report(figures(run_folder(argv)))
    except MeasureError as error:
        note(f"{script}: {error}")
        return 1
    return 0


def temperature(variable="SIGNOFF_TEMP"):
    text = os.environ.get(variable)
    if text is None or not text.strip():
        raise MeasureError(f"{variable} is not set")
    try:
        celsius = float(text)
    except ValueError:
        raise MeasureError(f"{variable} is not a number: {text!r}") from None
    if not math.isfinite(celsius) or celsius <= -ZERO_CELSIUS:
        raise MeasureError(f"{variable} is not a usable temperature: {text!r}")
    return celsius


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + ZERO_CELSIUS) / CHARGE


# files

def _open(path):
    label = os.path.basename(path)
    try:
        return open(path, encoding="ascii", errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{label} is missing") from None
    except OSError as error:
        raise MeasureError(f"{label} cannot be read: {error.strerror}") from None


def _lines(path):
    with _open(path) as handle:
        numbered = [(number, line.strip()) for number, line in enumerate(handle, 1)]
    return os.path.basename(path), [(number, line) for number, line in numbered if line]


def _number(text, label, number):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{label} line {number}: cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{label} line {number}: {text} is not a finite number")
    return value


def _scan_rows(label, lines, width):
    rows = []
    for number, line in lines:
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{label} line {number}: {len(fields)} fields under a header of {width}")
        rows.append([_number(field, label, number) for field in fields])
    return np.array(rows).reshape(len(rows), width)


def _header(path, label):
    with _open(path) as handle:
        for number, line in enumerate(handle, 1):
            if line.strip():
                return number, line.lower().split()
    raise MeasureError(f"{label} is empty")


def read_table(path, columns, axis=None):
    """Named columns of a wrdata table, optionally checking that one is strictly increasing."""
    label = os.path.basename(path)
    header_number, names = _header(path, label)
    for name in columns:
        if name not in names:
            raise MeasureError(f"{label}: missing column {name}")
        if names.count(name) > 1:
            raise MeasureError(f"{label}: column {name} appears twice")

    # numpy reads long transients quickly, and the line-by-line scan then names a bad line
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, skiprows=header_number, comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        data = _scan_rows(label, _lines(path)[1][1:], len(names))
    if data.shape[0] < 2:
        raise MeasureError(f"{label}: fewer than two rows of data")

    table = {name: data[:, names.index(name)] for name in columns}
    if axis is not None:
        require_increasing(table[axis], f"{label}: {axis}")
    return table


def read_values(path, names):
    """Values from a file of `name = value` lines."""
    label, lines = _lines(path)
    values = {}
    for number, line in lines:
        match = re.fullmatch(r"(\S+)\s*=\s*(\S+)", line)
        if not match:
            raise MeasureError(f"{label} line {number}: not a 'name = value' line")
        name = match.group(1).lower()
        if name in values:
            raise MeasureError(f"{label}: {name} is given twice")
        values[name] = _number(match.group(2), label, number)
    for name in names:
        if name not in values:
            raise MeasureError(f"{label}: missing value {name}")
    return {name: values[name] for name in names}


# axes and interpolation

def require_increasing(x, what):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) < 2:
        raise MeasureError(f"{what} has fewer than two points")
    if not np.all(np.isfinite(x)):
        raise MeasureError(f"{what} is not finite")
    steps = np.diff(x)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{what} is not increasing at point {index} ({x[index]:g})")


def interp(x, y, at, slack=0.0):
    """Linear interpolation, failing outside the data by more than slack."""
    x = np.asarray(x, dtype=float)
    if not x[0] - slack <= at <= x[-1] + slack:
        raise MeasureError(f"{at:g} lies outside the data ({x[0]:g} to {x[-1]:g})")
    return float(np.interp(min(max(at, x[0]), x[-1]), x, y))


def window(x, y, start, stop):
    """Samples from start to stop, with interpolated points at both ends."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if stop < start:
        raise MeasureError(f"window ends ({stop:g}) before it starts ({start:g})")
    if start < x[0] or stop > x[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} lies outside the data ({x[0]:g} to {x[-1]:g})")
    inside = (x > start) & (x < stop)
    xw = np.concatenate(([start], x[inside], [stop]))
    yw = np.concatenate(([interp(x, y, start)], y[inside], [interp(x, y, stop)]))
    return xw, yw


# crossings

def crossings(x, y, level=0.0, direction="either"):
    """Positions where y passes through level (a number or one value per sample).

    A sample equal to the level counts as above it, so rising and falling
    crossings always alternate.
    """
    if direction not in ("rise", "fall", "either"):
        raise ValueError(direction)
    x = np.asarray(x, dtype=float)
    offset = np.asarray(y, dtype=float) - np.asarray(level, dtype=float)
    above = offset >= 0
    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    chosen = {"rise": rise, "fall": fall, "either": rise | fall}[direction]
    index = np.nonzero(chosen)[0]
    fraction = offset[index] / (offset[index] - offset[index + 1])
    return x[index] + fraction * (x[index + 1] - x[index])


def first_crossing(x, y, level, direction, after, before, what):
    """The first crossing at or after `after` and before `before`."""
    found = crossings(x, y, level, direction)
    found = found[(found >= after) & (found < before)]
    if len(found) == 0:
        raise MeasureError(f"no {what} between {after:g} and {before:g}")
    return float(found[0])


def last_crossing(x, y, level, direction, after, before, what):
    """The last crossing after `after` and at or before `before`."""
    found = crossings(x, y, level, direction)
    found = found[(found > after) & (found <= before)]
    if len(found) == 0:
        raise MeasureError(f"no {what} between {after:g} and {before:g}")
    return float(found[-1])


def pulses(x, y, level, what):
    """(rise, fall) pairs of a signal that starts and ends below level."""
    y = np.asarray(y, dtype=float)
    if y[0] >= level:
        raise MeasureError(f"{what} is already high at the start of the trace")
    if y[-1] >= level:
        raise MeasureError(f"{what} is still high at the end of the trace")
    rises = crossings(x, y, level, "rise")
    falls = crossings(x, y, level, "fall")
    if len(rises) == 0:
        raise MeasureError(f"{what} never rises")
    return list(zip(rises.tolist(), falls.tolist()))


# settling and averages

def settle_time(x, y, final, band, start, stop):
    """Time from start until y last lies outside final +/- band, and whether it settled.

    If y is still outside at stop the whole window length is returned as unsettled.
    """
    xw, yw = window(x, y, start, stop)
    outside = np.abs(yw - final) > band
    if not outside.any():
        return 0.0, True
    last = int(np.nonzero(outside)[0][-1])
    if last == len(xw) - 1:
        return stop - start, False
    edge = final + band if yw[last] > final else final - band
    fraction = (yw[last] - edge) / (yw[last] - yw[last + 1])
    return float(xw[last] + fraction * (xw[last + 1] - xw[last]) - start), True


def mean(x, y, start, stop):
    """Time-weighted mean by trapezoids."""
    if not stop > start:
        raise MeasureError(f"empty averaging window ({start:g} to {stop:g})")
    xw, yw = window(x, y, start, stop)
    return float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(xw)) / (stop - start))


def minimum(x, y, start, stop):
    return float(np.min(window(x, y, start, stop)[1]))


def farthest(values, references):
    """The value farthest from its reference (the first of equals)."""
    values = np.asarray(values, dtype=float).ravel()
    distance = np.abs(values - np.broadcast_to(np.asarray(references, dtype=float).ravel(), values.shape))
    if len(values) == 0:
        raise MeasureError("no values to choose from")
    return float(values[int(np.argmax(distance))])


def line_fit(x, y):
    """Least-squares slope and intercept."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 2 or np.ptp(x) == 0:
        raise MeasureError("a line needs at least two distinct points")
    xm = x - x.mean()
    slope = float(np.sum(xm * (y - y.mean())) / np.sum(xm * xm))
    return slope, float(y.mean() - slope * x.mean())


# loop gain

def phase_margin(frequency, magnitude, phase):
    """Phase margin in degrees and crossover frequency of a loop gain.

    The crossover is the first fall of |T| through 1 in log-log interpolation,
    and the phase is interpolated in log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    phase = np.asarray(phase, dtype=float)
    require_increasing(frequency, "frequency")
    if frequency[0] <= 0 or np.any(magnitude <= 0):
        raise MeasureError("frequency and |T| must be positive for a log-log crossover")
    if magnitude[0] < 1:
        raise MeasureError(f"|T| is already below 1 at the lowest frequency ({magnitude[0]:g})")
    if abs(phase[0]) > 45:
        raise MeasureError(f"phase at the lowest frequency is {phase[0]:g} deg, not near 0 (sign of the injection?)")

    logf = np.log10(frequency)
    falls = crossings(logf, np.log10(magnitude), 0.0, "fall")
    if len(falls) == 0:
        raise MeasureError("|T| never falls through 1")
    crossover = float(falls[0])
    return 180.0 + interp(logf, phase, crossover), 10.0 ** crossover
