"""gm/ID sizing of a block"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .gmid.sweep import DEVICES, TableError
from .gmid.table import open_table

# Corners of the headroom check: name, table, supply
HEADROOM_CORNERS = (
    ("ss_cold", "ss_cold", 1.62),
    ("ff_hot", "ff_hot", 1.62),
    ("ff_hot_high", "ff_hot", 1.98),
    ("fs_hot_high", "fs_hot", 1.98),
)

# Drawing grid of device sizes, and the kit's narrowest MOS
GRID = 0.01
NARROWEST = 0.42

# Resistors that a targets file may place at a given length, in um
RESISTORS = ("res_xhigh_po_0p69",)

# cap_mim_m3_1 per area and per edge, for the side of a square capacitor
MIM_AREA = 2.0e-15
MIM_EDGE = 0.19e-15
MIM_SIDES = (2.0, 30.0)


class SizingError(ValueError):
    """Targets that cannot be read or met."""


@dataclass
class Group:
    name: str
    model: str
    devices: list
    current: float
    length: float
    drain: object
    source_bulk: float
    gm_id: float = None
    ratio_of: str = None
    gate: list = None
    width: float = None
    min_area: float = 0.0
    scale: float = None
    points: dict = field(default_factory=dict)


def _number(entry, key, where, default=None):
    value = entry.get(key, default)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: '{key}' must be a number, not {value!r}")
    return float(value)


def read_targets(path):
    """Groups, passives (capacitors and resistors), and stacks of a targets file."""
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"{path}: {error}") from None
    groups = {}
    for entry in data.get("group", []):
        name = entry.get("name")
        where = f"{path}: group {name}"
        if not name or name in groups:
            raise SizingError(f"{where}: every group needs a name of its own")
        model = entry.get("model")
        if model not in DEVICES:
            raise SizingError(f"{where}: unknown model {model!r}")
        devices = entry.get("devices")
        if not devices or not all(isinstance(d, str) for d in devices):
            raise SizingError(f"{where}: 'devices' must list instance names")
        ways = [key for key in ("gm_id", "ratio_of", "gate", "w") if key in entry]
        if len(ways) != 1:
            raise SizingError(f"{where}: give exactly one of gm_id, ratio_of, gate or w")
        drain = entry.get("vds")
        if drain != "gate":
            drain = _number(entry, "vds", where)
        group = Group(
            name=name, model=model, devices=list(devices),
            current=_number(entry, "current", where),
            length=_number(entry, "l", where),
            drain=drain,
            source_bulk=_number(entry, "vsb", where, 0.0),
            min_area=_number(entry, "min_area", where, 0.0),
        )
        if "gm_id" in entry:
            group.gm_id = _number(entry, "gm_id", where)
        elif "ratio_of" in entry:
            group.ratio_of = entry["ratio_of"]
            if "scale" in entry:
                group.scale = _number(entry, "scale", where)
        elif "gate" in entry:
            group.gate = list(entry["gate"])
        else:
            group.width = _number(entry, "w", where)
        if group.current < 0 or group.length <= 0:
            raise SizingError(f"{where}: current must be zero or more and l above zero")
        groups[name] = group
    if not groups:
        raise SizingError(f"{path}: no device groups")
    for group in groups.values():
        if group.ratio_of and group.ratio_of not in groups:
            raise SizingError(f"{path}: group {group.name} follows unknown group {group.ratio_of}")
    capacitors = []
    for entry in data.get("capacitor", []):
        where = f"{path}: capacitor {entry.get('name')}"
        value = _number(entry, "value", where)
        if not entry.get("devices"):
            raise SizingError(f"{where}: 'devices' must list instance names")
        capacitors.append((entry["name"], list(entry["devices"]), "cap_mim_m3_1", value))
    resistors = []
    for entry in data.get("resistor", []):
        where = f"{path}: resistor {entry.get('name')}"
        if entry.get("model") not in RESISTORS or not entry.get("devices"):
            raise SizingError(f"{where}: give a model of {', '.join(RESISTORS)} and 'devices'")
        resistors.append((entry["name"], list(entry["devices"]), entry["model"], _number(entry, "l", where)))
    stacks = []
    for entry in data.get("stack", []):
        if not entry.get("name") or not entry.get("terms"):
            raise SizingError(f"{path}: every stack needs a name and terms")
        at = entry.get("at", {})
        where = f"{path}: stack {entry['name']}"
        if not isinstance(at, dict) or not all(isinstance(v, list) and v for v in at.values()):
            raise SizingError(f"{where}: 'at' must give each of its names a list of values")
        at = {key: [_number({key: value}, key, where) for value in values] for key, values in at.items()}
        stacks.append((entry["name"], list(entry["terms"]), at))
    names = ([d for g in groups.values() for d in g.devices] + [d for _, ds, _, _ in capacitors + resistors for d in ds])
    doubled = sorted({d for d in names if names.count(d) > 1})
    if doubled:
        raise SizingError(f"{path}: instances in more than one group: {', '.join(doubled)}")
    return data, groups, capacitors + resistors, stacks


def snap(width):
    """Round a width up to the drawing grid, and to the kit's narrowest device."""
    return max(NARROWEST, math.ceil(round(width / GRID, 6)) * GRID)


