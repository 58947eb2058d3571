#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# steps.py  settle bench swept over the output step
# ------------------------------------------------------------------------------
import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings import figures, revision, verdict  # noqa: E402
from signoff_runs import RowError, limit_text, margin, netlists, spec_rows  # noqa: E402
from wrdata import read_rows  # noqa: E402

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "crossings/furrow-slew-crossings.toml"
BENCH  = "settle"
LABEL  = "steps"

CORNERS = ("typ", "slow_cold", "fast", "ff_1v32_85c")
STEPS   = (0.05, 0.1, 0.2, 0.3, 0.6, 0.9, 1.2)

# The input steps from -full_scale to +full_scale on each side, and the stage doubles it.
STEP_PER_FULL_SCALE = 8
STEP_TOLERANCE      = 0.02     # measured step against the one asked for, share of the step

# rows held at every step
SETTLING_ROW  = "settling"
BOOST_OFF_ROW = "boost_off"

# period: end-of-phase error, long-run reference
PERIODS = ((2, "e2", "ref2"), (3, "e3", "ref3"))

# The deck reads the boost's timing and writes its waveform in period 3 alone.
BOOST_PERIOD = 3
BOOST_ON     = "boost_on_ns"
BOOST_OFF    = "boost_off_ns"
SETTLING     = "error_pct"
FINAL        = "final3"
WAVE         = "wave_normal.txt"
NEVER_NS     = 9999


class StepError(Exception):
    """A run of the sweep that gave no measurement."""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def full_scale(step):
    return f"{step / STEP_PER_FULL_SCALE:g}"


def run_folder(out, corner, step):
    return Path(out) / "runs" / corner / f"{step:g}"


def command(config, corner, step, folder, schematic):
    words = ["signoff", "sim", config, BENCH, "--corner", corner, "--samples", "0", "-j", "1",
             "--at", f"full_scale={full_scale(step)}", "--out", str(folder)]
    return words + ["--schematic"] * schematic


def simulate(config, corner, step, out, schematic):
    """signoff's output and exit status for one corner and step; its log goes beside the runs."""
    folder = run_folder(out, corner, step)
    log = Path(out) / "logs" / f"{corner}_{step:g}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    try:
        done = subprocess.run(command(config, corner, step, folder, schematic), cwd=ROOT,
                              capture_output=True, text=True)
        output, code = done.stdout + done.stderr, done.returncode
    except OSError as error:
        output, code = str(error), -1
    log.write_text(output)
    return output, code, time.monotonic() - began


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def single(found, name):
    values = found.get(name)
    if not values:
        raise StepError(f"no value for {name}")
    if len(values) != 1 or not math.isfinite(values[0]):
        raise StepError(f"{name} printed as {', '.join(f'{value:g}' for value in values)}")
    return values[0]


def deck_time(deck, name):
    """A phase-2 instant of period 3 that the deck's step reads set with `let NAME = Tn`."""
    match = re.search(rf"(?m)^\s*let\s+{name}\s*=\s*([0-9.]+)n\b", deck)
    if not match:
        raise StepError(f"run.sp sets no 'let {name} = ...n'")
    return float(match[1]) * 1e-9


def overshoot_mv(run, final):
    """How far the differential output goes past final in the deck's phase-2 window of period 3."""
    deck = (run / "run.sp").read_text(errors="replace") if (run / "run.sp").is_file() else ""
    start, stop = deck_time(deck, "from"), deck_time(deck, "band_to")
    path = run / WAVE
    if not path.is_file():
        raise StepError(f"{WAVE} is missing")
    names = tuple(path.read_text(errors="replace").split("\n", 1)[0].split())
    if not {"time", "outp", "outn"} <= set(names):
        raise StepError(f"{WAVE} has no time, outp and outn columns")
    data = np.array(read_rows(path, StepError, LABEL, len(names), header=names))
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise StepError(f"{WAVE} holds {len(data)} rows or a value that is no number")
    wave = dict(zip(names, data.T))
    instants, differential = wave["time"], wave["outp"] - wave["outn"]
    if np.any(np.diff(instants) <= 0) or instants[0] > start or instants[-1] < stop:
        raise StepError(f"{WAVE} does not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns in rising time")
    window = (instants >= start) & (instants <= stop)
    direction = 1 if final > np.interp(start, instants, differential) else -1
    return max(0.0, float(np.max((differential[window] - final) * direction))) * 1e3


def measure(out, corner, step, output, code):
    """One result a period of one run, or StepError."""
    folder = run_folder(out, corner, step)
    found = figures(folder) if code in (0, 1) else {}
    if fault := verdict(BENCH, corner, output, code, found):
        raise StepError(fault)
    runs = sorted(path.parent for path in (folder / "spec" / BENCH).glob("*/run.log"))
    if len(runs) != 1:
        raise StepError(f"{len(runs)} {BENCH} runs in {folder}, expected one")

    references = {period: single(found, reference) for period, _, reference in PERIODS}
    low, high = min(references.values()), max(references.values())
    if not low < 0 < high:
        raise StepError(f"the long run's outputs {low:g} and {high:g} V are not of opposite sign")
    measured = high - low
    if abs(measured - step) > STEP_TOLERANCE * step:
        raise StepError(f"output step {measured:.4g} V, not the {step:g} V asked for")

    results = []
    for period, error, reference in PERIODS:
        result = {"period": period, "error_pct": single(found, error),
                  "polarity": "rising" if references[period] > 0 else "falling"}
        if period == BOOST_PERIOD:
            result["boost_on_ns"] = single(found, BOOST_ON)
            result["boost_off_ns"] = single(found, BOOST_OFF)
            result["overshoot_mv"] = overshoot_mv(runs[0], single(found, FINAL))
        results.append(result)
    return results


