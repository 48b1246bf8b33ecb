"""Interdigitated pair"""

import json

import klayout.db as db
import pytest

from gds import boxes, labels, read, region, subckt_ports
from visal import tech
from visal.magic import parse_spice
from visal.primitives.pair import interdigitated_pair
from visal.route import tracks_needed_um
from visal.tech import DrawError

# device, w, l, fingers of each device
PAIRS = {
    "nfet_01v8_lvt": ("nfet_01v8_lvt", 4, 1, 2),
    "pfet_01v8_lvt": ("pfet_01v8_lvt", 5, 1, 4),
}
A = ["DA", "GA", "S", "B"]
B = ["DB", "GB", "S", "B"]
DUMMY = ["S", "B", "S", "B"]


def expected_row(fingers):
    """Finger owners from left to right: a dummy, units of two fingers A A B B A A ..., a dummy."""
    units = ["A" if unit % 2 == 0 else "B" for unit in range(fingers)]
    return ["dummy"] + [name for name in units for _ in range(2)] + ["dummy"]


def expected_columns(fingers):
    """Nets of the source-drain columns from left to right: each unit's drain between two sources."""
    units = ["A" if unit % 2 == 0 else "B" for unit in range(fingers)]
    return ["S", "S"] + [net for name in units for net in ("D" + name, "S")] + ["S"]


@pytest.fixture(scope="session")
def pairs(draw_pair):
    """Each pair of PAIRS, written, with its layout, elements and pin list."""
    found = {}
    for key, (device, w, l, fingers) in PAIRS.items():
        drawn = draw_pair(device, w, l, fingers)
        drawn.layout, drawn.top = read(drawn.paths["gds"])
        drawn.elements = parse_spice(drawn.paths["spice"].read_text())
        drawn.pins = json.loads(drawn.paths["pins"].read_text())
        drawn.fingers = fingers
        found[key] = drawn
    return found


def pin_box(pin):
    return db.Box(*(round(value * 1000) for value in pin["box"]))


def layout_row(drawn):
    """Each finger's owner read from the layout: the gate strap or the ring that its gate poly reaches."""
    layer = {name: region(drawn.layout, drawn.top, name) for name in ("poly", "diff", "li", "met1", "tap")}
    straps = {pin["name"]: db.Region(pin_box(pin)) for pin in drawn.pins["pins"]}
    owners = []
    for channel in boxes(layer["poly"] & layer["diff"]):
        gate = layer["poly"].interacting(db.Region(channel))
        metal = layer["met1"].interacting(gate)
        reached = [owner for owner, found in (
            ("A", metal.interacting(straps["GA"])),
            ("B", metal.interacting(straps["GB"])),
            ("dummy", layer["li"].interacting(gate).interacting(layer["tap"])),
        ) if not found.is_empty()]
        owners.append(reached[0] if len(reached) == 1 else reached)
    return owners


def layout_columns(drawn):
    """Each source-drain column's net read from the layout: the met2 strap that its via reaches."""
    layer = {name: region(drawn.layout, drawn.top, name) for name in ("poly", "diff", "met1", "via")}
    straps = {pin["name"]: db.Region(pin_box(pin)) for pin in drawn.pins["pins"]}
    nets = []
    for piece in boxes(layer["diff"] - layer["poly"]):
        vias = layer["via"].interacting(layer["met1"].interacting(db.Region(piece)))
        reached = [net for net in ("S", "DA", "DB") if not vias.interacting(straps[net]).is_empty()]
        nets.append(reached[0] if len(reached) == 1 else reached)
    return nets


def cached(build):
    """Everything cached under the build folder's devices."""
    return set((build / "devices").rglob("*"))


@pytest.mark.parametrize("key", PAIRS)
def test_ports_in_order(pairs, key):
    assert subckt_ports(pairs[key].paths["spice"].read_text()) == ["DA", "DB", "GA", "GB", "S", "B"]


