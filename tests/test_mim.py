"""MiM unit-capacitor array"""

import json
from types import SimpleNamespace

import klayout.db as db
import pytest

from gds import boxes, read, region, subckt_ports
from visal import catalog
from visal.magic import parse_spice
from visal.primitives.mim import assign, grid_size, mim_array
from visal.tech import DrawError

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Cell name, its ports
CELLS = [
    ("mim_w2_l2_g1_d0", ["T1", "BOT", "B"]),
    ("mim_w2_l2_g1x1_d0", ["T1", "T2", "BOT", "B"]),
    ("mim_w5_l5_g1x2x4_d1", ["T1", "T2", "T3", "BOT", "B"]),
    ("mim_w4_l3_g2x3_d1", ["T1", "T2", "BOT", "B"]),
]

# One step past each limit: w, l, groups and ring, with the word the refusal must name
PAST = [
    ({"w": 1.99}, "w"),
    ({"w": 30.01}, "w"),
    ({"l": 1.99}, "l"),
    ({"l": 30.01}, "l"),
    ({"groups": []}, "groups"),
    ({"groups": [1, 0]}, "groups"),
    ({"groups": [2, -1]}, "groups"),
    ({"groups": [1.5]}, "groups"),
    ({"ring": 2}, "ring"),
]
ACCEPTED = {"w": 3, "l": 3, "groups": [1, 2], "ring": True}


@pytest.fixture(scope="session")
def drawn(build):
    """Each cell of CELLS drawn by name and written, with its layout, elements and pin list."""
    found = {}
    for name, ports in CELLS:
        print(f"drawing {name}", flush=True)
        cell = catalog.build(name)
        paths = cell.write()
        layout, top = read(paths["gds"])
        found[name] = SimpleNamespace(cell=cell, paths=paths, layout=layout, top=top,
                                      elements=parse_spice(paths["spice"].read_text()),
                                      pins=json.loads(paths["pins"].read_text()))
    return found


def pin_box(pin):
    return db.Box(*(round(number * 1000) for number in pin["box"]))


def net_of(drawn, pin):
    """The met2 to met4 and their vias joined to a pin, grown until nothing more is reached.

    A via3 over capm joins met4 to the capacitor's top plate, not to met3, so it is left out.
    """
    metals = ("met2", "met3", "met4")
    vias = {"via2": ("met2", "met3"), "via3": ("met3", "met4")}
    layers = {name: region(drawn.layout, drawn.top, name) for name in metals + tuple(vias)}
    layers["via3"] = layers["via3"].not_interacting(region(drawn.layout, drawn.top, "capm"))
    reached = {name: db.Region() for name in layers}
    reached[pin["layer"]] = layers[pin["layer"]].interacting(db.Region(pin_box(pin)))
    while True:
        grown = dict(reached)
        for via, (lower, upper) in vias.items():
            grown[via] = layers[via].interacting(reached[lower]) + layers[via].interacting(reached[upper])
        for metal in metals:
            joined = [via for via, ends in vias.items() if metal in ends]
            grown[metal] = reached[metal] + sum((layers[metal].interacting(grown[via]) for via in joined), db.Region())
        grown = {name: shapes.merged() for name, shapes in grown.items()}
        if all((grown[name] ^ reached[name]).is_empty() for name in layers):
            return reached
        reached = grown


@pytest.mark.parametrize("name, ports", CELLS, ids=[name for name, ports in CELLS])
def test_cell_is_drawn_under_its_name_with_its_ports_in_order(drawn, name, ports):
    cell = drawn[name]
    assert cell.cell.name == name
    assert subckt_ports(cell.paths["spice"].read_text()) == ports
    assert [pin["name"] for pin in cell.pins["pins"]] == ports


def test_subcircuit_of_the_ratioed_array_worked_by_hand(drawn):
    # 1 + 2 + 4 = 7 units fill a 3 by 3 grid with 2 slots left; the dummy ring makes it 5 by 5,
    # so 25 units: 7 in the groups and 18 dummies with both plates on BOT
    elements = drawn["mim_w5_l5_g1x2x4_d1"].elements
    assert len(elements) == 25
    nets = [tuple(element["nets"]) for element in elements]
    assert nets == [("T1", "BOT")] + [("T2", "BOT")] * 2 + [("T3", "BOT")] * 4 + [("BOT", "BOT")] * 18
    assert [element["name"] for element in elements] == [f"XC{k}" for k in range(1, 8)] + [f"XDUM{k}" for k in range(1, 19)]
    for element in elements:
        assert element["model"] == MODEL
        assert element["params"] == {"w": "5", "l": "5"}


@pytest.mark.parametrize("name, ports", CELLS, ids=[name for name, ports in CELLS])
def test_layout_has_one_capm_for_each_element(drawn, name, ports):
    cell = drawn[name]
    assert len(boxes(region(cell.layout, cell.top, "capm"))) == len(cell.elements)


@pytest.mark.parametrize("name, ports", CELLS, ids=[name for name, ports in CELLS])
def test_each_group_pin_reaches_exactly_its_own_units(drawn, name, ports):
    cell = drawn[name]
    capm = region(cell.layout, cell.top, "capm")
    bottom = [pin for pin in cell.pins["pins"] if pin["name"] == "BOT"][0]
    bottom_metal = net_of(cell, bottom)["met4"]
    units = cell.pins["notes"]["units"]
    for pin in cell.pins["pins"]:
        if not pin["name"].startswith("T"):
            continue
        net = net_of(cell, pin)
        plates = capm.interacting(net["met4"])
        assert plates.count() == sum(1 for unit in units if unit["group"] == pin["name"]), pin["name"]
        assert (net["met4"] & bottom_metal).is_empty(), f"{pin['name']} is shorted to BOT"


