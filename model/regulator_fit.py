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
# The regulator's pins, in the order of its subcircuit and of the Verilog-A module
PORTS = ("VDD", "VSS", "EN", "MODE", "LIN", "LOG", "IBIAS", "VREF", "RDRX", "ERDR", "BN")
BRANCHES = 3
# ERDR moving this far from its unloaded level marks a current limit in the load sweep
LIMIT_EXCURSION = 0.05
# VF runs in frequency units of 1 MHz, so that the least-squares columns are of one scale
FREQUENCY_SCALE = 2 * np.pi * 1e6
FIT_ITERATIONS = 20

# Charge steps for the fit of M1's slope, shaped like the charge that a reset puts on ERDR: 75 fC
# in 2 ns (the RDR line, about 40 fF, from VDD) and 10 ns later 190 fC in 6 ns (eight sense nodes
# of about 58 fF, 0.4 V above ERDR), beside 0.5 pF (the column in reset). The same event repeats
# at half size. Each entry is (start, width, current).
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
# Source steps on the regulator alone: RDRX high for a 2 us reset, with and without a pixel's
# 10 uA drawn from 10 ns after RDRX rises until 10 ns before it falls, beside 0.5 pF
SOURCE_RISE = 0.5e-6
SOURCE_WIDTH = 2.02e-6
SOURCE_EDGE = 1e-9
SOURCE_LOAD = 10e-6
SOURCE_LOAD_DELAY = 10e-9
SOURCE_STOP = 4.5e-6
SOURCE_CASES = {"dark": 0, "bright": 1}
# The timed source's fit: the gate line's kicks from the supply current (below); then the pass
# return, the charge that the source dumps as it switches on and VB's step at the RDRX edges, from
# ERDR in SOURCE_KICK after RDRX rises and SOURCE_SETTLE after it falls, by a grid over
# SOURCE_RETURN (F), SOURCE_DUMP (C) and SOURCE_RETURN_VB (F) and golden sections on each in turn
# around the best point; then the ramp's hold from SOURCE_HOLDS, its power from SOURCE_POWERS and
# its time scale by a grid and golden sections over SOURCE_SCALES (s), from ERDR after RDRX falls,
# weighted as the charge steps are
SOURCE_KICK = 100e-9
# The timed source's current as the regulator's supply pin draws it in the dark steps of both modes:
# its excess over the level before RDRX rises, from SUPPLY_GUARD after each RDRX edge, where the
# inverters' switching currents have passed, fitted by least squares for each power of
# SOURCE_POWERS, with a high-pass filter run in blocks of SUPPLY_BLOCK points. It gives the kicks of
# the sources' common gate line, and a ramp-off that the fit on ERDR below then replaces.
SUPPLY_GUARD = 5e-9
SUPPLY_BLOCK = 64
# start of the supply fit: timed_kick, rdrx_kick, timed_kick_time (s), timed_off (s), timed_hold (s)
SUPPLY_START = (0.1, 0.1, 100e-9, 0.5e-6, 10e-9)
SOURCE_SETTLE = 20e-9
SOURCE_RETURN = (0.0, 30e-15)
SOURCE_DUMP = (0.0, 150e-15)
SOURCE_RETURN_VB = (-5e-15, 10e-15)
SOURCE_POWERS = (1.0, 1.5, 2.0, 3.0)
SOURCE_HOLDS = (0.0, 50e-9, 100e-9, 200e-9)
SOURCE_SCALES = (20e-9, 5e-6)
SOURCE_POINTS = 6
# Only steps whose ERDR takes this long to recover enter a fit by their recovery time. Fast-mode
# ERDR undershoots to about the band's edge, so whether it touches the band moves its recovery by
# tens of percent, and such an edge would decide the fit.
RECOVERY_COUNTS = 100e-9
# Both modes are modelled as the flipped voltage follower itself, fitted to the transfer impedances
# from ERDR to its internal nodes, low-power mode first. Fast mode takes low-power mode's
# capacitances but for the compensation capacitor, whose fast-mode half is switched in.
FOLLOWER_MODES = ("lp", "fast")
SHARED_CAPACITANCES = ("c_erdr", "c_erdr_x", "c_vb_erdr", "c_x", "c_vb", "c_vb_x")
# The follower's nodes in the regulator's netlist, labelled in its layout
FOLLOWER_NODES = ("x", "vb", "cx")
# Fine sink sweep for M2's law, fitted up to this share of the sink limit
SHUNT_SWEEP = (100e-6, 0.5e-6)
SHUNT_SHARE = 0.5
# Starting values of the follower fit, from the schematic's sizes: Ib 1.5 uA (low-power) and
# 15 uA (fast) at gm/ID 17 /V, the OTA pair at 0.25 and 2.5 uA each, Cvb 1.5 pF, Rc 30 kohm (0.6 kohm
# across it in fast mode) and Cc 1.25 pF (2.5 pF in fast mode). Only the ratios of the VB node's
# elements reach ERDR, so their scale is held near Cvb by a pull of FOLLOWER_PRIOR per e-fold.
FOLLOWER_START = {
    "lp": {"g_erdr": 1e-6, "gm1": 25e-6, "g_ds1": 0.1e-6, "c_erdr": 0.4e-12, "c_erdr_x": 0.1e-12,
           "c_x": 0.1e-12, "g_x": 0.1e-6, "r_c": 30e3, "c_c": 1.25e-12, "g_ota": 5e-6, "g_vb": 10e-9,
           "c_vb": 1.5e-12, "c_vb_erdr": 0.2e-12, "c_vb_x": 50e-15},
    "fast": {"g_erdr": 10e-6, "gm1": 250e-6, "g_ds1": 1e-6, "c_erdr": 0.4e-12, "c_erdr_x": 0.1e-12,
             "c_x": 0.1e-12, "g_x": 1e-6, "r_c": 0.6e3, "c_c": 2.5e-12, "g_ota": 50e-6, "g_vb": 100e-9,
             "c_vb": 1.5e-12, "c_vb_erdr": 0.2e-12, "c_vb_x": 50e-15},
}
FOLLOWER_PRIOR = 0.03
# weights of the log error of each node's transfer impedance
FOLLOWER_WEIGHTS = (1.0, 0.5, 0.5, 0.3)
LEAST_SQUARES_STEPS = 300
# M1's weak-inversion slope is the one parameter found from the charge steps: a grid over its
# range (V), then golden sections around the best point. Model runs go PARALLEL_RUNS at a time,
# one thread each.
SLOPE_RANGE = (0.02, 0.1)
SLOPE_POINTS = 8
GOLDEN_STEPS = 8
PARALLEL_RUNS = 2


