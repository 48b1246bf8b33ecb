"""Small layouts written as TOML cases"""

import tomllib
from pathlib import Path

import klayout.db as db

from visal import tech

CASES = Path(__file__).parent / "cases" / "geometry"

# Gate overhang and contact size of a drawn row, in um
OVERHANG = 0.5
CONTACT = 0.17


def _nm(value):
    return int(round(value * 1000))


def _box(um):
    return db.Box(*(_nm(value) for value in um))


def _load(path):
    with open(path, "rb") as handle:
        case = tomllib.load(handle)
    if "base" in case:
        base = _load(path.parent / case["base"])
        for key in ("row", "cap", "box", "label", "erase", "fill"):
            base[key] = base.get(key, []) + case.get(key, [])
        for key in ("top", "schematic"):
            if key in case:
                base[key] = case[key]
        return base
    return case


class Drawing:
    def __init__(self, top):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def add(self, layer, box):
        self.top.shapes(self.layout.layer(*tech.LAYERS[layer])).insert(box)

    def rectangle(self, item):
        """A [[box]] or [[fill]] rectangle, with its implant drawn over the same area."""
        box = _box(item["um"])
        self.add(item["layer"], box)
        if "implant" in item:
            if item["implant"] not in ("psdm", "nsdm"):
                raise ValueError(f"implant {item['implant']} is neither psdm nor nsdm")
            self.add(item["implant"], box)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*tech.LABELS[layer])).insert(db.Text(text, db.Trans(db.Point(_nm(x), _nm(y)))))

    def contact(self, lower, net, x, y):
        """A licon on lower at (x, y) with li over it, labelled net."""
        half = CONTACT / 2
        self.add("licon", _box([x - half, y - half, x + half, y + half]))
        self.add("li", _box([x - half - 0.08, y - half - 0.08, x + half + 0.08, y + half + 0.08]))
        self.label("li", net, x, y)

    def row(self, row):
        x0, y0 = row["origin"]
        w, l = row["w"], row["l"]
        piece = 0.5
        if len(row["sd"]) != len(row["gates"]) + 1:
            raise ValueError("a row needs one source or drain piece more than gates")
        length = len(row["sd"]) * piece + len(row["gates"]) * l
        self.add("diff", _box([x0, y0, x0 + length, y0 + w]))
        x = x0
        for index, net in enumerate(row["sd"]):
            self.contact("diff", net, x + piece / 2, y0 + w / 2)
            x += piece
            if index < len(row["gates"]):
                self.add("poly", _box([x, y0 - OVERHANG, x + l, y0 + w + OVERHANG]))
                self.contact("poly", row["gates"][index], x + l / 2, y0 + w + OVERHANG - CONTACT / 2 - 0.05)
                x += l
        implant = "psdm" if row.get("well", "p") == "n" else "nsdm"
        self.add(implant, _box([x0 - 0.13, y0 - 0.13, x0 + length + 0.13, y0 + w + 0.13]))

    def cap(self, cap):
        x, y = cap["at"]
        size = cap["size"]
        self.add("capm", _box([x, y, x + size, y + size]))
        self.add("met4", _box([x, y, x + size, y + size]))
        centre = size / 2
        self.add("via3", _box([x + centre - 0.1, y + centre - 0.1, x + centre + 0.1, y + centre + 0.1]))
        self.label("met4", cap["top"], x + centre, y + centre)

    def erase(self, erase):
        """Cut the layers inside a box, with the labels that sat on them."""
        box = _box(erase["um"])
        for layer in erase["layers"]:
            index = self.layout.layer(*tech.LAYERS[layer])
            kept = db.Region(self.top.shapes(index)) - db.Region(box)
            self.top.shapes(index).clear()
            self.top.shapes(index).insert(kept)
            if layer in tech.LABELS:
                labels = self.top.shapes(self.layout.layer(*tech.LABELS[layer]))
                for shape in [shape for shape in labels.each() if shape.is_text() and box.contains(shape.text.trans.disp)]:
                    labels.erase(shape)


def build(name, folder):
    """Write case NAME.toml as folder/NAME.gds: (GDS path, schematic path)."""
    path = CASES / f"{name}.toml"
    case = _load(path)
    drawing = Drawing(case["top"])
    for row in case.get("row", []):
        drawing.row(row)
    for cap in case.get("cap", []):
        drawing.cap(cap)
    for item in case.get("box", []):
        drawing.rectangle(item)
    for item in case.get("label", []):
        drawing.label(item["layer"], item["text"], *item["at"])
    for item in case.get("erase", []):
        drawing.erase(item)
    for item in case.get("fill", []):
        drawing.rectangle(item)
    gds = Path(folder) / f"{name}.gds"
    drawing.layout.write(str(gds))
    return gds, CASES / case["schematic"]
