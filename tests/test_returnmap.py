# ------------------------------------------------------------------------------
# test_returnmap.py  scripts/returnmap.py on small circuits
# ------------------------------------------------------------------------------

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "returnmap.py"
CASES = ROOT / "tests" / "cases"        # level-1 MOS models built into ngspice: no kit needed
CELLS = CASES / "returnmap_cells.sp"
HEADER = CASES / "returnmap_header.sp"

_spec = importlib.util.spec_from_file_location("returnmap", SCRIPT)
returnmap = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(returnmap)

FIGURE = re.compile(r"(?m)^\w+ =")


def run(loops, workdir, *extra, env=None, netlist=CELLS):
    args = [sys.executable, str(SCRIPT), str(loops), "--netlist", str(netlist), "--header", str(HEADER),
            "--workdir", str(workdir), *extra]
    return subprocess.run(args, capture_output=True, text=True, cwd=CASES, env=env)


def figures(stdout):
    return [line for line in stdout.splitlines() if FIGURE.match(line)]


# ------------------------------------------------------------------------------
# Whole runs on ngspice
# ------------------------------------------------------------------------------

def test_latch_has_three_crossings(tmp_path):
    done = run(CASES / "returnmap_latch.toml", tmp_path, "--vdd", "1.2")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == [
        "crossings = 3  (loop latch; split rm_latch:a; x -0.3..1.5 V, 241 points up and down)"]
    # The up sweep runs start to stop, the down sweep stop to start, with the same points.
    up = np.loadtxt(tmp_path / "returnmap_latch.sweep.0.txt")
    down = np.loadtxt(tmp_path / "returnmap_latch.sweep.1.txt")
    assert len(up) == len(down) == 241
    assert up[0, 0] == pytest.approx(-0.3) and up[-1, 0] == pytest.approx(1.5)
    assert down[0, 0] == pytest.approx(1.5) and down[-1, 0] == pytest.approx(-0.3)
    # The states sit at the rails and at the switching point: one crossing near each.
    g = up[:, 1] - up[:, 0]
    where = up[np.nonzero(np.diff(np.sign(g)))[0], 0]
    assert where == pytest.approx([0.0, 0.6, 1.2], abs=0.01)


def test_one_inverter_loop_has_one_crossing(tmp_path):
    done = run(CASES / "returnmap_single.toml", tmp_path, "--vdd", "1.2")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == [
        "crossings = 1  (loop single; split rm_single:a; x -0.3..1.5 V, 241 points up and down)"]


def test_steep_continuous_return_is_no_jump(tmp_path):
    # Three inverters: a slope near 1e7 at the one state, which the 241-point sweep shows as a
    # full-swing step in one interval; re-sweeping resolves it, so it is not a jump.
    done = run(CASES / "returnmap_ring3.toml", tmp_path, "--vdd", "1.2")
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout) == [
        "crossings = 1  (loop ring3; split rm_ring3:a; x -0.3..1.5 V, 241 points up and down)"]
    up = np.loadtxt(tmp_path / "returnmap_ring3.sweep.0.txt")
    assert np.max(np.abs(np.diff(up[:, 1]))) > 0.5       # the coarse sweep does show the step
    assert (tmp_path / "returnmap_ring3.fine3.sp").is_file()


def test_hidden_latch_fails_on_hysteresis(tmp_path):
    # The loop's figure fails the one-state row (2 states), and the run itself is sound (exit 0).
    done = run(CASES / "returnmap_hidden.toml", tmp_path, "--vdd", "1.2")
    assert done.returncode == 0, done.stderr
    states = [int(line.split()[2]) for line in figures(done.stdout)]
    assert len(states) == 1 and states[0] >= 2, done.stdout
    assert "another DC state" in done.stdout
    assert "loop hidden" in done.stderr and "hysteresis" in done.stderr
    # Rising, the latch holds q high past the inverter's switching point; falling, it holds q low:
    # the up sweep reads the higher return there (a swapped up/down would read the lower).
    found = re.search(r"at x = ([-\d.e]+) V \(up f = ([-\d.e]+) V, down f = ([-\d.e]+) V", done.stderr)
    assert found, done.stderr
    x, f_up, f_down = map(float, found.groups())
    assert 0.5 < x < 0.7 and f_up > 1.0 and f_down < 0.2


def test_discontinuous_return_fails_on_jump(tmp_path):
    done = run(CASES / "returnmap_jump.toml", tmp_path, "--vdd", "1.2")
    assert done.returncode == 0, done.stderr
    states = [int(line.split()[2]) for line in figures(done.stdout)]
    assert len(states) == 1 and states[0] >= 2, done.stdout
    assert "loop jump" in done.stderr and "jump: f steps by 800.0 mV" in done.stderr
    assert "0.6137" in done.stderr and "hysteresis" not in done.stderr


