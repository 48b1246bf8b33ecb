"""MiM unit-capacitor array"""

import itertools
import json
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from gds import Nets, boxes, read, region, subckt_ports
from visal import catalog
from visal.magic import parse_spice
from visal.primitives import mim
from visal.primitives.mim import assign, grid_size, mim_array, unpaired
from visal.tech import DrawError

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Cell name, its ports
CELLS = [
    ("mim_w2_l2_g1_d0", ["T1", "BOT", "B"]),
    ("mim_w2_l2_g1x1_d0", ["T1", "T2", "BOT", "B"]),
    ("mim_w5_l5_g1x2x4_d1", ["T1", "T2", "T3", "BOT", "B"]),
    ("mim_w4_l3_g2x3_d1", ["T1", "T2", "BOT", "B"]),
    ("mim_w5_l5_g1x1x1x1_d1", ["T1", "T2", "T3", "T4", "BOT", "B"]),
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
ODD_SHARING = [[1, 1, 2, 4, 8], [8, 4, 2, 1, 1], [3, 3], [1, 3], [3, 1], [1, 1, 1], [1, 1, 2, 4, 8, 16], [16, 8, 4, 2, 1, 1],
               [1, 1, 1, 1], [1, 1, 1, 1, 1], [1, 1, 1, 1, 3], [3, 1, 1, 1, 1], [1, 1, 1, 3, 3], [3, 3, 1, 1, 1],
               [1, 3, 3, 3], [3, 3, 3, 1]]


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


# Pairing of every unit off the centre row, read from the drawn layout

ROOT = Path(__file__).resolve().parent.parent


def slot_owners(layout, top):
    """{(column, row): net of the unit's top plate}, the slots counted from the capm centres of the layout."""
    nets = Nets(layout, top)
    plates = boxes(region(layout, top, "capm"))
    xs = sorted({box.center().x for box in plates})
    ys = sorted({box.center().y for box in plates})
    return {(xs.index(box.center().x), ys.index(box.center().y)): nets.name("capm", box.center()) for box in plates}


def unpaired_in_layout(owners):
    """Units of a group off the centre row whose slot mirrored through the array's centre holds another net."""
    columns = max(c for c, r in owners) + 1
    rows = max(r for c, r in owners) + 1
    return sorted((slot, net) for slot, net in owners.items() if net.startswith("T") and 2 * slot[1] != rows - 1
                  and owners.get((columns - 1 - slot[0], rows - 1 - slot[1])) != net)


def met4_per_unit(drawn, owners):
    """Area of each group's met4 net, in um2, over its unit count."""
    per_unit = {}
    for pin in drawn.pins["pins"]:
        if pin["name"].startswith("T"):
            count = sum(1 for net in owners.values() if net == pin["name"])
            per_unit[pin["name"]] = net_of(drawn, pin)["met4"].area() / count / 1e6
    return per_unit


def test_four_single_units_lie_in_one_row_inside_the_ring(drawn):
    # 4 groups of 1 unit pair only where every unit lies in the centre row: a 4 by 1 grid, 6 by 3 with the ring.
    # Each unit's lane and stub are then set by the one row, so every group has the same met4.
    cell = drawn["mim_w5_l5_g1x1x1x1_d1"]
    owners = slot_owners(cell.layout, cell.top)
    print(f"slots read from the layout: {sorted(owners.items())}")
    assert sorted(owners) == [(c, r) for c in range(6) for r in range(3)]
    assert sorted(net for net in owners.values() if net.startswith("T")) == ["T1", "T2", "T3", "T4"]
    assert {slot[1] for slot, net in owners.items() if net.startswith("T")} == {1}
    assert {net for slot, net in owners.items() if not net.startswith("T")} == {"BOT"}
    assert unpaired_in_layout(owners) == []
    per_unit = met4_per_unit(cell, owners)
    print(f"met4 per unit (um2): {per_unit}")
    assert max(per_unit.values()) - min(per_unit.values()) < 1e-6


def test_four_single_units_on_the_old_three_by_three_grid_are_caught(monkeypatch, tmp_path):
    # The grid chosen before the pairing search widened: one group alone off the centre row. Reading the layout
    # must find it, and its met4 must differ from the other groups'.
    monkeypatch.setattr(mim, "grid_size", lambda groups: (3, 3))
    cell = mim_array(5, 5, [1, 1, 1, 1], ring=True)
    paths = cell.write(tmp_path)
    layout, top = read(paths["gds"])
    drawn = SimpleNamespace(layout=layout, top=top, pins=json.loads(paths["pins"].read_text()))
    owners = slot_owners(layout, top)
    lone = unpaired_in_layout(owners)
    print(f"unpaired on the planted grid: {lone}")
    assert len(lone) == 1
    per_unit = met4_per_unit(drawn, owners)
    print(f"met4 per unit (um2): {per_unit}")
    assert max(per_unit, key=per_unit.get) == lone[0][1]
    assert max(per_unit.values()) - min(per_unit.values()) > 1.0


def test_every_list_of_up_to_six_groups_of_one_to_four_units_is_paired():
    # Each list's grid must hold every unit of every group, with no unit off the centre row unpaired
    for length in range(2, 7):
        lists = list(itertools.product(range(1, 5), repeat=length))
        print(f"{len(lists)} lists of {length} groups", flush=True)
        for groups in lists:
            columns, rows = grid_size(list(groups))
            owner = assign(list(groups), columns, rows)
            assert unpaired(owner, columns, rows) == [], f"{groups} on {columns} by {rows}"
            assert sorted(key for key in owner.values() if key is not None) == sorted(
                index for index, count in enumerate(groups) for _ in range(count)), groups


# Grid of each group list drawn by signoff/primitives.toml, without the ring: the grids chosen before the pairing
# search was widened, and a single row for four groups of one unit
SIGNOFF_GRIDS = {(1,): (1, 1), (5,): (3, 2), (1, 1): (2, 1), (1, 1, 1): (3, 1), (2, 2): (2, 2), (2, 3): (3, 3),
                 (1, 2, 4): (3, 3), (1, 1, 2, 4, 8): (6, 3), (1, 1, 1, 1): (4, 1)}


def test_signoff_arrays_keep_their_grids():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    lists = {tuple(int(count) for count in match[1].split("x"))
             for name in config["library"]["cells"] if (match := re.fullmatch(r"mim_w\w+_l\w+_g([\dx]+)_d\d", name))}
    print(f"group lists of the sign-off arrays: {sorted(lists)}")
    assert lists == set(SIGNOFF_GRIDS)
    for groups, size in SIGNOFF_GRIDS.items():
        assert grid_size(list(groups)) == size, groups


@pytest.mark.parametrize("groups, size", [([1, 1, 1, 1, 3], (5, 3)), ([3, 1, 1, 1, 1], (5, 3)),
                                          ([1, 1, 1, 1, 1], (5, 1))])
def test_longer_grids_are_searched_squarest_first(groups, size):
    # Five odd groups need five slots in the centre row; with a group of 3, whose other two units pair off it,
    # a 5 by 3 grid is squarer than a row of 7. Five single units fill a row of 5.
    assert grid_size(groups) == size


def test_a_list_that_no_grid_pairs_is_refused_by_name(refused, monkeypatch):
    # No list of whole counts is unpaired on a single row, so a dealer that leaves one unit in the top left corner
    # and nothing else is planted to reach the refusal
    monkeypatch.setattr(mim, "assign", lambda groups, columns, rows: {(0, rows - 1): 0})
    refused(lambda: mim_array(5, 5, [1, 1, 1, 1], ring=True), "groups")
    with pytest.raises(DrawError, match=re.escape("groups = [1, 1, 1, 1]")):
        grid_size([1, 1, 1, 1])
