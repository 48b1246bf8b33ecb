"""Cells by name"""

import re

from .primitives.device import device_cell
from .primitives.pair import interdigitated_pair
from .tech import PNP_SIZES, DrawError

NUMBER = r"(\d+(?:p\d+)?)"
PATTERNS = {
    "mos": re.compile(rf"dev_(?P<device>[np]fet_01v8(?:_lvt)?)_w{NUMBER}_l{NUMBER}_nf(\d+)"),
    "cap": re.compile(rf"dev_(?P<device>cap_mim_m3_1)_w{NUMBER}_l{NUMBER}"),
    "res": re.compile(rf"dev_(?P<device>res_xhigh_po_0p69)_l{NUMBER}"),
    "bjt": re.compile(rf"dev_(?P<device>pnp_05v5)_(?P<size>{'|'.join(PNP_SIZES)})"),
    "pair": re.compile(rf"pair_(?P<device>[np]fet_01v8(?:_lvt)?)_w{NUMBER}_l{NUMBER}_f(\d+)"),
}


def value(word):
    return float(word.replace("p", "."))


def build(name):
    """Draw the cell that a name describes, such as dev_nfet_01v8_w1_l0p15_nf1 or pair_pfet_01v8_lvt_w4_l1_f4."""
    for form, pattern in PATTERNS.items():
        match = pattern.fullmatch(name)
        if not match:
            continue
        device = match.group("device")
        numbers = [group for group in match.groups()[1:] if group is not None]
        if form == "mos":
            cell = device_cell(device, w=value(numbers[0]), l=value(numbers[1]), nf=int(numbers[2]))
        elif form == "cap":
            cell = device_cell(device, w=value(numbers[0]), l=value(numbers[1]))
        elif form == "res":
            cell = device_cell(device, l=value(numbers[0]))
        elif form == "bjt":
            cell = device_cell(device, size=match.group("size"))
        else:
            cell = interdigitated_pair(device, w=value(numbers[0]), l=value(numbers[1]), fingers=int(numbers[2]))
        if cell.name != name:
            raise DrawError(f"cell name {name} is not written the library's way: {cell.name}")
        return cell
    raise DrawError(f"cell name {name} names no primitive the library draws")