def test_unknown_source_fails_and_other_loops_still_print(tmp_path):
    loops = tmp_path / "loops.toml"
    loops.write_text((CASES / "returnmap_single.toml").read_text() + """
[[loop]]
name = "nosource"
deck = "returnmap_nosource.sp"
source = "vx"
ret = "v(xdut.a)"
start = "-vdd/4"
stop = "5*vdd/4"
points = 241
[[loop.split]]
subckt = "rm_latch"
node = "a"
to = "a_brk"
instances = ["xi1"]
""")
    done = run(loops, tmp_path / "work", "--vdd", "1.2")
    assert done.returncode == 1
    assert figures(done.stdout) == [
        "crossings = 1  (loop single; split rm_single:a; x -0.3..1.5 V, 241 points up and down)"]
    assert "loop nosource" in done.stderr and "ngspice did not run cleanly" in done.stderr
    assert '"vx" is not in the circuit' in done.stderr


def test_vdd_from_environment_and_missing(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_VDD"}
    done = run(CASES / "returnmap_single.toml", tmp_path, env=env | {"SIGNOFF_VDD": "1.2"})
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)[0].startswith("crossings = 1  ")
    done = run(CASES / "returnmap_single.toml", tmp_path, env=env)
    assert done.returncode == 1 and "needs vdd" in done.stderr
    assert done.stdout == ""


def test_missing_netlist_fails(tmp_path):
    done = run(CASES / "returnmap_single.toml", tmp_path, "--vdd", "1.2", netlist=tmp_path / "none.sp")
    assert done.returncode == 1 and "none.sp" in done.stderr


# ------------------------------------------------------------------------------
# The reader of wrdata files
# ------------------------------------------------------------------------------

def _sweep(path, x, f):
    path.write_text("".join(f" {a:.15e}  {b:.15e} \n" for a, b in zip(x, f)))
    return path


@pytest.fixture
def up_grid():
    return returnmap.grid(-0.3, 1.5, 241)


def test_reader_takes_a_clean_sweep(tmp_path, up_grid):
    data = returnmap.read_wrdata(_sweep(tmp_path / "u.txt", up_grid, up_grid * 0.5), 241, up_grid)
    assert data.shape == (241, 2) and data[7, 1] == pytest.approx(up_grid[7] * 0.5)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:200], "200 points, not 241"),
    (lambda lines: lines + lines[-1:], "242 points, not 241"),
    (lambda lines: lines[:50] + [lines[50].replace("e", "#", 1)] + lines[51:], "not numeric"),
    (lambda lines: lines[:50] + [lines[50].split()[0] + "  nan"] + lines[51:], "non-finite"),
    (lambda lines: lines[:50] + [lines[50] + " 1.0"] + lines[51:], "3 columns"),
    (lambda lines: lines[:50] + [lines[51], lines[50]] + lines[52:], "misordered"),
    (lambda lines: lines[::-1], "misordered"),                  # a down sweep read as the up sweep
])
def test_reader_rejects_a_garbled_sweep(tmp_path, up_grid, damage, message):
    path = _sweep(tmp_path / "u.txt", up_grid, up_grid * 0.5)
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(returnmap.ReturnMapError, match=message):
        returnmap.read_wrdata(path, 241, up_grid)


def test_reader_rejects_a_missing_file(tmp_path, up_grid):
    with pytest.raises(returnmap.ReturnMapError, match="missing"):
        returnmap.read_wrdata(tmp_path / "none.txt", 241, up_grid)


def test_log_lines_that_fail_a_run():
    clean = "Circuit: * x\nNo. of Data Rows : 241\n" + returnmap.DONE_MARK + "\n"
    returnmap.check_log(clean, "loop t")
    for line in ["Warning: Dynamic gmin stepping failed", "Warning: source stepping failed",
                 "doAnalyses: TRAN:  Timestep too small", "Error: LU Decomposition Failed - SINGULAR",
                 "DC transfer curve iteration limit", "dc simulation(s) aborted",
                 "Error: no such vector returnmap_f"]:
        with pytest.raises(returnmap.ReturnMapError, match="loop t"):
            returnmap.check_log(clean + line + "\n", "loop t")
    with pytest.raises(returnmap.ReturnMapError, match="before the end"):
        returnmap.check_log("No. of Data Rows : 241\n", "loop t")
    with pytest.raises(returnmap.ReturnMapError, match="exit status 1"):
        returnmap.check_log(clean, "loop t", returncode=1)


