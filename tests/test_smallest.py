"""Smallest accepted sizes in the sign-off grid"""

import re
import tomllib
from pathlib import Path

import pytest

from visal.catalog import build
from visal.primitives.centroid import centroid_pair
from visal.primitives.device import device_cell
from visal.primitives.mim import mim_array
from visal.primitives.mirror import ratioed_mirror
from visal.primitives.resistor import resistor_string
from visal.primitives.row import device_row
from visal.primitives.pair import interdigitated_pair
from visal.tech import DrawError

PRIMITIVES = Path(__file__).parent.parent / "signoff" / "primitives.toml"

# Cell name, how it is drawn, its parameters, and the step past each limit with the word the refusal must name
SMALLEST = [
    ("dev_nfet_01v8_w0p42_l0p15_nf1", "nfet_01v8", {"w": 0.42, "l": 0.15, "nf": 1}, {"w": 0.41, "l": 0.14}),
    ("dev_nfet_01v8_lvt_w0p42_l0p15_nf1", "nfet_01v8_lvt", {"w": 0.42, "l": 0.15, "nf": 1}, {"w": 0.41, "l": 0.14}),
    ("dev_pfet_01v8_w0p42_l0p15_nf1", "pfet_01v8", {"w": 0.42, "l": 0.15, "nf": 1}, {"w": 0.41, "l": 0.14}),
    ("dev_pfet_01v8_lvt_w0p42_l0p35_nf1", "pfet_01v8_lvt", {"w": 0.42, "l": 0.35, "nf": 1}, {"w": 0.41, "l": 0.34}),
    ("dev_nfet_01v8_w0p72_l0p26_nf2", "nfet_01v8", {"w": 0.72, "l": 0.26, "nf": 2}, {"w": 0.71, "l": 0.25}),
    ("dev_nfet_01v8_lvt_w0p72_l0p26_nf2", "nfet_01v8_lvt", {"w": 0.72, "l": 0.26, "nf": 2}, {"w": 0.71, "l": 0.25}),
    ("dev_pfet_01v8_w0p72_l0p26_nf2", "pfet_01v8", {"w": 0.72, "l": 0.26, "nf": 2}, {"w": 0.71, "l": 0.25}),
    ("dev_pfet_01v8_lvt_w0p72_l0p35_nf2", "pfet_01v8_lvt", {"w": 0.72, "l": 0.35, "nf": 2}, {"w": 0.71, "l": 0.34}),
    ("dev_cap_mim_m3_1_w2_l2", "cap_mim_m3_1", {"w": 2, "l": 2}, {"w": 1.99, "l": 1.99}),
    ("dev_res_xhigh_po_0p69_l0p51", "res_xhigh_po_0p69", {"l": 0.51}, {"l": 0.5}),
    ("pair_nfet_01v8_w1p12_l0p26_f2", "nfet_01v8", {"w": 1.12, "l": 0.26, "fingers": 2},
     {"w": 1.11, "l": 0.25, "fingers": 1}),
    ("pair_nfet_01v8_lvt_w1p12_l0p26_f2", "nfet_01v8_lvt", {"w": 1.12, "l": 0.26, "fingers": 2},
     {"w": 1.11, "l": 0.25, "fingers": 1}),
    ("pair_pfet_01v8_w1p12_l0p26_f2", "pfet_01v8", {"w": 1.12, "l": 0.26, "fingers": 2},
     {"w": 1.11, "l": 0.25, "fingers": 1}),
    ("pair_pfet_01v8_lvt_w1p12_l0p35_f2", "pfet_01v8_lvt", {"w": 1.12, "l": 0.35, "fingers": 2},
     {"w": 1.11, "l": 0.34, "fingers": 1}),
    ("dev_cap_mim_m3_1_w30_l30", "cap_mim_m3_1", {"w": 30, "l": 30}, {"w": 30.01, "l": 30.01}),
    ("ccpair_nfet_01v8_w1p12_l0p26_u2_r1", "nfet_01v8", {"w": 1.12, "l": 0.26, "units": 2, "rows": 1},
     {"w": 1.11, "l": 0.25, "units": 1, "rows": 0}),
    ("ccpair_nfet_01v8_lvt_w1p12_l0p26_u2_r2", "nfet_01v8_lvt", {"w": 1.12, "l": 0.26, "units": 2, "rows": 2},
     {"w": 1.11, "l": 0.25, "units": 1, "rows": 3}),
    ("ccpair_pfet_01v8_w1p12_l0p26_u2_r1", "pfet_01v8", {"w": 1.12, "l": 0.26, "units": 2, "rows": 1},
     {"w": 1.11, "l": 0.25, "units": 1}),
    ("ccpair_pfet_01v8_lvt_w1p12_l0p35_u2_r2", "pfet_01v8_lvt", {"w": 1.12, "l": 0.35, "units": 2, "rows": 2},
     {"w": 1.11, "l": 0.34, "units": 1}),
    ("mirror_nfet_01v8_w1p12_l0p26_r1x1_d0", "nfet_01v8", {"w": 1.12, "l": 0.26, "ratios": [1, 1], "dummies": 0},
     {"w": 1.11, "l": 0.25, "ratios": [1], "dummies": -1}),
    ("mirror_nfet_01v8_lvt_w1p12_l0p26_r1x1_d0", "nfet_01v8_lvt", {"w": 1.12, "l": 0.26, "ratios": [1, 1], "dummies": 0},
     {"w": 1.11, "l": 0.25}),
    ("mirror_pfet_01v8_w1p12_l0p26_r1x1_d0", "pfet_01v8", {"w": 1.12, "l": 0.26, "ratios": [1, 1], "dummies": 0},
     {"w": 1.11, "l": 0.25}),
    ("mirror_pfet_01v8_lvt_w1p12_l0p35_r1x1_d0", "pfet_01v8_lvt", {"w": 1.12, "l": 0.35, "ratios": [1, 1], "dummies": 0},
     {"w": 1.11, "l": 0.34}),
    ("mim_w2_l2_g1_d0", "cap_mim_m3_1", {"w": 2, "l": 2, "groups": [1], "ring": False},
     {"w": 1.99, "l": 1.99, "groups": [0]}),
    ("rstring_l0p51_n1_d0", "res_xhigh_po_0p69", {"l": 0.51, "count": 1, "dummies": 0},
     {"l": 0.5, "count": 0, "dummies": -1}),
    ("row_s0p27_nfet_01v8_w0p42_l0p15_nf1", "nfet_01v8", {"devices": [("nfet_01v8", 0.42, 0.15, 1)], "spacing": 0.27},
     {"spacing": 0.265}),
    ("row_s0p27_pfet_01v8_w0p42_l0p15_nf1_pfet_01v8_lvt_w0p42_l0p35_nf1", "pfet_01v8_lvt",
     {"devices": [("pfet_01v8", 0.42, 0.15, 1), ("pfet_01v8_lvt", 0.42, 0.35, 1)], "spacing": 0.27},
     {"spacing": 0.265}),
]
IDS = [name for name, *rest in SMALLEST]
PAST = [pytest.param(name, device, params, key, value, id=f"{name}-{key}{value}")
        for name, device, params, steps in SMALLEST for key, value in steps.items()]


