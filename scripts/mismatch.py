#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mismatch.py  fixed-seed samples held against every row
# ------------------------------------------------------------------------------
import argparse
import math
import re
import statistics
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from crossings import LOGS, log_figures, revision  # noqa: E402
from signoff_runs import RowError, limit_text, margin, netlists, spec_rows  # noqa: E402

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = "signoff/furrow-slew.toml"
LABEL   = "mismatch"
SAMPLES = 30

# bench, corner
RUNS = (
    ("settle", "typ"),
    ("settle", "fast"),
    ("idle",   "typ"),
    ("loop",   "fast"),
)


class SampleError(Exception):
    """A run whose samples can't be read."""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run_name(bench, corner):
    return f"{bench}_{corner}"


def command(config, bench, corner, samples, jobs, folder):
    return ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(samples),
            "-j", str(jobs), "--out", str(folder)]


def simulate(config, bench, corner, samples, jobs, out):
    """signoff's output and exit status; its log goes beside the run's folder, which signoff empties."""
    folder = Path(out) / run_name(bench, corner)
    began = time.monotonic()
    try:
        done = subprocess.run(command(config, bench, corner, samples, jobs, folder), cwd=ROOT,
                              capture_output=True, text=True)
        output, code = done.stdout + done.stderr, done.returncode
    except OSError as error:
        output, code = str(error), -1
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / f"{run_name(bench, corner)}.log").write_text(output)
    return output, code, time.monotonic() - began


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def samples_of(folder, bench, corner, count):
    """[figures] of samples 1 to count of one run folder, or SampleError."""
    runs = Path(folder) / "spec" / bench
    numbered = {}
    for path in runs.glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", path.name)
        if match and path.is_dir():
            numbered[int(match[1])] = path
    if missing := [k for k in range(1, count + 1) if k not in numbered]:
        raise SampleError(f"{len(missing)} of {count} sample folders missing in {runs} (first: sample {missing[0]})")
    if extra := sorted(set(numbered) - set(range(1, count + 1))):
        raise SampleError(f"samples beyond {count} in {runs} (sample {extra[0]})")
    found = []
    for k in range(1, count + 1):
        if not any((numbered[k] / name).is_file() for name in LOGS):
            raise SampleError(f"sample {k} has no log in {numbered[k]}")
        found.append(log_figures(numbered[k] / name for name in LOGS if (numbered[k] / name).is_file()))
    return found


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
def held(rows, bench, corner):
    """(rows held against the samples, [(row, reason)] left out) of one bench and corner."""
    chosen, left = [], []
    for row in rows.values():
        if row["figure"].split(".", 1)[0] != bench:
            continue
        if row.get("corners") and corner not in row["corners"]:
            left.append((row, f"its corners are {', '.join(row['corners'])}"))
            continue
        if row.get("at"):
            conditions = ", ".join(f"{name} = {'/'.join(map(str, value)) if isinstance(value, list) else value}"
                                   for name, value in row["at"].items())
            left.append((row, f"at {conditions}, not the run's conditions"))
            continue
        chosen.append(row)
    return chosen, left


def statistic(row, values):
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    kind = row["statistic"]
    if kind == "mean":
        return [mean]
    if kind == "sigma":
        return [sigma]
    if kind == "sigma/mean":
        return [sigma / mean]
    if kind == "3sigma":
        return [mean - 3 * sigma, mean + 3 * sigma]
    raise SampleError(f"row {row['name']}: statistic {kind!r} is not known")


