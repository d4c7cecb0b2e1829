#!/usr/bin/env python3
"""Model bench: fit the regulator's model at this corner, then compare it with the transistors in the whole column."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import regulator_fit

sys.path.insert(0, os.path.join(regulator_fit.ROOT, "benches"))
import measure  # noqa: E402
import post_reset  # noqa: E402

REGULATORS = ("transistor", "model")
RESETS = {"fast": "benches/reset_fast.sp", "lp": "benches/reset_lp.sp"}
EDGES = ("falling", "rising")
PARALLEL_RUNS = 2
BAND = post_reset.BAND

# An edge whose kick barely leaves the band recovers in a few ns or none, below the reset benches'
# largest time step, so no edge's own recovery time is taken shorter than this.
RECOVERY_FLOOR_NS = 10.0

# Whole-column conditions that the fit never sees: the bench, the trace its derived deck writes,
# and which RDRX pulse of that trace is the reset judged
UNFITTED = {
    "bright_lp_10ua": ("benches/bright_pixel.sp", "bright_lp_10ua.txt", 0),
    "bright_lp_3ua": ("benches/bright_pixel.sp", "bright_lp_3ua.txt", 0),
    "bright_fast_10ua": ("benches/bright_pixel.sp", "bright_fast_10ua.txt", 0),
    "mode_lp": ("benches/mode_step.sp", "mode_step.txt", 1),
    "mode_fast": ("benches/mode_step.sp", "mode_step.txt", 2),
}
HIGHLIGHT = "bright_lp_10ua"
# A window that a MODE edge ends stops this long before it, because the edge's kick reaches ERDR
# through VB at once in the model and a few ns later through the circuit's inverters.
MODE_GUARD = 20e-9
TRACE_NODES = {"mode_in": "v(mode_in)", "rdrx_in": "v(rdrx_in)", "rstx_in": "v(rstx_in)", "vdd": "v(vdd)",
               "rdr": "v(xdut.rdr)", "erdr": "v(erdr)"}

# AC benches: zout runs both modes itself, psrr runs fast mode and is derived again for low-power
AC_FREQUENCIES = {"1khz": 1e3, "100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}
MODES = ("fast", "lp")


# decks

def split_title(path):
    with open(os.path.join(regulator_fit.ROOT, path)) as handle:
        title, body = handle.read().split("\n", 1)
    return title, body


def derived_deck(header, cells, bench, regulator, body=None):
    """A bench's deck with the run's models and cells, and this regulator."""
    title, text = split_title(bench)
    return f"{title}, {regulator} regulator\n.include {header}\n.include {cells}\n{text if body is None else body}"


def traced_body(text, bench):
    """A bench's text with its saves and every wrdata replaced by the nodes of TRACE_NODES, under the
    same file names."""
    lines, kept, replaced = text.splitlines(), [], {"save": 0, "wrdata": 0}
    skipping = False
    for line in lines:
        word = line.split()[:1]
        if skipping and line.startswith("+"):
            continue
        skipping = False
        if word == ["save"]:
            kept.append("save " + " ".join(TRACE_NODES.values()))
            replaced["save"] += 1
            skipping = True
        elif word == ["wrdata"]:
            name = line.split()[1]
            kept += [f"let {column} = {node}" for column, node in TRACE_NODES.items() if column != node[2:-1]]
            kept.append(f"wrdata {name} {' '.join(TRACE_NODES)}")
            replaced["wrdata"] += 1
            skipping = True
        else:
            kept.append(line)
    for word, count in replaced.items():
        if count == 0:
            raise measure.MeasureError(f"{bench} has no {word} line to trace")
    return "\n".join(kept) + "\n"


def low_power_body(text, bench):
    """A bench's text with MODE held low."""
    found = re.findall(r"^vmode mode_in 0 dc \{vdd\}$", text, re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasureError(f"{bench} does not hold vmode at {{vdd}} on one line")
    return text.replace(found[0], "vmode mode_in 0 dc 0")


def column_jobs(folder, header, cells_by_regulator):
    """(key, run folder, deck text) of every whole-column run, with each regulator."""
    benches = [(("reset", mode), bench, None) for mode, bench in RESETS.items()]
    for bench in sorted({bench for bench, _, _ in UNFITTED.values()}):
        benches.append((("unfitted", os.path.basename(bench)[:-3]), bench, traced_body(split_title(bench)[1], bench)))
    benches.append((("ac", "zout"), "benches/zout.sp", None))
    psrr = split_title("benches/psrr.sp")[1]
    benches.append((("ac", "psrr_fast"), "benches/psrr.sp", psrr))
    benches.append((("ac", "psrr_lp"), "benches/psrr.sp", low_power_body(psrr, "benches/psrr.sp")))

    jobs = []
    for regulator, cells in cells_by_regulator.items():
        for (kind, name), bench, body in benches:
            run = os.path.join(folder, f"{regulator}_{name}" if kind == "reset" else f"{regulator}_{kind}_{name}")
            jobs.append(((regulator, kind, name), run, derived_deck(header, cells, bench, regulator, body)))
    return jobs


def run_decks(jobs):
    """Run each job's deck in its folder, PARALLEL_RUNS at a time; the run folders by key."""
    def one(job):
        _, run, deck = job
        os.makedirs(run, exist_ok=True)
        path = os.path.join(run, "run.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        with open(os.path.join(run, "run.log"), "w") as log:
            status = subprocess.run(["ngspice", "-b", path], cwd=run, stdout=log, stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise regulator_fit.FitError(f"run {run} ended with status {status}")
        return run

    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        folders = list(pool.map(one, jobs))
    return {key: run for (key, _, _), run in zip(jobs, folders)}


# recovery after the reset benches' edges

def recovery_times(run):
    data = post_reset.read(run)
    pulses = post_reset.find_pulses(data)
    longest = post_reset.long_index(pulses)
    checked = [index for index in range(len(pulses)) if index != longest]
    edges = post_reset.line_edges(data, pulses)
    return post_reset.recovery_by_edge(data, pulses, edges, longest, checked)


def edge_errors(transistor, model):
    """Recovery difference of each case and edge, in % of the transistors' own recovery time there.

    The own time is taken no shorter than RECOVERY_FLOOR_NS and no longer than the case's slower
    edge, so that no edge reads looser than against the slower edge.
    """
    errors = {}
    for case, times in transistor.items():
        if case not in model or set(times) != set(EDGES) or set(model[case]) != set(EDGES):
            raise measure.MeasureError(f"{case}: the transistors and the model must both give "
                                       f"{' and '.join(EDGES)} edges")
        slower = max(times.values())
        if slower <= 0:
            raise measure.MeasureError(f"the transistors' ERDR never leaves the band in {case}")
        for edge in EDGES:
            reference = min(max(times[edge], RECOVERY_FLOOR_NS), slower)
            errors[(case, edge)] = 100 * abs(model[case][edge] - times[edge]) / reference
    return errors


def recovery_error(transistor, model):
    """Worst of edge_errors over every case and edge."""
    return max(edge_errors(transistor, model).values())


# whole-column conditions outside the fit

def reset_window(data, index):
    """Instants of one reset: its RDR falling edge, RSTX falling, its RDR rising edge, and the window
    that belongs to it, from the MODE edge before it (else RDRX rising) to MODE_GUARD before the next
    MODE edge, to the next RDRX rising or to the end of the trace."""
    t = data["time"]
    high = np.max(data["rdrx_in"])
    if high <= 0:
        raise measure.MeasureError("rdrx_in never goes high")
    resets = measure.pulses(t, data["rdrx_in"], 0.5 * high, "rdrx_in")
    if not 0 <= index < len(resets):
        raise measure.MeasureError(f"the trace has {len(resets)} RDRX pulses, so none has index {index}")
    rise, fall = resets[index]
    previous = resets[index - 1][1] if index > 0 else float(t[0])
    following = resets[index + 1][0] if index + 1 < len(resets) else float(t[-1])
    mode_edges = measure.crossings(t, data["mode_in"], 0.5 * np.max(data["vdd"]), "either")
    before = mode_edges[(mode_edges > previous) & (mode_edges < rise)]
    after = mode_edges[(mode_edges > fall) & (mode_edges < following)]

    level = 0.5 * (data["vdd"] + data["erdr"])
    rstx_high = np.max(data["rstx_in"])
    if rstx_high <= 0:
        raise measure.MeasureError("rstx_in never goes high")
    instants = {
        "start": float(before[-1]) if len(before) else rise,
        "rdr_fall": measure.first_crossing(t, data["rdr"], level, "fall", rise, fall,
                                           f"RDR falling edge of reset {index}"),
        "rstx_fall": measure.first_crossing(t, data["rstx_in"], 0.5 * rstx_high, "fall", rise, fall,
                                            f"RSTX falling edge in reset {index}"),
        "stop": float(after[0]) - MODE_GUARD if len(after) else following,
    }
    instants["rdr_rise"] = measure.first_crossing(t, data["rdr"], level, "rise", fall, instants["stop"],
                                                  f"RDR rising edge of reset {index}")
    return instants


def condition(data, index, label):
    """Recovery after the falling and rising RDR edges of one reset (ns), and the lowest ERDR in its
    window (V). The falling edge is judged against ERDR where RSTX falls, the rising one against ERDR
    at the end of the window."""
    t, erdr = data["time"], data["erdr"]
    at = reset_window(data, index)
    found = {}
    for edge, start, stop in (("falling", at["rdr_fall"], at["rstx_fall"]), ("rising", at["rdr_rise"], at["stop"])):
        length, settled = measure.settle_time(t, erdr, measure.interp(t, erdr, stop), BAND, start, stop)
        if not settled:
            measure.note(f"{label}: ERDR had not settled {length * 1e9:.4g} ns after the {edge} RDR edge")
        found[edge] = length * 1e9
    found["lowest"] = measure.minimum(t, erdr, at["start"], at["stop"])
    return found


def read_trace(path):
    return measure.read_table(path, ["time"] + list(TRACE_NODES), axis="time")


def unfitted_figures(transistor, model):
    """Figures of every unfitted condition, from {condition: condition()} of each regulator."""
    figures = []
    errors = edge_errors({case: {edge: transistor[case][edge] for edge in EDGES} for case in transistor},
                         {case: {edge: model[case][edge] for edge in EDGES} for case in model})
    for case in transistor:
        for edge in EDGES:
            figures += [(f"unfitted_{case}_{edge}_transistor_ns", transistor[case][edge]),
                        (f"unfitted_{case}_{edge}_model_ns", model[case][edge]),
                        (f"unfitted_{case}_{edge}_error_pct", errors[(case, edge)])]
        figures += [(f"unfitted_{case}_erdr_min_transistor_v", transistor[case]["lowest"]),
                    (f"unfitted_{case}_erdr_min_model_v", model[case]["lowest"]),
                    (f"unfitted_{case}_erdr_min_difference_mv",
                     1e3 * (model[case]["lowest"] - transistor[case]["lowest"]))]
    if HIGHLIGHT not in transistor:
        raise measure.MeasureError(f"the unfitted conditions leave out {HIGHLIGHT}")
    figures.append(("unfitted_error_pct", max(errors.values())))
    difference = model[HIGHLIGHT]["lowest"] - transistor[HIGHLIGHT]["lowest"]
    figures.append(("highlight_erdr_min_error_mv", 1e3 * abs(difference)))
    return figures


# AC with the compiled model

def zout_db(path):
    data = measure.read_table(path, ["frequency", "zmag", "zphase"], axis="frequency")
    if np.any(data["zmag"] <= 0):
        raise measure.MeasureError(f"{os.path.basename(path)}: |Z| must be positive")
    return data["frequency"], 20 * np.log10(data["zmag"])


def psrr_db(path):
    data = measure.read_table(path, ["frequency", "erdr_mag", "vdd_mag"], axis="frequency")
    if np.any(data["erdr_mag"] <= 0) or np.any(data["vdd_mag"] <= 0):
        raise measure.MeasureError(f"{os.path.basename(path)}: magnitudes must be positive")
    return data["frequency"], 20 * np.log10(data["vdd_mag"] / data["erdr_mag"])


def at_frequencies(curve, label):
    """A curve in dB at each of AC_FREQUENCIES, interpolated in log frequency."""
    frequency, db = curve
    if frequency[0] <= 0:
        raise measure.MeasureError(f"{label}: frequencies must be positive")
    values = {}
    for name, at in AC_FREQUENCIES.items():
        try:
            values[name] = measure.interp(np.log10(frequency), db, np.log10(at), 1e-6)
        except measure.MeasureError:
            raise measure.MeasureError(f"{label}: {at:g} Hz lies outside the sweep") from None
    return values


def ac_figures(transistor, model):
    """The model's error in dB (model less transistors) at AC_FREQUENCIES, from {(quantity, mode): curve}."""
    figures = []
    for key in transistor:
        if key not in model:
            raise measure.MeasureError(f"the model has no {key[0]} curve in {key[1]} mode")
        wanted = at_frequencies(transistor[key], f"{key[0]} {key[1]}, transistors")
        got = at_frequencies(model[key], f"{key[0]} {key[1]}, model")
        figures += [(f"ac_{key[0]}_{key[1]}_{name}_error_db", got[name] - wanted[name]) for name in AC_FREQUENCIES]
    return figures


def ac_curves(runs, regulator):
    curves = {("zout", mode): zout_db(os.path.join(runs[(regulator, "ac", "zout")], f"zout_{mode}.txt"))
              for mode in MODES}
    for mode in MODES:
        curves[("psrr", mode)] = psrr_db(os.path.join(runs[(regulator, "ac", f"psrr_{mode}")], "psrr.txt"))
    return curves


# printed units of the parameters, by the start of their names after any mode
UNITS = [("gm_id", 1.0, "per_v"), ("timed_power", 1.0, "exponent"), ("timed_kick_time", 1e9, "ns"),
         ("timed_kick", 100.0, "pct"), ("rdrx_kick", 100.0, "pct"), ("timed_", 1e9, "ns"), ("c_", 1e12, "pf"),
         ("q_", 1e15, "fc"), ("i_", 1e6, "ua"),
         ("offset", 1e3, "mv"), ("n_ut", 1e3, "mv"), ("r_", 1e-3, "kohm"), ("v_", 1.0, "v"), ("g", 1e3, "ms"),
         ("f", 1e-3, "khz"), ("bn_gm_id", 1.0, "per_v"), ("bn_current", 1e6, "ua"), ("bn_voltage", 1.0, "v"),
         ("vdd", 1.0, "v")]


def parameter_figures(values):
    figures = []
    for name, value in values.items():
        base = name.split("_", 1)[1] if name.startswith(("fast_", "lp_")) else name
        base = base[len("reset_"):] if base.startswith("reset_") else base
        for start, scale, unit in UNITS:
            if base.startswith(start) and not (start == "g" and base.startswith("gm_id")):
                break
        else:
            raise measure.MeasureError(f"model parameter {name} has no printed unit")
        figures.append((f"model_{name}_{unit}", value * scale))
    return figures


def main():
    folder = measure.run_folder([])
    header, netlist = os.environ.get("SIGNOFF_HEADER", ""), os.environ.get("SIGNOFF_NETLIST", "")
    if not os.path.isfile(header) or not os.path.isfile(netlist):
        raise measure.MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the run's files")
    vdd = float(os.environ["SIGNOFF_VDD"])

    data, fitted, values = regulator_fit.characterise_and_fit(header, netlist, folder, vdd)
    with open(netlist) as handle:
        cells = handle.read()
    model_cells = os.path.join(folder, "model_cells.spice")
    with open(model_cells, "w") as handle:
        handle.write(regulator_fit.model_cells(cells, values))

    runs = run_decks(column_jobs(folder, header, {"transistor": netlist, "model": model_cells}))
    recovery = {regulator: {mode: recovery_times(runs[(regulator, "reset", mode)]) for mode in RESETS}
                for regulator in REGULATORS}
    unfitted = {}
    for regulator in REGULATORS:
        unfitted[regulator] = {}
        for case, (bench, trace, index) in UNFITTED.items():
            run = runs[(regulator, "unfitted", os.path.basename(bench)[:-3])]
            unfitted[regulator][case] = condition(read_trace(os.path.join(run, trace)), index, f"{case}, {regulator}")

    figures = []
    errors = edge_errors(recovery["transistor"], recovery["model"])
    for mode in RESETS:
        for edge in EDGES:
            figures.append((f"recovery_{mode}_{edge}_transistor_ns", recovery["transistor"][mode][edge]))
            figures.append((f"recovery_{mode}_{edge}_model_ns", recovery["model"][mode][edge]))
            figures.append((f"recovery_{mode}_{edge}_error_pct", errors[(mode, edge)]))
    figures.append(("recovery_error_pct", recovery_error(recovery["transistor"], recovery["model"])))
    figures += unfitted_figures(unfitted["transistor"], unfitted["model"])
    figures += ac_figures(ac_curves(runs, "transistor"), ac_curves(runs, "model"))

    for mode, (rms, timing) in fitted["step_mismatch"].items():
        figures.append((f"fit_step_{mode}_rms_mv", 1e3 * rms))
        figures.append((f"fit_step_{mode}_recovery_error_pct", 100 * timing))
    for mode in regulator_fit.FOLLOWER_MODES:
        figures.append((f"fit_shunt_{mode}_rms_mv", 1e3 * fitted["modes"][mode]["shunt"]["rms"]))
    kick, (spread, timing) = fitted["source_mismatch"]["kick"], fitted["source_mismatch"]["ramp"]
    figures += [("fit_source_kick_rms_mv", 1e3 * kick), ("fit_source_ramp_rms_mv", 1e3 * spread),
                ("fit_source_recovery_error_pct", 100 * timing)]
    for mode, (zout_error, psrr_error) in regulator_fit.fit_errors(data, fitted).items():
        figures.append((f"fit_zout_{mode}_error_db", zout_error))
        figures.append((f"fit_psrr_{mode}_error_db", psrr_error))
    figures += parameter_figures(values)
    measure.report(figures)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        measure.note(f"model_bench: {error}")
        sys.exit(1)
