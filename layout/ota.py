# ------------------------------------------------------------------------------
# ota.py  furrow-slew amplifier core, drawn from the kit's PCells
# ------------------------------------------------------------------------------
import pya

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
# Placement, row by row from the bottom; the centre line runs through every row
# ------------------------------------------------------------------------------
# NAME/k is one k-th of a device; dum:NAME/k is a dummy of that unit, tied off.
ROWS = [
    ("passive", 0, None, "XCcp XCcn"),
    ("nmos", 10.0, "vss",
     "XMC1p XMONp XMX45 XMK45 XMSp XMSn XMK44 XMX44 XMONn XMC1n"),
    ("pmos", 10.0, "vdd",
     "XMPdp XMJ3p XMPCp XMOPp XMDp XMTPp XMcsq XMEp XMcs XMcsr XMTPn XMDn XMOPn XMPCn XMJ3n XMPdn"),
    ("nmos", 2.0, "vss",
     "XMIp XMPo1p XCm1p XMK1a XMK1b XMS1a XCsp XMcsp XMEn XMcsn XCsn XMS1b XMR1a XMR1b XCm1n XMPo1n XMIn"),
    ("nmos", 2.0, "vss",
     "XMG2 XMGd XMDT/2 dum:XM30/2 XM30/2 XM29/2 XM31/2 XM31/2 XM29/2 XM30/2 dum:XM30/2 XMDT/2 XMG4"),
    ("pmos", 5.0, "vddb",
     "XMramp XMrs XMpu XMY1 XMW1 XM44 XM32 XM33 XCb XMG1 XMG3 XM45 XMW2 XMY2"),
    ("pmos", 10.0, "vdd",
     "XMinvp XMbpp XMbpu XMbnp XMbsp XMD1x XMD1 XMJ2p XMD2 "
     "dum:XM1/4 XM1/4 XM2/4 XM2/4 XM1/4 XMT/2 XMT/2 XM1/4 XM2/4 XM2/4 XM1/4 dum:XM1/4 "
     "XMJ2n XMD3 XMM3 XMPc3"),
    ("nmos", 2.0, "vss",
     "XMinvn XMbpn XMbnn XMbnd XMbsn XMbsd XMKp XMK3 XMS3 XMR3 XMK2 XMS2 XMR2 XMKn"),
    ("passive", 0, None, "XRcp XRD3 XRJp XC3 XRJn XRM3 XRcn"),
]
MATCHED = {"XM1", "XM2", "XMT", "XM29", "XM30", "XM31", "XMDT"}   # no spine crosses these groups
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


