"""Characterisation of erdr_regulator and the fit of its behavioural model."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

MODES = ("fast", "lp")
BRANCHES = 3
# ERDR moving this far from its unloaded level marks a current limit in the load sweep
LIMIT_EXCURSION = 0.05
# VF runs in frequency units of 1 MHz, so that the least-squares columns are of one scale
FREQUENCY_SCALE = 2 * np.pi * 1e6
FIT_ITERATIONS = 20

# Charge steps for the shunt fit, shaped like the charge that a reset puts on ERDR: 75 fC in 2 ns
# (the RDR line, about 40 fF, from VDD) and 10 ns later 190 fC in 6 ns (eight sense nodes of about
# 58 fF, 0.4 V above ERDR), beside 0.5 pF (the column in reset). The same event repeats at half
# size. Each entry is (start, width, current).
STEP_LOAD = 0.5e-12
STEP_PULSES = ((0.5e-6, 2e-9, 37.5e-6), (0.51e-6, 6e-9, 31.7e-6),
               (2e-6, 2e-9, 18.75e-6), (2.01e-6, 6e-9, 15.85e-6))
STEP_EDGE = 0.2e-9
# pulses within STEP_EVENT of each other form one event, and the fit starts STEP_SETTLE after it
STEP_EVENT = 20e-9
STEP_SETTLE = 0.0
RECOVERY_BAND = 0.010
# The fit minimises the worse relative recovery-time error of the two events plus this much
# per mV of RMS difference, which picks one answer where recovery times tie.
STEP_RMS_WEIGHT = 0.1
STEP_STOP = 3.5e-6
STEP_RESOLUTION = 0.5e-9
STEP_LONGEST = 2e-9
# Search ranges of the step-response parameters (low, high, grid points per decade): the
# follower's gm/ID in 1/V, the shunt bias in A and its release time in s. The gm/ID range
# ends at 20 /V, a little above the 18.2 /V peak of the kit's g5v0d10v5 devices in the sizing
# tables. Model runs go PARALLEL_RUNS at a time, one thread each.
DYNAMICS = {"gm_id": (2.0, 20.0, 3), "i_shunt": (0.3e-6, 3e-3, 4), "t_release": (30e-12, 300e-9, 4)}
# Only low-power mode gets the weak-inversion terms. In fast mode M1 and M2 carry about 35 and
# 20 uA, within a factor of two of what a reset asks of them, and fitting the terms to the steps
# moved the fast recovery up to 18 % away from the transistors' (Design notes, model agreement).
NONLINEAR_MODES = ("lp",)
REFINEMENT_ROUNDS = 2
GOLDEN_STEPS = 8
PARALLEL_RUNS = 4


CONTROL_HEAD = """set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
"""


def step_sources(enable, mode):
    """Reference, enable, MODE and the charge steps of a step deck, around the regulator."""
    return f"""vvref vref_in 0 dc 1.4
rvref vref_in vref 10k
ven en 0 dc {enable}
vmode mode 0 dc {mode}
istep 0 erdr pwl({step_pwl()})
cstep erdr 0 {STEP_LOAD:g}
"""


def step_pwl():
    points = [(0.0, 0.0)]
    for start, width, current in STEP_PULSES:
        points += [(start, 0.0), (start + STEP_EDGE, current), (start + STEP_EDGE + width, current),
                   (start + 2 * STEP_EDGE + width, 0.0)]
    return " ".join(f"{time:.6g} {current:.6g}" for time, current in points)


class FitError(measure.MeasureError):
    """A characterisation that cannot be fitted, with the reason."""


# characterisation deck

def characterisation_deck(header, netlist, vdd):
    mode_blocks = []
    for mode in MODES:
        level = f"{vdd:g}" if mode == "fast" else "0"
        mode_blocks.append(f"""
alter vmode dc = {level}
op
let erdr_v = v(erdr)
let vref_v = v(vref)
let vdd_v = v(vdd)
let bn_v = v(bn)
let ibias_a = i(vibias)
let ivdd_a = i(vpin)
print erdr_v vref_v vdd_v bn_v ibias_a ivdd_a > op_{mode}.txt

alter iout ac = 1
ac dec 20 1 1g
let zre = real(v(erdr))
let zim = imag(v(erdr))
wrdata zout_{mode}.txt zre zim
alter iout ac = 0

