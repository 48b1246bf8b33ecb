"""Common-centroid pair"""

import klayout.db as db

from .. import magic, route, tech
from ..cell import Cell
from ..magic import number_word
from ..names import NUMBER, pattern, value
from ..tech import DrawError
from .matched import BOTTOM, TOP, UNIT_FINGERS, add_elements, generate, pin_body, ring_around, tie_dummies, well_of, wire_row

PORTS = ["DA", "DB", "GA", "GB", "S", "B"]
DUMMIES = 1
GATES = {"A": ("GA", TOP), "B": ("GB", BOTTOM)}
DRAINS = {"A": "DA", "B": "DB"}
TRACKS = ["S", "DA", "DB"]
ROW_GAP = 500
SIDE_GAP = 400
GRID = 10

# Nets that leave the rows on each side: S and DB share no neighbouring met2 track, nor do DA and the gates
LEFT = ["S", "DB"]
RIGHT = ["DA", "GA", "GB"]


def centroid_name(device, w, l, units, rows):
    return f"ccpair_{device}_w{number_word(w)}_l{number_word(l)}_u{units}_r{rows}"


def unit_order(units, rows):
    """Unit labels of each row, bottom row first: ABBA repeated, and on two rows the second mirrored."""
    cycle = "ABBA"
    if rows == 1:
        return [[cycle[k % 4] for k in range(2 * units)]]
    first = [cycle[k % 4] for k in range(units)]
    return [first, ["B" if label == "A" else "A" for label in first]]


def centroid_pair(device, w, l, units=2, rows=1, kit="sky130"):
    """Two matched devices of one type with a common centroid, a dummy at each row end, in a tap ring.

    units is the count of two-finger units of each device. On one row they read ABBA, ABBA, ...;
    on two rows (a cross-coupled quad when units is 2) the upper row is the lower one with A and B
    swapped, and the rows are joined by met3 lines beside them.
    """
    tech.device_kind(device)
    if units != int(units) or units < 2 or units % 2:
        raise DrawError(f"centroid pair: units = {units} cannot be drawn: each device needs an even number of units, "
                        f"at least 2, for the centroids to coincide")
    if rows not in (1, 2):
        raise DrawError(f"centroid pair: rows = {rows} cannot be drawn: rows must be 1 or 2")
    order = unit_order(int(units), rows)
    total = UNIT_FINGERS * len(order[0]) + 2 * DUMMIES
    kind, generated = generate("centroid pair", device, w, l, total, kit)

    # Drop a row that the pair refuses, so nothing is cached for it
    try:
        return _drawn(generated, kind, w, l, int(units), rows, order, total)
    except DrawError:
        magic.discard(generated)
        raise


def _drawn(generated, kind, w, l, units, rows, order, total):
    cell = Cell(centroid_name(kind.name, w, l, units, rows))
    child = generated.read(cell.layout)
    cell.notes = {"device": kind.name, "w": w, "l": l, "units": units, "rows": rows, "dummies_each_end": DUMMIES,
                  "pattern": ["".join(labels) for labels in order], "generator_cell": generated.cell}

    # Rows, the lower one's dummies tied down and the upper one's up
    wired = []
    offset = 0
    for index, labels in enumerate(order):
        cell.place(child, 0, offset)
        within = child.bbox().moved(0, offset)
        side = TOP if index == len(order) - 1 else BOTTOM
        wired.append(wire_row(cell, "centroid pair", total, labels, DUMMIES, GATES, DRAINS, TRACKS, side, within))
        if index == 0 and rows == 2:
            offset = _row_pitch(wired[0])

    if rows == 2:
        _join_rows(cell, wired)
    inner, metal = ring_around(cell, well_of(kind))
    for row in wired:
        tie_dummies(cell, "centroid pair", row, inner)
    for name in ("DA", "DB", "GA", "GB", "S"):
        cell.pin(name, "met2" if name in TRACKS else "met1", wired[0].straps[name])
    pin_body(cell, metal)
    cell.ports = list(PORTS)
    add_elements(cell, kind, w, l, wired, GATES, DRAINS)
    return cell


def _row_pitch(lower):
    """Distance from the lower row to the upper one, whose gate strap below sits a gap above the lower's strap above."""
    pitch = lower.straps["GA"].top - lower.straps["GB"].bottom + ROW_GAP
    return -(-pitch // GRID) * GRID


def _join_rows(cell, wired):
    """Join each net of the two rows on a met3 line beside them."""
    extent = cell.top.bbox()
    positions = {}
    for side, nets in ((-1, LEFT), (1, RIGHT)):
        edge = extent.left if side < 0 else extent.right
        first = edge + side * (SIDE_GAP + route.MET3_LINE // 2)
        for k, net in enumerate(nets):
            positions[net] = first + side * k * route.MET3_PITCH
    for net, x in positions.items():
        heights = []
        for row in wired:
            strap = row.straps[net]
            y = strap.center().y
            layer = "met2" if net in TRACKS else "met1"
            reach = db.Box(min(strap.left, x), strap.bottom, max(strap.right, x), strap.top)
            cell.add(layer, reach)
            if layer == "met2":
                route.via2(cell, x, y)
            else:
                route.stack(cell, x, y)
            heights.append(y)
        route.met3_line(cell, x, min(heights), max(heights))


NAMES = [
    (pattern(rf"ccpair_(?P<device>[np]fet_01v8(?:_lvt)?)_w{NUMBER}_l{NUMBER}_u(\d+)_r(\d+)"),
     lambda match: centroid_pair(match["device"], w=value(match[2]), l=value(match[3]), units=int(match[4]),
                                 rows=int(match[5]))),
]