CONTROL_HEAD = """set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
"""


def instance(name, target, nodes=None):
    """An instance line of the regulator or its model; each pin goes to the node of its lower-case
    name unless nodes names another."""
    nodes = nodes or {}
    unknown = set(nodes) - set(PORTS)
    if unknown:
        raise FitError(f"the regulator has no pin {', '.join(sorted(unknown))}")
    return f"{name} {' '.join(nodes.get(port, port.lower()) for port in PORTS)} {target}"


def control_pins(enable, mode, rdrx="dc 0"):
    """Reference and control pins of the regulator alone, as in the column benches. RDRX is held
    low unless given, so that no reset is on."""
    return f"""vvref vref_in 0 dc 1.4
rvref vref_in vref 10k
ven en 0 dc {enable}
vmode mode 0 dc {mode}
vlin lin 0 dc 0
vlog log 0 dc 0
vrdrx rdrx 0 {rdrx}
"""


def source_sources(vdd):
    """Control pins of a source step deck, RDRX pulsed as a reset, with the pixel's current while
    RST would be high, switched on by the voltage on loadon."""
    rise, fall = SOURCE_RISE, SOURCE_RISE + SOURCE_WIDTH
    rdrx = f"pwl(0 0 {rise:.6g} 0 {rise + SOURCE_EDGE:.6g} {vdd} {fall:.6g} {vdd} {fall + SOURCE_EDGE:.6g} 0)"
    start, stop = rise + SOURCE_LOAD_DELAY, fall - SOURCE_LOAD_DELAY
    shape = f"pwl(0 0 {start:.6g} 0 {start + SOURCE_EDGE:.6g} 1 {stop:.6g} 1 {stop + SOURCE_EDGE:.6g} 0)"
    return f"""{control_pins(vdd, vdd, rdrx)}vloadshape loadshape 0 {shape}
vloadon loadon 0 dc 0
bload erdr 0 i = {SOURCE_LOAD:g} * v(loadshape) * v(loadon)
cload erdr 0 {STEP_LOAD:g}
"""


def step_sources(enable, mode):
    """Reference, enable, MODE and the charge steps of a step deck, around the regulator."""
    return f"""{control_pins(enable, mode)}istep 0 erdr pwl({step_pwl()})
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

def follower_probes(mode):
    """Extra lines of a mode's characterisation for the follower fit: X at the operating point, the
    transfer impedances from ERDR to the follower's nodes, and X in the source and sink sweeps."""
    if mode not in FOLLOWER_MODES:
        return {"op": "", "ac": "", "source": "", "sink": ""}
    parts = []
    for node in FOLLOWER_NODES:
        parts.append(f"let {node}_re = real(v(xreg.{node}))\nlet {node}_im = imag(v(xreg.{node}))")
    columns = " ".join(f"{node}_re {node}_im" for node in FOLLOWER_NODES)
    stop, step = SHUNT_SWEEP
    return {
        "op": f"let x_v = v(xreg.x)\nlet vb_v = v(xreg.vb)\nprint x_v vb_v > follower_op_{mode}.txt\n",
        "ac": "\n".join(parts) + f"\nwrdata follower_{mode}.txt {columns}\n",
        "source": f"let x_v = v(xreg.x)\nwrdata follower_source_{mode}.txt erdr_v x_v\n",
        "sink": (f"dc iout 0 {stop:g} {step:g}\nlet erdr_v = v(erdr)\nlet x_v = v(xreg.x)\n"
                 f"wrdata follower_sink_{mode}.txt erdr_v x_v\n"),
    }


def reset_ac(mode, vdd):
    """Output impedance and PSRR again with RDRX high, where the timed source's path from VDD
    joins ERDR."""
    return f"""alter vrdrx dc = {vdd:g}
alter iout ac = 1
ac dec 20 1 1g
let zre = real(v(erdr))
let zim = imag(v(erdr))
wrdata zout_{mode}_reset.txt zre zim
alter iout ac = 0
alter vsupply ac = 1
ac dec 20 1 1g
let hre = real(v(erdr) / v(vdd))
let him = imag(v(erdr) / v(vdd))
wrdata psrr_{mode}_reset.txt hre him
alter vsupply ac = 0
alter vrdrx dc = 0
"""


def characterisation_deck(header, netlist, vdd):
    mode_blocks = []
    for mode in MODES:
        level = f"{vdd:g}" if mode == "fast" else "0"
        probes = follower_probes(mode)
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
{probes["op"]}
alter iout ac = 1
ac dec 20 1 1g
let zre = real(v(erdr))
let zim = imag(v(erdr))
wrdata zout_{mode}.txt zre zim
{probes["ac"]}alter iout ac = 0

