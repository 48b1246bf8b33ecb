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
    "polyres": (66, 13),
    "urpm": (79, 20),
    "pnp": (82, 44),
    "lvtn": (125, 44),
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
    # via2 and met3 (via2.1a, via2.4, via2.4a, m3.1, m3.2); met3 takes the larger via2 enclosure on all sides
    "via2": 200,
    "met2_via2_enclosure": 40,
    "met2_via2_enclosure_end": 85,
    "met3_via2_enclosure": 85,
    "met3_width": 300,
    "met3_space": 300,
    "nwell_tap_enclosure": 180,
    "tap_width": 170,
    "grid": 5,  # manufacturing grid (x.1b)
    "implant_space": 380,  # nsdm and psdm spacing, also across a hole (nsd.2, psd.2)
    "implant_hole_area": 265000,  # nm2, smallest hole in nsdm or psdm (the kit's MinNPsdmHole)
    "diff_space": 270,  # diff and tap spacing (difftap.3)
    "poly_space": 210,  # poly and precision resistor spacing (poly.2)
    "poly_resistor_diff_space": 480,  # poly resistor to diffusion or tap (poly.9)
    "nwell_space": 1270,  # nwell spacing (nwell.2a)
    "nwell_width": 840,  # (nwell.1)
    "met2_width": 140,  # (m2.1)
    "via3": 200,  # (via3.1)
    "met3_via3_enclosure_end": 90,  # on two adjacent sides (via3.5)
    "met4_via3_enclosure": 65,  # (m4.3)
    "met3_space_wide": 400,  # beside met3 wider than 3 um (m3.3c, m3.3d)
    "met4_space_wide": 400,  # beside met4 wider than 3 um (m4.5a, m4.5b)
    "met4_area": 240000,  # nm2 (m4.4a)
    "met3_area": 240000,  # nm2 (m3.6)
    "met4_width": 300,  # (m4.1)
    "capm_space": 840,  # (capm.2a)
    "capm_via3_space": 80,  # (capm.5)
    "capm_met3_space": 1340,  # met3 off the bottom plate: 1.2 um from the plate 0.14 um around capm (capm.2b, capm.3)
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


def kit_file(*parts):
    """A file of the sky130A kit under PDK_ROOT."""
    path = pdk_root().joinpath("sky130A", *parts)
    if not path.is_file():
        raise DrawError(f"no sky130A file at {path}")
    return path


def device_kind(name):
    if name not in DEVICES:
        raise DrawError(f"unknown device {name}: the library draws {', '.join(DEVICES)}")
    return DEVICES[name]