alter vsupply ac = 1
ac dec 20 1 1g
let hre = real(v(erdr) / v(vdd))
let him = imag(v(erdr) / v(vdd))
wrdata psrr_{mode}.txt hre him
alter vsupply ac = 0

dc iout 0 -50u -0.5u
let erdr_v = v(erdr)
wrdata source_{mode}.txt erdr_v
dc iout 0 1.5m 10u
let erdr_v = v(erdr)
wrdata sink_{mode}.txt erdr_v
""")
    return f"""* erdr_regulator alone: operating point, output impedance, PSRR and load limits
.include {header}
.include {netlist}
.include {os.path.join(ROOT, "benches", "bias_mirror.spice")}

* supply through 100 ohm, pin current measured
vsupply supply 0 dc {{vdd}}
rsupply supply vdd 100
vpin vdd vdd_pin 0

* bias and reference as in the column benches
xbias vdd ibias_source bias_mirror
vibias ibias_source ibias 0
vvref vref_in 0 dc 1.4
rvref vref_in vref 10k
ven en 0 dc {{vdd}}
vmode mode 0 dc {{vdd}}

* test current into ERDR, AC for impedance and DC for the limits
iout 0 erdr dc 0

xreg vdd_pin 0 en mode ibias vref erdr bn erdr_regulator

* BN diode slope
ibn 0 ibias dc 0

.control
{CONTROL_HEAD}{"".join(mode_blocks)}
alter vmode dc = {vdd:g}
dc ibn -0.2u 0.2u 0.05u
let bn_v = v(bn)
let ibias_a = i(vibias)
wrdata bn_slope.txt bn_v ibias_a
alter ibn ac = 1
ac dec 10 1meg 100meg
let bnre = real(v(bn))
let bnim = imag(v(bn))
wrdata bn_ac.txt bnre bnim
.endc
.end
"""


def step_deck(header, netlist, vdd):
    blocks = []
    for mode in MODES:
        level = f"{vdd:g}" if mode == "fast" else "0"
        blocks.append(f"""
alter vmode dc = {level}
tran {STEP_RESOLUTION:g} {STEP_STOP:g} 0 {STEP_LONGEST:g}
let erdr_v = v(erdr)
linearize erdr_v
wrdata step_{mode}.txt erdr_v
""")
    return f"""* erdr_regulator alone: charge steps into ERDR
