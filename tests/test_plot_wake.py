# ------------------------------------------------------------------------------
# test_plot_wake.py  the wake plot on synthetic start runs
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

CELLS   = "* The cells of bench wake\n* ota, extracted by Magic\n.subckt ota inp inn\n.ends ota\n"
SCHEMA  = "* The cells of bench wake\n* ota\n.subckt ota inp inn\n.ends ota\n"
HEADER  = "time wake_out v(en) v(bias_en) v(amp_en) v(hold) v(ready)"
VDD     = 1.2
EN_RISE = 11e-9         # s, the midpoint of en's 200 ps edge


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------
def edge(time, at):
    """0 to VDD through a 200 ps ramp centred on at."""
    return VDD * np.clip((time - at) / 0.2e-9 + 0.5, 0, 1)


def write_wake(path, start):
    time = np.arange(0, 1075.05e-9, 0.5e-9)
    phase = np.floor((time - 10e-9) / 125e-9)
    out = np.where(time < 400e-9, 0.1 * start - 0.4, 0.6 * np.where(phase % 2, -1, 1))
    columns = [time, out, edge(time, EN_RISE), edge(time, 260e-9), edge(time, 385e-9),
               edge(time, 385e-9) - edge(time, 635e-9), edge(time, 1010e-9)]
    lines = [HEADER] + [" ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def make_folder(root, cells=CELLS):
    for start in range(9):
        path = root / "spec" / "wake" / f"typ_start_{start}"
        path.mkdir(parents=True)
        (path / "cells.spice").write_text(cells)
        write_wake(path / "wake.txt", start)
        (path / "run.log").write_text(f"tran1.start = {start}\ntran1.wake_ns = {868.4 + start:.4e}\n")
    return root


def run(folder, out, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), "wake", str(folder), "--out", str(out),
                           "--revision", "working tree", *extra], capture_output=True, text=True)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_en_rise_at_its_edge(tmp_path):
    path = make_folder(tmp_path / "run") / "spec/wake/typ_start_3"
    wave = sheet.read_wake(path / "wake.txt")
    assert sheet.en_rise(wave, path) == pytest.approx(EN_RISE, abs=1e-13)
    assert wave["out"][0] == pytest.approx(-0.1)


def test_writes_png_with_its_caption(tmp_path):
    folder = make_folder(tmp_path / "run")
    out = tmp_path / "doc" / "wake.png"
    done = run(folder, out)
    assert done.returncode == 0, done.stderr
    assert png_size(out) == (600, 350)
    assert done.stdout.count("\n") == 1
    assert "(wake bench, typ, starts 0 to 8, extracted ota, working tree)" in done.stdout


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
def test_missing_start_fails(tmp_path):
    folder = make_folder(tmp_path / "run")
    for item in (folder / "spec/wake/typ_start_4").iterdir():
        item.unlink()
    (folder / "spec/wake/typ_start_4").rmdir()
    done = run(folder, tmp_path / "w.png")
    assert done.returncode == 1 and "no typ_start_4 run of bench wake" in done.stderr
    assert not (tmp_path / "w.png").exists()


def test_missing_file_fails(tmp_path):
    folder = make_folder(tmp_path / "run")
    (folder / "spec/wake/typ_start_7/wake.txt").unlink()
    done = run(folder, tmp_path / "w.png")
    assert done.returncode == 1 and "wake.txt is missing" in done.stderr


def test_log_without_the_figure_fails(tmp_path):
    folder = make_folder(tmp_path / "run")
    (folder / "spec/wake/typ_start_2/run.log").write_text("start = 2\n")
    done = run(folder, tmp_path / "w.png")
    assert done.returncode == 1 and "prints no wake_ns" in done.stderr


def test_mixed_netlists_fail(tmp_path):
    folder = make_folder(tmp_path / "run")
    (folder / "spec/wake/typ_start_8/cells.spice").write_text(SCHEMA)
    done = run(folder, tmp_path / "w.png")
    assert done.returncode == 1 and "mix netlists: extracted ota, schematic ota" in done.stderr


def en_never_rises(lines):
    lines[1:] = [" ".join(line.split()[:2] + ["0.0"] + line.split()[3:]) for line in lines[1:]]


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines.__setitem__(40, lines[40].replace("e", "x", 1)), "is not numeric"),
    (lambda lines: lines.__setitem__(0, lines[0].replace("v(ready)", "v(rdy)")), "header"),
    (lambda lines: lines.__setitem__(40, " ".join(lines[40].split()[:-1])), "has 6 columns, not 7"),
    (lambda lines: lines.insert(41, lines[39]), "does not increase"),
    (en_never_rises, "en never rises"),
])
def test_garbled_file_fails(tmp_path, damage, message):
    folder = make_folder(tmp_path / "run")
    path = folder / "spec/wake/typ_start_5/wake.txt"
    lines = path.read_text().splitlines()
    damage(lines)
    path.write_text("\n".join(lines) + "\n")
    done = run(folder, tmp_path / "w.png")
    assert done.returncode == 1 and "wake.txt" in done.stderr and message in done.stderr


def test_start_without_wake_still_plots(tmp_path):
    folder = make_folder(tmp_path / "run")
    (folder / "spec/wake/typ_start_6/run.log").write_text("tran1.wake_ns = 9.9990000000e+03\n")
    done = run(folder, tmp_path / "w.png")
    assert done.returncode == 0, done.stderr
