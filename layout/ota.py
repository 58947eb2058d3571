# ------------------------------------------------------------------------------
# ota.py  furrow-slew amplifier core, drawn from the kit's PCells
# ------------------------------------------------------------------------------
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from netlist import pairs, read_netlist  # noqa: E402

# ------------------------------------------------------------------------------
# Rules (um)
# ------------------------------------------------------------------------------
GRID        = 0.005
M_WIDTH     = 0.25                   # Metal2..4 wires, over Mn.a 0.20
M_PITCH     = 0.50                   # lanes: Mn.b 0.21 with room
T_PITCH     = 0.60                   # signal tracks: less coupling along a channel
C_PITCH     = 1.50                   # clock tracks: far from their neighbours
POWER       = ("vdd", "vddb", "vss")
CLOCKS      = ("eq", "eqb", "amp_en", "ampb")    # beside the supplies, away from signals
P_WIDTH     = 0.60                   # supply tracks: wide by Mn.e, 0.24 beside them
P_PITCH     = 0.90
SPINE_PITCH = 1.00                   # spines run far side by side: coupling
SHARE_GAP   = 0.35                   # a pair's halves on one level: lanes this far from the centre,
TRACK_END   = 0.15                   # tracks ended this far
PAIR_CLEAR  = 2.50                   # a pair's spine from a single net's
SHIELD      = ["vss"]                # a level of its own in a channel, between blocks of pairs
SPACE       = [None]                 # an empty level, between a gate and its own drain
VIA         = 0.19                   # V1.a, Vn.a
CONT        = 0.16                   # Cnt.a
SLOT_MIN    = 1.50                   # room for three verticals in one device
GAP         = 0.70                   # between device slots: a spine fits
TIE_H       = 0.60                   # tie diffusion height
CAP_GAP     = 3.00
RES_PITCH   = 2.40
RES_SEG     = 15.0                   # rhigh segment length; longer ones are split in series
SPACING     = {"sg13_lv_nmos": GAP, "sg13_lv_pmos": GAP, "cap_cmim": CAP_GAP, "rhigh": RES_PITCH - 0.5}

# ------------------------------------------------------------------------------
# Placement, row by row from the bottom; every row is mirrored about the centre line
# ------------------------------------------------------------------------------
# NAME/k is one k-th of a device, dum:NAME/k a tied-off dummy of that unit, and - an empty slot as
# wide as the one opposite. Brackets hold a matched group, which no spine crosses. A device with a
# paired net has its partner at the mirrored place (the same place counted from the right).
ROWS = [
    ("passive", 0, None, "XCcp XCcn"),
    ("nmos", 10.0, "vss",
     "XMC1p XMONp XMX45 XMK45 [dum:XMSp/8 XMSp XMSn dum:XMSn/8] XMK44 XMX44 XMONn XMC1n"),
    ("pmos", 10.0, "vdd",
     "XMcs XMPdp XMJ3p XMOPp XMDp XMPCp XMcsq XMEp/2 [dum:XMTPp/6 XMTPp XMTPn dum:XMTPn/6] "
     "XMEp/2 XMcsr XMPCn XMDn XMOPn XMJ3n XMPdn -"),
    ("nmos", 2.0, "vss",
     "XCm1p XCsp XMPo1p XMcsp XMK1a XMIp XMEn/2 [dum:XMS1a/2 XMS1a XMR1a XMR1b XMS1b dum:XMS1b/2] "
     "XMEn/2 XMIn XMK1b XMcsn XMPo1n XCsn XCm1n"),
    ("nmos", 4.0, "vss",
     "XMG4 XMG2 XMGd [dum:XMDT/4 XMDT/2 XM30 XM29 XM31 XMDT/2 dum:XMDT/4] - - -"),
    ("pmos", 5.0, "vddb",
     "XMY1 XMW1 XMramp XCb XMG3 XMG1 XM44 XM45 XM32 XM33 XMpu XMrs XMW2 XMY2"),
    ("pmos", 10.0, "vdd",
     "XMinvp XMbpp XMbpu XMbnp XMbsp XMJ2p XMD2 "
     "[dum:XMT/2 XMT/2 XM1 XM2 XMT/2 dum:XMT/2] "
     "XMD1 XMJ2n XMD1x XMD3 XMM3 XMPc3 -"),
    ("nmos", 2.0, "vss",
     "XMinvn XMbpn XMbsn XMKp [dum:XMS3 XMS3 XMS2 XMK2 XMK3 XMR2 XMR3 dum:XMR3] XMKn XMbnn XMbnd XMbsd"),
    ("passive", 0, None, "XRJp XRD3 XRcp XC3 XRcn XRM3 XRJn"),
]
PROBES = ["o1p", "o1n", "vsw", "xp", "xn", "det", "o1cs", "det2", "tail", "ns", "ny1", "ny2", "vbpl"]

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("ota")
target = [top]
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}
L = {name: ly.layer(*number) for name, number in LAYERS.items()}


