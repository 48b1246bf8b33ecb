"""Guard ring"""

import json

import klayout.db as db
import pytest

from gds import covers, labels, read, region, subckt_ports
from visal import catalog
from visal.magic import parse_spice
from visal.primitives.ring import guard_ring
from visal.tech import DrawError

# well, w, h: the smallest box each way, a square one and a large one
RINGS = [("p", 0.63, 0.95), ("n", 0.95, 0.63), ("n", 0.765, 0.765), ("p", 20, 8), ("n", 20, 8)]
IDS = [f"{well}-w{w}-h{h}" for well, w, h in RINGS]


@pytest.fixture(scope="module")
def rings(build):
    """Each ring of RINGS, written, with its layout and pin list."""
    found = {}
    for well, w, h in RINGS:
        print(f"drawing ring {well} {w} x {h}", flush=True)
        cell = guard_ring(well, w, h)
        paths = cell.write()
        layout, top = read(paths["gds"])
        found[(well, w, h)] = {"cell": cell, "paths": paths, "layout": layout, "top": top,
                               "pins": json.loads(paths["pins"].read_text())}
    return found


def closed(layer):
    """A merged layer that forms exactly one polygon with exactly one hole."""
    polygons = list(layer.each())
    return len(polygons) == 1 and polygons[0].holes() == 1


@pytest.mark.parametrize("key", RINGS, ids=IDS)
def test_ring_is_drawn_under_its_name_with_port_b(rings, key):
    drawn = rings[key]
    assert catalog.build(drawn["cell"].name).name == drawn["cell"].name
    assert subckt_ports(drawn["paths"]["spice"].read_text()) == ["B"]
    assert [(pin["name"], pin["layer"]) for pin in drawn["pins"]["pins"]] == [("B", "met1")]


@pytest.mark.parametrize("key", RINGS, ids=IDS)
def test_tap_li_and_met1_are_closed_around_the_box(rings, key):
    well, w, h = key
    drawn = rings[key]
    box = db.Box(0, 0, round(w * 1000), round(h * 1000))

    # Met1 is 30 nm wider than the tap on each side, to enclose the mcons
    for name, inside in (("tap", box), ("li", box), ("met1", box.enlarged(-30, -30))):
        layer = region(drawn["layout"], drawn["top"], name)
        assert closed(layer), name
        assert layer.holes().bbox() == inside, name


@pytest.mark.parametrize("key", RINGS, ids=IDS)
def test_every_side_carries_licon_and_mcon(rings, key):
    drawn = rings[key]
    outline = region(drawn["layout"], drawn["top"], "tap").bbox()
    for name in ("licon", "mcon"):
        contacts = [polygon.bbox() for polygon in region(drawn["layout"], drawn["top"], name).each()]
        assert any(box.bottom == outline.bottom for box in contacts), name
        assert any(box.top == outline.top for box in contacts), name
        assert any(box.left == outline.left for box in contacts), name
        assert any(box.right == outline.right for box in contacts), name


@pytest.mark.parametrize("key", RINGS, ids=IDS)
def test_nwell_covers_ring_and_box_of_an_n_ring_only(rings, key):
    well = key[0]
    drawn = rings[key]
    nwell = region(drawn["layout"], drawn["top"], "nwell")
    tap = region(drawn["layout"], drawn["top"], "tap")
    if well == "n":
        assert nwell.count() == 1 and list(nwell.each())[0].holes() == 0
        assert (tap.hulls() - nwell).is_empty()
    else:
        assert nwell.is_empty()


def test_pin_is_labelled_on_the_ring_metal(rings):
    drawn = rings[("p", 20, 8)]
    met1 = region(drawn["layout"], drawn["top"], "met1")
    assert [(text, conductor) for text, conductor, point in labels(drawn["layout"], drawn["top"])
            if covers(met1, point)] == [("B", "met1")]


def test_subcircuit_holds_port_b_and_no_element(rings):
    # A ring is one net, B, and holds no device
    text = rings[("n", 20, 8)]["paths"]["spice"].read_text()
    assert ".subckt ring_n_w20_h8 B" in text
    assert parse_spice(text) == []


@pytest.mark.parametrize("well, w, h, word", [
    ("p", 0.625, 2, "w"),
    ("n", 2, 0.625, "h"),
    ("p", 0.63, 0.945, "w"),
    ("n", 0.945, 0.63, "h"),
    ("p", 1.0025, 2, "w"),
    ("q", 2, 2, "well"),
    ("p", "2", 2, "w"),
], ids=["w-below", "h-below", "hole-area-w", "hole-area-h", "w-off-grid", "well", "w-not-a-number"])
def test_one_step_past_a_limit_is_refused_by_name(well, w, h, word):
    print(f"ring {well} {w} x {h}", flush=True)
    with pytest.raises(DrawError, match=rf"\b{word}\b"):
        guard_ring(well, w, h)


def test_other_kit_is_refused():
    with pytest.raises(DrawError, match="kit"):
        guard_ring("p", 2, 2, kit="nokit")


@pytest.mark.parametrize("name", ["ring_x_w2_h2", "ring_p_w2", "ring_p_h2_w2", "ring_p_w2_h2_nf1"])
def test_garbled_name_is_refused(name):
    with pytest.raises(DrawError, match=name):
        catalog.build(name)


def test_name_not_written_the_library_way_is_refused():
    with pytest.raises(DrawError, match="not written the library's way"):
        catalog.build("ring_p_w2p0_h2")
