"""MiM unit-capacitor array"""

import itertools
import math
from dataclasses import dataclass

import klayout.db as db

from .. import magic
from ..cell import Cell
from ..names import COUNTS, NUMBER, counts, counts_word, pattern, size_word, value
from ..tech import RULES, DrawError
from .device import boxes
from .ring import MET1_WIDTH, ring_pin, tap_ring

DEVICE = "cap_mim_m3_1"
RING_MARGIN = 300
DUMMY = "dummy"

# Wires and tracks
VIA3 = RULES["via3"]
WIRE = VIA3 + 2 * RULES["met4_via3_enclosure"]
WIRE_PITCH = WIRE + RULES["met4_space_wide"]
TRACK = VIA3 + 2 * RULES["met3_via3_enclosure_end"]
PAD = math.ceil(RULES["met4_area"] / WIRE / RULES["grid"]) * RULES["grid"]
ROW_GAP = RULES["capm_space"]

# Islands of the drops through the plane
VIA2_HALF = RULES["via2"] // 2
ISLAND_WIDTH = VIA3 + 2 * RULES["met3_via3_enclosure_end"]

# Magic's wide-metal checks (m3.3c, m4.5a) flag a space of exactly 0.4 um beside a hole or notch in
# wide metal, so fill and holes keep 50 nm more.
HOLE_MARGIN = RULES["met3_space_wide"] + 50
FILL_SPACE = RULES["met4_space_wide"] + 50

# Fill keeps less off the top plates, so that the shield between two rows of plates holds a via3
PLATE_SPACE = RULES["met4_space_wide"] + 20

# Shielded lanes: a lane, then BOT fill, at the pitch that leaves the plane between two holes at
# neighbouring levels as wide as m3.3cd asks
ISLAND_HOLE = ISLAND_WIDTH + 2 * HOLE_MARGIN
LANE_PITCH = ISLAND_HOLE + RULES["met3_space_wide"]
SHIELD = LANE_PITCH - WIRE - 2 * FILL_SPACE

