"""Block netlists from xschem schematics"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from .check.netlist import InputError, read_subcircuits
from .tech import DrawError, kit_file

KIT_PREFIX = "sky130_fd_pr__"
XSCHEM_SECONDS = 120

# Size keys of each kit device, as the sizes file gives them
KEYS = {
    "nfet_01v8": ("w", "l", "nf"),
    "nfet_01v8_lvt": ("w", "l", "nf"),
    "pfet_01v8": ("w", "l", "nf"),
    "pfet_01v8_lvt": ("w", "l", "nf"),
    "cap_mim_m3_1": ("w", "l", "mf"),
    "res_xhigh_po_0p69": ("l",),
}

# Netlist parameter of each size key in the symbols' lvs_format
PARAMETERS = {"w": "W", "l": "L", "nf": "nf", "mf": "m"}

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
COMPLAINT = re.compile(r"error|malformed|missing|not found", re.IGNORECASE)


class SchematicError(ValueError):
    """A schematic, sizes file or xschem run that gives no netlist."""


def read_sizes(path):
    """The model and size keys of every instance of a sizes file, by instance name."""
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: no such sizes file")
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SchematicError(f"{path}: {error}") from None
    if not data:
        raise SchematicError(f"{path} holds no instance")
    sizes = {}
    for name, entry in data.items():
        if not isinstance(entry, dict) or not NAME.fullmatch(name):
            raise SchematicError(f"{path}: '{name}' is not an instance table such as [MN1]")
        model = entry.get("model")
        if model not in KEYS:
            raise SchematicError(f"{path}: [{name}] has model {model!r}, not one of {', '.join(KEYS)}")
        unknown = sorted(set(entry) - {"model", *KEYS[model]})
        if unknown:
            raise SchematicError(f"{path}: [{name}] has {', '.join(unknown)}, which a {model} does not take")
        sizes[name] = (model, {key: _size(path, name, key, entry.get(key)) for key in KEYS[model]})
    return sizes


def _size(path, name, key, value):
    where = f"{path}: [{name}]"

    # The capacitor's multiplier is 1 unless given, because the sizing script writes none
    if key == "mf":
        if value not in (None, 1) or isinstance(value, bool):
            raise SchematicError(f"{where} has mf = {value}, which would print m={value}; repeat the capacitor instead")
        return 1
    if value is None:
        raise SchematicError(f"{where} has no {key}")
    if key == "nf":
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise SchematicError(f"{where} has nf = {value!r}, not a whole number of fingers")
        return value
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise SchematicError(f"{where} has {key} = {value!r}, not a positive number of um")
    return value


def tcl_array(cell, sizes):
    """The Tcl command that sets CELL(NAME,key) for the tcleval() attributes of the cell's schematic."""
    words = []
    for name, (_, values) in sizes.items():
        for key, value in values.items():
            words.append(f"{name},{key} {value!r}")
    return f"array set {cell} {{" + " ".join(words) + "}"


def kit_xschemrc():
    try:
        return kit_file("libs.tech", "xschem", "xschemrc")
    except DrawError as error:
        raise SchematicError(str(error)) from None


def run_xschem(schematic, cells, folder):
    """xschem's LVS netlist of schematic, with each cell's sizes set as a Tcl array named after it, as text."""
    xschem = shutil.which("xschem")
    if xschem is None:
        raise SchematicError("xschem is not on PATH")
    rcfile = kit_xschemrc()

    # Give xschem a HOME of its own with .xschem in it, because without that folder it may exit 1 with no netlist
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)

    # Search the folder above the schematic's own, so that a block places the project's cells as buffer/buffer.sym
    design = schematic.resolve().parent.parent

    # Keep undo in memory so that runs started in the same second do not collide, and open no bespice port
    tcl = "; ".join([
        "set undo_type memory",
        "set bespice_listen_port {}",
        "set lvs_netlist 1",
        "set top_is_subckt 1",
        f"append XSCHEM_LIBRARY_PATH {{:{design}}}",
        *(tcl_array(cell, sizes) for cell, (_, sizes) in cells.items()),
    ])
    name = f"{schematic.stem}.spice"
    command = [xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "--tcl", tcl,
               "-o", str(folder), "-N", name, str(schematic.resolve())]
    try:
        result = subprocess.run(command, cwd=folder, env=dict(os.environ, HOME=str(home)),
                                stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=XSCHEM_SECONDS)
    except subprocess.TimeoutExpired:
        raise SchematicError(f"xschem did not finish {schematic} in {XSCHEM_SECONDS} s") from None
    except OSError as error:
        raise SchematicError(f"xschem cannot be run: {error}") from None
    written = folder / name
    if result.returncode != 0 or not written.is_file():
        said = [line.strip() for line in (result.stderr + result.stdout).splitlines() if line.strip()]
        said = [line for line in said if COMPLAINT.search(line)] or said[-1:]
        raise SchematicError(f"xschem wrote no netlist of {schematic} (exit {result.returncode})"
                             + (f": {said[0]}" if said else ""))
    text = written.read_text()

    # Refuse a symbol that xschem did not find, because it leaves only a comment where the instance was
    missing = re.findall(r"^\*\s+\S+\s+-\s+(\S+)\s+IS MISSING", text, re.MULTILINE)
    if missing:
        raise SchematicError(f"xschem found no symbol {', '.join(sorted(set(missing)))} for {schematic}")
    return text


