#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# returnmap.py  return maps of broken loops: their DC states
# ------------------------------------------------------------------------------
"""Return map of broken feedback loops: counts the DC operating states of each loop."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import read_columns  # noqa: E402

# ---- Criteria
# .op finds one DC state and hides the others, so each loop is swept up and down and the sign
# changes of g(x) = f(x) - x are counted ("Slew-rate enhancement and trojan state avoiding for
# fully-differential operational amplifier", Chapter 4.3).
# hysteresis: up and down sweeps differ by more than max(HYST_ABS, HYST_REL of the swing of f)
HYST_ABS           = 5e-3    # V, hysteresis tolerance floor
HYST_REL           = 0.01    # of the swing of f
# jump: a step that keeps JUMP_KEEP of itself in one sub-interval through FINE_LEVELS re-sweeps.
# A steep but continuous return spreads over several sub-intervals and drops out: from a 241-point
# sweep of 1.8 V that holds for any slope below about 1e8.
JUMP_ABS           = 20e-3   # V, step of f that is re-swept
JUMP_REL           = 0.02    # of the swing of f
FINE_POINTS        = 33      # points of each re-sweep of a steep interval
FINE_LEVELS        = 4       # re-sweeps nested this deep before a step is called a jump
JUMP_KEEP          = 0.5     # a step that keeps this share of itself in one sub-interval stays a step
FINE_MAX_INTERVALS = 400     # steep intervals re-swept in one level at most
GRID_TOL           = 1e-3    # of one step: how far a written x may sit from its grid point
DIGITS             = 15      # significant digits that wrdata writes

# ---- Loops file
LOOP_KEYS     = {"name", "deck", "source", "ret", "start", "stop", "points", "params", "split"}
LOOP_REQUIRED = {"name", "deck", "source", "ret", "start", "stop", "points"}
SPLIT_KEYS    = {"subckt", "node", "to"}
SPLIT_CHOICE  = {"instances", "gates"}   # one of the two picks the statements

# ---- ngspice log lines of a run without a clean solution
LOG_FAILURES = [
    (re.compile(r"\berror\b", re.I), "ngspice error"),
    (re.compile(r"aborted", re.I), "analysis aborted"),
    (re.compile(r"no such", re.I), "unknown name"),
    (re.compile(r"not available|zero length", re.I), "missing vector"),
    (re.compile(r"timestep too small", re.I), "timestep too small"),
    (re.compile(r"singular", re.I), "singular matrix"),
    (re.compile(r"stepping failed", re.I), "gmin or source stepping failed"),
    (re.compile(r"iteration limit", re.I), "iteration limit (non-convergence)"),
    (re.compile(r"non-convergence|no convergence|not converge|convergence problem|without convergence", re.I),
     "non-convergence"),
]
DONE_MARK = "returnmap_run_complete"

ANALYSIS_CARDS = {".end", ".control", ".endc", ".op", ".dc", ".tran", ".ac", ".noise", ".tf", ".pz",
                  ".sens", ".disto", ".four", ".meas", ".measure", ".pss", ".sp"}


class ReturnMapError(Exception):
    """A loop, file or run that can't give a clean return map."""


# ------------------------------------------------------------------------------
# Sweep range: numbers and vdd
# ------------------------------------------------------------------------------

_RANGE_TOKEN = re.compile(r"\s*(?:(\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?)|(vdd)|([-+*/]))", re.I)


