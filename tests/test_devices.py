"""Standalone device cells"""

import pytest

from gds import covers, labels, read, region, subckt_ports
from visal import tech
from visal.magic import parse_spice

CASES = [
    ("nfet_01v8", {"w": 1, "l": 0.15, "nf": 1}),
    ("nfet_01v8_lvt", {"w": 2, "l": 1, "nf": 2}),
    ("pfet_01v8", {"w": 1.5, "l": 0.18, "nf": 1}),
    ("pfet_01v8_lvt", {"w": 4, "l": 0.5, "nf": 1}),
    ("cap_mim_m3_1", {"w": 3, "l": 2}),
    ("cap_mim_m3_1", {"w": 2, "l": 3}),
    ("res_xhigh_po_0p69", {"l": 2.5}),
    ("pnp_05v5", {"size": "W0p68L0p68"}),
    ("pnp_05v5", {"size": "W3p40L3p40"}),
]
# The cell's ports, as the README gives them
PORTS = {
    "nfet_01v8": ["D", "G", "S", "B"],
    "nfet_01v8_lvt": ["D", "G", "S", "B"],
    "pfet_01v8": ["D", "G", "S", "B"],
    "pfet_01v8_lvt": ["D", "G", "S", "B"],
    "cap_mim_m3_1": ["TOP", "BOT", "B"],
    "res_xhigh_po_0p69": ["R1", "R2", "B"],
    "pnp_05v5": ["C", "B", "E"],
}
IDS = [f"{name}-{'-'.join(f'{key}{value}' for key, value in params.items())}" for name, params in CASES]


def kit_model(name, params):
    model = tech.DEVICES[name].model
    return f"{model}_{params['size']}" if "size" in params else model


@pytest.mark.parametrize("name, params", CASES, ids=IDS)
def test_extracted_netlist_holds_the_asked_device(draw, name, params):
    elements = draw(name, **params).generated.elements
    found = [element for element in elements if element["model"] == kit_model(name, params)]
    assert len(found) == params.get("nf", 1), found
    for element in found:
        for key in ("w", "l"):
            if key in params:
                assert float(element["params"][key]) == pytest.approx(params[key]), (key, element)


@pytest.mark.parametrize("name, params", CASES, ids=IDS)
def test_each_port_is_labelled_on_its_conductor(draw, name, params):
    drawn = draw(name, **params)
    layout, top = read(drawn.paths["gds"])
    texts = labels(layout, top)
    for port in PORTS[name]:
        on_metal = [conductor for text, conductor, point in texts
                    if text == port and covers(region(layout, top, conductor), point)]
        assert on_metal, f"port {port} has no label on a shape of its conductor"


@pytest.mark.parametrize("name, params", CASES, ids=IDS)
def test_written_subcircuit_lists_the_ports(draw, name, params):
    drawn = draw(name, **params)
    assert subckt_ports(drawn.paths["spice"].read_text()) == PORTS[name]


def test_two_fingers_are_two_devices_extracted_and_written(draw):
    drawn = draw("nfet_01v8_lvt", w=2, l=1, nf=2)
    model = tech.DEVICES["nfet_01v8_lvt"].model
    extracted = [element for element in drawn.generated.elements if element["model"] == model]
    written = [element for element in parse_spice(drawn.paths["spice"].read_text()) if element["model"] == model]
    assert len(extracted) == 2
    assert len(written) == 2
    assert all(element["nets"] == ["D", "G", "S", "B"] for element in written)
