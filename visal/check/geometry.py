"""Geometry checker"""

import argparse
import contextlib
import io
import itertools
import math
import sys
from collections import Counter, defaultdict
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import config, tech
from ..magic import number_word
from .netlist import InputError, read_netlist, signature

# Finding categories, each the start of its message
MISSING_DUMMY = "missing dummy"
OPEN_RING = "open ring"
MISMATCH = "mismatch"

# Conductors and the cuts that join them, bottom up
CONDUCTORS = ("sd", "tap", "poly_wire", "li", "met1", "met2", "met3", "met4", "capm")
CUTS = (("sd", "licon", "li"), ("tap", "licon", "li"), ("poly_wire", "licon", "li"), ("li", "mcon", "met1"),
        ("met1", "via", "met2"), ("met2", "via2", "met3"), ("met3", "via3_metal", "met4"), ("capm", "via3_plate", "met4"))

# How far outside a gate or a resistor body its terminals are probed, in nm
PROBE = 5


@dataclass
class Unit:
    """One device drawn in the layout."""

    kind: str
    model: str
    size: tuple
    nets: tuple  # as Element.nets, with None for a terminal the layout does not show (a MOS bulk, a resistor body)
    box: db.Box
    row: int = -1  # the diffusion strip of a MOS finger
    axis: int = 0  # 0 when a MOS finger's channel runs along x, 1 along y
    shown: tuple = None  # the size as printed: a MiM unit's sides along x and y, as Magic draws w and l

    def __post_init__(self):
        if self.shown is None:
            self.shown = self.size

    @property
    def signature(self):
        return signature(self.kind, self.model, self.size, self.nets)

    def where(self, dbu):
        centre = self.box.center()
        return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"


@dataclass
class Group:
    """Elements of one kind, model and size that share their common terminals."""

    key: tuple
    members: dict = field(default_factory=dict)  # member label: [element]
    dummies_expected: bool = False
    units: dict = field(default_factory=dict)  # member label: [Unit]
    offset_um: float = None
    offset_pair: tuple = None

    @property
    def matched(self):
        return len(self.members) >= 2 or self.dummies_expected

    @property
    def label(self):
        kind, model, size, *common = self.key
        sizes = {"mos": ("w", "l"), "cap": ("w", "l"), "res": ("l",), "pnp": ("emitter w", "l")}[kind]

        # Print each size as the netlist writes it, a MiM unit's w and l unsorted
        shown = list(dict.fromkeys(element.shown for members in self.members.values() for element in members))
        words = [model, " or ".join(" ".join(f"{name}={number:g}" for name, number in zip(sizes, each))
                                    for each in shown or [size])]
        shared = {"mos": ("source", "bulk"), "cap": ("bottom",), "res": ("body",), "pnp": ("collector", "base")}[kind]
        words += [f"{name} {net}" for name, net in zip(shared, common)]
        return " ".join(words)


@dataclass
class Report:
    cell: str
    groups: list = field(default_factory=list)
    wells: list = field(default_factory=list)  # (box text, verdict)
    findings: list = field(default_factory=list)  # (category, message)

    def add(self, category, message):
        self.findings.append((category, message))

    @property
    def largest(self):
        """The group with the largest centroid offset, or None."""
        measured = [group for group in self.groups if group.offset_um is not None]
        return max(measured, key=lambda group: group.offset_um, default=None)

    @property
    def passed(self):
        return not self.findings

    def lines(self):
        out = [f"geometry: {self.cell}"]
        for group in self.groups:
            counts = ", ".join(f"{label} {len(group.units.get(label, []))}" for label in group.members)
            out.append(f"  group {group.label}: units {counts}; dummies {'expected' if group.dummies_expected else 'none in the schematic'}")
            if group.offset_um is not None:
                first, second = group.offset_pair
                out.append(f"    centroid offset {group.offset_um:.3f} um ({first} to {second})")
        for where, verdict in self.wells:
            out.append(f"  n-well {where}: {verdict}")
        largest = self.largest
        if largest is None:
            out.append("  largest centroid offset: none (no group of two or more members)")
        else:
            out.append(f"  largest centroid offset: {largest.offset_um:.3f} um, group {largest.label}")
        for category, message in self.findings:
            out.append(f"  {category}: {message}")
        out.append(f"geometry: {self.cell}: " + ("PASS" if self.passed else f"FAIL, {len(self.findings)} findings"))
        return out


