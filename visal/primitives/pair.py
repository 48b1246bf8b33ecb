"""Interdigitated pair"""

import klayout.db as db

from .. import magic, route, tech
from ..cell import Cell
from ..magic import number_word
from ..tech import RULES, DrawError
from .device import boxes, grow_pads, mos_row
from .ring import WIDTH, ring_pin, tap_ring

PORTS = ["DA", "DB", "GA", "GB", "S", "B"]
STRAP = 260
RING_MARGIN = 300


def pair_name(device, w, l, fingers):
    return f"pair_{device}_w{number_word(w)}_l{number_word(l)}_f{fingers}"


def interdigitated_pair(device, w, l, fingers=2, kit="sky130"):
    """Two matched devices of one type in an ABAB row, a dummy at each end, in a tap ring.

    Each device has fingers fingers, drawn as units of two fingers around a shared drain, so
    the row reads dummy, A A, B B, A A, ..., dummy, with the sources shared between units.
    """
    kind = tech.device_kind(device)
    if kind.cls != "mos":
        raise DrawError(f"pair: device {device} is not a MOS device")
    if fingers != int(fingers) or fingers < 2 or fingers % 2:
        raise DrawError(f"pair: fingers = {fingers} cannot be drawn: each device needs an even number of fingers, at least 2")
    fingers = int(fingers)
    dummies = 1
    total = 2 * fingers + 2 * dummies
    generated = magic.device(device, kit=kit, w=w, l=l, nf=total, guard=0)

    # Drop a row that the pair refuses, so nothing is cached for it
    try:
        return _drawn(generated, kind, w, l, fingers, dummies, total)
    except DrawError:
        magic.discard(generated)
        raise


def _drawn(generated, kind, w, l, fingers, dummies, total):
    device = kind.name
    cell = Cell(pair_name(device, w, l, fingers))
    cell.place(generated.read(cell.layout))
    cell.notes = {"device": device, "w": w, "l": l, "fingers": fingers, "dummies_each_end": dummies,
                  "pattern": "ABAB", "generator_cell": generated.cell}
    row = mos_row(cell, total)

    # Finger roles
    owner = ["dummy"] * total
    roles = ["S"] * (total + 1)
    for unit in range(fingers):
        name = "A" if unit % 2 == 0 else "B"
        owner[dummies + 2 * unit] = owner[dummies + 2 * unit + 1] = name
        roles[dummies + 2 * unit + 1] = "D" + name
    if not all(row.top_pads) or not all(row.bottom_pads):
        raise DrawError(f"pair: l = {l} is too short: the generator gives each finger a gate contact on one side only, "
                        f"and the pair needs both sides")
    grow_pads(cell, row)
    met1 = cell.region("met1")
    pad_top = max(box.top for box in boxes(met1) if box.bottom >= row.diff.top)
    pad_bottom = min(box.bottom for box in boxes(met1) if box.top <= row.diff.bottom)

    # Gate straps: A above the row, B below
    straps = {}
    for name, pads, sign in (("A", row.top_pads, 1), ("B", row.bottom_pads, -1)):
        chosen = [pad for pad, who in zip(pads, owner) if who == name]
        if sign > 0:
            low = pad_top + RULES["met1_space"]
            strap = db.Box(chosen[0].left, low, chosen[-1].right, low + STRAP)
        else:
            high = pad_bottom - RULES["met1_space"]
            strap = db.Box(chosen[0].left, high - STRAP, chosen[-1].right, high)
        cell.add("met1", strap)
        for pad in chosen:
            cell.add("met1", db.Box(pad.left, min(pad.bottom, strap.bottom), pad.right, max(pad.top, strap.top)))
        straps["G" + name] = strap

    # Source and drain straps
    heights = route.tracks_fit(row.diff.bottom, row.diff.top, 3)
    if heights is None:
        raise DrawError(f"pair: w = {w} is too narrow: three met2 tracks need w of at least {route.tracks_needed_um(3):g}")
    centres = [column.center().x for column in row.columns]
    for net, height in zip(("S", "DA", "DB"), heights):
        straps[net] = route.strap(cell, height, [x for x, role in zip(centres, roles) if role == net])

    # Ring around everything drawn so far
    inner = cell.top.bbox().enlarged(RING_MARGIN, RING_MARGIN)
    metal = tap_ring(cell, inner, "n" if kind.name.startswith("pfet") else "p")

    # Dummy gates to the ring, in li above the row
    li = cell.region("li")
    for pad, who in zip(row.top_pads, owner):
        if who != "dummy":
            continue
        found = boxes(li.interacting(db.Region(pad)) & db.Region(pad.enlarged(0, 200)))
        if not found:
            raise DrawError(f"pair: no li on the dummy gate contact at {pad}")
        contact = found[0]
        cell.add("li", db.Box(contact.left, contact.bottom, contact.right, inner.top + WIDTH))

    for name in ("DA", "DB", "GA", "GB", "S"):
        cell.pin(name, "met2" if name in ("DA", "DB", "S") else "met1", straps[name])
    cell.pin("B", "met1", ring_pin(metal))
    cell.ports = list(PORTS)

    # Netlist, finger by finger
    for finger in range(total):
        who = owner[finger]
        size = {"w": float(w), "l": float(l)}
        if who == "dummy":
            cell.element(f"XDUM{finger + 1}", kind.model, ("S", "B", "S", "B"), **size)
        else:
            cell.element(f"XM{finger + 1}", kind.model, ("D" + who, "G" + who, "S", "B"), **size)
    return cell
