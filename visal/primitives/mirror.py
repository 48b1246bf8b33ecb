"""Ratioed mirror"""

from .. import magic, tech
from ..cell import Cell
from ..magic import number_word
from ..names import COUNTS, NUMBER, counts, counts_word, pattern, value
from ..tech import DrawError
from .matched import TOP, UNIT_FINGERS, add_elements, generate, pin_body, ring_around, tie_dummies, well_of, wire_row


def mirror_name(device, w, l, ratios, dummies):
    return f"mirror_{device}_w{number_word(w)}_l{number_word(l)}_r{counts_word(ratios)}_d{dummies}"


def unit_order(ratios):
    """Output number of each unit from left to right, each output spread about the row's centre.

    Slots are taken in mirrored pairs from the centre outwards. An odd unit of an output takes
    the centre slot, or one side of an inner pair with another output's odd unit; the whole
    pairs then go out in turn to the output that has placed the smallest share of its own.
    """
    total = sum(ratios)
    slots = [None] * total
    order = []
    left, right = (total - 1) // 2, total // 2
    while left >= 0:
        order.append((left, right) if left != right else (left,))
        left, right = left - 1, right + 1
    singles = [output for output, count in enumerate(ratios, 1) if count % 2]
    pairs = {output: count // 2 for output, count in enumerate(ratios, 1)}
    positions = [slot for group in order for slot in group]
    for output in singles:
        slots[positions.pop(0)] = output
    remaining = [group for group in order if all(slots[slot] is None for slot in group)]
    placed = {output: 0 for output in pairs}
    for group in remaining:
        output = min((output for output in pairs if placed[output] < pairs[output]),
                     key=lambda output: ((placed[output] + 0.5) / pairs[output], output))
        for slot in group:
            slots[slot] = output
        placed[output] += 1
    return slots


def ratioed_mirror(device, w, l, ratios, dummies=1, kit="sky130"):
    """Unit devices of one type in one row with a shared gate and source, an output for each ratio.

    Each unit is two fingers around its own drain. Output k has ratios[k - 1] units on its drain
    Dk; the gate G is strapped above the row, and dummies dummies sit at each row end.
    """
    tech.device_kind(device)
    ratios = list(ratios)
    if len(ratios) < 2:
        raise DrawError(f"mirror: ratios = {ratios} cannot be drawn: a mirror needs at least two outputs")
    for count in ratios:
        if count != int(count) or count < 1:
            raise DrawError(f"mirror: ratios = {ratios} cannot be drawn: each ratio must be a whole number of units, at least 1")
    ratios = [int(count) for count in ratios]
    if dummies != int(dummies) or dummies < 0:
        raise DrawError(f"mirror: dummies = {dummies} cannot be drawn: dummies at each row end must be a whole number, at least 0")
    dummies = int(dummies)
    units = unit_order(ratios)
    total = UNIT_FINGERS * len(units) + 2 * dummies
    kind, generated = generate("mirror", device, w, l, total, kit)

    # Drop a row that the mirror refuses, so nothing is cached for it
    try:
        return _drawn(generated, kind, w, l, ratios, dummies, units, total)
    except DrawError:
        magic.discard(generated)
        raise


def _drawn(generated, kind, w, l, ratios, dummies, units, total):
    cell = Cell(mirror_name(kind.name, w, l, ratios, dummies))
    cell.place(generated.read(cell.layout))
    cell.notes = {"device": kind.name, "w": w, "l": l, "ratios": ratios, "dummies_each_end": dummies,
                  "pattern": [f"D{output}" for output in units], "generator_cell": generated.cell}
    outputs = [f"D{output}" for output in range(1, len(ratios) + 1)]
    gates = {output: ("G", TOP) for output in range(1, len(ratios) + 1)}
    drains = {output: f"D{output}" for output in range(1, len(ratios) + 1)}
    wired = wire_row(cell, "mirror", total, units, dummies, gates, drains, ["S"] + outputs, TOP)
    inner, metal = ring_around(cell, well_of(kind))
    tie_dummies(cell, "mirror", wired, inner)
    for name in outputs + ["S"]:
        cell.pin(name, "met2", wired.straps[name])
    cell.pin("G", "met1", wired.straps["G"])
    pin_body(cell, metal)
    cell.ports = outputs + ["G", "S", "B"]
    add_elements(cell, kind, w, l, [wired], gates, drains)
    return cell


NAMES = [
    (pattern(rf"mirror_(?P<device>[np]fet_01v8(?:_lvt)?)_w{NUMBER}_l{NUMBER}_r{COUNTS}_d(\d+)"),
     lambda match: ratioed_mirror(match["device"], w=value(match[2]), l=value(match[3]), ratios=counts(match[4]),
                                  dummies=int(match[5]))),
]
