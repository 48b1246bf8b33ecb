"""Poly resistor string"""


import klayout.db as db
import pytest

from gds import boxes, read, region, subckt_ports
from visal.catalog import build
from visal.magic import parse_spice
from visal.primitives.resistor import resistor_string
from visal.tech import DrawError

MODEL = "sky130_fd_pr__res_xhigh_po_0p69"

# name, segment count, dummies per end, ports
CELLS = [
    ("rstring_l0p51_n1_d1", 1, 1, ["P0", "P1", "B"]),
    ("rstring_l10_n4_d1_t2", 4, 1, ["P0", "P2", "P4", "B"]),
    ("rstring_l2_n3_d2_t1x2", 3, 2, ["P0", "P1", "P2", "P3", "B"]),
    ("rstring_l1_n2_d0", 2, 0, ["P0", "P2", "B"]),
]
IDS = [name for name, *rest in CELLS]

# Parameters one step past a limit, and the word the refusal must name
PAST = [
    ({"l": 0.5, "count": 2}, "l"),
    ({"l": 1, "count": 0}, "count"),
    ({"l": 1, "count": 2, "dummies": -1}, "dummies"),
    ({"l": 1, "count": 3, "taps": (0,)}, "taps"),
    ({"l": 1, "count": 3, "taps": (3,)}, "taps"),
    ({"l": 1, "count": 3, "taps": (1, 1)}, "taps"),
    ({"l": 1, "count": 1, "taps": (1,)}, "taps"),
]


@pytest.fixture(scope="module")
def drawn():
    """Each cell of CELLS drawn from its name and written."""
    found = {}
    for name, *rest in CELLS:
        print(f"drawing {name}", flush=True)
        cell = build(name)
        found[name] = (cell, cell.write())
    return found


@pytest.mark.parametrize("name, count, dummies, ports", CELLS, ids=IDS)
def test_cell_is_drawn_under_its_name_with_ports_in_order(drawn, name, count, dummies, ports):
    cell, paths = drawn[name]
    assert cell.name == name
    assert subckt_ports(paths["spice"].read_text()) == ports


def test_subckt_of_the_tapped_string_worked_by_hand(drawn):
    # Four segments P0-P1-P2-P3-P4 with P2 tapped, and one shorted dummy at each end
    cell, paths = drawn["rstring_l10_n4_d1_t2"]
    elements = parse_spice(paths["spice"].read_text())
    assert [(element["name"], element["nets"]) for element in elements] == [
        ("XR1", ["P0", "P1", "B"]), ("XR2", ["P1", "P2", "B"]), ("XR3", ["P2", "P3", "B"]), ("XR4", ["P3", "P4", "B"]),
        ("XDUM1", ["B", "B", "B"]), ("XDUM2", ["B", "B", "B"])]
    assert {element["model"] for element in elements} == {MODEL}
    assert {float(element["params"]["l"]) for element in elements} == {10.0}
    assert "m=" not in paths["spice"].read_text()


@pytest.mark.parametrize("name, count, dummies, ports", CELLS, ids=IDS)
def test_layout_has_every_segment_and_separate_pins(drawn, name, count, dummies, ports):
    cell, paths = drawn[name]
    layout, top = read(paths["gds"])
    assert len(boxes(region(layout, top, "poly"))) == count + 2 * dummies
    met1 = region(layout, top, "met1")
    islands = []
    for pin in cell.pins.values():
        found = met1.interacting(db.Region(pin.box))
        assert found.count() == 1, pin.name
        islands.append(found)
    for first in range(len(islands)):
        for second in range(first + 1, len(islands)):
            assert (islands[first] & islands[second]).is_empty(), (ports[first], ports[second])


@pytest.mark.parametrize("name, count, dummies, ports", CELLS, ids=IDS)
def test_dummy_heads_are_on_the_ring(drawn, name, count, dummies, ports):
    cell, paths = drawn[name]
    layout, top = read(paths["gds"])
    ring = region(layout, top, "met1").interacting(db.Region(cell.pins["B"].box))
    heads = region(layout, top, "licon").interacting(region(layout, top, "poly"))
    assert len(boxes(heads.interacting(ring))) == 4 * dummies


@pytest.mark.parametrize("params, word", PAST, ids=[f"{word}-{params}" for params, word in PAST])
def test_one_step_past_a_limit_is_refused_by_name(refused, params, word):
    print(f"resistor_string({params})", flush=True)
    refused(lambda: resistor_string(**params), word)


@pytest.mark.parametrize("name", ["rstring_l10_n4", "rstring_l10_n4_d1_t", "rstring_lten_n4_d1",
                                  "rstring_l10_n4_d1_t3x1"])
def test_garbled_name_is_refused(name):
    with pytest.raises(DrawError, match=name):
        build(name)
