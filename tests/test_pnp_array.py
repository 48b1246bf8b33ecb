"""1:8 PNP array"""


import klayout.db as db
import pytest

from gds import boxes, read, region, subckt_ports
from visal.catalog import build
from visal.magic import parse_spice
from visal.primitives.pnp import pnp_array
from visal.tech import DrawError

PORTS = ["E1", "E8", "B", "C"]

# name, units on a side
CELLS = [
    ("pnparray_W0p68L0p68_d0", 3),
    ("pnparray_W0p68L0p68_d1", 5),
    ("pnparray_W3p40L3p40_d0", 3),
    ("pnparray_W3p40L3p40_d1", 5),
]
IDS = [name for name, side in CELLS]

# Parameters one step past a limit, and the word the refusal must name
PAST = [
    ({"size": "W1p00L1p00"}, "size"),
    ({"size": "W0p68L0p68", "dummies": 2}, "dummies"),
    ({"size": "W0p68L0p68", "dummies": -1}, "dummies"),
]


@pytest.fixture(scope="module")
def drawn():
    """Each cell of CELLS drawn from its name and written."""
    found = {}
    for name, side in CELLS:
        print(f"drawing {name}", flush=True)
        cell = build(name)
        found[name] = (cell, cell.write())
    return found


def net(layout, top, layer, pin):
    """The shapes of one conductor layer that touch a pin box."""
    return region(layout, top, layer).interacting(db.Region(pin.box))


@pytest.mark.parametrize("name, side", CELLS, ids=IDS)
def test_cell_is_drawn_under_its_name_with_ports_in_order(drawn, name, side):
    cell, paths = drawn[name]
    assert cell.name == name
    assert subckt_ports(paths["spice"].read_text()) == PORTS


def test_subckt_with_dummies_worked_by_hand(drawn):
    # The centre unit on E1, eight units on E8, and 16 dummies with emitter on base
    cell, paths = drawn["pnparray_W0p68L0p68_d1"]
    elements = parse_spice(paths["spice"].read_text())
    assert len(elements) == 25
    assert elements[0]["name"] == "XQ1" and elements[0]["nets"] == ["C", "B", "E1"]
    assert [element["nets"] for element in elements[1:9]] == [["C", "B", "E8"]] * 8
    assert [element["name"] for element in elements[9:]] == [f"XDUM{k}" for k in range(1, 17)]
    assert [element["nets"] for element in elements[9:]] == [["C", "B", "B"]] * 16
    assert {element["model"] for element in elements} == {"sky130_fd_pr__pnp_05v5_W0p68L0p68"}
    assert "m=" not in paths["spice"].read_text()


@pytest.mark.parametrize("name, side", CELLS, ids=IDS)
def test_units_are_abutted_with_nwells_their_spacing_apart(drawn, name, side):
    cell, paths = drawn[name]
    layout, top = read(paths["gds"])
    wells = region(layout, top, "nwell")
    assert wells.count() == side * side
    assert wells.space_check(1270).is_empty()
    assert not wells.space_check(1275).is_empty()


@pytest.mark.parametrize("name, side", CELLS, ids=IDS)
def test_e1_reaches_the_centre_emitter_alone(drawn, name, side):
    cell, paths = drawn[name]
    layout, top = read(paths["gds"])
    centre = top.bbox().center()
    e1 = net(layout, top, "met2", cell.pins["E1"])
    vias = region(layout, top, "via").interacting(e1)
    assert len(boxes(vias)) == 1
    assert vias.bbox().center() == centre
    assert region(layout, top, "via2").interacting(e1).is_empty()
    e8 = net(layout, top, "met3", cell.pins["E8"])
    assert len(boxes(region(layout, top, "via2").interacting(e8))) == 8


@pytest.mark.parametrize("params, word", PAST, ids=[f"{word}-{params}" for params, word in PAST])
def test_one_step_past_a_limit_is_refused_by_name(refused, params, word):
    print(f"pnp_array({params})", flush=True)
    refused(lambda: pnp_array(**params), word)


@pytest.mark.parametrize("name", ["pnparray_W0p68L0p68", "pnparray_W0p68L0p68_d", "pnparray_W0p68_d0",
                                  "pnparray_W0p68L0p68_d01"])
def test_garbled_name_is_refused(name):
    with pytest.raises(DrawError, match=name):
        build(name)
