"""Parameter limits"""

import re

import pytest

from visal import magic, tech
from visal.primitives.device import device_cell
from visal.tech import DrawError

# The kit's limits, from its Magic script: nfet_01v8 w 0.42 and l 0.15 at least, pfet_01v8_lvt l 0.35,
# cap_mim_m3_1 w from 2 to 30, res_xhigh_po_0p69 l 0.5, and pnp_05v5 only as W0p68L0p68 and W3p40L3p40.
# The library's own limit on res_xhigh_po_0p69 is l 0.51, where Magic's DRC deck passes the body.
# Each case: device, parameters, words that the message must hold
BAD = [
    pytest.param("nfet_01v8", {"w": 0.41, "l": 0.5}, ["w", "0.41"], id="nfet_01v8-w0.41"),
    pytest.param("nfet_01v8", {"w": 1, "l": 0.14}, ["l", "0.14"], id="nfet_01v8-l0.14"),
    pytest.param("pfet_01v8_lvt", {"w": 1, "l": 0.34}, ["l", "0.34"], id="pfet_01v8_lvt-l0.34"),
    pytest.param("nfet_01v9", {"w": 1, "l": 0.15}, ["device", "nfet_01v9"], id="unknown-device"),
    pytest.param("nfet_01v8", {"w": 1, "l": 0.15, "nf": 0}, ["nf", "0"], id="nf0"),
    pytest.param("nfet_01v8", {"w": 1, "l": 0.15, "nf": 1.5}, ["nf", "1.5"], id="nf1.5"),
    pytest.param("nfet_01v8", {"w": 1, "l": 0.15, "kit": "nokit"}, ["kit", "nokit"], id="kit-nokit"),
    pytest.param("cap_mim_m3_1", {"w": 1.99, "l": 2}, ["w", "1.99"], id="cap-w1.99"),
    pytest.param("cap_mim_m3_1", {"w": 30.01, "l": 2}, ["w", "30.01"], id="cap-w30.01"),
    pytest.param("res_xhigh_po_0p69", {"l": 0.49}, ["l", "0.49"], id="res-l0.49"),
    pytest.param("res_xhigh_po_0p69", {"l": 0.5}, ["l", "0.5", "0.51", "P+ poly.1a"], id="res-l0.5"),
    pytest.param("pnp_05v5", {"size": "W1p00L1p00"}, ["size", "W1p00L1p00"], id="pnp-W1p00L1p00"),
    pytest.param("nfet_01v8", {"l": 0.15}, ["w", "missing"], id="mos-w-missing"),
    pytest.param("nfet_01v8", {"w": "wide", "l": 0.15}, ["w", "wide"], id="mos-w-not-a-number"),
    pytest.param("nfet_01v8", {"w": 1, "l": 0.15, "size": "W0p68L0p68"}, ["size"], id="mos-unknown-parameter"),
    pytest.param("pnp_05v5", {"size": "W0p68L0p68", "w": 1}, ["w"], id="pnp-unknown-parameter"),
]

# device, parameters, the parameter at its limit
GOOD = [
    pytest.param("nfet_01v8", {"w": 0.42, "l": 0.5}, "w", id="nfet_01v8-w0.42"),
    pytest.param("nfet_01v8", {"w": 1, "l": 0.15}, "l", id="nfet_01v8-l0.15"),
    pytest.param("pfet_01v8_lvt", {"w": 1, "l": 0.35}, "l", id="pfet_01v8_lvt-l0.35"),
    pytest.param("cap_mim_m3_1", {"w": 2, "l": 3}, "w", id="cap-w2"),
    pytest.param("cap_mim_m3_1", {"w": 30, "l": 2}, "w", id="cap-w30"),
    pytest.param("res_xhigh_po_0p69", {"l": 0.51}, "l", id="res-l0.51"),
]


def assert_names(error, words):
    for word in words:
        assert re.search(rf"\b{re.escape(word)}\b", str(error)), f"{word!r} not in: {error}"


def kept(build):
    """Everything cached or written under the build folder."""
    return {path for folder in ("devices", "gds", "spice", "pins") for path in (build / folder).rglob("*")}


@pytest.mark.parametrize("name, params, words", BAD)
def test_bad_parameter_is_named_and_nothing_is_kept(build, name, params, words):
    before = kept(build)
    with pytest.raises(DrawError) as refused:
        device_cell(name, **params).write()
    assert_names(refused.value, words)
    assert kept(build) == before


@pytest.mark.parametrize("name, params, key", GOOD)
def test_parameter_at_its_limit_is_drawn(draw, name, params, key):
    drawn = draw(name, **params)
    assert drawn.paths["gds"].is_file()
    model = tech.DEVICES[name].model
    extracted = [element for element in drawn.generated.elements if element["model"] == model]
    assert [float(element["params"][key]) for element in extracted] == [pytest.approx(params[key])]


# The generator centres each device, so a size that is an odd multiple of 5 nm has half-sizes off the grid
OFF_GRID = [
    pytest.param("nfet_01v8", {"w": 1.005, "l": 0.15}, "w", id="nfet_01v8-w1.005"),
    pytest.param("nfet_01v8", {"w": 1, "l": 0.155}, "l", id="nfet_01v8-l0.155"),
    pytest.param("cap_mim_m3_1", {"w": 2.005, "l": 2}, "w", id="cap-w2.005"),
    pytest.param("res_xhigh_po_0p69", {"l": 1.005}, "l", id="res-l1.005"),
]


@pytest.mark.parametrize("name, params, key", OFF_GRID)
def test_size_off_the_drawing_grid_is_refused_or_drawn_as_asked(build, name, params, key):
    before = kept(build)
    try:
        generated = magic.device(name, **params)
    except DrawError as refused:
        assert_names(refused, [key])
        assert kept(build) == before
    else:
        model = tech.DEVICES[name].model
        drawn = [float(element["params"][key]) for element in generated.elements if element["model"] == model]
        assert drawn == [pytest.approx(params[key])]


# The library's own limits on a MOS cell with joined fingers: two met2 straps need w of at least 0.72,
# and the gate contacts must all lie on one side, which the generator gives from l = 0.26
@pytest.mark.parametrize("params, words", [
    pytest.param({"w": 0.71, "l": 1, "nf": 2}, ["w", "0.71"], id="nf2-w0.71"),
    pytest.param({"w": 2, "l": 0.25, "nf": 2}, ["l", "0.25"], id="nf2-l0.25"),
])
def test_joined_fingers_past_the_library_limits_are_refused(build, params, words):
    before = kept(build)
    with pytest.raises(DrawError) as refused:
        device_cell("nfet_01v8", **params)
    assert_names(refused.value, words)
    assert kept(build) == before


@pytest.mark.parametrize("params", [
    pytest.param({"w": 0.72, "l": 1, "nf": 2}, id="nf2-w0.72"),
    pytest.param({"w": 2, "l": 0.26, "nf": 2}, id="nf2-l0.26"),
])
def test_joined_fingers_at_the_library_limits_are_drawn(draw, params):
    assert draw("nfet_01v8", **params).paths["gds"].is_file()