# Primitives drawn for one device type, and those whose parameters name their devices
BY_DEVICE = {"dev_": device_cell, "pair_": interdigitated_pair, "ccpair_": centroid_pair, "mirror_": ratioed_mirror}
BY_PARAMETERS = {"mim_": mim_array, "rstring_": resistor_string, "row_": device_row}


def draw(name, device, params):
    prefix = name.split("_")[0] + "_"
    if prefix in BY_PARAMETERS:
        return BY_PARAMETERS[prefix](**params)
    return BY_DEVICE[prefix](device, **params)


def listed():
    with open(PRIMITIVES, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


@pytest.mark.parametrize("name, device, params, steps", SMALLEST, ids=IDS)
def test_smallest_cell_is_in_the_signoff_grid(name, device, params, steps):
    assert name in listed()


@pytest.mark.parametrize("name, device, params, steps", SMALLEST, ids=IDS)
def test_smallest_cell_is_drawn_under_its_name(name, device, params, steps):
    print(f"drawing {name}", flush=True)
    cell = draw(name, device, params)
    assert cell.name == name
    assert build(name).name == name


@pytest.mark.parametrize("name, device, params, key, value", PAST)
def test_one_step_past_a_limit_is_refused_by_name(name, device, params, key, value):
    print(f"{name} with {key} = {value}", flush=True)
    with pytest.raises(DrawError) as refused:
        draw(name, device, dict(params, **{key: value}))
    assert re.search(rf"\b{key}\b", str(refused.value)), str(refused.value)
