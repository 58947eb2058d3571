# ------------------------------------------------------------------------------
# test_results_table.py  the datasheet's results table
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import results_table as rt  # noqa: E402

MIN_ROW = {"name": "pm", "figure": "loop.pm_deg", "min": 55, "unit": "deg"}
MAX_ROW = {"name": "err", "figure": "settle.error_pct", "max": 0.1, "unit": "%"}


# ------------------------------------------------------------------------------
# Worst and typical
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_is_the_least(order):
    figures = [("typ", 73.0, "deg"), ("fast", 51.0, "deg"), ("slow", 60.0, "deg")][::order]
    assert rt.worst(MIN_ROW, figures) == ("fast", 51.0, "deg")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_is_the_greatest(order):
    figures = [("typ", 0.01, "%"), ("slow", 0.02, "%"), ("fast", 0.005, "%")][::order]
    assert rt.worst(MAX_ROW, figures) == ("slow", 0.02, "%")


def test_typical_and_status():
    values = {"pm": [("typ", 73.0, "deg"), ("fast", 51.0, "deg")],
              "err": [("fast", 0.02, "%"), ("slow", 0.03, "%")]}
    lines = rt.table_rows({"pm": MIN_ROW, "err": MAX_ROW}, values, {"pm": "unmet at fast"})
    assert lines[0] == ("pm", "≥ 55 deg", "73", "51 (fast)", rt.ANALOG, "missed, pending")
    assert lines[1] == ("err", "≤ 0.1 %", "—", "0.03 (slow)", rt.ANALOG, "met")


def test_a_miss_off_the_pending_list_says_so():
    lines = rt.table_rows({"err": MAX_ROW}, {"err": [("typ", 0.2, "%")]}, {})
    assert lines[0][-1] == "MISSED, not pending"


def test_sources():
    assert rt.source_of({"figure": "seqtb.failures"}) == "logic, Icarus"
    assert rt.source_of({"figure": "model.delta_pct"}).startswith("model")


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def test_missing_and_garbled_values(tmp_path):
    with pytest.raises(rt.TableError):
        rt.read_values(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\npm,typ,abc,deg,schematic\n")
    with pytest.raises(rt.TableError):
        rt.read_values(bad)
    header = tmp_path / "header.csv"
    header.write_text("a,b\n1,2\n")
    with pytest.raises(rt.TableError):
        rt.read_values(header)


def test_a_row_without_figure_fails():
    with pytest.raises(rt.TableError):
        rt.table_rows({"pm": MIN_ROW}, {}, {})


def test_pending_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("furrow-slew:spec:pm  unmet at fast\nci_time  unmet aim\n")
    assert rt.read_pending(pending) == {"pm": "unmet at fast"}
