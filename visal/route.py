"""Straps and vias"""

import klayout.db as db

from .tech import RULES

TRACK = 2 * RULES["met2_via_enclosure"] + RULES["via"]
TRACK_PITCH = TRACK + RULES["met2_space"]
VIA_PAD_X = RULES["via"] + 2 * RULES["met1_via_enclosure"]
VIA_PAD_Y = RULES["via"] + 2 * RULES["met1_via_enclosure_end"]


def _cut(cell, cut, pad, pad_x, pad_y, x, y):
    """A square cut centred at (x, y) with its pad on the layer below."""
    half = RULES[cut] // 2
    cell.add(cut, db.Box(x - half, y - half, x + half, y + half))
    cell.add(pad, db.Box(x - pad_x // 2, y - pad_y // 2, x + pad_x // 2, y + pad_y // 2))


def via1(cell, x, y):
    """A via from met1 to met2 centred at (x, y), with its met1 pad; met2 comes from the strap."""
    _cut(cell, "via", "met1", VIA_PAD_X, VIA_PAD_Y, x, y)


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


# Stacks and vertical lines between rows
MET3_LINE = RULES["via2"] + 2 * RULES["met3_via2_enclosure"]
MET3_PITCH = MET3_LINE + RULES["met3_space"]
VIA2_PAD_X = RULES["via2"] + 2 * RULES["met2_via2_enclosure_end"]
VIA2_PAD_Y = RULES["via2"] + 2 * RULES["met2_via2_enclosure"]


def via2(cell, x, y):
    """A via from met2 to met3 centred at (x, y), with its met2 pad; met3 comes from the line."""
    _cut(cell, "via2", "met2", VIA2_PAD_X, VIA2_PAD_Y, x, y)


def stack(cell, x, y):
    """Vias from met1 up to met3 at (x, y), with the met1 and met2 pads."""
    via1(cell, x, y)
    half_x = max(VIA2_PAD_X, RULES["via"] + 2 * RULES["met2_via_enclosure_end"]) // 2
    half_y = max(VIA2_PAD_Y, RULES["via"] + 2 * RULES["met2_via_enclosure"]) // 2
    cell.add("met2", db.Box(x - half_x, y - half_y, x + half_x, y + half_y))
    via2(cell, x, y)


def met3_line(cell, x, bottom, top):
    """A vertical met3 line centred on x that covers the via2 landings from bottom to top."""
    half = MET3_LINE // 2
    box = db.Box(x - half, bottom - half, x + half, top + half)
    cell.add("met3", box)
    return box
