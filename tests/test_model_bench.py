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
def triangle(dt, rest=1e-10):
    """Dynamic current from 3 ns up to 40 uA at 5 ns, down to zero at 15 ns, on a grid of dt."""
    t = np.arange(0, 60 * NS, dt)
    up = np.clip((t - 3 * NS) / (2 * NS), 0, 1)
    down = np.clip((15 * NS - t) / (10 * NS), 0, 1)
    return t, np.maximum(40e-6 * np.minimum(up, down), rest)


def test_boost_timing_known():
    # half the peak at 4 ns, a tenth of it at 14 ns: 3 and 13 ns after the edge at 1 ns
    for dt in (0.01 * NS, 0.3 * NS):
        t, boost = triangle(dt)
        on, off = mb.boost_timing(t, boost, 1 * NS, 50 * NS, "case")
        assert on == pytest.approx(3.0, abs=0.01)
        assert off == pytest.approx(13.0, abs=0.01)


def test_boost_rest_level_ignores_the_time_step():
    # fine steps while the boost runs and 1 ns steps after it
    t_fine, b_fine = triangle(0.01 * NS)
    keep = (t_fine < 16 * NS) | (np.abs(t_fine / NS - np.round(t_fine / NS)) < 1e-6)
    on, off = mb.boost_timing(t_fine[keep], b_fine[keep], 1 * NS, 50 * NS, "case")
    assert on == pytest.approx(3.0, abs=0.01)
    assert off == pytest.approx(13.0, abs=0.01)


def test_boost_never_fires():
    t, boost = triangle(0.1 * NS, rest=1e-10)
    assert mb.boost_timing(t, np.full_like(t, 1e-10), 1 * NS, 50 * NS, "case") == (None, None)
    # a current that is high all through the window is a rest level, not a boost
    assert mb.boost_timing(t, boost + 30e-6, 1 * NS, 50 * NS, "case") == (None, None)


def test_boost_still_on_at_the_end_fails():
    # fires again at 40 ns and is still over a tenth of its peak when the window ends at 45 ns
    t, boost = triangle(0.1 * NS)
    boost = boost + np.roll(boost, 370)
    with pytest.raises(mb.BenchError):
        mb.boost_timing(t, boost, 1 * NS, 45 * NS, "case")


def test_release_level_from_the_boosted_model(monkeypatch):
    # the model's record: 0.6 V approached with 2 ns from the second sample's amplify edge
    t = np.arange(180 * NS, 500 * NS, 0.1 * NS)
    vd = 0.6 - 0.6 * np.exp(-np.clip(t - mb.STEP_START, 0, None) / (2 * NS))
    calls = []

    def fake_model_run(workdir, p, vdd, e_th_mv, what):
        calls.append(e_th_mv)
        return {}, t, vd

    monkeypatch.setattr(mb, "model_run", fake_model_run)
    level = mb.release_level(Path("unused"), {"boost_release_ns": 6.0}, 1.2)
    assert calls == [0.0]
    assert level == pytest.approx(600 * (np.exp(-3) - np.exp(-57 / 2)), rel=1e-3)
    assert mb.release_level(Path("unused"), {"boost_release_ns": 9999.0}, 1.2) == 0.0
    assert calls == [0.0]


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
# Settling envelope
# ------------------------------------------------------------------------------
def settling(final, amplitude, edge, tau, stop=80 * NS, dt=0.1 * NS):
    """final + amplitude * exp(-(t - edge)/tau) after edge, on a grid of dt."""
    t = np.arange(0, stop + dt / 2, dt)
    return t, final + amplitude * np.exp(-np.clip(t - edge, 0, None) / tau)


def test_envelope_known_exponential_both_polarities():
    # 5 ns time constant, read from 15 to 60 ns: amplitude * (exp(-3) - exp(-12))
    expected = 0.5 * (np.exp(-3) - np.exp(-12))
    for final, amplitude in ((-0.6, 0.5), (0.6, -0.5)):
        t, v = settling(final, amplitude, 0, 5 * NS)
        assert mb.envelope(t, v, 15 * NS, 60 * NS, "case") == pytest.approx(expected, rel=1e-6)


def test_envelope_takes_a_ring_inside_the_window():
    # zero at both ends of the window, its peak 10 mV * exp(-1.2248) * sin(1.4130) near 24.5 ns
    t = np.arange(0, 80.05 * NS, 0.01 * NS)
    v = 0.6 + 0.01 * np.exp(-t / (20 * NS)) * np.sin(2 * np.pi * t / (20 * NS))
    assert mb.envelope(t, v, 20 * NS, 60 * NS, "case") == pytest.approx(2.902e-3, rel=1e-3)


def test_envelope_needs_the_whole_window():
    t, v = settling(0.6, -0.5, 0, 5 * NS)
    with pytest.raises(mb.BenchError):
        mb.envelope(t[200:], v[200:], 15 * NS, 60 * NS, "case")
    with pytest.raises(mb.BenchError):
        mb.envelope(t[:500], v[:500], 15 * NS, 60 * NS, "case")


def test_envelope_rejects_a_coarse_record():
    t, v = settling(0.6, -0.5, 0, 5 * NS, dt=2 * NS)
    with pytest.raises(mb.BenchError):
        mb.envelope(t, v, 15 * NS, 60 * NS, "case")


