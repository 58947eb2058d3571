# ------------------------------------------------------------------------------
# test_bench_copies.py  nominal device copies in the benches match the core
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# copy in a deck: the core's device that it stands for
COPIES = {
    "XMtail": "XMT",
    "XMw1": "XMW1",
    "XMw2": "XMW2",
}
DECKS = ["benches/settle.sp", "benches/idle.sp", "model/step.sp"]


def sizes(line):
    return {key: value for key, value in re.findall(r"\b(w|l|ng)=(\S+)", line)}


def devices(path):
    found = {}
    for line in (ROOT / path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            found[fields[0]] = line
    return found


@pytest.mark.parametrize("deck", DECKS)
def test_copies_have_the_core_sizes(deck):
    core = devices("cells/ota.spice")
    copies = {name: line for name, line in devices(deck).items() if name in COPIES}
    assert copies, f"{deck} holds none of the copies"
    for name, line in copies.items():
        expected = sizes(core[COPIES[name]])
        expected.setdefault("ng", "1")
        got = sizes(line)
        got.setdefault("ng", "1")
        assert got == expected, f"{deck}: {name} is {got}, the core's {COPIES[name]} {expected}"