def parse_range(value, vdd, what="value"):
    """A sweep end: a number, or a sum of terms, each a product or quotient of numbers and vdd.

    The grammar is: expr = ['+'|'-'] term (('+'|'-') term)*; term = factor (('*'|'/') factor)*;
    factor = number | vdd. Examples: 0, "vdd", "-vdd/2", "5*vdd/4", "vdd+0.2".
    """
    if isinstance(value, bool):
        raise ReturnMapError(f"{what}: {value!r} is not a number or an expression of vdd")
    if isinstance(value, (int, float)):
        result = float(value)
        if not math.isfinite(result):
            raise ReturnMapError(f"{what}: {value!r} is not finite")
        return result
    if not isinstance(value, str):
        raise ReturnMapError(f"{what}: {value!r} is not a number or an expression of vdd")
    tokens, pos, text = [], 0, value.strip()
    while pos < len(text):
        match = _RANGE_TOKEN.match(text, pos)
        if not match or match.end() == pos:
            raise ReturnMapError(f"{what}: can't read {value!r} (numbers, vdd, + - * / only)")
        number, name, op = match.groups()
        tokens.append(("num", float(number)) if number else ("vdd", None) if name else ("op", op))
        pos = match.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    if not tokens:
        raise ReturnMapError(f"{what}: empty expression")

    def factor(i):
        if i >= len(tokens) or tokens[i][0] == "op":
            raise ReturnMapError(f"{what}: can't read {value!r}")
        if tokens[i][0] == "vdd":
            if vdd is None:
                raise ReturnMapError(f"{what}: {value!r} needs vdd: give --vdd or set SIGNOFF_VDD")
            return vdd, i + 1
        return tokens[i][1], i + 1

    def term(i):
        result, i = factor(i)
        while i < len(tokens) and tokens[i] in (("op", "*"), ("op", "/")):
            op = tokens[i][1]
            right, i = factor(i + 1)
            if op == "/" and right == 0:
                raise ReturnMapError(f"{what}: division by zero in {value!r}")
            result = result * right if op == "*" else result / right
        return result, i

    i, sign = 0, 1.0
    if tokens[0] in (("op", "+"), ("op", "-")):
        sign, i = (-1.0 if tokens[0][1] == "-" else 1.0), 1
    total, i = term(i)
    total *= sign
    while i < len(tokens):
        if tokens[i] not in (("op", "+"), ("op", "-")):
            raise ReturnMapError(f"{what}: can't read {value!r}")
        op = tokens[i][1]
        right, i = term(i + 1)
        total = total + right if op == "+" else total - right
    return total


# ------------------------------------------------------------------------------
# Netlist statements and the split
# ------------------------------------------------------------------------------

def _code_spans(line):
    """Token spans (start, end) of one physical line, without its inline comment or '+' mark."""
    body = line
    cut = len(body)
    for match in re.finditer(r"(^|\s)(\$|;|//)", body):
        cut = match.start(2)
        break
    body = body[:cut]
    start = 0
    stripped = body.lstrip()
    if stripped.startswith("+"):
        start = len(body) - len(stripped) + 1
    return [(m.start() + start, m.end() + start) for m in re.finditer(r"\S+", body[start:])]


def _statements(lines):
    """Logical statements: lists of (line index, start, end) token positions, '+' lines joined."""
    statements = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        spans = [(index, a, b) for a, b in _code_spans(line)]
        if stripped.startswith("+"):
            if not statements:
                raise ReturnMapError(f"line {index + 1}: a continuation line with nothing before it")
            statements[-1].extend(spans)
        elif spans:
            statements.append(spans)
    return statements


def _node_positions(words):
    """Indices of the node tokens of one element statement, by its first letter; None if unknown."""
    region = len(words)
    for i, word in enumerate(words[1:], 1):
        if "=" in word:
            region = i - 1 if word.startswith("=") else i
            break
        if word.lower() == "params:":
            region = i
            break
    letter = words[0][0].lower()
    if letter in "xn":                       # subcircuit or OSDI device: nodes, then the model
        return list(range(1, region - 1)) if region >= 3 else None
    fixed = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "w": 2,
             "q": 3, "j": 3, "z": 3, "m": 4, "e": 4, "g": 4, "s": 4, "t": 4}
    if letter in fixed and region >= 1 + fixed[letter]:
        return list(range(1, 1 + fixed[letter]))
    return None


def _rebase_includes(lines, folder):
    """Make relative paths of .include and of `.lib FILE SECTION` absolute (the copy lives elsewhere)."""
    out = []
    for line in lines:
        match = re.match(r"(\s*)(\.include|\.inc|\.lib)(\s+)(['\"]?)([^'\"\s]+)\4(.*)$", line, re.I)
        is_file = match and (match[2].lower() != ".lib" or match[6].split())  # `.lib NAME` opens a section
        if is_file and not os.path.isabs(match[5]):
            line = f'{match[1]}{match[2]}{match[3]}"{(folder / match[5]).resolve()}"{match[6]}'
        out.append(line)
    return out


