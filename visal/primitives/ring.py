"""Tap rings"""

import klayout.db as db

from .. import tech
from ..cell import Cell
from ..magic import number_word
from ..names import NUMBER, pattern, value
from ..tech import RULES, DrawError

WIDTH = RULES["tap_width"]
CONTACT = RULES["licon"]
CONTACT_PITCH = 2 * RULES["licon"]
MCON_PITCH = RULES["mcon"] + RULES["mcon_space"]
MET1_WIDTH = RULES["mcon"] + 2 * RULES["met1_mcon_enclosure"]
IMPLANT = RULES["implant_tap_enclosure"]
BAND = max(RULES["nwell_width"], WIDTH + 2 * RULES["nwell_tap_enclosure"])
# How far an n-well band reaches inside the ring's tap
BAND_INSIDE = BAND - RULES["nwell_tap_enclosure"] - WIDTH


def _strips(outer, width):
    """Four boxes forming a closed ring of the given width inside outer."""
    return [
        db.Box(outer.left, outer.bottom, outer.right, outer.bottom + width),
        db.Box(outer.left, outer.top - width, outer.right, outer.top),
        db.Box(outer.left, outer.bottom, outer.left + width, outer.top),
        db.Box(outer.right - width, outer.bottom, outer.right, outer.top),
    ]


def _contacts(outer, size, pitch, margin):
    """Contact squares along the centre line of a ring of width size, clear of the corners by margin.

    The horizontal sides keep a contact spacing clear of the vertical sides' contacts.
    """
    found = []
    inner = outer.enlarged(-size, -size)
    side = max(margin, pitch - size)
    for y in (outer.bottom, outer.top - size):
        x = outer.left + size + side
        while x + size <= outer.right - size - side:
            found.append(db.Box(x, y, x + size, y + size))
            x += pitch
    for x in (outer.left, outer.right - size):
        y = inner.bottom + margin
        while y + size <= inner.top - margin:
            found.append(db.Box(x, y, x + size, y + size))
            y += pitch
    return found


def tap_ring(cell, inner, well, cover=True):
    """Draw a closed ring of tap with li and met1 around inner.

    well is 'p' for a p-tap ring in the substrate or 'n' for an n-tap ring in an n-well. The n-well
    covers the ring and all it encloses, or with cover False only a band under the ring, as wide as
    nwell.1 asks. Returns the ring's met1 outline.
    """
    outer = inner.enlarged(WIDTH, WIDTH)
    for box in _strips(outer, WIDTH):
        cell.add("tap", box)
        cell.add("li", box)
    implant = "psdm" if well == "p" else "nsdm"
    for box in _strips(outer.enlarged(IMPLANT, IMPLANT), WIDTH + 2 * IMPLANT):
        cell.add(implant, box)
    for box in _contacts(outer, CONTACT, CONTACT_PITCH, RULES["tap_licon_enclosure"]):
        cell.add("licon", box)
    for box in _contacts(outer, RULES["mcon"], MCON_PITCH, RULES["met1_mcon_enclosure_end"]):
        cell.add("mcon", box)
    grow = (MET1_WIDTH - WIDTH) // 2
    metal = outer.enlarged(grow, grow)
    for box in _strips(metal, MET1_WIDTH):
        cell.add("met1", box)
    if well == "n":
        well_outer = outer.enlarged(RULES["nwell_tap_enclosure"], RULES["nwell_tap_enclosure"])
        if cover:
            cell.add("nwell", well_outer)
        else:
            for box in _strips(well_outer, BAND):
                cell.add("nwell", box)
    return metal


def ring_pin(metal):
    """A box on the left side of a ring's met1, for its pin."""
    half = MET1_WIDTH // 2
    centre = metal.center().y
    return db.Box(metal.left, centre - half, metal.left + MET1_WIDTH, centre + half)


# Contact rows of tap_ring: size, pitch and clearance from the corners
CONTACT_ROWS = (
    (CONTACT, CONTACT_PITCH, RULES["tap_licon_enclosure"]),
    (RULES["mcon"], MCON_PITCH, RULES["met1_mcon_enclosure_end"]),
)

# Smallest box in nm: the implant hole inside the ring, and one contact of each row on every side
IMPLANT_HOLE = 2 * IMPLANT + RULES["implant_space"]
SMALLEST_W = max(IMPLANT_HOLE, *(2 * max(margin, pitch - size) + size for size, pitch, margin in CONTACT_ROWS))
SMALLEST_H = max(IMPLANT_HOLE, *(2 * margin + size for size, pitch, margin in CONTACT_ROWS))


def ring_name(well, w, h):
    return f"ring_{well}_w{number_word(w)}_h{number_word(h)}"


def _size(name, number):
    """A side of the box in nm, checked for type and grid."""
    if not isinstance(number, (int, float)) or isinstance(number, bool):
        raise DrawError(f"guard ring: {name} = {number!r} is not a number")
    nm = number * 1000
    if abs(nm / RULES["grid"] - round(nm / RULES["grid"])) > 1e-6:
        raise DrawError(f"guard ring: {name} = {number} is not on the kit's {RULES['grid']} nm grid")
    return round(nm)


def guard_ring(well, w, h, kit="sky130"):
    """A closed tap ring with li and met1 around an empty box of w by h um.

    well 'p' draws a p-tap ring in the substrate, well 'n' an n-tap ring in an n-well over the ring and the box.
    """
    tech.check_kit(kit)
    if well not in ("p", "n"):
        raise DrawError(f"guard ring: well = {well!r} must be 'p' (p-tap) or 'n' (n-tap in an n-well)")
    width, height = _size("w", w), _size("h", h)

    # Box limits
    implant = "psdm" if well == "p" else "nsdm"
    for name, number, nm, smallest in (("w", w, width, SMALLEST_W), ("h", h, height, SMALLEST_H)):
        if nm < smallest:
            raise DrawError(f"guard ring: {name} = {number} is below the smallest box side of {smallest / 1000:g} um: "
                            f"the {implant} hole inside the ring must be at least {RULES['implant_space'] / 1000:g} um "
                            f"wide (nsd.2, psd.2), and every side must carry a licon and an mcon")
    hole = (width - 2 * IMPLANT) * (height - 2 * IMPLANT)
    if hole < RULES["implant_hole_area"]:
        raise DrawError(f"guard ring: w = {w} and h = {h} leave a {implant} hole of {hole / 1e6:g} um2 inside the ring, "
                        f"below the kit's smallest implant hole of {RULES['implant_hole_area'] / 1e6:g} um2")

    cell = Cell(ring_name(well, w, h))
    metal = tap_ring(cell, db.Box(0, 0, width, height), well)
    cell.pin("B", "met1", ring_pin(metal))
    cell.notes = {"well": well, "w": w, "h": h}
    return cell


NAMES = [
    (pattern(rf"ring_(?P<well>[pn])_w{NUMBER}_h{NUMBER}"),
     lambda match: guard_ring(match["well"], value(match[2]), value(match[3]))),
]
