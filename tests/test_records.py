# ------------------------------------------------------------------------------
# test_records.py  scripts/records.py on known signals and Icarus
# ------------------------------------------------------------------------------

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# ------------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------------

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "records.py"

_spec = importlib.util.spec_from_file_location("records", SCRIPT)
records = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(records)

COUNT = 4096
TONE  = 509


def tone(amplitude, tone_bin, phase=0.0, count=COUNT):
    k = np.arange(count)
    return amplitude * np.sin(2 * np.pi * tone_bin * k / count + phase)


def write_samples(path, vin, vout, done=True):
    lines = [f"{k} {a:.17e} {b:.17e}" for k, (a, b) in enumerate(zip(vin, vout))]
    if done:
        lines.append(f"done {len(vin)}")
    path.write_text("\n".join(lines) + "\n")
    return path


# A stand-in for Icarus: iverilog writes the image; vvp plays the stimulus through a stage
# vout = 2 vin + CUBIC vin^3 that reads zero for its first two periods, approaches each output from
# zero with a 4 ns time constant, and with MODE "memory" adds 0.01 of the input's change; or breaks
# as MODE says.
FAKE_IVERILOG = """#!{python}
import sys
if "{mode}" == "compile":
    print("records_tb.sv:12: syntax error")
    sys.exit(1)
args = sys.argv[1:]
open(args[args.index("-o") + 1], "w").write("image")
"""

FAKE_VVP = """#!{python}
import math, sys
args = dict(a[1:].split("=", 1) for a in sys.argv[1:] if a.startswith("+"))
mode, cubic = "{mode}", {cubic}
lines = open(args["stim"]).read().split("\\n")
count = int(lines[0])
previous = 0.0
with open(args["out"], "w") as out, open(args["wave"], "w") as wave:
    for k in range(count):
        vin, flag = lines[k + 1].split()
        vin = float(vin)
        vout = 2 * vin + cubic * vin ** 3 if k >= 2 else 0.0
        if mode == "memory":
            vout += 0.01 * (vin - previous)
        previous = vin
        if mode == "drop" and k == 7:
            continue
        if mode == "garble" and k == 7:
            out.write("7 0.1x3 0.2\\n")
            continue
        out.write(f"{{k}} {{vin:.17e}} {{vout:.17e}}\\n")
        if flag == "1":
            for j in range(2855):
                t = 0.01 + 0.02 * j
                wave.write(f"{{k}} {{t:.4f}} {{vout * (1 - math.exp(-t / 4)):.17e}}\\n")
    out.write(f"done {{count}}\\n")
print(f"records_tb done {{count}}")
"""


def fake_tools(tmp_path, mode="good", cubic=0.0):
    folder = tmp_path / "bin"
    folder.mkdir()
    for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
        (folder / name).write_text(text.format(python=sys.executable, mode=mode, cubic=cubic))
        (folder / name).chmod(0o755)
    return str(folder)


def run_main(tmp_path, path, *extra):
    env = dict(os.environ, PATH=path)
    return subprocess.run([sys.executable, str(SCRIPT), "--workdir", str(tmp_path / "work"),
                           "--table", str(tmp_path / "table.md"), *extra],
                          capture_output=True, text=True, env=env, timeout=300)