def split_netlist(text, splits, folder=Path(".")):
    """The netlist with each split applied; relative includes are made absolute against folder.

    Each split is a dict with subckt, node, to, and instances or gates: inside `.subckt <subckt>`,
    on the statements of the named instances, every node token equal to node becomes to. With
    gates (for an extracted netlist, whose devices are numbered anew), the statements are the
    transistors (d g s b) whose gate is one of those nets and whose drain or source is node, and
    only the drain and source move. Names compare without case (ngspice lowers them). A missing
    subckt, instance, gate or node is an error, and so is a `to` that is already a node of the
    subckt.
    """
    lines = _rebase_includes(text.splitlines(), folder)
    for number, split in enumerate(splits, 1):
        subckt, node, to = split["subckt"].lower(), split["node"].lower(), split["to"]
        wanted = {name.lower(): name for name in split.get("instances", [])}
        gates = {name.lower(): name for name in split.get("gates", [])}
        statements = _statements(lines)
        stack, found_subckt, inside = [], False, []
        for spans in statements:
            words = [lines[i][a:b] for i, a, b in spans]
            head = words[0].lower()
            if head == ".subckt":
                if len(words) < 2:
                    raise ReturnMapError("a .subckt line without a name")
                stack.append(words[1].lower())
                if words[1].lower() == subckt:
                    found_subckt = True
                    inside.append((spans, words, "ports"))
                continue
            if head == ".ends":
                if not stack:
                    raise ReturnMapError("a .ends line outside any .subckt")
                stack.pop()
                continue
            if stack and stack[-1] == subckt and not head.startswith("."):
                inside.append((spans, words, "element"))
        if not found_subckt:
            raise ReturnMapError(f"split {number}: no .subckt {split['subckt']} in the netlist")
        existing = set()
        for spans, words, kind in inside:
            if kind == "ports":
                existing.update(w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:")
            else:
                positions = _node_positions(words) or []
                existing.update(words[p].lower() for p in positions)
        if to.lower() in existing:
            raise ReturnMapError(f"split {number}: node {to} already exists in .subckt {split['subckt']}")
        edits = []
        for spans, words, kind in inside:
            if kind != "element":
                continue
            positions = _node_positions(words)
            if gates and words[0][0].lower() in "xm" and positions and len(positions) == 4 \
                    and words[positions[1]].lower() in gates:
                hits = [p for p in (positions[0], positions[2]) if words[p].lower() == node]
                if hits:
                    gates[words[positions[1]].lower()] = None
                    edits.extend(spans[p] for p in hits)
                continue
            if words[0].lower() not in wanted:
                continue
            name = wanted.pop(words[0].lower())
            if positions is None:
                raise ReturnMapError(f"split {number}: can't tell the nodes of instance {name} in {split['subckt']}")
            hits = [p for p in positions if words[p].lower() == node]
            if not hits:
                raise ReturnMapError(f"split {number}: instance {name} in .subckt {split['subckt']} "
                                     f"has no terminal on node {split['node']}")
            edits.extend(spans[p] for p in hits)
        if wanted:
            raise ReturnMapError(f"split {number}: no instance {', '.join(wanted.values())} "
                                 f"in .subckt {split['subckt']}")
        missed = [name for name in gates.values() if name]
        if missed:
            raise ReturnMapError(f"split {number}: no transistor gated by {', '.join(missed)} on node "
                                 f"{split['node']} in .subckt {split['subckt']}")
        for i, a, b in sorted(edits, reverse=True):
            lines[i] = lines[i][:a] + to + lines[i][b:]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# The loops file
# ------------------------------------------------------------------------------

def _name(value, what):
    if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.]*", value):
        raise ReturnMapError(f"{what}: {value!r} is not a plain name")
    return value