def test_envelopes_of_the_two_reads():
    # falling into read2's phase, rising into read3's, 4 and 8 ns time constants
    t = np.arange(300 * NS, 500.05 * NS, 0.1 * NS)
    fall = -0.6 + 0.6 * np.exp(-np.clip(t - 316.7 * NS, 0, None) / (4 * NS))
    rise = 0.6 - 1.2 * np.exp(-np.clip(t - 441.7 * NS, 0, None) / (8 * NS))
    v = np.where(t < 441.7 * NS, fall, rise)
    found = mb.envelopes(t, v, "case")
    assert found["read2"] == pytest.approx(0.6 * (np.exp(-15 / 4) - np.exp(-57 / 4)), rel=1e-3)
    assert found["read3"] == pytest.approx(1.2 * (np.exp(-15 / 8) - np.exp(-57 / 8)), rel=1e-3)


def test_envelope_db_worst_in_both_orders():
    transistor = {"read2": 1e-3, "read3": 1e-3}
    first = {"read2": 2e-3, "read3": 0.1e-3}
    second = {"read2": 0.1e-3, "read3": 2e-3}
    worst, ratios = mb.envelope_db(first, transistor)
    assert worst == pytest.approx(20.0, rel=1e-9)
    assert ratios["read2"] == pytest.approx(6.0206, abs=1e-4)
    assert ratios["read3"] == pytest.approx(-20.0, rel=1e-9)
    worst, ratios = mb.envelope_db(second, transistor)
    assert worst == pytest.approx(20.0, rel=1e-9)
    assert ratios["read2"] == pytest.approx(-20.0, rel=1e-9)
    assert ratios["read3"] == pytest.approx(6.0206, abs=1e-4)
    worst, _ = mb.envelope_db({"read2": 4e-3, "read3": 1e-3}, {"read2": 1e-3, "read3": 2e-3})
    assert worst == pytest.approx(12.0412, abs=1e-4)


def test_envelope_db_of_zero_fails():
    with pytest.raises(mb.BenchError):
        mb.envelope_db({"read2": 0.0, "read3": 1e-3}, {"read2": 1e-3, "read3": 1e-3})
    with pytest.raises(mb.BenchError):
        mb.envelope_db({"read2": 1e-3, "read3": 1e-3}, {"read2": 1e-3, "read3": 0.0})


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


def test_model_wave_missing_and_garbled(tmp_path):
    with pytest.raises(mb.BenchError):
        mb.read_model_wave(tmp_path / "none.txt", "case")
    good = tmp_path / "good.txt"
    good.write_text("".join(f"{310 + 0.1 * k:.4f} 0.1 0\n" for k in range(200)))
    t, vd = mb.read_model_wave(good, "case")
    assert t[1] - t[0] == pytest.approx(0.1 * NS, rel=1e-6)
    bad = tmp_path / "bad.txt"
    bad.write_text("".join(f"{310 + 0.1 * k:.4f} 0.1\n" for k in range(200)))
    with pytest.raises(mb.BenchError):
        mb.read_model_wave(bad, "case")
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("".join(f"{310 - 0.1 * k:.4f} 0.1 0\n" for k in range(200)))
    with pytest.raises(mb.BenchError):
        mb.read_model_wave(backwards, "case")


# ------------------------------------------------------------------------------
# Loop figures
# ------------------------------------------------------------------------------
LOOP_NAMES = ("dm", "cm1", "cm2", "dm_boost", "cm1_boost", "cm2_boost")


def write_loops(folder, crossover_hz, boosted_hz):
    """Integrator loop gains (gain 1 at the crossover, -90 deg) for the loop bench's six files."""
    frequency = 10 ** np.arange(1, 10.001, 0.05)
    for name in LOOP_NAMES:
        fc = boosted_hz if name.endswith("boost") else crossover_hz
        gain_db = 20 * np.log10(fc / frequency)
        lines = [" frequency lg_db lg_ph"] + [f"{f:.9e} {g:.9e} -90" for f, g in zip(frequency, gain_db)]
        (folder / f"loop_{name}.txt").write_text("\n".join(lines) + "\n")


def test_loop_figures_known(tmp_path):
    write_loops(tmp_path, 40e6, 100e6)
    loop = mb.loop_figures("a0_db = 68.5\n", tmp_path)
    assert loop["a0_db"] == 68.5
    assert loop["fc_dm_mhz"] == pytest.approx(40.0, rel=1e-3)
    assert loop["fc_dm_boost_mhz"] == pytest.approx(100.0, rel=1e-3)
    assert loop["pm_diff_deg"] == pytest.approx(90.0, abs=0.01)


def test_loop_figures_missing_or_without_crossover(tmp_path):
    write_loops(tmp_path, 40e6, 100e6)
    with pytest.raises(mb.BenchError):
        mb.loop_figures("no gain printed\n", tmp_path)
    (tmp_path / "loop_dm_boost.txt").unlink()
    with pytest.raises(mb.BenchError):
        mb.loop_figures("a0_db = 68.5\n", tmp_path)
    # a boosted loop under 0 dB at 1 kHz has no crossover
    write_loops(tmp_path, 40e6, 100.0)
    with pytest.raises(mb.BenchError):
        mb.loop_figures("a0_db = 68.5\n", tmp_path)