alter vsupply ac = 1
ac dec 20 1 1g
let hre = real(v(erdr) / v(vdd))
let him = imag(v(erdr) / v(vdd))
wrdata psrr_{mode}.txt hre him
alter vsupply ac = 0
{reset_ac(mode, vdd)}
dc iout 0 -50u -0.5u
let erdr_v = v(erdr)
wrdata source_{mode}.txt erdr_v
{probes["source"]}dc iout 0 1.5m 10u
let erdr_v = v(erdr)
wrdata sink_{mode}.txt erdr_v
{probes["sink"]}""")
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
{control_pins("{vdd}", "{vdd}")}
* test current into ERDR, AC for impedance and DC for the limits
iout 0 erdr dc 0

{instance("xreg", "erdr_regulator", {"VDD": "vdd_pin", "VSS": "0"})}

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
{step_sources("{vdd}", "{vdd}")}{instance("xreg", "erdr_regulator", {"VSS": "0"})}
.control
{CONTROL_HEAD}{"".join(blocks)}
.endc
.end
"""


def source_deck(header, netlist, vdd):
    blocks = []
    for mode in MODES:
        level = f"{vdd:g}" if mode == "fast" else "0"
        for case, load in SOURCE_CASES.items():
            blocks.append(f"""
alter vmode dc = {level}
alter vloadon dc = {load}
tran {STEP_RESOLUTION:g} {SOURCE_STOP:g} 0 {STEP_LONGEST:g}
let erdr_v = v(erdr)
let x_v = v(xreg.x)
let ramp_v = v(xreg.ramp)
let ivdd_a = i(vpin)
linearize erdr_v x_v ramp_v ivdd_a
wrdata source_step_{mode}_{case}.txt erdr_v x_v ramp_v ivdd_a
""")
    return f"""* erdr_regulator alone: RDRX pulsed, with and without a pixel's current, supply pin current measured
.include {header}
.include {netlist}
.include {os.path.join(ROOT, "benches", "bias_mirror.spice")}
vsupply supply 0 dc {{vdd}}
rsupply supply vdd 100
vpin vdd vdd_pin 0
xbias vdd ibias bias_mirror
{source_sources("{vdd}")}{instance("xreg", "erdr_regulator", {"VDD": "vdd_pin", "VSS": "0"})}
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
        reset_frequency, reset_zout = read_complex(os.path.join(folder, f"zout_{mode}_reset.txt"), "zre", "zim")
        _, reset_psrr = read_complex(os.path.join(folder, f"psrr_{mode}_reset.txt"), "hre", "him")
        if not np.array_equal(reset_frequency, frequency) or len(reset_psrr) != len(frequency):
            raise FitError(f"the {mode} mode's AC with RDRX high has other frequencies")
        data[mode]["reset"] = {"zout": reset_zout, "psrr": reset_psrr}
        if mode in FOLLOWER_MODES:
            data[mode]["follower"] = read_follower(folder, mode, frequency)
    data["source_step"] = read_source_steps(folder, "source_step", ["erdr_v", "x_v", "ramp_v", "ivdd_a"])
    slope = measure.read_table(os.path.join(folder, "bn_slope.txt"), ["i-sweep", "bn_v", "ibias_a"])
    data["bn"] = {"current": slope["ibias_a"] + slope["i-sweep"], "voltage": slope["bn_v"]}
    data["bn"]["frequency"], data["bn"]["impedance"] = read_complex(os.path.join(folder, "bn_ac.txt"),
                                                                     "bnre", "bnim")
    return data


def read_source_steps(folder, prefix, columns):
    """Each mode's and case's source step, {(mode, case): {"time": ..., column: ...}}."""
    steps = {}
    for mode in MODES:
        for case in SOURCE_CASES:
            path = os.path.join(folder, f"{prefix}_{mode}_{case}.txt")
            table = measure.read_table(path, ["time"] + columns, axis="time")
            if table["time"][-1] < SOURCE_STOP * (1 - 1e-6):
                raise FitError(f"{os.path.basename(path)} ends before {SOURCE_STOP:g} s")
            steps[(mode, case)] = table
    return steps


def read_follower(folder, mode, frequency):
    """X at rest, the transfer impedances to the follower's nodes and X in the load sweeps."""
    names = ["frequency"] + [f"{node}_{part}" for node in FOLLOWER_NODES for part in ("re", "im")]
    table = measure.read_table(os.path.join(folder, f"follower_{mode}.txt"), names, axis="frequency")
    if not np.array_equal(table["frequency"], frequency):
        raise FitError(f"follower_{mode}.txt and zout_{mode}.txt have different frequencies")
    source = measure.read_table(os.path.join(folder, f"follower_source_{mode}.txt"), ["i-sweep", "erdr_v", "x_v"])
    sink = measure.read_table(os.path.join(folder, f"follower_sink_{mode}.txt"), ["i-sweep", "erdr_v", "x_v"])
    op = measure.read_values(os.path.join(folder, f"follower_op_{mode}.txt"), ["x_v", "vb_v"])
    return {"x": op["x_v"], "vb": op["vb_v"],
            "nodes": {node: table[f"{node}_re"] + 1j * table[f"{node}_im"] for node in FOLLOWER_NODES},
            "source": (-source["i-sweep"], source["erdr_v"], source["x_v"]),
            "sink": (sink["i-sweep"], sink["erdr_v"], sink["x_v"])}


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


def least_squares(residual, start, steps=LEAST_SQUARES_STEPS, largest_step=2.0):
    """Levenberg-Marquardt minimum of |residual(x)|^2 from start, with a finite-difference Jacobian."""
    x = np.asarray(start, dtype=float)
    r = residual(x)
    if not np.all(np.isfinite(r)):
        raise FitError("the least-squares residual is not finite at its starting point")
    cost, damping = float(r @ r), 1e-2
    for _ in range(steps):
        jacobian = np.empty((len(r), len(x)))
        for k in range(len(x)):
            shifted = x.copy()
            shifted[k] += 1e-6
            jacobian[:, k] = (residual(shifted) - r) / 1e-6
        normal, gradient = jacobian.T @ jacobian, jacobian.T @ r
        scale = np.diag(normal) + 1e-12 * np.max(np.diag(normal)) + 1e-30
        while damping < 1e10:
            step = np.clip(-np.linalg.solve(normal + damping * np.diag(scale), gradient), -largest_step, largest_step)
            trial = residual(x + step)
            if np.all(np.isfinite(trial)) and trial @ trial < cost:
                x, r, cost = x + step, trial, float(trial @ trial)
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
        else:
            break
    return x, cost


