# ------------------------------------------------------------------------------
# test_spectrum.py  scripts/spectrum.py on synthetic records
# ------------------------------------------------------------------------------

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "spectrum.py"
sys.path.insert(0, str(SCRIPT.parent))
import spectrum  # noqa: E402
T0, PERIOD, COUNT = 2e-6, 125e-9, 64


def tones(*parts):
    """A function of time: sum of amplitude * cos(2 pi bin t / (COUNT PERIOD) + phase) over (amplitude, bin, phase)."""
    def value(t):
        k = (np.asarray(t) - T0) / PERIOD
        return sum(a * np.cos(2 * np.pi * b * k / COUNT + p) for a, b, p in parts)
    return value


def write_record(path, signal, rows_per_sample=1, before=0.0):
    """Rows at the sample instants (and rows_per_sample - 1 between them), plus a stretch before T0."""
    times = T0 + PERIOD * np.arange((COUNT - 1) * rows_per_sample + 1) / rows_per_sample
    values = signal(times)
    if before:
        early = np.linspace(T0 - before, T0, 20, endpoint=False)
        times, values = np.concatenate([early, times]), np.concatenate([np.full(20, 5.0), values])
    path.write_text("".join(f" {t:.15e}  {v:.15e} \n" for t, v in zip(times, values)))
    return path


def run(path, *extra):
    args = [sys.executable, str(SCRIPT), str(path), "--first", repr(T0), "--period", repr(PERIOD),
            "--count", str(COUNT), *extra]
    return subprocess.run(args, capture_output=True, text=True)


def figure(done):
    assert done.returncode == 0, done.stderr
    figures = re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)
    assert [name for name, _ in figures] == ["sfdr_dbc"], done.stdout
    return float(figures[0][1])


def test_known_spur_60_dbc(tmp_path):
    done = run(write_record(tmp_path / "r.txt", tones((1.0, 31, 0.3), (1e-3, 2, 1.1))))
    assert figure(done) == pytest.approx(60.0, abs=0.01)
    assert re.search(r"(?m)^largest spur at bin 2 of 64$", done.stdout)
    assert re.search(r"(?m)^fundamental at bin 31: amplitude 1(\.0+)? V", done.stdout)


def test_spur_twice_as_large_reads_53_98(tmp_path):
    done = run(write_record(tmp_path / "r.txt", tones((1.0, 31, 0.3), (2e-3, 2, 1.1))))
    assert figure(done) == pytest.approx(20 * math.log10(1 / 2e-3), abs=0.01)
    assert figure(done) == pytest.approx(53.98, abs=0.01)


def test_samples_start_at_first_and_interpolate(tmp_path):
    # Rows every quarter sample and a large offset before T0: the record must start at T0 and read the
    # sample instants; the 0.4-sample-high linear pieces of a tone at bin 31 would add spurs if it didn't.
    signal = tones((0.5, 31, 0.0), (0.5e-3, 29, 0.7))
    done = run(write_record(tmp_path / "r.txt", signal, rows_per_sample=4, before=3 * PERIOD))
    assert figure(done) == pytest.approx(60.0, abs=0.01)
    assert "amplitude 0.5 V" in done.stdout


def test_larger_of_two_spurs_decides_in_either_order(tmp_path):
    first = run(write_record(tmp_path / "a.txt", tones((1.0, 31, 0.0), (1e-3, 2, 0.0), (3e-4, 29, 0.0))))
    second = run(write_record(tmp_path / "b.txt", tones((1.0, 31, 0.0), (3e-4, 2, 0.0), (1e-3, 29, 0.0))))
    assert figure(first) == pytest.approx(60.0, abs=0.01)
    assert figure(second) == pytest.approx(60.0, abs=0.01)
    assert "largest spur at bin 2 of 64" in first.stdout
    assert "largest spur at bin 29 of 64" in second.stdout


def test_tone_in_another_bin_fails(tmp_path):
    done = run(write_record(tmp_path / "r.txt", tones((1.0, 31, 0.0), (1e-3, 2, 0.0))), "--bin", "29")
    assert done.returncode == 1
    assert "not the tone's bin 29" in done.stderr
    assert not re.search(r"(?m)^\w+ = ", done.stdout)


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "absent.txt")
    assert done.returncode == 1 and "no such file" in done.stderr
    assert done.stdout == ""


def test_garbled_file_fails(tmp_path):
    path = write_record(tmp_path / "r.txt", tones((1.0, 31, 0.0), (1e-3, 2, 0.0)))
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    done = run(path)
    assert done.returncode == 1 and "not numeric" in done.stderr
    assert done.stdout == ""


def test_non_finite_value_fails(tmp_path):
    path = write_record(tmp_path / "r.txt", tones((1.0, 31, 0.0), (1e-3, 2, 0.0)))
    lines = path.read_text().splitlines()
    lines[5] = lines[5].split()[0] + "  nan"
    path.write_text("\n".join(lines) + "\n")
    done = run(path)
    assert done.returncode == 1 and "non-finite" in done.stderr


def test_short_record_fails(tmp_path):
    path = write_record(tmp_path / "r.txt", tones((1.0, 31, 0.0), (1e-3, 2, 0.0)))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:60]) + "\n")      # ends 4 samples early
    done = run(path)
    assert done.returncode == 1 and "leave the file's record" in done.stderr
    assert done.stdout == ""


def test_too_few_rows_fails(tmp_path):
    # Covers the whole record, but with 10 rows for 64 samples.
    times = np.linspace(T0, T0 + (COUNT - 1) * PERIOD, 10)
    path = tmp_path / "r.txt"
    path.write_text("".join(f"{t:.15e} {np.sin(t * 1e6):.15e}\n" for t in times))
    done = run(path)
    assert done.returncode == 1 and "fewer than the 64 samples" in done.stderr


def test_sample_interpolates_linearly():
    import importlib.util
    spec = importlib.util.spec_from_file_location("spectrum", SCRIPT)
    spectrum = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(spectrum)
    time = np.arange(0.0, 101.0)                       # rows at whole seconds
    value = (time % 2) * 3.0                           # 0, 3, 0, 3 ...: midpoints read 1.5
    got = spectrum.sample(time, value, first=0.5, period=1.0, count=64)
    assert np.allclose(got, 1.5)
    got = spectrum.sample(time, value, first=1.25, period=2.0, count=8)
    assert np.allclose(got, 2.25)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sample(time, value, first=40.0, period=1.0, count=64)   # ends at 103 s


def test_power_of_a_known_tone():
    count, tone, amplitude = 64, 5, 0.3
    record = amplitude * np.cos(2 * np.pi * tone * np.arange(count) / count)
    power = spectrum.power(record)
    assert len(power) == count // 2 + 1
    assert power[tone] == pytest.approx((amplitude * count / 2) ** 2, rel=1e-9)
    assert power[tone * 2] < 1e-20 * power[tone]
