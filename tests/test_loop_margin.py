# ------------------------------------------------------------------------------
# test_loop_margin.py  phase margins of known loop gains
# ------------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "loop_margin.py"
sys.path.insert(0, str(SCRIPT.parent))
import loop_margin  # noqa: E402
from loop_damage import frequency_falls, header_renamed, letter_in_number, value_not_finite  # noqa: E402

HEADER    = " frequency         lg_db             lg_ph\n"
FREQUENCY = 10 ** np.arange(1, 10.001, 1 / 200)      # 10 Hz to 10 GHz, 200 points a decade
FC        = 10e6
NAMES     = ["pm_diff_deg", "fc_dm_mhz", "pm_cm1_deg", "fc_cm1_mhz", "pm_cm2_deg", "fc_cm2_mhz",
             "pm_diff_boost_deg", "fc_dm_boost_mhz", "pm_cm1_boost_deg", "fc_cm1_boost_mhz",
             "pm_cm2_boost_deg", "fc_cm2_boost_mhz"]


# ------------------------------------------------------------------------------
# Known loop gains
# ------------------------------------------------------------------------------
def response(gain, zeros=(), poles=(), highpass=None, sign=1):
    """gain * prod(1 + s/z) / prod(1 + s/p), times s/wh / (1 + s/wh), on FREQUENCY."""
    s = 1j * FREQUENCY
    t = sign * gain * np.ones_like(s)
    for zero in zeros:
        t = t * (1 + s / zero)
    for pole in poles:
        t = t / (1 + s / pole)
    if highpass:
        t = t * (s / highpass) / (1 + s / highpass)
    return t


def curves(t, turns=0):
    """(frequency, dB, continuous degrees) as ngspice's cph gives them, plus turns of 360 deg."""
    return FREQUENCY, 20 * np.log10(np.abs(t)), np.degrees(np.unwrap(np.angle(t))) + 360 * turns


def with_margin(margin, order=2, first=10.0, highpass=None):
    """A loop of one pole at first and order - 1 equal poles, crossing 0 dB at FC with this margin."""
    lag = 180 - margin - math.degrees(math.atan(FC / first))
    if highpass:
        lag += math.degrees(math.atan(highpass / FC))
    pole = FC / math.tan(math.radians(lag / (order - 1)))
    poles = [first] + [pole] * (order - 1)
    size = abs(response(1, poles=poles, highpass=highpass)[np.argmin(abs(FREQUENCY - FC))])
    assert FREQUENCY[np.argmin(abs(FREQUENCY - FC))] == pytest.approx(FC)
    return response(1 / size, poles=poles, highpass=highpass)


def write_loop(path, frequency, gain_db, phase):
    lines = [f" {f: .10e}  {g: .10e}  {p: .10e}" for f, g, p in zip(frequency, gain_db, phase)]
    path.write_text(HEADER + "\n".join(lines) + "\n")


def make_folder(path, **loops):
    """Six good loops, any of them replaced by name."""
    path.mkdir(parents=True, exist_ok=True)
    default = curves(with_margin(70))
    for name, *_ in loop_margin.LOOPS:
        write_loop(path / f"loop_{name}.txt", *loops.get(name, default))
    return path


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        if "=" in line:
            name, value = line.split("=")
            found[name.strip()] = float(value)
    return found


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_crossover_read_between_two_points():
    # 6 dB then -6 dB: the fall lies halfway in log f, at sqrt(2) MHz, and the phase halfway
    found = loop_margin.analyse(np.array([1e3, 1e6, 2e6]), np.array([40.0, 6.0, -6.0]),
                                np.array([0.0, -100.0, -140.0]))
    assert found["fc_hz"] == pytest.approx(math.sqrt(2) * 1e6)
    assert found["crossover_phase_deg"] == pytest.approx(-120)
    assert found["margin_deg"] == pytest.approx(60) and found["reason"] is None


@pytest.mark.parametrize("margin, order", [(40, 2), (72.5, 2), (10, 3), (-5, 3), (-30, 3)])
def test_margin_of_a_known_loop(margin, order):
    found = loop_margin.analyse(*curves(with_margin(margin, order)))
    assert found["margin_deg"] == pytest.approx(margin, abs=0.01)
    assert found["fc_hz"] == pytest.approx(FC, rel=1e-3)
    assert found["branch_deg"] == 0 and found["low_phase_deg"] == pytest.approx(-89.4, abs=0.1)


def test_loop_past_minus_180_prints_a_negative_margin(tmp_path):
    values = loop_margin.margins(make_folder(tmp_path / "run", cm1=curves(with_margin(-5, 3))))
    assert values["pm_cm1_deg"] == pytest.approx(-5, abs=0.01)
    assert values["fc_cm1_mhz"] == pytest.approx(10, rel=1e-3)
    assert values["pm_cm2_deg"] == pytest.approx(70, abs=0.01)