def read_loops(path, vdd):
    """The loops of LOOPS.toml as dicts, every key checked."""
    try:
        with open(path, "rb") as file:
            data = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReturnMapError(f"can't read {path}: {error}") from None
    unknown = set(data) - {"loop"}
    if unknown:
        raise ReturnMapError(f"{path}: unknown top-level keys {sorted(unknown)}")
    loops = data.get("loop")
    if not isinstance(loops, list) or not loops:
        raise ReturnMapError(f"{path}: no [[loop]] table")
    names, result = set(), []
    for number, loop in enumerate(loops, 1):
        where = f"{path}: loop {loop.get('name', number)}"
        unknown, missing = set(loop) - LOOP_KEYS, LOOP_REQUIRED - set(loop)
        if unknown:
            raise ReturnMapError(f"{where}: unknown keys {sorted(unknown)}")
        if missing:
            raise ReturnMapError(f"{where}: missing keys {sorted(missing)}")
        name = _name(loop["name"], f"{where}: name")
        if "." in name:
            raise ReturnMapError(f"{where}: a loop name has no dots (it names the loop's files)")
        if name in names:
            raise ReturnMapError(f"{where}: the name is used twice")
        names.add(name)
        source = _name(loop["source"], f"{where}: source")
        points = loop["points"]
        if isinstance(points, bool) or not isinstance(points, int) or points < 3:
            raise ReturnMapError(f"{where}: points must be an integer of at least 3")
        if not isinstance(loop["ret"], str) or not loop["ret"].strip() or "\n" in loop["ret"]:
            raise ReturnMapError(f"{where}: ret must be one ngspice expression")
        if not isinstance(loop["deck"], str):
            raise ReturnMapError(f"{where}: deck must be a path")
        start = parse_range(loop["start"], vdd, f"{where}: start")
        stop = parse_range(loop["stop"], vdd, f"{where}: stop")
        if start == stop:
            raise ReturnMapError(f"{where}: start and stop are equal")
        params = loop.get("params", {})
        if not isinstance(params, dict):
            raise ReturnMapError(f"{where}: params must be a table")
        for key, value in params.items():
            _name(key, f"{where}: params")
            if isinstance(value, bool) or not isinstance(value, (int, float, str)):
                raise ReturnMapError(f"{where}: params.{key} must be a number or an expression")
        splits = loop.get("split", [])
        if not isinstance(splits, list):
            raise ReturnMapError(f"{where}: split must be an array of tables ([[loop.split]])")
        for split in splits:
            unknown, missing = set(split) - SPLIT_KEYS - SPLIT_CHOICE, SPLIT_KEYS - set(split)
            if unknown or missing or len(SPLIT_CHOICE & set(split)) != 1:
                raise ReturnMapError(f"{where}: a split needs exactly {sorted(SPLIT_KEYS)} "
                                     f"and one of {sorted(SPLIT_CHOICE)}")
            for key in ("subckt", "node", "to"):
                _name(split[key], f"{where}: split {key}")
            choice = (SPLIT_CHOICE & set(split)).pop()
            if (not isinstance(split[choice], list) or not split[choice]
                    or len({str(i).lower() for i in split[choice]}) != len(split[choice])):
                raise ReturnMapError(f"{where}: split {choice} must be a list of distinct names")
            for item in split[choice]:
                _name(item, f"{where}: split {choice}")
        result.append({"name": name, "deck": loop["deck"], "source": source, "ret": loop["ret"].strip(),
                       "start": start, "stop": stop, "points": points, "params": params, "split": splits})
    return result


# ------------------------------------------------------------------------------
# ngspice runs and their files
# ------------------------------------------------------------------------------

def grid(start, stop, points):
    return start + (stop - start) * np.arange(points) / (points - 1)


