#!/usr/bin/env python3
"""Long records of the column: a shuffled run of fast and low-power frames, and AC on ERDR."""

import argparse
import json
import os
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frames as framing  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import regulator_fit  # noqa: E402
import reduce  # noqa: E402
from reduce import measure  # noqa: E402

RECORD_SAVES = ["mode_in", "rdrx_in", "rstx_in", "vdd", "xdut.rdr", "xdut.rst", "erdr", "erst"]
FAILURES = re.compile(r"\berror\b|aborted|timestep too small|singular matrix", re.IGNORECASE)


class SimulationError(Exception):
    """A simulation that did not finish."""


# regulator

def split_subckt(text, name):
    """The lines of one subcircuit (with the comment line just above it) and the rest of the netlist."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{re.escape(name)}\s", line.strip() + " ", re.IGNORECASE)]
    if len(starts) != 1:
        raise SimulationError(f"the netlist defines {name} {len(starts)} times, not once")
    start = starts[0]
    depth = 0
    for end in range(start, len(lines)):
        word = lines[end].strip().lower().split()[:1]
        if word == [".subckt"]:
            depth += 1
        elif word == [".ends"]:
            depth -= 1
            if depth == 0:
                break
    else:
        raise SimulationError(f"{name} has no .ends")
    if start > 0 and lines[start - 1].startswith("*"):
        start -= 1
    block = lines[start:end + 1]
    rest = lines[:start] + lines[end + 1:]
    return "\n".join(block) + "\n", "\n".join(rest) + "\n"


def regulator_subckt(folder, header, netlist):
    """SPICE text that puts the regulator's behavioural model, fitted at this corner, in place of
    erdr_regulator, and what it is."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    fit_folder = os.path.join(folder, "fit")
    os.makedirs(fit_folder, exist_ok=True)
    _, _, values = regulator_fit.characterise_and_fit(header, netlist, fit_folder, vdd)
    with open(netlist) as handle:
        block, _ = split_subckt(handle.read(), "erdr_regulator")
    kind = "extracted" if "extracted" in block.splitlines()[0].lower() else "schematic"
    corner = os.environ.get("SIGNOFF_CORNER", "this corner")
    return f"Verilog-A model fitted at {corner} to the {kind} regulator", regulator_fit.model_subckt(values)


# decks

def deck(title, body):
    # The harness and the levels it includes are found from the project root, which signoff
    # puts on ngspice's sourcepath.
    lines = [f"* {title}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             ".include leaves.spice",
             ".include regulator.spice",
             ".include benches/harness.spice",
             ""]
    return "\n".join(lines + body) + "\n"


def record_deck(frames, regulator):
    body = framing.sources(frames)
    names = reduce.COLUMNS[1:]
    saves = " ".join(f"v({node})" for node in RECORD_SAVES)
    saves += " " + " ".join(f"v(sn{k}) v(sel{k}_in)" for k in range(framing.PIXELS))
    body += ["",
             ".control",
             "set num_threads=1",
             "set numdgt=15",
             f"save {saves}",
             f"tran 1n {framing.stop_time(frames):.12g} 0 10n",
             "let rdr = v(xdut.rdr)",
             "let rst = v(xdut.rst)"]
    body += [f"let sel{k} = v(sel{k}_in)" for k in range(framing.PIXELS)]
    body += ["set wr_singlescale",
             "set wr_vecnames",
             f"wrdata record.txt {' '.join(names)}",
             ".endc",
             ".end"]
    count = {mode: sum(frame["mode"] == mode for frame in frames) for mode in framing.MODES}
    title = f"record: {count['fast']} fast and {count['lp']} low-power frames of the column, {regulator}"
    return deck(title, body)


