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
import plot_datasheet as sheet  # noqa: E402

CELLS  = "* The cells of bench loop\n* ota, extracted by Magic\n.subckt ota inp inn\n.ends ota\n"
HEADER = " frequency         lg_db             lg_ph\n"
# file: (printed margin, margin in the data, crossover's index on the 20-a-decade grid)
LOOPS = {
    "loop_dm.txt":       ("pm_diff_deg",       73.4, 152),
    "loop_dm_boost.txt": ("pm_diff_boost_deg", 53.0, 160),
    "loop_cm1.txt":      ("pm_cm1_deg",        85.0, 158),
    "loop_cm2.txt":      ("pm_cm2_deg",        62.4, 140),
}


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------
def loop_rows(margin, index):
    """A -20 dB/decade loop through 0 dB exactly at grid point index, with the given margin there."""
    frequency = 10 ** (np.arange(0, 181) / 20)
    crossing = frequency[index]
    gain_db = 20 * np.log10(crossing / frequency)
    phase = sheet.wrap(-90 - (90 - margin) * frequency / crossing)
    return frequency, gain_db, phase


def write_loop(path, frequency, gain_db, phase):
    lines = [f" {f: .10e}  {g: .10e}  {p: .10e}" for f, g, p in zip(frequency, gain_db, phase)]
    path.write_text(HEADER + "\n".join(lines) + "\n")


def make_folder(root, printed=None):
    path = root / "spec" / "loop" / "typ"
    path.mkdir(parents=True)
    (path / "cells.spice").write_text(CELLS)
    log = []
    for name, (figure, margin, index) in LOOPS.items():
        write_loop(path / name, *loop_rows(margin, index))
        log.append(f"{figure} = {(printed or {}).get(figure, margin):.10e}")
    (path / "run.log").write_text("fc_dm               =  4.169707e+07\n" + "\n".join(log) + "\n")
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
def test_margin_read_between_two_points():
    # magnitude 1.5 then 0.5: halfway, at 2.5 MHz, phase -120 deg
    fc, at, pm = sheet.crossover(np.array([1e6, 2e6, 3e6]), 20 * np.log10([2, 1.5, 0.5]),
                                 np.array([-100.0, -110.0, -130.0]))
    assert fc == pytest.approx(2.5e6) and at == pytest.approx(-120) and pm == pytest.approx(60)


def test_margin_read_across_the_phase_wrap():
    # -150 and 170 deg (that is -190): halfway -170 deg, a 10 deg margin
    _, at, pm = sheet.crossover(np.array([1e6, 2e6]), 20 * np.log10([1.5, 0.5]), np.array([-150.0, 170.0]))
    assert at == pytest.approx(-170) and pm == pytest.approx(10)


@pytest.mark.parametrize("name", LOOPS)
def test_margin_at_a_known_crossover(name):
    _, margin, index = LOOPS[name]
    frequency, gain_db, phase = loop_rows(margin, index)
    fc, _, pm = sheet.crossover(frequency, gain_db, phase)
    assert fc == frequency[index] and pm == pytest.approx(margin)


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


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
def test_margin_unlike_the_bench_fails(tmp_path):
    folder = make_folder(tmp_path / "run", printed={"pm_cm2_deg": 61.0})
    done = run(folder, tmp_path / "loop.png", "--revision", "x")
    assert done.returncode == 1
    assert "loop_cm2.txt: phase margin 62.40 deg, the bench printed pm_cm2_deg = 61.00" in done.stderr
    assert not (tmp_path / "loop.png").exists()


def test_missing_file_fails(tmp_path):
    folder = make_folder(tmp_path / "run")
    (folder / "spec/loop/typ/loop_cm1.txt").unlink()
    done = run(folder, tmp_path / "loop.png", "--revision", "x")
    assert done.returncode == 1 and "loop_cm1.txt is missing" in done.stderr


def test_missing_run_fails(tmp_path):
    done = run(make_folder(tmp_path / "run"), tmp_path / "loop.png", "--corner", "fast", "--revision", "x")
    assert done.returncode == 1 and "no fast run of bench loop" in done.stderr


def letter_in_number(lines):
    lines[40] = lines[40].replace("e", "x", 1)


def header_renamed(lines):
    lines[0] = lines[0].replace("lg_ph", "ph")


def value_not_finite(lines):
    words = lines[40].split()
    lines[40] = " ".join(words[:1] + ["nan"] + words[2:])


def phase_not_wrapped(lines):
    words = lines[40].split()
    lines[40] = " ".join(words[:2] + ["-200.0"])


def never_crosses(lines):
    lines[1:] = [" ".join(line.split()[:1] + ["20.0"] + line.split()[2:]) for line in lines[1:]]


@pytest.mark.parametrize("damage, message", [
    (letter_in_number, "is not numeric"),
    (header_renamed, "header"),
    (value_not_finite, "non-finite"),
    (phase_not_wrapped, "not wrapped"),
    (never_crosses, "never falls through 0 dB"),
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
    log = folder / "spec/loop/typ/run.log"
    log.write_text(log.read_text().replace("pm_cm1_deg", "pm_other"))
    done = run(folder, tmp_path / "loop.png", "--revision", "x")
    assert done.returncode == 1 and "prints no pm_cm1_deg" in done.stderr