def snap(v):
    return round(v / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    target[0].shapes(L[layer]).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def via(layer, x, y, size=VIA):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = ly.create_cell(name, "SG13_dev", params)
    if pcells[key] is None:
        raise RuntimeError(f"the kit's PCell library gave no {name} for {params}")
    return pcells[key]


def boxes(cell, layer):
    found = {(box.left, box.bottom, box.right, box.top)
             for box in (shape.dbox for shape in cell.shapes(ly.layer(*LAYERS[layer])).each())}
    return [pya.DBox(*box) for box in sorted(found)]     # the pmos PCell draws some shapes twice


def mos(model, w, l, fingers, x, y, nets):
    """One transistor at (x, y): gate strap on top, drain bar across the middle, source bar below."""
    finger = snap(w / fingers)
    cell = pcell("nmos" if "nmos" in model else "pmos", w=f"{finger * fingers:.3f}u",
                 l=f"{l:.3f}u", ng=fingers)
    activ = cell.dbbox_per_layer(ly.layer(*LAYERS["Activ"]))
    width = activ.width()
    slot = max(width, SLOT_MIN)
    dx = x + (slot - width) / 2 - activ.left
    target[0].insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(dx, y))))
    strips = [box.moved(pya.DVector(dx, y)) for box in boxes(cell, "Metal1")]
    polys = [box.moved(pya.DVector(dx, y)) for box in boxes(cell, "GatPoly")]
    mid = y + (activ.bottom + activ.top) / 2
    base = min(box.bottom for box in strips) - 0.60
    crown = max(box.top for box in polys)
    drain, gate, source = nets
    # gate strap, contacts and Metal1
    left, right = polys[0].left, polys[-1].right
    if right - left < 0.46:
        left, right = (left + right) / 2 - 0.23, (left + right) / 2 + 0.23
    rect("GatPoly", left, crown - 0.04, right, crown + 0.49)
    count = max(1, int((right - left - 0.14 + 0.18) / 0.36))
    start = (left + right) / 2 - (count - 1) * 0.18
    for i in range(count):
        rect("Cont", start + i * 0.36 - 0.08, crown + 0.22, start + i * 0.36 + 0.08, crown + 0.38)
    rect("Metal1", min(left, start - 0.13), crown + 0.17, max(right, start + (count - 1) * 0.36 + 0.13),
         crown + 0.43)
    via("Via1", (left + right) / 2, crown + 0.30)
    # source strips down to the source bar, drain strips to the drain bar
    for index, strip in enumerate(strips):
        centre = strip.center().x
        level = base if index % 2 == 0 else mid
        if index % 2 == 0:
            rect("Metal1", strip.left, base - 0.145, strip.right, strip.bottom + 0.01)
        rect("Metal1", centre - 0.155, level - 0.155, centre + 0.155, level + 0.155)
        via("Via1", centre, level)
    bars = {"s": base, "d": mid, "g": crown + 0.30}
    for level in bars.values():
        rect("Metal2", x, level - 0.15, x + slot, level + 0.15)
    # Lanes left to right are drain, source, gate: the source lane shields the gate from the drain.
    # A switch between the two nets of a pair has its gate lane in the middle instead.
    terminals = [(source, base), (drain, mid), (gate, crown + 0.30)]
    order = (2, 0, 1) if partner.get(drain) == source else (1, 0, 2)
    lanes = [x + slot * (2 * i + 1) / 6 for i in order]
    return slot, [(net, lane, level, "Metal2") for (net, level), lane in zip(terminals, lanes)], crown + 0.45


