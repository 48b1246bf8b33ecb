"""Device row"""

import json

import pytest

from gds import boxes, covers, labels, read, region, subckt_ports
from visal import catalog, tech
from visal.magic import parse_spice
from visal.primitives.row import device_row
from visal.tech import DrawError

# name: devices, spacing
ROWS = {
    "smallest": ([("nfet_01v8", 0.42, 0.15, 1)] * 2, None),
    "nmos switches": ([("nfet_01v8", 2, 0.15, 1), ("nfet_01v8", 1, 0.15, 1), ("nfet_01v8_lvt", 2, 0.15, 1)], 0.5),
    "pmos mixed": ([("pfet_01v8", 1, 0.15, 1), ("pfet_01v8_lvt", 2, 0.35, 1), ("pfet_01v8", 0.42, 0.15, 1)], 0.27),
    "two fingers": ([("nfet_01v8", 1, 0.15, 1), ("nfet_01v8_lvt", 2, 1, 2)], 0.5),
}
SMALL = ("nfet_01v8", 0.42, 0.15, 1)


@pytest.fixture(scope="module")
def rows(build):
    """Each row of ROWS, written, with its layout, elements and pin list."""
    found = {}
    for key, (devices, spacing) in ROWS.items():
        print(f"drawing row {key}", flush=True)
        cell = device_row(devices, spacing)
        paths = cell.write()
        layout, top = read(paths["gds"])
        found[key] = {"cell": cell, "paths": paths, "layout": layout, "top": top,
                      "elements": parse_spice(paths["spice"].read_text()),
                      "pins": json.loads(paths["pins"].read_text())}
    return found


def ports(count):
    return [f"{name}{k}" for k in range(1, count + 1) for name in ("D", "G", "S")] + ["B"]


def cached(build):
    """Everything cached under the build folder's devices."""
    return set((build / "devices").rglob("*"))


def refused(build, devices, spacing, word):
    """The row is refused with a message naming word, and nothing new is cached."""
    before = cached(build)
    with pytest.raises(DrawError, match=rf"\b{word}\b") as error:
        device_row(devices, spacing)
    print(error.value, flush=True)
    assert cached(build) == before


@pytest.mark.parametrize("key", ROWS)
def test_row_is_drawn_under_its_name_with_ports_in_order(rows, key):
    drawn = rows[key]
    name = drawn["cell"].name
    assert catalog.build(name).name == name
    expected = ports(len(ROWS[key][0]))
    assert subckt_ports(drawn["paths"]["spice"].read_text()) == expected
    assert [pin["name"] for pin in drawn["pins"]["pins"]] == expected


def test_smallest_row_takes_the_smallest_spacing_in_its_name(rows):
    assert rows["smallest"]["cell"].name == "row_s0p27_nfet_01v8_w0p42_l0p15_nf1_nfet_01v8_w0p42_l0p15_nf1"


@pytest.mark.parametrize("key", ROWS)
def test_diffusions_share_a_centre_line_and_keep_the_spacing(rows, key):
    devices, spacing = ROWS[key]
    drawn = rows[key]
    diffs = boxes(region(drawn["layout"], drawn["top"], "diff"))
    assert len(diffs) == len(devices)
    assert len({box.center().y for box in diffs}) == 1
    gaps = {following.left - this.right for this, following in zip(diffs, diffs[1:])}
    assert gaps == {round((spacing or 0.27) * 1000)}


@pytest.mark.parametrize("key", ROWS)
def test_one_closed_tap_ring_encloses_the_row(rows, key):
    drawn = rows[key]
    tap = region(drawn["layout"], drawn["top"], "tap")
    assert tap.count() == 1 and list(tap.each())[0].holes() == 1
    assert (region(drawn["layout"], drawn["top"], "diff") - tap.holes()).is_empty()


@pytest.mark.parametrize("key", ROWS)
def test_pmos_row_sits_in_one_nwell_and_nmos_row_in_none(rows, key):
    drawn = rows[key]
    nwell = region(drawn["layout"], drawn["top"], "nwell")
    if ROWS[key][0][0][0].startswith("pfet"):
        assert nwell.count() == 1
        assert (region(drawn["layout"], drawn["top"], "tap").hulls() - nwell).is_empty()
    else:
        assert nwell.is_empty()


@pytest.mark.parametrize("key", ROWS)
def test_each_pin_is_labelled_on_its_conductor(rows, key):
    drawn = rows[key]
    texts = labels(drawn["layout"], drawn["top"])
    for pin in drawn["pins"]["pins"]:
        metal = region(drawn["layout"], drawn["top"], pin["layer"])
        assert [text for text, conductor, point in texts
                if text == pin["name"] and conductor == pin["layer"] and covers(metal, point)], pin