.include {header}
.include {netlist}
.include {os.path.join(ROOT, "benches", "bias_mirror.spice")}
vsupply supply 0 dc {{vdd}}
rsupply supply vdd 100
xbias vdd ibias bias_mirror
{step_sources("{vdd}", "{vdd}")}xreg vdd 0 en mode ibias vref erdr bn erdr_regulator
.control
{CONTROL_HEAD}{"".join(blocks)}
.endc
.end
"""


def run_ngspice(deck, folder, name, strict=False):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    with open(log, errors="replace") as handle:
        text = handle.read()
    # An unknown model parameter is only a warning in ngspice, so a strict run fails on it. The
    # kit's own cards give such warnings, so only runs of the model alone are strict.
    failed = [line for line in text.splitlines()
              if line.lower().startswith("error") or "simulation interrupted" in line.lower()
              or "timestep too small" in line.lower() or (strict and "unrecognized parameter" in line.lower())]
    if status != 0 or failed:
        raise FitError(f"{name}: ngspice failed ({status}): {'; '.join(failed[:3])}")
    return log


# reading the characterisation

def read_complex(path, real, imaginary):
    table = measure.read_table(path, ["frequency", real, imaginary], axis="frequency")
    return table["frequency"], table[real] + 1j * table[imaginary]


def read_characterisation(folder):
    data = {}
    for mode in MODES:
        op = measure.read_values(os.path.join(folder, f"op_{mode}.txt"),
                                 ["erdr_v", "vref_v", "vdd_v", "bn_v", "ibias_a", "ivdd_a"])
        frequency, zout = read_complex(os.path.join(folder, f"zout_{mode}.txt"), "zre", "zim")
        psrr_frequency, psrr = read_complex(os.path.join(folder, f"psrr_{mode}.txt"), "hre", "him")
        if not np.array_equal(frequency, psrr_frequency):
            raise FitError(f"zout_{mode}.txt and psrr_{mode}.txt have different frequencies")
        source = measure.read_table(os.path.join(folder, f"source_{mode}.txt"), ["i-sweep", "erdr_v"])
        sink = measure.read_table(os.path.join(folder, f"sink_{mode}.txt"), ["i-sweep", "erdr_v"])
        step = measure.read_table(os.path.join(folder, f"step_{mode}.txt"), ["time", "erdr_v"], axis="time")
        data[mode] = {"op": op, "frequency": frequency, "zout": zout, "psrr": psrr,
                      "step": (step["time"], step["erdr_v"]),
                      "source": (-source["i-sweep"], source["erdr_v"]),
                      "sink": (sink["i-sweep"], sink["erdr_v"])}
    slope = measure.read_table(os.path.join(folder, "bn_slope.txt"), ["i-sweep", "bn_v", "ibias_a"])
    data["bn"] = {"current": slope["ibias_a"] + slope["i-sweep"], "voltage": slope["bn_v"]}
    data["bn"]["frequency"], data["bn"]["impedance"] = read_complex(os.path.join(folder, "bn_ac.txt"),
                                                                     "bnre", "bnim")
    return data


# fitting

def vector_fit(s, response, poles, weight, capacitance=None, iterations=FIT_ITERATIONS):
    """Real-pole vector fit: response ~ d + s e + sum r / (s - p); e is fixed when capacitance is given."""
    s = np.asarray(s) / FREQUENCY_SCALE
    poles = np.asarray(poles, dtype=float) / FREQUENCY_SCALE
    response = np.asarray(response, dtype=complex)
    if capacitance is not None:
        response = response - s * capacitance * FREQUENCY_SCALE
    count = len(poles)

    def solve(matrix, target):
        matrix = matrix * weight[:, None]
        target = target * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        right = np.concatenate([target.real, target.imag])
        return np.linalg.lstsq(stacked, right, rcond=None)[0]

    def basis(poles):
        columns = [1.0 / (s[:, None] - poles[None, :]), np.ones((len(s), 1))]
        if capacitance is None:
            columns.append(s[:, None])
        return np.hstack(columns)

    for _ in range(iterations):
        fixed = basis(poles)
        weights = solve(np.hstack([fixed, -response[:, None] / (s[:, None] - poles[None, :])]), response)
        sigma = weights[fixed.shape[1]:]
        relocated = np.linalg.eigvals(np.diag(poles) - np.outer(np.ones(count), sigma))
        # Unstable or complex poles are folded onto the negative real axis to keep every branch first order.
        poles = np.sort(-np.abs(relocated.real))
        poles = np.where(poles > -1e-9, -1e-9, poles)

    # slowest branch first
    poles = poles[::-1]
    coefficients = solve(basis(poles), response)
    residues = coefficients[:count] * FREQUENCY_SCALE
    direct = coefficients[count]
    slope = capacitance if capacitance is not None else coefficients[count + 1] / FREQUENCY_SCALE
    poles = poles * FREQUENCY_SCALE
    return {"direct": float(direct), "capacitance": float(slope),
            "branches": [(float(-residue / pole), float(-pole / (2 * np.pi)))
                         for residue, pole in zip(residues, poles)]}


def evaluate(fit, s):
    """The fitted d + s e + sum g / (1 + s / 2 pi f)."""
    total = fit["direct"] + s * fit["capacitance"]
    for conductance, frequency in fit["branches"]:
        total = total + conductance / (1 + s / (2 * np.pi * frequency))
    return total


def starting_poles(frequency, count=BRANCHES):
    low, high = np.log10(frequency[0]) + 1, np.log10(frequency[-1]) - 1
    return -2 * np.pi * np.logspace(low, high, count)


def limit_current(current, erdr, direction):
    """Load current at which ERDR has moved LIMIT_EXCURSION from its unloaded level."""
    current = np.asarray(current, dtype=float)
    erdr = np.asarray(erdr, dtype=float)
    if len(current) < 2 or abs(current[0]) > 1e-12:
        raise FitError(f"the {direction} sweep must start at zero load")
    if direction == "source":
        moved = erdr[0] - erdr
    elif direction == "sink":
        moved = erdr - erdr[0]
    else:
        raise FitError(f"unknown direction {direction}")
    beyond = np.nonzero(moved >= LIMIT_EXCURSION)[0]
    if len(beyond) == 0:
        raise FitError(f"ERDR never moves {1e3 * LIMIT_EXCURSION:g} mV in the {direction} sweep")
    k = beyond[0]
    fraction = (LIMIT_EXCURSION - moved[k - 1]) / (moved[k] - moved[k - 1])
    return float(abs(current[k - 1] + fraction * (current[k] - current[k - 1])))


def fit_mode(mode_data, c_out, c_supply):
    s = 2j * np.pi * mode_data["frequency"]
    zout = mode_data["zout"]
    admittance = 1 / zout
    weight = 1 / np.abs(admittance)
    output = vector_fit(s, admittance, starting_poles(mode_data["frequency"]), weight, capacitance=c_out)
    supply = mode_data["psrr"] / zout
    coupling = vector_fit(s, supply, starting_poles(mode_data["frequency"]), 1 / np.abs(supply),
                          capacitance=c_supply)
    op = mode_data["op"]
    return {
        "offset": op["erdr_v"] - op["vref_v"],
        "output": output,
        "supply": coupling,
        "i_source": limit_current(*mode_data["source"], "source"),
        "i_sink": limit_current(*mode_data["sink"], "sink"),
        "i_quiescent": op["ivdd_a"],
    }


def shared_capacitance(data, key):
    """One capacitance for both modes, so that a MODE edge moves no charge in the model."""
    values = []
    for mode in MODES:
        s = 2j * np.pi * data[mode]["frequency"]
        response = 1 / data[mode]["zout"]
        if key == "supply":
            response = data[mode]["psrr"] * response
        fit = vector_fit(s, response, starting_poles(data[mode]["frequency"]), 1 / np.abs(response))
        values.append(fit["capacitance"])
    if min(values) <= 0:
        raise FitError(f"the {key} capacitance fits to {min(values):g} F")
    return float(np.mean(values))


def fit_bn(bn):
    current, voltage = np.asarray(bn["current"]), np.asarray(bn["voltage"])
    if np.any(current <= 0):
        raise FitError("the BN diode current must be positive across its sweep")
    slope, intercept = np.polyfit(voltage, np.log(current), 1)
    if slope <= 0:
        raise FitError("BN does not rise with its current")
    middle = len(current) // 2
    s = 2j * np.pi * bn["frequency"]
    capacitance = float(np.median((1 / bn["impedance"]).imag / s.imag))
    return {"voltage": float(voltage[middle]), "current": float(current[middle]),
            "gm_id": float(slope), "capacitance": capacitance}


def fit(data):
    c_out = shared_capacitance(data, "output")
    c_supply = shared_capacitance(data, "supply")
    return {"vdd_nominal": data["fast"]["op"]["vdd_v"], "c_out": c_out, "c_supply": c_supply,
            "modes": {mode: fit_mode(data[mode], c_out, c_supply) for mode in MODES},
            "bn": fit_bn(data["bn"])}


def fit_errors(data, fitted):
    """Largest deviation of the fitted output impedance and PSRR, in dB, per mode."""
    errors = {}
    for mode in MODES:
        s = 2j * np.pi * data[mode]["frequency"]
        chosen = fitted["modes"][mode]
        output = dict(chosen["output"], capacitance=fitted["c_out"])
        zout = 1 / evaluate(output, s)
        supply = dict(chosen["supply"], capacitance=fitted["c_supply"])
        psrr = evaluate(supply, s) * zout
        errors[mode] = (float(np.max(np.abs(20 * np.log10(np.abs(zout / data[mode]["zout"]))))),
                        float(np.max(np.abs(20 * np.log10(np.abs(psrr / data[mode]["psrr"]))))))
    return errors


# shunt bias, by matching the charge steps

def model_step_deck(values, mode, vdd, ibias):
    level = f"{vdd:g}" if mode == "fast" else "0"
    card = "\n".join(f"+ {name}={value:.9g}" for name, value in values.items())
    return f"""* erdr_regulator model alone: charge steps, {mode} mode