# ------------------------------------------------------------------------------
# Counting and judging
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("g, count", [
    ([1, -1], 1), ([1, -1, 1], 2), ([1, -1, 1, -1], 3), ([-2, -1, -0.5], 0),
    ([1, 0, 0, -1], 1),        # a run of zeros counts once
    ([1, 0, 1], 1),            # a touch of the diagonal is a state
    ([0, 0, 0], 1), ([0, 1, -1], 2), ([1, -1, 0], 2),
])
def test_count_crossings(g, count):
    assert returnmap.count_crossings(np.array(g, dtype=float)) == count


def _fake_loop(monkeypatch, f_up, f_down=None, start=-0.3, stop=1.5, points=241):
    """A Loop whose runs evaluate f_up (and f_down for the down sweep) in place of ngspice."""
    loop = returnmap.Loop.__new__(returnmap.Loop)
    loop.spec = {"name": "fake", "start": start, "stop": stop, "points": points, "split": []}
    loop.name = "fake"
    runs = []

    def fake_run(sweeps, tag):
        runs.append(tag)
        out = []
        for a, b, n in sweeps:
            x = returnmap.grid(a, b, n)
            f = f_down if (f_down is not None and b < a) else f_up
            out.append(np.column_stack([x, f(x)]))
        return out
    monkeypatch.setattr(loop, "run", fake_run)
    return loop, runs


def test_judge_counts_a_smooth_latch(monkeypatch):
    loop, runs = _fake_loop(monkeypatch, lambda x: 0.6 + 0.6 * np.tanh(20 * (x - 0.6)))
    assert loop.measure() == 3


def test_judge_takes_a_huge_continuous_slope(monkeypatch):
    loop, runs = _fake_loop(monkeypatch, lambda x: 0.6 - 0.6 * np.tanh(1e6 * (x - 0.6137)))
    assert loop.measure() == 1
    assert runs[1:] and runs[-1] != "fine4"


def test_judge_finds_a_step(monkeypatch):
    loop, runs = _fake_loop(monkeypatch, lambda x: np.where(x > 0.6137, 1.0, 0.2))
    assert loop.measure() == 3                           # the up sweep's crossings: 0.2, 0.6137, 1.0 V
    assert any(re.match(r"jump: f steps by 800\.0 mV", found) for found in loop.findings), loop.findings
    assert runs == ["sweep", "fine1", "fine2", "fine3", "fine4"]


def test_judge_finds_hysteresis_and_its_direction(monkeypatch):
    # Up: the flip at 0.9 V; down: at 0.3 V. Between them the up sweep reads low, the down sweep high.
    loop, _ = _fake_loop(monkeypatch, lambda x: np.where(x > 0.9137, 1.2, 0.0),
                         lambda x: np.where(x > 0.3137, 1.2, 0.0))
    assert loop.measure() >= 2
    assert any(re.match(r"hysteresis: .* \(up f = 0 V, down f = 1\.2 V", found) for found in loop.findings), \
        loop.findings


def test_judge_needs_equal_counts_up_and_down(monkeypatch):
    # The sweeps differ by 2 mV only (no hysteresis, no jump), but the up sweep crosses the diagonal
    # at 0.2 V and the down sweep stays 1 mV above it.
    loop, _ = _fake_loop(monkeypatch, lambda x: x + 0.001 - 0.002 * (x > 0.2137), lambda x: x + 0.001)
    assert loop.measure() == 2
    assert loop.findings == ["crossings differ: 1 up, 0 down"]


def test_tolerances_follow_the_swing():
    assert returnmap.tolerances(np.array([0.0, 0.1]), np.array([0.0, 0.1])) == (5e-3, 20e-3)
    hyst, jump = returnmap.tolerances(np.array([0.0, 1.2]), np.array([-0.3, 1.5]))
    assert hyst == pytest.approx(0.018) and jump == pytest.approx(0.036)


# ------------------------------------------------------------------------------
# Sweep range and the loops file
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    (0, 0.0), (-0.25, -0.25), ("vdd", 1.2), ("-vdd/2", -0.6), ("5*vdd/4", 1.5), ("vdd+0.2", 1.4),
    ("-0.3", -0.3), ("1e-1*vdd", 0.12), ("2 * vdd / 4 - 0.1", 0.5),
])
def test_parse_range(text, value):
    assert returnmap.parse_range(text, 1.2) == pytest.approx(value)


@pytest.mark.parametrize("text", ["vdd**2", "vd", "sqrt(vdd)", "", "vdd/0", "1 2", True, [1]])
def test_parse_range_rejects(text):
    with pytest.raises(returnmap.ReturnMapError):
        returnmap.parse_range(text, 1.2)


def test_parse_range_needs_vdd():
    assert returnmap.parse_range("0.5", None) == 0.5
    with pytest.raises(returnmap.ReturnMapError, match="needs vdd"):
        returnmap.parse_range("vdd/2", None)


