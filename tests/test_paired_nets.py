# ------------------------------------------------------------------------------
# test_paired_nets.py  scripts/paired_nets.py on a small core and its extraction
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "paired_nets.py"
CASES = ROOT / "tests" / "cases"
CORE = CASES / "paired_nets_core.spice"
EXTRACTED = CASES / "paired_nets_extracted.spice"
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(SCRIPT.parent))
import netlist  # noqa: E402
import paired_nets  # noqa: E402


def run(extracted, schematic=CORE, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(extracted), "--schematic", str(schematic), *extra],
                          capture_output=True, text=True)


def edited(tmp_path, old, new):
    path = tmp_path / "extracted.spice"
    text = EXTRACTED.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------------------
# Pairs
# ------------------------------------------------------------------------------
def test_pairs_from_names_then_from_alike_devices():
    devices, _ = netlist.read_netlist(CORE)
    assert netlist.pairs(devices) == [("fp", "fn"), ("outp", "outn"), ("ta", "tb"), ("inp", "inn")]


def test_continued_line_is_one_device():
    devices, ports = netlist.read_netlist(CORE)
    assert devices["XMT"]["pins"] == ["tail", "vb", "vdd", "vdd"] and devices["XMT"]["l"] == 0.5
    assert ports[-1] == "vss" and len(devices) == 17


def test_contradicting_pairs_fail(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CORE.read_text().replace("XCn   outn  fn", "XCn   outn  fp").replace("XCp   outp  fp", "XCp   outp  tail"))
    devices, _ = netlist.read_netlist(path)
    with pytest.raises(netlist.NetlistError, match="pairs with"):
        netlist.pairs(devices)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def test_totals_count_each_coupling_on_both_nets():
    found, meeting = paired_nets.table(EXTRACTED, CORE)
    rows = {row[0]: row for row in found}
    assert rows["fp"][2:4] == pytest.approx((19.8, 19.9))
    assert rows["outp"][2:4] == pytest.approx((10.0, 9.9))
    assert rows["ta"][4] == pytest.approx(200 * 0.1 / 10.1)
    assert rows["inp"][4] == 0


def test_shared_node_sees_each_half():
    _, meeting = paired_nets.table(EXTRACTED, CORE)
    assert [row[:3] for row in meeting] == [("tail", "fp", "fn"), ("tail", "inp", "inn")]
    assert meeting[0][3:] == pytest.approx((0.3, 0.2, 4.5))
    assert meeting[1][3:5] == (0, 0)


def test_even_core_passes():
    done = run(EXTRACTED)
    assert done.returncode == 0, done.stderr
    assert "fp / fn" in done.stdout and "over" not in done.stdout.splitlines()[1]
    assert done.stdout.splitlines()[-1] == "paired nets: 4 pairs, 0 over 5 %"


def test_uneven_pair_fails(tmp_path):
    done = run(edited(tmp_path, "Cw8 tb vss 5.1e-15", "Cw8 tb vss 5.6e-15"))
    assert done.returncode == 1
    line = next(line for line in done.stdout.splitlines() if line.startswith("ta / tb"))
    assert "11.3 %" in line and "over 5 %" in line


def test_limit_option():
    done = run(EXTRACTED, CORE, "--limit", "1.5")
    assert done.returncode == 1
    assert "paired nets: 4 pairs, 1 over 1.5 %" in done.stdout


@pytest.mark.parametrize("old, new, message", [
    ("Cw9 inp vss 3e-15\nCw10 inn vss 3e-15\n", "", "inp has no wiring capacitance"),
    ("Cw5 outp vss 9.5e-15", "Cw5 outp vss lots", "not a number"),
    ("Cw11 tail vdd 4e-15", "Lw11 tail vdd 4n\nE1 a b c d 1", "unread line"),
    ("Cw7 ta vss 5e-15", "Cw7 ta vss\n+ 5e-15", "without two nets"),
])
def test_damaged_netlist_is_an_error(tmp_path, old, new, message):
    done = run(edited(tmp_path, old, new))
    assert done.returncode == 2
    assert message in done.stderr


def test_missing_files_are_errors(tmp_path):
    assert "no extracted netlist" in run(tmp_path / "none.spice").stderr
    done = run(EXTRACTED, tmp_path / "none.spice")
    assert done.returncode == 2 and done.stdout == ""


def test_net_missing_from_extraction(tmp_path):
    text = EXTRACTED.read_text().replace(" inp inn ", " ").replace("X0 fp inp", "X0 fp vb").replace("Cw9 inp", "Cw9 vb")
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    done = run(path)
    assert done.returncode == 2
    assert "paired net inp is not in the extracted netlist" in done.stderr
