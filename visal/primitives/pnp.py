"""1:8 PNP array"""

import klayout.db as db

from .. import magic, route, tech
from ..cell import Cell
from ..names import pattern
from ..tech import PNP_SIZES, RULES, DrawError
from .ring import MCON_PITCH, MET1_WIDTH, ring_pin

DEVICE = "pnp_05v5"
SIDE = 3
PORTS = ["E1", "E8", "B", "C"]

# Met2 pad under a via1 and a via2, and the met3 straps over it
PAD = max(RULES["via"], RULES["via2"]) + 2 * max(RULES["met2_via_enclosure_end"], RULES["met2_via2_enclosure_end"])
MET3 = max(RULES["via2"] + 2 * RULES["met3_via2_enclosure"], RULES["met3_width"])


def array_name(size, dummies=0):
    return f"pnparray_{size}_d{dummies}"


def pnp_array(size, dummies=0, kit="sky130"):
    """Nine pnp_05v5 units in a 3 by 3 array, the unit E1 in the centre and the eight units of E8 around it.

    dummies = 1 adds a ring of 16 dummy units, each with its emitter tied to its base.
    """
    if size not in PNP_SIZES:
        raise DrawError(f"pnparray: size {size} is not one of the kit's cells ({', '.join(PNP_SIZES)})")
    if dummies not in (0, 1) or isinstance(dummies, bool):
        raise DrawError(f"pnparray: dummies = {dummies} cannot be drawn: dummies must be 0 or 1")
    generated = magic.device(DEVICE, kit=kit, size=size)

    # Drop a unit that the array refuses, so nothing is cached for it
    try:
        return _drawn(generated, size, dummies)
    except DrawError:
        magic.discard(generated)
        raise


def _polygons(layout, cell, name):
    return list(db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged().each())


def _rings(layout, unit):
    """The collector and base tap rings of the kit cell, each as (outer box, inner box), largest first."""
    rings = []
    for polygon in _polygons(layout, unit, "tap"):
        if polygon.holes() != 1:
            continue
        hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
        rings.append((polygon.bbox(), hole))
    rings.sort(key=lambda ring: -ring[0].width())
    return rings


def _snapped(value):
    return value // RULES["grid"] * RULES["grid"]


