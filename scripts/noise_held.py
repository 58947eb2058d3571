# ------------------------------------------------------------------------------
# noise_held.py  the stage's noise held by the next stage
# ------------------------------------------------------------------------------
"""Reads the noise bench's per-device noise at the next stage's capacitors and takes out the next
stage's own switches, whose kT/C is that stage's and not this one's."""
import argparse
import math
import re
import sys
from pathlib import Path

LABEL = "noise_held"
NEXT_STAGE = "onoise_total_n.xld."          # the bench's load instance
LINE = re.compile(r"^(?P<name>\S.*?)\s*=\s*(?P<value>\S+)\s*$")


def read_values(path):
    """Every "name = value" line in order; a name can repeat (PSP prints two flicker lines)."""
    values = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or " = " not in line:
            continue
        found = LINE.match(line)
        if not found:
            raise ValueError(f"{path}:{number}: unreadable line: {line!r}")
        try:
            values.append((found["name"], float(found["value"])))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line!r}") from None
    return values


def held_noise(values):
    """Output noise of the stage alone and of the next stage's switches, V rms."""
    totals = [value for name, value in values if name == "onoise_total"]
    if len(totals) != 1:
        raise ValueError(f"{len(totals)} onoise_total lines, not one")
    total = totals[0]
    parts = [(name, value) for name, value in values if name.startswith("onoise_total_n.")]
    if not parts:
        raise ValueError("no per-device noise")

    # a device's own line sums its generators in its own way; only the generators are kept
    names = {name for name, _ in parts}
    devices = {name[:k] for name in names for k, char in enumerate(name) if char == "_" and name[:k] in names}
    parts = [(name, value) for name, value in parts if name not in devices]

    # each part is one generator's rms, so their squares add up to the total's
    summed = sum(value ** 2 for _, value in parts)
    if abs(summed - total ** 2) > 0.01 * total ** 2:
        raise ValueError(f"the devices' noise adds up to {math.sqrt(summed):.4g} V, not {total:.4g} V")
    next_stage = sum(value ** 2 for name, value in parts if name.startswith(NEXT_STAGE))
    if next_stage == 0:
        raise ValueError("no noise from the next stage's switches")
    return math.sqrt(total ** 2 - next_stage), math.sqrt(next_stage)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the bench's run folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        own, next_stage = held_noise(read_values(folder / "noise_held.txt"))
        ktc = [value for name, value in read_values(folder / "noise_ktc.txt") if name == "ktc_uv"]
        if len(ktc) != 1:
            raise ValueError("noise_ktc.txt holds no single ktc_uv")
        ktc = ktc[0]
    except (OSError, ValueError) as error:
        print(f"{LABEL}: {error}", file=sys.stderr)
        return 1

    # referred to the input by the gain of 2
    vn_in = own / 2 * 1e6
    print(f"vn_in_uv = {vn_in:.4f}")
    print(f"next_switch_uv = {next_stage / 2 * 1e6:.4f}")
    print(f"noise_total_uv = {math.sqrt(vn_in ** 2 + ktc ** 2):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