def check(text, schematic, cells):
    """Every device of each cell in xschem's netlist against its cell's sizes file: the number of devices."""
    try:
        subcircuits = read_subcircuits(text)
    except InputError as error:
        raise SchematicError(f"xschem's netlist of {schematic}: {error}") from None
    unsized = sorted(set(subcircuits) - set(cells))
    if unsized:
        raise SchematicError(f"xschem's netlist of {schematic} holds {', '.join(unsized)}, "
                             f"for which no sizes file was given")
    count = 0
    for cell, (sizes_path, sizes) in cells.items():
        if cell not in subcircuits:
            raise SchematicError(f"xschem's netlist of {schematic} holds no .subckt {cell}")
        count += check_cell(subcircuits[cell].lines, schematic, cell, sizes_path, sizes)
    return count


def check_cell(lines, schematic, cell, sizes_path, sizes):
    """Every device line of one cell against its sizes file: the number of device lines.

    Instances of the project's own cells (a model with no kit prefix) are left to that cell's check.
    """
    lines = [(number, words) for number, words in lines
             if "=" in words[0] or not _is_cell_instance(words)]

    # Match instances and entries first, because a size that xschem cannot find breaks its line in pieces
    devices = {words[0][1:]: (number, words) for number, words in lines if "=" not in words[0]}
    if not devices:
        raise SchematicError(f"xschem's netlist of {schematic} holds no device in {cell}")
    missing = [name for name in devices if name not in sizes]
    if missing:
        raise SchematicError(f"{sizes_path} has no entry for {', '.join(missing)} of {schematic}")
    extra = [name for name in sizes if name not in devices]
    if extra:
        raise SchematicError(f"{sizes_path} has entries with no instance in {schematic}: {', '.join(extra)}")

    for number, words in lines:
        if "=" in words[0]:
            raise SchematicError(f"xschem's netlist of {schematic}, line {number}: '{' '.join(words)}' is no device")
        name = words[0][1:]
        model, values = sizes[name]
        positional = [word for word in words if "=" not in word]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if positional[-1] != KIT_PREFIX + model:
            drawn = positional[-1].removeprefix(KIT_PREFIX)
            raise SchematicError(f"{name} is drawn as {drawn} in {schematic} but sized as {model} in {sizes_path}")

        # Every parameter a plain number, the sizes those of the sizes file and no multiplier
        for key, value in params.items():
            if not NUMBER.fullmatch(value):
                raise SchematicError(f"{name} has {key}={value} in xschem's netlist, not a plain number")
        for key, value in values.items():
            parameter = PARAMETERS[key]
            if parameter not in params:
                raise SchematicError(f"{name} has no {parameter}= in xschem's netlist")
            if not math.isclose(float(params[parameter]), value, rel_tol=1e-9):
                raise SchematicError(f"{name} has {parameter}={params[parameter]} in xschem's netlist "
                                     f"where {sizes_path} gives {key} = {value}")
        if float(params.get("m", 1)) != 1:
            raise SchematicError(f"{name} has m={params['m']}; repeat the instance instead")
    return len(lines)


def _is_cell_instance(words):
    """Whether a netlist line places one of the project's cells rather than a kit device."""
    positional = [word for word in words if "=" not in word]
    return words[0][:1].upper() == "X" and not positional[-1].startswith(KIT_PREFIX)


def netlist(schematic, sizes, output, cells=None):
    """Write xschem's netlist of schematic to output: the number of devices.

    sizes is the schematic's own sizes file; cells maps each cell that it places
    (such as buffer) to that cell's sizes file. A run that fails removes any older
    output, so that no stale netlist is taken for this one.
    """
    schematic, output = Path(schematic), Path(output)
    paths = {schematic.stem: Path(sizes), **{cell: Path(path) for cell, path in (cells or {}).items()}}
    try:
        if not schematic.is_file():
            raise SchematicError(f"{schematic}: no such schematic")
        loaded = {cell: (path, read_sizes(path)) for cell, path in paths.items()}
        with tempfile.TemporaryDirectory(prefix="xschem-") as folder:
            text = run_xschem(schematic, loaded, Path(folder))
        count = check(text, schematic, loaded)
    except SchematicError:
        output.unlink(missing_ok=True)
        raise
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text.rstrip("\n") + "\n")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m visal.schematic",
                                     description="Netlist a block schematic with xschem, sizes from a sizes file")
    parser.add_argument("schematic", help="the block's xschem schematic")
    parser.add_argument("sizes", help="the block's sizes.toml")
    parser.add_argument("output", help="the SPICE netlist to write")
    parser.add_argument("--cell", action="append", default=[], metavar="NAME=SIZES",
                        help="a cell that the schematic places, with its sizes file")
    args = parser.parse_args(argv)
    try:
        cells = {}
        for entry in args.cell:
            name, equals, path = entry.partition("=")
            if not equals or not NAME.fullmatch(name) or not path:
                raise SchematicError(f"--cell {entry}: give NAME=SIZES, such as buffer=design/buffer/sizes.toml")
            cells[name] = path
        count = netlist(args.schematic, args.sizes, args.output, cells)
    except SchematicError as error:
        print(f"visal.schematic: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print(f"{args.output}: {count} devices of {args.schematic} with the sizes of {args.sizes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
