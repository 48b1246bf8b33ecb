"""Clamps of the benches against the block netlists"""

import re
from pathlib import Path

import pytest

from clamps import floating_nets
from visal.check.netlist import read_subcircuits

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
SPICE = ROOT / "build" / "spice"

# Decks whose device under test is a block of the project
BLOCK_BENCHES = ("static", "offset", "classab", "bufloop", "settle", "step", "loop", "copy", "copyoffset", "cascode", "ramp")


def cells():
    """The subcircuits of the buffer's and the V-to-I converter's netlists, by name."""
    found = {}
    for name in ("buffer", "vtoi"):
        path = SPICE / f"{name}.spice"
        assert path.is_file(), f"{path} is missing: run 'make netlist' first"
        found.update(read_subcircuits(path.read_text()))
    return found


def problems(deck, subcircuits):
    """What a deck clamps wrongly: names of no net, and floating nets without both clamps."""
    instance = re.search(r"^xdut\s.*\s(\w+)\s*$", deck, re.IGNORECASE | re.MULTILINE)
    if instance is None or instance.group(1) not in subcircuits:
        return ["no Xdut instance of a known cell"]
    cell = subcircuits[instance.group(1)]

    # Every hierarchical name must be a net of the cell or of one of its instances. A device's operating
    # point read as @m.xdut... names a device, not a net, so it is left out.
    found = []
    for name in sorted(set(re.findall(r"(?<!@m\.)\bxdut\.([\w.]+)", deck, re.IGNORECASE))):
        *path, net = name.lower().split(".")
        level = cell
        for step in path:
            models = [words[-1] for _, words in level.lines if words[0].lower() == step]
            level = subcircuits.get(models[0]) if models else None
            if level is None:
                break
        nets = set() if level is None else {word.lower() for _, words in level.lines for word in words[1:]}
        if net not in nets:
            found.append(f"xdut.{name} is no net of {cell.name}")

    # Every floating net needs a diode to each clamp rail
    diodes = re.findall(r"^d\w*\s+(\S+)\s+(\S+)\s+dclamp\b", deck, re.IGNORECASE | re.MULTILINE)
    high = {anode.lower() for anode, cathode in diodes if cathode.lower() == "clamphigh"}
    low = {cathode.lower() for anode, cathode in diodes if anode.lower() == "clamplow"}
    for net in floating_nets(cell, subcircuits):
        if net not in high or net not in low:
            found.append(f"{net} is not clamped to both rails")
    return found


@pytest.fixture(scope="module")
def subcircuits():
    return cells()


@pytest.mark.parametrize("bench", BLOCK_BENCHES)
def test_bench_clamps_every_floating_net_by_a_real_name(subcircuits, bench):
    deck = (BENCHES / f"{bench}.sp").read_text()
    found = problems(deck, subcircuits)
    print(f"{bench}: {len(re.findall(r'dclamp', deck))} clamp lines, {len(found)} problems", flush=True)
    assert not found, found


def test_floating_nets_of_the_converter(subcircuits):
    names = floating_nets(subcircuits["vtoi"], subcircuits)
    print("floating nets of vtoi:", " ".join(names), flush=True)
    assert {"xdut.gc", "xdut.ram", "xdut.rbm", "xdut.rcm", "xdut.xbuf.nc3", "xdut.xbuf.n4_5"} <= set(names)
    assert "xdut.g" not in names and "xdut.vm" not in names


def test_a_misspelt_clamp_is_caught(subcircuits):
    deck = (BENCHES / "static.sp").read_text().replace("xdut.n3_5 clamphigh", "xdut.n3_6 clamphigh")
    found = problems(deck, subcircuits)
    print("misspelt:", found, flush=True)
    assert "xdut.n3_6 is no net of buffer" in found
    assert "xdut.n3_5 is not clamped to both rails" in found


def test_a_missing_clamp_is_caught(subcircuits):
    deck = re.sub(r"^Dlow_gc .*\n", "", (BENCHES / "loop.sp").read_text(), flags=re.MULTILINE)
    found = problems(deck, subcircuits)
    print("missing:", found, flush=True)
    assert found == ["xdut.gc is not clamped to both rails"]


def test_a_deck_without_its_cell_fails(subcircuits):
    found = problems("* no device under test\n.end\n", subcircuits)
    assert found == ["no Xdut instance of a known cell"]
