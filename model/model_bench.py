#!/usr/bin/env python3
"""Model bench: fit the regulator's model at this corner, then compare ERDR recovery with the transistors."""

import os
import subprocess
import sys

import regulator_fit

sys.path.insert(0, os.path.join(regulator_fit.ROOT, "benches"))
import measure  # noqa: E402
import post_reset  # noqa: E402

RESETS = {"fast": "benches/reset_fast.sp", "lp": "benches/reset_lp.sp"}
EDGES = ("falling", "rising")
PARALLEL_RUNS = 2


def reset_deck(header, cells, bench, regulator):
    path = os.path.join(regulator_fit.ROOT, bench)
    with open(path) as handle:
        title, body = handle.read().split("\n", 1)
    return f"{title}, {regulator} regulator\n.include {header}\n.include {cells}\n{body}"


def run_resets(folder, header, cells_by_regulator):
    """Both reset benches with each regulator, PARALLEL_RUNS at a time; the run folders by key."""
    jobs = []
    for regulator, cells in cells_by_regulator.items():
        for mode, bench in RESETS.items():
            run = os.path.join(folder, f"{regulator}_{mode}")
            os.makedirs(run, exist_ok=True)
            deck = os.path.join(run, "reset.sp")
            with open(deck, "w") as handle:
                handle.write(reset_deck(header, cells, bench, regulator))
            jobs.append(((regulator, mode), run, deck))

    folders, running = {}, []
    for key, run, deck in jobs:
        log = open(os.path.join(run, "reset.log"), "w")
        running.append((key, run, log, subprocess.Popen(["ngspice", "-b", deck], cwd=run, stdout=log,
                                                         stderr=subprocess.STDOUT)))
        if len(running) == PARALLEL_RUNS or key == jobs[-1][0]:
            for done_key, done_run, done_log, process in running:
                status = process.wait()
                done_log.close()
                if status != 0:
                    raise regulator_fit.FitError(f"reset run {done_run} ended with status {status}")
                folders[done_key] = done_run
            running = []
    return folders


def recovery_times(run):
    data = post_reset.read(run)
    pulses = post_reset.find_pulses(data)
    longest = post_reset.long_index(pulses)
    checked = [index for index in range(len(pulses)) if index != longest]
    edges = post_reset.line_edges(data, pulses)
    return post_reset.recovery_by_edge(data, pulses, edges, longest, checked)


def recovery_error(transistor, model):
    """Worst recovery difference over modes and edges, in % of the transistors' recovery in that mode.

    An edge whose ERDR kick barely leaves the 10 mV band recovers in a few ns or none, so each
    difference is taken against the mode's recovery time (its slower edge), the figure that the
    specification bounds.
    """
    worst = 0.0
    for mode in transistor:
        reference = max(transistor[mode].values())
        if reference <= 0:
            raise measure.MeasureError(f"the transistors' ERDR never leaves the band in {mode} mode")
        for edge in EDGES:
            worst = max(worst, 100 * abs(model[mode][edge] - transistor[mode][edge]) / reference)
    return worst


# printed units of the parameters, by the start of their names after any mode
UNITS = [("gm_id", 1.0, "per_v"), ("boost_gain", 1.0, "a_per_a"), ("c_", 1e12, "pf"), ("i_", 1e6, "ua"),
         ("offset", 1e3, "mv"), ("n_ut", 1e3, "mv"), ("r_", 1e-3, "kohm"), ("v_", 1.0, "v"), ("g", 1e3, "ms"),
         ("f", 1e-3, "khz"), ("bn_gm_id", 1.0, "per_v"), ("bn_current", 1e6, "ua"), ("bn_voltage", 1.0, "v"),
         ("vdd", 1.0, "v")]


def parameter_figures(values):
    figures = []
    for name, value in values.items():
        base = name.split("_", 1)[1] if name.startswith(("fast_", "lp_")) else name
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
        handle.write(regulator_fit.without_subckt(cells, "erdr_regulator"))
        handle.write(regulator_fit.model_subckt(values))

    runs = run_resets(folder, header, {"transistor": netlist, "model": model_cells})
    transistor = {mode: recovery_times(runs[("transistor", mode)]) for mode in RESETS}
    model = {mode: recovery_times(runs[("model", mode)]) for mode in RESETS}

    figures = []
    for mode in RESETS:
        for edge in EDGES:
            figures.append((f"recovery_{mode}_{edge}_transistor_ns", transistor[mode][edge]))
            figures.append((f"recovery_{mode}_{edge}_model_ns", model[mode][edge]))
    figures.append(("recovery_error_pct", recovery_error(transistor, model)))
    for mode, (rms, timing) in fitted["step_mismatch"].items():
        figures.append((f"fit_step_{mode}_rms_mv", 1e3 * rms))
        figures.append((f"fit_step_{mode}_recovery_error_pct", 100 * timing))
    for mode in regulator_fit.FOLLOWER_MODES:
        figures.append((f"fit_shunt_{mode}_rms_mv", 1e3 * fitted["modes"][mode]["shunt"]["rms"]))
        figures.append((f"fit_boost_{mode}_rms_ua", 1e6 * fitted["modes"][mode]["boost"]["rms"]))
    for mode, (zout_db, psrr_db) in regulator_fit.fit_errors(data, fitted).items():
        figures.append((f"fit_zout_{mode}_error_db", zout_db))
        figures.append((f"fit_psrr_{mode}_error_db", psrr_db))
    figures += parameter_figures(values)
    measure.report(figures)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        measure.note(f"model_bench: {error}")
        sys.exit(1)