def ac_deck(mode, regulator):
    level = "{vdd}" if mode == "fast" else "0"
    body = ["ven en_in 0 dc {vdd}",
            f"vmode mode_in 0 dc {level}",
            "vrdrx rdrx_in 0 dc {vdd}",
            "vrstx rstx_in 0 dc {vdd}",
            "vsel0 sel0_in 0 dc {vdd}"]
    body += [f"vsel{k} sel{k}_in 0 dc 0" for k in range(1, framing.PIXELS)]
    body += ["",
             "* AC test current into ERDR, no DC",
             "iprobe 0 erdr dc 0 ac 0",
             "",
             ".control",
             "set num_threads=1",
             "set numdgt=15",
             "set wr_singlescale",
             "set wr_vecnames",
             "alter vsupply ac = 1",
             "ac dec 20 1 100meg",
             "let erdr_mag = mag(v(erdr))",
             "let vdd_mag = mag(v(vdd))",
             f"wrdata psrr_{mode}.txt erdr_mag vdd_mag",
             "alter vsupply ac = 0",
             "alter iprobe ac = 1",
             "ac dec 20 1 100meg",
             "let zout_mag = mag(v(erdr))",
             f"wrdata zout_{mode}.txt zout_mag",
             ".endc",
             ".end"]
    name = "fast" if mode == "fast" else "low-power"
    return deck(f"ac_{mode}: PSRR and output impedance of ERDR, {name} mode, reset held, {regulator}", body)


# runs

def start(folder, name):
    log = open(os.path.join(folder, f"{name}.log"), "w")
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(folder, name, process, outputs):
    code = process.wait()
    with open(os.path.join(folder, f"{name}.log"), errors="replace") as handle:
        failures = [line.strip() for line in handle if FAILURES.search(line)]
    if code != 0:
        raise SimulationError(f"{name}: ngspice exited with {code}")
    if failures:
        raise SimulationError(f"{name}: {failures[0]}")
    for output in outputs:
        if not os.path.isfile(os.path.join(folder, output)):
            raise SimulationError(f"{name}: {output} was not written")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--per-mode", type=int, default=framing.PER_MODE)
    parser.add_argument("--seed", type=int, default=framing.SEED)
    args = parser.parse_args(argv)

    began = time.monotonic()
    folder = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    frames = framing.make_frames(args.seed, args.per_mode)
    regulator, text = regulator_subckt(folder, os.environ["SIGNOFF_HEADER"], netlist)
    with open(netlist) as handle:
        _, leaves = split_subckt(handle.read(), "erdr_regulator")

    decks = {"record": record_deck(frames, regulator)}
    decks.update({f"ac_{mode}": ac_deck(mode, regulator) for mode in framing.MODES})
    files = {"regulator.spice": f"* {regulator}\n{text}", "leaves.spice": leaves}
    files.update({f"{name}.sp": text for name, text in decks.items()})
    for name, content in files.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(content)

    # the long transient beside the two short AC runs, two simulations at a time
    try:
        record = start(folder, "record")
        try:
            for mode in framing.MODES:
                finish(folder, f"ac_{mode}", start(folder, f"ac_{mode}"), [f"psrr_{mode}.txt", f"zout_{mode}.txt"])
        except SimulationError:
            record.kill()
            record.wait()
            raise
        finish(folder, "record", record, ["record.txt"])

        data = reduce.read_record(folder)
        if data["time"][-1] < framing.stop_time(frames) * (1 - 1e-9):
            raise SimulationError(f"record stops at {data['time'][-1]:g} s")
        reads = reduce.frame_reads(data, [frame["mode"] for frame in frames])
        reduce.write_reads(os.path.join(folder, "reads.txt"), reads)
        figures = reduce.record_figures(data, reads)
        for mode in framing.MODES:
            figures += reduce.ac_figures(folder, mode)
        lines = measure.format_figures(figures)
    except (SimulationError, measure.MeasureError) as error:
        measure.note(f"run_records: {error}")
        return 1

    with open(os.path.join(folder, "figures.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    about = {"regulator": regulator, "corner": os.environ.get("SIGNOFF_CORNER", ""), "seed": args.seed,
             "per_mode": args.per_mode, "minutes": (time.monotonic() - began) / 60}
    with open(os.path.join(folder, "about.json"), "w") as handle:
        json.dump(about, handle, indent=1)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