def test_ratioed_groups_share_the_array_centre(drawn):
    offsets = drawn["mim_w5_l5_g1x2x4_d1"].pins["notes"]["centroid_offset_um"]
    assert offsets == {"T1": [0.0, 0.0], "T2": [0.0, 0.0], "T3": [0.0, 0.0]}


def test_array_without_ring_has_no_dummies(drawn):
    elements = drawn["mim_w2_l2_g1x1_d0"].elements
    assert [tuple(element["nets"]) for element in elements] == [("T1", "BOT"), ("T2", "BOT")]


@pytest.mark.parametrize("change, word", PAST, ids=[f"{word}={list(change.values())[0]}" for change, word in PAST])
def test_one_step_past_a_limit_is_refused_by_name(refused, change, word):
    params = dict(ACCEPTED, **change)
    print(f"asking for {params}", flush=True)
    refused(lambda: mim_array(**params), word)


def test_largest_unit_is_drawn():
    cell = mim_array(30, 30, [1], ring=False)
    assert cell.name == "mim_w30_l30_g1_d0"


@pytest.mark.parametrize("name", ["mim_w5_l5_g1x2x_d1", "mim_w5_l5_g1x2x4", "mim_w5_l5_g1x2x4_d2", "mim_w5_l_g1_d0"])
def test_garbled_name_is_refused(name):
    with pytest.raises(DrawError):
        catalog.build(name)


def test_name_not_written_the_library_way_is_refused():
    with pytest.raises(DrawError, match="mim_w5_l5_g01x2_d1"):
        catalog.build("mim_w5_l5_g01x2_d1")


def test_centroid_offsets_of_two_single_units_are_half_their_pitch(drawn):
    # Two groups of one unit side by side: each centroid lies half the capm pitch from the centre,
    # T1 to the left and T2 to the right, read here from the layout's capm
    cell = drawn["mim_w2_l2_g1x1_d0"]
    left, right = boxes(region(cell.layout, cell.top, "capm"))
    half = (right.center().x - left.center().x) / 2 / 1000
    assert right.center().y == left.center().y
    assert cell.pins["notes"]["centroid_offset_um"] == {"T1": [round(-half, 3), 0.0], "T2": [round(half, 3), 0.0]}


# Group lists with several odd counts, each in two orders
ODD_SHARING = [[1, 1, 2, 4, 8], [8, 4, 2, 1, 1], [3, 3], [1, 3], [3, 1], [1, 1, 1], [1, 1, 2, 4, 8, 16], [16, 8, 4, 2, 1, 1]]


@pytest.mark.parametrize("groups", ODD_SHARING, ids=["x".join(map(str, groups)) for groups in ODD_SHARING])
def test_a_unit_without_its_partner_sits_in_the_centre_row(groups):
    # A unit's stub and lane are set by its row, so a group holds its share of the wiring only if each of
    # its units off the centre row has its mirror partner in the same group
    columns, rows = grid_size(groups)
    owner = assign(groups, columns, rows)
    print(f"{groups}: {columns} by {rows}")
    for (c, r), key in owner.items():
        if key is not None and owner.get((columns - 1 - c, rows - 1 - r)) != key:
            assert 2 * r == rows - 1, f"unit of group {key + 1} at column {c}, row {r} has no partner and is off the centre row"
    assert sorted(key for key in owner.values() if key is not None) == sorted(
        index for index, count in enumerate(groups) for _ in range(count))


def test_a_lone_group_keeps_the_squarest_grid():
    assert grid_size([5]) == (3, 2)
    assert grid_size([1]) == (1, 1)


def test_ratioed_arrays_are_routed_in_shielded_lanes_and_a_lone_group_is_joined(drawn):
    assert drawn["mim_w5_l5_g1x2x4_d1"].pins["notes"]["routing"] == "shielded"
    assert drawn["mim_w2_l2_g1_d0"].pins["notes"]["routing"] == "joined"


# Ratioed arrays outside the sign-off list: odd counts, no ring, many groups, long and wide units
MORE = ["mim_w2_l2_g1x3_d0", "mim_w7_l2_g3x3_d0", "mim_w2_l2_g1x1x2x4x8x16_d1", "mim_w6_l4_g4x4_d0", "mim_w2_l5_g2x2x2_d0"]


@pytest.mark.parametrize("name", MORE)
def test_more_ratioed_arrays_reach_each_unit_from_its_pin(build, name):
    print(f"drawing {name}", flush=True)
    cell = catalog.build(name)
    paths = cell.write()
    layout, top = read(paths["gds"])
    drawn = SimpleNamespace(layout=layout, top=top, pins=json.loads(paths["pins"].read_text()))
    capm = region(layout, top, "capm")
    units = drawn.pins["notes"]["units"]
    bottom = net_of(drawn, [pin for pin in drawn.pins["pins"] if pin["name"] == "BOT"][0])["met4"]
    for pin in drawn.pins["pins"]:
        if pin["name"].startswith("T"):
            net = net_of(drawn, pin)
            assert capm.interacting(net["met4"]).count() == sum(1 for unit in units if unit["group"] == pin["name"])
            assert (net["met4"] & bottom).is_empty(), f"{pin['name']} is shorted to BOT"