def figures(text):
    return {name: value for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


# ------------------------------------------------------------------------------
# SFDR
# ------------------------------------------------------------------------------

def test_sfdr_known_spur_70_dbc():
    record = tone(0.6, TONE, 0.3) + tone(0.6e-3 / math.sqrt(10), 1527, 1.1) + 0.05
    dbc, spur, amplitude = records.sfdr(record, TONE)
    assert dbc == pytest.approx(70.0, abs=0.1)
    assert spur == 1527
    assert amplitude == pytest.approx(0.6, rel=1e-9)


def test_sfdr_spur_twice_as_large_reads_6_db_less():
    record = tone(0.6, TONE) + tone(2 * 0.6e-3 / math.sqrt(10), 1527)
    dbc, _, _ = records.sfdr(record, TONE)
    assert dbc == pytest.approx(70.0 - 20 * math.log10(2), abs=0.1)


def test_sfdr_dc_is_not_a_spur():
    record = tone(0.6, TONE) + 0.3 + tone(0.6e-4, 11)
    dbc, spur, _ = records.sfdr(record, TONE)
    assert (spur, dbc) == (11, pytest.approx(80.0, abs=0.1))


@pytest.mark.parametrize("first, second, spur", [(1e-3, 3e-4, 3), (3e-4, 1e-3, 1527)])
def test_sfdr_larger_spur_decides_in_either_order(first, second, spur):
    record = tone(1.0, TONE) + tone(first, 3) + tone(second, 1527)
    dbc, found, _ = records.sfdr(record, TONE)
    assert (found, dbc) == (spur, pytest.approx(60.0, abs=0.1))


def test_sfdr_tone_in_another_bin_fails():
    with pytest.raises(records.RecordError, match="not the tone's bin 53"):
        records.sfdr(tone(0.6, TONE) + tone(1e-3, 53), 53)


def test_sine_inputs_are_coherent_after_the_warm_up():
    inputs = records.sine_inputs(TONE)
    assert len(inputs) == records.WARM + COUNT
    dbc, spur, amplitude = records.sfdr(inputs[records.WARM:], TONE)
    assert amplitude == pytest.approx(records.VIN_PEAK, rel=1e-12)
    assert dbc > 250


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

VIN   = np.linspace(-0.3, 0.3, 257)
SHARE = 1 - 258 / 768          # 1 - mean(x^2)/a^2 over 257 even levels


@pytest.mark.parametrize("error_pct, offset_mv", [(0.1, 1.5), (-0.25, -0.4)])
def test_transfer_gain_error_and_offset(error_pct, offset_mv):
    vout = 2 * (1 + error_pct / 100) * VIN + offset_mv * 1e-3
    r = records.transfer(VIN, vout)
    assert r["gain_error_pct"] == pytest.approx(error_pct, abs=1e-9)
    assert r["offset_mv"] == pytest.approx(offset_mv, abs=1e-9)
    assert r["inl_pct"] < 1e-10


@pytest.mark.parametrize("bow", [2e-3, -2e-3])
def test_transfer_bow_known_inl(bow):
    # v = c x^2: the fitted line takes c mean(x^2) as offset; the ends deviate by c a^2 SHARE
    vout = 2 * VIN + bow / 0.09 * VIN ** 2
    r = records.transfer(VIN, vout)
    inl = bow * SHARE
    assert r["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert r["inl_signed_uv"] == pytest.approx(inl * 1e6, rel=1e-6)
    assert r["inl_pct"] == pytest.approx(abs(inl) / 1.2 * 100, rel=1e-6)
    assert r["inl_lsb"] == pytest.approx(abs(inl) / (1.2 / 1024), rel=1e-6)
    assert abs(r["inl_at_vin_mv"]) == pytest.approx(300.0)


@pytest.mark.parametrize("low, high, at", [(3e-6, -5e-6, 200), (5e-6, -3e-6, 10)])
def test_transfer_worst_deviation_in_either_order(low, high, at):
    vout = 2 * VIN.copy()
    vout[10] += low
    vout[200] += high
    r = records.transfer(VIN, vout)
    assert r["inl_at_vin_mv"] == pytest.approx(VIN[at] * 1e3)
    assert r["inl_signed_uv"] == pytest.approx((low if at == 10 else high) * 1e6, rel=0.05)


def test_transfer_flat_input_fails():
    with pytest.raises(records.RecordError, match="does not move"):
        records.transfer(np.zeros(5), np.arange(5.0))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

T_NS = 0.01 + 0.02 * np.arange(2855)


def exponential(start, final, dead, tau):
    return np.where(T_NS < dead, start, final - (final - start) * np.exp(-(T_NS - dead) / tau))


@pytest.mark.parametrize("start, final", [(-0.05, 0.6), (0.05, -0.6)])
def test_settle_known_time_both_signs(start, final):
    v = exponential(start, final, 1.8, 4.0)
    band = 1e-3 * 1.2
    expected = 1.8 + 4.0 * math.log(abs(final - start) / band)
    assert records.settle_time(T_NS, v, final, band) == pytest.approx(expected, abs=0.02)
    assert records.settle_time(T_NS, v, final, band / 2) == pytest.approx(expected + 4.0 * math.log(2),
                                                                           abs=0.02)


def test_settle_last_exit_counts():
    v = exponential(0.0, 1.0, 0.0, 2.0)
    v[(T_NS > 30) & (T_NS < 31)] += 0.01
    assert records.settle_time(T_NS, v, 1.0, 1e-3) == pytest.approx(31.0, abs=0.03)


def test_settle_not_settled_reads_none():
    v = exponential(0.0, 1.0, 0.0, 20.0)
    assert records.settle_time(T_NS, v, 1.0, 1e-3) is None


def test_worst_picks_in_either_order():
    assert records.worst({53: 80.0, 509: 70.0}, min) == (509, 70.0)
    assert records.worst({53: 70.0, 509: 80.0}, min) == (53, 70.0)
    assert records.worst({20: 25.8, 1200: 19.9}, max) == (20, 25.8)
    assert records.worst({20: 19.9, 1200: 25.8}, max) == (1200, 25.8)
    assert records.worst({20: 19.9, 1200: None}, max) == (1200, None)


def test_step_inputs_alternate_and_flag_the_last_of_each_size():
    inputs, waves = records.step_inputs()
    assert len(waves) == len(records.STEPS_MV)
    for size, k in zip(records.STEPS_MV, waves):
        assert inputs[k] - inputs[k - 1] == pytest.approx(size * 1e-3 / 2)
        assert inputs[k] > 0


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_read_samples_good(tmp_path):
    path = write_samples(tmp_path / "r.out", [0.1, 0.2, 0.3], [0.2, 0.4, 0.6])
    vin, vout = records.read_samples(path, 3)
    assert list(vin) == [0.1, 0.2, 0.3] and list(vout) == [0.2, 0.4, 0.6]


def test_read_samples_missing_file_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no such file"):
        records.read_samples(tmp_path / "absent.out", 3)


def test_read_samples_without_end_mark_fails(tmp_path):
    path = write_samples(tmp_path / "r.out", [0.1, 0.2, 0.3], [0.2, 0.4, 0.6], done=False)
    with pytest.raises(records.RecordError, match="stopped early"):
        records.read_samples(path, 3)


def test_read_samples_missing_sample_fails(tmp_path):
    path = write_samples(tmp_path / "r.out", [0.1, 0.2, 0.3, 0.4], [0.2, 0.4, 0.6, 0.8])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + lines[3:]) + "\n")
    with pytest.raises(records.RecordError, match="3 samples, not 4"):
        records.read_samples(path, 4)