def shunt_current(x, law):
    """M2's current at X moved x from rest: x = n_ut ln(i / i_m2) + r_s (i - i_m2), solved for i."""
    i_m2, n_ut, r_s = law["i_m2"], law["n_ut2"], law["r_s2"]
    x = np.asarray(x, dtype=float)
    logarithm = np.log(i_m2) + np.minimum(x / n_ut, np.log(1e-2 / i_m2))
    # Newton steps on ln i; the law is convex in ln i, so they converge from either side
    for _ in range(100):
        current = np.exp(logarithm)
        excess = n_ut * (logarithm - np.log(i_m2)) + r_s * (current - i_m2) - x
        logarithm = logarithm - excess / (n_ut + r_s * current)
    return np.exp(logarithm)


def fit_shunt(sink, i_sink):
    """M2's weak-inversion law from X in the sink sweep, up to SHUNT_SHARE of the sink limit."""
    current, _, x = (np.asarray(column, dtype=float) for column in sink)
    if len(current) < 2 or abs(current[0]) > 1e-12:
        raise FitError("the shunt sweep must start at zero load")
    chosen = current <= SHUNT_SHARE * i_sink
    if np.count_nonzero(chosen) < 6:
        raise FitError("the shunt sweep has fewer than six points below half the sink limit")
    current, moved = current[chosen], x[chosen] - x[0]

    def residual(p):
        i_m2, n_ut, r_s = np.exp(p)
        return (n_ut * np.log1p(current / i_m2) + r_s * current - moved) / 1e-3

    p, cost = least_squares(residual, np.log([2e-6, 0.06, 3e3]))
    i_m2, n_ut, r_s = (float(v) for v in np.exp(p))
    return {"i_m2": i_m2, "n_ut2": n_ut, "r_s2": r_s, "rms": 1e-3 * np.sqrt(cost / len(current))}


def follower_response(values, gm2, s):
    """Voltages of ERDR, VB, X and the compensation node per unit current into ERDR, from the
    follower's small-signal equations (node admittance matrix, one a frequency)."""
    p = values
    s = np.asarray(s)
    matrix = np.zeros((len(s), 4, 4), dtype=complex)
    # ERDR: its own capacitance and conductance, M1 (gate VB), M2 (gate X), VB and X couplings
    matrix[:, 0, 0] = s * (p["c_erdr"] + p["c_vb_erdr"] + p["c_erdr_x"]) + p["g_erdr"] + p["gm1"] + p["g_ds1"]
    matrix[:, 0, 1] = -s * p["c_vb_erdr"] - p["gm1"]
    matrix[:, 0, 2] = gm2 - p["g_ds1"] - s * p["c_erdr_x"]
    # VB: the OTA lowers it as ERDR rises
    matrix[:, 1, 0] = p["g_ota"] - s * p["c_vb_erdr"]
    matrix[:, 1, 1] = s * (p["c_vb"] + p["c_vb_erdr"] + p["c_vb_x"]) + p["g_vb"]
    matrix[:, 1, 2] = -s * p["c_vb_x"]
    # X: M1's current in, Rc to the compensation node
    matrix[:, 2, 0] = -p["gm1"] - p["g_ds1"] - s * p["c_erdr_x"]
    matrix[:, 2, 1] = p["gm1"] - s * p["c_vb_x"]
    matrix[:, 2, 2] = s * (p["c_x"] + p["c_vb_x"] + p["c_erdr_x"]) + 1 / p["r_c"] + p["g_x"] + p["g_ds1"]
    matrix[:, 2, 3] = -1 / p["r_c"]
    matrix[:, 3, 2] = -1 / p["r_c"]
    matrix[:, 3, 3] = s * p["c_c"] + 1 / p["r_c"]
    drive = np.zeros((len(s), 4, 1), dtype=complex)
    drive[:, 0, 0] = 1
    return np.linalg.solve(matrix, drive)[:, :, 0]


def fit_follower(frequency, zout, nodes, gm2, starting, fixed=None):
    """The follower's elements from the transfer impedances to ERDR, VB, X and the compensation node,
    from their starting values; those in fixed keep their given values."""
    fixed = fixed or {}
    names = [name for name in starting if name not in fixed]
    start = np.log([starting[name] for name in names])
    s = 2j * np.pi * np.asarray(frequency)
    measured = [zout] + [nodes[node] for node in ("vb", "x", "cx")]

    def residual(p):
        response = follower_response(dict(fixed, **dict(zip(names, np.exp(p)))), gm2, s)
        parts = []
        for k, (weight, data) in enumerate(zip(FOLLOWER_WEIGHTS, measured)):
            error = weight * np.log(response[:, k] / data)
            parts += [error.real, error.imag]
        parts.append(FOLLOWER_PRIOR * (p - start))
        return np.concatenate(parts)

    p, _ = least_squares(residual, start)
    return dict(fixed, **{name: float(value) for name, value in zip(names, np.exp(p))})


def fit_mode(mode_data, mode, c_supply, fixed=None):
    s = 2j * np.pi * mode_data["frequency"]
    zout = mode_data["zout"]
    supply = mode_data["psrr"] / zout
    coupling = vector_fit(s, supply, starting_poles(mode_data["frequency"]), 1 / np.abs(supply),
                          capacitance=c_supply)
    reset_supply = mode_data["reset"]["psrr"] / mode_data["reset"]["zout"]
    op = mode_data["op"]
    fitted = {
        "offset": op["erdr_v"] - op["vref_v"],
        "supply": coupling,
        "supply_reset": vector_fit(s, reset_supply, starting_poles(mode_data["frequency"]), 1 / np.abs(reset_supply),
                                   capacitance=c_supply),
        "i_source": limit_current(*mode_data["source"], "source"),
        "i_sink": limit_current(*mode_data["sink"], "sink"),
        "i_quiescent": op["ivdd_a"],
    }
    if "follower" in mode_data:
        probes = mode_data["follower"]
        law = fit_shunt(probes["sink"], fitted["i_sink"])
        gm2 = 1 / (law["n_ut2"] / law["i_m2"] + law["r_s2"])
        fitted["shunt"] = law
        fitted["follower"] = dict(fit_follower(mode_data["frequency"], zout, probes["nodes"], gm2,
                                               FOLLOWER_START[mode], fixed),
                                  v_x=probes["x"], v_vb=probes["vb"])
    else:
        raise FitError(f"{mode} mode has no follower probes")
    return fitted


