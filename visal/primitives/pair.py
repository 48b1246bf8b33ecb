"""Interdigitated pair"""

from .. import magic, tech
from ..cell import Cell
from ..magic import number_word
from ..names import NUMBER, pattern, value
from ..tech import DrawError
from .matched import BOTTOM, TOP, UNIT_FINGERS, add_elements, generate, pin_body, ring_around, tie_dummies, well_of, wire_row

PORTS = ["DA", "DB", "GA", "GB", "S", "B"]
DUMMIES = 1
GATES = {"A": ("GA", TOP), "B": ("GB", BOTTOM)}
DRAINS = {"A": "DA", "B": "DB"}


def pair_name(device, w, l, fingers):
    return f"pair_{device}_w{number_word(w)}_l{number_word(l)}_f{fingers}"


def interdigitated_pair(device, w, l, fingers=2, kit="sky130"):
    """Two matched devices of one type in an ABAB row, a dummy at each end, in a tap ring.

    Each device has fingers fingers, drawn as units of two fingers around a shared drain, so
    the row reads dummy, A A, B B, A A, ..., dummy, with the sources shared between units.
    """
    tech.device_kind(device)
    if fingers != int(fingers) or fingers < 2 or fingers % 2:
        raise DrawError(f"pair: fingers = {fingers} cannot be drawn: each device needs an even number of fingers, at least 2")
    fingers = int(fingers)
    units = ["A" if unit % 2 == 0 else "B" for unit in range(fingers)]
    total = UNIT_FINGERS * len(units) + 2 * DUMMIES
    kind, generated = generate("pair", device, w, l, total, kit)

    # Drop a row that the pair refuses, so nothing is cached for it
    try:
        return _drawn(generated, kind, w, l, fingers, units, total)
    except DrawError:
        magic.discard(generated)
        raise


def _drawn(generated, kind, w, l, fingers, units, total):
    cell = Cell(pair_name(kind.name, w, l, fingers))
    cell.place(generated.read(cell.layout))
    cell.notes = {"device": kind.name, "w": w, "l": l, "fingers": fingers, "dummies_each_end": DUMMIES,
                  "pattern": "ABAB", "generator_cell": generated.cell}
    wired = wire_row(cell, "pair", total, units, DUMMIES, GATES, DRAINS, ["S", "DA", "DB"], TOP)
    inner, metal = ring_around(cell, well_of(kind))
    tie_dummies(cell, "pair", wired, inner)
    for name in ("DA", "DB", "GA", "GB", "S"):
        cell.pin(name, "met2" if name in ("DA", "DB", "S") else "met1", wired.straps[name])
    pin_body(cell, metal)
    cell.ports = list(PORTS)
    add_elements(cell, kind, w, l, [wired], GATES, DRAINS)
    return cell

NAMES = [
    (pattern(rf"pair_(?P<device>[np]fet_01v8(?:_lvt)?)_w{NUMBER}_l{NUMBER}_f(\d+)"),
     lambda match: interdigitated_pair(match["device"], w=value(match[2]), l=value(match[3]), fingers=int(match[4]))),
]
