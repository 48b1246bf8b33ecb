"""Guard rings around cells"""

from .. import tech
from ..cell import Cell
from ..names import pattern
from ..tech import RULES, DrawError
from .ring import BAND_INSIDE, IMPLANT, ring_pin, tap_ring

# Clearance from the enclosed cell's outline to the ring's implant or n-well band
MARGIN = 500


def guard_name(well, inner):
    return f"guard_{well}_{inner}"


def guarded(well, inner, kit="sky130"):
    """A built cell inside a guard ring of its own, on port GR.

    well 'p' draws a p-tap ring in the substrate, for a cell whose devices sit in an n-well with its
    own tap ring. well 'n' draws an n-tap ring on a band of n-well, which collects carriers around a
    cell in the substrate and leaves the cell's own wells alone.
    """
    tech.check_kit(kit)
    if well not in ("p", "n"):
        raise DrawError(f"guard ring: well = {well!r} must be 'p' (p-tap) or 'n' (n-tap on an n-well band)")
    inner_name = inner.name
    taps = inner.region("tap") - inner.region("nwell")
    if well == "p" and not taps.is_empty():
        raise DrawError(f"guard ring: well = 'p' cannot enclose {inner_name}: the cell taps the substrate itself, "
                        f"so a p-tap ring would join its body to GR; use 'n'")

    cell = Cell(guard_name(well, inner_name))
    child = cell.layout.create_cell(inner.name)
    child.copy_tree(inner.top)
    _drop_labels(cell.layout)
    cell.place(child)
    outline = child.bbox()

    # Ring clear of the cell: its implant for p, its n-well band for n, a well spacing from the cell's own n-well
    if well == "p":
        clearance = MARGIN + IMPLANT
    else:
        gap = RULES["nwell_space"] if not inner.region("nwell").is_empty() else MARGIN
        clearance = gap + BAND_INSIDE
    metal = tap_ring(cell, outline.enlarged(clearance, clearance), well, cover=False)

    for name in inner.ports:
        pin = inner.pins[name]
        cell.pin(name, pin.layer, pin.box)
    cell.pin("GR", "met1", ring_pin(metal))
    cell.ports = list(inner.ports) + ["GR"]
    cell.elements = list(inner.elements)
    cell.notes = {"well": well, "encloses": inner_name, "inner_notes": inner.notes}
    return cell


def _drop_labels(layout):
    """Remove every label below the top, so that only the guarded cell's own pins name its nets."""
    for spec in tech.LABELS.values():
        index = layout.layer(*spec)
        for each in layout.each_cell():
            shapes = each.shapes(index)
            texts = [shape for shape in shapes.each() if shape.is_text()]
            for shape in texts:
                shapes.erase(shape)


# The catalog builds the enclosed cell and hands it to guarded
PATTERN = pattern(r"guard_(?P<well>[pn])_(?P<inner>.+)")