@pytest.mark.parametrize("key", PAIRS)
def test_fingers_split_equally_between_a_and_b(pairs, key):
    device, w, l, fingers = PAIRS[key]
    elements = pairs[key].elements
    assert [element["nets"] for element in elements].count(A) == fingers
    assert [element["nets"] for element in elements].count(B) == fingers
    for element in elements:
        assert element["model"] == tech.DEVICES[device].model
        assert (float(element["params"]["w"]), float(element["params"]["l"])) == (w, l)


@pytest.mark.parametrize("key", PAIRS)
def test_netlist_row_has_units_of_two_and_a_shorted_dummy_at_each_end(pairs, key):
    owner = {tuple(A): "A", tuple(B): "B", tuple(DUMMY): "dummy"}
    row = [owner.get(tuple(element["nets"]), element["nets"]) for element in pairs[key].elements]
    assert row == expected_row(pairs[key].fingers)


@pytest.mark.parametrize("key", PAIRS)
def test_layout_row_has_units_of_two_and_a_dummy_gate_on_the_ring_at_each_end(pairs, key):
    assert layout_row(pairs[key]) == expected_row(pairs[key].fingers)


@pytest.mark.parametrize("key", PAIRS)
def test_layout_dummies_have_drain_and_source_on_s(pairs, key):
    assert layout_columns(pairs[key]) == expected_columns(pairs[key].fingers)


@pytest.mark.parametrize("key", PAIRS)
def test_pin_list_names_every_port_inside_the_cell_on_its_label_layer(pairs, key):
    drawn = pairs[key]
    assert [pin["name"] for pin in drawn.pins["pins"]] == ["DA", "DB", "GA", "GB", "S", "B"]
    bbox = drawn.top.bbox()
    labelled = {}
    for text, conductor, point in labels(drawn.layout, drawn.top):
        labelled.setdefault(text, set()).add(conductor)
    for pin in drawn.pins["pins"]:
        assert bbox.contains(pin_box(pin).p1) and bbox.contains(pin_box(pin).p2), pin
        assert labelled.get(pin["name"]) == {pin["layer"]}, pin


def test_pfet_pair_has_an_nwell_over_its_tap_ring(pairs):
    drawn = pairs["pfet_01v8_lvt"]
    tap = region(drawn.layout, drawn.top, "tap")
    assert not tap.is_empty()
    assert (tap - region(drawn.layout, drawn.top, "nwell")).is_empty()


def test_nfet_pair_has_no_nwell(pairs):
    drawn = pairs["nfet_01v8_lvt"]
    assert region(drawn.layout, drawn.top, "nwell").is_empty()


@pytest.mark.parametrize("fingers", [3, 0])
def test_fingers_must_be_even_and_positive(fingers):
    with pytest.raises(DrawError, match="fingers"):
        interdigitated_pair("nfet_01v8_lvt", 4, 1, fingers)


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_w_below_three_tracks_is_refused(build, device):
    before = cached(build)
    with pytest.raises(DrawError, match=r"\bw\b.*too narrow"):
        interdigitated_pair(device, round(tracks_needed_um(3) - 0.01, 3), 1, 2)
    assert cached(build) == before


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_w_at_three_tracks_is_drawn(draw_pair, device):
    assert draw_pair(device, tracks_needed_um(3), 1, 2).paths["gds"].is_file()


# 0.26 is the shortest l at which the generator gives every finger gate contacts on both sides
@pytest.mark.parametrize("l", [0.15, 0.25])
def test_l_without_gate_contacts_on_both_sides_is_refused(build, l):
    before = cached(build)
    with pytest.raises(DrawError, match=r"\bl\b.*gate contact"):
        interdigitated_pair("nfet_01v8_lvt", 4, l, 2)
    assert cached(build) == before


def test_shortest_l_with_gate_contacts_on_both_sides_is_drawn(draw_pair):
    assert draw_pair("nfet_01v8_lvt", 4, 0.26, 2).paths["gds"].is_file()


def test_non_mos_device_is_refused():
    with pytest.raises(DrawError, match="cap_mim_m3_1"):
        interdigitated_pair("cap_mim_m3_1", 4, 1, 2)