def connect(l2n, layout):
    """Declare the kit's conductors and cuts to l2n: the layers by name, conductors and drawn layers."""
    drawn = {}
    for name in ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3",
                 "met4", "capm", "polyres"):
        drawn[name] = l2n.make_layer(layout.layer(*tech.LAYERS[name]), name)
    layers = dict(drawn)

    # Split diffusion at each channel, poly at each resistor body, via3 at the capacitor plates
    layers["sd"] = drawn["diff"] - drawn["poly"]
    layers["poly_wire"] = drawn["poly"] - drawn["polyres"]
    layers["via3_plate"] = drawn["via3"] & drawn["capm"]
    layers["via3_metal"] = drawn["via3"] - drawn["capm"]
    for name in CONDUCTORS:
        l2n.connect(layers[name])
    for lower, cut, upper in CUTS:
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    return layers


class Layout:
    """The devices and nets of a GDS, with nets named by the top cell's labels."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise InputError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise InputError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise InputError(f"{path}: {len(tops)} top cells where one is needed")
        self.top = tops[0]
        self.dbu = self.layout.dbu
        if self.top.bbox().empty():
            raise InputError(f"{path}: the top cell {self.top.name} is empty")
        labels = self._labels()
        self.top.flatten(-1, True)
        self.taps = self._typed_taps()
        self._trace()
        self._name_nets(labels)

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*tech.LAYERS[name]))).merged()

    def _typed_taps(self):
        """Tap by type, {'ptap': region, 'ntap': region}; tap under neither implant or under both cannot be read."""
        tap = self.region("tap")
        psdm = self.region("psdm")
        nsdm = self.region("nsdm")
        untyped = (("under neither psdm nor nsdm", tap - psdm - nsdm), ("under both psdm and nsdm", tap & psdm & nsdm))
        for words, pieces in untyped:
            if not pieces.is_empty():
                first = min(pieces.each(), key=lambda piece: (piece.bbox().left, piece.bbox().bottom))
                more = f", one of {pieces.count()} pieces," if pieces.count() > 1 else ""
                raise InputError(f"the tap at {self.box_text(first.bbox())}{more} lies {words}, so whether it is "
                                 "p-tap or n-tap cannot be read")
        return {"ptap": tap & psdm, "ntap": tap & nsdm}

    def _trace(self):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = connect(self.l2n, self.layout)
        self.l2n.extract_netlist()

    def _labels(self):
        """The top cell's labels, read before the layout is flattened; kit cells' own labels are not read."""
        found = []
        for conductor, spec in tech.LABELS.items():
            for shape in self.top.shapes(self.layout.layer(*spec)).each():
                if shape.is_text():
                    disp = shape.text.trans.disp
                    found.append((shape.text.string, conductor, db.Point(disp.x, disp.y)))
        return found

    def _name_nets(self, labels):
        """Name each net by its labels; two names on one net are a short."""
        self.names = {}
        for text, conductor, point in labels:
            net = self.l2n.probe_net(self.layers[conductor], point)
            where = f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"
            if net is None:
                raise InputError(f"label {text} at {where} sits on no {conductor}")
            previous = self.names.setdefault(net.cluster_id, text)
            if previous != text:
                raise InputError(f"labels {previous} and {text} name one net (at {where})")

    def net(self, layer, point):
        """The label of the net on layer at point, '?N' for an unlabelled net, None where nothing is drawn."""
        net = self.l2n.probe_net(self.layers[layer], point)
        if net is None:
            return None
        return self.names.get(net.cluster_id, f"?{net.cluster_id}")

    def um(self, value):
        return round(value * self.dbu, 4)

    def box_text(self, box):
        return (f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f}; "
                f"{box.right * self.dbu:.3f}, {box.top * self.dbu:.3f})")


def _inside_point(polygon):
    """A point inside a polygon, which may be a ring."""
    for part in polygon.decompose_trapezoids():
        box = part.bbox()
        if box.width() > 0 and box.height() > 0:
            return box.center()
    return polygon.bbox().center()


def _mos_units(layout):
    diff = layout.region("diff")
    poly = layout.region("poly")
    nwell = layout.region("nwell")
    lvtn = layout.region("lvtn")
    sd = diff - poly
    strips = list(diff.each())
    units = []
    for gate in (poly & diff).each():
        box = gate.bbox()
        centre = box.center()
        sides = {
            0: (db.Point(box.left - PROBE, centre.y), db.Point(box.right + PROBE, centre.y)),
            1: (db.Point(centre.x, box.bottom - PROBE), db.Point(centre.x, box.top + PROBE)),
        }
        axis = next((axis for axis, points in sides.items() if all(_covers(sd, point) for point in points)), None)
        if axis is None:
            raise InputError(f"the gate at {layout.box_text(box)} has no source and drain on opposite sides")
        length, width = (box.width(), box.height()) if axis == 0 else (box.height(), box.width())
        probe = db.Region(box)
        polarity = "p" if probe.interacting(nwell).count() else "n"
        flavour = "_lvt" if probe.interacting(lvtn).count() else ""
        first, second = (layout.net("sd", point) for point in sides[axis])
        gate_net = layout.net("poly_wire", centre)
        row = next((index for index, strip in enumerate(strips) if not (db.Region(strip) & db.Region(box)).is_empty()), None)
        if row is None:
            raise InputError(f"the gate at {layout.box_text(box)} lies on no diffusion")
        units.append(Unit("mos", f"{polarity}fet_01v8{flavour}", (layout.um(width), layout.um(length)),
                          (first, gate_net, second, None), box, row, axis))
    return units


def _covers(region, point):
    return not (region & db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()


def _cap_units(layout):
    units = []
    for plate in layout.region("capm").each():
        box = plate.bbox()
        sides = (layout.um(box.width()), layout.um(box.height()))
        centre = box.center()
        nets = (layout.net("capm", centre), layout.net("met3", centre))
        units.append(Unit("cap", "cap_mim_m3_1", tuple(sorted(sides)), nets, box, shown=sides))
    return units


def _res_units(layout):
    poly = layout.region("poly")
    wire = poly - layout.region("polyres")
    urpm = layout.region("urpm")
    units = []
    for body in (poly & layout.region("polyres")).each():
        box = body.bbox()
        centre = box.center()
        sides = {
            1: (db.Point(centre.x, box.bottom - PROBE), db.Point(centre.x, box.top + PROBE)),
            0: (db.Point(box.left - PROBE, centre.y), db.Point(box.right + PROBE, centre.y)),
        }
        axis = next((axis for axis, points in sides.items() if all(_covers(wire, point) for point in points)), None)
        if axis is None:
            raise InputError(f"the poly resistor at {layout.box_text(box)} has no terminal at each end")
        if not db.Region(box).interacting(urpm).count():
            raise InputError(f"the poly resistor at {layout.box_text(box)} is not under urpm, so it is not a res_xhigh_po")
        length, width = (box.width(), box.height()) if axis == 0 else (box.height(), box.width())
        first, second = (layout.net("poly_wire", point) for point in sides[axis])
        model = f"res_xhigh_po_{number_word(layout.um(width))}"
        units.append(Unit("res", model, (layout.um(length),), (first, second, None), box))
    return units


def _pnp_units(layout):
    diff = layout.region("diff")
    tap = layout.region("tap")
    nwell = layout.region("nwell")
    units = []
    for marker in layout.region("pnp").each():
        area = db.Region(marker)
        emitters = list((diff & area).each())
        if len(emitters) != 1:
            raise InputError(f"the pnp marker at {layout.box_text(marker.bbox())} holds {len(emitters)} emitters, not one")
        box = emitters[0].bbox()
        bases = list((tap & area & nwell).each())
        collectors = list(((tap & area) - nwell).each())
        if not bases or not collectors:
            raise InputError(f"the pnp at {layout.box_text(box)} has no base or no collector tap")
        nets = (layout.net("tap", _inside_point(collectors[0])), layout.net("tap", _inside_point(bases[0])),
                layout.net("sd", box.center()))
        units.append(Unit("pnp", "pnp_05v5", (layout.um(box.width()), layout.um(box.height())), nets, box))
    return units


def _pairings(unit, element):
    """Each way to lay an element's terminal nets on a unit's: lists of (unit net, element net)."""
    if unit.kind == "mos":
        drain, gate, source, _ = element.nets
        first, gate_net, second, _ = unit.nets
        return [[(gate_net, gate), (first, drain), (second, source)], [(gate_net, gate), (first, source), (second, drain)]]
    if unit.kind == "res":
        one, other, _ = element.nets
        return [[(unit.nets[0], one), (unit.nets[1], other)], [(unit.nets[0], other), (unit.nets[1], one)]]
    return [list(zip(unit.nets, element.nets))]


def _trial(pairing, mapping, taken, internal):
    """What a pairing asks of the unlabelled nets, or None where it contradicts what is known."""
    asked = {}
    for mine, theirs in pairing:
        if mine is None:
            continue
        if not mine.startswith("?"):
            if mine != theirs:
                return None
        elif mine in mapping:
            if mapping[mine] != theirs:
                return None
        elif theirs not in internal or theirs in taken or asked.get(mine, theirs) != theirs:
            return None
        else:
            asked[mine] = theirs
    if len(set(asked.values())) != len(asked):
        return None
    return asked


def _resolve(units, elements, ports):
    """Give each unlabelled net of the layout the name of the one internal net of the schematic that it can be.

    A net is named only when every element that could lie on its unit agrees, and the search repeats until no
    more nets are named. A net left unnamed keeps its '?' name, and its units then match no element.
    """
    internal = {net for element in elements for net in element.nets} - set(ports)
    alike = defaultdict(list)
    for element in elements:
        alike[(element.kind, element.model, element.size)].append(element)
    mapping, taken = {}, set()
    progress = True
    while progress:
        progress = False
        for unit in units:
            if not any(net and net.startswith("?") and net not in mapping for net in unit.nets):
                continue
            options = defaultdict(set)
            for element in alike[(unit.kind, unit.model, unit.size)]:
                for pairing in _pairings(unit, element):
                    asked = _trial(pairing, mapping, taken, internal)
                    for mine, theirs in (asked or {}).items():
                        options[mine].add(theirs)
            for mine, choices in options.items():
                if len(choices) == 1 and mine not in mapping:
                    mapping[mine] = choices.pop()
                    taken.add(mapping[mine])
                    progress = True
    for unit in units:
        unit.nets = tuple(mapping.get(net, net) if net else net for net in unit.nets)


def _group_key(element):
    if element.kind == "mos":
        return ("mos", element.model, element.size, element.nets[2], element.nets[3])
    if element.kind == "cap":
        return ("cap", element.model, element.size, element.nets[1])
    if element.kind == "res":
        return ("res", element.model, element.size, element.nets[2])
    return ("pnp", element.model, element.size, element.nets[0], element.nets[1])


def _member(element):
    if element.kind == "mos":
        return f"{element.nets[0]}/{element.nets[1]}"
    if element.kind == "cap":
        return element.nets[0]
    if element.kind == "res":
        return "-".join(element.nets[:2])
    return element.nets[2]


def _dummy_of(element, group):
    """True for a dummy of the group's model and size whose nets are all among the group's common nets."""
    return element.dummy and (element.kind, element.model, element.size) == group.key[:3] and set(element.nets) <= set(group.key[3:])


def _groups(elements):
    groups = {}
    for element in elements:
        if element.dummy:
            continue
        group = groups.setdefault(_group_key(element), Group(_group_key(element)))
        group.members.setdefault(_member(element), []).append(element)
    dummies = [element for element in elements if element.dummy]
    for group in groups.values():
        # Name a mirror's outputs by their drains alone
        if group.key[0] == "mos" and len({label.split("/")[1] for label in group.members}) == 1:
            group.members = {label.split("/")[0]: members for label, members in group.members.items()}
        group.dummies_expected = any(_dummy_of(element, group) for element in dummies)
    return list(groups.values())


def _loops(layout):
    """The area inside each closed loop of tap of one type: [(tap polygon, inside region)].

    P-tap and n-tap are traced apart, so a ring whose gap is filled with tap of the other implant stays open.
    """
    found = []
    for taps in layout.taps.values():
        for ring in taps.each():
            if ring.holes() == 0:
                continue
            hull = db.Region(db.Polygon(list(ring.each_point_hull())))
            found.append((db.Region(ring), hull - db.Region(ring)))
    return found


def _enclosed(region, loops):
    return any((region - inside).is_empty() for _, inside in loops)


def _centroid_offset(group, dbu):
    centroids = {}
    for label, units in group.units.items():
        if units:
            centroids[label] = (sum(unit.box.center().x for unit in units) * dbu / len(units),
                                sum(unit.box.center().y for unit in units) * dbu / len(units))
    if len(centroids) < 2 or len(centroids) < len(group.members):
        return None, None
    worst = max(itertools.combinations(sorted(centroids), 2),
                key=lambda pair: math.dist(centroids[pair[0]], centroids[pair[1]]))
    return round(math.dist(centroids[worst[0]], centroids[worst[1]]), 4), worst


def _row_ends(layout, report, units, groups_of):
    """A dummy at each end of every diffusion strip that holds a unit of a group that expects dummies."""
    rows = defaultdict(list)
    for unit in units:
        if unit.kind == "mos":
            rows[unit.row].append(unit)
    for fingers in rows.values():
        axis = fingers[0].axis
        fingers.sort(key=lambda unit: (unit.box.center().x, unit.box.center().y)[axis])
        for end, unit in (("left" if axis == 0 else "bottom", fingers[0]),
                          ("right" if axis == 0 else "top", fingers[-1])):
            group, label = groups_of.get(id(unit), (None, None))
            if group is not None and group.dummies_expected:
                report.add(MISSING_DUMMY, f"the {end} end of the row at {unit.where(layout.dbu)} holds a unit of "
                           f"{label} ({group.label}), not a dummy")


def _perimeter(layout, report, group, dummies):
    """A dummy in every slot on the edge of the array that the group and its dummies span."""
    active = [unit for units in group.units.values() for unit in units]
    if not active:
        return
    placed = {(unit.box.center().x, unit.box.center().y): unit for unit in active + dummies}
    columns = sorted({x for x, _ in placed})
    rows = sorted({y for _, y in placed})
    if len(rows) == 1:
        slots = [(columns[0], rows[0]), (columns[-1], rows[0])]
    elif len(columns) == 1:
        slots = [(columns[0], rows[0]), (columns[0], rows[-1])]
    else:
        slots = [(x, y) for x in columns for y in rows if x in (columns[0], columns[-1]) or y in (rows[0], rows[-1])]
    active_ids = {id(unit) for unit in active}
    for x, y in slots:
        where = f"({x * layout.dbu:.3f}, {y * layout.dbu:.3f})"
        unit = placed.get((x, y))
        if unit is None:
            report.add(MISSING_DUMMY, f"no unit in the array's edge slot at {where} ({group.label})")
        elif id(unit) in active_ids:
            report.add(MISSING_DUMMY, f"the array's edge slot at {where} holds an active unit ({group.label}), not a dummy")


def check(gds, spice):
    """Check one layout against its schematic: a Report, or InputError for what cannot be read."""
    layout = Layout(gds)
    ports, elements = read_netlist(spice, layout.top.name)
    report = Report(layout.top.name)
    units = _mos_units(layout) + _cap_units(layout) + _res_units(layout) + _pnp_units(layout)
    _resolve(units, elements, ports)

    # Match drawn units to elements by what the layout shows of them
    wanted = Counter(element.signature for element in elements)
    dummy_signatures = {element.signature for element in elements if element.dummy}
    drawn = defaultdict(list)
    for unit in units:
        drawn[unit.signature].append(unit)
    for signature, count in wanted.items():
        found = len(drawn.get(signature, []))
        if found < count:
            example = next(element for element in elements if element.signature == signature)
            category = MISSING_DUMMY if signature in dummy_signatures else MISMATCH
            what = "dummies like" if category == MISSING_DUMMY else "units like"
            report.add(category, f"the schematic holds {count} {what} {example.name} "
                       f"({_describe(signature, example.shown)}), the layout {found}")
        elif found > count:
            example = next(element for element in elements if element.signature == signature)
            report.add(MISMATCH, f"the layout holds {found} units {_describe(signature, example.shown)}, "
                       f"the schematic {count}")
    for signature, extra in drawn.items():
        if signature not in wanted:
            report.add(MISMATCH, f"the unit at {extra[0].where(layout.dbu)} ({_describe(signature, extra[0].shown)}) "
                       f"and {len(extra) - 1} more like it have no element in the schematic")

    # Groups from the schematic, units from the layout
    report.groups = [group for group in _groups(elements) if group.matched]
    groups_of = {}
    for group in report.groups:
        for label, members in group.members.items():
            signatures = {element.signature for element in members}
            group.units[label] = [unit for signature in signatures for unit in drawn.get(signature, [])]
            for unit in group.units[label]:
                groups_of[id(unit)] = (group, label)
        group.offset_um, group.offset_pair = _centroid_offset(group, layout.dbu)

    # Dummies at row ends and around arrays
    _row_ends(layout, report, units, groups_of)
    for group in report.groups:
        if group.dummies_expected and group.key[0] != "mos":
            signatures = {element.signature for element in elements if _dummy_of(element, group)}
            dummies = [unit for signature in signatures for unit in drawn.get(signature, [])]
            _perimeter(layout, report, group, dummies)

    # Closed loops of one tap type around every matched group and every n-well
    loops = _loops(layout)
    for group in report.groups:
        region = db.Region()
        for units_of_member in group.units.values():
            for unit in units_of_member:
                region.insert(unit.box)
        if not region.is_empty() and not _enclosed(region, loops):
            report.add(OPEN_RING, f"group {group.label} is not enclosed by a closed loop of p-tap or of n-tap")
    devices = db.Region()
    for unit in units:
        devices.insert(unit.box)
    for well in layout.region("nwell").each():
        area = db.Region(well)
        inside = devices & area
        if _enclosed(area, loops):
            verdict = "inside a closed tap loop"
        elif any((tap - area).is_empty() and (inside - loop_inside).is_empty() for tap, loop_inside in loops):
            verdict = "holds a closed tap loop around its devices"
        else:
            verdict = "open"
            report.add(OPEN_RING, f"the n-well at {layout.box_text(well.bbox())} is not enclosed by a closed loop of "
                       "p-tap or of n-tap, and holds none around its devices")
        report.wells.append((layout.box_text(well.bbox()), verdict))
    return report


def _describe(signature, shown):
    """A signature in words, with the size as shown: the netlist's w and l, or a drawn MiM unit's x and y sides."""
    kind, model, size, *nets = signature
    words = [model] + [f"{number:g}" for number in shown]
    for net in nets:
        words.append("/".join(sorted(str(name) for name in net)) if isinstance(net, frozenset) else str(net))
    return " ".join(words)


def run(gds, spice):
    """Check one cell and print its report: 0 pass, 1 findings, 2 unreadable input."""
    try:
        report = check(gds, spice)
    except InputError as error:
        print(f"geometry: cannot check {gds} against {spice}: {error}", flush=True)
        print(f"geometry: {Path(gds).stem}: FAIL, unreadable input", flush=True)
        return 2
    print("\n".join(report.lines()), flush=True)
    return 0 if report.passed else 1


def _checked(paths):
    """Run one cell in a worker, keeping its output together."""
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        code = run(*paths)
    return code, buffer.getvalue()


def config_cells(path):
    """(GDS, schematic) of every cell that a sign-off configuration lists."""
    try:
        data, names = config.read(path)
    except config.ConfigError as error:
        raise InputError(str(error)) from None
    library = data.get("library", {})
    layout, schematic = library.get("layout"), library.get("schematic")
    if not layout or not schematic:
        raise InputError(f"{path}: [library] gives no layout or schematic path")
    return [(layout.format(cell=name), schematic.format(cell=name)) for name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m visal.check.geometry",
                                     description="centroid offsets, dummies and closed tap rings of a layout")
    parser.add_argument("files", nargs="*", help="CELL.gds CELL.spice")
    parser.add_argument("--config", action="append", default=[], help="check every cell of a sign-off configuration")
    parser.add_argument("--jobs", type=int, default=1, help="cells checked at once with --config")
    args = parser.parse_args(argv)
    if args.config and args.files:
        parser.error("give either CELL.gds CELL.spice or --config")
    if not args.config:
        if len(args.files) != 2:
            parser.error("give CELL.gds CELL.spice")
        return run(*args.files)
    try:
        cells = [paths for path in args.config for paths in config_cells(path)]
    except InputError as error:
        print(f"geometry: {error}")
        return 2
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    worst = 0
    failed = []
    with ProcessPoolExecutor(args.jobs) as pool:
        for number, ((code, text), paths) in enumerate(zip(pool.map(_checked, cells), cells), 1):
            last = text.rstrip().splitlines()[-1] if text.strip() else f"geometry: {paths[0]}: no output"
            if code:
                print(text, end="")
                failed.append(Path(paths[0]).stem)
            print(f"[{number}/{len(cells)}] {last.removeprefix('geometry: ')}", flush=True)
            worst = max(worst, code)
    print(f"geometry: {len(cells) - len(failed)} of {len(cells)} cells pass" +
          (f"; failing: {' '.join(failed)}" if failed else ""))
    return worst


if __name__ == "__main__":
    sys.exit(main())