.model erdr_regulator_fitted erdr_regulator_model
{card}
vsupply supply 0 dc {vdd:g}
rsupply supply vdd 100
ibias 0 ibias dc {ibias:.6g}
{step_sources(f"{vdd:g}", level)}nmodel vdd 0 en mode ibias vref erdr bn erdr_regulator_fitted
.control
{CONTROL_HEAD}tran {STEP_RESOLUTION:g} {STEP_STOP:g} 0 {STEP_LONGEST:g}
let erdr_v = v(erdr)
linearize erdr_v
wrdata model_step.txt erdr_v
.endc
.end
"""


def step_events(time):
    """Start and stop of each charge event: pulses within STEP_EVENT of another form one event."""
    starts = sorted({start for start, _, _ in STEP_PULSES
                     if not any(0 < start - other <= STEP_EVENT for other, _, _ in STEP_PULSES)})
    if not starts or time[-1] <= starts[-1]:
        raise FitError("the step response ends before its last event")
    return [(start, starts[index + 1] if index + 1 < len(starts) else time[-1])
            for index, start in enumerate(starts)]


def step_recoveries(time, erdr):
    """Time from each event's start until ERDR stays within the recovery band of its level at the event's end."""
    times = []
    for start, stop in step_events(time):
        final = measure.interp(time, erdr, stop)
        length, settled = measure.settle_time(time, erdr, final, RECOVERY_BAND, start, stop)
        if not settled:
            raise FitError(f"ERDR has not settled before {stop:g} s in the step response")
        times.append(length)
    return times


def step_mismatch(reference, candidate):
    """RMS difference of two ERDR step responses after each event's first STEP_SETTLE, in V,
    and the larger relative difference of their recovery times."""
    time, erdr = reference
    chosen = np.zeros(len(time), dtype=bool)
    for start, stop in step_events(time):
        chosen |= (time >= start + STEP_SETTLE) & (time < stop)
    other = np.interp(time, candidate[0], candidate[1])
    rms = float(np.sqrt(np.mean((other[chosen] - erdr[chosen]) ** 2)))
    wanted = step_recoveries(time, erdr)
    if min(wanted) <= 0:
        raise FitError("an event of the transistors' step response never leaves the recovery band")
    got = step_recoveries(time, other)
    return rms, max(abs(a - b) / b for a, b in zip(got, wanted))


def golden_minimum(cost, low, high, steps):
    """Minimum of a unimodal cost on [low, high] by golden-section search."""
    ratio = (np.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    cost_c, cost_d = cost(c), cost(d)
    for _ in range(steps):
        if cost_c <= cost_d:
            b, d, cost_d = d, c, cost_c
            c = b - ratio * (b - a)
            cost_c = cost(c)
        else:
            a, c, cost_c = c, d, cost_d
            d = a + ratio * (b - a)
            cost_d = cost(d)
    return (c, cost_c) if cost_c <= cost_d else (d, cost_d)


def fit_dynamics(data, values, folder, vdd):
    """Follower slope, shunt bias and release time of each mode whose model step response lies
    closest to the transistors'."""
    fitted = dict(values)
    mismatch = {}
    for mode in NONLINEAR_MODES:
        ibias = data[mode]["op"]["ibias_a"]
        names = [f"{mode}_{name}" for name in DYNAMICS]
        recovery = {}

        def costs(points):
            points = [tuple(float(x) for x in point) for point in points]

            def one(job):
                slot, point = job
                run = os.path.join(folder, f"dynamics_{mode}_{slot}")
                os.makedirs(run, exist_ok=True)
                trial = dict(fitted, **{name: 10.0 ** x for name, x in zip(names, point)})
                run_ngspice(model_step_deck(trial, mode, vdd, ibias), run, "model_step", strict=True)
                table = measure.read_table(os.path.join(run, "model_step.txt"), ["time", "erdr_v"], axis="time")
                return step_mismatch(data[mode]["step"], (table["time"], table["erdr_v"]))

            results = []
            for first in range(0, len(points), PARALLEL_RUNS):
                batch = list(enumerate(points[first:first + PARALLEL_RUNS]))
                with ThreadPoolExecutor(max_workers=len(batch)) as pool:
                    results += list(pool.map(one, batch))
            for point, (spread, timing) in zip(points, results):
                recovery[point] = (spread, timing)
            return [timing + STEP_RMS_WEIGHT * spread / 1e-3 for spread, timing in results]

        # coarse grid over all three, then golden sections along each in turn
        axes = [np.linspace(np.log10(low), np.log10(high), int(round(np.log10(high / low) * points)) + 1)
                for low, high, points in DYNAMICS.values()]
        grid = [(a, b, c) for a in axes[0] for b in axes[1] for c in axes[2]]
        coarse = costs(grid)
        best = list(grid[int(np.argmin(coarse))])
        least = min(coarse)
        for _ in range(REFINEMENT_ROUNDS):
            for k, axis in enumerate(axes):
                spacing = axis[1] - axis[0]

                def along(x, k=k):
                    point = list(best)
                    point[k] = x
                    return costs([point])[0]

                x, value = golden_minimum(along, max(best[k] - spacing, axis[0]),
                                          min(best[k] + spacing, axis[-1]), GOLDEN_STEPS)
                if value < least:
                    best[k], least = x, value

        # The follower's gm/ID may rest on a bound of the kit's devices, and the release time on
        # its lower end, where the shunt simply follows the demand. A shunt bias at either end
        # means that the step response does not fix it.
        low, high, _ = DYNAMICS["i_shunt"]
        if not np.log10(low) + 1e-6 < best[1] < np.log10(high) - 1e-6:
            raise FitError(f"the {mode} shunt bias fits at the end of its range ({10 ** best[1]:.3g} A)")
        for name, x in zip(names, best):
            fitted[name] = float(10.0 ** x)
        mismatch[mode] = recovery[tuple(float(x) for x in best)]
    return fitted, mismatch