# ------------------------------------------------------------------------------
# Judging and table
# ------------------------------------------------------------------------------
def judge(result, rows):
    """Each held figure of a result that lies outside its row, as text."""
    missed = []
    checks = [(rows[SETTLING_ROW], "error_pct")]
    if "boost_off_ns" in result:
        checks.append((rows[BOOST_OFF_ROW], "boost_off_ns"))
    for row, key in checks:
        if margin(row, result[key]) < 0:
            missed.append(f"{row['name']} {result[key]:.4g} ({limit_text(row)})")
    return missed


def shown(result, key, digits):
    if key not in result:
        return "–"
    if key == "boost_on_ns" and result[key] >= NEVER_NS:
        return "never"
    return f"{result[key]:.{digits}}"


def table(entries, rows, heading):
    settling, boost_off = rows[SETTLING_ROW], rows[BOOST_OFF_ROW]
    lines = [
        heading,
        "",
        f"| Corner | Step (V) | Polarity | Error (%, {limit_text(settling)}) | Boost on (ns) "
        f"| Boost off (ns, {limit_text(boost_off)}) | Overshoot (mV) | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        if entry["fault"]:
            lines.append(f"| {entry['corner']} | {entry['step']:g} | – | – | – | – | – "
                         f"| not measured: {entry['fault'].replace('|', '/')} |")
            continue
        for result in entry["results"]:
            status = "met" if not result["missed"] else "**missed**: " + ", ".join(result["missed"])
            lines.append(f"| {entry['corner']} | {entry['step']:g} | {result['polarity']} "
                         f"| {shown(result, 'error_pct', '4g')} | {shown(result, 'boost_on_ns', '1f')} "
                         f"| {shown(result, 'boost_off_ns', '1f')} | {shown(result, 'overshoot_mv', '2f')} "
                         f"| {status} |")
    lines += ["", f"The deck reads the boost's timing and records the output in period {BOOST_PERIOD} "
              "alone, so only that step has boost and overshoot figures."]
    return lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="The settle bench over output step size, into one table.")
    parser.add_argument("--corner", action="append", help="a corner of the configuration; repeatable")
    parser.add_argument("--step", action="append", type=float, help="a differential output step in V; repeatable")
    parser.add_argument("--jobs", type=int, default=4, help="runs at a time, one ngspice thread each")
    parser.add_argument("--config", default=CONFIG, help="configuration that signoff runs, with the rows")
    parser.add_argument("--schematic", action="store_true", help="the ota's schematic in place of its drawn core")
    parser.add_argument("--out", default="build/steps", help="folder of the runs and of table.md")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if any(not step > 0 for step in args.step or []):
        parser.error("every --step must be positive")

    try:
        rows = spec_rows(args.config)
    except RowError as error:
        print(f"{LABEL}: {error}", file=sys.stderr)
        return 1
    if missing := [name for name in (SETTLING_ROW, BOOST_OFF_ROW) if name not in rows]:
        print(f"{LABEL}: {args.config} has no row {', '.join(missing)}", file=sys.stderr)
        return 1
    # the settling row's figure is the worse of the two periods' errors
    for name, figure in ((SETTLING_ROW, SETTLING), (BOOST_OFF_ROW, BOOST_OFF)):
        if rows[name]["figure"] != f"{BENCH}.{figure}":
            print(f"{LABEL}: row {name} holds {rows[name]['figure']}, not {BENCH}.{figure}", file=sys.stderr)
            return 1

    corners = args.corner or list(CORNERS)
    steps = sorted(set(args.step or STEPS))
    out = Path(args.out) if Path(args.out).is_absolute() else ROOT / args.out
    pairs = [(corner, step) for corner in corners for step in steps]
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        waiting = {pool.submit(simulate, args.config, corner, step, out, args.schematic): (corner, step)
                   for corner, step in pairs}
        for future in concurrent.futures.as_completed(waiting):
            corner, step = waiting[future]
            output, code, seconds = future.result()
            print(f"{LABEL}: {corner} {step:g} V done, signoff exit {code} ({seconds:.0f} s)", flush=True)
    outputs = {waiting[future]: future.result() for future in waiting}

    entries = []
    for corner, step in pairs:
        output, code, _ = outputs[(corner, step)]
        entry = {"corner": corner, "step": step, "fault": "", "results": [], "netlists": netlists(output)}
        try:
            entry["results"] = measure(out, corner, step, output, code)
        except (StepError, OSError) as error:
            entry["fault"] = str(error)
        for result in entry["results"]:
            result["missed"] = judge(result, rows)
        entries.append(entry)

    named = sorted({entry["netlists"] for entry in entries})
    heading = (f"Runs of `signoff sim {args.config} {BENCH} --at full_scale=STEP/{STEP_PER_FULL_SCALE}` "
               f"on {revision()}, one corner and step each ({'; '.join(named)}).")
    lines = table(entries, rows, heading)
    (out / "table.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    failed = [f"{entry['corner']} {entry['step']:g} V: not measured: {entry['fault']}"
              for entry in entries if entry["fault"]]
    failed += [f"{entry['corner']} {entry['step']:g} V {result['polarity']}: missed " + ", ".join(result["missed"])
               for entry in entries for result in entry["results"] if result["missed"]]
    for line in failed:
        print(f"{LABEL}: {line}", file=sys.stderr)
    total = sum(len(entry["results"]) or 1 for entry in entries)
    print(f"{LABEL}: {total - len(failed)} of {total} rows met; table in {out / 'table.md'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
