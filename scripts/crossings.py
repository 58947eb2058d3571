#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py  every short bench at every corner crossing
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import math
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/furrow-slew-crossings.toml"
MOST_JOBS = 6

# bench, wake start
RUNS = [
    ("tg", None),
    ("pd", None),
    ("idle", None),
    ("loop", None),
    ("settle", None),
    ("transfer", None),
    ("offset", None),
    ("returnmap", None),
    ("wake", 0),
    ("wake", 5),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
SUMMARY_ITEM = re.compile(r"\w+=\S.*")
LOGS = ("run.log", "post.log", "command.log")


def crossings():
    """The corners that the crossings file itself defines, in its order."""
    with open(ROOT / CONFIG, "rb") as stream:
        corners = tomllib.load(stream).get("corner", [])
    if not corners:
        raise SystemExit(f"crossings: {CONFIG} defines no corner")
    return corners


def run_name(bench, start):
    return bench if start is None else f"{bench}-start{start}"


def command(bench, start, corner, folder):
    # --samples 0 leaves out the mismatch rows, which would add 20 or 30 runs each.
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner["name"], "-j", "1", "--samples", "0",
             "--out", str(folder)]
    # A row's own supply or temperature (pd_current's 85 C) would move the crossing, so both are given.
    words += ["--at", f"vdd={corner['vdd']}", "--at", f"temp={corner['temp']}"]
    if start is not None:
        words += ["--at", f"start={start}"]
    return words


def figures(folder):
    """{name: [values]} of the 'name = value' lines of a run's ngspice, post and command logs."""
    return log_figures(log for name in LOGS for log in folder.glob(f"spec/*/*/{name}"))


def log_figures(logs):
    """{name: [values]} of the 'name = value' lines of these logs; nan for a word that is no number."""
    found = {}
    for log in sorted(logs):
        for line in log.read_text(errors="replace").split("\n"):
            match = VALUE_LINE.match(line)
            if not match or match[3].strip() == "bytes.":
                continue
            number = re.fullmatch(rf"({NUMBER})(,-?0\.0*e\+00)?", match[2])
            found.setdefault(match[1].lower(), []).append(float(number[1]) if number else math.nan)
    return found


def verdict(bench, corner, output, code, found):
    """Why the run gave no measurement, or "" when every figure is a number."""
    summary = re.search(rf"(?m)^{re.escape(bench)} {re.escape(corner)}\b[^:\n]*: (.*)$", output)
    if code not in (0, 1):
        return f"signoff sim exited {code}"
    if not summary:
        return "signoff sim printed no line for the run"
    items = re.sub(r" and \d+ more$", "", summary[1]).split(", ")
    if not all(SUMMARY_ITEM.fullmatch(item) for item in items):
        return summary[1]
    if failed := [item.split("=")[0] for item in items if item.endswith("=none")]:
        return "no value for " + ", ".join(failed)
    if not found:
        return "no figure in the run's logs"
    if failed := [name for name, values in found.items() if not all(map(math.isfinite, values))]:
        return "no value for " + ", ".join(failed)
    return ""


def run(bench, start, corner, out):
    name = run_name(bench, start)
    folder = out / "runs" / name / corner["name"]
    log = out / "logs" / f"{name}.{corner['name']}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    try:
        done = subprocess.run(command(bench, start, corner, folder), cwd=ROOT, capture_output=True, text=True)
        output, code = done.stdout + done.stderr, done.returncode
    except OSError as error:
        output, code = str(error), -1
    seconds = time.monotonic() - began
    log.write_text(output)
    found = figures(ROOT / folder) if code in (0, 1) else {}
    netlists = re.search(r"(?m)^Not a sign-off\. (.*?); runs in", output)
    return {
        "bench": name,
        "crossing": corner["name"],
        "figures": found,
        "fault": verdict(bench, corner["name"], output, code, found),
        "netlists": netlists[1] if netlists else "",
        "seconds": seconds,
    }


def shown(values):
    text = [f"{value:.6g}" for value in values]
    return text[0] if len(set(text)) == 1 else " / ".join(text)


def revision():
    words = ["git", "--no-optional-locks", "-C", str(ROOT)]
    head = subprocess.run(words + ["rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(words + ["status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout
    return (head or "unknown commit") + " with local changes" * bool(changed.strip())


def write_table(results, path):
    lines = [
        f"Runs of `signoff sim {CONFIG}` on {revision()}, one bench and crossing each.",
        "",
        "| Bench | Crossing | Figures | Status | Netlists | Time (s) |",
        "|---|---|---|---|---|---|",
    ]
    for result in results:
        figures_text = ", ".join(f"{name} = {shown(values)}" for name, values in result["figures"].items())
        status = ("not measured: " + result["fault"].replace("|", "/")) if result["fault"] else "measured"
        lines.append(f"| {result['bench']} | {result['crossing']} | {figures_text} | {status} "
                     f"| {result['netlists']} | {result['seconds']:.0f} |")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Every short bench at every corner crossing, into one table.")
    parser.add_argument("--bench", action="append", help="only this bench (wake runs starts 0 and 5); repeatable")
    parser.add_argument("--crossing", action="append", help="only this crossing, a corner of the crossings file; repeatable")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS, choices=range(1, MOST_JOBS + 1),
                        help=f"runs at a time, one thread each (at most {MOST_JOBS})")
    parser.add_argument("--out", default="build/crossings", help="folder of the runs and of table.md")
    args = parser.parse_args(argv)

    corners = crossings()
    known = [corner["name"] for corner in corners]
    benches = [bench for bench, _ in RUNS]
    if unknown := [name for name in args.crossing or [] if name not in known]:
        parser.error(f"no crossing {', '.join(unknown)}; there are {', '.join(known)}")
    if unknown := [name for name in args.bench or [] if name not in benches]:
        parser.error(f"no bench {', '.join(unknown)}; there are {', '.join(dict.fromkeys(benches))}")
    chosen = [corner for corner in corners if not args.crossing or corner["name"] in args.crossing]
    runs = [(bench, start, corner) for bench, start in RUNS if not args.bench or bench in args.bench for corner in chosen]

    out = Path(args.out)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        waiting = [pool.submit(run, bench, start, corner, out) for bench, start, corner in runs]
        for future in concurrent.futures.as_completed(waiting):
            result = future.result()
            print(f"{result['bench']} {result['crossing']}: {result['fault'] or 'measured'} "
                  f"({result['seconds']:.0f} s)", flush=True)
    results = [future.result() for future in waiting]

    table = ROOT / out / "table.md"
    write_table(results, table)
    missed = [result for result in results if result["fault"]]
    print(f"crossings: {len(results) - len(missed)} of {len(results)} runs measured; table in {table}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