def free_capacitance(data, key, modes):
    """One capacitance for the given modes: the mean of each mode's free fit."""
    values = []
    for mode in modes:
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
    # The supply capacitance and the follower's capacitances are the same in both modes, so that a
    # MODE edge moves no charge through them. Low-power mode fits them, and fast mode adds its half
    # of the compensation capacitor.
    c_supply = free_capacitance(data, "supply", MODES)
    first = FOLLOWER_MODES[0]
    modes = {first: fit_mode(data[first], first, c_supply)}
    shared = {name: modes[first]["follower"][name] for name in SHARED_CAPACITANCES}
    for mode in FOLLOWER_MODES[1:]:
        modes[mode] = fit_mode(data[mode], mode, c_supply, shared)
    c_c_fast = max(modes["fast"]["follower"]["c_c"] - modes["lp"]["follower"]["c_c"], 0.0)
    # The kick capacitor, part of VB's fitted capacitance, is sized to step VB from one mode's level
    # to the other's as MODE's low-power signal swings the supply.
    vdd = data["fast"]["op"]["vdd_v"]
    step = modes["lp"]["follower"]["v_vb"] - modes["fast"]["follower"]["v_vb"]
    c_kick = max(step, 0.0) * (shared["c_vb"] + shared["c_vb_erdr"] + shared["c_vb_x"]) / vdd
    return {"vdd_nominal": vdd, "c_supply": c_supply, "c_c_fast": c_c_fast, "c_kick": c_kick,
            "modes": {mode: modes[mode] for mode in MODES}, "bn": fit_bn(data["bn"])}


def model_impedance(fitted, mode, s):
    """The model's small-signal output impedance in one mode."""
    chosen = fitted["modes"][mode]
    law = chosen["shunt"]
    gm2 = 1 / (law["n_ut2"] / law["i_m2"] + law["r_s2"])
    return follower_response(chosen["follower"], gm2, s)[:, 0]


def fit_errors(data, fitted):
    """Largest deviation of the fitted output impedance and PSRR, in dB, per mode."""
    errors = {}
    for mode in MODES:
        s = 2j * np.pi * data[mode]["frequency"]
        zout = model_impedance(fitted, mode, s)
        supply = dict(fitted["modes"][mode]["supply"], capacitance=fitted["c_supply"])
        psrr = evaluate(supply, s) * zout
        errors[mode] = (float(np.max(np.abs(20 * np.log10(np.abs(zout / data[mode]["zout"]))))),
                        float(np.max(np.abs(20 * np.log10(np.abs(psrr / data[mode]["psrr"]))))))
    return errors


# M1's slope, by matching the charge steps

def model_step_deck(values, mode, vdd, ibias):
    level = f"{vdd:g}" if mode == "fast" else "0"
    card = "\n".join(f"+ {name}={value:.9g}" for name, value in values.items())
    return f"""* erdr_regulator model alone: charge steps, {mode} mode
.model erdr_regulator_fitted erdr_regulator_model
{card}
vsupply supply 0 dc {vdd:g}
rsupply supply vdd 100
ibias 0 ibias dc {ibias:.6g}
{step_sources(f"{vdd:g}", level)}{instance("nmodel", "erdr_regulator_fitted", {"VSS": "0"})}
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
    and the larger relative difference of the recovery times of the events that take
    RECOVERY_COUNTS or longer (zero if none does)."""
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
    return rms, max([abs(a - b) / b for a, b in zip(got, wanted) if b >= RECOVERY_COUNTS], default=0.0)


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


def follower_slope(values, fitted, mode, n_ut1):
    """Model parameters with M1's weak-inversion slope set: Ib = gm1 n_ut1, and the OTA's tail
    2 n_ut1 g_ota, its pair being PMOS in weak inversion like M1."""
    follower = fitted["modes"][mode]["follower"]
    return dict(values, **{f"{mode}_n_ut1": float(n_ut1), f"{mode}_i_b": float(follower["gm1"] * n_ut1),
                           f"{mode}_i_tail": float(2 * n_ut1 * follower["g_ota"])})


def fit_follower_slopes(data, fitted, values, folder, vdd):
    """M1's weak-inversion slope of each follower mode, whose model step response lies closest to
    the transistors': a grid over SLOPE_RANGE, then golden sections around its best point."""
    mismatch = {}
    for mode in FOLLOWER_MODES:
        ibias = data[mode]["op"]["ibias_a"]
        found = {}

        def costs(points, mode=mode, ibias=ibias, found=found):
            def one(job):
                slot, x = job
                run = os.path.join(folder, f"slope_{mode}_{slot}")
                os.makedirs(run, exist_ok=True)
                trial = follower_slope(values, fitted, mode, 10.0 ** x)
                run_ngspice(model_step_deck(trial, mode, vdd, ibias), run, "model_step", strict=True)
                table = measure.read_table(os.path.join(run, "model_step.txt"), ["time", "erdr_v"], axis="time")
                return step_mismatch(data[mode]["step"], (table["time"], table["erdr_v"]))

            results = []
            for first in range(0, len(points), PARALLEL_RUNS):
                batch = list(enumerate(points[first:first + PARALLEL_RUNS]))
                with ThreadPoolExecutor(max_workers=len(batch)) as pool:
                    results += list(pool.map(one, batch))
            for x, result in zip(points, results):
                found[float(x)] = result
            return [timing + STEP_RMS_WEIGHT * spread / 1e-3 for spread, timing in results]

        low, high = np.log10(SLOPE_RANGE[0]), np.log10(SLOPE_RANGE[1])
        grid = list(np.linspace(low, high, SLOPE_POINTS))
        coarse = costs(grid)
        k = int(np.argmin(coarse))
        best, least = grid[k], coarse[k]
        x, value = golden_minimum(lambda x: costs([x])[0], grid[max(k - 1, 0)], grid[min(k + 1, len(grid) - 1)],
                                  GOLDEN_STEPS)
        if value < least:
            best = x
        # A slope at either end of its range means that the steps do not fix it.
        if not low + 1e-6 < best < high - 1e-6:
            raise FitError(f"M1's slope in {mode} mode fits at the end of its range ({10 ** best:.3g} V)")
        values = follower_slope(values, fitted, mode, 10.0 ** best)
        mismatch[mode] = found[float(best)]
    return values, mismatch