def cap(w, l, x, y, plus, minus):
    """A MIM at (x, y + 3.8): top plate down a full-width arm, bottom plate up a tab."""
    cell = pcell("cmim", w=f"{w:.3f}u", l=f"{l:.3f}u")
    target[0].insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y + 3.8))))
    # top plate: a TopMetal1 arm as wide as the plate (MIM.e), TopVia1 to a Metal5 island
    plate = cell.dbbox_per_layer(L["TopMetal1"])
    rect("TopMetal1", x + plate.left, y, x + plate.right, y + 3.8 + plate.bottom + 1.0)
    centre = x + plate.center().x
    rect("Metal5", centre - 0.52, y + 0.3, centre + 0.52, y + 1.6)
    via("TopVia1", centre, y + 0.95, 0.42)
    via("Via4", centre, y + 1.35)
    rect("Metal4", centre - 0.3, y + 1.05, centre + 0.3, y + 1.65)
    # bottom plate: a Metal5 tab above the plate, Via4 to a Metal4 pad
    edge = y + 3.8 + l + 0.6
    rect("Metal5", x + w - 1.6, edge - 0.1, x + w - 0.6, edge + 1.4)
    via("Via4", x + w - 1.1, edge + 0.9)
    rect("Metal4", x + w - 1.4, edge + 0.6, x + w - 0.8, edge + 1.2)
    terminals = [(plus, centre, y + 1.35, "Metal4"), (minus, x + w - 1.1, edge + 0.9, "Metal4")]
    return w, terminals, edge + 1.6


def res(w, l, x, y, a, b):
    """An rhigh in series segments of at most RES_SEG, joined end to end on Metal1."""
    count = max(1, int(-(-l // RES_SEG)))
    segment = snap(l / count)
    cell = pcell("rhigh", w=f"{w:.3f}u", l=f"{segment:.3f}u")
    low, high = (box.center().y for box in boxes(cell, "Cont"))
    ends = []
    for i in range(count):
        sx = x + i * RES_PITCH
        target[0].insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(sx, y + 1.2))))
        ends.append((sx + w / 2, y + 1.2 + low, y + 1.2 + high))
    for i in range(count - 1):
        level = ends[i][2] if i % 2 == 0 else ends[i][1]
        rect("Metal1", ends[i][0] - 0.23, level - 0.155, ends[i + 1][0] + 0.23, level + 0.155)
    first = (ends[0][0], ends[0][1])
    last = (ends[-1][0], ends[-1][2] if count % 2 else ends[-1][1])
    terminals = []
    for net, (ex, ey), side in ((a, first, -1), (b, last, 1)):
        rect("Metal1", ex - 0.23, ey - 0.155, ex + 0.23, ey + 0.155)
        via("Via1", ex, ey)
        rect("Metal2", min(ex - 0.2, ex + side * 0.7), ey - 0.15, max(ex + 0.2, ex + side * 0.7), ey + 0.15)
        terminals.append((net, ex + side * 0.55, ey, "Metal2"))
    return (count - 1) * RES_PITCH + w, terminals, y + 1.2 + high + 0.6


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------
def tie_strip(x0, x1, y, well):
    rect("Activ", x0, y, x1, y + TIE_H)
    if not well:
        rect("pSD", x0 - 0.15, y - 0.15, x1 + 0.15, y + TIE_H + 0.15)
    for i in range(int((x1 - x0 - 0.46) / 0.36) + 1):
        rect("Cont", x0 + 0.15 + i * 0.36, y + 0.22, x0 + 0.31 + i * 0.36, y + 0.38)
    rect("Metal1", x0 + 0.05, y + 0.17, x1 - 0.05, y + 0.43)


def parse(order):
    """Tokens of a row and the (first, last) index of each matched group."""
    tokens, groups, start = [], [], None
    for word in order.split():
        if word.startswith("["):
            start, word = len(tokens), word[1:]
        closed = word.endswith("]")
        tokens.append(word.rstrip("]"))
        if closed:
            groups.append((start, len(tokens) - 1))
    return tokens, groups