def um(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
def read_netlist(path):
    devices, lines = {}, open(path).read().splitlines()
    for line in lines:
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("X"):
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        pins = [word for word in words[1:] if "=" not in word]
        model = pins.pop()
        devices[words[0]] = {"model": model, "pins": pins,
                             "w": um(params["w"]), "l": um(params["l"]),
                             "ng": int(params.get("ng", 1))}
    ports = next(line for line in lines if line.startswith(".subckt")).split()[2:]
    index = lines.index(next(line for line in lines if line.startswith(".subckt")))
    for line in lines[index + 1:]:
        if not line.startswith("+"):
            break
        ports += line[1:].split()
    return devices, ports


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
    # lanes left to right: drain, source, gate; the source lane shields the gate from the drain
    terminals = [(source, base), (drain, mid), (gate, crown + 0.30)]
    lanes = [x + slot * (2 * i + 1) / 6 for i in (1, 0, 2)]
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


def draw_row(index, kind, height, supply, order):
    cell = ly.create_cell(f"row{index}")
    target[0] = cell
    placed, x, crown, matched = [], 0.0, 0.0, []
    for token in order.split():
        dummy = token.startswith("dum:")
        name, _, part = token.replace("dum:", "").partition("/")
        share, d = 1.0 / int(part or 1), devices[name]
        if "mos" in d["model"]:
            drain, gate, source, bulk = d["pins"]
            assert bulk == supply, f"{name}: bulk {bulk} in a {supply} row"
            nets = (bulk, bulk, bulk) if dummy else (drain, gate, source)
            fingers = max(1, round(d["w"] * share / height))
            slot, terms, top_edge = mos(d["model"], d["w"] * share, d["l"], fingers, x, 2.4, nets)
        elif d["model"] == "cap_cmim":
            slot, terms, top_edge = cap(d["w"], d["l"], x, 0.0, *d["pins"])
        else:
            slot, terms, top_edge = res(d["w"], d["l"], x, 0.0, *d["pins"][:2])
        if not dummy:
            used[name] += share
        placed += terms
        if name in MATCHED:
            matched += [x, x + slot]
        crown = max(crown, top_edge)
        x += slot + SPACING[d["model"]]
    width = x - SPACING[d["model"]]
    if kind in ("nmos", "pmos"):
        tie_strip(0.0, width, 0.2, kind == "pmos")
    if kind == "pmos":
        rect("NWell", -1.0, -0.5, width + 1.0, crown + 0.6)
    target[0] = top
    return {"cell": cell, "kind": kind, "supply": supply, "width": width, "height": crown,
            "terminals": placed, "matched": (min(matched), max(matched)) if matched else None}


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
devices, ports = read_netlist(netlist)            # netlist and out come from -rd (Makefile)
used = {name: 0.0 for name in devices}
rows = [draw_row(i, *row) for i, row in enumerate(ROWS)]
missing = {name: share for name, share in used.items() if abs(share - 1.0) > 1e-6}
assert not missing, f"devices not placed exactly once: {missing}"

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
    side = 0 if net not in down else 2 if net not in up else 1
    return side, 0 if net in CLOCKS else 1 if net in POWER else 2


def stack(kept_up):
    """Row places, channel tracks and lanes; a (row, net) in kept_up goes up whatever its rows."""
    names = [set(ordered(row["terminals"])) for row in rows]
    for k, row in enumerate(rows):
        below, above = names[k - 1] if k else set(), names[k + 1] if k + 1 < len(rows) else set()
        row["down"] = {net for net in names[k] if net in below and net not in above and (k, net) not in kept_up}
    y, channels = 0.0, []
    for k, row in enumerate(rows):
        row["dx"], row["dy"] = snap(centre - row["width"] / 2), snap(y)
        up = [net for net in ordered(row["terminals"]) if net not in row["down"]]
        down = [net for net in ordered(rows[k + 1]["terminals"]) if net in rows[k + 1]["down"]] \
            if k + 1 < len(rows) else []
        level, tracks = y + row["height"] + 1.2, {}
        for net in sorted(dict.fromkeys(up + down), key=lambda net: rank(net, up, down)):
            pitch = P_PITCH if net in POWER else C_PITCH if net in CLOCKS else T_PITCH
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
                if b[0] == a[0] + 1 and b[1] in rows[b[0]]["down"] and abs(a[2] - b[2]) < M_PITCH
                and min(a[3], a[4]) < max(b[3], b[4]) + 0.3 and min(b[3], b[4]) < max(a[3], a[4]) + 0.3}
    return y, channels, [lane[1:] for lane in lanes], crossing


centre = max(row["width"] for row in rows) / 2
kept_up = set()
while True:
    y, channels, lanes, crossing = stack(kept_up)
    if not crossing:
        break
    kept_up |= crossing
for row in rows:
    top.insert(pya.DCellInstArray(row["cell"].cell_index(), pya.DTrans(pya.DVector(row["dx"], row["dy"]))))

# ------------------------------------------------------------------------------
# Spines: one Metal3 line for each net that spans channels, left of the rows
# ------------------------------------------------------------------------------
def width_of(net):
    return P_WIDTH if net in POWER else M_WIDTH


def stack(net, ty):
    """Metal1 to the net's spine: Via1, a Metal2 pad, Via2."""
    via("Via1", spine[net], ty)
    rect("Metal2", spine[net] - 0.2, ty - 0.2, spine[net] + 0.2, ty + 0.2)
    via("Via2", spine[net], ty)


