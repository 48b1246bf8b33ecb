"""Poly resistor string"""

import klayout.db as db

from .. import magic, tech
from ..cell import Cell
from ..magic import number_word
from ..names import COUNTS, NUMBER, counts, counts_word, pattern, value
from ..tech import RULES, DrawError
from .device import boxes
from .ring import MET1_WIDTH, ring_pin, tap_ring

DEVICE = "res_xhigh_po_0p69"

# The resistor implant, which the library draws nowhere else
URPM = (79, 20)


def string_name(l, count, dummies=1, taps=()):
    name = f"rstring_l{number_word(l)}_n{count}_d{dummies}"
    if taps:
        name += f"_t{counts_word(sorted(taps))}"
    return name


def _checked(count, dummies, taps):
    """Check the counts and taps, and return the taps in order."""
    if count != int(count) or count < 1:
        raise DrawError(f"rstring: count = {count} cannot be drawn: the string needs a whole number of at least 1 segment")
    if dummies != int(dummies) or dummies < 0:
        raise DrawError(f"rstring: dummies = {dummies} cannot be drawn: dummies per end must be a whole number of at least 0")
    count = int(count)
    found = []
    for tap in taps:
        if tap != int(tap) or not 1 <= tap <= count - 1:
            raise DrawError(f"rstring: taps: junction {tap} lies outside 1 to {count - 1}, "
                            f"the junctions between the {count} segments")
        if int(tap) in found:
            raise DrawError(f"rstring: taps: junction {tap} is given twice")
        found.append(int(tap))
    return count, int(dummies), sorted(found)


def resistor_string(l, count, dummies=1, taps=(), kit="sky130"):
    """count res_xhigh_po_0p69 segments of length l in a serpentine, with dummies at both ends and a p-tap ring.

    taps lists junctions k, each the junction after segment k, that become pins Pk.
    """
    count, dummies, taps = _checked(count, dummies, taps)
    generated = magic.device(DEVICE, kit=kit, l=l, guard=0)

    # Drop a segment that the string refuses, so nothing is cached for it
    try:
        return _drawn(generated, l, count, dummies, taps)
    except DrawError:
        magic.discard(generated)
        raise


def _shapes(layout, cell, spec):
    return db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()


def _drawn(generated, l, count, dummies, taps):
    cell = Cell(string_name(l, count, dummies, taps))
    segment = generated.read(cell.layout)
    cell.notes = {"device": DEVICE, "l": l, "count": count, "dummies_each_end": dummies, "taps": taps,
                  "generator_cell": generated.cell}

    # Read one segment
    layout = cell.layout
    poly = _shapes(layout, segment, tech.LAYERS["poly"]).bbox()
    heads = boxes(_shapes(layout, segment, tech.LAYERS["met1"]))
    if len(heads) != 2:
        raise DrawError(f"{cell.name}: expected met1 on two resistor heads, found {len(heads)}")
    heads.sort(key=lambda box: box.bottom)
    implants = {name: _shapes(layout, segment, spec).bbox()
                for name, spec in (("npc", tech.LAYERS["npc"]), ("urpm", URPM))}

    # Place the segments at the smallest poly spacing
    pitch = poly.width() + RULES["poly_space"]
    total = count + 2 * dummies
    for index in range(total):
        cell.place(segment, index * pitch, 0)
    span = (total - 1) * pitch

    def head(index, side):
        box = heads[1] if side == "top" else heads[0]
        return box.moved(index * pitch, 0)

    # Bridge the implants, whose gaps between neighbours are below their spacing
    cell.add("npc", db.Box(implants["npc"].left, implants["npc"].bottom, implants["npc"].right + span, implants["npc"].top))
    urpm = implants["urpm"]
    cell.top.shapes(layout.layer(*URPM)).insert(db.Box(urpm.left, urpm.bottom, urpm.right + span, urpm.top))

    # Join neighbours alternately at the top and bottom heads
    joints = {}
    for k in range(1, count):
        side = "top" if k % 2 else "bottom"
        left, right = head(dummies + k - 1, side), head(dummies + k, side)
        joint = db.Box(left.left, left.bottom, right.right, left.top)
        cell.add("met1", joint)
        joints[k] = joint

    # Ring at the poly resistor spacing to tap, with psdm filled up to it
    bodies = db.Box(poly.left, poly.bottom, poly.right + span, poly.top)
    space = RULES["poly_resistor_diff_space"]
    inner = bodies.enlarged(space, space)
    cell.add("psdm", inner)
    metal = tap_ring(cell, inner, "p")

    # Tie every dummy head to the ring
    ring_left = metal.left + MET1_WIDTH // 2
    ring_right = metal.right - MET1_WIDTH // 2
    for side in ("bottom", "top") if dummies else ():
        near = head(dummies - 1, side)
        cell.add("met1", db.Box(ring_left, near.bottom, near.right, near.top))
        far = head(total - dummies, side)
        cell.add("met1", db.Box(far.left, far.bottom, ring_right, far.top))

    # Pins
    end_side = "top" if count % 2 else "bottom"
    cell.pin("P0", "met1", head(dummies, "bottom"))
    for k in taps:
        cell.pin(f"P{k}", "met1", joints[k])
    cell.pin(f"P{count}", "met1", head(dummies + count - 1, end_side))
    cell.pin("B", "met1", ring_pin(metal))
    cell.ports = ["P0"] + [f"P{k}" for k in taps] + [f"P{count}", "B"]

    # Netlist, segment by segment along the string
    model = generated.kind.model
    for k in range(1, count + 1):
        cell.element(f"XR{k}", model, (f"P{k - 1}", f"P{k}", "B"), l=float(l))
    for index in range(2 * dummies):
        cell.element(f"XDUM{index + 1}", model, ("B", "B", "B"), l=float(l))
    return cell


def _from_name(match):
    taps = counts(match[4]) if match[4] else ()
    return resistor_string(value(match[1]), int(match[2]), int(match[3]), taps)


NAMES = [
    (pattern(rf"rstring_l{NUMBER}_n(\d+)_d(\d+)(?:_t{COUNTS})?"), _from_name),
]
