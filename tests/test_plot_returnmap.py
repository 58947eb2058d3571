# ------------------------------------------------------------------------------
# test_plot_returnmap.py  the return map plot on synthetic sweeps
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

CELLS  = "* The cells of bench returnmap\n* ota, extracted by Magic\n.subckt ota inp inn\n.ends ota\n"
POINTS = 151
# name: (start, stop, f(x)); f - x crosses zero at 0.6 V and at 0.125 V
LOOPS  = {
    "steep": (0.0, 1.2, lambda x: 1.8 - 2 * x),
    "flat":  (-1.2, 1.2, lambda x: 0.1 + 0.2 * x),
}
TOML   = """[[loop]]
name = "steep"
deck = "benches/returnmap_o1cm.sp"
source = "vx"
ret = "v(a)"
start = 0.0
stop = "vdd"
points = 151

[[loop]]
name = "flat"
deck = "benches/returnmap_o1dm.sp"
source = "vx"
ret = "v(b)"
start = "-vdd"
stop = "vdd"
points = 151
"""


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------
def write_sweep(path, x, f):
    path.write_text("".join(f" {a:.15e}  {b:.15e} \n" for a, b in zip(x, f)))


def make_folder(root):
    path = root / "spec" / "returnmap" / "typ"
    path.mkdir(parents=True)
    (path / "cells.spice").write_text(CELLS)
    (path / "header.spice").write_text("* run at tt, 1.2 V, 27 C\n.temp 27\n.param vdd=1.2\n")
    for name, (start, stop, f) in LOOPS.items():
        x = start + (stop - start) * np.arange(POINTS) / (POINTS - 1)
        write_sweep(path / f"returnmap_{name}.sweep.0.txt", x, f(x))
        write_sweep(path / f"returnmap_{name}.sweep.1.txt", x[::-1], f(x[::-1]))
    (root / "loops.toml").write_text(TOML)
    return root


def run(folder, out, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), "returnmap", str(folder), "--out", str(out),
                           "--loops", str(folder / "loops.toml"), "--revision", "commit abc1234", *extra],
                          capture_output=True, text=True)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name, crossing", [("steep", 0.6), ("flat", 0.125)])
def test_crossing_of_the_diagonal(tmp_path, name, crossing):
    folder = make_folder(tmp_path / "run")
    start, stop, _ = LOOPS[name]
    x, up, down = sheet.read_map(folder / "spec/returnmap/typ", name,
                                 {"start": start, "stop": stop, "points": POINTS})
    assert np.array_equal(up, down)
    assert sheet.crossings_at(x, up) == [pytest.approx(crossing, abs=1e-12)]


def test_three_crossings():
    x = np.linspace(-1, 1, 201)
    assert sheet.crossings_at(x, 2 * x ** 3) == [pytest.approx(-2 ** -0.5, abs=1e-4), 0,
                                                 pytest.approx(2 ** -0.5, abs=1e-4)]


def test_writes_png_with_its_caption(tmp_path):
    folder = make_folder(tmp_path / "run")
    out = tmp_path / "doc" / "return_map.png"
    done = run(folder, out)
    assert done.returncode == 0, done.stderr
    assert png_size(out) == (600, 350)
    assert done.stdout.count("\n") == 1
    assert "(returnmap bench, typ, extracted ota, commit abc1234)" in done.stdout


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
def test_missing_sweep_fails(tmp_path):
    folder = make_folder(tmp_path / "run")
    (folder / "spec/returnmap/typ/returnmap_flat.sweep.1.txt").unlink()
    done = run(folder, tmp_path / "r.png")
    assert done.returncode == 1 and "returnmap_flat.sweep.1.txt is missing" in done.stderr
    assert not (tmp_path / "r.png").exists()


def test_missing_header_fails(tmp_path):
    folder = make_folder(tmp_path / "run")
    (folder / "spec/returnmap/typ/header.spice").unlink()
    done = run(folder, tmp_path / "r.png")
    assert done.returncode == 1 and "header.spice is missing" in done.stderr


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines.__setitem__(20, lines[20].replace("e", "x", 1)), "is not numeric"),
    (lambda lines: lines.__delitem__(slice(100, None)), "has 100 points, not 151"),
    (lambda lines: lines.__setitem__(20, " nan  0.5"), "non-finite"),
    (lambda lines: lines.insert(20, lines.pop(30)), "garbled or misordered sweep"),
])
def test_garbled_sweep_fails(tmp_path, damage, message):
    folder = make_folder(tmp_path / "run")
    path = folder / "spec/returnmap/typ/returnmap_steep.sweep.0.txt"
    lines = path.read_text().splitlines()
    damage(lines)
    path.write_text("\n".join(lines) + "\n")
    done = run(folder, tmp_path / "r.png")
    assert done.returncode == 1 and "returnmap_steep.sweep.0.txt" in done.stderr and message in done.stderr