reach = {}
for tracks in channels:
    for net, ty in tracks.items():
        reach.setdefault(net, []).append(ty)
ties = [(row["supply"], row["dy"] + 0.2 + TIE_H / 2, row["dx"]) for row in rows if row["kind"] in ("nmos", "pmos")]
ring = -2.0 + TIE_H / 2
for net, ty, _ in ties + [("vss", ring, 0)]:
    reach[net].append(ty)
# Supplies run up the left edge, where the ties meet them. Any other net's spine takes the free
# column nearest the mean of its terminals, through the gaps between device slots.
taken, mean = [], {}
for net, x, bar, track, _ in lanes:
    taken.append((x, min(bar, track) - 0.15, max(bar, track) + 0.15, M_PITCH))
    mean.setdefault(net, []).append(x)
for row in rows:
    if row["matched"]:
        x0, x1 = (row["dx"] + edge for edge in row["matched"])
        taken.append(((x0 + x1) / 2, row["dy"], row["dy"] + row["height"], (x1 - x0) / 2 + M_PITCH))


def free(x, y0, y1):
    # a spine keeps a whole pitch of its own from any lane or spine beside it
    return all(abs(x - tx) >= max(room, SPINE_PITCH) or ty1 < y0 - 0.3 or ty0 > y1 + 0.3
               for tx, ty0, ty1, room in taken)


spine, edge = {}, min(row["dx"] for row in rows) - 2.0
for net in sorted(reach, key=lambda net: 0 if net in POWER else 1 if net in CLOCKS else 2):
    if len(reach[net]) < 2:
        continue
    y0, y1 = min(reach[net]) - 0.2, max(reach[net]) + 0.2
    if net in POWER + CLOCKS:
        pitch = P_PITCH if net in POWER else SPINE_PITCH
        spine[net], edge = snap(edge - pitch / 2), edge - pitch
    else:
        aim = sum(mean[net]) / len(mean[net])
        steps = (snap(aim + (k + 1) // 2 * (0.01 if k % 2 else -0.01)) for k in range(100000))
        spine[net] = next(x for x in steps if free(x, y0, y1))
        taken.append((spine[net], y0, y1, SPINE_PITCH))
    half = width_of(net) / 2
    rect("Metal3", spine[net] - half, y0, spine[net] + half, y1)

# ------------------------------------------------------------------------------
# Verticals up from each terminal, tracks along each channel
# ------------------------------------------------------------------------------
start = {}
reached = [{net: [] for net in tracks} for tracks in channels]
for net, x, bar, track, layer in lanes:
    via("Via2" if layer == "Metal2" else "Via3", x, bar)
    rect("Metal3", x - M_WIDTH / 2, min(bar, track) - 0.15, x + M_WIDTH / 2, max(bar, track) + 0.15)
    via("Via3", x, track)
    reached[next(k for k, tracks in enumerate(channels) if tracks.get(net) == track)][net].append(x)
for tracks, xs in zip(channels, reached):
    for net, ty in tracks.items():
        half = width_of(net) / 2
        ends = xs[net] + ([spine[net]] if net in spine else [])
        x0, x1 = min(ends) - 0.4, max(max(ends) + 0.4, min(ends) + 0.6)
        rect("Metal4", x0, ty - half, x1, ty + half)
        if net in spine:
            via("Via3", spine[net], ty)
        start.setdefault(net, ((x0 + x1) / 2, ty))
for net, ty, dx in ties:
    rect("Metal1", spine[net] - 0.2, ty - 0.13, dx + 0.1, ty + 0.13)
    stack(net, ty)

# ------------------------------------------------------------------------------
# Guard ring of substrate ties, tied to vss
# ------------------------------------------------------------------------------
x0 = min(list(spine.values()) + [row["dx"] for row in rows]) - 2.0
x1 = max(list(spine.values()) + [row["dx"] + row["width"] for row in rows]) + 2.0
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
stack("vss", ring)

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