# model card

def parameters(fitted):
    """Model parameters by their names in the Verilog-A source."""
    values = {"vdd_nominal": fitted["vdd_nominal"], "c_out": fitted["c_out"], "c_supply": fitted["c_supply"]}
    for mode in MODES:
        chosen = fitted["modes"][mode]
        values[f"{mode}_offset"] = chosen["offset"]
        values[f"{mode}_g_direct"] = chosen["output"]["direct"]
        values[f"{mode}_gs_direct"] = chosen["supply"]["direct"]
        for k, (conductance, frequency) in enumerate(chosen["output"]["branches"], 1):
            values[f"{mode}_g{k}"] = conductance
            values[f"{mode}_f{k}"] = frequency
        for k, (conductance, frequency) in enumerate(chosen["supply"]["branches"], 1):
            values[f"{mode}_gs{k}"] = conductance
            values[f"{mode}_fs{k}"] = frequency
        values[f"{mode}_i_source"] = chosen["i_source"]
        values[f"{mode}_i_sink"] = chosen["i_sink"]
        values[f"{mode}_i_quiescent"] = chosen["i_quiescent"]
    bn = fitted["bn"]
    values.update({"bn_voltage": bn["voltage"], "bn_current": bn["current"], "bn_gm_id": bn["gm_id"],
                   "c_bn": bn["capacitance"]})
    for name, value in values.items():
        if not np.isfinite(value):
            raise FitError(f"model parameter {name} is not finite")
    return values


