"""Device cells from Magic's sky130 generators"""

import json
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import tech
from .tech import DrawError

TCL = Path(__file__).parent / "tcl" / "device.tcl"
MAGIC_SECONDS = 300


def build_dir():
    return Path(os.environ.get("VISAL_BUILD", "build"))


def number_word(value):
    """0.15 -> 0p15, 2.0 -> 2, for cell names."""
    text = f"{value:g}"
    return text.replace(".", "p").replace("-", "m")


@dataclass
class Device:
    """One generated device: its cell name, files and extracted devices."""

    kind: tech.DeviceKind
    params: dict
    cell: str
    folder: Path
    elements: list = field(default_factory=list)

    @property
    def gds(self):
        return self.folder / f"{self.cell}.gds"

    @property
    def spice(self):
        return self.folder / f"{self.cell}.spice"

    def read(self, layout):
        """Read the device's layout into layout and return its top cell."""
        source = db.Layout()
        source.read(str(self.gds))
        top = source.cell(self.cell)
        if top is None:
            raise DrawError(f"{self.gds} holds no cell {self.cell}")
        target = layout.create_cell(self.cell)
        target.copy_tree(top)
        return target


def _checked(name, params):
    """Check what Python can check before Magic starts, and return the generator's parameters."""
    kind = tech.device_kind(name)
    params = dict(params)
    allowed = {"mos": {"w", "l", "nf", "guard"}, "cap": {"w", "l"}, "res": {"l", "guard"}, "bjt": {"size"}}[kind.cls]
    for key in params:
        if key not in allowed:
            raise DrawError(f"{name}: parameter {key} is not a parameter the library passes to the generator")
    for key, value in params.items():
        if key == "size":
            continue
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise DrawError(f"{name}: parameter {key} = {value!r} is not a number")
    if kind.cls == "mos":
        for key in ("w", "l"):
            if key not in params:
                raise DrawError(f"{name}: parameter {key} is missing")
        fingers = params.setdefault("nf", 1)
        if fingers != int(fingers) or fingers < 1:
            raise DrawError(f"{name}: fingers nf = {fingers} cannot be drawn: nf must be a whole number of at least 1")
        params["nf"] = int(fingers)
        generator = kind.model
    elif kind.cls == "cap":
        for key in ("w", "l"):
            if key not in params:
                raise DrawError(f"{name}: parameter {key} is missing")
        generator = kind.model
    elif kind.cls == "res":
        if "l" not in params:
            raise DrawError(f"{name}: parameter l is missing")
        generator = kind.model
    else:
        size = params.pop("size", tech.PNP_SIZES[0])
        if size not in tech.PNP_SIZES:
            raise DrawError(f"{name}: emitter size {size} is not drawn by the kit ({', '.join(tech.PNP_SIZES)})")
        generator = f"{kind.model}_{size}"
        params = {"size": size}
    if kind.cls in ("mos", "res"):
        params.setdefault("guard", 1)
        if params["guard"] not in (0, 1):
            raise DrawError(f"{name}: guard = {params['guard']} must be 0 or 1")
    for key, value in params.items():
        if key not in ("size", "guard") and value <= 0:
            raise DrawError(f"{name}: parameter {key} = {value} must be positive")
        if key in ("w", "l") and abs(value * 100 - round(value * 100)) > 1e-6:
            # The generator centres the device on Magic's 5 nm grid, so half a size must fall on it.
            raise DrawError(f"{name}: parameter {key} = {value} is not a multiple of 0.01 um, "
                            f"which the generator would round on its 5 nm grid")
        smallest, rule = tech.MINIMUM.get((name, key), (None, None))
        if smallest is not None and value < smallest - 1e-9:
            raise DrawError(f"{name}: parameter {key} = {value} is below the library's limit of {smallest:g} um: {rule}")
    return kind, params, generator


def cell_name(name, params):
    words = [name]
    for key in sorted(params):
        value = params[key]
        words.append(f"{key}{value}" if isinstance(value, str) else f"{key}{number_word(value)}")
    return "_".join(words)


def device(name, kit="sky130", **params):
    """Generate, or take from the cache, one device cell."""
    tech.check_kit(kit)
    kind, params, generator = _checked(name, params)
    cell = cell_name(name, params)
    root = build_dir() / "devices"
    folder = root / cell
    if not (folder / "status").is_file():
        _generate(generator, params, cell, root)
    found = Device(kind, params, cell, folder)
    found.elements = parse_spice(found.spice.read_text())
    return found


def discard(found):
    """Remove a generated device from the cache, when the library refuses to use it."""
    shutil.rmtree(found.folder, ignore_errors=True)


def _generate(generator, params, cell, root):
    root.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f".{cell}-", dir=root))
    try:
        request = " ".join(f"{key} {value}" for key, value in params.items() if key != "size")
        env = dict(os.environ, VISAL_GENERATOR=generator, VISAL_PARAMS=request, VISAL_CELL=cell, VISAL_OUT=str(work.resolve()))
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(tech.magicrc()), str(TCL.resolve())]
        try:
            with open(work / "magic.log", "w") as log:
                subprocess.run(command, cwd=work, env=env, stdin=subprocess.DEVNULL, stdout=log,
                               stderr=subprocess.STDOUT, timeout=MAGIC_SECONDS, check=False)
        except FileNotFoundError:
            raise DrawError("magic is not on PATH, so no device can be drawn") from None
        except subprocess.TimeoutExpired:
            raise DrawError(f"{generator}: Magic did not finish in {MAGIC_SECONDS} s") from None
        status = (work / "status").read_text().strip() if (work / "status").is_file() else ""
        if status.startswith("error:"):
            raise DrawError(f"{generator}: {status[len('error:'):].strip()}")
        if status != "ok":
            tail = (work / "magic.log").read_text(errors="replace").splitlines()[-5:]
            raise DrawError(f"{generator}: Magic stopped before writing the cell: {' | '.join(tail)}")
        for suffix in (".gds", ".spice"):
            if not (work / f"{cell}{suffix}").is_file():
                raise DrawError(f"{generator}: Magic wrote no {cell}{suffix}")
        (work / "params.json").write_text(json.dumps({"generator": generator, "params": params}, indent=1) + "\n")
        try:
            work.rename(root / cell)
        except OSError:
            # Another build made the same cell first
            if not (root / cell / "status").is_file():
                raise
    finally:
        if work.exists():
            shutil.rmtree(work, ignore_errors=True)


def parse_spice(text):
    """Kit devices of a flat SPICE netlist: [{'name', 'model', 'nets', 'params'}]."""
    joined = re.sub(r"\n\+", " ", text)
    elements = []
    for line in joined.splitlines():
        line = line.strip()
        if not line or line[0] in "*." or line[0].upper() != "X":
            continue
        words = line.split()
        params = {}
        nets = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
            else:
                nets.append(word)
        if not nets:
            raise DrawError(f"unparsed netlist line: {line}")
        elements.append({"name": words[0], "model": nets[-1], "nets": nets[:-1], "params": params})
    return elements
