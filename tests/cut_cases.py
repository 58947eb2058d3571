#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cut_cases.py  test cases cut from steps and mismatch runs
# ------------------------------------------------------------------------------
import argparse
import re
import shutil
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
from crossings import LOGS, VALUE_LINE  # noqa: E402
from steps import full_scale  # noqa: E402

# every WAVE_STRIDE-th point of a waveform record, with its last
WAVE_STRIDE = 4


def cut_log(source, target):
    """The figure lines of a run's log, below a line that names the source."""
    lines = [line for line in source.read_text(errors="replace").split("\n")
             if VALUE_LINE.match(line) and not line.lstrip().startswith("*")]
    target.write_text(f"* figure lines of {source.relative_to(ROOT)}, cut by tests/cut_cases.py\n"
                      + "\n".join(lines) + "\n")


def cut_deck(source, target):
    """The step reads' window lines of a settle deck as run."""
    lines = [line for line in source.read_text(errors="replace").split("\n")
             if re.match(r"\s*let\s+(from|to|band_to)\s*=", line)]
    target.write_text(f"* step-read lines of {source.relative_to(ROOT)}, cut by tests/cut_cases.py\n"
                      + "\n".join(lines) + "\n")


def cut_wave(source, target):
    lines = [line for line in source.read_text(errors="replace").split("\n") if line.strip()]
    points = lines[1:]
    kept = points[::WAVE_STRIDE] + ([points[-1]] if (len(points) - 1) % WAVE_STRIDE else [])
    target.write_text("\n".join([lines[0], *kept]) + "\n")


def cut_run(signoff_log, run, case):
    """A case folder: signoff's output and the run's spec tree, cut."""
    if case.exists():
        shutil.rmtree(case)
    case.mkdir(parents=True)
    shutil.copyfile(signoff_log, case / "signoff.txt")
    for folder in sorted(path for path in (run / "spec").glob("*/*") if path.is_dir()):
        target = case / folder.relative_to(run)
        target.mkdir(parents=True)
        for name in LOGS:
            if (folder / name).is_file():
                cut_log(folder / name, target / name)
        if (folder / "wave_normal.txt").is_file():
            cut_deck(folder / "run.sp", target / "run.sp")
            cut_wave(folder / "wave_normal.txt", target / "wave_normal.txt")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Cut the tests' cases from runs of steps.py and mismatch.py.")
    parser.add_argument("kind", choices=("steps", "mismatch"))
    parser.add_argument("out", help="the script's --out folder")
    parser.add_argument("runs", nargs="+", help="steps: CORNER/STEP; mismatch: BENCH_CORNER")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    for name in args.runs:
        if args.kind == "steps":
            corner, step = name.split("/")
            cut_run(out / "logs" / f"{corner}_{step}.log", out / "runs" / corner / step,
                    CASES / "steps" / f"{corner}_{full_scale(float(step))}")
        else:
            cut_run(out / f"{name}.log", out / name, CASES / "mismatch" / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
