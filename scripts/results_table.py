#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results_table.py  the datasheet's results table from a sign-off run
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

# ------------------------------------------------------------------------------
# Sources of the figures
# ------------------------------------------------------------------------------
LOGIC   = {"seqtb": "logic, Icarus", "flow": "logic, OpenROAD flow"}
MODEL   = {"model": "model against the extracted ota"}
ANALOG  = "extracted ota; other blocks schematic"
TYPICAL = "typ"


class TableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def read_rows(configs):
    """Every [[spec]] row of the configurations and their includes, by name, in order."""
    rows = {}
    for config in configs:
        config = Path(config)
        if not config.is_file():
            raise TableError(f"{config}: no such configuration")
        try:
            data = tomllib.loads(config.read_text())
        except tomllib.TOMLDecodeError as err:
            raise TableError(f"{config}: {err}") from None
        if "include" in data:
            rows.update(read_rows([data["include"]]))  # relative to the project root
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def read_values(path):
    """{row: [(where, value, unit)]} from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not signoff's values.csv (header {reader.fieldnames})")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path} line {number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path} line {number}: value is not finite")
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return values


def read_pending(path):
    """{row: reason} for the rows under spec in the pending list."""
    pending = {}
    for line in Path(path).read_text().splitlines():
        key, _, reason = line.partition("  ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            pending[parts[2]] = reason.strip()
    return pending


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def worst(row, figures):
    """The figure of a row's list that is furthest on the failing side: the least under a lone min,
    the greatest otherwise (under a max, or a min and max both)."""
    if not figures:
        raise TableError(f"row {row['name']}: no figure")
    pick = min if "min" in row and "max" not in row else max
    return pick(figures, key=lambda item: item[1])


def corner_of(where):
    return where.replace(",", " ").split()[0]


def limit_text(row, unit):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def number(value):
    return f"{value:.4g}"


def source_of(row):
    bench = row["figure"].split(".")[0]
    return LOGIC.get(bench) or MODEL.get(bench) or ANALOG


def status_of(row, met, pending):
    if met:
        return "met"
    if row.get("stretch"):
        return "missed (stretch row, gates nothing)"
    if row["name"] in pending:
        return "missed, pending"
    return "MISSED, not pending"


def holds(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def table_rows(rows, values, pending):
    """One line a row: name, limit, typical, worst (where), source, status."""
    lines = []
    for name, row in rows.items():
        if name not in values:
            raise TableError(f"row {name}: no figure in the run")
        figures = values[name]
        unit = row.get("unit", figures[0][2])
        at_typ = [item for item in figures if corner_of(item[0]) == TYPICAL]
        typical = number(worst(row, at_typ)[1]) if at_typ else "—"
        where, value, _ = worst(row, figures)
        met = all(holds(row, item[1]) for item in figures)
        lines.append((name, limit_text(row, unit), typical, f"{number(value)} ({where})",
                      source_of(row), status_of(row, met, pending)))
    return lines


def rst(lines, run):
    out = [".. Generated by scripts/results_table.py from " + run + "; do not edit.", "",
           ".. list-table:: Table 6. Results",
           "   :header-rows: 1",
           "   :widths: 16 12 10 22 20 20", "",
           "   * - Row", "     - Limit", "     - Typical", "     - Worst (where)", "     - Source",
           "     - Status"]
    for line in lines:
        out.append(f"   * - {line[0]}")
        out.extend(f"     - {cell}" for cell in line[1:])
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's results table from signoff's values.csv")
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--config", action="append", required=True, help="configuration(s) with the rows")
    parser.add_argument("--pending", required=True, help="signoff/pending")
    parser.add_argument("--run", required=True, help="the run, named in the table's first line")
    parser.add_argument("--out", required=True, help="the .rst file to write")
    args = parser.parse_args(argv)
    try:
        lines = table_rows(read_rows(args.config), read_values(args.values), read_pending(args.pending))
    except (TableError, OSError, KeyError) as err:
        print(f"results_table: {err}", file=sys.stderr)
        return 1
    Path(args.out).write_text(rst(lines, args.run))
    print(f"results_table: {len(lines)} rows from {args.values}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
