# ------------------------------------------------------------------------------
# test_mismatch.py  scripts/mismatch.py on a stored idle run
# ------------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "mismatch.py"
CASES  = ROOT / "tests" / "cases" / "mismatch"
CONFIG = ROOT / "tests" / "cases" / "mismatch.toml"

sys.path.insert(0, str(ROOT / "tests"))
from fake_signoff import calls_of, install  # noqa: E402

# The case is the idle run at typ with 2 samples of scripts/mismatch.py on a5face8 (ota extracted), cut by
# tests/cut_cases.py: boost_pct 4.0122 and 4.1164, vsw_min_v 0.5890 and 0.5040.


def run(tmp_path, env, *extra, config=CONFIG):
    words = [sys.executable, str(SCRIPT), "--config", str(config), "--out", str(tmp_path / "out"),
             "--bench", "idle", "--samples", "2", "--jobs", "2", *extra]
    return subprocess.run(words, capture_output=True, text=True, env=env, timeout=120)


def table(tmp_path):
    return (tmp_path / "out" / "table.md").read_text()


# ------------------------------------------------------------------------------
# Stored run
# ------------------------------------------------------------------------------
def test_rows_of_the_bench_over_the_samples(tmp_path):
    env, calls = install(tmp_path, CASES)
    done = run(tmp_path, env)
    assert done.returncode == 0, done.stderr
    text = table(tmp_path)
    assert "| boost_iq | ≤ 5 % | 4.012 | 4.116 | 4.064 | 0.0737 | 4.116 (2) | 0 of 2 |" in text
    assert "| boost_iq_mismatch | ≤ 5 % | 4.012 | 4.116 |" in text
    assert "| vsw_low_band | 0.5 to 0.7 V | 0.504 | 0.589 | 0.5465 | 0.0601 | 0.504 (2) | 0 of 2 |" in text
    assert "Row boost_iq_hot is not held here: its corners are fast." in text
    assert "settling" not in text
    assert "ota extracted" in text


def test_one_signoff_run_a_bench_and_corner(tmp_path):
    env, calls = install(tmp_path, CASES)
    run(tmp_path, env)
    assert calls_of(calls) == [["sim", str(CONFIG), "idle", "--corner", "typ", "--samples", "2", "-j", "2",
                                "--out", str(tmp_path / "out" / "idle_typ")]]


def test_row_with_other_conditions_is_named(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text(CONFIG.read_text().replace('corners = ["fast"]\n', ""))
    env, calls = install(tmp_path, CASES)
    done = run(tmp_path, env, config=config)
    assert done.returncode == 0, done.stderr
    assert "Row boost_iq_hot is not held here: at temp = 85, not the run's conditions." in table(tmp_path)


# ------------------------------------------------------------------------------
# Samples that miss a row
# ------------------------------------------------------------------------------
def test_sample_past_the_limit_fails(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text(CONFIG.read_text().replace("max    = 5\n", "max    = 4.05\n", 1))
    env, calls = install(tmp_path, CASES)
    done = run(tmp_path, env, config=config)
    assert done.returncode == 1
    assert "idle typ: row boost_iq missed in 1 of 2 samples, worst 4.116 in sample 2 (≤ 4.05 %)" in done.stderr
    assert "| boost_iq | ≤ 4.05 % | 4.012 | 4.116 | 4.064 | 0.0737 | 4.116 (2) | **1** of 2 |" in table(tmp_path)


def test_sample_under_a_band_fails(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text(CONFIG.read_text().replace("min    = 0.5\n", "min    = 0.55\n"))
    env, calls = install(tmp_path, CASES)
    done = run(tmp_path, env, config=config)
    assert done.returncode == 1
    assert "row vsw_low_band missed in 1 of 2 samples, worst 0.504 in sample 2" in done.stderr


# ------------------------------------------------------------------------------
# Runs that give no measurement
# ------------------------------------------------------------------------------
def test_missing_sample_fails(tmp_path):
    env, calls = install(tmp_path, CASES)
    done = run(tmp_path, env, "--samples", "3")
    assert done.returncode == 1
    assert "1 of 3 sample folders missing" in done.stderr


def test_sample_without_its_figure_fails(tmp_path):
    cases = tmp_path / "cases"
    shutil.copytree(CASES, cases)
    log = cases / "idle_typ" / "spec" / "idle" / "typ_sample_1" / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("boost_pct")))
    env, calls = install(tmp_path, cases)
    done = run(tmp_path, env)
    assert done.returncode == 1
    assert "row boost_iq: sample 1 printed no boost_pct" in done.stderr


def test_failed_signoff_run_fails(tmp_path):
    env, calls = install(tmp_path, CASES, case="none")
    done = run(tmp_path, env)
    assert done.returncode == 1
    assert "idle typ: not measured: signoff sim exited 2" in done.stderr
    assert (tmp_path / "out" / "idle_typ.log").read_text().startswith("no stored run none")
