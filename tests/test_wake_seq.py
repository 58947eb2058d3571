"""rtl/wake_seq.sv in Icarus: edge schedule, power-down with and without a clock, reset.

The bench tests/cases/wake_seq_tb.sv prints "PASS name" or "FAIL name: reason" for each check and
"DONE passed=N failed=M" at the end. Every check named below must be printed and pass; any other
line, a missing tool, a crash or a time-out fails.
"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "wake_seq.sv"
BENCH = ROOT / "tests" / "cases" / "wake_seq_tb.sv"

SCHEDULE = ["bias_en_edge2", "amp_en_edge3", "hold_edge3", "hold_low_edge5", "ready_edge8", "known", "final"]
GROUPS = {
    "schedule_en_after_edge": [f"after_edge_{c}" for c in SCHEDULE],
    "schedule_en_before_edge": [f"before_edge_{c}" for c in SCHEDULE],
    "en_falls_clock_running": ["fall_clock_running", "fall_clock_running_stays_low"],
    "en_falls_clock_stops": ["fall_clock_stops_high", "fall_clock_stops_high_stays_low",
                             "fall_clock_stops_low", "fall_clock_stops_low_stays_low"],
    "reset_no_unknown": ["reset_known_at_once", "reset_held_low", "reset_known_after_release",
                         "reset_known_after_wake", "reset_async_clear"],
}
LINE = re.compile(r"^(PASS) (\w+)$|^(FAIL) (\w+): (.*)$|^DONE passed=(\d+) failed=(\d+)$")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed: the sequencer tests cannot run"
    return path


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    """Compile and run the bench once; return {check name: (verdict, reason)}."""
    out = tmp_path_factory.mktemp("wake_seq") / "wake_seq_tb.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(out), str(RTL), str(BENCH)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, f"iverilog failed:\n{build.stdout}{build.stderr}"
    run = subprocess.run([tool("vvp"), "-n", str(out)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, f"vvp exited {run.returncode}:\n{run.stdout}{run.stderr}"

    verdicts, done = {}, None
    for line in run.stdout.splitlines():
        m = LINE.match(line.strip())
        assert m, f"unparsed line from the bench: {line!r}"
        if m.group(1):
            verdicts[m.group(2)] = ("PASS", "")
        elif m.group(3):
            verdicts[m.group(4)] = ("FAIL", m.group(5))
        else:
            done = (int(m.group(6)), int(m.group(7)))
    assert done is not None, "the bench did not finish (no DONE line)"
    passed = sum(v == "PASS" for v, _ in verdicts.values())
    assert done == (passed, len(verdicts) - passed), f"DONE line {done} disagrees with the checks printed"
    return verdicts


def test_no_check_outside_the_groups(results):
    named = {c for checks in GROUPS.values() for c in checks}
    assert set(results) == named, f"bench and test disagree: {sorted(set(results) ^ named)}"


@pytest.mark.parametrize("group", list(GROUPS))
def test_group(results, group):
    missing = [c for c in GROUPS[group] if c not in results]
    assert not missing, f"checks not printed: {missing}"
    failures = [f"{c}: {results[c][1]}" for c in GROUPS[group] if results[c][0] != "PASS"]
    assert not failures, "\n".join(failures)
