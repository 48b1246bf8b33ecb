"""Ratioed mirror"""

import pytest

from gds import columns, fingers, subckt_ports
from visal import tech
from visal.catalog import build
from visal.primitives.mirror import ratioed_mirror, unit_order
from visal.route import tracks_needed_um
from visal.tech import DrawError

ONE_TO_EIGHT = "mirror_nfet_01v8_w2_l1_r1x8_d1"
BINARY = "mirror_pfet_01v8_lvt_w2_l1_r1x2x4_d2"


def cached(build):
    return set((build / "devices").rglob("*"))


# Expected orders, written out from the rule: odd units take the centre or an inner pair, whole pairs go out in turn
@pytest.mark.parametrize("ratios, expected", [
    ([1, 1], [1, 2]),
    ([1, 2], [2, 1, 2]),
    ([1, 4], [2, 2, 1, 2, 2]),
    ([1, 8], [2, 2, 2, 2, 1, 2, 2, 2, 2]),
    ([1, 2, 4], [3, 2, 3, 1, 3, 2, 3]),
    ([1, 3], [2, 1, 2, 2]),
])
def test_unit_order(ratios, expected):
    print(f"ratios {ratios}", flush=True)
    assert unit_order(ratios) == expected


@pytest.mark.parametrize("ratios", [[1, 8], [1, 2, 4], [2, 2]])
def test_every_output_is_centred_where_the_counts_allow(ratios):
    order = unit_order(ratios)
    centre = (len(order) - 1) / 2
    for output in range(1, len(ratios) + 1):
        spots = [index for index, found in enumerate(order) if found == output]
        assert sum(spots) / len(spots) == centre, (output, order)


@pytest.mark.parametrize("name, ratios, dummies", [(ONE_TO_EIGHT, [1, 8], 1), (BINARY, [1, 2, 4], 2)])
def test_layout_row_follows_the_order(draw_cell, name, ratios, dummies):
    print(f"drawing {name}", flush=True)
    drawn = draw_cell(name)
    order = unit_order(ratios)
    units = 2 * sum(ratios)
    assert fingers(drawn.layout, drawn.top) == [["B"] * dummies + ["G"] * units + ["B"] * dummies]
    expected = ["S"] * (dummies + 1) + [net for output in order for net in (f"D{output}", "S")] + ["S"] * dummies
    assert columns(drawn.layout, drawn.top) == [expected]


@pytest.mark.parametrize("name, device, ratios, dummies", [(ONE_TO_EIGHT, "nfet_01v8", [1, 8], 1),
                                                           (BINARY, "pfet_01v8_lvt", [1, 2, 4], 2)])
def test_subcircuit_has_two_fingers_a_unit(draw_cell, name, device, ratios, dummies):
    drawn = draw_cell(name)
    outputs = [f"D{k}" for k in range(1, len(ratios) + 1)]
    assert subckt_ports(drawn.paths["spice"].read_text()) == outputs + ["G", "S", "B"]
    nets = [tuple(element["nets"]) for element in drawn.elements]
    for output, count in zip(outputs, ratios):
        assert nets.count((output, "G", "S", "B")) == 2 * count
    assert nets.count(("S", "B", "S", "B")) == 2 * dummies
    assert len(nets) == 2 * sum(ratios) + 2 * dummies
    assert {element["model"] for element in drawn.elements} == {tech.DEVICES[device].model}


@pytest.mark.parametrize("ratios", [[1], [1, 0], [1, -2]])
def test_ratios_need_two_outputs_of_a_unit_or_more(ratios):
    with pytest.raises(DrawError, match=r"\bratios\b"):
        ratioed_mirror("nfet_01v8", 2, 1, ratios)


def test_negative_dummies_are_refused():
    with pytest.raises(DrawError, match=r"\bdummies\b"):
        ratioed_mirror("nfet_01v8", 2, 1, [1, 2], dummies=-1)


@pytest.mark.parametrize("ratios", [[1, 1], [1, 2, 4]])
def test_w_below_the_tracks_of_its_outputs_is_refused_and_nothing_is_cached(build, ratios):
    tracks = 1 + len(ratios)
    before = cached(build)
    with pytest.raises(DrawError, match=rf"\bw\b.*{tracks} met2 tracks"):
        ratioed_mirror("nfet_01v8", round(tracks_needed_um(tracks) - 0.01, 2), 1, ratios)
    assert cached(build) == before


def test_l_below_both_side_contacts_is_refused_and_nothing_is_cached(build):
    before = cached(build)
    with pytest.raises(DrawError, match=r"\bl\b.*too short"):
        ratioed_mirror("nfet_01v8", 2, 0.25, [1, 2])
    assert cached(build) == before


@pytest.mark.parametrize("name", ["mirror_nfet_01v8_w2_l1_r1x8", "mirror_nfet_01v8_w2_l1_r1xx8_d1"])
def test_garbled_name_is_refused(name):
    with pytest.raises(DrawError, match=name):
        build(name)
