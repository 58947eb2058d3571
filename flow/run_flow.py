#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_flow.py  wake_seq through the stock flow; three sign-off figures
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
FLOW_DIR     = Path(__file__).resolve().parent
ROOT_DIR     = FLOW_DIR.parent
CONFIG       = FLOW_DIR / "config.mk"
PLATFORM     = "ihp-sg13g2"
DESIGN       = "wake_seq"
VARIANT      = "base"
CORNERS      = ("slow", "fast")
TIMEOUT_S    = 1200
OUTPUT_DIRS  = ("logs", "objects", "reports", "results")
MAKE_LOG     = "make.log"

# The per-corner report rounds to 4 digits; the metrics JSON keeps 6.
AGREE_NS     = 0.0005

# ------------------------------------------------------------------------------
# Report files
# ------------------------------------------------------------------------------
CORNER_RPT   = "reports/{p}/{d}/{v}/6_corner_slack.rpt"
FINISH_JSON  = "logs/{p}/{d}/{v}/6_report.json"
ROUTE_JSON   = "logs/{p}/{d}/{v}/5_2_route.json"
ROUTE_RPT    = "reports/{p}/{d}/{v}/5_route_drc.rpt"

SETUP_KEY    = "finish__timing__setup__ws"
HOLD_KEY     = "finish__timing__hold__ws"
DRC_KEY      = "detailedroute__route__drc_errors"

NUMBER       = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HEADER_RE    = re.compile(r"corner (\S+) (setup|hold)")
ROW_RE       = re.compile(rf"(\S.*?)\s+({NUMBER})")
RULE_RE      = re.compile(r"-{10,}")


class FlowError(Exception):
    """A flow or report that gives no figure."""


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
def report_path(workdir, pattern):
    return Path(workdir) / pattern.format(p=PLATFORM, d=DESIGN, v=VARIANT)


def check_workdir(workdir):
    # The repository's tree takes no flow output but under build/, which git ignores.
    inside = workdir.is_relative_to(ROOT_DIR)
    if inside and not workdir.is_relative_to(ROOT_DIR / "build"):
        raise FlowError(f"{workdir}: inside the repository but not under build/")


def run_flow(workdir, timeout):
    flow_home = os.environ.get("FLOW_HOME", "")
    makefile = Path(flow_home) / "Makefile"
    if not flow_home or not makefile.is_file():
        raise FlowError(f"no flow Makefile at '{makefile}' (FLOW_HOME unset or wrong)")
    check_workdir(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    # A stale run's outputs would let make skip every step; only a former run's folders are emptied.
    stale = [name for name in OUTPUT_DIRS if (workdir / name).exists()]
    if stale and not (workdir / MAKE_LOG).is_file():
        raise FlowError(f"{workdir}: holds {', '.join(stale)} but no {MAKE_LOG}, so it is no former run's folder")
    for name in stale:
        shutil.rmtree(workdir / name)
    # yosys-abc hangs where TMPDIR is long.
    env = os.environ | {"WORK_HOME": str(workdir), "TMPDIR": "/tmp"}
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}"]
    log = workdir / MAKE_LOG
    with open(log, "wb") as stream:
        process = subprocess.Popen(command, cwd=workdir, env=env, stdin=subprocess.DEVNULL,
                                   stdout=stream, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"the flow had not finished after {timeout} s; see {log}") from None
    if code != 0:
        raise FlowError(f"the flow exited with {code}; see {log}")


# ------------------------------------------------------------------------------
# Report reader
# ------------------------------------------------------------------------------
def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: cannot be read ({error.__class__.__name__})") from None


def read_metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"{path}: no field {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a finite number")
    return value


def read_corner_slack(path, corners=CORNERS):
    """{(corner, check): (worst slack in ns, its path group)} of the hook's report."""
    found, section, rows = {}, None, None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("Group"):
            continue
        if header := HEADER_RE.fullmatch(line):
            section, rows = (header[1], header[2]), None
            if section in found:
                raise FlowError(f"{path}:{number}: corner {section[0]} {section[1]} twice")
            found[section] = []
        elif RULE_RE.fullmatch(line) and section:
            rows = found[section]
        elif (row := ROW_RE.fullmatch(line)) and rows is not None:
            rows.append((float(row[2]), row[1]))
        else:
            raise FlowError(f"{path}:{number}: unparsed line '{line[:60]}'")
    worst = {}
    for corner in corners:
        for check in ("setup", "hold"):
            rows = found.get((corner, check))
            if rows is None:
                raise FlowError(f"{path}: no {check} section for corner {corner}")
            if not rows or not all(map(math.isfinite, (slack for slack, _ in rows))):
                raise FlowError(f"{path}: corner {corner} {check} has no finite slack")
            worst[corner, check] = min(rows)
    return worst


def count_drc_report(path):
    return sum(1 for line in read_text(path).splitlines() if line.startswith("violation type:"))


def figures(workdir, corners=CORNERS):
    """{name: (value, source)}, each cross-checked against a second report."""
    corner_rpt = report_path(workdir, CORNER_RPT)
    finish_json = report_path(workdir, FINISH_JSON)
    worst = read_corner_slack(corner_rpt, corners)
    found = {}
    for check, key in (("setup", SETUP_KEY), ("hold", HOLD_KEY)):
        slack, group, corner = min((*worst[corner, check], corner) for corner in corners)
        overall = read_metric(finish_json, key)
        if abs(overall - slack) > AGREE_NS:
            raise FlowError(f"{corner_rpt}: worst {check} {slack:.4f} ns, but {finish_json} {key} = {overall}")
        found[f"{check}_slack_ns"] = (f"{slack:.4f}", f"{corner_rpt}, corner {corner} {check}, group '{group}'; "
                                                       f"equal to {key} in {finish_json}")
    route_json, route_rpt = report_path(workdir, ROUTE_JSON), report_path(workdir, ROUTE_RPT)
    violations = read_metric(route_json, DRC_KEY)
    if violations != int(violations) or violations < 0:
        raise FlowError(f"{route_json}: {DRC_KEY} is {violations}, not a count")
    listed = count_drc_report(route_rpt)
    if listed != violations:
        raise FlowError(f"{route_json}: {DRC_KEY} = {violations}, but {route_rpt} lists {listed}")
    found["route_violations"] = (str(int(violations)), f"{route_json}, {DRC_KEY}; as many in {route_rpt}")
    return found


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="wake_seq through the stock flow; three sign-off figures")
    parser.add_argument("--workdir", default=str(ROOT_DIR / "build" / "flow"), help="the run's folder")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds")
    parser.add_argument("--no-run", action="store_true", help="read a finished run's reports")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir).resolve()
    try:
        if not args.no_run:
            run_flow(workdir, args.timeout)
        found = figures(workdir)
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1
    for name, (_, source) in found.items():
        print(f"# {name} from {source}", file=sys.stderr)
    for name, (value, _) in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
