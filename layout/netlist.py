# ------------------------------------------------------------------------------
# netlist.py  the core's devices and its paired nets
# ------------------------------------------------------------------------------
SIDES = ({"p", "n"}, {"a", "b"})


class NetlistError(Exception):
    """A schematic that can't be read, or pairs that contradict each other."""


def um(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_netlist(path):
    """({name: model, pins, w, l, ng}, ports) of the first subcircuit in a SPICE file."""
    lines = []
    for line in open(path).read().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    heads = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if not heads:
        raise NetlistError(f"{path}: no .subckt")
    ports = lines[heads[0]].split("$")[0].split()[2:]
    devices = {}
    for line in lines[heads[0] + 1:]:
        words = line.split("$")[0].split()
        if words and words[0].lower() == ".ends":
            break
        if not words or not words[0].startswith("X"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        pins = [word for word in words[1:] if "=" not in word]
        if len(pins) < 2 or "w" not in params or "l" not in params:
            raise NetlistError(f"{path}: {words[0]}: no model, w or l")
        model = pins.pop()
        devices[words[0]] = {"model": model, "pins": pins, "w": um(params["w"]), "l": um(params["l"]),
                             "ng": int(params.get("ng", 1))}
    return devices, ports


# ------------------------------------------------------------------------------
# Pairs
# ------------------------------------------------------------------------------
def alike(first, second):
    keys = ("model", "w", "l", "ng")
    return all(first[key] == second[key] for key in keys) and len(first["pins"]) == len(second["pins"])


def pairs(devices):
    """Paired nets, as (p side, n side) in netlist order.

    Two devices of the same model and size whose names differ only in a last p and n (or a and b)
    pair every net they differ in. Then any two alike devices that differ in at least one known
    pair, and elsewhere only in nets that are still unpaired, pair those nets too (the input pair
    and the steering pair carry no side in their names).
    """
    partner, order = {}, []

    def join(first, second, where):
        for a, b in ((first, second), (second, first)):
            if partner.get(a, b) != b:
                raise NetlistError(f"{where}: {a} pairs with {b} and with {partner[a]}")
        if first not in partner:
            partner[first], partner[second] = second, first
            order.append((first, second))

    names = list(devices)
    for name in names:
        stem, side = name[:-1], name[-1]
        for other_side in next((sides - {side} for sides in SIDES if side in sides), ()):
            other = stem + other_side
            if other in devices and names.index(other) > names.index(name) and alike(devices[name], devices[other]):
                for a, b in zip(devices[name]["pins"], devices[other]["pins"]):
                    if a != b:
                        join(*((a, b) if side in "pa" else (b, a)), f"{name} and {other}")

    grown = True
    while grown:
        grown = False
        for i, name in enumerate(names):
            for other in names[i + 1:]:
                first, second = devices[name], devices[other]
                if not alike(first, second):
                    continue
                links = [(a, b) for a, b in zip(first["pins"], second["pins"]) if a != b]
                known = [link for link in links if partner.get(link[0]) == link[1]]
                fresh = [link for link in links if link[0] not in partner and link[1] not in partner]
                if known and fresh and len(known) + len(fresh) == len(links):
                    ahead = known[0] in order
                    for a, b in fresh:
                        join(*((a, b) if ahead else (b, a)), f"{name} and {other}")
                    grown = True
    return order


def shared_nodes(devices, ports, found):
    """(node, first, second) for every inner net that two devices of a pair hold in common, where
    they differ only in the nets of the pair (first, second): the nodes where both halves meet."""
    partner = {a: b for pair in found for a, b in (pair, pair[::-1])}
    rows, names = [], list(devices)
    for i, name in enumerate(names):
        for other in names[i + 1:]:
            first, second = devices[name], devices[other]
            if not alike(first, second):
                continue
            links = [(a, b) for a, b in zip(first["pins"], second["pins"]) if a != b]
            if not links or any(partner.get(a) != b for a, b in links):
                continue
            for node in dict.fromkeys(a for a, b in zip(first["pins"], second["pins"]) if a == b):
                for a, b in links:
                    row = (node, *((a, b) if (a, b) in found else (b, a)))
                    if node not in ports and row not in rows:
                        rows.append(row)
    return rows