def test_read_samples_garbled_fails(tmp_path):
    path = write_samples(tmp_path / "r.out", [0.1, 0.2, 0.3], [0.2, 0.4, 0.6])
    path.write_text(path.read_text().replace("2.00", "2.x0", 1))
    with pytest.raises(records.RecordError, match="not numeric"):
        records.read_samples(path, 3)


def test_read_samples_non_finite_fails(tmp_path):
    path = write_samples(tmp_path / "r.out", [0.1, 0.2, 0.3], [0.2, float("nan"), 0.6])
    with pytest.raises(records.RecordError, match="non-finite"):
        records.read_samples(path, 3)


def test_read_waves_short_period_fails(tmp_path):
    path = tmp_path / "r.wave"
    path.write_text("".join(f"5 {t:.4f} 0.1\n" for t in T_NS[:-1]))
    with pytest.raises(records.RecordError, match="period 5 has 2854 rows"):
        records.read_waves(path, [5])


def test_check_inputs_catches_a_missed_sample():
    with pytest.raises(records.RecordError, match="period 1 sampled"):
        records.check_inputs("case", [0.1, 0.1, 0.3], [0.1, 0.2, 0.3])


# ------------------------------------------------------------------------------
# The whole script, on stand-in tools
# ------------------------------------------------------------------------------

