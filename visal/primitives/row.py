"""Device row"""

import re

import klayout.db as db

from .. import magic, tech
from ..cell import Cell
from ..names import NUMBER, pattern, size_word, value
from ..tech import RULES, DrawError
from .device import RING_MARGIN, join_mos, mos_row
from .ring import ring_pin, tap_ring

POLARITY = {"nfet_01v8": "NMOS", "nfet_01v8_lvt": "NMOS", "pfet_01v8": "PMOS", "pfet_01v8_lvt": "PMOS"}

# Spacing between the diffusions of neighbouring devices, in nm
SMALLEST_SPACING = RULES["diff_space"]

# One device of a row name, such as _nfet_01v8_w1_l0p15_nf1
DEVICE = rf"_([np]fet_01v8(?:_lvt)?)_w{NUMBER}_l{NUMBER}_nf(\d+)"


def row_name(devices, spacing):
    words = [f"row_s{size_word(spacing)}"]
    for device, w, l, fingers in devices:
        words.append(f"{device}_w{size_word(w)}_l{size_word(l)}_nf{fingers}")
    return "_".join(words)


def _listed(devices):
    """The devices as (device, w, l, nf) tuples of one polarity, checked before Magic starts."""
    if not devices:
        raise DrawError("device row: devices is empty; a row holds at least one device")
    listed = []
    for k, item in enumerate(devices, 1):
        if not isinstance(item, (tuple, list)) or len(item) != 4:
            raise DrawError(f"device row: device {k} is {item!r}, not (device, w, l, nf)")
        device = item[0]
        if device not in POLARITY:
            raise DrawError(f"device row: device {k} is {device}; a row holds {', '.join(POLARITY)}")
        for key, number in zip(("w", "l", "nf"), item[1:]):
            if not isinstance(number, (int, float)) or isinstance(number, bool):
                raise DrawError(f"device row: device {k}: {key} = {number!r} is not a number")
        listed.append(tuple(item))
    kinds = {POLARITY[item[0]] for item in listed}
    if len(kinds) > 1:
        named = ", ".join(f"{item[0]} ({POLARITY[item[0]]})" for item in listed)
        raise DrawError(f"device row: devices mix NMOS and PMOS ({named}); a row holds one polarity")
    return listed


def _spacing(spacing):
    """The spacing in nm, checked against the rules."""
    if spacing is None:
        return SMALLEST_SPACING
    if not isinstance(spacing, (int, float)) or isinstance(spacing, bool):
        raise DrawError(f"device row: spacing = {spacing!r} is not a number")
    nm = spacing * 1000
    if abs(nm / RULES["grid"] - round(nm / RULES["grid"])) > 1e-6:
        raise DrawError(f"device row: spacing = {spacing} is not on the kit's {RULES['grid']} nm grid")
    if round(nm) < SMALLEST_SPACING:
        raise DrawError(f"device row: spacing = {spacing} is below the smallest spacing of {SMALLEST_SPACING / 1000:g} um "
                        f"between neighbouring diffusions (difftap.3)")
    return round(nm)


def device_row(devices, spacing=None, kit="sky130"):
    """Unmatched MOS devices of one polarity side by side, each with its fingers joined, in one tap ring.

    devices lists (device, w, l, nf); spacing (um) is the gap between the diffusions of neighbouring
    devices, by default the smallest the rules allow.
    """
    tech.check_kit(kit)
    listed = _listed(devices)
    gap = _spacing(spacing)

    # Generate each device, and drop the ones generated here if the row is refused
    generated, fresh = [], []
    try:
        for k, (device, w, l, fingers) in enumerate(listed, 1):
            params = {"w": w, "l": l, "nf": fingers, "guard": 0}
            try:
                cached = (magic.build_dir() / "devices" / magic.cell_name(device, params) / "status").is_file()
                found = magic.device(device, kit=kit, **params)
            except DrawError as error:
                raise DrawError(f"device row: device {k}: {error}") from None
            if not cached:
                fresh.append(found)
            generated.append(found)
        return _drawn(listed, gap, generated)
    except DrawError:
        for found in fresh:
            magic.discard(found)
        raise


def _drawn(listed, gap, generated):
    cell = Cell(row_name(listed, gap / 1000))
    cell.notes = {"devices": [list(item) for item in listed], "spacing": gap / 1000,
                  "generator_cells": [found.cell for found in generated]}
    polarity = POLARITY[listed[0][0]]
    implant = "nsdm" if polarity == "NMOS" else "psdm"

    # Place the devices left to right, their diffusions centred on y = 0
    children = {}
    outlines, implants = [], []
    left = 0
    for found in generated:
        if found.cell not in children:
            children[found.cell] = found.read(cell.layout)
        child = children[found.cell]
        diff = db.Region(child.begin_shapes_rec(cell.layer("diff"))).bbox()
        dx, dy = left - diff.left, -diff.center().y
        cell.place(child, dx, dy)
        outlines.append(child.bbox().moved(dx, dy))
        implants.append(db.Region(child.begin_shapes_rec(cell.layer(implant))).bbox().moved(dx, dy))
        left = diff.right + dx + gap

    # Bridge implants closer than nsd.2 allows, so that they merge
    for this, following in zip(implants, implants[1:]):
        if following.left - this.right < RULES["implant_space"]:
            bottom, top = max(this.bottom, following.bottom), min(this.top, following.top)
            cell.add(implant, db.Box(this.right, bottom, following.left, top))

    # Find every device before any wiring is added
    rows = [mos_row(cell, fingers, within=outline) for (device, w, l, fingers), outline in zip(listed, outlines)]

    # Join each device's fingers
    terminals = []
    for k, ((device, w, l, fingers), row, found) in enumerate(zip(listed, rows, generated), 1):
        terminals.append(join_mos(cell, row, found.params, f"device row: device {k} ({device})"))

    # Ring around everything drawn so far
    inner = cell.top.bbox().enlarged(RING_MARGIN, RING_MARGIN)
    metal = tap_ring(cell, inner, "p" if polarity == "NMOS" else "n")

    for k, found in enumerate(terminals, 1):
        for name in ("D", "G", "S"):
            cell.pin(f"{name}{k}", *found[name])
    cell.pin("B", "met1", ring_pin(metal))

    # Netlist, finger by finger
    number = 0
    for k, (device, w, l, fingers) in enumerate(listed, 1):
        for finger in range(fingers):
            number += 1
            cell.element(f"XM{number}", tech.DEVICES[device].model, (f"D{k}", f"G{k}", f"S{k}", "B"),
                         w=float(w), l=float(l))
    return cell


def _from_name(match):
    devices = [(found[1], value(found[2]), value(found[3]), int(found[4])) for found in re.finditer(DEVICE, match[2])]
    return device_row(devices, spacing=value(match[1]))


NAMES = [
    (pattern(rf"row_s{NUMBER}((?:{DEVICE})+)"), _from_name),
]