def mim_side(value):
    """Side in um of a square cap_mim_m3_1 of this capacitance."""
    side = (-4 * MIM_EDGE + math.sqrt(16 * MIM_EDGE**2 + 4 * MIM_AREA * value)) / (2 * MIM_AREA)
    side = round(math.ceil(round(side / GRID, 6)) * GRID, 2)
    if not MIM_SIDES[0] <= side <= MIM_SIDES[1]:
        raise SizingError(f"a {value:.3g} F capacitor needs a side of {side} um, outside {MIM_SIDES}")
    return side


def term_value(term, groups, corner, vdd, folder=None, values=None):
    """One signed term of a stack or gate target.

    A term is vdd, a number, a name of the stack's own values (such as vm), or
    vgs:GROUP or vdsat:GROUP, optionally at another bias or current than the
    group's own, as in vgs:in_p@vsb=1.2, vdsat:tail_n@vds=0.2 or vgs:m1@id=1e-7.
    """
    if isinstance(term, (int, float)) and not isinstance(term, bool):
        return float(term)
    if not isinstance(term, str):
        raise SizingError(f"term {term!r} is neither a number nor a name")
    sign = -1.0 if term.startswith("-") else 1.0
    word, _, bias = term.lstrip("+-").partition("@")
    if word == "vdd" and not bias:
        return sign * vdd
    if values and word in values and not bias:
        return sign * values[word]
    kind, _, name = word.partition(":")
    if kind not in ("vgs", "vdsat") or name not in groups:
        raise SizingError(f"term {term!r} names no vgs or vdsat of a known group")
    group = groups[name]
    if not bias:
        point = group.points.get(corner)
        if point is None:
            raise SizingError(f"term {term!r}: group {name} has no operating point at {corner}")
        return sign * getattr(point, kind)
    key, _, value = bias.partition("=")
    try:
        value = float(value)
    except ValueError:
        raise SizingError(f"term {term!r}: the bias must read vsb=V, vds=V or id=A") from None
    if key not in ("vsb", "vds", "id") or group.current <= 0 or (key == "id" and value <= 0):
        raise SizingError(f"term {term!r}: the bias must read vsb=V, vds=V or id=A on a biased group")
    table = dict((c, t) for c, t, _ in HEADROOM_CORNERS).get(corner, corner)
    drain = value if key == "vds" else group.drain
    other = Group(**{**group.__dict__, "drain": drain, "points": {}})
    if key == "vsb":
        other.source_bulk = value
    if key == "id":
        other.current = value
    return sign * getattr(solve_point(other, table, folder), kind)


def solve_point(group, corner, folder):
    """A group's operating point at a corner; a diode's drain follows its gate."""
    table = open_table(group.model, corner, folder)
    if group.drain != "gate":
        return table.point(group.current, group.width, group.length, group.drain, group.source_bulk)
    drain = 0.6
    for _ in range(6):
        point = table.point(group.current, group.width, group.length, drain, group.source_bulk)
        drain = round(point.vgs, 4)
    return point


def size(groups, folder=None):
    """Widths of every group at tt, in the order their targets allow."""
    pending = dict(groups)
    while pending:
        progressed = False
        for name, group in list(pending.items()):
            if group.ratio_of and groups[group.ratio_of].width is None:
                continue
            if group.gate and any(_depends(t, groups) for t in group.gate):
                continue
            table = open_table(group.model, "tt", folder)
            if group.gm_id is not None:
                drain = group.drain if group.drain != "gate" else 0.6
                density = table.density_for(group.gm_id, group.length, drain, group.source_bulk)
                group.width = snap(max(group.current / density, group.min_area / group.length))
            elif group.ratio_of:
                reference = groups[group.ratio_of]
                if not math.isclose(reference.length, group.length):
                    raise SizingError(f"group {name} follows {reference.name} at another length")
                ratio = group.scale if group.scale is not None else group.current / reference.current
                exact = reference.width * ratio
                group.width = snap(exact)
                if not math.isclose(group.width, exact, rel_tol=0.02, abs_tol=GRID):
                    raise SizingError(f"group {name} needs W = {exact:.3f} um to follow {reference.name}, "
                                      f"below the kit's {NARROWEST} um: widen {reference.name}")
            elif group.gate:
                target = sum(term_value(t, groups, "tt", 1.8, folder) for t in group.gate)
                drain = target if group.drain == "gate" else group.drain
                density = table.current(target, group.length, drain, group.source_bulk) / table.width
                exact = group.current / density
                group.width = snap(exact)
                if not math.isclose(group.width, exact, rel_tol=0.02, abs_tol=GRID):
                    raise SizingError(f"group {name} reaches its gate target of {target:.3f} V only at "
                                      f"W = {exact:.3f} um, below the kit's {NARROWEST} um: lengthen it")
            else:
                group.width = snap(group.width)
            if group.current > 0:
                group.points["tt"] = solve_point(group, "tt", folder)
            del pending[name]
            progressed = True
        if not progressed:
            raise SizingError(f"groups that wait on each other: {', '.join(pending)}")
    return groups


