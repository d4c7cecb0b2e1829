#!/usr/bin/env python3
"""gm/ID, ft and inverter delay tables of the g5v0d10v5 devices from ngspice sweeps."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

LIBRARY = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/combined/sky130.lib.spice")
OPTIONS = ".option gmin=1e-15 abstol=1e-15 reltol=1e-4"
DEVICES = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
LENGTHS = (0.5, 1, 2)
WIDTH = 10.0
VDS = 1.0
VGS_STOP = 3.3
VGS_STEP = 0.01
LOADS = (10e-15, 22e-15, 47e-15, 100e-15, 220e-15, 470e-15, 1e-12)
INVERTER = {"wn": 1.0, "wp": 2.5, "l": 0.5}
SUMMARY_GM_ID = (15, 10, 5)

# below this the sweep reaches the leakage floor, where gm/ID means little
USEFUL_ID_PER_UM = 1e-10
SUMMARY_ID_PER_SQUARE = (1e-8, 1e-7, 1e-6)
CORNERS = ("tt", "ss", "ff")

# device parameters saved from the sweep, in the order wrdata writes them
QUANTITIES = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo", "vdsat")


def junction(width):
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def length_label(length):
    return f"{length:g}" if length != int(length) else f"{int(length)}"


def run_ngspice(out, name, text):
    """Write decks/NAME.sp, run it from OUT and keep its log in raw/NAME.log."""
    deck_path = out / "decks" / f"{name}.sp"
    log_path = out / "raw" / f"{name}.log"
    deck_path.write_text(text)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path.relative_to(out))], cwd=out,
                                stdout=log, stderr=subprocess.STDOUT)
    log_text = text_of(log_path)
    if result.returncode != 0 or "simulation(s) aborted" in log_text or "Error:" in log_text:
        raise RuntimeError(f"ngspice failed on {deck_path} (see {log_path})")
    return log_text


def text_of(path):
    return path.read_text(errors="replace")


# device sweep deck

def sweep_deck(device, corner, temp):
    model = DEVICES[device]
    sign = 1 if device == "nfet" else -1
    lines = [f"* {device} gm/ID sweep, W = {WIDTH:g} um, |Vds| = {VDS:g} V",
             f".lib {LIBRARY} {corner}", OPTIONS, f".temp {temp:g}", "vg g 0 0"]
    saves = []
    for index, length in enumerate(LENGTHS):
        lines.append(f"vd{index} d{index} 0 {sign * VDS:g}")
        lines.append(f"xm{index} d{index} g 0 0 {model} w={WIDTH:g} l={length:g} {junction(WIDTH)}")
        saves += [f"@m.xm{index}.m{model}[{quantity}]" for quantity in QUANTITIES]
    lines.append(".save " + " ".join(saves))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vg 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g}"]
    lines.append(f"wrdata raw/{device}_sweep.txt " + " ".join(saves))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def device_tables(device, corner, temp, out):
    raw = out / "raw" / f"{device}_sweep.txt"
    raw.unlink(missing_ok=True)
    run_ngspice(out, f"{device}_sweep", sweep_deck(device, corner, temp))
    if not raw.exists():
        raise RuntimeError(f"ngspice wrote no {raw}")
    data = np.loadtxt(raw, skiprows=1, ndmin=2)
    expected = int(round(VGS_STOP / VGS_STEP)) + 1
    if data.shape[0] != expected or data.shape[1] != 1 + len(LENGTHS) * len(QUANTITIES):
        raise RuntimeError(f"{raw} has shape {data.shape}, expected {expected} rows")

    tables = {}
    vgs = np.abs(data[:, 0])
    for index, length in enumerate(LENGTHS):
        column = 1 + index * len(QUANTITIES)
        values = dict(zip(QUANTITIES, data[:, column:column + len(QUANTITIES)].T))
        current = np.abs(values["id"])
        valid = current > 0
        current = np.where(valid, current, np.nan)
        cgg = np.abs(values["cgg"]) + np.abs(values["cgso"]) + np.abs(values["cgdo"]) + np.abs(values["cgbo"])
        table = np.column_stack([
            vgs,
            current / WIDTH,
            np.abs(values["gm"]) / current,
            np.abs(values["gds"]) / current,
            np.abs(values["gm"]) / (2 * math.pi * cgg),
            np.abs(values["vdsat"]),
        ])
        if not np.isfinite(table).all():
            raise RuntimeError(f"{device} L={length:g}: table holds non-finite entries")
        path = out / f"{device}_L{length_label(length)}.csv"
        np.savetxt(path, table, delimiter=",", fmt="%.6g",
                   header="vgs,id_per_um,gm_id,gds_id,ft_hz,vdsat", comments="")
        tables[length] = table
    return tables


# inverter delay deck

def inverter_deck(corner, temp, vdd):
    wn, wp, length = INVERTER["wn"], INVERTER["wp"], INVERTER["l"]
    lines = [f"* g5v0d10v5 inverter delay, wn {wn:g} wp {wp:g} l {length:g}",
             f".lib {LIBRARY} {corner}", OPTIONS, f".temp {temp:g}",
             f"vdd vdd 0 {vdd:g}",
             f"vin in 0 pulse(0 {vdd:g} 1n 200p 200p 20n 40n)"]
    for index, load in enumerate(LOADS):
        lines.append(f"xp{index} out{index} in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={wp:g} l={length:g} {junction(wp)}")
        lines.append(f"xn{index} out{index} in 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={wn:g} l={length:g} {junction(wn)}")
        lines.append(f"cl{index} out{index} 0 {load:g}")
    half = vdd / 2
    lines += [".control", "set num_threads=1", "tran 5p 41n"]
    for index in range(len(LOADS)):
        lines.append(f"meas tran tphl{index} trig v(in) val={half:g} rise=1 targ v(out{index}) val={half:g} fall=1")
        lines.append(f"meas tran tplh{index} trig v(in) val={half:g} fall=1 targ v(out{index}) val={half:g} rise=1")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def inverter_table(corner, temp, vdd, out):
    log = run_ngspice(out, "inverter_delay", inverter_deck(corner, temp, vdd))
    measured = {}
    for line in log.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) >= 2 and parts[0].startswith(("tphl", "tplh")) and parts[0][4:].isdigit():
            try:
                measured[parts[0]] = float(parts[1])
            except ValueError:
                pass
    rows = []
    for index, load in enumerate(LOADS):
        fall, rise = measured.get(f"tphl{index}"), measured.get(f"tplh{index}")
        if fall is None or rise is None or not (0 < fall < 20e-9 and 0 < rise < 20e-9):
            raise RuntimeError(f"inverter delay missing or failed at {load:g} F (see raw/inverter_delay.log)")
        rows.append((load, fall, rise))
    table = np.array(rows)
    np.savetxt(out / "inverter_delay.csv", table, delimiter=",", fmt="%.6g",
               header="load_f,tphl_s,tplh_s", comments="")
    return table


# designer summary

def crossing(x, y, target):
    """First x at which y, swept along x, reaches target (linear interpolation)."""
    above = np.nonzero(y >= target)[0] if y[-1] > y[0] else np.nonzero(y <= target)[0]
    if len(above) == 0 or above[0] == 0:
        return float("nan")
    high = above[0]
    low = high - 1
    return float(x[low] + (target - y[low]) * (x[high] - x[low]) / (y[high] - y[low]))


def summary_text(tables, inverter, corner, temp, vdd):
    lines = [f"g5v0d10v5 sizing summary, {corner} corner, {temp:g} C, W = {WIDTH:g} um, |Vds| = {VDS:g} V, Vsb = 0",
             "Cgg in ft includes the overlap capacitances.", ""]
    for device, by_length in tables.items():
        lines.append(f"{device}: gm/ID against inversion level")
        lines.append(f"{'L (um)':>7} {'gm/ID':>7} {'|Vgs| (V)':>10} {'ID/W (A/um)':>12} {'ft (Hz)':>10} {'gds/ID':>8}")
        for length, table in by_length.items():
            vgs, id_per_um, gm_id, gds_id, ft = table[:, 0], table[:, 1], table[:, 2], table[:, 3], table[:, 4]
            useful = np.nonzero(id_per_um >= USEFUL_ID_PER_UM)[0]
            peak = int(useful[np.argmax(gm_id[useful])])
            lines.append(f"{length:>7g} {gm_id[peak]:>7.1f} {vgs[peak]:>10.3f} {id_per_um[peak]:>12.3g} "
                         f"{ft[peak]:>10.3g} {gds_id[peak]:>8.3f}   (peak above {USEFUL_ID_PER_UM:g} A/um)")
            strong = slice(peak, None)
            for target in SUMMARY_GM_ID:
                if target >= gm_id[peak]:
                    continue
                point = crossing(vgs[strong], gm_id[strong], target)
                if math.isnan(point):
                    continue
                row = [np.interp(point, vgs, column) for column in (id_per_um, ft, gds_id)]
                lines.append(f"{length:>7g} {target:>7.1f} {point:>10.3f} {row[0]:>12.3g} {row[1]:>10.3g} {row[2]:>8.3f}")
        lines.append("")
        lines.append(f"{device}: |Vgs| and gm/ID at a given current per square (ID / (W/L))")
        lines.append(f"{'L (um)':>7} {'ID/sq (A)':>10} {'|Vgs| (V)':>10} {'gm/ID':>7}")
        for length, table in by_length.items():
            vgs, id_per_um, gm_id = table[:, 0], table[:, 1], table[:, 2]
            for per_square in SUMMARY_ID_PER_SQUARE:
                point = crossing(vgs, id_per_um, per_square / length)
                lines.append(f"{length:>7g} {per_square:>10.0e} {point:>10.3f} {np.interp(point, vgs, gm_id):>7.1f}")
        lines.append("")
    wn, wp, length = INVERTER["wn"], INVERTER["wp"], INVERTER["l"]
    lines.append(f"inverter wn {wn:g} wp {wp:g} l {length:g} at {vdd:g} V, input edges 200 ps, 50% to 50%")
    lines.append(f"{'load (F)':>9} {'tphl (ns)':>10} {'tplh (ns)':>10}")
    for load, fall, rise in inverter:
        lines.append(f"{load:>9.3g} {fall * 1e9:>10.3f} {rise * 1e9:>10.3f}")
    lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--corner", choices=CORNERS, default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=3.3)
    args = parser.parse_args()

    if not os.path.isfile(LIBRARY):
        print(f"sizing_tables: no SKY130 library at {LIBRARY} (is PDK_ROOT set?)", file=sys.stderr)
        return 1

    out = pathlib.Path(args.out).resolve()
    (out / "decks").mkdir(parents=True, exist_ok=True)
    (out / "raw").mkdir(exist_ok=True)

    # three ngspice runs at most, one thread each
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        sweeps = {device: pool.submit(device_tables, device, args.corner, args.temp, out) for device in DEVICES}
        delay = pool.submit(inverter_table, args.corner, args.temp, args.vdd, out)
        try:
            tables = {device: future.result() for device, future in sweeps.items()}
            inverter = delay.result()
        except (RuntimeError, OSError, ValueError) as error:
            print(f"sizing_tables: {error}", file=sys.stderr)
            return 1

    (out / "summary.txt").write_text(summary_text(tables, inverter, args.corner, args.temp, args.vdd))
    print(f"tables written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