# timed source, by matching the source steps

def model_source_deck(values, vdd, ibias):
    card = "\n".join(f"+ {name}={value:.9g}" for name, value in values.items())
    blocks = []
    for mode in MODES:
        level = f"{vdd:g}" if mode == "fast" else "0"
        for case, load in SOURCE_CASES.items():
            blocks.append(f"""alter vmode dc = {level}
alter vloadon dc = {load}
tran {STEP_RESOLUTION:g} {SOURCE_STOP:g} 0 {STEP_LONGEST:g}
let erdr_v = v(erdr)
linearize erdr_v
wrdata model_source_{mode}_{case}.txt erdr_v
""")
    return f"""* erdr_regulator model alone: RDRX pulsed, with and without a pixel's current
.model erdr_regulator_fitted erdr_regulator_model
{card}
vsupply supply 0 dc {vdd:g}
rsupply supply vdd 100
ibias 0 ibias dc {ibias:.6g}
{source_sources(f"{vdd:g}")}{instance("nmodel", "erdr_regulator_fitted", {"VSS": "0"})}
.control
{CONTROL_HEAD}{"".join(blocks)}.endc
.end
"""


def timed_current(steps, law):
    """The timed source's current from X in the low-power dark step: what M2 sinks more at the end
    of the reset than before it."""
    step = steps[("lp", "dark")]
    time, x = step["time"], step["x_v"]
    rest = measure.interp(time, x, SOURCE_RISE - SOURCE_LOAD_DELAY)
    held = measure.interp(time, x, SOURCE_RISE + SOURCE_WIDTH - SOURCE_LOAD_DELAY)
    if held - rest < 1e-3:
        raise FitError("X does not rise while RDRX is high, so the source step shows no timed source")
    return float(shunt_current(held - rest, law) - law["i_m2"])


def high_pass(time, drive, time_constant):
    """First-order high-pass of drive: each change of drive decays with time_constant."""
    change = np.diff(drive, prepend=drive[0])
    out, carry, last = np.empty(len(time)), 0.0, time[0]
    for start in range(0, len(time), SUPPLY_BLOCK):
        t, d = time[start:start + SUPPLY_BLOCK], change[start:start + SUPPLY_BLOCK]
        grow = np.exp((t - t[0]) / time_constant)
        out[start:start + len(t)] = carry * np.exp(-(t - last) / time_constant) + np.cumsum(d * grow) / grow
        carry, last = out[start + len(t) - 1], t[-1]
    return out


def falling_share(since, ramp):
    """The timed source's share a time since after its hold, as the model's ramp-off gives it. ramp
    is (timed_hold, timed_power, timed_off)."""
    _, power, off = ramp
    return (1 + np.maximum(since, 0.0) / off) ** -power


def source_current(time, kicks, ramp, i_timed, i_source):
    """The timed source's current as the model draws it: the share on i_timed, and the gate line's
    kick on it and on the standing source i_source. kicks is (timed_kick, rdrx_kick, timed_kick_time),
    ramp as falling_share takes it."""
    timed_kick, rdrx_kick, kick_time = kicks
    rise, fall = SOURCE_RISE + SOURCE_EDGE / 2, SOURCE_RISE + SOURCE_WIDTH + SOURCE_EDGE / 2
    edge = ((time >= rise) & (time < fall)).astype(float)
    share = np.where(time < rise, 0.0, np.where(time < fall, 1.0, falling_share(time - fall - ramp[0], ramp)))
    line = high_pass(time, (timed_kick + rdrx_kick) * share - rdrx_kick * edge, kick_time)
    return i_timed * share * (1 + line) + line * i_source


def supply_excess(steps):
    """Each mode's dark step: (time, excess of the supply pin's current over its level before RDRX
    rises, the points fitted, the excess at the end of the reset)."""
    found = {}
    for mode in MODES:
        step = steps[(mode, "dark")]
        time, current = step["time"], step["ivdd_a"]
        excess = current - measure.interp(time, current, SOURCE_RISE - SOURCE_LOAD_DELAY)
        fall = SOURCE_RISE + SOURCE_WIDTH
        chosen = ((time >= SOURCE_RISE + SUPPLY_GUARD) & (time <= fall)) | (time >= fall + SUPPLY_GUARD)
        held = measure.interp(time, excess, fall - SOURCE_LOAD_DELAY)
        if held <= 0:
            raise FitError(f"the supply current does not rise while RDRX is high ({mode} dark step)")
        found[mode] = (time, excess, chosen, held)
    return found


