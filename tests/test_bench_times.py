# ------------------------------------------------------------------------------
# test_bench_times.py  scripts/bench_times.py on made-up run folders
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_times  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "bench_times.py"


def make_run(root, bench, corner, start, end, command=False):
    folder = Path(root, "spec", bench, corner)
    folder.mkdir(parents=True)
    first, last = ("header.spice", "command.log") if command else ("run.sp", "run.log")
    for name, when in ((first, start), (last, end)):
        (folder / name).write_text("x")
        os.utime(folder / name, (when, when))


@pytest.mark.parametrize("order", [(30, 70), (70, 30)])
def test_totals_and_longest_in_both_orders(tmp_path, order):
    make_run(tmp_path, "settle", "typ", 1000, 1000 + order[0])
    make_run(tmp_path, "settle", "slow", 2000, 2000 + order[1])
    make_run(tmp_path, "returnmap", "typ", 3000, 3012, command=True)
    lines = bench_times.table(bench_times.runs(tmp_path))
    assert "bench settle: 2 runs, 100 s in all, longest 70 s" in lines
    assert "bench returnmap: 1 runs, 12 s in all, longest 12 s" in lines
    assert lines[-1] == "benches: 3 runs, 112 s of run time in all"


def test_missing_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no run folder" in done.stderr
