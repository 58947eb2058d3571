# ------------------------------------------------------------------------------
# test_steps.py  scripts/steps.py on stored settle runs
# ------------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "steps.py"
CASES  = ROOT / "tests" / "cases" / "steps"
CONFIG = ROOT / "tests" / "cases" / "steps.toml"

sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import steps  # noqa: E402
from fake_signoff import calls_of, install  # noqa: E402

# The cases are the typ runs at 0.1 and 1.2 V of scripts/steps.py on a5face8 (ota extracted), cut by
# tests/cut_cases.py.


def run(tmp_path, env, *extra):
    words = [sys.executable, str(SCRIPT), "--config", str(CONFIG), "--out", str(tmp_path / "out"),
             "--corner", "typ", "--jobs", "2", *extra]
    return subprocess.run(words, capture_output=True, text=True, env=env, timeout=120)


def table_rows(tmp_path):
    lines = (tmp_path / "out" / "table.md").read_text().splitlines()
    return [line for line in lines if line.startswith("| typ")]


# ------------------------------------------------------------------------------
# Stored runs
# ------------------------------------------------------------------------------
def test_small_step_misses_boost_off(tmp_path):
    env, calls = install(tmp_path, CASES)
    done = run(tmp_path, env, "--step", "0.1", "--step", "1.2")
    assert done.returncode == 1, done.stderr
    assert "typ 0.1 V rising: missed boost_off 21.58 (≤ 20 ns)" in done.stderr
    rows = table_rows(tmp_path)
    assert len(rows) == 4
    assert rows[1].startswith("| typ | 0.1 | rising | 0.004467 | 14.1 | 21.6 |")
    assert rows[2] == "| typ | 1.2 | falling | 0.00165 | – | – | – | met |"
    assert rows[3].startswith("| typ | 1.2 | rising | 0.008917 | 3.8 | 13.1 |")
    assert rows[3].endswith("| met |")
    assert "ota extracted" in (tmp_path / "out" / "table.md").read_text()


def test_full_step_alone_passes(tmp_path):
    env, calls = install(tmp_path, CASES)
    done = run(tmp_path, env, "--step", "1.2")
    assert done.returncode == 0, done.stderr
    assert "2 of 2 rows met" in done.stdout


def test_step_reaches_the_deck_as_full_scale(tmp_path):
    env, calls = install(tmp_path, CASES)
    run(tmp_path, env, "--step", "0.1", "--step", "1.2")
    words = sorted(calls_of(calls), key=lambda call: call[call.index("--at") + 1])
    assert [call[call.index("--at") + 1] for call in words] == ["full_scale=0.0125", "full_scale=0.15"]
    for call in words:
        assert call[:4] == ["sim", str(CONFIG), "settle", "--corner"]
        assert call[call.index("--samples") + 1] == "0"
        assert call[call.index("-j") + 1] == "1"


# ------------------------------------------------------------------------------
# Runs that give no measurement
# ------------------------------------------------------------------------------
def test_step_that_the_deck_did_not_take_fails(tmp_path):
    env, calls = install(tmp_path, CASES, case="typ_0.15")
    done = run(tmp_path, env, "--step", "0.6")
    assert done.returncode == 1
    assert "output step 1.199 V, not the 0.6 V asked for" in done.stderr


def test_missing_run_fails(tmp_path):
    env, calls = install(tmp_path, CASES)
    done = run(tmp_path, env, "--step", "0.3")
    assert done.returncode == 1
    assert "0.3 V: not measured: signoff sim exited 2" in done.stderr


@pytest.mark.parametrize("damage, says", [
    ("wave_normal.txt", "wave_normal.txt is missing"),
    ("run.sp", "run.sp sets no 'let from"),
])
def test_run_without_its_files_fails(tmp_path, damage, says):
    cases = tmp_path / "cases"
    shutil.copytree(CASES, cases)
    for path in cases.glob(f"typ_0.15/spec/settle/*/{damage}"):
        path.unlink()
    env, calls = install(tmp_path, cases)
    done = run(tmp_path, env, "--step", "1.2")
    assert done.returncode == 1
    assert says in done.stderr


def test_figure_that_is_no_number_fails(tmp_path):
    cases = tmp_path / "cases"
    shutil.copytree(CASES, cases)
    log = next(cases.glob("typ_0.15/spec/settle/*/run.log"))
    log.write_text(log.read_text().replace("boost_off_ns = ", "boost_off_ns = nan ", 1))
    env, calls = install(tmp_path, cases)
    done = run(tmp_path, env, "--step", "1.2")
    assert done.returncode == 1
    assert "not measured" in done.stderr


def test_missing_row_fails(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text(CONFIG.read_text().replace('name   = "boost_off"', 'name   = "boost_end"'))
    env, calls = install(tmp_path, CASES)
    done = subprocess.run([sys.executable, str(SCRIPT), "--config", str(config), "--out", str(tmp_path / "out"),
                           "--corner", "typ", "--step", "1.2"], capture_output=True, text=True, env=env)
    assert done.returncode == 1
    assert "has no row boost_off" in done.stderr
    assert not calls.exists()


# ------------------------------------------------------------------------------
# Overshoot
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("final", [0.6, -0.6])
def test_overshoot_past_the_final_value(tmp_path, final):
    instants = np.linspace(430e-9, 500e-9, 701)
    rise = np.clip((instants - 441.7e-9) / 5e-9, 0, 1)
    ring = 0.005 * np.exp(-((instants - 450e-9) / 1e-9) ** 2)
    differential = np.sign(final) * (np.abs(final) * rise + ring)
    lines = ["time outp outn"] + [f"{t:.6e} {0.6 + v / 2:.9f} {0.6 - v / 2:.9f}" for t, v in zip(instants, differential)]
    (tmp_path / "wave_normal.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "run.sp").write_text("let from = 441.7n - $offset*1n\nlet band_to = 498.7n - $offset*1n\n")
    assert steps.overshoot_mv(tmp_path, final) == pytest.approx(5.0, abs=1e-3)
    assert steps.overshoot_mv(tmp_path, 1.1 * final) == 0