def summarize(row, samples):
    """One table line's figures for a row over the samples, or SampleError."""
    name = row["figure"].split(".", 1)[1].lower()
    worst = []
    for k, found in enumerate(samples, 1):
        values = found.get(name)
        if not values:
            raise SampleError(f"row {row['name']}: sample {k} printed no {name}")
        worst.append(min(values, key=lambda value: margin(row, value)))
    if not all(map(math.isfinite, worst)):
        bad = [k for k, value in enumerate(worst, 1) if not math.isfinite(value)]
        raise SampleError(f"row {row['name']}: {name} is no number in sample {bad[0]}")

    margins = [margin(row, value) for value in worst]
    least = min(range(len(worst)), key=lambda k: margins[k])
    line = {
        "row": row, "min": min(worst), "max": max(worst), "mean": statistics.fmean(worst),
        "sigma": statistics.stdev(worst) if len(worst) > 1 else math.nan,
        "worst": worst[least], "worst_sample": least + 1,
        "missed": sum(value < 0 for value in margins),
    }
    if row.get("statistic"):
        if len(worst) < 2:
            raise SampleError(f"row {row['name']}: its statistic needs at least two samples")
        line["statistic"] = statistic(row, worst)
        line["missed"] = int(any(margin(row, value) < 0 for value in line["statistic"]))
    return line


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def run_table(count, lines, left, heading):
    text = [
        heading,
        "",
        "| Row | Limit | Min | Max | Mean | Sigma | Worst (sample) | Missed |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for line in lines:
        row = line["row"]
        name = row["name"] + " (stretch)" * bool(row.get("stretch"))
        if row.get("statistic"):
            shown = ", ".join(f"{value:.4g}" for value in line["statistic"])
            missed = f"{row['statistic']} {shown}: {'**missed**' if line['missed'] else 'met'}"
        else:
            missed = f"**{line['missed']}** of {count}" if line["missed"] else f"0 of {count}"
        text.append(f"| {name} | {limit_text(row)} | {line['min']:.4g} | {line['max']:.4g} | {line['mean']:.4g} "
                    f"| {line['sigma']:.3g} | {line['worst']:.4g} ({line['worst_sample']}) | {missed} |")
    for row, reason in left:
        text.append(f"\nRow {row['name']} is not held here: {reason}.")
    return text


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch samples of settle, idle and loop held against every row.")
    parser.add_argument("--bench", action="append", help="only this bench's runs; repeatable")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples a run")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time, one thread each")
    parser.add_argument("--config", default=CONFIG, help="configuration that signoff runs, with the rows")
    parser.add_argument("--out", default="build/mismatch", help="folder of the runs and of table.md")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if args.samples < 2:
        parser.error("--samples must be at least 2")
    benches = [bench for bench, _ in RUNS]
    if unknown := [name for name in args.bench or [] if name not in benches]:
        parser.error(f"no bench {', '.join(unknown)}; there are {', '.join(dict.fromkeys(benches))}")

    try:
        rows = spec_rows(args.config)
    except RowError as error:
        print(f"{LABEL}: {error}", file=sys.stderr)
        return 1

    out = Path(args.out) if Path(args.out).is_absolute() else ROOT / args.out
    runs = [(bench, corner) for bench, corner in RUNS if not args.bench or bench in args.bench]
    text, failed = [f"Runs of `signoff sim {args.config} BENCH --samples {args.samples}` on {revision()}."], []

    # One run after another, each on every job: a settle run holds most of the samples.
    for number, (bench, corner) in enumerate(runs, 1):
        output, code, seconds = simulate(args.config, bench, corner, args.samples, args.jobs, out)
        print(f"{LABEL}: {bench} {corner} done, signoff exit {code} ({seconds:.0f} s)", flush=True)
        chosen, left = held(rows, bench, corner)
        heading = (f"Table {number}. {bench} at {corner}, {args.samples} samples "
                   f"({netlists(output)}; build folder {run_name(bench, corner)}).")
        try:
            if code not in (0, 1):
                raise SampleError(f"signoff sim exited {code}")
            if not chosen:
                raise SampleError("no row of the configuration holds this bench at this corner")
            samples = samples_of(out / run_name(bench, corner), bench, corner, args.samples)
            lines = [summarize(row, samples) for row in chosen]
        except (SampleError, OSError) as error:
            failed.append(f"{bench} {corner}: not measured: {error}")
            text += ["", heading, "", f"Not measured: {error}."]
            continue
        text += ["", *run_table(args.samples, lines, left, heading)]
        for line in lines:
            row = line["row"]
            if not line["missed"] or row.get("stretch"):
                continue
            if row.get("statistic"):
                failed.append(f"{bench} {corner}: row {row['name']} missed: {row['statistic']} "
                              f"{', '.join(f'{value:.4g}' for value in line['statistic'])} ({limit_text(row)})")
            else:
                failed.append(f"{bench} {corner}: row {row['name']} missed in {line['missed']} of "
                              f"{args.samples} samples, worst {line['worst']:.4g} in sample {line['worst_sample']} "
                              f"({limit_text(row)})")

    out.mkdir(parents=True, exist_ok=True)
    (out / "table.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))
    for line in failed:
        print(f"{LABEL}: {line}", file=sys.stderr)
    print(f"{LABEL}: {len(runs)} runs, {len(failed)} failures; table in {out / 'table.md'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
