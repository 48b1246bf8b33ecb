"""Standalone device cells"""

from dataclasses import dataclass

import klayout.db as db

from .. import magic, route, tech
from ..cell import Cell
from ..names import NUMBER, pattern, value
from ..tech import PNP_SIZES, DrawError
from .ring import ring_pin, tap_ring

RING_MARGIN = 300


@dataclass
class MosRow:
    """What a generated MOS row offers for wiring, in nm."""

    channels: list  # one box a finger, left to right
    columns: list  # met1 box over each source or drain, left to right
    top_pads: list  # met1 gate pad above each finger, or None
    bottom_pads: list  # met1 gate pad below each finger, or None
    diff: db.Box


def boxes(region):
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def mos_row(cell, fingers, within=None):
    """Find the fingers, source-drain columns and gate pads of a generated MOS.

    within, a box, limits the search to one of several devices placed in the cell.
    """
    diff = cell.region("diff")
    poly = cell.region("poly")
    met1 = cell.region("met1")
    if within is not None:
        area = db.Region(within)
        diff, poly, met1 = (region.interacting(area) & area for region in (diff, poly, met1))
    channels = boxes(poly & diff)
    pieces = boxes(diff - poly)
    if len(channels) != fingers or len(pieces) != fingers + 1:
        raise DrawError(f"{cell.name}: expected {fingers} fingers, found {len(channels)} channels and {len(pieces)} source-drain pieces")
    columns = []
    for piece in pieces:
        found = boxes(met1.interacting(db.Region(piece)))
        if len(found) != 1:
            raise DrawError(f"{cell.name}: the source-drain piece at {piece} has {len(found)} met1 columns")
        columns.append(found[0])
    extent = diff.bbox()
    gate_polys = list(poly.each())
    pads = boxes(met1.not_interacting(diff))
    top_pads, bottom_pads = [], []
    for channel in channels:
        gate = next(polygon for polygon in gate_polys if polygon.bbox().overlaps(channel))
        own = [pad for pad in pads if db.Region(gate).interacting(db.Region(pad)).count()]
        top_pads.append(next((pad for pad in own if pad.bottom >= extent.top), None))
        bottom_pads.append(next((pad for pad in own if pad.top <= extent.bottom), None))
    return MosRow(channels, columns, top_pads, bottom_pads, extent)


