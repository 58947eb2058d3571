# ------------------------------------------------------------------------------
# test_plot_sfdr.py  the SFDR spectrum plot on synthetic records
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

CELLS  = "* The cells of bench sfdr\n* ota, extracted by Magic\n.subckt ota inp inn\n.ends ota\n"
FIRST  = 370.6e-9
PERIOD = 125e-9
COUNT  = 64
TONE   = 31
POST   = ("cd /work/main && bash -e -o pipefail -c 'python3 scripts/spectrum.py $SIGNOFF_DIR/sfdr.txt "
          f"--first {FIRST} --period {PERIOD} --count {COUNT} --bin {TONE}'\n")


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------
def record(spur=1e-3, spur_bin=5):
    """Ten rows a sample: a full tone in bin 31 and a spur spur_bin at spur of its amplitude."""
    time = FIRST - 25e-9 + PERIOD * np.arange(COUNT * 10 + 4) / 10
    k = (time - FIRST) / PERIOD
    value = 1.2 * (np.cos(2 * np.pi * TONE * k / COUNT + 0.3)
                   + spur * np.cos(2 * np.pi * spur_bin * k / COUNT))
    return time, value


def make_folder(root, printed="60.000"):
    path = root / "spec" / "sfdr" / "typ"
    path.mkdir(parents=True)
    (path / "cells.spice").write_text(CELLS)
    time, value = record()
    (path / "sfdr.txt").write_text("".join(f" {t:.15e}  {v:.15e} \n" for t, v in zip(time, value)))
    (path / "post.log.cmd").write_text(POST)
    (path / "post.log").write_text(f"sfdr_dbc = {printed}\nlargest spur at bin 5 of 64\n")
    return root


def run(folder, out, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), "sfdr", str(folder), "--out", str(out),
                           "--revision", "working tree", *extra], capture_output=True, text=True)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_tone_and_spur_in_their_bins():
    time, value = record()
    samples = sheet.spectrum.sample(time, value, FIRST, PERIOD, COUNT)
    frequency, level, spur, dbc = sheet.sfdr_spectrum(samples, TONE, PERIOD)
    assert frequency[TONE - 1] == pytest.approx(3.875e6)
    assert level[TONE - 1] == pytest.approx(0, abs=1e-9)
    assert spur == 5 and level[4] == pytest.approx(-60, abs=0.01) and dbc == pytest.approx(60, abs=0.01)
    assert np.all(np.delete(level, [TONE - 1, 4]) < -100)


def test_post_command_gives_the_record(tmp_path):
    (tmp_path / "post.log.cmd").write_text(POST)
    post = sheet.sfdr_post(tmp_path)
    assert (post.first, post.period, post.count, post.bin) == (FIRST, PERIOD, COUNT, TONE)


def test_writes_png_with_its_caption(tmp_path):
    folder = make_folder(tmp_path / "run")
    out = tmp_path / "doc" / "sfdr_spectrum.png"
    done = run(folder, out)
    assert done.returncode == 0, done.stderr
    assert png_size(out) == (600, 350)
    assert done.stdout.count("\n") == 1 and "(sfdr bench, typ, extracted ota, working tree)" in done.stdout


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
def test_sfdr_unlike_the_post_script_fails(tmp_path):
    done = run(make_folder(tmp_path / "run", printed="58.000"), tmp_path / "s.png")
    assert done.returncode == 1 and "the post script printed sfdr_dbc = 58.000" in done.stderr
    assert not (tmp_path / "s.png").exists()


def test_missing_record_fails(tmp_path):
    folder = make_folder(tmp_path / "run")
    (folder / "spec/sfdr/typ/sfdr.txt").unlink()
    done = run(folder, tmp_path / "s.png")
    assert done.returncode == 1 and "sfdr.txt is missing" in done.stderr


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines.__setitem__(50, lines[50].replace("e", "x", 1)), "is not numeric"),
    (lambda lines: lines.__setitem__(50, lines[50] + " 1.0"), "has 3 columns, not 2"),
    (lambda lines: lines.__setitem__(50, " nan  0.0"), "non-finite"),
    (lambda lines: lines.__delitem__(slice(300, None)), "leave the file's record"),
])
def test_garbled_record_fails(tmp_path, damage, message):
    folder = make_folder(tmp_path / "run")
    path = folder / "spec/sfdr/typ/sfdr.txt"
    lines = path.read_text().splitlines()
    damage(lines)
    path.write_text("\n".join(lines) + "\n")
    done = run(folder, tmp_path / "s.png")
    assert done.returncode == 1 and message in done.stderr


def test_post_command_without_bin_fails(tmp_path):
    folder = make_folder(tmp_path / "run")
    (folder / "spec/sfdr/typ/post.log.cmd").write_text(POST.replace(" --bin 31", ""))
    done = run(folder, tmp_path / "s.png")
    assert done.returncode == 1 and "needs --first, --period, --count and --bin" in done.stderr


def test_run_without_post_command_fails(tmp_path):
    folder = make_folder(tmp_path / "run")
    (folder / "spec/sfdr/typ/post.log.cmd").unlink()
    done = run(folder, tmp_path / "s.png")
    assert done.returncode == 1 and "post.log.cmd is missing" in done.stderr