def fit_supply(steps, i_source):
    """The ramp-off and the gate line's kicks from the supply current of the dark steps: (values,
    RMS difference in A). i_source holds each mode's standing source."""
    found = supply_excess(steps)

    def unpack(p, power):
        kicks = (float(p[0]), float(p[1]), SUPPLY_START[2] * float(np.exp(p[2])))
        ramp = (SUPPLY_START[4] * float(p[4]) ** 2, power, SUPPLY_START[3] * float(np.exp(p[3])))
        return kicks, ramp

    best = None
    for power in SOURCE_POWERS:
        def residual(p, power=power):
            kicks, ramp = unpack(p, power)
            parts = []
            for mode, (time, excess, chosen, held) in found.items():
                model = source_current(time, kicks, ramp, held, i_source[mode])
                parts.append((model[chosen] - excess[chosen]) / 1e-6)
            return np.concatenate(parts)

        p, cost = least_squares(residual, [SUPPLY_START[0], SUPPLY_START[1], 0.0, 0.0, 1.0])
        if best is None or cost < best[0]:
            best = (cost, p, power, len(residual(p)))
    cost, p, power, count = best
    (timed_kick, rdrx_kick, kick_time), (hold, power, off) = unpack(p, power)
    if not SOURCE_SCALES[0] < off < SOURCE_SCALES[1]:
        raise FitError(f"the timed source's ramp fits outside its range ({off:.3g} s)")
    values = {"timed_kick": timed_kick, "rdrx_kick": rdrx_kick, "timed_kick_time": kick_time,
              "timed_hold": hold, "timed_power": float(power), "timed_off": off}
    return values, 1e-6 * float(np.sqrt(cost / count))


def switch_time(steps):
    """Time constant of the timed source's switching on: the 90 to 10 % fall of its ramp node after
    RDRX rises, over ln 9, the slower of the modes."""
    times = []
    for (mode, case), step in steps.items():
        time, ramp = step["time"], step["ramp_v"]
        idle = measure.interp(time, ramp, SOURCE_RISE)
        if idle <= 0:
            raise FitError(f"the ramp node does not stand above VSS before RDRX rises ({mode}, {case})")
        stop = SOURCE_RISE + SOURCE_KICK
        early = measure.first_crossing(time, ramp, 0.9 * idle, "fall", SOURCE_RISE, stop, "ramp falling to 90 %")
        late = measure.first_crossing(time, ramp, 0.1 * idle, "fall", SOURCE_RISE, stop, "ramp falling to 10 %")
        times.append((late - early) / np.log(9))
    return float(max(max(times), STEP_RESOLUTION / np.log(9)))


def recovery_after(time, erdr, start):
    """Time from start until ERDR stays within RECOVERY_BAND of its level at the end of the trace."""
    length, _ = measure.settle_time(time, erdr, erdr[-1], RECOVERY_BAND, start, time[-1])
    return length


def source_mismatch(reference, candidate, window):
    """Mismatch of the model's source steps to the transistors' in one window after an RDRX edge:
    the RMS difference of ERDR over every step (V) and, after the falling edge, the largest
    relative difference of the recovery times of the steps that take RECOVERY_COUNTS or longer."""
    if set(candidate) != set(reference):
        raise FitError("the model's source steps are not the transistors' cases")
    squares, count, worst = 0.0, 0, 0.0
    for key, wanted in reference.items():
        time, erdr = wanted["time"], wanted["erdr_v"]
        other = np.interp(time, candidate[key]["time"], candidate[key]["erdr_v"])
        if window == "rise":
            start, stop = SOURCE_RISE, SOURCE_RISE + SOURCE_KICK
        elif window == "edges":
            start, stop = SOURCE_RISE + SOURCE_WIDTH, SOURCE_RISE + SOURCE_WIDTH + SOURCE_SETTLE
            chosen = ((time >= SOURCE_RISE) & (time <= SOURCE_RISE + SOURCE_KICK)) | ((time >= start) & (time <= stop))
        elif window == "fall":
            start, stop = SOURCE_RISE + SOURCE_WIDTH, time[-1]
        else:
            raise FitError(f"unknown window {window}")
        if window != "edges":
            chosen = (time >= start) & (time <= stop)
        squares += float(np.sum((other[chosen] - erdr[chosen]) ** 2))
        count += int(np.count_nonzero(chosen))
        if window == "fall":
            target = recovery_after(time, erdr, start)
            if target >= RECOVERY_COUNTS:
                worst = max(worst, abs(recovery_after(time, other, start) - target) / target)
    return float(np.sqrt(squares / count)), worst