def test_margin_from_the_branch_not_the_first_point():
    # the servo's high-pass corner: +86 deg at 10 Hz, branch 0 at 1 kHz
    frequency, gain_db, phase = curves(with_margin(45, first=1e4, highpass=150))
    assert phase[0] == pytest.approx(86, abs=0.5)
    found = loop_margin.analyse(frequency, gain_db, phase)
    assert found["low_phase_deg"] == pytest.approx(8.53 - 5.71, abs=0.05)
    assert found["margin_deg"] == pytest.approx(45, abs=0.01)


@pytest.mark.parametrize("turns", [-2, -1, 1, 2])
def test_margin_on_any_branch(turns):
    found = loop_margin.analyse(*curves(with_margin(40), turns))
    assert found["branch_deg"] == 360 * turns
    assert found["margin_deg"] == pytest.approx(40, abs=0.01)


@pytest.mark.parametrize("turns", [0, 1, -1])
def test_positive_feedback_fails(turns):
    # -1000 / ((1 + s/100k)(1 + s/1G)): 179.43 deg at 1 kHz, 179.43 from negative feedback
    t = response(1000, poles=[1e5, 1e9], sign=-1)
    found = loop_margin.analyse(*curves(t, turns))
    distance = 180 - math.degrees(math.atan(0.01) + math.atan(1e-6))
    assert found["margin_deg"] == pytest.approx(-distance, abs=0.01)
    assert "wrong-sign" in found["reason"]
    assert found["fc_hz"] == pytest.approx(1e8, rel=0.01)


def test_low_phase_just_inside_and_outside_90_deg():
    frequency = np.array([1e3, 1e6, 2e6])
    inside = loop_margin.analyse(frequency, np.array([40.0, 6.0, -6.0]), np.array([-89.0, -100.0, -140.0]))
    outside = loop_margin.analyse(frequency, np.array([40.0, 6.0, -6.0]), np.array([-91.0, -100.0, -140.0]))
    assert inside["margin_deg"] == pytest.approx(60) and inside["reason"] is None
    assert outside["margin_deg"] == pytest.approx(-91) and "wrong-sign" in outside["reason"]


def test_loop_that_never_crosses_fails():
    found = loop_margin.analyse(*curves(response(1000, poles=[1e12])))
    assert found["margin_deg"] == loop_margin.FAIL_DEG and found["fc_hz"] == 0
    assert "never falls through 0 dB" in found["reason"]


def test_loop_below_0_db_at_1_khz_fails():
    found = loop_margin.analyse(*curves(response(0.5, poles=[1e6])))
    assert found["margin_deg"] == loop_margin.FAIL_DEG and found["fc_hz"] == 0
    assert "not above 0 dB" in found["reason"]


def doublet(sign, frequency=FREQUENCY):
    """1000 / ((1 + s/10k)(1 + s/30M)) with a zero pair at 3 MHz and a pole pair at 3.3 MHz (Q 5), the
    pole pair in the right half-plane for sign -1: the gains are equal, and the phase of the second
    rises by nearly a turn through the pair where the first dips and recovers."""
    s = 1j * frequency
    wz, wp = 3e6, 3.3e6
    t = 1000 / ((1 + s / 1e4) * (1 + s / 3e7))
    return t * (s ** 2 / wz ** 2 + s / (2 * wz) + 1) / (s ** 2 / wp ** 2 + sign * s / (5 * wp) + 1)


@pytest.mark.parametrize("sign", [1, -1])
def test_right_half_plane_poles_read_on_their_branch(sign):
    found = loop_margin.analyse(*curves(doublet(sign)))
    at = doublet(sign, np.array([found["fc_hz"]]))[0]
    assert abs(at) == pytest.approx(1, abs=1e-3)
    assert found["crossover_phase_deg"] == pytest.approx(math.degrees(np.angle(at)) + 180 - 180 * sign,
                                                         abs=0.05)
    assert found["margin_deg"] == pytest.approx(180 + math.degrees(np.angle(at)), abs=0.05)
    assert 55 < found["margin_deg"] < 85
    assert (found["reason"] is not None and "right-half-plane poles" in found["reason"]) == (sign < 0)


def test_phase_rise_past_180_read_one_turn_up():
    found = loop_margin.analyse(np.array([1e3, 1e6, 2e6]), np.array([40.0, 6.0, -6.0]),
                                np.array([0.0, 300.0, 340.0]))
    assert found["margin_deg"] == pytest.approx(140) and "1 turn" in found["reason"]


def test_lead_near_180_at_crossover_fails():
    # 170 deg of lead at the crossover is 10 deg from -1, not a margin of 350
    found = loop_margin.analyse(np.array([1e3, 1e6, 2e6]), np.array([40.0, 6.0, -6.0]),
                                np.array([0.0, 150.0, 190.0]))
    assert found["margin_deg"] == pytest.approx(10)