def unit(token):
    if token == "-":
        return None
    name, _, part = token.replace("dum:", "").partition("/")
    if name not in devices:
        raise RuntimeError(f"ROWS: {name} is not in the schematic")
    return dict(devices[name], name=name, dummy=token.startswith("dum:"), share=1.0 / int(part or 1))


def nets_of(part, supply):
    """The nets a part draws: drain, gate and source; top and bottom plate; or both ends."""
    if "mos" in part["model"]:
        drain, gate, source, bulk = part["pins"]
        if bulk != supply:
            raise RuntimeError(f"ROWS: {part['name']} has bulk {bulk} in a {supply} row")
        return [bulk] * 3 if part["dummy"] else [drain, gate, source]
    return part["pins"][:2]


def swapped(part, nets):
    # source and drain, or a resistor's ends, may trade places; a MIM's plates may not
    return nets[::-1] if part["model"] != "cap_cmim" else None


def mirrored(left, right, supply, where):
    """The nets that right draws as the mirror image of left."""
    ahead = None if left is None else nets_of(left, supply)
    behind = None if right is None else nets_of(right, supply)
    paired = any(net in partner for net in (ahead or []) + (behind or []))
    alike = left and right and all(left[key] == right[key] for key in ("model", "w", "l", "ng", "share", "dummy"))
    dummies = [part["dummy"] for part in (left, right) if part]
    if any(dummies) and not (alike and all(dummies)):
        raise RuntimeError(f"ROWS: {where}: a dummy with no alike dummy opposite")
    if left is None or right is None or not paired:
        if paired:
            raise RuntimeError(f"ROWS: {where}: a paired net with no partner opposite")
        return behind
    image = [partner.get(net, net) for net in ahead]
    for nets in (behind, swapped(right, behind)):
        if alike and nets == image:
            return nets
    raise RuntimeError(f"ROWS: {where}: {right['name']} does not mirror {left['name']}")


def draw_part(part, nets, name, height):
    target[0] = ly.create_cell(name)
    if "mos" in part["model"]:
        fingers = max(1, round(part["w"] * part["share"] / height))
        drawn = mos(part["model"], part["w"] * part["share"], part["l"], fingers, 0.0, 2.4, nets)
    elif part["model"] == "cap_cmim":
        drawn = cap(part["w"], part["l"], 0.0, 0.0, *nets)
    else:
        drawn = res(part["w"], part["l"], 0.0, 0.0, *nets)
    cell, target[0] = target[0], top
    return (cell,) + drawn


def draw_row(index, kind, height, supply, order):
    """A row mirrored about its own centre: token i and the i-th from the right share one width."""
    tokens, groups = parse(order)
    parts = [unit(token) for token in tokens]
    count = len(tokens)
    drawn = [None] * count
    for i in range(count):
        j = count - 1 - i
        where = f"row {index}, {tokens[i]} and {tokens[j]}"
        if i == j:
            if parts[i] and any(net in partner for net in nets_of(parts[i], supply)):
                raise RuntimeError(f"ROWS: row {index}: {tokens[i]} carries a paired net on the "
                                   "centre line; draw it as two halves, NAME/2 NAME/2")
            nets = parts[i] and nets_of(parts[i], supply)
        elif i < j:
            nets = parts[i] and nets_of(parts[i], supply)
        else:
            nets = mirrored(parts[j], parts[i], supply, where)
        if parts[i]:
            drawn[i] = draw_part(parts[i], nets, f"row{index}_{i}", height)
            if not parts[i]["dummy"]:
                used[parts[i]["name"]] += parts[i]["share"]

    def room(i):
        return drawn[i][1] if drawn[i] else 0.0

    def spacing(i):
        return SPACING[(parts[i] or parts[count - 1 - i])["model"]]

    cell = ly.create_cell(f"row{index}")
    target[0] = cell
    placed, lefts, x, crown = [], [], 0.0, 0.0
    for i in range(count):
        j = count - 1 - i
        width = max(room(i), room(j))
        lefts.append(x)
        if drawn[i]:
            part_cell, slot, terms, top_edge = drawn[i]
            x0 = x + (width - slot) / 2
            flip = i > j
            trans = pya.DTrans(pya.DTrans.M90, pya.DVector(x0 + slot, 0)) if flip else pya.DTrans(pya.DVector(x0, 0))
            cell.insert(pya.DCellInstArray(part_cell.cell_index(), trans))
            placed += [(net, x0 + slot - tx if flip else x0 + tx, ty, layer) for net, tx, ty, layer in terms]
            crown = max(crown, top_edge)
        if i + 1 < count:
            x += width + max(spacing(i), spacing(i + 1), spacing(j), spacing(j - 1))
        else:
            x += width
    width = x
    if kind in ("nmos", "pmos"):
        tie_strip(0.0, width, 0.2, kind == "pmos")
    if kind == "pmos":
        rect("NWell", -1.0, -0.5, width + 1.0, crown + 0.6)
    target[0] = top
    matched = [(lefts[a], lefts[b] + max(room(b), room(count - 1 - b))) for a, b in groups]
    return {"cell": cell, "kind": kind, "supply": supply, "width": width, "height": crown,
            "terminals": placed, "matched": matched}


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
devices, ports = read_netlist(netlist)            # netlist and out come from -rd (Makefile)
partner = {}
for first, second in pairs(devices):
    partner[first], partner[second] = second, first