def _depends(term, groups):
    """Whether a gate term names a group not yet given its tt operating point."""
    if not isinstance(term, str) or ":" not in term:
        return False
    name = term.lstrip("+-").partition(":")[2]
    return name in groups and "tt" not in groups[name].points


def evaluate(groups, folder=None):
    """Operating points of every biased group at each headroom corner."""
    for corner, table, _ in HEADROOM_CORNERS:
        for group in groups.values():
            if group.current > 0:
                group.points[corner] = solve_point(group, table, folder)
    return groups


def settings(at):
    """Every combination of a stack's own values, as dictionaries; one empty one where it has none."""
    combinations = [{}]
    for key, values in at.items():
        combinations = [{**c, key: v} for c in combinations for v in values]
    return combinations


def headroom(stacks, groups, folder=None):
    """Headroom in V of every stack at every headroom corner: [(stack, corner, volts)].

    A stack is (name, terms) or (name, terms, at), where at gives values of its own
    names, such as {"vm": [0.1, 0.8]}; the stack is then judged at each, and its row
    is named with the values, as in "PMOS pair tail (vm = 0.1 V)".
    """
    rows = []
    for stack in stacks:
        name, terms = stack[:2]
        at = stack[2] if len(stack) > 2 else {}
        for values in settings(at):
            label = name
            if values:
                label += " (" + ", ".join(f"{key} = {value:g} V" for key, value in values.items()) + ")"
            for corner, _, vdd in HEADROOM_CORNERS:
                volts = sum(term_value(t, groups, corner, vdd, folder, values) for t in terms)
                rows.append((label, corner, volts))
    return rows


def lacking(rows):
    """The rows whose headroom is below zero."""
    return [row for row in rows if row[2] < 0]


def worst(rows):
    """The row of least headroom; the first of equals."""
    if not rows:
        raise SizingError("no stack to judge")
    return min(rows, key=lambda row: row[2])


def write_sizes(path, targets, groups, passives):
    lines = [
        f"# Generated by python -m visal.sizing {targets}: edit the targets and run make sizes",
        "",
    ]
    for group in groups.values():
        for device in group.devices:
            lines += [f"[{device}]", f'model = "{group.model}"', f"w = {group.width:.2f}",
                      f"l = {group.length:g}", "nf = 1", ""]
    for _, devices, model, value in passives:

        # A resistor is given by its length, a MiM capacitor by its value as a square
        if model in RESISTORS:
            lines += [line for device in devices for line in (f"[{device}]", f'model = "{model}"', f"l = {value:g}", "")]
            continue
        side = mim_side(value)
        for device in devices:
            lines += [f"[{device}]", f'model = "{model}"', f"w = {side:.2f}", f"l = {side:.2f}", ""]
    Path(path).write_text("\n".join(lines))


def report(groups, rows):
    corners = ["tt"] + [c for c, _, _ in HEADROOM_CORNERS]
    print(f"{'group':<12} {'model':<14} {'W um':>7} {'L um':>5} {'I nA':>7} {'corner':<12} "
          f"{'VGS V':>6} {'VT V':>6} {'gm/ID':>6} {'gm/gds':>7} {'Vdsat V':>7}")
    for group in groups.values():
        for corner in corners:
            point = group.points.get(corner)
            if point is None:
                continue
            print(f"{group.name:<12} {group.model:<14} {group.width:7.2f} {group.length:5g} "
                  f"{group.current * 1e9:7.1f} {corner:<12} {point.vgs:6.3f} {point.vt:6.3f} "
                  f"{point.gm_id:6.1f} {point.gain:7.0f} {point.vdsat:7.3f}")
    print()
    print(f"{'stack':<58} {'corner':<12} {'headroom V':>10}")
    for name, corner, volts in rows:
        flag = "" if volts >= 0 else "  LACKS HEADROOM"
        print(f"{name:<58} {corner:<12} {volts:10.3f}{flag}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m visal.sizing")
    parser.add_argument("targets", help="the block's targets.toml")
    parser.add_argument("--lut", help="folder of the gm/ID tables (default build/lut)")
    parser.add_argument("--out", help="sizes file to write (default sizes.toml beside the targets)")
    args = parser.parse_args(argv)
    targets = Path(args.targets)
    out = Path(args.out) if args.out else targets.with_name("sizes.toml")
    try:
        _, groups, passives, stacks = read_targets(targets)
        print(f"sizing {targets}: {len(groups)} groups at tt", flush=True)
        size(groups, args.lut)
        write_sizes(out, targets.as_posix(), groups, passives)
        print(f"wrote {out}", flush=True)
        print("operating points at the headroom corners", flush=True)
        evaluate(groups, args.lut)
        rows = headroom(stacks, groups, args.lut)
        report(groups, rows)
        name, corner, volts = worst(rows)
        print(f"\nleast headroom: {name} at {corner}, {volts:.3f} V")
    except (SizingError, TableError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 2
    failing = lacking(rows)
    if failing:
        print(f"sizing: {len(failing)} stack-corner pairs lack headroom", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