def fit_timed_source(data, fitted, values, folder, vdd):
    """The timed source: its current from X, its switching from the ramp node, the gate line's kicks
    from the supply current, then the pass return, the dump, VB's step and the ramp-off from model
    runs against the source steps."""
    steps = data["source_step"]
    law = fitted["modes"]["lp"]["shunt"]
    values = dict(values, i_timed=timed_current(steps, law), timed_on=switch_time(steps))
    supply, supply_rms = fit_supply(steps, {mode: values[f"{mode}_i_source"] for mode in MODES})
    values = dict(values, **supply)
    found = {}
    ibias = data["lp"]["op"]["ibias_a"]

    def run(trials):
        def one(job):
            slot, trial = job
            place = os.path.join(folder, f"source_{slot}")
            os.makedirs(place, exist_ok=True)
            run_ngspice(model_source_deck(trial, vdd, ibias), place, "model_source", strict=True)
            return read_source_steps(place, "model_source", ["erdr_v"])

        results = []
        for first in range(0, len(trials), PARALLEL_RUNS):
            batch = list(enumerate(trials[first:first + PARALLEL_RUNS]))
            with ThreadPoolExecutor(max_workers=len(batch)) as pool:
                results += list(pool.map(one, batch))
        return results

    # pass return, dump and VB's step, by ERDR just after the RDRX edges
    names = ("c_rdrx", "q_timed", "c_rdrx_vb")
    axes = [np.linspace(*span, SOURCE_POINTS) for span in (SOURCE_RETURN, SOURCE_DUMP, SOURCE_RETURN_VB)]

    def kick_costs(points):
        trials = [dict(values, **{name: float(v) for name, v in zip(names, point)}) for point in points]
        return [source_mismatch(steps, result, "edges")[0] for result in run(trials)]

    points = [(c, q, v) for c in axes[0] for q in axes[1] for v in axes[2]]
    coarse = kick_costs(points)
    k = int(np.argmin(coarse))
    best, least = list(points[k]), coarse[k]
    indices = np.unravel_index(k, (SOURCE_POINTS,) * len(axes))
    spans = [(grid[max(index - 1, 0)], grid[min(index + 1, SOURCE_POINTS - 1)]) for grid, index in zip(axes, indices)]
    for axis in range(len(axes)):
        def along(v, axis=axis):
            trial = list(best)
            trial[axis] = v
            return kick_costs([tuple(trial)])[0]
        x, value = golden_minimum(along, *spans[axis], GOLDEN_STEPS)
        if value < least:
            best[axis], least = x, value
    values = dict(values, **{name: float(v) for name, v in zip(names, best)})

    # the ramp's hold, power and scale, by ERDR after RDRX falls, with the gate line's kicks from the
    # supply current
    def ramp_costs(hold, power, points):
        trials = [dict(values, timed_hold=hold, timed_power=power, timed_off=float(10.0 ** x)) for x in points]
        costs = []
        for x, result in zip(points, run(trials)):
            spread, timing = source_mismatch(steps, result, "fall")
            found[(hold, power, float(x))] = (spread, timing)
            costs.append(timing + STEP_RMS_WEIGHT * spread / 1e-3)
        return costs

    low, high = np.log10(SOURCE_SCALES[0]), np.log10(SOURCE_SCALES[1])
    best = None
    for hold in SOURCE_HOLDS:
        for power in SOURCE_POWERS:
            grid = list(np.linspace(low, high, SOURCE_POINTS))
            coarse = ramp_costs(hold, power, grid)
            k = int(np.argmin(coarse))
            x, value = golden_minimum(lambda x: ramp_costs(hold, power, [x])[0], grid[max(k - 1, 0)],
                                      grid[min(k + 1, len(grid) - 1)], GOLDEN_STEPS)
            if coarse[k] <= value:
                x, value = grid[k], coarse[k]
            if best is None or value < best[0]:
                best = (value, hold, power, x)
    _, hold, power, x = best
    if not low + 1e-6 < x < high - 1e-6:
        raise FitError(f"the timed source's ramp fits at the end of its range ({10 ** x:.3g} s)")
    values = dict(values, timed_hold=float(hold), timed_power=float(power), timed_off=float(10.0 ** x))
    return values, {"kick": source_mismatch(steps, run([values])[0], "edges")[0],
                    "ramp": found[(hold, power, float(x))], "supply": supply_rms}


# model card

def parameters(fitted):
    """Model parameters by their names in the Verilog-A source. A follower mode's slope-dependent
    parameters are set at the middle of SLOPE_RANGE until the step fit sets them."""
    values = {"vdd_nominal": fitted["vdd_nominal"], "c_supply": fitted["c_supply"]}
    shared = fitted["modes"][FOLLOWER_MODES[0]]["follower"]
    values.update({name: shared[name] for name in SHARED_CAPACITANCES + ("c_c",)})
    values["c_c_fast"] = fitted["c_c_fast"]
    values["c_kick"] = fitted["c_kick"]
    values["c_vb"] = shared["c_vb"] - fitted["c_kick"]
    if values["c_vb"] <= 0:
        raise FitError("the kick capacitor is larger than VB's capacitance")
    for mode in MODES:
        chosen = fitted["modes"][mode]
        values[f"{mode}_offset"] = chosen["offset"]
        for name, value in chosen["follower"].items():
            if name != "gm1" and name not in SHARED_CAPACITANCES + ("c_c",):
                values[f"{mode}_{name}"] = value
        for name in ("i_m2", "n_ut2", "r_s2"):
            values[f"{mode}_{name}"] = chosen["shunt"][name]
        values = follower_slope(values, fitted, mode, np.sqrt(SLOPE_RANGE[0] * SLOPE_RANGE[1]))
        for prefix, key in ((mode, "supply"), (f"{mode}_reset", "supply_reset")):
            values[f"{prefix}_gs_direct"] = chosen[key]["direct"]
            for k, (conductance, frequency) in enumerate(chosen[key]["branches"], 1):
                values[f"{prefix}_gs{k}"] = conductance
                values[f"{prefix}_fs{k}"] = frequency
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
             f".subckt erdr_regulator {' '.join(PORTS)}",
             instance("nmodel", "erdr_regulator_fitted", {port: port for port in PORTS}),
             ".ends erdr_regulator",
             ".model erdr_regulator_fitted erdr_regulator_model"]
    lines += [f"+ {name}={value:.9g}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def subckt_ports(netlist_text, name):
    """The pins of one subcircuit definition, upper case, continuation lines included."""
    lines = netlist_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            pins = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                pins += more[1:].split()
            return tuple(pin.upper() for pin in pins if "=" not in pin)
    raise FitError(f"the netlist has no subcircuit {name}")


def model_cells(netlist_text, values):
    """The cells of a netlist with the regulator replaced by its fitted model, whose pins must be the
    regulator's own."""
    ports = subckt_ports(netlist_text, "erdr_regulator")
    if ports != PORTS:
        raise FitError(f"the regulator's pins are {' '.join(ports)}, the model's {' '.join(PORTS)}")
    return without_subckt(netlist_text, "erdr_regulator") + model_subckt(values)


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
    run_ngspice(source_deck(header, netlist, vdd), folder, "source_step")
    data = read_characterisation(folder)
    fitted = fit(data)
    values, mismatch = fit_follower_slopes(data, fitted, parameters(fitted), folder, vdd)
    fitted["step_mismatch"] = mismatch
    values, fitted["source_mismatch"] = fit_timed_source(data, fitted, values, folder, vdd)
    return data, fitted, values
