"""Kit layers, rules and devices"""

import os
from dataclasses import dataclass
from pathlib import Path

KITS = ("sky130",)


class DrawError(ValueError):
    """A parameter set that the library cannot draw."""


# GDS layers (number, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}

# Label layers of the conductors that carry pins
LABELS = {
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

# Design rules in nm, from the kit's periphery rules
RULES = {
    "licon": 170,
    "tap_licon_enclosure": 120,
    "implant_tap_enclosure": 125,
    "mcon": 170,
    "mcon_space": 190,
    "met1_mcon_enclosure": 30,
    "met1_mcon_enclosure_end": 60,
    "met1_area": 83000,
    "met1_space": 140,
    "via": 150,
    "met1_via_enclosure": 55,
    "met1_via_enclosure_end": 85,
    "met2_via_enclosure": 55,
    "met2_via_enclosure_end": 85,
    "met2_space": 140,
    "nwell_tap_enclosure": 180,
    "tap_width": 170,
}


@dataclass(frozen=True)
class DeviceKind:
    """A kit device that the library draws through Magic."""

    name: str
    cls: str  # mos, cap, res or bjt
    model: str


DEVICES = {
    "nfet_01v8": DeviceKind("nfet_01v8", "mos", "sky130_fd_pr__nfet_01v8"),
    "nfet_01v8_lvt": DeviceKind("nfet_01v8_lvt", "mos", "sky130_fd_pr__nfet_01v8_lvt"),
    "pfet_01v8": DeviceKind("pfet_01v8", "mos", "sky130_fd_pr__pfet_01v8"),
    "pfet_01v8_lvt": DeviceKind("pfet_01v8_lvt", "mos", "sky130_fd_pr__pfet_01v8_lvt"),
    "cap_mim_m3_1": DeviceKind("cap_mim_m3_1", "cap", "sky130_fd_pr__cap_mim_m3_1"),
    "res_xhigh_po_0p69": DeviceKind("res_xhigh_po_0p69", "res", "sky130_fd_pr__res_xhigh_po_0p69"),
    "pnp_05v5": DeviceKind("pnp_05v5", "bjt", "sky130_fd_pr__pnp_05v5"),
}

# Emitter sizes that the kit draws for pnp_05v5
PNP_SIZES = ("W0p68L0p68", "W3p40L3p40")

# Smallest sizes in um where the library is stricter than the generator's check, with the rule behind each
MINIMUM = {
    ("res_xhigh_po_0p69", "l"): (0.51, "Magic's DRC deck takes 0.08 um of contact surround (licon.8a) off each "
                                       "end of the body, and what is left must be at least 0.35 um (P+ poly.1a)"),
}


def check_kit(kit):
    """Stop unless the kit is one the library serves and it lies under PDK_ROOT."""
    if kit not in KITS:
        raise DrawError(f"kit {kit} is not served: the library draws on {', '.join(KITS)}")
    root = pdk_root()
    if not (root / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc").is_file():
        raise DrawError(f"kit {kit}: no sky130A under PDK_ROOT ({root})")


def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise DrawError("PDK_ROOT is not set, so the kit cannot be found")
    return Path(value)


def magicrc():
    return pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


def device_kind(name):
    if name not in DEVICES:
        raise DrawError(f"unknown device {name}: the library draws {', '.join(DEVICES)}")
    return DEVICES[name]