used = {name: 0.0 for name in devices}
miller = {(d["pins"][1], d["pins"][0]) for d in devices.values()
          if "mos" in d["model"] and d["pins"][0] != d["pins"][1] and not set(d["pins"][:2]) & set(POWER + CLOCKS)}
rows = [draw_row(i, *row) for i, row in enumerate(ROWS)]
missing = {name: share for name, share in used.items() if abs(share - 1.0) > 1e-6}
assert not missing, f"devices not placed exactly once: {missing}"
centre = snap(max(row["width"] for row in rows) / 2)
for row in rows:
    row["dx"] = snap(centre - row["width"] / 2)

# Each pair's side: the p net's spine goes to centre - d, its partner's to centre + d
side, spread = {}, {}
for row in rows:
    for net, x, *_ in row["terminals"]:
        spread.setdefault(net, []).append(x + row["dx"])
for first, second in pairs(devices):
    lean = sum(spread[first]) / len(spread[first]) - centre
    side[first] = -1 if lean <= 0 else 1
    side[second] = -side[first]


# ------------------------------------------------------------------------------
# Stack: row, channel, row. A terminal goes down to the channel below when its net is in the row
# below and not in the row above, else up.
# ------------------------------------------------------------------------------
def ordered(terminals):
    nets = []
    for net, *_ in terminals:
        if net not in nets:
            nets.append(net)
    return nets


def rank(net, up, down):
    # tracks reached from below, then from both sides, then from above: lanes seldom cross
    reached = 0 if net not in down else 2 if net not in up else 1
    return reached, 0 if net in CLOCKS else 1 if net in POWER else 2


def levels(nets, reach, sides, under):
    """Levels of a channel, bottom up, by the side each net is reached from (below, both, above).

    A pair whose halves keep to their own sides shares one level; the other pairs nest about a
    shield, so that each half sees its partner's neighbours mirrored. Shields of vss part the
    blocks of pairs from the single nets.
    """
    single, shared, split = [[], [], []], [[], [], []], [[], [], []]
    for net in nets:
        mate = partner.get(net)
        if mate not in nets:
            single[sides[net]].append([net])
        elif side[net] < 0:
            apart = all(side[name] * (x - centre) >= SHARE_GAP for name in (net, mate) for x in reach[name])
            (shared if apart else split)[sides[net]].append([net, mate] if apart else net)

    def block(classes):
        pairs_here = [level for c in classes for level in shared[c]]
        crossed = [net for c in classes for net in split[c]]
        found = [SHIELD] + apart_from_drains(pairs_here) if pairs_here else []
        if crossed:
            found += [SHIELD] + [[net] for net in crossed] + [SHIELD] + [[partner[net]] for net in reversed(crossed)]
        return found + [SHIELD] if found else []

    found = []
    for part in (single[0], block((0, 1)), single[1], block((2,)), single[2]):
        for level in apart_from_drains(part, under) if part and part[0] is not SHIELD else part:
            if not (level is SHIELD and found and found[-1] is SHIELD):
                found.append(level)
    return found