def test_main_known_cubic_end_to_end(tmp_path):
    # vout = 2 vin + c vin^3 on a 0.3 V sine: fundamental 2A + 3cA^3/4, third harmonic cA^3/4; the
    # first two periods (zero) fall in the warm-up. Each step of S moves S/2 from zero with 4 ns: the
    # band of 0.1 % of S is reached after 4 ln(500) ns, 1.2 mV at S = 20 mV after 4 ln(10/1.2) ns.
    cubic, a = 0.05, 0.3
    done = run_main(tmp_path, fake_tools(tmp_path, cubic=cubic), "--bins", "509")
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    expected = 20 * math.log10((2 * a + 0.75 * cubic * a ** 3) / (0.25 * cubic * a ** 3))
    assert float(got["sfdr_bin509_dbc"]) == pytest.approx(expected, abs=0.1)
    assert float(got["sfdr_worst_fin_mhz"]) == pytest.approx(509 * 8 / 4096, abs=1e-3)
    assert float(got["offset_mv"]) == pytest.approx(0.0, abs=1e-9)
    for variant in ("boost", "plain"):
        for size in records.STEPS_MV:
            assert float(got[f"settle_{variant}_{size}mv_ns"]) == pytest.approx(4 * math.log(500), abs=0.02)
    table = (tmp_path / "table.md").read_text()
    assert "| 0.9941 | 509 |" in table
    assert f"| 20 | 20 | 24.86 | 24.86 | {4 * math.log(10 / 1.2):.2f} | {4 * math.log(10 / 1.2):.2f} |" in table


def test_main_reads_the_last_period_of_each_level(tmp_path):
    # The input's change leaves 1 % in the first period of each level; the last is clean.
    done = run_main(tmp_path, fake_tools(tmp_path, mode="memory"), "--records", "static")
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert float(got["inl_lsb"]) < 1e-6
    assert float(got["gain_error_pct"]) == pytest.approx(0.0, abs=1e-9)


def test_main_without_icarus_fails(tmp_path):
    done = run_main(tmp_path, str(tmp_path / "nothing"))
    assert done.returncode == 1 and "iverilog is not on PATH" in done.stderr


def test_main_compile_error_fails(tmp_path):
    done = run_main(tmp_path, fake_tools(tmp_path, mode="compile"))
    assert done.returncode == 1
    assert "iverilog (boost): exit status 1" in done.stderr and "syntax error" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("mode, reason", [("drop", "770 samples, not 771"), ("garble", "not numeric")])
def test_main_broken_output_fails(tmp_path, mode, reason):
    done = run_main(tmp_path, fake_tools(tmp_path, mode=mode), "--records", "static")
    assert done.returncode == 1
    assert reason in done.stderr
    assert "not run" in (tmp_path / "table.md").read_text()
    assert "gain_error_pct" not in done.stdout


# ------------------------------------------------------------------------------
# The bench in Icarus, a few periods
# ------------------------------------------------------------------------------

def test_bench_on_the_model(tmp_path):
    values = records.parameters("typ")
    image = records.build(tmp_path, "typ", values)
    inputs = np.array([0.1, -0.2, 0.3, -0.3, 0.25])
    sampled, vout, waves = records.simulate(tmp_path, image, "few", inputs, [3], 120)
    closed = 2 / (1 + 1 / (values["A0"] * values["BETA"]))
    assert np.allclose(sampled, inputs, atol=1e-12)
    assert np.allclose(vout, closed * (inputs + values["VOS_MV"] * 1e-3), atol=1e-6)
    t_ns, vd = waves[3]
    assert abs(vd[0] - 0.089 * vout[2]) < 0.01 and vd[-1] == pytest.approx(vout[3], abs=1e-6)
