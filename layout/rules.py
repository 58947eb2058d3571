# ------------------------------------------------------------------------------
# rules.py  the project's check of LU.b and wide-line spacing
# ------------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype), from the kit's KLayout layer properties
# ------------------------------------------------------------------------------

ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
IND         = (27, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# ------------------------------------------------------------------------------
# Rules (SG13G2 Layout Rules, sections 5.16, 5.17, 5.25 and 7.2)
# ------------------------------------------------------------------------------

TIE_REACH_UM = 20.0
DISK_SIDES   = 128    # inscribed polygon: the reach falls short by at most 6 nm at 20 µm
BISECT_UM    = 0.002
SEARCH_UM    = 1.0    # beyond the rule's space: how far a clean layout's margin is measured

# name      layer        space   wider than  run above
WIDE_RULES = [
    ("M1.e",   "Metal1",     0.22,   0.30,       1.0),
    ("M1.f",   "Metal1",     0.60,  10.0,       10.0),
    ("M2.e",   "Metal2",     0.24,   0.39,       1.0),
    ("M2.f",   "Metal2",     0.60,  10.0,       10.0),
    ("M3.e",   "Metal3",     0.24,   0.39,       1.0),
    ("M3.f",   "Metal3",     0.60,  10.0,       10.0),
    ("M4.e",   "Metal4",     0.24,   0.39,       1.0),
    ("M4.f",   "Metal4",     0.60,  10.0,       10.0),
    ("M5.e",   "Metal5",     0.24,   0.39,       1.0),
    ("M5.f",   "Metal5",     0.60,  10.0,       10.0),
    ("TM2.bR", "TopMetal2",  5.00,   5.0,       50.0),
]


class RulesError(Exception):
    """A layout that can't be checked."""


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def load(path, top_name):
    """(layout, top cell) of a GDS file, checked."""
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such file")
    # GDSII opens with a HEADER record; KLayout would also read other formats
    if path.read_bytes()[:4] != b"\x00\x06\x00\x02":
        raise RulesError(f"{path}: not a GDS file (no GDSII header)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: not a readable GDS file ({error})") from None
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise RulesError(f"{path}: no cell named {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise RulesError(f"{path}: {len(tops)} top cells ({names}); name one with --top")
    return layout, tops[0]


def flat(layout, cell, layer):
    """Merged region of one layer over the whole hierarchy below the cell."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def center(box, dbu):
    """(x, y) in µm of a box's center."""
    return (box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu


# ------------------------------------------------------------------------------
# LU.b: N+ diffusion outside NWell within 20 µm of a substrate tie
# ------------------------------------------------------------------------------

def disk(radius):
    """Polygon inscribed in a circle of the radius (dbu)."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                                round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
                       for k in range(DISK_SIDES)])


def reach(ties, radius):
    """Everything within the radius (dbu) of a tie, with round corners."""
    return ties.minkowski_sum(disk(radius)).merged()


def farthest(part, ties, low, high, step):
    """(distance, place) of the part's point farthest from the ties, by bisection (dbu).

    The part is known to reach beyond low and not beyond high; the place is the center of what
    is left of the part beyond the last short radius.
    """
    rest = part - reach(ties, low) if low > 0 else part
    while high - low > step:
        middle = (low + high) / 2
        beyond = part - reach(ties, middle)
        if beyond.is_empty():
            high = middle
        else:
            low, rest = middle, beyond
    return high, next(rest.each()).bbox()


def check_tie_reach(layout, cell):
    """(violations, margin or None, note) of LU.b."""
    dbu = layout.dbu
    activ = flat(layout, cell, ACTIV)
    if activ.is_empty():
        raise RulesError(f"no Activ {ACTIV[0]}/{ACTIV[1]} in cell {cell.name}: LU.b has nothing to check")
    # p-well as the kit's deck derives it: the extent outside NWell and PWell:block
    # (the deck's 1 nm DigiSub gap is left out)
    pwell = db.Region(cell.bbox()) - flat(layout, cell, NWELL) - flat(layout, cell, PWELL_BLOCK)
    psd = flat(layout, cell, PSD)
    # N+: Activ outside pSD and nSD:block, in the p-well (the deck's nact_fet)
    nplus = (activ - psd - flat(layout, cell, NSD_BLOCK)) & pwell
    # tie: Activ under pSD in the p-well (the deck's ptap), and with a contact on it
    ties = (activ & psd & pwell).interacting(flat(layout, cell, CONT))
    if nplus.is_empty():
        return [], None, "no N+ diffusion outside NWell"
    if ties.is_empty():
        found = [("LU.b", *center(part.bbox(), dbu), "distance to tie = inf (no substrate tie in the cell)")
                 for part in nplus.each()]
        return found, -math.inf, ""

    limit   = TIE_REACH_UM / dbu
    step    = BISECT_UM / dbu
    box     = (nplus + ties).bbox()
    longest = math.hypot(box.width(), box.height()) / math.cos(math.pi / DISK_SIDES) + 2

    # every part beyond reach, as the rule's text says; the kit's deck flags only N+
    # polygons of which no part is in reach
    found, worst = [], 0.0
    for part in (nplus - reach(ties, limit)).each():
        distance, place = farthest(db.Region(part), ties, limit, longest, step)
        found.append(("LU.b", *center(place, dbu),
                      f"distance to tie = {distance * dbu:.3f} um (over {TIE_REACH_UM:.3f} um)"))
        worst = max(worst, distance)

    # clean
    if not found:
        worst, _ = farthest(nplus, ties, 0, limit, step)
    return found, TIE_REACH_UM - worst * dbu, ""


# ------------------------------------------------------------------------------
# Wide-line spacing: M1.e, M1.f, Mn.e, Mn.f, TM2.bR
# ------------------------------------------------------------------------------

def check_wide(layout, metal, ind, rule):
    """(violations, margin or None, note) of one wide-line rule."""
    name, layer, space, width, run = rule
    dbu = layout.dbu
    if metal.is_empty():
        return [], None, f"no {layer}"
    half = round(width / 2 / dbu)
    # TM2.bR is not checked inside IND, as in the kit's deck
    source = metal - ind if name == "TM2.bR" else metal
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return [], None, f"no {layer} line wider than {width:.2f} um"
    # shielding off: the wide parts are a subset of the metal and would hide each other,
    # so that the space between two wide lines went unmeasured
    pairs = metal.separation_check(wide, round((space + SEARCH_UM) / dbu), False,
                                   db.Metrics.Projection, None, round(run / dbu) + 1, None, False)

    # spaces; one between two wide lines comes twice, once from each side
    spaces = {}
    for pair in pairs.each():
        box = pair.bbox()
        spaces[(box.left, box.bottom, box.right, box.top)] = pair.distance() * dbu
    if not spaces:
        return [], None, f"> {SEARCH_UM:.3f} (no space under {space + SEARCH_UM:.3f} um beside a wide line)"

    # violations
    found = [(name, *center(db.Box(*key), dbu), f"space = {value:.3f} um (under {space:.3f} um)")
             for key, value in sorted(spaces.items()) if value < space - 1e-9]
    return found, min(spaces.values()) - space, ""


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def run_checks(layout, cell):
    """[(rule, violations, margin or None, note)] of every rule."""
    results = [("LU.b", *check_tie_reach(layout, cell))]
    metals = {layer: flat(layout, cell, METALS[layer]) for layer in METALS}
    if all(region.is_empty() for region in metals.values()):
        raise RulesError(f"no Metal1 to TopMetal2 in cell {cell.name}: the spacing rules have nothing to check")
    ind = flat(layout, cell, IND)
    for rule in WIDE_RULES:
        results.append((rule[0], *check_wide(layout, metals[rule[1]], ind, rule)))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of a GDS file's top cell")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the file's only top cell)")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.top)
        results = run_checks(layout, cell)
    # klayout's own errors too: a check that stops can't pass
    except (RulesError, RuntimeError) as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    # violations, then margins
    print(f"checked {args.gds}, cell {cell.name} flattened: LU.b and the wide-line spacing of Metal1 to TopMetal2")
    count = 0
    for _, found, _, _ in results:
        for name, x, y, text in found:
            print(f"{name:7s} violation  x = {x:.3f} um  y = {y:.3f} um  {text}")
        count += len(found)
    for name, _, margin, note in results:
        if margin is not None:
            print(f"{name} worst_margin_um = {margin:.3f}")
        elif note.startswith(">"):
            print(f"{name} worst_margin_um {note}")
        else:
            print(f"{name} worst_margin_um = none ({note}: not applicable)")
    print(f"violations = {count}")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
