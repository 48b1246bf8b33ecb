"""Straps and vias"""

import klayout.db as db

from .tech import RULES

TRACK = 2 * RULES["met2_via_enclosure"] + RULES["via"]
TRACK_PITCH = TRACK + RULES["met2_space"]
VIA_PAD_X = RULES["via"] + 2 * RULES["met1_via_enclosure"]
VIA_PAD_Y = RULES["via"] + 2 * RULES["met1_via_enclosure_end"]


def via1(cell, x, y):
    """A via from met1 to met2 centred at (x, y), with its met1 pad; met2 comes from the strap."""
    half = RULES["via"] // 2
    cell.add("via", db.Box(x - half, y - half, x + half, y + half))
    cell.add("met1", db.Box(x - VIA_PAD_X // 2, y - VIA_PAD_Y // 2, x + VIA_PAD_X // 2, y + VIA_PAD_Y // 2))


def strap(cell, y, xs):
    """A met2 strap at height y joining vias at the columns xs; returns its box."""
    half = RULES["via"] // 2
    end = RULES["met2_via_enclosure_end"]
    box = db.Box(min(xs) - half - end, y - TRACK // 2, max(xs) + half + end, y + TRACK // 2)
    for x in xs:
        via1(cell, x, y)
    cell.add("met2", box)
    return box


def tracks_fit(bottom, top, count):
    """Heights of count met2 tracks whose via pads lie inside bottom..top, or None."""
    first = bottom + VIA_PAD_Y // 2
    last = first + (count - 1) * TRACK_PITCH
    if last + VIA_PAD_Y // 2 > top:
        return None
    return [first + k * TRACK_PITCH for k in range(count)]


def tracks_needed_um(count):
    return (VIA_PAD_Y + (count - 1) * TRACK_PITCH) / 1000
