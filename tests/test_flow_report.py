# ------------------------------------------------------------------------------
# test_flow_report.py  the flow's report reader, on made-up reports
# ------------------------------------------------------------------------------

import importlib.util
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

# ------------------------------------------------------------------------------
# Module under test
# ------------------------------------------------------------------------------
SCRIPT = Path(__file__).resolve().parent.parent / "flow" / "run_flow.py"
SPEC   = importlib.util.spec_from_file_location("run_flow", SCRIPT)
flow   = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

# ------------------------------------------------------------------------------
# Made-up reports
# ------------------------------------------------------------------------------
SECTION = """corner {corner} {check}
Group                                    Slack
----------------------------------------------
{rows}
"""

DRC_ENTRY = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 30.1, 40.2 ) - ( 30.5, 40.6 ) on Layer Metal2
"""


def corner_text(slacks):
    """slacks: {(corner, check): {group: ns}}."""
    return "\n".join(SECTION.format(corner=corner, check=check,
                                    rows="\n".join(f"{group:<40}{ns:.4f}" for group, ns in groups.items()))
                     for (corner, check), groups in slacks.items())


def write_run(root, slacks, violations=0, setup_ws=None, hold_ws=None):
    """A finished run's four report files; the JSON figures follow the slacks unless given."""
    worst = {check: min(ns for (_, c), groups in slacks.items() if c == check for ns in groups.values())
             for check in ("setup", "hold")}
    files = {
        flow.CORNER_RPT:  corner_text(slacks),
        flow.FINISH_JSON: json.dumps({flow.SETUP_KEY: worst["setup"] if setup_ws is None else setup_ws,
                                      flow.HOLD_KEY:  worst["hold"] if hold_ws is None else hold_ws}),
        flow.ROUTE_JSON:  json.dumps({flow.DRC_KEY: violations}),
        flow.ROUTE_RPT:   DRC_ENTRY * violations,
    }
    for pattern, text in files.items():
        path = flow.report_path(root, pattern)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def both_corners(slow_setup, fast_setup, slow_hold, fast_hold):
    return {("slow", "setup"): {"path delay": 9.5, "clk": slow_setup},
            ("slow", "hold"):  {"clk": slow_hold},
            ("fast", "setup"): {"path delay": 9.9, "clk": fast_setup},
            ("fast", "hold"):  {"clk": fast_hold}}


def run_cli(root):
    return subprocess.run([sys.executable, str(SCRIPT), "--no-run", "--workdir", str(root)],
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("slacks, setup, hold", [
    (both_corners(1.25, 3.5, 0.40, 0.12), (1.25, "slow"), (0.12, "fast")),
    (both_corners(3.5, 1.25, 0.12, 0.40), (1.25, "fast"), (0.12, "slow")),
])
def test_worst_corner_is_picked(tmp_path, slacks, setup, hold):
    found = flow.figures(write_run(tmp_path, slacks, violations=3))
    assert found["setup_slack_ns"][0] == f"{setup[0]:.4f}"
    assert found["hold_slack_ns"][0] == f"{hold[0]:.4f}"
    assert f"corner {setup[1]} setup" in found["setup_slack_ns"][1]
    assert f"corner {hold[1]} hold" in found["hold_slack_ns"][1]
    assert found["route_violations"][0] == "3"


def test_negative_slack_stays_negative(tmp_path):
    found = flow.figures(write_run(tmp_path, both_corners(-0.731, 2.0, 0.3, -0.0042)))
    assert float(found["setup_slack_ns"][0]) == pytest.approx(-0.731)
    assert float(found["hold_slack_ns"][0]) == pytest.approx(-0.0042)


def test_cli_prints_three_figures(tmp_path):
    done = run_cli(write_run(tmp_path, both_corners(1.25, 3.5, 0.40, 0.12)))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["setup_slack_ns = 1.2500", "hold_slack_ns = 0.1200", "route_violations = 0"]
    assert len(re.findall(r"(?m)^# \w+ from \S+", done.stderr)) == 3


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
def test_missing_corner_fails(tmp_path):
    slacks = both_corners(1.25, 3.5, 0.40, 0.12)
    del slacks["fast", "hold"]
    with pytest.raises(flow.FlowError, match="no hold section for corner fast"):
        flow.figures(write_run(tmp_path, slacks))


def test_missing_corner_fails_on_the_command_line(tmp_path):
    slacks = both_corners(1.25, 3.5, 0.40, 0.12)
    del slacks["slow", "setup"]
    done = run_cli(write_run(tmp_path, slacks))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no setup section for corner slow" in done.stderr


def test_garbled_report_fails(tmp_path):
    write_run(tmp_path, both_corners(1.25, 3.5, 0.40, 0.12))
    path = flow.report_path(tmp_path, flow.CORNER_RPT)
    path.write_text(path.read_text().replace("0.1200", "0.1?00"))
    with pytest.raises(flow.FlowError, match="unparsed line"):
        flow.figures(tmp_path)


def test_empty_section_fails(tmp_path):
    write_run(tmp_path, both_corners(1.25, 3.5, 0.40, 0.12))
    path = flow.report_path(tmp_path, flow.CORNER_RPT)
    path.write_text(path.read_text().replace("clk                                     0.1200\n", ""))
    with pytest.raises(flow.FlowError, match="corner fast hold has no finite slack"):
        flow.figures(tmp_path)


@pytest.mark.parametrize("pattern", ["CORNER_RPT", "FINISH_JSON", "ROUTE_JSON", "ROUTE_RPT"])
def test_missing_file_fails(tmp_path, pattern):
    write_run(tmp_path, both_corners(1.25, 3.5, 0.40, 0.12))
    flow.report_path(tmp_path, getattr(flow, pattern)).unlink()
    done = run_cli(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "cannot be read" in done.stderr


def test_garbled_json_fails(tmp_path):
    write_run(tmp_path, both_corners(1.25, 3.5, 0.40, 0.12))
    flow.report_path(tmp_path, flow.FINISH_JSON).write_text('{"finish__timing__setup__ws": ')
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.figures(tmp_path)


def test_metrics_that_disagree_fail(tmp_path):
    write_run(tmp_path, both_corners(1.25, 3.5, 0.40, 0.12), setup_ws=0.9)
    with pytest.raises(flow.FlowError, match="worst setup 1.2500 ns, but"):
        flow.figures(tmp_path)


def test_route_counts_that_disagree_fail(tmp_path):
    write_run(tmp_path, both_corners(1.25, 3.5, 0.40, 0.12), violations=2)
    flow.report_path(tmp_path, flow.ROUTE_RPT).write_text(DRC_ENTRY)
    with pytest.raises(flow.FlowError, match="lists 1"):
        flow.figures(tmp_path)