def _mcons(cell, start, end, centre, vertical=False):
    """mcons from start to end along a horizontal line at height centre, or a vertical one."""
    size = RULES["mcon"]
    count = (end - start - size) // MCON_PITCH + 1
    first = _snapped((start + end - (count - 1) * MCON_PITCH) // 2)
    for k in range(count):
        along = first + k * MCON_PITCH
        x, y = (centre, along) if vertical else (along, centre)
        cell.add("mcon", _square(x, y, size))


def _square(x, y, size):
    return db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def _drawn(generated, size, dummies):
    cell = Cell(array_name(size, dummies))
    unit = generated.read(cell.layout)
    cell.notes = {"device": DEVICE, "size": size, "dummies": dummies, "generator_cell": generated.cell}

    # Read the kit cell
    layout = cell.layout
    rings = _rings(layout, unit)
    if len(rings) != 2:
        raise DrawError(f"{cell.name}: expected a collector ring and a base ring in the kit cell, found {len(rings)}")
    (collector, collector_hole), (base, base_hole) = rings
    wells = _polygons(layout, unit, "nwell")
    emitters = [polygon.bbox() for polygon in _polygons(layout, unit, "met1")]
    if len(wells) != 1 or len(emitters) != 1:
        raise DrawError(f"{cell.name}: expected one n-well and one emitter met1 in the kit cell")
    well, emitter = wells[0].bbox(), emitters[0]

    # Abut the collector rings, which leaves the n-wells exactly their spacing apart
    pitch = collector.width()
    if pitch - well.width() < RULES["nwell_space"]:
        raise DrawError(f"{cell.name}: abutted units leave their n-wells {pitch - well.width()} nm apart, "
                        f"below {RULES['nwell_space']} nm (nwell.2a)")
    side = SIDE + 2 * dummies
    centre = dummies + SIDE // 2
    active = range(dummies, dummies + SIDE)
    for row in range(side):
        for column in range(side):
            cell.place(unit, column * pitch, row * pitch)

    def at(column, row, x, y):
        return column * pitch + x, row * pitch + y

    # Base straps in met1 along the bottom side of each row's base rings
    base_y = _snapped((base.bottom + base_hole.bottom) // 2)
    half = MET1_WIDTH // 2
    for row in range(side):
        y = row * pitch + base_y
        cell.add("met1", db.Box(base.left, y - half, (side - 1) * pitch + base.right, y + half))
        for column in range(side):
            _mcons(cell, column * pitch + base_hole.left, column * pitch + base_hole.right, y)

    # Collector strips around the array in met1, on the li of the units' own collector rings
    outline = db.Box(collector.left, collector.bottom, (side - 1) * pitch + collector.right, (side - 1) * pitch + collector.top)
    strip = collector_hole.left - collector.left
    centre_line = outline.enlarged(-_snapped(strip // 2), -_snapped(strip // 2))
    metal = centre_line.enlarged(half, half)
    for box in (db.Box(metal.left, metal.bottom, metal.right, metal.bottom + MET1_WIDTH),
                db.Box(metal.left, metal.top - MET1_WIDTH, metal.right, metal.top),
                db.Box(metal.left, metal.bottom, metal.left + MET1_WIDTH, metal.top),
                db.Box(metal.right - MET1_WIDTH, metal.bottom, metal.right, metal.top)):
        cell.add("met1", box)
    inside = outline.enlarged(-strip, -strip)
    for y in (centre_line.bottom, centre_line.top):
        _mcons(cell, inside.left, inside.right, y)
    for x in (centre_line.left, centre_line.right):
        _mcons(cell, inside.bottom, inside.top, x, vertical=True)

    # Base rows joined by a met2 line over the left base ring sides, down to the cell edge
    base_x = _snapped((base.left + base_hole.left) // 2)
    track = route.TRACK
    for row in range(side):
        route.via1(cell, base_x, row * pitch + base_y)
    base_line = db.Box(base_x - track // 2, metal.bottom, base_x + track // 2, (side - 1) * pitch + base_y + route.VIA_PAD_Y // 2)
    cell.add("met2", base_line)

    # Dummy emitters tied to their bases
    emitter_x, emitter_y = _snapped(emitter.center().x), _snapped(emitter.center().y)
    for row in range(side):
        for column in range(side):
            if row in active and column in active:
                continue
            x, y = at(column, row, emitter_x, emitter_y)
            cell.add("met1", db.Box(x - half, row * pitch + base_y, x + half, y))

    # Each active emitter up to met2
    outer = []
    for row in active:
        for column in active:
            x, y = at(column, row, emitter_x, emitter_y)
            route.via1(cell, x, y)
            cell.add("met2", _square(x, y, PAD))
            if (column, row) != (centre, centre):
                cell.add("via2", _square(x, y, RULES["via2"]))
                outer.append((x, y))

    # Outer emitters joined in met3 along each row and down both outer columns
    left, right = outer[0][0], outer[-1][0]
    bottom, top = outer[0][1], outer[-1][1]
    for row in active:
        y = row * pitch + emitter_y
        cell.add("met3", db.Box(left - MET3 // 2, y - MET3 // 2, right + MET3 // 2, y + MET3 // 2))
    cell.add("met3", db.Box(left - MET3 // 2, bottom - MET3 // 2, left + MET3 // 2, top + MET3 // 2))
    e8_line = db.Box(right - MET3 // 2, bottom - MET3 // 2, right + MET3 // 2, metal.top)
    cell.add("met3", e8_line)

    # Take the centre emitter down to the cell edge in met2. The line is offset by one met2 space from the
    # via stacks of the units below, so that E1 passes them without touching E8.
    x, y = at(centre, centre, emitter_x, emitter_y)
    offset = PAD // 2 + RULES["met2_space"] + track // 2
    cell.add("met2", db.Box(x, y - track // 2, x + offset + track // 2, y + track // 2))
    e1_line = db.Box(x + offset - track // 2, metal.bottom, x + offset + track // 2, y + track // 2)
    cell.add("met2", e1_line)

    # Pins at the cell edges
    cell.pin("E1", "met2", db.Box(e1_line.left, e1_line.bottom, e1_line.right, e1_line.bottom + track))
    cell.pin("E8", "met3", db.Box(e8_line.left, e8_line.top - MET3, e8_line.right, e8_line.top))
    cell.pin("B", "met2", db.Box(base_line.left, base_line.bottom, base_line.right, base_line.bottom + track))
    cell.pin("C", "met1", ring_pin(metal))
    cell.ports = list(PORTS)

    # Netlist: the centre unit, the outer units row by row, then the dummies
    model = f"{generated.kind.model}_{size}"
    cell.element("XQ1", model, ("C", "B", "E1"))
    number = 2
    for row in active:
        for column in active:
            if (column, row) != (centre, centre):
                cell.element(f"XQ{number}", model, ("C", "B", "E8"))
                number += 1
    number = 1
    for row in range(side):
        for column in range(side):
            if row not in active or column not in active:
                cell.element(f"XDUM{number}", model, ("C", "B", "B"))
                number += 1
    return cell


NAMES = [
    (pattern(rf"pnparray_({'|'.join(PNP_SIZES)})_d(\d+)"), lambda match: pnp_array(match[1], int(match[2]))),
]