def apart_from_drains(section, under=frozenset()):
    """The section's levels reordered so that no gate lies beside its own drain (Miller coupling),
    with an empty level where no other order serves. A pair (a, b) in under puts a's level below
    b's."""
    def clash(first, second):
        return any((a, b) in miller or (b, a) in miller for a in first for b in second)

    found, left = [], list(section)
    while left:
        ready = [level for level in left
                 if not any((a, b) in under for other in left if other is not level for a in other for b in level)]
        ready = ready or left
        pick = next((level for level in ready if not found or not clash(found[-1], level)), None)
        if pick is None:
            found.append(SPACE)
            pick = ready[0]
        found.append(pick)
        left.remove(pick)
    return found


def stack(kept_up):
    """Row places, channel tracks and lanes; a (row, net) in kept_up goes up whatever its rows."""
    names = [set(ordered(row["terminals"])) for row in rows]
    for k, row in enumerate(rows):
        below, above = names[k - 1] if k else set(), names[k + 1] if k + 1 < len(rows) else set()
        row["down"] = {net for net in names[k] if net in below and net not in above and (k, net) not in kept_up}
    y, channels = 0.0, []
    shields.clear()
    sharing.clear()
    for k, row in enumerate(rows):
        halves = set()
        sharing.append(halves)
        row["dy"] = snap(y)
        up = [net for net in ordered(row["terminals"]) if net not in row["down"]]
        down = [net for net in ordered(rows[k + 1]["terminals"]) if net in rows[k + 1]["down"]] \
            if k + 1 < len(rows) else []
        reach = {}
        for net, x, *_ in row["terminals"]:
            if net in up:
                reach.setdefault(net, []).append(x + row["dx"])
        for net, x, *_ in rows[k + 1]["terminals"] if down else []:
            if net in down:
                reach.setdefault(net, []).append(x + rows[k + 1]["dx"])
        nets = sorted(dict.fromkeys(up + down), key=lambda net: rank(net, up, down))
        sides = {net: rank(net, up, down)[0] for net in nets}
        rising = [(net, x + row["dx"]) for net, x, *_ in row["terminals"] if net in up]
        falling = [(net, x + rows[k + 1]["dx"]) for net, x, *_ in rows[k + 1]["terminals"] if net in down] \
            if down else []
        under = {(a, b) for a, xa in rising for b, xb in falling if a != b and abs(xa - xb) < M_PITCH}
        level, tracks = y + row["height"] + 1.2, {}
        shields.append([])
        for names_here in levels(nets, reach, sides, under):
            kind = names_here[0]
            pitch = P_PITCH if kind in POWER else C_PITCH if kind in CLOCKS else T_PITCH
            if names_here is SHIELD:
                shields[-1].append(level + pitch / 2)
            if len(names_here) == 2:
                halves.update(names_here)
            for net in [] if names_here is SHIELD or names_here is SPACE else names_here:
                tracks[net] = level + pitch / 2
            level += pitch
        channels.append(tracks)
        y = level + 1.2
    lanes = []
    for k, row in enumerate(rows):
        for net, x, yt, layer in row["terminals"]:
            track = channels[k - 1][net] if net in row["down"] else channels[k][net]
            lanes.append((k, net, snap(x + row["dx"]), snap(yt + row["dy"]), track, layer))
    crossing = {(b[0], b[1]) for a in lanes for b in lanes
                if b[0] == a[0] + 1 and b[1] != a[1] and b[1] in rows[b[0]]["down"] and abs(a[2] - b[2]) < M_PITCH
                and min(a[3], a[4]) < max(b[3], b[4]) + 0.3 and min(b[3], b[4]) < max(a[3], a[4]) + 0.3}
    crossing |= {(k, partner[net]) for k, net in crossing if net in partner}
    return y, channels, [lane[1:] for lane in lanes], crossing


kept_up, shields, sharing = set(), [], []
while True:
    y, channels, lanes, crossing = stack(kept_up)
    if not crossing:
        break
    kept_up |= crossing
for row in rows:
    top.insert(pya.DCellInstArray(row["cell"].cell_index(), pya.DTrans(pya.DVector(row["dx"], row["dy"]))))


# ------------------------------------------------------------------------------
# Spines: supplies up both edges and clocks up the left one. Any other net climbs from channel to
# channel at the free column nearest its lanes there, and a pair's two climb at mirrored columns.
# ------------------------------------------------------------------------------
def width_of(net):
    return P_WIDTH if net in POWER else M_WIDTH


