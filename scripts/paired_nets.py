#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# paired_nets.py  wiring capacitance of the core's paired nets
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from netlist import NetlistError, pairs, read_netlist, shared_nodes  # noqa: E402

LIMIT_PERCENT = 5.0
SUFFIXES      = (("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3),
                 ("k", 1e3), ("g", 1e9), ("t", 1e12))
SKIPPED       = ("x", "r", "m", "d", "q", "l")


class TableError(Exception):
    """An extracted netlist that can't be read, or a paired net it lacks."""


def value(word):
    text = word.lower()
    for suffix, scale in SUFFIXES:
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * scale
    return float(text)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def wiring(path):
    """({net: total capacitance in F}, {(net, net): coupling in F}, nets) of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no extracted netlist")
    total, coupling, nets, element, inside = {}, {}, set(), None, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            nets.update(words[2:])
            inside = True
            element = None
            continue
        if head == ".ends":
            inside = False
            continue
        if head == ".end":
            continue
        if not inside:
            raise TableError(f"{path}:{number}: a line outside the subcircuit: {line.strip()!r}")
        if head.startswith("+"):
            if element == "c":
                raise TableError(f"{path}:{number}: a capacitor continued on another line")
            continue
        element = head[0]
        if element == "c":
            if len(words) < 4:
                raise TableError(f"{path}:{number}: a capacitor without two nets and a value")
            try:
                farad = value(words[3])
            except ValueError:
                raise TableError(f"{path}:{number}: capacitor value {words[3]!r} is not a number") from None
            for net in set(words[1:3]):
                total[net] = total.get(net, 0.0) + farad
            for a, b in (words[1:3], words[2:0:-1]):
                coupling[a, b] = coupling.get((a, b), 0.0) + farad
            nets.update(words[1:3])
        elif element in SKIPPED:
            nets.update(word for word in words[1:] if "=" not in word)
        else:
            raise TableError(f"{path}:{number}: unread line {line.strip()!r}")
    if not total:
        raise TableError(f"{path}: no capacitors")
    return total, coupling, nets


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def table(extracted, schematic):
    """Rows of (first net, second net, their fF, difference %) for every pair of the schematic,
    and rows of (node, first, second, their couplings to it in fF, the node's fF) for the inner
    nodes where the two halves of a pair meet."""
    devices, ports = read_netlist(schematic)
    total, coupling, nets = wiring(extracted)
    found = pairs(devices)
    rows = []
    for first, second in found:
        for net in (first, second):
            if net not in nets:
                raise TableError(f"{extracted}: paired net {net} is not in the extracted netlist")
            if net not in total:
                raise TableError(f"{extracted}: paired net {net} has no wiring capacitance")
        a, b = total[first] * 1e15, total[second] * 1e15
        rows.append((first, second, a, b, 200.0 * abs(a - b) / (a + b)))
    if not rows:
        raise TableError(f"{schematic}: no paired nets")
    meeting = []
    for node, first, second in shared_nodes(devices, ports, found):
        if node not in total:
            raise TableError(f"{extracted}: shared node {node} has no wiring capacitance")
        meeting.append((node, first, second, coupling.get((node, first), 0.0) * 1e15,
                        coupling.get((node, second), 0.0) * 1e15, total[node] * 1e15))
    return rows, meeting


def report(rows, meeting, limit):
    lines = [f"{'pair':<14} {'first fF':>10} {'second fF':>10} {'difference':>11}"]
    for first, second, a, b, difference in rows:
        mark = f"  over {limit:g} %" if difference > limit else ""
        lines.append(f"{first + ' / ' + second:<14} {a:>10.1f} {b:>10.1f} {difference:>9.1f} %{mark}")
    lines += ["", f"{'node':<8} {'pair':<14} {'first fF':>10} {'second fF':>10} {'node fF':>9}"]
    for node, first, second, a, b, whole in meeting:
        lines.append(f"{node:<8} {first + ' / ' + second:<14} {a:>10.2f} {b:>10.2f} {whole:>9.1f}")
    over = sum(row[4] > limit for row in rows)
    lines.append(f"paired nets: {len(rows)} pairs, {over} over {limit:g} %")
    return lines, over


def main():
    parser = argparse.ArgumentParser(description="Wiring capacitance of the paired nets, side by side.")
    parser.add_argument("extracted", help="extracted netlist of the core")
    parser.add_argument("--schematic", required=True, help="the core's schematic, where the pairs come from")
    parser.add_argument("--limit", type=float, default=LIMIT_PERCENT, help="largest difference, percent")
    args = parser.parse_args()
    try:
        rows, meeting = table(args.extracted, args.schematic)
    except (TableError, NetlistError, OSError) as error:
        print(f"paired_nets: {error}", file=sys.stderr)
        return 2
    lines, over = report(rows, meeting, args.limit)
    print("\n".join(lines))
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