def read_wrdata(path, points, expected_x=None, what="sweep"):
    """Two columns (x, f) of a wrdata file, checked: count, numbers, finite, x on its grid."""
    path = Path(path)
    rows = read_columns(path, ReturnMapError, what)
    data = np.array(rows, dtype=float).reshape(-1, 2)
    if len(data) != points:
        raise ReturnMapError(f"{what}: {path.name} has {len(data)} points, not {points} (a short or garbled sweep)")
    if not np.all(np.isfinite(data)):
        raise ReturnMapError(f"{what}: {path.name} holds non-finite values")
    if expected_x is not None:
        step = abs(expected_x[-1] - expected_x[0]) / (points - 1)
        off = np.abs(data[:, 0] - expected_x)
        if np.max(off) > GRID_TOL * step:
            k = int(np.argmax(off))
            raise ReturnMapError(f"{what}: {path.name} point {k} has x = {data[k, 0]:.9g}, "
                                 f"not {expected_x[k]:.9g} (a garbled or misordered sweep)")
    return data


def check_log(text, what, returncode=0):
    """Raise if ngspice failed: a non-zero exit, a log line that says the run was not clean, or no end mark."""
    problems = []
    for line in text.splitlines():
        for pattern, kind in LOG_FAILURES:
            if pattern.search(line):
                problems.append(f"{kind}: {line.strip()}")
                break
    if returncode != 0:
        problems.insert(0, f"exit status {returncode}")
    if problems:
        shown = "; ".join(problems[:5]) + (f"; and {len(problems) - 5} more" if len(problems) > 5 else "")
        raise ReturnMapError(f"{what}: ngspice did not run cleanly ({shown})")
    if DONE_MARK not in text:
        raise ReturnMapError(f"{what}: ngspice stopped before the end of its control block")


