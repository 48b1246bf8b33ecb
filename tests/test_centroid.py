"""Common-centroid pair"""

import pytest

from gds import columns, fingers, region, subckt_ports
from visal import tech
from visal.catalog import build
from visal.primitives.centroid import centroid_pair, unit_order
from visal.route import tracks_needed_um
from visal.tech import DrawError

ONE_ROW = "ccpair_nfet_01v8_lvt_w2_l1_u2_r1"
QUAD = "ccpair_pfet_01v8_lvt_w2_l1_u2_r2"
TWO_ROWS = "ccpair_nfet_01v8_w1p12_l0p26_u4_r2"


def cached(build):
    return set((build / "devices").rglob("*"))


def centroid(labels, label):
    spots = [(x, y) for y, row in enumerate(labels) for x, found in enumerate(row) if found == label]
    return (sum(x for x, y in spots) / len(spots), sum(y for x, y in spots) / len(spots))


# Expected orders, written out from the pattern ABBA and its mirror
@pytest.mark.parametrize("units, rows, expected", [
    (2, 1, ["ABBA"]),
    (4, 1, ["ABBAABBA"]),
    (2, 2, ["AB", "BA"]),
    (4, 2, ["ABBA", "BAAB"]),
    (6, 2, ["ABBAAB", "BAABBA"]),
])
def test_unit_order(units, rows, expected):
    print(f"units {units}, rows {rows}", flush=True)
    order = unit_order(units, rows)
    assert ["".join(row) for row in order] == expected
    assert centroid(order, "A") == centroid(order, "B")


def expected_gates(order):
    """Gate net of each finger of each row: a dummy on the ring at each end, two fingers a unit."""
    return [["B"] + [f"G{label}" for label in row for _ in range(2)] + ["B"] for row in order]


def expected_columns(order):
    return [["S", "S"] + [net for label in row for net in (f"D{label}", "S")] + ["S"] for row in order]


@pytest.mark.parametrize("name, units, rows", [(ONE_ROW, 2, 1), (QUAD, 2, 2), (TWO_ROWS, 4, 2)])
def test_layout_rows_follow_the_order(draw_cell, name, units, rows):
    print(f"drawing {name}", flush=True)
    drawn = draw_cell(name)
    order = unit_order(units, rows)
    assert fingers(drawn.layout, drawn.top) == expected_gates(order)
    assert columns(drawn.layout, drawn.top) == expected_columns(order)


@pytest.mark.parametrize("name, device, units, rows", [(ONE_ROW, "nfet_01v8_lvt", 2, 1), (QUAD, "pfet_01v8_lvt", 2, 2)])
def test_subcircuit_has_two_fingers_a_unit_and_a_dummy_at_each_row_end(draw_cell, name, device, units, rows):
    drawn = draw_cell(name)
    assert subckt_ports(drawn.paths["spice"].read_text()) == ["DA", "DB", "GA", "GB", "S", "B"]
    nets = [tuple(element["nets"]) for element in drawn.elements]
    assert nets.count(("DA", "GA", "S", "B")) == 2 * units
    assert nets.count(("DB", "GB", "S", "B")) == 2 * units
    assert nets.count(("S", "B", "S", "B")) == 2 * rows
    assert len(nets) == 4 * units + 2 * rows
    assert {element["model"] for element in drawn.elements} == {tech.DEVICES[device].model}


def test_pmos_rows_share_one_nwell_over_the_ring(draw_cell):
    drawn = draw_cell(QUAD)
    nwell = region(drawn.layout, drawn.top, "nwell")
    assert nwell.count() == 1
    assert (region(drawn.layout, drawn.top, "tap") - nwell).is_empty()


@pytest.mark.parametrize("units", [3, 0, 1])
def test_units_must_be_even_and_at_least_two(units):
    with pytest.raises(DrawError, match=r"\bunits\b"):
        centroid_pair("nfet_01v8_lvt", 2, 1, units, 1)


@pytest.mark.parametrize("rows", [0, 3])
def test_rows_must_be_one_or_two(rows):
    with pytest.raises(DrawError, match=r"\brows\b"):
        centroid_pair("nfet_01v8_lvt", 2, 1, 2, rows)


def test_w_below_three_tracks_is_refused_and_nothing_is_cached(build):
    before = cached(build)
    with pytest.raises(DrawError, match=r"\bw\b.*too narrow"):
        centroid_pair("nfet_01v8_lvt", round(tracks_needed_um(3) - 0.01, 2), 1, 2, 2)
    assert cached(build) == before


def test_l_below_both_side_contacts_is_refused_and_nothing_is_cached(build):
    before = cached(build)
    with pytest.raises(DrawError, match=r"\bl\b.*too short"):
        centroid_pair("nfet_01v8_lvt", 2, 0.25, 2, 1)
    assert cached(build) == before


def test_non_mos_device_is_refused():
    with pytest.raises(DrawError, match="cap_mim_m3_1"):
        centroid_pair("cap_mim_m3_1", 2, 1, 2, 1)


@pytest.mark.parametrize("name", ["ccpair_nfet_01v8_w2_l1_u2", "ccpair_nfet_01v8_w2_l1_r1_u2"])
def test_garbled_name_is_refused(name):
    with pytest.raises(DrawError, match=name):
        build(name)