@pytest.mark.parametrize("key", ROWS)
def test_subcircuit_has_one_element_a_finger(rows, key):
    devices, spacing = ROWS[key]
    written = [(element["model"], element["nets"], float(element["params"]["w"]), float(element["params"]["l"]))
               for element in rows[key]["elements"]]
    expected = [(tech.DEVICES[device].model, [f"D{k}", f"G{k}", f"S{k}", "B"], w, l)
                for k, (device, w, l, fingers) in enumerate(devices, 1) for _ in range(fingers)]
    assert written == expected


def test_subcircuit_worked_by_hand(rows):
    # An nfet_01v8 of one finger, then an nfet_01v8_lvt of two: three elements, the last two on D2 G2 S2
    assert rows["two fingers"]["paths"]["spice"].read_text().splitlines()[1:] == [
        ".subckt row_s0p5_nfet_01v8_w1_l0p15_nf1_nfet_01v8_lvt_w2_l1_nf2 D1 G1 S1 D2 G2 S2 B",
        "XM1 D1 G1 S1 B sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "XM2 D2 G2 S2 B sky130_fd_pr__nfet_01v8_lvt w=2 l=1",
        "XM3 D2 G2 S2 B sky130_fd_pr__nfet_01v8_lvt w=2 l=1",
        ".ends",
    ]


def test_two_fingers_are_joined_by_two_met2_straps(rows):
    drawn = rows["two fingers"]
    pins = {pin["name"]: pin["layer"] for pin in drawn["pins"]["pins"]}
    assert (pins["S1"], pins["D1"], pins["S2"], pins["D2"]) == ("met1", "met1", "met2", "met2")
    assert region(drawn["layout"], drawn["top"], "met2").count() == 2


def test_spacing_at_the_limit_is_drawn(build):
    assert device_row([SMALL, SMALL], 0.27).name == "row_s0p27_nfet_01v8_w0p42_l0p15_nf1_nfet_01v8_w0p42_l0p15_nf1"


@pytest.mark.parametrize("devices, spacing, word", [
    ([SMALL, SMALL], 0.265, "spacing"),
    ([SMALL, SMALL], 0.2725, "spacing"),
    ([], None, "devices"),
    ([SMALL, ("pfet_01v8", 0.42, 0.15, 1)], None, "pfet_01v8"),
    ([SMALL, ("cap_mim_m3_1", 2, 2, 1)], None, "cap_mim_m3_1"),
    ([("nfet_01v8", 0.41, 0.15, 1)], None, "w"),
    ([("nfet_01v8", 0.42, 0.14, 1)], None, "l"),
    ([("pfet_01v8_lvt", 0.42, 0.34, 1)], None, "l"),
    ([("nfet_01v8", 0.42, 0.15, 0)], None, "nf"),
    ([("nfet_01v8", "0.42", 0.15, 1)], None, "w"),
    ([SMALL, ("nfet_01v8", 0.71, 0.26, 2)], None, "w"),
    ([SMALL, ("nfet_01v8", 0.72, 0.25, 2)], None, "l"),
], ids=["spacing-below", "spacing-off-grid", "empty", "mixed", "not-mos", "w-below", "l-below",
        "lvt-pmos-l-below", "nf-zero", "w-not-a-number", "two-fingers-w-below", "two-fingers-l-below"])
def test_one_step_past_a_limit_is_refused_by_name(build, devices, spacing, word):
    refused(build, devices, spacing, word)


def test_mixed_polarities_name_every_device(build):
    with pytest.raises(DrawError, match=r"nfet_01v8 \(NMOS\), pfet_01v8_lvt \(PMOS\)"):
        device_row([SMALL, ("pfet_01v8_lvt", 1, 0.35, 1)])


@pytest.mark.parametrize("name", ["row_s0p27", "row_s0p27_nfet_01v8_w1_l0p15", "row_nfet_01v8_w1_l0p15_nf1",
                                  "row_s0p27_nfet_01v8_w1_l0p15_nf1_cap_mim_m3_1_w2_l2"])
def test_garbled_name_is_refused(name):
    with pytest.raises(DrawError, match=name):
        catalog.build(name)


def test_name_not_written_the_library_way_is_refused():
    with pytest.raises(DrawError, match="not written the library's way"):
        catalog.build("row_s0p270_nfet_01v8_w0p42_l0p15_nf1")
