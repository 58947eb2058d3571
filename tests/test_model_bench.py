# ------------------------------------------------------------------------------
# test_model_bench.py  the model bench's measurements
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench as mb  # noqa: E402

NS = 1e-9


def ramp(v0, v1, begin, width, stop=60 * NS, dt=0.01 * NS):
    """A linear step from v0 to v1 over width, starting at begin."""
    t = np.arange(0, stop, dt)
    return t, v0 + (v1 - v0) * np.clip((t - begin) / width, 0, 1)


# ------------------------------------------------------------------------------
# Slew
# ------------------------------------------------------------------------------
def test_slew_rising_known():
    t, v = ramp(-0.1, 0.6, 5 * NS, 7 * NS)
    assert mb.slew(t, v, 0, 50 * NS, "case") == pytest.approx(100.0, rel=1e-3)


def test_slew_falling_same_magnitude():
    t, v = ramp(0.1, -0.6, 5 * NS, 3.5 * NS)
    assert mb.slew(t, v, 0, 50 * NS, "case") == pytest.approx(200.0, rel=1e-3)


def test_slew_without_step_fails():
    t, v = ramp(0.0, 0.05, 5 * NS, 7 * NS)
    with pytest.raises(mb.BenchError):
        mb.slew(t, v, 0, 50 * NS, "case")


def test_crossing_missing_fails():
    t, v = ramp(0.0, 0.6, 5 * NS, 7 * NS)
    with pytest.raises(mb.BenchError):
        mb.crossing(t, v, 0.9, 0, "case")


# ------------------------------------------------------------------------------
# Boost timing
# ------------------------------------------------------------------------------
def test_boost_timing_known():
    t, v = ramp(0.0, 0.6, 2 * NS, 10 * NS)
    boost = np.where((t >= 3 * NS) & (t < 9 * NS), 40e-6, 1e-10)
    on, error = mb.boost_timing(t, v, boost, 1 * NS, 50 * NS, "case")
    assert on == pytest.approx(2.0, abs=0.02)
    # last sample at or over half peak: just under 9 ns, where v = 0.6 * 7/10
    assert error == pytest.approx(0.6 * 3 / 10 * 1e3, rel=0.01)


def test_boost_never_fires():
    t, v = ramp(0.0, 0.6, 2 * NS, 10 * NS)
    boost = np.full_like(t, 1e-10)
    assert mb.boost_timing(t, v, boost, 1 * NS, 50 * NS, "case") == (None, None)


# ------------------------------------------------------------------------------
# Errors and agreement
# ------------------------------------------------------------------------------
def test_error_sign():
    assert mb.error_pct(0.599, +0.3) == pytest.approx(-0.1 / 1.2, rel=1e-9)
    assert mb.error_pct(-0.599, -0.3) == pytest.approx(+0.1 / 1.2, rel=1e-9)


def test_agreement_worst_in_both_orders():
    transistor = {"read2": -0.5990, "read3": 0.5990}
    first = {"read2": -0.5996, "read3": 0.5991}      # 0.6 mV, then 0.1 mV
    second = {"read2": -0.5991, "read3": 0.5996}     # 0.1 mV, then 0.6 mV
    assert mb.agreement(first, transistor) == pytest.approx(0.05, rel=1e-6)
    assert mb.agreement(second, transistor) == pytest.approx(0.05, rel=1e-6)


def test_settle_time_known():
    t, v = ramp(0.0, 0.6, 2 * NS, 10 * NS)
    # within 1.2 mV of 0.6 from 2 + 10 * (1 - 0.002) ns
    assert mb.settle_time(t, v, 0, 50 * NS, "case") == pytest.approx(11.98, abs=0.02)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def test_printed_reads_and_rejects():
    text = "a0_db = 6.9e+01\n fc_dm_mhz   =  1.5e+02\nother line\n"
    assert mb.printed(text, {"a0_db", "fc_dm_mhz"}, "case") == {"a0_db": 69.0, "fc_dm_mhz": 150.0}
    with pytest.raises(mb.BenchError):
        mb.printed(text, {"a0_db", "pm_diff_deg"}, "case")
    with pytest.raises(mb.BenchError):
        mb.printed(text + "a0_db = 70\n", {"a0_db"}, "case")
    with pytest.raises(mb.BenchError):
        mb.printed("a0_db = nan\n", {"a0_db"}, "case")


def test_wave_missing_and_garbled(tmp_path):
    with pytest.raises(mb.BenchError):
        mb.read_wave(tmp_path / "none.txt", "case")
    bad = tmp_path / "bad.txt"
    bad.write_text(" time vd boost\n" + "".join(f"{k}e-9 0.1 x\n" for k in range(200)))
    with pytest.raises(mb.BenchError):
        mb.read_wave(bad, "case")
    header = tmp_path / "header.txt"
    header.write_text(" time vd\n" + "".join(f"{k}e-9 0.1 0\n" for k in range(200)))
    with pytest.raises(mb.BenchError):
        mb.read_wave(header, "case")


def test_spice_log_failures():
    with pytest.raises(mb.BenchError):
        mb.check_spice_log("Error: no such vector\nstep runs done\n", "case", "step runs done")
    with pytest.raises(mb.BenchError):
        mb.check_spice_log("all fine\n", "case", "step runs done")
    mb.check_spice_log("all fine\nstep runs done\n", "case", "step runs done")
