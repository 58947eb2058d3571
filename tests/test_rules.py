# ------------------------------------------------------------------------------
# test_rules.py  layout/rules.py on small drawn GDS cases
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

# ------------------------------------------------------------------------------
# Setup
# ------------------------------------------------------------------------------

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

ACTIV     = (1, 0)
CONT      = (6, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

# substrate tie at (0, 0)-(1, 1), N+ two µm off, and a narrow Metal1 line
TIE    = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.2, -0.2, 1.2, 1.2)), (CONT, (0.42, 0.42, 0.58, 0.58))]
NPLUS  = [(ACTIV, (2, 0, 3, 1))]
WIRE   = [(METAL1, (0, 5, 0.2, 6))]
DEVICE = TIE + NPLUS + WIRE

VIOLATION = re.compile(r"^(\S+) +violation +x = (\S+) um +y = (\S+) um +(?:distance to tie|space) = (\S+) um", re.M)
MARGIN    = re.compile(r"^(\S+) worst_margin_um = (\S+)", re.M)


def write_gds(path, shapes, child=(), offset=(0, 0)):
    """Top cell ota with (layer, (x1, y1, x2, y2) µm) shapes, and a child cell placed at offset."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ota")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child:
        cell = layout.create_cell("part")
        for layer, box in child:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(*offset))))
    layout.write(str(path))
    return path


def run(path, *extra):
    return subprocess.run([PYTHON, str(SCRIPT), str(path), *extra], capture_output=True, text=True)


def check(tmp_path, shapes, **placement):
    """(exit code, [(rule, x, y, value)], {rule: margin or None}) of a drawn case."""
    done = run(write_gds(tmp_path / "case.gds", shapes, **placement))
    assert done.returncode in (0, 1), done.stderr
    found = [(rule, float(x), float(y), float(value)) for rule, x, y, value in VIOLATION.findall(done.stdout)]
    margins = {rule: None if value == "none" else float(value) for rule, value in MARGIN.findall(done.stdout)}
    count = int(re.search(r"^violations = (\d+)$", done.stdout, re.M).group(1))
    assert count == len(found), done.stdout
    return done.returncode, found, margins


def pair(layer, width, gap, run_length, y=10.0, other=0.2):
    """A line of the width beside one of width other, gap apart over run_length."""
    return [(layer, (0, y, width, y + run_length)),
            (layer, (width + gap, y, width + gap + other, y + run_length))]


def only(found, rule, x, y, value):
    assert [item[0] for item in found] == [rule], found
    assert found[0][1:] == pytest.approx((x, y, value), abs=0.005), found


# ------------------------------------------------------------------------------
# Clean case
# ------------------------------------------------------------------------------

def test_clean(tmp_path):
    shapes = (DEVICE + pair(METAL1, 1.0, 0.23, 5) + pair(METAL3, 0.40, 0.25, 5)
              + pair(METAL2, 11, 0.65, 12) + pair(TOPMETAL2, 6, 5.5, 60, other=2))
    code, found, margins = check(tmp_path, shapes)
    assert (code, found) == (0, [])
    assert margins["LU.b"] == pytest.approx(18.0, abs=0.005)
    assert margins["M1.e"] == pytest.approx(0.01, abs=0.001)
    assert margins["M3.e"] == pytest.approx(0.01, abs=0.001)
    assert margins["M2.e"] == pytest.approx(0.41, abs=0.001)
    assert margins["M2.f"] == pytest.approx(0.05, abs=0.001)
    assert margins["TM2.bR"] == pytest.approx(0.5, abs=0.001)
    assert margins["M4.e"] is None


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("distance", [19.0, 21.0])
def test_tie_reach(tmp_path, distance):
    # the tie sits in a placed child cell, so that it counts only once flattened
    child = [(layer, (x1 - 50, y1, x2 - 50, y2)) for layer, (x1, y1, x2, y2) in TIE]
    nplus = [(ACTIV, (1 + distance - 0.5, 0, 1 + distance, 1))]
    code, found, margins = check(tmp_path, nplus + WIRE, child=child, offset=(50, 0))
    assert margins["LU.b"] == pytest.approx(20 - distance, abs=0.005)
    if distance < 20:
        assert (code, found) == (0, [])
    else:
        assert code == 1
        only(found, "LU.b", 1 + distance, 0.5, distance)


def test_tie_reach_is_round(tmp_path):
    # the corner (16, 16) is 21.21 µm from the tie's corner (1, 1), 15 µm along each axis
    code, found, margins = check(tmp_path, TIE + WIRE + [(ACTIV, (15, 15, 16, 16))])
    assert code == 1
    only(found, "LU.b", 16, 16, 21.213)
    assert margins["LU.b"] == pytest.approx(-1.213, abs=0.005)


@pytest.mark.parametrize("tie", [TIE[:2], TIE + [(NWELL, (-1, -1, 2, 2))]], ids=["no contact", "in nwell"])
def test_no_tie(tmp_path, tie):
    done = run(write_gds(tmp_path / "case.gds", tie + NPLUS + WIRE))
    assert done.returncode == 1
    assert "distance to tie = inf" in done.stdout
    assert "LU.b worst_margin_um = -inf" in done.stdout


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, gap, run_length, expected", [
    (1.0,  0.21, 5.0, ("M1.e", 1.105, 12.5, 0.21)),
    (1.0,  0.23, 5.0, None),
    (0.30, 0.20, 5.0, None),
    (0.32, 0.20, 5.0, ("M1.e", 0.42, 12.5, 0.20)),
    (1.0,  0.20, 0.9, None),
    (1.0,  0.20, 1.1, ("M1.e", 1.1, 10.55, 0.20)),
])
def test_metal1_wide(tmp_path, width, gap, run_length, expected):
    code, found, _ = check(tmp_path, DEVICE + pair(METAL1, width, gap, run_length))
    if expected is None:
        assert (code, found) == (0, [])
    else:
        assert code == 1
        only(found, *expected)


def test_two_wide_lines(tmp_path):
    # both lines wide: one violation, not one from each side, and not hidden by shielding
    code, found, _ = check(tmp_path, DEVICE + pair(METAL1, 1.0, 0.21, 5, other=1.0))
    assert code == 1
    only(found, "M1.e", 1.105, 12.5, 0.21)


@pytest.mark.parametrize("layer, rule", [(METAL2, "M2.e"), (METAL3, "M3.e"), (METAL4, "M4.e"), (METAL5, "M5.e")])
def test_metaln_wide(tmp_path, layer, rule):
    code, found, margins = check(tmp_path, DEVICE + pair(layer, 0.40, 0.23, 5))
    assert code == 1
    only(found, rule, 0.515, 12.5, 0.23)
    assert margins[rule] == pytest.approx(-0.01, abs=0.001)


@pytest.mark.parametrize("width, gap", [(0.40, 0.25), (0.38, 0.22)])
def test_metaln_wide_clean(tmp_path, width, gap):
    code, found, _ = check(tmp_path, DEVICE + pair(METAL3, width, gap, 5))
    assert (code, found) == (0, [])


@pytest.mark.parametrize("layer, width, gap, run_length, expected", [
    (METAL2, 10.02, 0.50, 12.0, ("M2.f", 10.27, 16.0, 0.50)),
    (METAL1, 10.02, 0.50, 12.0, ("M1.f", 10.27, 16.0, 0.50)),
    (METAL2, 10.00, 0.50, 12.0, None),
    (METAL2, 10.02, 0.65, 12.0, None),
    (METAL2, 10.02, 0.50, 9.9,  None),
])
def test_large_width(tmp_path, layer, width, gap, run_length, expected):
    code, found, _ = check(tmp_path, DEVICE + pair(layer, width, gap, run_length))
    if expected is None:
        assert (code, found) == (0, [])
    else:
        assert code == 1
        only(found, *expected)


@pytest.mark.parametrize("width, gap, run_length, expected", [
    (6.0, 4.5, 60.0, ("TM2.bR", 8.25, 40.0, 4.5)),
    (6.0, 5.5, 60.0, None),
    (5.0, 4.5, 60.0, None),
    (6.0, 4.5, 49.0, None),
])
def test_topmetal2(tmp_path, width, gap, run_length, expected):
    code, found, _ = check(tmp_path, DEVICE + pair(TOPMETAL2, width, gap, run_length, other=2))
    if expected is None:
        assert (code, found) == (0, [])
    else:
        assert code == 1
        only(found, *expected)


# ------------------------------------------------------------------------------
# Worst margin of two violations, in either order
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("flip", [False, True])
def test_worst_spacing(tmp_path, flip):
    gaps = (0.21, 0.20)[::-1] if flip else (0.21, 0.20)
    shapes = DEVICE + pair(METAL1, 1.0, gaps[0], 5, y=10) + pair(METAL1, 1.0, gaps[1], 5, y=20)
    code, found, margins = check(tmp_path, shapes[::-1] if flip else shapes)
    assert code == 1 and len(found) == 2
    assert margins["M1.e"] == pytest.approx(-0.02, abs=0.001)


@pytest.mark.parametrize("flip", [False, True])
def test_worst_tie_reach(tmp_path, flip):
    distances = (23.0, 21.0) if flip else (21.0, 23.0)
    # one N+ area right of the tie, one left of it
    nplus = [(ACTIV, (1 + distances[0] - 0.5, 0, 1 + distances[0], 1)),
             (ACTIV, (-distances[1], 0, 0.5 - distances[1], 1))]
    code, found, margins = check(tmp_path, TIE + WIRE + (nplus[::-1] if flip else nplus))
    assert code == 1
    places = sorted((x, value) for _, x, _, value in found)
    expected = sorted([(1 + distances[0], distances[0]), (-distances[1], distances[1])])
    assert sum(places, ()) == pytest.approx(sum(expected, ()), abs=0.005)
    assert margins["LU.b"] == pytest.approx(-3.0, abs=0.005)


# ------------------------------------------------------------------------------
# Files that can't be checked
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    done = run(tmp_path / "none.gds")
    assert done.returncode == 2
    assert "no such file" in done.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    done = run(path)
    assert done.returncode == 2
    assert "not a" in done.stderr and "violations" not in done.stdout


def test_truncated_file(tmp_path):
    path = write_gds(tmp_path / "case.gds", DEVICE)
    path.write_bytes(path.read_bytes()[:60])
    done = run(path)
    assert done.returncode == 2
    assert "not a readable GDS" in done.stderr


def test_missing_top(tmp_path):
    done = run(write_gds(tmp_path / "case.gds", DEVICE), "--top", "amplifier")
    assert done.returncode == 2
    assert "no cell named amplifier" in done.stderr


@pytest.mark.parametrize("shapes, message", [
    (WIRE, "no Activ"),
    (TIE + NPLUS, "no Metal1 to TopMetal2"),
])
def test_nothing_to_check(tmp_path, shapes, message):
    done = run(write_gds(tmp_path / "case.gds", shapes))
    assert done.returncode == 2
    assert message in done.stderr
