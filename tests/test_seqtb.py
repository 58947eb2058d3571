# ------------------------------------------------------------------------------
# test_seqtb.py  scripts/seqtb.py on known bench outputs and Icarus
# ------------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

# ------------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------------

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "seqtb.py"
CASES  = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("seqtb", SCRIPT)
seqtb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(seqtb)

GOOD = {
    "seqtb":    (CASES / "seqtb_good.txt").read_text(),
    "reset_tb": (CASES / "seqtb_reset_good.txt").read_text(),
}


def edit(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def fake_tools(tmp_path, seq_text, reset_text, code=0, iverilog_code=0, sleep=0):
    """A bin folder whose iverilog and vvp stand in for Icarus."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (tmp_path / "seq.txt").write_text(seq_text)
    (tmp_path / "reset.txt").write_text(reset_text)
    (folder / "iverilog").write_text(f"#!/bin/sh\nexit {iverilog_code}\n")
    wait = f"exec /bin/sleep {sleep}\n" if sleep else ""
    (folder / "vvp").write_text(
        "#!/bin/sh\n" + wait
        + f'case "$2" in *reset_tb*) /bin/cat {tmp_path}/reset.txt;; *) /bin/cat {tmp_path}/seq.txt;; esac\n'
        + f"exit {code}\n")
    for tool in ("iverilog", "vvp"):
        (folder / tool).chmod(0o755)
    return str(folder)


def run(tmp_path, path, *extra):
    env = dict(os.environ, PATH=path)
    return subprocess.run([sys.executable, str(SCRIPT), "--workdir", str(tmp_path / "work"), *extra],
                          capture_output=True, text=True, env=env, timeout=600)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench", ["seqtb", "reset_tb"])
def test_good(bench):
    assert seqtb.parse(bench, GOOD[bench]) == ([], 0)


def test_fail_counted():
    text = edit(GOOD["seqtb"], "PASS en_after_1ns_hold_low_edge5\n",
                "FAIL en_after_1ns_hold_low_edge5: hold low at edge 4\n")
    text = edit(text, "failures = 0", "failures = 1")
    assert seqtb.parse("seqtb", text) == (["FAIL en_after_1ns_hold_low_edge5: hold low at edge 4"], 1)


def test_reset_fail_counted():
    text = edit(GOOD["reset_tb"], "PASS reset_known_at_once\n",
                "FAIL reset_known_at_once: unknown=2 bias_en amp_en hold ready = 00xx\n")
    text = edit(text, "PASS reset_held_low\n", "FAIL reset_held_low: unknown=0 bias_en amp_en hold ready = 0001\n")
    text = edit(text, "unknown_outputs = 0", "unknown_outputs = 2")
    fails, figure = seqtb.parse("reset_tb", text)
    assert (len(fails), figure) == (2, 2)


@pytest.mark.parametrize("old, new", [
    ("PASS en_after_1ns_known\n", "PASS \n"),
    ("PASS en_after_1ns_known\n", "PASS en_after_1ns_known extra\n"),
    ("PASS en_after_1ns_known\n", "FAIL en_after_1ns_known\n"),
    ("PASS en_after_1ns_known\n", "PASS en_after_1ns_known\n\n"),
    ("PASS en_after_1ns_known\n", "PASS en_after_1ns_known\nVCD info: dumpfile\n"),
    ("failures = 0", "failures = zero"),
    ("failures = 0", "unknown_outputs = 0"),
], ids=["empty name", "trailing word", "no reason", "empty line", "other line", "figure word", "other figure"])
def test_garbled(old, new):
    with pytest.raises(seqtb.BenchError):
        seqtb.parse("seqtb", edit(GOOD["seqtb"], old, new))


@pytest.mark.parametrize("bench", ["seqtb", "reset_tb"])
def test_no_figure(bench):
    lines = GOOD[bench].splitlines()
    with pytest.raises(seqtb.BenchError, match="did not finish"):
        seqtb.parse(bench, "\n".join(lines[:-1]) + "\n")
    with pytest.raises(seqtb.BenchError, match="did not finish"):
        seqtb.parse(bench, "")


def test_line_after_figure():
    with pytest.raises(seqtb.BenchError, match="after the figure"):
        seqtb.parse("seqtb", GOOD["seqtb"] + "failures = 0\n")


@pytest.mark.parametrize("fail, figure", [(True, 0), (True, 2), (False, 1)])
def test_failures_disagree(fail, figure):
    text = GOOD["seqtb"]
    if fail:
        text = edit(text, "PASS rst_pulse_stage_off\n", "FAIL rst_pulse_stage_off: outp - outn = 0.1 V\n")
    text = edit(text, "failures = 0", f"failures = {figure}")
    with pytest.raises(seqtb.BenchError, match="FAIL lines"):
        seqtb.parse("seqtb", text)


@pytest.mark.parametrize("reason, figure", [("unknown=2 bias_en = x", 0), ("unknown=1 hold = x", 3),
                                            ("hold = x", 1)])
def test_unknowns_disagree(reason, figure):
    text = edit(GOOD["reset_tb"], "PASS reset_async_clear\n", f"FAIL reset_async_clear: {reason}\n")
    text = edit(text, "unknown_outputs = 0", f"unknown_outputs = {figure}")
    with pytest.raises(seqtb.BenchError, match="unknown"):
        seqtb.parse("reset_tb", text)


@pytest.mark.parametrize("old, new", [
    ("PASS reset_held_low\n", ""),
    ("PASS reset_held_low\n", "PASS reset_held_low\nPASS reset_held_low\n"),
    ("PASS reset_held_low\n", "PASS reset_held_low\nPASS reset_held_high\n"),
], ids=["missing", "twice", "unknown name"])
def test_check_names(old, new):
    with pytest.raises(seqtb.BenchError):
        seqtb.parse("reset_tb", edit(GOOD["reset_tb"], old, new))


# ------------------------------------------------------------------------------
# Running, with stand-ins for Icarus
# ------------------------------------------------------------------------------

def test_figures_of_both_benches(tmp_path):
    seq = edit(GOOD["seqtb"], "PASS en_after_1ns_final\n", "FAIL en_after_1ns_final: bias_en amp_en hold ready = 1111\n")
    seq = edit(seq, "failures = 0", "failures = 1")
    reset = edit(GOOD["reset_tb"], "PASS reset_async_clear\n", "FAIL reset_async_clear: unknown=3 outputs = 0xxx\n")
    reset = edit(reset, "unknown_outputs = 0", "unknown_outputs = 3")
    done = run(tmp_path, fake_tools(tmp_path, seq, reset))
    assert (done.returncode, done.stdout) == (0, "failures = 2\nunknown_outputs = 3\n"), done.stderr


@pytest.mark.parametrize("tools, extra, reason", [
    ({"code": 3}, [], "exited 3"),
    ({"iverilog_code": 1}, [], "iverilog exited 1"),
    ({"sleep": 5}, ["--timeout", "1"], "timed out"),
], ids=["crash", "compile error", "time-out"])
def test_run_fails(tmp_path, tools, extra, reason):
    done = run(tmp_path, fake_tools(tmp_path, GOOD["seqtb"], GOOD["reset_tb"], **tools), *extra)
    assert done.returncode != 0 and done.stdout == "", done.stdout
    assert reason in done.stderr


def test_missing_tool(tmp_path):
    (tmp_path / "empty").mkdir()
    done = run(tmp_path, str(tmp_path / "empty"))
    assert done.returncode != 0 and done.stdout == ""
    assert "iverilog is not on PATH" in done.stderr


# ------------------------------------------------------------------------------
# The real benches
# ------------------------------------------------------------------------------

def test_benches(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed: the sequencer benches cannot run"
    done = run(tmp_path, os.environ["PATH"])
    assert done.returncode == 0, done.stderr
    assert done.stdout == "failures = 0\nunknown_outputs = 0\n", done.stderr
