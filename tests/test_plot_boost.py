# ------------------------------------------------------------------------------
# test_plot_boost.py  the boost plot on synthetic run folders
# ------------------------------------------------------------------------------
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "plot_boost.py"
COLUMNS = ("time outp outn o1p o1n o1cs det det2 vsw tail_boost cascode_boost").split()


def write_wave(path, start=430e-9, stop=500e-9, rows=300):
    time = np.linspace(start, stop, rows)
    ramp = np.clip((time - 441.7e-9) / 5e-9, 0, 1)
    columns = [time, 0.55 + 0.35 * ramp, 0.67 - 0.37 * ramp, 0.57 + 0.01 * ramp, 0.56 - 0.01 * ramp,
               np.full(rows, 0.56), 1.0 - 0.5 * ramp, 1.2 * (1 - ramp), 1.2 * (1 - ramp),
               80e-6 * ramp, 75e-6 * ramp]
    lines = [" ".join(f"{name:<16}" for name in COLUMNS)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def make_folder(root):
    root.mkdir(parents=True, exist_ok=True)
    for run in ("normal", "plain", "forced"):
        write_wave(root / f"wave_{run}.txt")
    return root


def run(folder, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), "--corner", "typ", *extra],
                          capture_output=True, text=True)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_writes_png_of_the_set_size(tmp_path):
    folder = make_folder(tmp_path / "typ")
    out = tmp_path / "doc" / "boost_slew.png"
    done = run(folder, "--out", str(out))
    assert done.returncode == 0, done.stderr
    assert png_size(out) == (800, 900)


def test_default_output_stays_in_the_run_folder(tmp_path):
    folder = make_folder(tmp_path)
    done = run(folder)
    assert done.returncode == 0, done.stderr
    assert (folder / "boost_slew.png").is_file()


def test_missing_file_fails(tmp_path):
    folder = make_folder(tmp_path)
    (folder / "wave_forced.txt").unlink()
    done = run(folder)
    assert done.returncode == 1
    assert "wave_forced.txt is missing" in done.stderr
    assert not (folder / "boost_slew.png").exists()


def test_missing_folder_fails(tmp_path):
    done = run(tmp_path / "absent")
    assert done.returncode == 1 and "is not a folder" in done.stderr


def letter_in_number(lines):
    lines[40] = lines[40].replace("e", "x", 1)


def column_dropped(lines):
    lines[40] = " ".join(lines[40].split()[:-1])


def header_renamed(lines):
    lines[0] = lines[0].replace("det2", "detb")


def value_not_finite(lines):
    words = lines[40].split()
    lines[40] = " ".join(words[:1] + ["nan"] + words[2:])


def row_repeated(lines):
    lines.insert(41, lines[39])


def rows_removed(lines):
    del lines[1:]


@pytest.mark.parametrize("damage, message", [
    (letter_in_number, "is not numeric"),
    (column_dropped, "has 10 columns, not 11"),
    (header_renamed, "header"),
    (value_not_finite, "non-finite"),
    (row_repeated, "time does not increase"),
    (rows_removed, "too few"),
])
def test_garbled_file_fails(tmp_path, damage, message):
    folder = make_folder(tmp_path)
    path = folder / "wave_plain.txt"
    lines = path.read_text().splitlines()
    damage(lines)
    path.write_text("\n".join(lines) + "\n")
    done = run(folder)
    assert done.returncode == 1
    assert "wave_plain.txt" in done.stderr and message in done.stderr
    assert not (folder / "boost_slew.png").exists()


def test_short_record_fails(tmp_path):
    folder = make_folder(tmp_path)
    write_wave(folder / "wave_normal.txt", stop=480e-9)
    done = run(folder)
    assert done.returncode == 1 and "record 430.0 to 480.0 ns" in done.stderr
