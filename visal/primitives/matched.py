"""Rows of matched unit devices"""

from dataclasses import dataclass

import klayout.db as db

from .. import magic, route, tech
from ..tech import RULES, DrawError
from .device import boxes, grow_pads, mos_row
from .ring import WIDTH, ring_pin, tap_ring

STRAP = 260
RING_MARGIN = 300
UNIT_FINGERS = 2
TOP, BOTTOM = 1, -1


@dataclass
class WiredRow:
    """A row of units with its gate straps (met1) and source-drain straps (met2)."""

    owners: list  # label of each finger's unit, None for a dummy
    straps: dict  # net name -> strap box
    dummy_pads: list  # met1 gate pad of each dummy finger on the dummies' side
    dummy_side: int


def generate(primitive, device, w, l, total, kit):
    """One generated row of total fingers with no tap ring, or a DrawError naming the parameter."""
    kind = tech.device_kind(device)
    if kind.cls != "mos":
        raise DrawError(f"{primitive}: device {device} is not a MOS device")
    return kind, magic.device(device, kit=kit, w=w, l=l, nf=total, guard=0)


def wire_row(cell, primitive, total, units, dummies, gates, drains, tracks, dummy_side, within=None):
    """Strap one generated row of units of two fingers around a shared drain.

    units lists each unit's label from left to right, gates maps a label to (gate net, side),
    drains maps a label to its drain net, and tracks lists the met2 nets over the diffusion from
    the bottom up. Every column that is not a unit's drain is a source, on net S.
    """
    row = mos_row(cell, total, within)
    owners = [None] * dummies + [label for label in units for _ in range(UNIT_FINGERS)] + [None] * dummies
    columns = ["S"] * (total + 1)
    for index, label in enumerate(units):
        columns[dummies + UNIT_FINGERS * index + 1] = drains[label]

    # Gate contacts on both sides of every finger
    if not all(row.top_pads) or not all(row.bottom_pads):
        raise DrawError(f"{primitive}: l is too short: the generator gives each finger a gate contact on one side only, "
                        f"and the row needs both sides (l of at least 0.26 um, 0.35 um for pfet_01v8_lvt)")
    grow_pads(cell, row)
    met1 = cell.region("met1")
    pad_top = max(_grown(met1, pad).top for pad in row.top_pads)
    pad_bottom = min(_grown(met1, pad).bottom for pad in row.bottom_pads)

    # Gate straps, one a net, above or below the row
    straps = {}
    for net, side in dict(gates.values()).items():
        chosen = [pad for finger, pad in enumerate(row.top_pads if side == TOP else row.bottom_pads)
                  if owners[finger] is not None and gates[owners[finger]][0] == net]
        if side == TOP:
            low = pad_top + RULES["met1_space"]
            strap = db.Box(chosen[0].left, low, chosen[-1].right, low + STRAP)
        else:
            high = pad_bottom - RULES["met1_space"]
            strap = db.Box(chosen[0].left, high - STRAP, chosen[-1].right, high)
        cell.add("met1", strap)
        for pad in chosen:
            cell.add("met1", db.Box(pad.left, min(pad.bottom, strap.bottom), pad.right, max(pad.top, strap.top)))
        straps[net] = strap

    # Source and drain straps
    heights = route.tracks_fit(row.diff.bottom, row.diff.top, len(tracks))
    if heights is None:
        raise DrawError(f"{primitive}: w is too narrow: {len(tracks)} met2 tracks need w of at least "
                        f"{route.tracks_needed_um(len(tracks)):g}")
    centres = [column.center().x for column in row.columns]
    for net, height in zip(tracks, heights):
        straps[net] = route.strap(cell, height, [x for x, owner in zip(centres, columns) if owner == net])

    dummy_pads = [pad for pad, owner in zip(row.top_pads if dummy_side == TOP else row.bottom_pads, owners) if owner is None]
    return WiredRow(owners, straps, dummy_pads, dummy_side)


def _grown(met1, pad):
    """The met1 island of a gate pad after growing."""
    return met1.interacting(db.Region(pad)).bbox()


def ring_around(cell, well):
    """Draw the tap ring around everything drawn so far; return its inner box and met1 outline."""
    inner = cell.top.bbox().enlarged(RING_MARGIN, RING_MARGIN)
    return inner, tap_ring(cell, inner, well)


def tie_dummies(cell, primitive, wired, inner):
    """Run each dummy gate's contact li out to the ring, so the dummy is off."""
    li = cell.region("li")
    for pad in wired.dummy_pads:
        reach = pad.enlarged(0, 200)
        found = boxes(li.interacting(db.Region(pad)) & db.Region(reach))
        if not found:
            raise DrawError(f"{primitive}: no li on the dummy gate contact at {pad}")
        contact = found[0]
        if wired.dummy_side == TOP:
            cell.add("li", db.Box(contact.left, contact.bottom, contact.right, inner.top + WIDTH))
        else:
            cell.add("li", db.Box(contact.left, inner.bottom - WIDTH, contact.right, contact.top))


def add_elements(cell, kind, w, l, wired_rows, gates, drains, start=1):
    """One element a finger: units with their nets, dummies off with every terminal on S or B."""
    number = start
    size = {"w": float(w), "l": float(l)}
    for wired in wired_rows:
        for owner in wired.owners:
            if owner is None:
                cell.element(f"XDUM{number}", kind.model, ("S", "B", "S", "B"), **size)
            else:
                cell.element(f"XM{number}", kind.model, (drains[owner], gates[owner][0], "S", "B"), **size)
            number += 1


def well_of(kind):
    return "n" if kind.name.startswith("pfet") else "p"


def pin_body(cell, metal):
    cell.pin("B", "met1", ring_pin(metal))
