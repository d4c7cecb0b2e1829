#!/usr/bin/env python3
"""Electrical characteristics table of the datasheet from sign-off runs' spec/table.md and spec/values.csv."""

import argparse
import csv
import pathlib
import re
import sys

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"(met|missed|measured|not measured)(?: on the (schematic|layout|model))?( \(stretch\))?")
SOURCES = {"schematic": "schematic", "layout": "extracted layout", "model": "model"}
TYPICAL = "tt"


class TableError(Exception):
    """A run folder that cannot be read."""


def cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise TableError(f"not a table line: {line!r}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_rows(path):
    """The rows of table.md, in order, as dicts keyed by its header."""
    try:
        lines = [line.strip() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise TableError(f"{path} is missing") from None
    if len(lines) < 2 or cells(lines[0]) != HEADER or set("".join(cells(lines[1]))) - set("-:"):
        raise TableError(f"{path}: not a spec table")

    rows = []
    for number, line in enumerate(lines[2:], 3):
        fields = cells(line)
        if len(fields) != len(HEADER):
            raise TableError(f"{path} line {number}: {len(fields)} cells under a header of {len(HEADER)}")
        row = dict(zip(HEADER, fields))
        match = STATUS.fullmatch(row["Status"])
        if not match:
            raise TableError(f"{path} line {number}: unknown status {row['Status']!r}")
        row["result"], row["on"], row["stretch"] = match.group(1), match.group(2), bool(match.group(3))
        rows.append(row)
    return rows


def read_values(path):
    """[(row, where, value, unit, netlist)] of values.csv, in order."""
    try:
        handle = open(path, newline="")
    except FileNotFoundError:
        raise TableError(f"{path} is missing") from None
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: not a values table")
        records = []
        for fields in reader:
            if len(fields) != 5:
                raise TableError(f"{path} line {reader.line_num}: {len(fields)} fields, not 5")
            try:
                value = float(fields[2])
            except ValueError:
                raise TableError(f"{path} line {reader.line_num}: cannot read {fields[2]!r} as a number") from None
            if value != value:
                raise TableError(f"{path} line {reader.line_num}: the value is not a number")
            if fields[4] not in SOURCES:
                raise TableError(f"{path} line {reader.line_num}: unknown netlist {fields[4]!r}")
            records.append((fields[0], fields[1], value, fields[3], fields[4]))
    return records


def grouped(records):
    groups = {}
    for record in records:
        groups.setdefault(record[0], []).append(record)
    return list(groups.values())


def same(text, value):
    """A figure printed to five significant digits, as table.md prints it."""
    return text != "" and float(text) == float(f"{value:.5g}")


def join(folder):
    """Each measured row of table.md with its records from values.csv."""
    folder = pathlib.Path(folder)
    rows = read_rows(folder / "table.md")
    groups = grouped(read_values(folder / "values.csv"))

    joined = []
    for row in rows:
        if row["result"] == "not measured":
            joined.append((row, []))
            continue
        if not groups:
            raise TableError(f"{folder}: no values for {row['Row']!r}")
        records = groups.pop(0)
        values = [record[2] for record in records]
        if not (same(row["Least"], min(values)) and same(row["Greatest"], max(values))):
            raise TableError(f"{folder}: {records[0][0]} in values.csv does not match {row['Row']!r} in table.md")
        if {record[3] for record in records} != {row["Unit"]}:
            raise TableError(f"{folder}: {records[0][0]} has another unit than table.md gives")
        sources = {record[4] for record in records}
        if row["on"] and sources != {row["on"]}:
            raise TableError(f"{folder}: {records[0][0]} is on the {row['on']} in table.md, {sources} in values.csv")
        joined.append((row, records))
    if groups:
        raise TableError(f"{folder}: values.csv holds {groups[0][0][0]}, which table.md does not list")
    return joined


def typical(records):
    """The tt figure; a mismatch row gives the mean of its mean - 3 sigma and mean + 3 sigma records."""
    found = {}
    for _, where, value, _, _ in records:
        if where.split(",")[0].strip() == TYPICAL:
            found.setdefault(where, set()).add(value)
    if not found:
        return None
    if len(found) > 1:
        raise TableError(f"{records[0][0]}: more than one typical case ({', '.join(found)})")
    where, values = next(iter(found.items()))
    if "3sigma" in where:
        if len(values) != 2:
            raise TableError(f"{records[0][0]}: {where} has {len(values)} records, not mean - 3 sigma and mean + 3 sigma")
        return sum(values) / 2
    if len(values) != 1:
        raise TableError(f"{records[0][0]}: {len(values)} different figures at {where}")
    return values.pop()


def limit_text(row):
    text = row["Limit"].replace("at least ", "min ").replace("at most ", "max ")
    if text == "no limit":
        text = "stated"
    return text + (" (stretch)" if row["stretch"] else "")


def lines_of(entries, netlists=None):
    """One list-table row for each description, rows of equal description merged. netlists names
    the netlist of a row (by its name in values.csv) or of a run folder where signoff's label
    does not say what was simulated."""
    netlists = netlists or {}
    merged = {}
    for row, records, *folder in entries:
        item = merged.setdefault(row["Row"], {"rows": [], "records": [], "names": set(), "folders": set()})
        item["names"].update(record[0] for record in records)
        item["folders"].update(folder)
        item["rows"].append(row)
        item["records"] += [record for record in records if record[1:] not in [kept[1:] for kept in item["records"]]]

    lines = []
    for description, item in merged.items():
        rows, records = item["rows"], item["records"]
        limits = list(dict.fromkeys(limit_text(row) for row in rows))
        results = list(dict.fromkeys(row["result"] for row in rows))
        if records:
            values = [record[2] for record in records]
            corners = {record[1].split(",")[0].strip() for record in records}
            middle = typical(records)
            low, high = (f"{min(values):.5g}", f"{max(values):.5g}") if corners != {TYPICAL} else ("", "")
            source = ", ".join(dict.fromkeys(SOURCES[record[4]] for record in records))
            for key in sorted(item["names"]) + sorted(item["folders"]):
                if key in netlists:
                    source = netlists[key]
                    break
            if any("3sigma" in record[1] for record in records):
                description += " (min and max are mean -/+ 3 sigma)"
        else:
            middle, low, high, source = None, "", "", ""
        cells = [description, low, "" if middle is None else f"{middle:.5g}", high, rows[0]["Unit"],
                 ", ".join(limits), ", ".join(results), source]
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines


def table(folders, netlists=None):
    entries = []
    for folder in folders:
        entries += [(row, records, str(folder)) for row, records in join(folder)]
    head = [
        f".. Generated by tools/datasheet_table.py (make datasheet-table) from the signoff run folders "
        f"{', '.join(str(folder) for folder in folders)}; edit the script, not this file.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 40 9 9 9 9 14 10 12",
        "",
        "   * - Parameter",
        "     - Min",
        "     - Typ (tt)",
        "     - Max",
        "     - Unit",
        "     - Limit",
        "     - Result",
        "     - Netlist",
    ]
    return "\n".join(head + lines_of(entries, netlists)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="spec folders of signoff runs, such as build/signoff/logdrive/spec")
    parser.add_argument("--out", required=True)
    parser.add_argument("--netlist", action="append", default=[], metavar="KEY=TEXT",
                        help="netlist text for a row name or a run folder, in place of signoff's label")
    args = parser.parse_args(argv)
    try:
        netlists = {}
        for item in args.netlist:
            key, separator, text = item.partition("=")
            if not separator or not key or not text:
                raise TableError(f"--netlist {item!r} is not KEY=TEXT")
            netlists[key] = text
        text = table(args.folders, netlists)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
