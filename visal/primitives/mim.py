"""MiM unit-capacitor array"""

import math
from dataclasses import dataclass

import klayout.db as db

from .. import magic
from ..cell import Cell
from ..names import COUNTS, NUMBER, counts, counts_word, pattern, size_word, value
from ..tech import RULES, DrawError
from .device import boxes
from .ring import ring_pin, tap_ring

DEVICE = "cap_mim_m3_1"
RING_MARGIN = 300
DUMMY = "dummy"

# Wires and tracks
VIA3 = RULES["via3"]
WIRE = VIA3 + 2 * RULES["met4_via3_enclosure"]
WIRE_PITCH = WIRE + RULES["met4_space_wide"]
TRACK = VIA3 + 2 * RULES["met3_via3_enclosure_end"]
TRACK_PITCH = TRACK + RULES["met3_space_wide"]
PAD = math.ceil(RULES["met4_area"] / WIRE / RULES["grid"]) * RULES["grid"]
ROW_GAP = RULES["capm_space"]


@dataclass
class Unit:
    """Boxes of the generated unit, in its own coordinates, in nm."""

    capm: db.Box
    plate: db.Box  # met4 top plate
    strip: db.Box  # met4 bottom-plate contact beside the top plate
    met3: db.Box


def mim_name(w, l, groups, ring):
    return f"mim_w{size_word(w)}_l{size_word(l)}_g{counts_word(groups)}_d{int(ring)}"


def _checked(groups, ring):
    """Stop on a group list or ring flag that cannot be drawn, before Magic starts."""
    if not isinstance(groups, (list, tuple)) or not groups:
        raise DrawError(f"mim: groups = {groups!r} cannot be drawn: give a list of at least one unit count")
    for index, count in enumerate(groups):
        if isinstance(count, bool) or not isinstance(count, (int, float)) or count != int(count) or count < 1:
            raise DrawError(f"mim: groups = {list(groups)}: the count {count!r} of group {index + 1} "
                            f"must be a whole number of at least 1")
    if ring not in (0, 1):
        raise DrawError(f"mim: ring = {ring!r} must be on or off (1 or 0)")
    return [int(count) for count in groups], bool(ring)


def mim_array(w, l, groups, ring=False, kit="sky130"):
    """Units of cap_mim_m3_1 in a near-square grid, one top-plate net a group, over one bottom plate.

    Each group is spread in pairs of units placed symmetrically about the array's centre, so that
    its centroid falls on the centre wherever the counts allow. With ring on, a ring of dummy units
    with their top plates tied to the bottom plate surrounds the grid.
    """
    groups, ring = _checked(groups, ring)
    generated = magic.device(DEVICE, kit=kit, w=w, l=l)

    # Drop a unit that the array refuses, so nothing is cached for it
    try:
        return _drawn(generated, groups, ring)
    except DrawError:
        magic.discard(generated)
        raise


def grid_size(groups):
    """Columns and rows of a grid as near square as the counts allow.

    Of the grids around the square root of the count, the one that brings the groups' centroids
    nearest the centre wins, then the one with the fewest slots, then the squarest.
    """
    total = sum(groups)
    side = math.ceil(math.sqrt(total))
    candidates = [(c, r) for c in (side, side + 1) for r in range(math.ceil(total / c), c + 1)]

    def score(size):
        columns, rows = size
        offset = 0.0
        if len(groups) > 1:
            owner = assign(groups, columns, rows)
            centre = ((columns - 1) / 2, (rows - 1) / 2)
            for index, count in enumerate(groups):
                slots = [slot for slot, key in owner.items() if key == index]
                offset += math.hypot(sum(c for c, r in slots) / count - centre[0], sum(r for c, r in slots) / count - centre[1])
        return (round(offset, 6), columns * rows, columns - rows)

    return min(candidates, key=score)