def drop(x, ty):
    """Metal1 to a spine: Via1, a Metal2 pad, Via2."""
    via("Via1", x, ty)
    rect("Metal2", x - 0.2, ty - 0.2, x + 0.2, ty + 0.2)
    via("Via2", x, ty)


reach = {}
for tracks in channels:
    for net, ty in tracks.items():
        reach.setdefault(net, []).append(ty)
ties = [(row["supply"], row["dy"] + 0.2 + TIE_H / 2, row) for row in rows if row["kind"] in ("nmos", "pmos")]
ring = -2.0 + TIE_H / 2
for net, ty, _ in ties:
    reach[net].append(ty)
reach["vss"] += [ring] + [ty for ys in shields for ty in ys]
taken = []
for net, x, bar, track, _ in lanes:
    taken.append((x, min(bar, track) - 0.15, max(bar, track) + 0.15, M_PITCH, None))
for row in rows:
    for x0, x1 in row["matched"]:
        x0, x1 = x0 + row["dx"], x1 + row["dx"]
        taken.append(((x0 + x1) / 2, row["dy"], row["dy"] + row["height"], (x1 - x0) / 2 + M_PITCH, None))


def free(x, y0, y1, paired=False):
    # A spine keeps a whole pitch of its own from any lane or spine beside it, and a pair's spine
    # keeps further from a single net's, which its partner would not see.
    return all(abs(x - tx) >= max(room, SPINE_PITCH, PAIR_CLEAR if kind not in (None, paired) else 0)
               or ty1 < y0 - 0.3 or ty0 > y1 + 0.3 for tx, ty0, ty1, room, kind in taken)