def two_falls(first_phase, second_phase):
    """0 dB falls at 1 MHz and 100 MHz (rising back at 10 MHz), phase flat near each."""
    frequency = np.array([1e3, 0.5e6, 2e6, 5e6, 20e6, 50e6, 200e6])
    gain_db = np.array([40.0, 6.0, -6.0, -6.0, 6.0, 6.0, -6.0])
    phase = np.array([0.0, first_phase, first_phase, -90.0, -90.0, second_phase, second_phase])
    return frequency, gain_db, phase


@pytest.mark.parametrize("first, second, margin", [(-100, -150, 30), (-150, -100, 30)])
def test_least_margin_of_two_falls_in_both_orders(first, second, margin):
    found = loop_margin.analyse(*two_falls(first, second))
    assert found["margin_deg"] == pytest.approx(margin)
    assert found["fc_hz"] == pytest.approx(1e6)
    assert (found["reason"] is None) == (first == -150)


def turn_below_0_db(second_phase):
    """Falls at 1 MHz (-100 deg) and 100 MHz, with a whole turn of phase lost below 0 dB between."""
    frequency = np.array([1e3, 0.5e6, 2e6, 5e6, 20e6, 50e6, 200e6])
    gain_db = np.array([40.0, 6.0, -6.0, -6.0, 6.0, 6.0, -6.0])
    phase = np.array([0.0, -100.0, -100.0, -400.0, -400.0, second_phase, second_phase])
    return frequency, gain_db, phase


@pytest.mark.parametrize("second, margin", [(-420, 80), (-480, 60), (-560, -20)])
def test_turns_below_0_db_do_not_count(second, margin):
    # the second fall at -420 deg is -60 on its own turn (120 deg); at -560 it has passed -180
    # above 0 dB (-20 deg)
    found = loop_margin.analyse(*turn_below_0_db(second))
    assert found["margin_deg"] == pytest.approx(margin)
    assert found["fc_hz"] == pytest.approx(1e6)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def test_prints_every_figure_in_order(tmp_path):
    done = run(make_folder(tmp_path / "run", dm=curves(with_margin(40)), cm2=curves(with_margin(-5, 3))))
    assert done.returncode == 0, done.stderr
    lines = [line for line in done.stdout.splitlines() if "=" in line]
    assert [line.split("=")[0].strip() for line in lines] == NAMES
    values = figures(done.stdout)
    assert values["pm_diff_deg"] == pytest.approx(40, abs=0.01)
    assert values["pm_cm2_deg"] == pytest.approx(-5, abs=0.01)
    assert values["fc_dm_boost_mhz"] == pytest.approx(10, rel=1e-3)


def test_wrong_sign_loop_prints_its_failing_figure_and_why(tmp_path):
    t = response(1000, poles=[1e5, 1e9], sign=-1)
    done = run(make_folder(tmp_path / "run", cm1=curves(t)))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["pm_cm1_deg"] == pytest.approx(-179.43, abs=0.01)
    assert "loop_margin: cm1: margin -179.43 deg: low-frequency phase" in done.stdout


def test_loop_that_never_crosses_prints_why(tmp_path):
    done = run(make_folder(tmp_path / "run", cm2_boost=curves(response(1000, poles=[1e12]))))
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert values["pm_cm2_boost_deg"] == -180 and values["fc_cm2_boost_mhz"] == 0
    assert "cm2_boost: margin -180.00 deg: gain" in done.stdout


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    folder = make_folder(tmp_path / "run")
    (folder / "loop_cm1_boost.txt").unlink()
    done = run(folder)
    assert done.returncode == 1 and done.stdout == ""
    assert "loop_cm1_boost.txt is missing" in done.stderr
    with pytest.raises(loop_margin.MarginError):
        loop_margin.margins(folder)


def test_missing_folder_fails(tmp_path):
    done = run(tmp_path / "nowhere")
    assert done.returncode == 1 and "is not a folder" in done.stderr


def column_missing(lines):
    lines[40] = " ".join(lines[40].split()[:2])


def frequency_repeats(lines):
    lines[41] = lines[40]


def empty(lines):
    lines[:] = []


def header_only(lines):
    lines[1:] = []


def one_row(lines):
    lines[2:] = []


def starts_above_1_khz(lines):
    lines[1:] = lines[450:]


@pytest.mark.parametrize("damage, message", [
    (letter_in_number, "is not numeric"),
    (column_missing, "has 2 columns, not 3"),
    (header_renamed, "header"),
    (value_not_finite, "non-finite"),
    (frequency_falls, "not positive and rising"),
    (frequency_repeats, "not positive and rising"),
    (empty, "header"),
    (header_only, "0 rows"),
    (one_row, "1 rows"),
    (starts_above_1_khz, "does not hold 1000 Hz"),
])
def test_garbled_file_fails(tmp_path, damage, message):
    folder = make_folder(tmp_path / "run")
    path = folder / "loop_dm_boost.txt"
    lines = path.read_text().splitlines()
    damage(lines)
    path.write_text("\n".join(lines) + "\n" if lines else "")
    done = run(folder)
    assert done.returncode == 1 and done.stdout == ""
    assert "loop_dm_boost.txt" in done.stderr and message in done.stderr