# Drops and met2 tracks: via2 at the track, via3 above it on one island of the met3 area rule
VIA3_RISE = VIA2_HALF + RULES["met3_via2_enclosure"] + VIA3 // 2
ISLAND_HEIGHT = max(math.ceil(RULES["met3_area"] / ISLAND_WIDTH / RULES["grid"]) * RULES["grid"],
                    VIA3_RISE + VIA3 // 2 + RULES["met3_via3_enclosure_end"] + VIA2_HALF + RULES["met3_via2_enclosure"])
TRACK_WIDTH = RULES["via2"] + 2 * RULES["met2_via2_enclosure"]
# The next track up clears the top of a drop's hole in the plane by two met2 spaces, so that no track lies
# open under another group's island
HOLE_TOP = ISLAND_HEIGHT - VIA2_HALF - RULES["met3_via2_enclosure"] + HOLE_MARGIN
LEVEL_PITCH = math.ceil((HOLE_TOP + TRACK_WIDTH // 2 + 2 * RULES["met2_space"]) / (2 * RULES["grid"])) * 2 * RULES["grid"]
TRACK_MARGIN = ISLAND_HEIGHT + HOLE_MARGIN + RULES["met3_width"]
SHIELD_END = 1000
VIA2_END = VIA2_HALF + RULES["met2_via2_enclosure_end"]
VIA_FILL_PITCH = 3000
VIA3_CLEAR = 2 * VIA3 + RULES["met3_via3_enclosure_end"]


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
    """Units of cap_mim_m3_1 in a grid, one top-plate net a group, over one bottom plate.

    Each group is spread in pairs of units placed symmetrically about the array's centre, so that
    its centroid falls on the centre wherever the counts allow. With ring on, a ring of dummy units
    with their top plates tied to the bottom plate surrounds the grid.
    """
    groups, ring = _checked(groups, ring)
    size = grid_size(groups)
    generated = magic.device(DEVICE, kit=kit, w=w, l=l)

    # Drop a unit that the array refuses, so nothing is cached for it
    try:
        return _drawn(generated, groups, ring, size)
    except DrawError:
        magic.discard(generated)
        raise


def grid_size(groups):
    """Columns and rows of a grid as near square as the counts allow.

    Of the grids around the square root of the count, the one that brings the groups' centroids
    nearest the centre wins, then the one with the fewest slots, then the squarest. Ratioed groups
    also look at every grid up to twice as long as it is wide, and first take one that leaves no
    unit off the centre row without its partner of the same group, because a unit's lane and stub
    are set by its row. Where none of these pairs every unit, the squarest longer grid that pairs
    every unit and leaves no row or column empty is taken. A single row is always such a grid,
    because every unit lies in the centre row.
    """
    total = sum(groups)
    side = math.ceil(math.sqrt(total))
    near = [(c, r) for c in (side, side + 1) for r in range(math.ceil(total / c), c + 1)]
    if len(groups) == 1:
        return min(near, key=lambda size: (size[0] * size[1], size[0] - size[1]))
    wider = [(math.ceil(total / r) + extra, r) for r in range(1, total + 1) for extra in (0, 1)]
    near += [(c, r) for c, r in wider if max(c, r) <= 2 * min(c, r) and (c, r) not in near]
    owners = {}

    def owner_of(size):
        if size not in owners:
            owners[size] = assign(groups, *size)
        return owners[size]

    def score(size):
        columns, rows = size
        owner = owner_of(size)
        centre = ((columns - 1) / 2, (rows - 1) / 2)
        offset = 0.0
        for index, count in enumerate(groups):
            slots = [slot for slot, key in owner.items() if key == index]
            offset += math.hypot(sum(c for c, r in slots) / count - centre[0], sum(r for c, r in slots) / count - centre[1])
        return (len(unpaired(owner, columns, rows)), round(offset, 6), columns * rows, abs(columns - rows), -columns)

    best = min(near, key=score)
    if not score(best)[0]:
        return best

    # Search the longer grids, squarest first, skipping those without a centre row wide enough for one unit of
    # each odd group. An empty row or column would only add area.
    odd = sum(count % 2 for count in groups)
    longer = sorted(((c, r) for r in range(1, total + 1) for c in range(math.ceil(total / r), total + 1)
                     if (c, r) not in near and (r % 2 and c >= odd or not odd)), key=lambda size: max(size) / min(size))
    for _, sizes in itertools.groupby(longer, key=lambda size: max(size) / min(size)):
        paired = [size for size in sizes if not unpaired(owner_of(size), *size) and _filled(owner_of(size), *size)]
        if paired:
            return min(paired, key=score)

    # Refuse a list that no grid pairs, rather than draw a unit whose lane its group cannot balance
    raise DrawError(f"mim: groups = {list(groups)} cannot be drawn: no grid gives every unit off the centre row "
                    "a mirrored partner of its own group")


def unpaired(owner, columns, rows):
    """Slots off the centre row whose unit has no unit of its own group mirrored through the centre."""
    return [(c, r) for (c, r), key in sorted(owner.items()) if key not in (None, DUMMY) and 2 * r != rows - 1
            and owner.get((columns - 1 - c, rows - 1 - r)) != key]


def _filled(owner, columns, rows):
    """True when every row and every column of the grid holds a unit."""
    taken = [slot for slot, key in owner.items() if key is not None]
    return {c for c, r in taken} == set(range(columns)) and {r for c, r in taken} == set(range(rows))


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

    # Share a pair between two odd groups, in the centre row where there is one, so that both units
    # get the same lane; near the centre unless one of them is the free slots
    for first, second in zip(odd[0::2], odd[1::2]):
        level = [index for index, orbit in enumerate(pairs) if 2 * orbit[0][1] == rows - 1]
        choices = level or list(range(len(pairs)))
        orbit = pairs.pop(choices[-1] if None in (first, second) else choices[0])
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


def _drawn(generated, groups, ring, size):
    params = generated.params
    w, l = params["w"], params["l"]
    cell = Cell(mim_name(w, l, groups, ring))
    child = generated.read(cell.layout)
    unit = unit_boxes(cell, child)
    names = [f"T{index + 1}" for index in range(len(groups))]

    # Slots of the grid, with the dummy ring around the groups' grid
    columns, rows = size
    owner = assign(groups, columns, rows)
    if ring:
        owner = {(c + 1, r + 1): key for (c, r), key in owner.items()}
        columns, rows = columns + 2, rows + 2
        for c in range(columns):
            for r in range(rows):
                if owner.get((c, r)) is None:
                    owner[(c, r)] = DUMMY

    # Route a lone group through shared channels, ratioed groups through shielded lanes
    route = _joined if len(groups) == 1 else _shielded
    corner, pins, plate, metal = route(cell, unit, owner, columns, rows, len(groups))

    # Units
    for (c, r), key in owner.items():
        if key is not None:
            at = corner(c, r)
            cell.place(child, at.x - unit.capm.left, at.y - unit.capm.bottom)

    for index, name in enumerate(names):
        cell.pin(name, "met4", pins[index])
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

    # Centroid of each group against the centre of the grid's slots
    first, last = corner(0, 0), corner(columns - 1, rows - 1)
    middle = db.DPoint((first.x + last.x) / 2, (first.y + last.y) / 2)
    offsets = {}
    for index, name in enumerate(names):
        points = [corner(*slot) for slot in slots if owner[slot] == index]
        offsets[name] = [round((sum(point.x for point in points) / len(points) - middle.x) / 1000, 3),
                         round((sum(point.y for point in points) / len(points) - middle.y) / 1000, 3)]
    cell.notes = {"device": DEVICE, "w": w, "l": l, "groups": groups, "ring": ring, "columns": columns, "rows": rows,
                  "routing": "joined" if len(groups) == 1 else "shielded",
                  "generator_cell": generated.cell, "centroid_offset_um": offsets,
                  "units": [{"element": element, "group": group, "column": slot[0], "row": slot[1]}
                            for element, group, slot in units]}
    return cell


def _tie_dummies(cell, unit, owner, moved):
    """Join each dummy's top plate to its own contact strip; returns the ties."""
    ties = db.Region()
    for (c, r), key in owner.items():
        if key != DUMMY:
            continue
        top, strip = moved(unit.plate, c, r), moved(unit.strip, c, r)
        middle = top.center().y
        tie = db.Box(top.right - WIRE, middle - WIRE // 2, strip.left + WIRE, middle + WIRE // 2)
        cell.add("met4", tie)
        ties.insert(tie)
    return ties


def _joined(cell, unit, owner, columns, rows, count):
    """Wires of one group in a channel left of each column, joined on a met4 track above the grid.

    Returns the slot corner function, the pin box of the group, the bottom plate and the ring's met1.
    """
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

    def moved(box, c, r):
        at = corner(c, r)
        return box.moved(at.x - unit.capm.left, at.y - unit.capm.bottom)

    # Bottom plate over the whole grid
    plate = db.Box(unit.met3.right - column_pitch - unit.capm.left, unit.met3.bottom - unit.capm.bottom,
                   (columns - 1) * column_pitch + unit.met3.right - unit.capm.left,
                   (rows - 1) * row_pitch + unit.met3.top - unit.capm.bottom)
    cell.add("met3", plate)
    _tie_dummies(cell, unit, owner, moved)

    # Wires from each top plate left into its channel, up to a met4 track above the grid
    wires = []
    for (c, r), k in tracks.items():
        top = moved(unit.plate, c, r)
        x = top.left - space - WIRE // 2 - k * WIRE_PITCH
        y = top.center().y
        cell.add("met4", db.Box(x - WIRE // 2, y - WIRE // 2, top.left + WIRE, y + WIRE // 2))
        wires.append((x, y))
    height = (rows - 1) * row_pitch + unit.capm.height() + RULES["capm_met3_space"] + TRACK // 2
    ceiling = height + TRACK // 2 + space + PAD
    riser = max(x for x, y in wires)
    for x, y in wires:
        end = ceiling if x == riser else height + WIRE // 2
        cell.add("met4", db.Box(x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, end))
    if len(wires) > 1:
        left = min(x for x, y in wires)
        cell.add("met4", db.Box(left - WIRE // 2, height - WIRE // 2, riser + WIRE // 2, height + WIRE // 2))
    pin = db.Box(riser - WIRE // 2, ceiling - PAD, riser + WIRE // 2, ceiling)

    # Substrate ring
    metal = tap_ring(cell, cell.top.bbox().enlarged(RING_MARGIN, RING_MARGIN), "p")
    return corner, [pin], plate, metal


def _shielded(cell, unit, owner, columns, rows, count):
    """Each unit's own stub and lane in shielded channels, joined on met2 tracks under a met3 shield.

    Every slot row has a lane position in each channel, the top row nearest the plates, and every lane
    runs to the top edge, so a unit and its partner mirrored through the centre have stubs and lanes
    that add up to the same length. Every lane, stub and unit is boxed in BOT fill at one spacing. Each
    lane drops once, at its group's level, to a met2 track under a met3 plane on B, so the joins add no
    capacitance to BOT and no track sees another group's.
    Returns the slot corner function, the pin box of each group, the bottom plate and the ring's met1.
    """
    space = FILL_SPACE
    active = {slot: key for slot, key in owner.items() if key not in (None, DUMMY)}
    low = min(r for c, r in active)
    high = max(r for c, r in active)
    positions = high - low + 1

    # Columns: a full channel left of each column that holds a unit of a group, and left of its mirror
    # column, so that the slots lie symmetric about the centre
    channel = positions * LANE_PITCH + space
    used = {c for c, r in active}
    lefts = []
    x = SHIELD
    for c in range(columns):
        if c in used or (c > 0 and columns - c in used):
            x += channel
        else:
            x += space
        lefts.append(x - (unit.plate.left - unit.capm.left))
        x = lefts[-1] + unit.strip.right - unit.capm.left
    right = x
    row_pitch = unit.capm.height() + ROW_GAP

    def corner(c, r):
        """Lower left of the capm of a slot."""
        return db.Point(lefts[c], r * row_pitch)

    def moved(box, c, r):
        at = corner(c, r)
        return box.moved(at.x - unit.capm.left, at.y - unit.capm.bottom)

    # Bottom plate under the whole grid and its channels, reaching under the via3 of the leftmost shield
    plate = db.Box(-RULES["met3_via3_enclosure_end"], unit.met3.bottom - unit.capm.bottom, right,
                   (rows - 1) * row_pitch + unit.met3.top - unit.capm.bottom)
    cell.add("met3", plate)
    ties = _tie_dummies(cell, unit, owner, moved)
    capm_top = (rows - 1) * row_pitch + unit.capm.height()

    # Heights: a gap off the capacitors, then the plane on B with a level for each group, where each of its
    # lanes drops; a group of several units has a met2 track there
    counts = {}
    for key in active.values():
        counts[key] = counts.get(key, 0) + 1
    joined = [key for key in range(count) if counts.get(key, 0) > 1]
    plane_bottom = capm_top + RULES["capm_met3_space"]
    level = {key: plane_bottom + TRACK_MARGIN + key * LEVEL_PITCH for key in range(count)}
    plane_top = plane_bottom + 2 * TRACK_MARGIN + (count - 1) * LEVEL_PITCH
    ceiling = plane_top + PAD

    # Stubs, and lanes up to the top edge, each dropping once at its group's level; the rightmost lane of
    # each group carries its pin
    lanes = {key: [] for key in range(count)}
    keepout = db.Region()
    for (c, r), key in sorted(active.items()):
        top = moved(unit.plate, c, r)
        x = top.left - 2 * space - SHIELD - WIRE // 2 - (high - r) * LANE_PITCH
        y = top.center().y
        stub = db.Box(x - WIRE // 2, y - WIRE // 2, top.left + WIRE, y + WIRE // 2)
        lane = db.Box(x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, ceiling)
        for box in (stub, lane):
            cell.add("met4", box)
            keepout.insert(box.enlarged(space, space))
        _drop(cell, x, level[key], key in joined)
        lanes[key].append(x)
    pins = []
    for key in range(count):
        riser = max(lanes[key])
        if key in joined:
            half = ISLAND_WIDTH // 2
            cell.add("met2", db.Box(min(lanes[key]) - half, level[key] - TRACK_WIDTH // 2, riser + half,
                                    level[key] + TRACK_WIDTH // 2))
        pins.append(db.Box(riser - WIRE // 2, ceiling - PAD, riser + WIRE // 2, ceiling))

    # Fill on BOT clear of every unit's met4, stub, lane and dummy tie, from a shield's width below the
    # bottom row to the top edge. No fill goes between a plate and its contact strip: a finger there,
    # where it joins the wide fill, trips Magic's m4.5a.
    keepout += ties.sized(space)
    for (c, r), key in owner.items():
        if key is not None:
            top, strip = moved(unit.plate, c, r), moved(unit.strip, c, r)
            keepout.insert(top.enlarged(PLATE_SPACE, PLATE_SPACE))
            keepout.insert(strip.enlarged(space, space))
            keepout.insert(db.Box(top.right, strip.bottom - space, strip.left, strip.top + space))
    fill_bottom = moved(unit.plate, 0, 0).bottom - space - SHIELD
    fill = _fill(db.Region(db.Box(0, fill_bottom, right, ceiling)) - keepout)
    _insert(cell, "met4", fill)
    capm = db.Region([moved(unit.capm, c, r) for (c, r), key in owner.items() if key is not None])
    _vias(cell, fill, db.Region(plate) - capm.sized(RULES["capm_via3_space"]))

    # Shields between the levels on met2, the ring and the plane on B above the gap
    margin = SHIELD_END
    for key in range(count - 1):
        middle = (level[key] + level[key + 1]) // 2
        shield = db.Box(-margin, middle - TRACK_WIDTH // 2, right + margin, middle + TRACK_WIDTH // 2)
        cell.add("met2", shield)
        for x in (shield.left + VIA2_END, shield.right - VIA2_END):
            _square(cell, "via2", x, middle, RULES["via2"])
    metal = tap_ring(cell, cell.top.bbox().enlarged(RING_MARGIN, RING_MARGIN), "p")
    plane = db.Region(db.Box(metal.left, plane_bottom, metal.right, plane_top))
    for key in range(count):
        for x in lanes[key]:
            plane -= db.Region(_island(x, level[key]).enlarged(HOLE_MARGIN, HOLE_MARGIN))
    _insert(cell, "met3", plane)

    # Tie the plane to the ring below the first level, clear of the met2 shields
    for x, inward in ((metal.left, 1), (metal.right - MET1_WIDTH, -1)):
        _ring_tie(cell, x + MET1_WIDTH // 2, plane_bottom + TRACK_MARGIN // 3, inward)
    return corner, pins, plate, metal


def _island(x, height):
    """The met3 island of a drop to the track at height."""
    bottom = height - VIA2_HALF - RULES["met3_via2_enclosure"]
    return db.Box(x - ISLAND_WIDTH // 2, bottom, x + ISLAND_WIDTH // 2, bottom + ISLAND_HEIGHT)


def _drop(cell, x, height, track):
    """A lane's drop through the plane: via3 onto a met3 island, and via2 down to the track at height if
    there is one. A lone unit's lane gets the island too, so that every lane looks alike."""
    cell.add("met3", _island(x, height))
    if track:
        _square(cell, "via2", x, height, RULES["via2"])
    _square(cell, "via3", x, height + VIA3_RISE, VIA3)


def _ring_tie(cell, x, y, inward):
    """Join the plane to the ring's met1 at (x, y): a via on the ring, met2, and a via2 set inward (+1 or -1)."""
    pad = RULES["via"] + 2 * RULES["met1_via_enclosure_end"]
    cell.add("met1", db.Box(x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2))
    _square(cell, "via", x, y, RULES["via"])
    shift = inward * (pad // 2 + RULES["met2_space"] + VIA2_HALF)
    reach = pad // 2 + abs(shift) + VIA2_HALF + RULES["met2_via2_enclosure_end"] - pad // 2
    left, right = (x - pad // 2, x + reach) if inward > 0 else (x - reach, x + pad // 2)
    cell.add("met2", db.Box(left, y - pad // 2, right, y + pad // 2))
    _square(cell, "via2", x + shift, y, RULES["via2"])


def _square(cell, layer, x, y, size):
    half = size // 2
    cell.add(layer, db.Box(x - half, y - half, x + half, y + half))


def _fill(region):
    """Metal fill in a region: pieces narrower than the width rule or below the area rule are left out."""
    half = RULES["met4_width"] // 2
    opened = region.sized(-half).sized(half) & region
    return db.Region([polygon for polygon in opened.merged().each() if polygon.area() >= RULES["met4_area"]])


def _insert(cell, layer, region):
    shapes = cell.top.shapes(cell.layer(layer))
    for polygon in region.each():
        shapes.insert(polygon)


def _vias(cell, fill, allowed):
    """via3 from each piece of fill down to the met3 below it, along the piece at a fixed pitch."""
    centres = fill.sized(-(VIA3 // 2 + RULES["met4_via3_enclosure"])) & allowed.sized(
        -(VIA3 // 2 + RULES["met3_via3_enclosure_end"]))
    taken = []
    for polygon in fill.each():
        placed = 0
        for piece in (centres & db.Region(polygon)).each():
            for convex in piece.decompose_convex():
                box = convex.bbox()
                along = box.width() >= box.height()
                length = box.width() if along else box.height()
                steps = max(1, length // VIA_FILL_PITCH)
                for step in range(steps):
                    offset = length * (2 * step + 1) // (2 * steps)
                    point = (db.Point(box.left + offset, box.center().y) if along
                             else db.Point(box.center().x, box.bottom + offset))
                    point = db.Point(point.x // RULES["grid"] * RULES["grid"], point.y // RULES["grid"] * RULES["grid"])
                    if convex.inside(point) and all(point.distance(other) >= VIA3_CLEAR for other in taken):
                        _square(cell, "via3", point.x, point.y, VIA3)
                        taken.append(point)
                        placed += 1
        if not placed:
            raise DrawError(f"mim: a piece of fill at {polygon.bbox()} has no room for a via3 to the met3 below it")


NAMES = [
    (pattern(rf"mim_w{NUMBER}_l{NUMBER}_g{COUNTS}_d(\d+)"),
     lambda match: mim_array(value(match[1]), value(match[2]), counts(match[3]), ring=int(match[4]))),
]