def model_subckt(values):
    """SPICE text that puts the fitted model in place of the erdr_regulator subcircuit."""
    lines = ["* erdr_regulator as its fitted behavioural model",
             ".subckt erdr_regulator VDD VSS EN MODE IBIAS VREF ERDR BN",
             "nmodel VDD VSS EN MODE IBIAS VREF ERDR BN erdr_regulator_fitted",
             ".ends erdr_regulator",
             ".model erdr_regulator_fitted erdr_regulator_model"]
    lines += [f"+ {name}={value:.9g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def without_subckt(netlist_text, name):
    """A netlist with one subcircuit definition removed."""
    kept, inside, found = [], False, False
    for line in netlist_text.splitlines():
        words = line.split()
        if not inside and len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            inside, found = True, True
            continue
        if inside:
            if words and words[0].lower() == ".ends":
                inside = False
            continue
        kept.append(line)
    if not found:
        raise FitError(f"the netlist has no subcircuit {name}")
    if inside:
        raise FitError(f"subcircuit {name} has no .ends")
    return "\n".join(kept) + "\n"


def characterise_and_fit(header, netlist, folder, vdd):
    run_ngspice(characterisation_deck(header, netlist, vdd), folder, "characterisation")
    run_ngspice(step_deck(header, netlist, vdd), folder, "step")
    data = read_characterisation(folder)
    fitted = fit(data)
    values, mismatch = fit_dynamics(data, parameters(fitted), folder, vdd)
    fitted["step_mismatch"] = mismatch
    return data, fitted, values
