"""Cells by name"""

import pytest

from visal.catalog import build
from visal.tech import DrawError

# name, the cell's ports
NAMES = [
    ("dev_nfet_01v8_w1_l0p15_nf1", ["D", "G", "S", "B"]),
    ("dev_nfet_01v8_lvt_w2_l1_nf2", ["D", "G", "S", "B"]),
    ("dev_cap_mim_m3_1_w3_l2", ["TOP", "BOT", "B"]),
    ("dev_res_xhigh_po_0p69_l2p5", ["R1", "R2", "B"]),
    ("dev_pnp_05v5_W0p68L0p68", ["C", "B", "E"]),
    ("pair_nfet_01v8_lvt_w4_l1_f2", ["DA", "DB", "GA", "GB", "S", "B"]),
]


@pytest.mark.parametrize("name, ports", NAMES, ids=[name for name, ports in NAMES])
def test_each_name_form_is_drawn_under_its_name(name, ports):
    cell = build(name)
    assert cell.name == name
    assert cell.ports == ports


def test_name_not_written_the_library_way_is_refused():
    with pytest.raises(DrawError, match="dev_nfet_01v8_w1p0_l0p15_nf1"):
        build("dev_nfet_01v8_w1p0_l0p15_nf1")


@pytest.mark.parametrize("name", ["dev_nfet_01v8_w1_l0p15", "dev_nfet_01v8_wide_l0p15_nf1",
                                  "pair_cap_mim_m3_1_w3_l2_f2"])
def test_garbled_name_is_refused(name):
    with pytest.raises(DrawError, match=name):
        build(name)
