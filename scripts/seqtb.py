#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# seqtb.py  runs the sequencer benches in Icarus
# ------------------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

ROOT  = Path(__file__).resolve().parent.parent
RTL   = ROOT / "rtl" / "wake_seq.sv"
MODEL = ROOT / "model" / "furrow_slew.sv"

# bench: (sources, top, figure)
BENCHES = {
    "seqtb":    ([RTL, MODEL, ROOT / "benches" / "seqtb.sv"], "seqtb",    "failures"),
    "reset_tb": ([RTL, ROOT / "benches" / "reset_tb.sv"],     "reset_tb", "unknown_outputs"),
}

COMPILE_S = 120
RUN_S     = 300

# ------------------------------------------------------------------------------
# Checks each bench must print
# ------------------------------------------------------------------------------

WAKES    = ["en_after_1ns", "en_before_1ns", "en_before_2ns", "rst_pulse_rewake"]
SCHEDULE = ["bias_en_edge2", "amp_en_edge3", "hold_edge3", "hold_low_edge5", "ready_edge8", "known", "final"]
FALLS    = ["fall_clock_running", "fall_clock_stops_high", "fall_clock_stops_low"]
EDGES    = 10


def seqtb_checks():
    names = ["stimulus_tells_lag_and_sign", "rst_pulse_mid_wake", "rst_pulse_clear_at_once", "rst_pulse_stage_off"]
    for wake in WAKES:
        names += [f"{wake}_stage_wrong_edge{e}" for e in range(1, 5)]
        names += [f"{wake}_stage_right_edge{e}" for e in range(8, 13)]
        names += [f"{wake}_{check}" for check in SCHEDULE]
    for fall in FALLS:
        names += [fall] + [f"{fall}_{check}" for check in ("stage_on_before", "stage_off", "stays_low", "stage_stays_off")]
    return names


def reset_checks():
    names = []
    for name in ("reset_known_at_once", "reset_held_low", "reset_known_after_release"):
        names += [name, f"{name}_en_low"]
    names += [f"reset_known_wake_edge{e}" for e in range(1, EDGES)] + ["reset_known_after_wake"]
    names += [f"reset_en_low_edge{e}" for e in range(1, EDGES + 1)]
    names += [f"reset_en_rise_edge{e}" for e in range(1, EDGES + 1)]
    names += ["reset_async_clear", "reset_async_clear_en_rose"]
    return names


EXPECTED = {"seqtb": seqtb_checks(), "reset_tb": reset_checks()}

# ------------------------------------------------------------------------------
# Reading a bench's output
# ------------------------------------------------------------------------------

CHECK   = re.compile(r"^PASS (\w+)$|^FAIL (\w+): (\S.*)$")
FIGURE  = re.compile(r"^(\w+) = (\d+)$")
UNKNOWN = re.compile(r"^unknown=([0-4]) ")


class BenchError(Exception):
    """A bench run that gives no figure."""


def parse(bench, text):
    """([FAIL lines], figure) of a bench's output, every line checked."""
    _, _, figure_name = BENCHES[bench]
    verdicts, fails, figure = {}, [], None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        where = f"{bench}: line {number}"
        if figure is not None:
            raise BenchError(f"{where}: printed after the figure line: {line!r}")
        check, figure_line = CHECK.match(line), FIGURE.match(line)
        if check:
            name = check.group(1) or check.group(2)
            if name in verdicts:
                raise BenchError(f"{where}: check {name} printed twice")
            if name not in EXPECTED[bench]:
                raise BenchError(f"{where}: unknown check {name}")
            verdicts[name] = bool(check.group(1))
            if check.group(2):
                fails.append(line)
        elif figure_line and figure_line.group(1) == figure_name:
            figure = int(figure_line.group(2))
        else:
            raise BenchError(f"{where}: unexpected line {line!r}")
    if figure is None:
        raise BenchError(f"{bench}: no line '{figure_name} = N': the bench did not finish")
    missing = [name for name in EXPECTED[bench] if name not in verdicts]
    if missing:
        raise BenchError(f"{bench}: {len(missing)} checks not printed: {', '.join(missing)}")
    if bench == "seqtb" and figure != len(fails):
        raise BenchError(f"{bench}: failures = {figure} against {len(fails)} FAIL lines")
    if bench == "reset_tb":
        counted = 0
        for line in fails:
            unknown = UNKNOWN.match(line.split(": ", 1)[1])
            if not unknown:
                raise BenchError(f"{bench}: FAIL line without unknown=K: {line!r}")
            counted += int(unknown.group(1))
        if figure != counted:
            raise BenchError(f"{bench}: unknown_outputs = {figure} against {counted} in the FAIL lines")
    return fails, figure


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH: the sequencer benches cannot run")
    return path


def call(bench, what, command, seconds, workdir):
    try:
        done = subprocess.run(command, capture_output=True, text=True, errors="replace",
                              timeout=seconds, cwd=workdir, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{bench}: {what} timed out after {seconds} s") from None
    except OSError as error:
        raise BenchError(f"{bench}: {what} could not start: {error}") from None
    (workdir / f"{bench}.{what}.log").write_text(done.stdout + done.stderr)
    if done.returncode < 0:
        raise BenchError(f"{bench}: {what} killed by signal {-done.returncode}\n{done.stdout}{done.stderr}")
    if done.returncode != 0:
        raise BenchError(f"{bench}: {what} exited {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def run(bench, workdir, seconds):
    sources, top, _ = BENCHES[bench]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{bench}: {source} is missing")
    image = workdir / f"{bench}.vvp"
    built = call(bench, "iverilog", [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image),
                                     *map(str, sources)], COMPILE_S, workdir)
    if built.stdout or built.stderr:
        print(f"{bench}: iverilog: {built.stdout}{built.stderr}", file=sys.stderr, end="")
    done = call(bench, "vvp", [tool("vvp"), "-n", str(image)], seconds, workdir)
    if done.stderr:
        raise BenchError(f"{bench}: vvp wrote to stderr:\n{done.stderr}")
    return parse(bench, done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the sequencer benches in Icarus")
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "seqtb")
    parser.add_argument("--timeout", type=float, default=RUN_S, help="seconds for each bench's run")
    args = parser.parse_args(argv)
    try:
        workdir = args.workdir.resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        results = {bench: run(bench, workdir, args.timeout) for bench in BENCHES}
    except (BenchError, OSError) as error:
        print(f"seqtb: {error}", file=sys.stderr)
        return 1
    for bench, (fails, _) in results.items():
        for line in fails:
            print(f"{bench}: {line}", file=sys.stderr)
    # failures: FAIL lines of both benches
    print(f"failures = {sum(len(fails) for fails, _ in results.values())}")
    print(f"unknown_outputs = {results['reset_tb'][1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