@pytest.mark.parametrize("change, message", [
    ('points = 241', 'points = 2', ), ('name = "latch"', 'name = "la tch"'), ('ret = ', 'rte = '),
    ('stop = "5*vdd/4"', 'stop = "-vdd/4"'), ('instances = ["xi1"]', 'instances = ["xi1", "XI1"]'),
])
def test_loops_file_is_checked(tmp_path, change, message):
    text = (CASES / "returnmap_latch.toml").read_text()
    assert change[0] in text
    path = tmp_path / "loops.toml"
    path.write_text(text.replace(change[0], change[1]))
    with pytest.raises(returnmap.ReturnMapError):
        returnmap.read_loops(path, 1.2)


# ------------------------------------------------------------------------------
# The split
# ------------------------------------------------------------------------------

SPLIT_CELLS = """\
* two instances on node a, the node also named in a parameter and as a model
.subckt pair a b vdd vss
xm1 a b
+ vss vss a w={a} l=1u    $ comment naming a
xm2 a b vss vss a w=1u l=1u
r1 a b 1k
.ends pair
.subckt other a b
xm1 a b vss vss a w=1u l=1u
.ends other
.include models.lib
"""


def test_split_moves_only_the_named_instances_node(tmp_path):
    text = returnmap.split_netlist(SPLIT_CELLS, [
        {"subckt": "PAIR", "node": "a", "to": "a_brk", "instances": ["XM1"]}], tmp_path)
    expected = SPLIT_CELLS.replace("xm1 a b\n", "xm1 a_brk b\n").replace(
        ".include models.lib", f'.include "{tmp_path / "models.lib"}"')
    assert text == expected


def test_split_two_nodes_and_instances(tmp_path):
    text = returnmap.split_netlist(SPLIT_CELLS, [
        {"subckt": "pair", "node": "a", "to": "a_brk", "instances": ["xm2", "r1"]},
        {"subckt": "pair", "node": "b", "to": "b_brk", "instances": ["xm1"]}], tmp_path)
    lines = text.splitlines()
    assert lines[2] == "xm1 a b_brk"
    assert lines[3] == "+ vss vss a w={a} l=1u    $ comment naming a"
    assert lines[4] == "xm2 a_brk b vss vss a w=1u l=1u"
    assert lines[5] == "r1 a_brk b 1k"
    assert lines[8] == "xm1 a b vss vss a w=1u l=1u"      # the other subckt is left alone


def test_split_by_gate_moves_drain_and_source_only(tmp_path):
    text = returnmap.split_netlist(SPLIT_CELLS, [
        {"subckt": "pair", "node": "a", "to": "a_brk", "gates": ["B"]}], tmp_path)
    lines = text.splitlines()
    assert lines[2] == "xm1 a_brk b"
    assert lines[3] == "+ vss vss a w={a} l=1u    $ comment naming a"
    assert lines[4] == "xm2 a_brk b vss vss a w=1u l=1u"
    assert lines[5] == "r1 a b 1k"                          # not a transistor
    assert lines[8] == "xm1 a b vss vss a w=1u l=1u"


@pytest.mark.parametrize("split, message", [
    ({"subckt": "pair", "node": "a", "to": "a_brk", "gates": ["vdd"]}, "no transistor gated by vdd"),
    ({"subckt": "pair", "node": "vdd", "to": "v_brk", "gates": ["b"]}, "no transistor gated by b"),
    ({"subckt": "nope", "node": "a", "to": "a_brk", "instances": ["xm1"]}, "no .subckt nope"),
    ({"subckt": "pair", "node": "a", "to": "a_brk", "instances": ["xm9"]}, "no instance xm9"),
    ({"subckt": "pair", "node": "vdd", "to": "v_brk", "instances": ["xm1"]}, "no terminal on node vdd"),
    ({"subckt": "pair", "node": "a", "to": "b", "instances": ["xm1"]}, "already exists"),
])
def test_split_errors(tmp_path, split, message):
    with pytest.raises(returnmap.ReturnMapError, match=message):
        returnmap.split_netlist(SPLIT_CELLS, [split], tmp_path)


def test_split_copy_runs_from_the_workdir(tmp_path):
    done = run(CASES / "returnmap_latch.toml", tmp_path, "--vdd", "1.2")
    assert done.returncode == 0, done.stderr
    copy = (tmp_path / "returnmap_latch.cells.spice").read_text()
    original = CELLS.read_text()
    assert copy.count("a_brk") == 1
    assert copy.replace("xi1 a_brk b vdd vss rm_inv", "xi1 a b vdd vss rm_inv").rstrip("\n") == original.rstrip("\n")
    assert "xi1 a b vdd vss rm_inv\nxi2 b c" in copy                   # rm_ring3's xi1 untouched
