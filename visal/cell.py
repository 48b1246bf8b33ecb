"""Cells with pins, and their three outputs"""

import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import tech
from .magic import build_dir
from .tech import DrawError


@dataclass
class Pin:
    name: str
    layer: str
    box: db.Box


class Cell:
    """A layout cell being built, with its pins and its SPICE subcircuit."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pins = {}
        self.ports = []
        self.elements = []
        self.notes = {}

    def layer(self, name):
        return self.layout.layer(*tech.LAYERS[name])

    def region(self, name):
        """Every shape on a kit layer, flattened, merged."""
        return db.Region(self.top.begin_shapes_rec(self.layer(name))).merged()

    def add(self, name, box):
        self.top.shapes(self.layer(name)).insert(box)

    def place(self, child, x=0, y=0):
        self.top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(x, y))))

    def pin(self, name, layer, box):
        """Label a port on a conductor shape of the top cell."""
        if layer not in tech.LABELS:
            raise DrawError(f"{self.name}: pin {name} on {layer}, which carries no labels")
        inside = self.region(layer)
        centre = box.center()
        if not inside.interacting(db.Region(db.Box(centre, centre).enlarged(1, 1))).count():
            raise DrawError(f"{self.name}: pin {name} at {centre} has no {layer} under it")
        text = db.Text(name, db.Trans(centre))
        self.top.shapes(self.layout.layer(*tech.LABELS[layer])).insert(text)
        self.pins[name] = Pin(name, layer, box)
        if name not in self.ports:
            self.ports.append(name)

    def element(self, name, model, nets, **params):
        """One kit device of the subcircuit."""
        self.elements.append((name, model, tuple(nets), params))

    def spice(self):
        lines = [f"* {self.name}: written by visal from the cell's description", f".subckt {self.name} {' '.join(self.ports)}"]
        for name, model, nets, params in self.elements:
            words = " ".join(f"{key}={value:g}" if isinstance(value, float) else f"{key}={value}" for key, value in params.items())
            lines.append(f"{name} {' '.join(nets)} {model} {words}".rstrip())
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    def pin_list(self):
        dbu = self.layout.dbu
        bbox = self.top.bbox()
        return {
            "cell": self.name,
            "unit": "um",
            "bbox": [bbox.left * dbu, bbox.bottom * dbu, bbox.right * dbu, bbox.top * dbu],
            "pins": [
                {"name": pin.name, "layer": pin.layer,
                 "box": [pin.box.left * dbu, pin.box.bottom * dbu, pin.box.right * dbu, pin.box.top * dbu]}
                for pin in (self.pins[name] for name in self.ports)
            ],
            "notes": self.notes,
        }

    def write(self, root=None):
        """Write build/gds/NAME.gds, build/spice/NAME.spice and build/pins/NAME.json."""
        root = Path(root) if root else build_dir()
        paths = {}
        for kind, suffix in (("gds", "gds"), ("spice", "spice"), ("pins", "json")):
            folder = root / kind
            folder.mkdir(parents=True, exist_ok=True)
            paths[kind] = folder / f"{self.name}.{suffix}"
        self.layout.write(str(paths["gds"]))
        paths["spice"].write_text(self.spice())
        paths["pins"].write_text(json.dumps(self.pin_list(), indent=1) + "\n")
        return paths