def nearest(aim, fits):
    steps = (snap(aim + (k + 1) // 2 * (0.01 if k % 2 else -0.01)) for k in range(100000))
    return next(x for x in steps if fits(x))


def aim(net, low, high):
    xs = [x for name, x, _, track, _ in lanes if name == net and track in (low, high)]
    return sum(xs) / len(xs)


spines, edges, edge = {}, {}, min(row["dx"] for row in rows) - 2.0
for net in POWER + CLOCKS:
    if len(reach.get(net, [])) > 1:
        y0, y1 = min(reach[net]), max(reach[net])
        pitch = P_PITCH if net in POWER else SPINE_PITCH
        x = snap(edge - pitch / 2)
        edges[net], edge = [x, snap(2 * centre - x)] if net in POWER else [x], edge - pitch
        spines[net] = [(x, y0, y1) for x in edges[net]]
        taken += [(x, y0, y1, pitch, None) for x in edges[net]]
spanning = [net for net in reach if len(reach[net]) > 1 and net not in spines]
for net in sorted(spanning, key=lambda net: net not in partner):
    if net in spines:
        continue
    ys = sorted(reach[net])
    mate = partner.get(net)
    if mate:
        mate_ys = sorted(reach[mate])
        spines[net], spines[mate] = [], []
    else:
        spines[net] = []
    for i in range(len(ys) - 1):
        low, high = ys[i], ys[i + 1]
        if mate:
            mate_low, mate_high = mate_ys[i], mate_ys[i + 1]
            goal = centre + side[net] * max(side[net] * (aim(net, low, high) - centre), SHARE_GAP)
            x = nearest(goal, lambda x: side[net] * (x - centre) >= SHARE_GAP and free(x, low, high, True)
                        and free(2 * centre - x, mate_low, mate_high, True))
            spines[net].append((x, low, high))
            spines[mate].append((snap(2 * centre - x), mate_low, mate_high))
            taken += [(x, low, high, SPINE_PITCH, True), (2 * centre - x, mate_low, mate_high, SPINE_PITCH, True)]
        else:
            x = nearest(aim(net, low, high), lambda x: free(x, low, high))
            spines[net].append((x, low, high))
            taken.append((x, low, high, SPINE_PITCH, False))
for net, segments in spines.items():
    for x, low, high in segments:
        rect("Metal3", x - width_of(net) / 2, low - 0.2, x + width_of(net) / 2, high + 0.2)

# ------------------------------------------------------------------------------
# Verticals up from each terminal, tracks along each channel
# ------------------------------------------------------------------------------
# A lane from below and one from above that meet their track less than a pitch apart are joined
# there by a short bridge and share one via: two vias would break V3.b.
start = {}
reached = [{net: [] for net in tracks} for tracks in channels]
for net, x, bar, track, layer in lanes:
    via("Via2" if layer == "Metal2" else "Via3", x, bar)
    rect("Metal3", x - M_WIDTH / 2, min(bar, track) - 0.15, x + M_WIDTH / 2, max(bar, track) + 0.15)
    here = reached[next(k for k, tracks in enumerate(channels) if tracks.get(net) == track)][net]
    close = [other for other in here if abs(other - x) < M_PITCH]
    if close:
        rect("Metal3", min(x, close[0]) - M_WIDTH / 2, track - 0.15, max(x, close[0]) + M_WIDTH / 2, track + 0.15)
    else:
        via("Via3", x, track)
    here.append(x)
for tracks, xs, halves in zip(channels, reached, sharing):
    for net, ty in tracks.items():
        half = width_of(net) / 2
        climbs = [x for x, low, high in spines.get(net, []) if low <= ty <= high]
        ends = xs[net] + climbs
        x0, x1 = min(ends) - 0.4, max(max(ends) + 0.4, min(ends) + 0.6)
        if net in halves:
            x0, x1 = (x0, min(x1, centre - TRACK_END)) if side[net] < 0 else (max(x0, centre + TRACK_END), x1)
        rect("Metal4", x0, ty - half, x1, ty + half)
        for x in climbs:
            via("Via3", x, ty)
        start.setdefault(net, ((x0 + x1) / 2, ty))
for ys in shields:
    for ty in ys:
        left, right = edges["vss"]
        rect("Metal4", left - 0.4, ty - M_WIDTH / 2, right + 0.4, ty + M_WIDTH / 2)
        via("Via3", left, ty)
        via("Via3", right, ty)
for net, ty, row in ties:
    left, right = edges[net]
    rect("Metal1", left - 0.2, ty - 0.13, row["dx"] + 0.1, ty + 0.13)
    rect("Metal1", row["dx"] + row["width"] - 0.1, ty - 0.13, right + 0.2, ty + 0.13)
    drop(left, ty)
    drop(right, ty)

# ------------------------------------------------------------------------------
# Guard ring of substrate ties, tied to vss
# ------------------------------------------------------------------------------
x0 = min(min(xs) for xs in edges.values()) - 2.0
x1 = max(max(xs) for xs in edges.values()) + 2.0
y0, y1 = -2.0, y + 1.0
for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + TIE_H), (x0, y1 - TIE_H, x1, y1),
                           (x0, y0, x0 + TIE_H, y1), (x1 - TIE_H, y0, x1, y1)):
    rect("Activ", bx0, by0, bx1, by1)
    rect("Metal1", bx0 + 0.05, by0 + 0.05, bx1 - 0.05, by1 - 0.05)
    rect("pSD", bx0 - 0.15, by0 - 0.15, bx1 + 0.15, by1 + 0.15)
for i in range(int((x1 - x0 - 1.2) / 0.72)):
    for cy in (y0 + 0.22, y1 - 0.38):
        rect("Cont", x0 + 0.6 + i * 0.72, cy, x0 + 0.76 + i * 0.72, cy + CONT)
for i in range(int((y1 - y0 - 1.2) / 0.72)):
    for cx in (x0 + 0.22, x1 - 0.38):
        rect("Cont", cx, y0 + 0.6 + i * 0.72, cx + CONT, y0 + 0.76 + i * 0.72)
for x in edges["vss"]:
    drop(x, ring)

# ------------------------------------------------------------------------------
# Labels: ports and probes on their first track
# ------------------------------------------------------------------------------
for net in ports + PROBES:
    tx, ty = start[net]
    rect("Metal4.pin", tx - 0.1, ty - 0.1, tx + 0.1, ty + 0.1)
    top.shapes(L["Metal4.text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(snap(tx), snap(ty)))))

box = top.dbbox()
print(f"ota: {len(devices)} devices, {box.width():.1f} x {box.height():.1f} um = {box.area():.0f} um2")
ly.write(out)
