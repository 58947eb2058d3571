# ------------------------------------------------------------------------------
# test_plot_loop.py  the loop gain plot on synthetic loop runs
# ------------------------------------------------------------------------------
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "plot_datasheet.py"
sys.path.insert(0, str(SCRIPT.parent))
import loop_margin as loop_margin  # noqa: E402
from loop_damage import frequency_falls, header_renamed, letter_in_number, value_not_finite  # noqa: E402

CELLS  = "* The cells of bench loop\n* ota, extracted by Magic\n.subckt ota inp inn\n.ends ota\n"
HEADER = " frequency         lg_db             lg_ph\n"
# file: (printed margin, margin in the data, crossover's index on the 20-a-decade grid)
LOOPS = {
    "loop_dm.txt":       ("pm_diff_deg",       73.4, 152),
    "loop_dm_boost.txt": ("pm_diff_boost_deg", 53.0, 160),
    "loop_cm1.txt":      ("pm_cm1_deg",        85.0, 158),
    "loop_cm2.txt":      ("pm_cm2_deg",        62.4, 140),
}
POST = "loop_margin: dm: 61.19 dB and 7.29 deg at 1000 Hz, crossover 41.56 MHz at -106.56 deg\n"


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------
def loop_rows(margin, index, turns=0):
    """A -20 dB/decade loop through 0 dB exactly at grid point index, continuous phase, with the given
    margin there; a pole at 100 Hz sets the phase at 1 kHz (-81.8 deg)."""
    frequency = 10 ** (np.arange(0, 181) / 20)
    crossing = frequency[index]
    gain_db = 20 * np.log10(crossing / frequency)
    phase = (-90 * frequency / (frequency + 100) - (90 - margin) * frequency / crossing
             - 90 * 100 / (crossing + 100) + 360 * turns)
    return frequency, gain_db, phase


def write_loop(path, frequency, gain_db, phase):
    lines = [f" {f: .10e}  {g: .10e}  {p: .10e}" for f, g, p in zip(frequency, gain_db, phase)]
    path.write_text(HEADER + "\n".join(lines) + "\n")


def make_folder(root, printed=None, turns=0):
    path = root / "spec" / "loop" / "typ"
    path.mkdir(parents=True)
    (path / "cells.spice").write_text(CELLS)
    log = []
    for name, (figure, margin, index) in LOOPS.items():
        write_loop(path / name, *loop_rows(margin, index, turns))
        log.append(f"{figure} = {(printed or {}).get(figure, margin):.4f}")
    (path / "run.log").write_text("a0_db               =  6.851780e+01\n")
    (path / "post.log").write_text(POST + "\n".join(log) + "\n")
    return root


def run(folder, out, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), "loop", str(folder), "--out", str(out), *extra],
                          capture_output=True, text=True)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", LOOPS)
def test_synthetic_loop_has_its_margin(name):
    _, margin, index = LOOPS[name]
    frequency, gain_db, phase = loop_rows(margin, index)
    found = loop_margin.analyse(frequency, gain_db, phase)
    assert found["fc_hz"] == pytest.approx(frequency[index])
    assert found["margin_deg"] == pytest.approx(margin, abs=1e-6)


def test_writes_png_with_its_caption(tmp_path):
    folder = make_folder(tmp_path / "run")
    out = tmp_path / "doc" / "loop_gain.png"
    done = run(folder, out, "--revision", "commit abc1234")
    assert done.returncode == 0, done.stderr
    assert png_size(out) == (600, 350)
    assert done.stdout.count("\n") == 1
    assert "(loop bench, typ, extracted ota, commit abc1234)" in done.stdout


def test_revision_read_from_git(tmp_path):
    done = run(make_folder(tmp_path / "run"), tmp_path / "loop.png")
    assert done.returncode == 0, done.stderr
    assert "extracted ota, working tree)" in done.stdout or "extracted ota, commit " in done.stdout


