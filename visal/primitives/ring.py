"""Tap rings"""

import klayout.db as db

from ..tech import RULES

WIDTH = RULES["tap_width"]
CONTACT = RULES["licon"]
CONTACT_PITCH = 2 * RULES["licon"]
MCON_PITCH = RULES["mcon"] + RULES["mcon_space"]
MET1_WIDTH = RULES["mcon"] + 2 * RULES["met1_mcon_enclosure"]
IMPLANT = RULES["implant_tap_enclosure"]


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


def tap_ring(cell, inner, well):
    """Draw a closed ring of tap with li and met1 around inner.

    well is 'p' for a p-tap ring in the substrate or 'n' for an n-tap ring in an n-well that covers
    the ring and all it encloses. Returns the ring's met1 outline.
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
        cell.add("nwell", outer.enlarged(RULES["nwell_tap_enclosure"], RULES["nwell_tap_enclosure"]))
    return metal


def ring_pin(metal):
    """A box on the left side of a ring's met1, for its pin."""
    half = MET1_WIDTH // 2
    centre = metal.center().y
    return db.Box(metal.left, centre - half, metal.left + MET1_WIDTH, centre + half)
