#!/usr/bin/env python3
"""Supply current by branch, averaged over the normal periods of reset_fast and reset_lp."""

# Runs as a command bench of tools/supply_branches.toml on the schematics (--schematic), because
# device currents are read by instance name and extraction renames the devices. Every MOSFET with
# its drain or source on VDD is saved, and the branches below add them up. Their sum is checked
# against the current of the supply pin, so a device left out shows as a failure, not as a gap.

import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import post_reset  # noqa: E402

RESETS = {"fast": "benches/reset_fast.sp", "lp": "benches/reset_lp.sp"}
PIXELS = 8

# instance path in the testbench, the block's netlist
BLOCKS = [("xbias", "benches/bias_mirror.spice", "bias_mirror"),
          ("xdut.xreg", "spice/erdr_regulator.spice", "erdr_regulator"),
          ("xdut.xrdr", "spice/rdr_driver.spice", "rdr_driver"),
          ("xdut.xrst", "spice/rst_driver.spice", "rst_driver")]
BLOCKS += [(f"xdut.xcol.xrow{k}", "spice/pixel.spice", "pixel") for k in range(PIXELS)]

# figure name, branch, block, instance pattern; the first match wins
BRANCHES = [
    ("bias", "IBIAS and the bench mirror's reference leg", "bias_mirror", r"."),
    ("timed", "timed source", "erdr_regulator", r"xit\d|xit_|xramp"),
    ("standing", "standing source Is", "erdr_regulator", r"xis\d|xis_fast\d|xis_"),
    ("tail", "OTA tail", "erdr_regulator", r"xtail"),
    ("reference", "PMOS reference leg", "erdr_regulator", r"xbp$|xbpc$"),
    ("timer", "start-up timer", "erdr_regulator", r"xtimer|xboot|xref_boot"),
    ("logic", "regulator logic and ties", "erdr_regulator", r"."),
    ("rdr_driver", "RDR driver", "rdr_driver", r"."),
    ("rst_driver", "RST driver", "rst_driver", r"."),
    ("column", "column load, through the selected pixel", "pixel", r"."),
]

MOSFET = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_g5v0d10v5)\b", re.I)