def test_continuous_phase_on_another_branch_plots(tmp_path):
    done = run(make_folder(tmp_path / "run", turns=-1), tmp_path / "loop.png", "--revision", "x")
    assert done.returncode == 0, done.stderr


def replace_loop(folder, name, frequency, gain_db, phase):
    write_loop(folder / "spec/loop/typ" / name, frequency, gain_db, phase)


def test_failing_loop_plots_with_its_printed_figure(tmp_path):
    folder = make_folder(tmp_path / "run", printed={"pm_cm1_deg": -180, "pm_cm2_deg": -98.18})
    frequency, gain_db, phase = loop_rows(85.0, 158)
    replace_loop(folder, "loop_cm1.txt", frequency, gain_db + 200, phase)
    replace_loop(folder, "loop_cm2.txt", *loop_rows(62.4, 140, turns=0.5))
    done = run(folder, tmp_path / "loop.png", "--revision", "x")
    assert done.returncode == 0, done.stderr


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
def test_margin_unlike_the_bench_fails(tmp_path):
    folder = make_folder(tmp_path / "run", printed={"pm_cm2_deg": 61.0})
    done = run(folder, tmp_path / "loop.png", "--revision", "x")
    assert done.returncode == 1
    assert "loop_cm2.txt: phase margin 62.40 deg, the bench printed pm_cm2_deg = 61.00" in done.stderr
    assert not (tmp_path / "loop.png").exists()


def test_wrapped_margin_unlike_the_bench_fails(tmp_path):
    # a crossover past -180 deg: the bench's -5 against the 355 that a wrap would give
    folder = make_folder(tmp_path / "run", printed={"pm_diff_deg": 355.0})
    replace_loop(folder, "loop_dm.txt", *loop_rows(-5.0, 152))
    done = run(folder, tmp_path / "loop.png", "--revision", "x")
    assert done.returncode == 1
    assert "loop_dm.txt: phase margin -5.00 deg, the bench printed pm_diff_deg = 355.00" in done.stderr


def test_missing_file_fails(tmp_path):
    folder = make_folder(tmp_path / "run")
    (folder / "spec/loop/typ/loop_cm1.txt").unlink()
    done = run(folder, tmp_path / "loop.png", "--revision", "x")
    assert done.returncode == 1 and "loop_cm1.txt is missing" in done.stderr


def test_missing_post_log_fails(tmp_path):
    folder = make_folder(tmp_path / "run")
    (folder / "spec/loop/typ/post.log").unlink()
    done = run(folder, tmp_path / "loop.png", "--revision", "x")
    assert done.returncode == 1 and "post.log is missing" in done.stderr


def test_missing_run_fails(tmp_path):
    done = run(make_folder(tmp_path / "run"), tmp_path / "loop.png", "--corner", "fast", "--revision", "x")
    assert done.returncode == 1 and "no fast run of bench loop" in done.stderr


@pytest.mark.parametrize("damage, message", [
    (letter_in_number, "is not numeric"),
    (header_renamed, "header"),
    (value_not_finite, "non-finite"),
    (frequency_falls, "not positive and rising"),
])
def test_garbled_file_fails(tmp_path, damage, message):
    folder = make_folder(tmp_path / "run")
    path = folder / "spec/loop/typ/loop_dm_boost.txt"
    lines = path.read_text().splitlines()
    damage(lines)
    path.write_text("\n".join(lines) + "\n")
    done = run(folder, tmp_path / "loop.png", "--revision", "x")
    assert done.returncode == 1
    assert "loop_dm_boost.txt" in done.stderr and message in done.stderr


def test_log_without_the_figure_fails(tmp_path):
    folder = make_folder(tmp_path / "run")
    log = folder / "spec/loop/typ/post.log"
    log.write_text(log.read_text().replace("pm_cm1_deg", "pm_other"))
    done = run(folder, tmp_path / "loop.png", "--revision", "x")
    assert done.returncode == 1 and "prints no pm_cm1_deg" in done.stderr