def assign(groups, columns, rows):
    """Owner of each slot (column, row): a group index, or None for a free slot.

    Slots are taken in pairs reflected through the centre, from the centre outwards. The centre
    slot, where there is one, goes to the smallest odd group. Free slots are kept to the outside.
    """
    free = columns * rows - sum(groups)
    needs = {index: count for index, count in enumerate(groups)}
    if free:
        needs[None] = free
    centre = ((columns - 1) / 2, (rows - 1) / 2)

    def distance(slot):
        return (slot[0] - centre[0]) ** 2 + (slot[1] - centre[1]) ** 2

    # Orbits of the reflection through the centre
    orbits = []
    seen = set()
    for slot in sorted(((c, r) for c in range(columns) for r in range(rows)), key=lambda slot: (distance(slot), slot[1], slot[0])):
        if slot in seen:
            continue
        partner = (columns - 1 - slot[0], rows - 1 - slot[1])
        seen.update((slot, partner))
        orbits.append((slot,) if partner == slot else (slot, partner))
    owner = {}
    pairs = [orbit for orbit in orbits if len(orbit) == 2]

    # Take the centre for the smallest odd group
    odd = sorted((key for key in needs if needs[key] % 2), key=lambda key: (key is None, needs[key], key or 0))
    if len(orbits[0]) == 1:
        owner[orbits[0][0]] = odd.pop(0)
        needs[owner[orbits[0][0]]] -= 1

    # Share a pair between two odd groups, near the centre unless one of them is the free slots
    for first, second in zip(odd[0::2], odd[1::2]):
        orbit = pairs.pop(-1 if None in (first, second) else 0)
        owner[orbit[0]], owner[orbit[1]] = first, second
        needs[first] -= 1
        needs[second] -= 1

    # Keep the free slots outermost
    for _ in range(needs.pop(None, 0) // 2):
        orbit = pairs.pop(-1)
        owner[orbit[0]] = owner[orbit[1]] = None

    # Deal the other pairs from the centre out to the group furthest behind its share
    wanted = {key: count // 2 for key, count in needs.items()}
    dealt = {key: 0 for key in needs}
    for orbit in pairs:
        key = min((key for key in wanted if dealt[key] < wanted[key]),
                  key=lambda key: (dealt[key] / wanted[key], wanted[key], key))
        dealt[key] += 1
        owner[orbit[0]] = owner[orbit[1]] = key
    return owner


def unit_boxes(cell, child):
    """Find the capm, top plate, contact strip and met3 of the generated unit."""

    def region(name):
        return db.Region(child.begin_shapes_rec(cell.layer(name))).merged()

    capm = boxes(region("capm"))
    met4 = region("met4")
    plates = boxes(met4.interacting(region("capm")))
    strips = boxes(met4.not_interacting(region("capm")))
    met3 = boxes(region("met3"))
    if len(capm) != 1 or len(plates) != 1 or len(strips) != 1 or len(met3) != 1:
        raise DrawError(f"mim: the generated unit {child.name} does not have one capm, one top plate, "
                        f"one contact strip and one met3 plate")
    unit = Unit(capm[0], plates[0], strips[0], met3[0])
    if not (unit.plate.left > unit.capm.left and unit.strip.left > unit.capm.right):
        raise DrawError(f"mim: the generated unit {child.name} does not have its contact strip right of its plate")
    return unit


def _drawn(generated, groups, ring):
    params = generated.params
    w, l = params["w"], params["l"]
    cell = Cell(mim_name(w, l, groups, ring))
    child = generated.read(cell.layout)
    unit = unit_boxes(cell, child)
    names = [f"T{index + 1}" for index in range(len(groups))]

    # Slots of the grid, with the dummy ring around the groups' grid
    columns, rows = grid_size(groups)
    owner = assign(groups, columns, rows)
    if ring:
        owner = {(c + 1, r + 1): key for (c, r), key in owner.items()}
        columns, rows = columns + 2, rows + 2
        for c in range(columns):
            for r in range(rows):
                if owner.get((c, r)) is None:
                    owner[(c, r)] = DUMMY

    # Order each column's wires so that the unit nearest the top runs closest to its plate
    tracks = {}
    for c in range(columns):
        active = [r for r in range(rows) if owner.get((c, r)) not in (None, DUMMY)]
        for k, r in enumerate(sorted(active, reverse=True)):
            tracks[(c, r)] = k
    depth = max(tracks.values()) + 1

    # Pitches: a channel of depth wires left of each column's top plates
    space = RULES["met4_space_wide"]
    column_pitch = unit.strip.right + space + depth * WIRE_PITCH - unit.plate.left
    row_pitch = unit.capm.height() + ROW_GAP

    def corner(c, r):
        """Lower left of the capm of a slot."""
        return db.Point(c * column_pitch, r * row_pitch)

    # Units
    for (c, r), key in owner.items():
        if key is None:
            continue
        at = corner(c, r)
        cell.place(child, at.x - unit.capm.left, at.y - unit.capm.bottom)

    # Bottom plate over the whole grid
    plate = db.Box(unit.met3.right - column_pitch - unit.capm.left, unit.met3.bottom - unit.capm.bottom,
                   (columns - 1) * column_pitch + unit.met3.right - unit.capm.left,
                   (rows - 1) * row_pitch + unit.met3.top - unit.capm.bottom)
    cell.add("met3", plate)

    def moved(box, c, r):
        at = corner(c, r)
        return box.moved(at.x - unit.capm.left, at.y - unit.capm.bottom)

    # Dummy top plates to their own contact strips
    for (c, r), key in owner.items():
        if key != DUMMY:
            continue
        top, strip = moved(unit.plate, c, r), moved(unit.strip, c, r)
        middle = top.center().y
        cell.add("met4", db.Box(top.right - WIRE, middle - WIRE // 2, strip.left + WIRE, middle + WIRE // 2))

    # Wires from each top plate left into its channel
    wires = {index: [] for index in range(len(groups))}
    for (c, r), k in tracks.items():
        top = moved(unit.plate, c, r)
        x = top.left - space - WIRE // 2 - k * WIRE_PITCH
        y = top.center().y
        cell.add("met4", db.Box(x - WIRE // 2, y - WIRE // 2, top.left + WIRE, y + WIRE // 2))
        wires[owner[(c, r)]].append((x, y))

    # Heights of the tracks above the grid, one for each group of more than one wire
    joined = [index for index in range(len(groups)) if len(wires[index]) > 1]
    first = (rows - 1) * row_pitch + unit.capm.height() + RULES["capm_met3_space"] + TRACK // 2
    heights = {index: first + k * TRACK_PITCH for k, index in enumerate(joined)}
    ceiling = first + max(len(joined) - 1, 0) * TRACK_PITCH + TRACK // 2 + space + PAD

    # Take a lone group's track in met4, since no other wire crosses it
    lone = len(groups) == 1

    # Wires up to their group's track, the rightmost on to its pin at the top edge
    pins = {}
    for index, found in wires.items():
        riser = max(x for x, y in found)
        height = heights.get(index)
        for x, y in found:
            end = ceiling if x == riser else height + WIRE // 2
            cell.add("met4", db.Box(x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, end))
            if height is not None and not lone:
                via3(cell, x, height)
        if height is not None:
            left = min(x for x, y in found)
            half = WIRE // 2 if lone else TRACK // 2
            cell.add("met4" if lone else "met3", db.Box(left - half, height - half, riser + half, height + half))
        pins[names[index]] = db.Box(riser - WIRE // 2, ceiling - PAD, riser + WIRE // 2, ceiling)

    # Substrate ring
    metal = tap_ring(cell, cell.top.bbox().enlarged(RING_MARGIN, RING_MARGIN), "p")

    for name in names:
        cell.pin(name, "met4", pins[name])
    corner_size = WIRE_PITCH
    cell.pin("BOT", "met3", db.Box(plate.left, plate.bottom, plate.left + corner_size, plate.bottom + corner_size))
    cell.pin("B", "met1", ring_pin(metal))
    cell.ports = names + ["BOT", "B"]

    # Netlist: group units first, then dummies, each in slot order
    size = {"w": float(w), "l": float(l)}
    units = []
    slots = sorted(owner, key=lambda slot: (slot[1], slot[0]))
    for index, name in enumerate(names):
        for slot in slots:
            if owner[slot] == index:
                units.append((f"XC{len(units) + 1}", name, slot))
                cell.element(units[-1][0], generated.kind.model, (name, "BOT"), **size)
    dummies = [slot for slot in slots if owner[slot] == DUMMY]
    for index, slot in enumerate(dummies):
        units.append((f"XDUM{index + 1}", DUMMY, slot))
        cell.element(units[-1][0], generated.kind.model, ("BOT", "BOT"), **size)

    # Centroid of each group against the grid's centre
    middle = db.DPoint((columns - 1) * column_pitch / 2, (rows - 1) * row_pitch / 2)
    offsets = {}
    for index, name in enumerate(names):
        points = [corner(*slot) for slot in slots if owner[slot] == index]
        offsets[name] = [round((sum(point.x for point in points) / len(points) - middle.x) / 1000, 3),
                         round((sum(point.y for point in points) / len(points) - middle.y) / 1000, 3)]
    cell.notes = {"device": DEVICE, "w": w, "l": l, "groups": groups, "ring": ring, "columns": columns, "rows": rows,
                  "generator_cell": generated.cell, "centroid_offset_um": offsets,
                  "units": [{"element": element, "group": group, "column": slot[0], "row": slot[1]}
                            for element, group, slot in units]}
    return cell


def via3(cell, x, y):
    """A via3 centred at (x, y); the wire above and the track below enclose it."""
    half = VIA3 // 2
    cell.add("via3", db.Box(x - half, y - half, x + half, y + half))


NAMES = [
    (pattern(rf"mim_w{NUMBER}_l{NUMBER}_g{COUNTS}_d(\d+)"),
     lambda match: mim_array(value(match[1]), value(match[2]), counts(match[3]), ring=int(match[4]))),
]
