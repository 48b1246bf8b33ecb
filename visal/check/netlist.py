"""Schematic netlists of kit devices"""

import re
from dataclasses import dataclass, field
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
MOS_MODEL = re.compile(r"[np]fet_01v8(?:_lvt)?")
CAP_MODEL = re.compile(r"cap_mim_m3_1")
RES_MODEL = re.compile(r"res_xhigh_po_\d+p\d+")
PNP_MODEL = re.compile(r"pnp_05v5_W(\d+p\d+)L(\d+p\d+)")

# Terminal count of each kind, in the kit's order
TERMINALS = {"mos": 4, "cap": 2, "res": 3, "pnp": 3}

# Parameters that would make one element stand for more than one drawn unit
MULTIPLIERS = ("nf", "m", "mult")

TOKEN = re.compile(r"""\S+?=(?:"[^"]*"|'[^']*'|\{[^}]*\}|\S+)|\S+""")


def signature(kind, model, size, nets):
    """What a layout can show of a device: kind, model, size and the terminal nets it can tell apart."""
    if kind == "mos":
        drain, gate, source, _ = nets
        return ("mos", model, size, gate, frozenset((drain, source)))
    if kind == "cap":
        return ("cap", model, size, nets[0], nets[1])
    if kind == "res":
        return ("res", model, size, frozenset(nets[:2]))
    return ("pnp", model, size) + tuple(nets)


class InputError(ValueError):
    """An input that the checker cannot read."""


@dataclass
class Element:
    """One kit device of the flattened netlist."""

    name: str
    kind: str  # mos, cap, res or pnp
    model: str  # the kit's name without its prefix
    nets: tuple  # mos: d g s b, cap: top bottom, res: a b body, pnp: c b e
    size: tuple  # mos: (w, l), cap: (w, l) sorted, res: (l,), pnp: emitter (w, l) from the model's name
    shown: tuple = None  # the size as the netlist writes it, (w, l) unsorted for a cap; printed, never matched

    def __post_init__(self):
        if self.shown is None:
            self.shown = self.size

    @property
    def dummy(self):
        """True for an element tied off so that it carries no signal."""
        if self.kind == "mos":
            drain, gate, source, bulk = self.nets
            return drain == source and gate in (source, bulk)
        if self.kind == "cap":
            return self.nets[0] == self.nets[1]
        if self.kind == "res":
            return self.nets[0] == self.nets[1]
        collector, base, emitter = self.nets
        return emitter in (base, collector)

    @property
    def signature(self):
        return signature(self.kind, self.model, self.size, self.nets)


@dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list = field(default_factory=list)  # (line number, words)


def _lines(text):
    """Logical lines with their numbers, continuations joined and comments dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise InputError(f"line {number}: a continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
            continue
        joined.append((number, stripped))
    return joined


def _words(line):
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", line))


def read_subcircuits(text):
    """Every .subckt of a SPICE text, by name."""
    found = {}
    current = None
    for number, line in _lines(text):
        words = _words(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise InputError(f"line {number}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise InputError(f"line {number}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports)
            if words[1] in found:
                raise InputError(f"line {number}: .subckt {words[1]} defined twice")
            found[words[1]] = current
        elif keyword == ".ends":
            if current is None:
                raise InputError(f"line {number}: .ends without .subckt")
            current = None
        elif keyword in (".end", ".global"):
            continue
        elif keyword[0] == "x":
            if current is None:
                raise InputError(f"line {number}: instance {words[0]} outside any .subckt")
            current.lines.append((number, words))
        else:
            raise InputError(f"line {number}: '{words[0]}' is not read (only .subckt, .ends and X instances are)")
    if current is not None:
        raise InputError(f".subckt {current.name} has no .ends")
    return found


def _number(number, key, text):
    try:
        return float(text)
    except ValueError:
        raise InputError(f"line {number}: {key}={text} is not a plain number") from None


def _kit_element(number, name, nets, model, params):
    """One kit device from an instance line."""
    for key in MULTIPLIERS:
        if key in params and _number(number, key, params[key]) != 1:
            raise InputError(f"line {number}: {name} has {key}={params[key]}; the checker reads one drawn unit "
                             "an element, so repeat the instance instead")
    kinds = (("mos", MOS_MODEL), ("cap", CAP_MODEL), ("res", RES_MODEL), ("pnp", PNP_MODEL))
    kind = next((kind for kind, pattern in kinds if pattern.fullmatch(model)), None)
    if kind is None:
        raise InputError(f"line {number}: {name} is a {KIT_PREFIX}{model}, a device the checker does not read")
    if len(nets) != TERMINALS[kind]:
        raise InputError(f"line {number}: {name} has {len(nets)} terminals where a {model} has {TERMINALS[kind]}")
    needed = {"mos": ("w", "l"), "cap": ("w", "l"), "res": ("l",), "pnp": ()}[kind]
    for key in needed:
        if key not in params:
            raise InputError(f"line {number}: {name} has no {key}=")
    shown = tuple(round(_number(number, key, params[key]), 4) for key in needed)

    # Match a MiM unit by its sorted sides, because the layout cannot tell which side was called w
    size = tuple(sorted(shown)) if kind == "cap" else shown
    if kind == "pnp":
        emitter = PNP_MODEL.fullmatch(model)
        size = tuple(float(word.replace("p", ".")) for word in emitter.groups())
        model = "pnp_05v5"
    return Element(name, kind, model, tuple(nets), size, shown if kind == "cap" else size)


def _flatten(subcircuits, cell, mapping, path, depth, out):
    if depth > 32:
        raise InputError(f"subcircuits nested more than 32 deep under {path}")
    for number, words in cell.lines:
        params = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}
        positional = [word for word in words if "=" not in word]
        if len(positional) < 2:
            raise InputError(f"line {number}: instance {words[0]} names no model")
        name, nets, model = positional[0], positional[1:-1], positional[-1]
        nets = [mapping.get(net, f"{path}{net}" if path else net) for net in nets]
        if model in subcircuits:
            child = subcircuits[model]
            if len(nets) != len(child.ports):
                raise InputError(f"line {number}: {name} gives {len(nets)} nets to {model}, which has {len(child.ports)} ports")
            if any(key in params for key in MULTIPLIERS):
                raise InputError(f"line {number}: {name} multiplies a subcircuit; repeat the instance instead")
            _flatten(subcircuits, child, dict(zip(child.ports, nets)), f"{path}{name}/", depth + 1, out)
        elif model.startswith(KIT_PREFIX):
            out.append(_kit_element(number, f"{path}{name}", nets, model[len(KIT_PREFIX):], params))
        else:
            raise InputError(f"line {number}: {name} is a {model}, neither a kit device nor a subcircuit of the file")


def read_netlist(path, top):
    """The ports and the flattened kit devices of subcircuit top in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot be read ({error})") from None
    try:
        subcircuits = read_subcircuits(text)
    except InputError as error:
        raise InputError(f"{path}: {error}") from None
    if top not in subcircuits:
        raise InputError(f"{path}: holds no .subckt {top}, the layout's top cell")
    elements = []
    try:
        _flatten(subcircuits, subcircuits[top], {}, "", 0, elements)
    except InputError as error:
        raise InputError(f"{path}: {error}") from None
    return subcircuits[top].ports, elements