def supply_devices(path, subckt):
    """(instance, model) of every MOSFET of one subcircuit with its drain or source on VDD."""
    with open(path) as handle:
        text = handle.read()
    match = re.search(rf"^\.subckt\s+{subckt}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise measure.MeasureError(f"{path}: no subcircuit {subckt}")
    found = []
    for line in match.group(0).splitlines():
        device = MOSFET.match(line.strip())
        if device and "VDD" in (device.group(2).upper(), device.group(4).upper()):
            found.append((device.group(1).lower(), device.group(6).lower()))
    if not found:
        raise measure.MeasureError(f"{path}: {subckt} has no device on VDD")
    return found


def branch_of(block, instance):
    for figure, _, owner, pattern in BRANCHES:
        if owner == block and re.match(pattern, instance):
            return figure
    raise measure.MeasureError(f"{block}.{instance} belongs to no branch")


def probes(root=ROOT):
    """[(vector, branch)] of every saved device current."""
    found = []
    for path, file, subckt in BLOCKS:
        for instance, model in supply_devices(os.path.join(root, file), subckt):
            found.append((f"@m.{path}.{instance}.m{model}[id]", branch_of(subckt, instance)))
    return found


def branch_deck(header, cells, bench, vectors):
    with open(os.path.join(ROOT, bench)) as handle:
        title, body = handle.read().split("\n", 1)
    body = body.replace(".include benches/", f".include {ROOT}/benches/")
    saves = "\n".join(f"save {vector}" for vector in vectors)
    lets = "\n".join(f"let branch{index} = abs({vector})" for index, vector in enumerate(vectors))
    names = " ".join(f"branch{index}" for index in range(len(vectors)))
    body, count = re.subn(r"^(tran .*)$", lambda m: f"{saves}\n{m.group(1)}", body, count=1, flags=re.M)
    body, ends = re.subn(r"^\.endc", f"{lets}\nwrdata branches.txt {names}\n.endc", body, count=1, flags=re.M)
    if count != 1 or ends != 1:
        raise measure.MeasureError(f"{bench}: no tran line or no .endc")
    return f"{title}, supply by branch\n.include {header}\n.include {cells}\n{body}"


def averages(folder, branches):
    """Mean current of each branch and of the supply pin over the normal periods, in A."""
    data = post_reset.read(folder)
    pulses = post_reset.find_pulses(data)
    longest = post_reset.long_index(pulses)
    if longest < 2:
        raise measure.MeasureError("the long reset comes before the second pulse, so there is no supply window")
    start, stop = pulses[1]["rise"], pulses[longest]["rise"]
    columns = ["time"] + [f"branch{index}" for index in range(len(branches))]
    currents = measure.read_table(os.path.join(folder, "branches.txt"), columns, axis="time")
    totals = {}
    for index, branch in enumerate(branches):
        value = measure.mean(currents["time"], currents[f"branch{index}"], start, stop)
        totals[branch] = totals.get(branch, 0.0) + value
    return totals, measure.mean(data["time"], data["isupply"], start, stop)


def check_sum(totals, pin, tolerance=0.02):
    added = sum(totals.values())
    if pin <= 0 or abs(added - pin) > tolerance * pin:
        raise measure.MeasureError(f"branches add up to {1e6 * added:.3f} uA against {1e6 * pin:.3f} uA at the pin")


def main():
    folder = measure.run_folder([])
    header, netlist = os.environ.get("SIGNOFF_HEADER", ""), os.environ.get("SIGNOFF_NETLIST", "")
    if not os.path.isfile(header) or not os.path.isfile(netlist):
        raise measure.MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the run's files")
    found = probes()
    vectors = [vector for vector, _ in found]
    branches = [branch for _, branch in found]
    figures = []
    for mode, bench in RESETS.items():
        run = os.path.join(folder, mode)
        os.makedirs(run, exist_ok=True)
        deck = os.path.join(run, "branches.sp")
        with open(deck, "w") as handle:
            handle.write(branch_deck(header, netlist, bench, vectors))
        with open(os.path.join(run, "branches.log"), "w") as log:
            status = subprocess.run(["ngspice", "-b", deck], cwd=run, stdout=log, stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise measure.MeasureError(f"{deck} ended with status {status}")
        totals, pin = averages(run, branches)
        check_sum(totals, pin)
        for figure, _, _, _ in BRANCHES:
            figures.append((f"{mode}_{figure}_ua", 1e6 * totals.get(figure, 0.0)))
        figures.append((f"{mode}_total_ua", 1e6 * pin))
    measure.report(figures)
    with open(os.path.join(folder, "supply_branches.txt"), "w") as handle:
        handle.write("\n".join(measure.format_figures(figures)) + "\n")


PAGE = """Supply current by branch
=======================

.. Generated by tools/supply_branches.py (make supply-branches); do not edit by hand.

The supply current of each branch, averaged over the normal periods of the reset testbenches, in
the same window as supply_ua (one row always selected, so the column load draws its current). Each
figure is the mean drain current of the MOSFETs of that branch with a terminal on VDD, read from
the transient, and the branches add up to the current of the VDD pin within 2 %. Device currents
are read by instance name, so this page comes from the schematics at tt, not from the extracted
layout. The figures come from ``{command}``, run on the commit that last changed this page.

.. list-table:: Supply current by branch at tt, schematic (uA)
   :header-rows: 1

   * - Branch
     - Fast
     - Low-power
{rows}
"""


def table(values):
    """Rows of the page from a run's figures."""
    rows = []
    for figure, name, _, _ in BRANCHES:
        fast, lp = values[f"fast_{figure}_ua"], values[f"lp_{figure}_ua"]
        if max(fast, lp) >= 0.005:
            rows.append(f"   * - {name}\n     - {fast:.2f}\n     - {lp:.2f}")
    rows.append(f"   * - supply pin\n     - {values['fast_total_ua']:.2f}\n     - {values['lp_total_ua']:.2f}")
    return rows


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--page", help="write the branch table from a run's run.log into this page")
    parser.add_argument("--run", help="folder of the run whose figures make the page")
    parser.add_argument("--command", help="the command that made the run, named on the page")
    args = parser.parse_args()
    try:
        if args.page:
            log = os.path.join(args.run, "supply_branches.txt")
            names = [f"{mode}_{figure}_ua" for mode in RESETS for figure, _, _, _ in BRANCHES]
            names += [f"{mode}_total_ua" for mode in RESETS]
            values = measure.read_values(log, names)
            with open(args.page, "w") as handle:
                handle.write(PAGE.format(command=args.command, rows="\n".join(table(values))))
        else:
            main()
    except measure.MeasureError as error:
        measure.note(f"supply_branches: {error}")
        sys.exit(1)