def run_ngspice(deck, log, what):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise ReturnMapError("ngspice is not on the PATH")
    with open(log, "w") as out:
        done = subprocess.run([ngspice, "-b", deck.name], cwd=deck.parent, stdout=out,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = Path(log).read_text(errors="replace")
    check_log(text, f"{what} (log {log})", done.returncode)
    return text


def _num(value):
    return f"{value:.{DIGITS}g}"


def write_deck(path, loop, header, netlist, deck, sweeps):
    """A deck: header, netlist, the loop's circuit, its params, one DC sweep per (start, stop, points, file)."""
    lines = [f"* return map of loop {loop['name']}", f'.include "{header}"', f'.include "{netlist}"',
             f'.include "{deck}"']
    lines += [f".param {key}={value}" for key, value in loop["params"].items()]
    lines += [".control", f"set numdgt={DIGITS}"]
    for start, stop, points, name in sweeps:
        lines += [f"dc {loop['source']} {_num(start)} {_num(stop)} {_num((stop - start) / (points - 1))}",
                  f"let returnmap_f = {loop['ret']}", f"wrdata {name} returnmap_f"]
    lines += [f"echo {DONE_MARK}", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# The analysis
# ------------------------------------------------------------------------------

# A state at the very end of the range shows only as the rounding of g there: sweep a little beyond
# the rails (e.g. -vdd/4 to 5*vdd/4) so that every state is inside.
def count_crossings(g):
    """Sign changes of g; a run of exact zeros counts once."""
    signs = np.sign(np.asarray(g, dtype=float))
    count, previous, i = 0, 0.0, 0
    while i < len(signs):
        if signs[i] == 0:
            count += 1
            while i < len(signs) and signs[i] == 0:
                i += 1
            previous = 0.0
            continue
        if previous != 0 and signs[i] != previous:
            count += 1
        previous = signs[i]
        i += 1
    return count


def tolerances(f_up, f_down):
    swing = float(max(np.max(f_up), np.max(f_down)) - min(np.min(f_up), np.min(f_down)))
    return max(HYST_ABS, HYST_REL * swing), max(JUMP_ABS, JUMP_REL * swing)


def hysteresis(x, f_up, f_down, tol):
    """None, or a description of where the up and down sweeps (both in up order) differ most."""
    diff = np.abs(f_up - f_down)
    k = int(np.argmax(diff))
    if diff[k] <= tol:
        return None
    over = x[diff > tol]
    return (f"hysteresis: up and down sweeps differ by {diff[k] * 1e3:.1f} mV at x = {x[k]:.4g} V "
            f"(up f = {f_up[k]:.4g} V, down f = {f_down[k]:.4g} V; over {tol * 1e3:.1f} mV "
            f"for x in {over.min():.4g}..{over.max():.4g} V)")


class Loop:
    """One loop: its files in the workdir, its runs and its verdict."""

    def __init__(self, spec, workdir, header, netlist_path, netlist_text):
        self.spec, self.workdir, self.header = spec, workdir, header
        self.name = spec["name"]
        self.findings = []
        deck = Path(spec["deck"])
        if not deck.is_file():
            raise ReturnMapError(f"loop {self.name}: deck {spec['deck']} not found "
                                 f"(paths are relative to {Path.cwd()})")
        for line in deck.read_text(errors="replace").splitlines():
            words = line.split()
            if words and words[0].lower() in ANALYSIS_CARDS:
                raise ReturnMapError(f"loop {self.name}: deck {spec['deck']} holds {words[0]}: "
                                     "a loop deck has circuit lines only")
        self.deck = deck.resolve()
        for old in workdir.glob(f"returnmap_{self.name}.*"):   # this loop's files of an earlier run
            old.unlink()
        if spec["split"]:
            try:
                text = split_netlist(netlist_text, spec["split"], netlist_path.parent)
            except ReturnMapError as error:
                raise ReturnMapError(f"loop {self.name}: {error}") from None
            self.netlist = workdir / f"returnmap_{self.name}.cells.spice"
            self.netlist.write_text(text)
        else:
            self.netlist = netlist_path

    def run(self, sweeps, tag):
        """Run one deck of sweeps [(start, stop, points)]; return their checked (n, 2) arrays."""
        files = [f"returnmap_{self.name}.{tag}.{i}.txt" for i in range(len(sweeps))]
        for name in files:
            (self.workdir / name).unlink(missing_ok=True)
        deck = self.workdir / f"returnmap_{self.name}.{tag}.sp"
        write_deck(deck, self.spec, self.header, self.netlist, self.deck,
                   [(a, b, n, name) for (a, b, n), name in zip(sweeps, files)])
        what = f"loop {self.name}"
        run_ngspice(deck, self.workdir / f"returnmap_{self.name}.{tag}.log", what)
        return [read_wrdata(self.workdir / name, n, grid(a, b, n), f"{what} ({tag} sweep {i})")
                for i, ((a, b, n), name) in enumerate(zip(sweeps, files))]

    def jumps(self, x, f, hyst_tol, jump_tol):
        """Problems found by re-sweeping each steep interval of the up sweep (see the jump criterion)."""
        pending = [(x[i], x[i + 1], f[i], f[i + 1]) for i in range(len(x) - 1)
                   if abs(f[i + 1] - f[i]) >= jump_tol]
        problems = []
        for level in range(1, FINE_LEVELS + 1):
            if not pending:
                return problems
            if len(pending) > FINE_MAX_INTERVALS:
                raise ReturnMapError(f"loop {self.name}: jump check: {len(pending)} steep intervals at "
                                     f"level {level}, more than {FINE_MAX_INTERVALS}; use more points")
            results = self.run([(a, b, FINE_POINTS) for a, b, _, _ in pending], f"fine{level}")
            found = []
            for (a, b, fa, fb), data in zip(pending, results):
                xf, ff = data[:, 0], data[:, 1]
                if abs(ff[0] - fa) > hyst_tol or abs(ff[-1] - fb) > hyst_tol:
                    problems.append(f"another state: re-sweeping x = {a:.6g}..{b:.6g} V from a fresh "
                                    f"operating point gives f = {ff[0]:.4g}..{ff[-1]:.4g} V where the sweep "
                                    f"gave {fa:.4g}..{fb:.4g} V")
                    continue
                keep = max(jump_tol, JUMP_KEEP * abs(fb - fa))
                found += [(xf[j], xf[j + 1], ff[j], ff[j + 1]) for j in range(len(xf) - 1)
                          if abs(ff[j + 1] - ff[j]) >= keep]
            pending = found
        for a, b, fa, fb in pending:
            problems.append(f"jump: f steps by {(fb - fa) * 1e3:.1f} mV between x = {a:.9g} and {b:.9g} V, "
                            f"still a step after {FINE_LEVELS} levels of re-sweeping")
        return problems

    def measure(self):
        """The loop's DC states: the crossings of the up sweep, or at least 2 where the sweeps show
        another state (self.findings then lists it); raise where the loop can't be measured."""
        s = self.spec
        n = s["points"]
        up, down = self.run([(s["start"], s["stop"], n), (s["stop"], s["start"], n)], "sweep")
        x = up[:, 0]
        f_up, f_down = up[:, 1], down[::-1, 1]
        hyst_tol, jump_tol = tolerances(f_up, f_down)
        problems = []
        found = hysteresis(grid(s["start"], s["stop"], n), f_up, f_down, hyst_tol)
        if found:
            problems.append(found)
        problems += self.jumps(x, f_up, hyst_tol, jump_tol)
        n_up, n_down = count_crossings(f_up - x), count_crossings(f_down - down[::-1, 0])
        if n_up != n_down:
            problems.append(f"crossings differ: {n_up} up, {n_down} down")
        self.findings = problems
        if problems:
            return max(n_up, n_down, 2)
        return n_up

    def describe(self):
        s = self.spec
        splits = {}
        for split in s["split"]:
            splits.setdefault(split["subckt"], []).append(split["node"])
        split = "split " + " ".join(f"{k}:{','.join(v)}" for k, v in splits.items()) if splits else "no split"
        return (f"loop {self.name}; {split}; x {s['start']:.6g}..{s['stop']:.6g} V, "
                f"{s['points']} points up and down")


def header_vdd(text):
    """The header's numeric `.param vdd=...`, if it has one."""
    found = None
    for match in re.finditer(r"(?im)^\s*\.param\b.*?\bvdd\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\b", text):
        found = float(match[1])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("loops", help="LOOPS.toml")
    parser.add_argument("--netlist", required=True, help="the cells' netlist ($SIGNOFF_NETLIST)")
    parser.add_argument("--header", required=True, help="model and option lines ($SIGNOFF_HEADER)")
    parser.add_argument("--workdir", required=True, help="folder for decks, logs and sweeps")
    parser.add_argument("--vdd", type=float, help="supply for the sweep ranges (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)

    def fail(message):
        print(f"returnmap: {message}", file=sys.stderr)
        return 1

    try:
        vdd = args.vdd
        if vdd is None and os.environ.get("SIGNOFF_VDD"):
            try:
                vdd = float(os.environ["SIGNOFF_VDD"])
            except ValueError:
                return fail(f"SIGNOFF_VDD={os.environ['SIGNOFF_VDD']!r} is not a number")
        if vdd is not None and not (math.isfinite(vdd) and vdd > 0):
            return fail(f"vdd {vdd} is not a positive number")
        header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
        try:
            header_text = header.read_text(errors="replace")
            netlist_text = netlist.read_text(errors="replace")
        except OSError as error:
            return fail(f"can't read {error.filename}: {error.strerror}")
        told = header_vdd(header_text)
        if told is not None and vdd is not None and abs(told - vdd) > 1e-9 * max(1.0, abs(vdd)):
            return fail(f"the header sets vdd = {told} but the sweeps use vdd {vdd}")
        loops = read_loops(args.loops, vdd)
        workdir = Path(args.workdir).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
    except ReturnMapError as error:
        return fail(str(error))

    status = 0
    for spec in loops:
        try:
            loop = Loop(spec, workdir, header, netlist, netlist_text)
            crossings = loop.measure()
        except ReturnMapError as error:
            status = fail(str(error))
            print(f"loop {spec['name']} failed: no crossings figure (see stderr)", flush=True)
            continue
        if loop.findings:
            found = "; ".join(loop.findings)
            print(f"returnmap: loop {loop.name}: another DC state: {found}", file=sys.stderr, flush=True)
            print(f"crossings = {crossings}  ({loop.describe()}; another DC state: {found})", flush=True)
        else:
            print(f"crossings = {crossings}  ({loop.describe()})", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
