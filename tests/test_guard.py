"""Guard rings around cells"""

import ast
from pathlib import Path

import klayout.db as db
import pytest

from gds import Nets, labels, region, subckt_ports
from visal.catalog import build
from visal.primitives import guard
from visal.primitives.guard import guarded
from visal.tech import DrawError

# Guarded cell, the cell inside, the ring's well
GUARDED = [
    ("guard_n_dev_nfet_01v8_w1_l0p15_nf1", "dev_nfet_01v8_w1_l0p15_nf1", "n"),
    ("guard_p_dev_pfet_01v8_lvt_w4_l1_nf2", "dev_pfet_01v8_lvt_w4_l1_nf2", "p"),
]
IDS = [name for name, inner, well in GUARDED]


def outer_ring(drawn):
    """The tap polygon whose hole holds every other tap: the guard ring."""
    taps = sorted(region(drawn.layout, drawn.top, "tap").each(), key=lambda polygon: -polygon.bbox().area())
    return taps[0]


@pytest.mark.parametrize("name, inner, well", GUARDED, ids=IDS)
def test_ports_and_elements_are_the_inner_cells_with_gr(draw_cell, name, inner, well):
    print(f"drawing {name}", flush=True)
    drawn, enclosed = draw_cell(name), draw_cell(inner)
    assert drawn.cell.ports == enclosed.cell.ports + ["GR"]
    assert subckt_ports(drawn.paths["spice"].read_text()) == enclosed.cell.ports + ["GR"]
    assert drawn.elements == enclosed.elements


@pytest.mark.parametrize("name, inner, well", GUARDED, ids=IDS)
def test_ring_is_closed_around_the_cell_on_its_own_net(draw_cell, name, inner, well):
    drawn, enclosed = draw_cell(name), draw_cell(inner)
    ring = outer_ring(drawn)
    assert ring.holes() == 1
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    assert hole.contains(enclosed.top.bbox().p1) and hole.contains(enclosed.top.bbox().p2)
    nets = Nets(drawn.layout, drawn.top)
    on_ring = db.Point(ring.bbox().left + 80, ring.bbox().center().y)
    assert nets.name("tap", on_ring) == "GR"
    pin = next(pin for pin in drawn.cell.pins.values() if pin.name == "B")
    assert nets.name(pin.layer, pin.box.center()) == "B"


@pytest.mark.parametrize("name, inner, well", GUARDED, ids=IDS)
def test_n_ring_sits_on_a_band_of_nwell_and_p_ring_on_none(draw_cell, name, inner, well):
    drawn, enclosed = draw_cell(name), draw_cell(inner)
    nwell = region(drawn.layout, drawn.top, "nwell")
    inner_nwell = region(enclosed.layout, enclosed.top, "nwell")
    band = nwell - inner_nwell
    ring = db.Region(outer_ring(drawn))
    if well == "n":
        assert band.count() == 1 and list(band.each())[0].holes() == 1
        assert (ring - band).is_empty()
        assert band.interacting(inner_nwell).is_empty()
    else:
        assert band.is_empty()
        assert ring.interacting(nwell).is_empty()


@pytest.mark.parametrize("name, inner, well", GUARDED, ids=IDS)
def test_only_the_top_carries_labels(draw_cell, name, inner, well):
    drawn = draw_cell(name)
    texts = [text for text, conductor, point in labels(drawn.layout, drawn.top)]
    assert sorted(texts) == sorted(drawn.cell.ports)


def test_p_ring_around_a_substrate_tap_is_refused():
    with pytest.raises(DrawError, match=r"'p' cannot enclose dev_nfet_01v8_w1_l0p15_nf1.*substrate"):
        guarded("p", build("dev_nfet_01v8_w1_l0p15_nf1"))


def test_unknown_well_is_refused():
    with pytest.raises(DrawError, match=r"\bwell\b"):
        guarded("x", build("dev_nfet_01v8_w1_l0p15_nf1"))


def test_no_primitive_imports_the_catalog():
    for path in sorted(Path(guard.__file__).parent.glob("*.py")):
        print(f"reading the imports of {path.name}")
        tree = ast.parse(path.read_text())
        imported = []
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom):
                imported += [node.module or ""] + [alias.name for alias in node.names]
            elif isinstance(node, ast.Import):
                imported += [alias.name for alias in node.names]
        assert not [name for name in imported if name.split(".")[-1] == "catalog"], path.name


@pytest.mark.parametrize("name", ["guard_n_dev_nfet_01v8_w1_l0p15", "guard_q_dev_nfet_01v8_w1_l0p15_nf1"])
def test_garbled_name_is_refused(name):
    with pytest.raises(DrawError, match="names no primitive"):
        build(name)