def grow_pads(cell, row):
    """Stretch each gate pad away from the channel until it meets the met1 minimum area."""
    for pads, sign in ((row.top_pads, 1), (row.bottom_pads, -1)):
        for pad in pads:
            if pad is None or pad.area() >= tech.RULES["met1_area"]:
                continue
            height = -(-tech.RULES["met1_area"] // pad.width())
            height = -(-height // 5) * 5
            if sign > 0:
                cell.add("met1", db.Box(pad.left, pad.bottom, pad.right, pad.bottom + height))
            else:
                cell.add("met1", db.Box(pad.left, pad.top - height, pad.right, pad.top))


def ring_li(cell):
    """The li over the tap of a ring."""
    tap = cell.region("tap")
    found = boxes(cell.region("li").interacting(tap))
    if not found:
        raise DrawError(f"{cell.name}: no tap ring with li was found")
    return found[0]


def left_side(box):
    """A small box on the left side of a ring's bounding box, inside its li."""
    return db.Box(box.left, box.center().y - 85, box.left + 170, box.center().y + 85)


def device_name(name, params):
    """The cell name of a standalone device, such as dev_nfet_01v8_w1_l0p15_nf1."""
    words = ["dev", name]
    if "size" in params:
        words.append(params["size"])
    for key in ("w", "l", "nf"):
        if key in params:
            words.append(f"{key}{magic.number_word(params[key])}")
    return "_".join(words)


def device_cell(name, kit="sky130", **params):
    """One kit device with its tap ring, its terminals labelled, and its fingers joined."""
    generated = magic.device(name, kit=kit, **params)
    # Drop a device that the library refuses, so nothing is cached for it
    try:
        return _wrapped(name, generated)
    except DrawError:
        magic.discard(generated)
        raise


def _wrapped(name, generated):
    kind = generated.kind
    cell = Cell(device_name(name, generated.params))
    cell.place(generated.read(cell.layout))
    cell.notes = {"device": name, "params": generated.params, "generator_cell": generated.cell}
    if kind.cls == "mos":
        _mos(cell, generated)
    elif kind.cls == "cap":
        _cap(cell, generated)
    elif kind.cls == "res":
        _res(cell, generated)
    else:
        _pnp(cell, generated)
    return cell


def _mos(cell, generated):
    params = generated.params
    fingers = params["nf"]
    row = mos_row(cell, fingers)
    if params["guard"] != 1:
        raise DrawError(f"{cell.name}: a standalone MOS cell carries its tap ring, so guard must be 1")
    terminals = join_mos(cell, row, params, cell.name)
    for name in ("G", "S", "D"):
        cell.pin(name, *terminals[name])

    # Body
    cell.pin("B", "li", left_side(ring_li(cell)))

    for finger in range(fingers):
        cell.element(f"XM{finger + 1}", generated.kind.model, ("D", "G", "S", "B"), w=float(params["w"]), l=float(params["l"]))
    cell.ports = ["D", "G", "S", "B"]


def join_mos(cell, row, params, where):
    """Join the fingers of one generated MOS: its gate pads in met1, its sources and its drains.

    Returns the layer and box of each terminal, {'G': ..., 'S': ..., 'D': ...}; where names the
    device in a refusal.
    """
    fingers = params["nf"]

    # Gate
    grow_pads(cell, row)
    if all(row.top_pads):
        pads = row.top_pads
    elif all(row.bottom_pads):
        pads = row.bottom_pads
    else:
        raise DrawError(f"{where}: nf = {fingers} with l = {params['l']}: the generator puts the gate contacts "
                        f"of neighbouring fingers on opposite sides, and the cell joins fingers only along one side; "
                        f"use nf = 1 or a longer l")
    gate = db.Box(min(pad.left for pad in pads), pads[0].bottom, max(pad.right for pad in pads), pads[0].top)
    cell.add("met1", gate)
    terminals = {"G": ("met1", gate)}

    # Sources and drains
    if fingers == 1:
        terminals["S"] = ("met1", row.columns[0])
        terminals["D"] = ("met1", row.columns[1])
    else:
        heights = route.tracks_fit(row.diff.bottom, row.diff.top, 2)
        if heights is None:
            raise DrawError(f"{where}: w = {params['w']} is too narrow to join {fingers} fingers; "
                            f"two met2 tracks need w of at least {route.tracks_needed_um(2):g}")
        centres = [column.center().x for column in row.columns]
        terminals["S"] = ("met2", route.strap(cell, heights[0], centres[0::2]))
        terminals["D"] = ("met2", route.strap(cell, heights[1], centres[1::2]))
    return terminals


def _cap(cell, generated):
    capm = cell.region("capm")
    top = boxes(cell.region("met4").interacting(capm))
    if len(top) != 1:
        raise DrawError(f"{cell.name}: expected one met4 top plate, found {len(top)}")
    cell.pin("TOP", "met4", top[0])
    bottom = boxes(cell.region("met3") - capm.sized(1000))
    if not bottom:
        raise DrawError(f"{cell.name}: no bottom plate met3 lies clear of the top plate")
    cell.pin("BOT", "met3", max(bottom, key=lambda box: box.area()))

    # Substrate ring
    metal = tap_ring(cell, cell.top.bbox().enlarged(RING_MARGIN, RING_MARGIN), "p")
    cell.pin("B", "met1", ring_pin(metal))

    params = generated.params
    cell.element("XC1", generated.kind.model, ("TOP", "BOT"), w=float(params["w"]), l=float(params["l"]))
    cell.ports = ["TOP", "BOT", "B"]


def _res(cell, generated):
    if generated.params["guard"] != 1:
        raise DrawError(f"{cell.name}: a standalone resistor cell carries its tap ring, so guard must be 1")
    ends = boxes(cell.region("met1"))
    if len(ends) != 2:
        raise DrawError(f"{cell.name}: expected met1 on two resistor heads, found {len(ends)}")
    ends.sort(key=lambda box: box.bottom)
    cell.pin("R1", "met1", ends[0])
    cell.pin("R2", "met1", ends[1])
    cell.pin("B", "li", left_side(ring_li(cell)))
    cell.element("XR1", generated.kind.model, ("R1", "R2", "B"), l=float(generated.params["l"]))
    cell.ports = ["R1", "R2", "B"]


PNP_LABELS = {"Emitter": "E", "Base": "B", "Collector": "C"}


def _pnp(cell, generated):
    texts = {}
    layer = cell.layout.layer(*tech.LABELS["li"])
    for shape in cell.top.begin_shapes_rec(layer):
        if shape.shape().is_text():
            text = shape.shape().text.transformed(shape.trans())
            texts[text.string] = text.trans.disp
    li = cell.region("li")
    for kit_name, port in PNP_LABELS.items():
        if kit_name not in texts:
            raise DrawError(f"{cell.name}: the kit's pnp cell has no {kit_name} label")
        point = texts[kit_name]
        cell.pin(port, "li", db.Box(point.x - 5, point.y - 5, point.x + 5, point.y + 5))
        if not li.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count():
            raise DrawError(f"{cell.name}: the {kit_name} label lies on no li")
    cell.element("XQ1", f"{generated.kind.model}_{generated.params['size']}", ("C", "B", "E"))
    cell.ports = ["C", "B", "E"]


NAMES = [
    (pattern(rf"dev_(?P<device>[np]fet_01v8(?:_lvt)?)_w{NUMBER}_l{NUMBER}_nf(\d+)"),
     lambda match: device_cell(match["device"], w=value(match[2]), l=value(match[3]), nf=int(match[4]))),
    (pattern(rf"dev_(?P<device>cap_mim_m3_1)_w{NUMBER}_l{NUMBER}"),
     lambda match: device_cell(match["device"], w=value(match[2]), l=value(match[3]))),
    (pattern(rf"dev_(?P<device>res_xhigh_po_0p69)_l{NUMBER}"),
     lambda match: device_cell(match["device"], l=value(match[2]))),
    (pattern(rf"dev_(?P<device>pnp_05v5)_(?P<size>{'|'.join(PNP_SIZES)})"),
     lambda match: device_cell(match["device"], size=match["size"])),
]
