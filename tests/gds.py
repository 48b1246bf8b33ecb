"""Reading written layouts"""

import klayout.db as db

from visal import tech
from visal.check import geometry


def read(path):
    """The layout of a written GDS and its top cell."""
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, top, name):
    """Every shape on a kit drawing layer, flattened and merged."""
    return db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def boxes(region):
    """Bounding boxes of a region's polygons, left to right."""
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def labels(layout, top):
    """Every label text of the layout, flattened: [(text, conductor, point)]."""
    found = []
    for conductor, spec in tech.LABELS.items():
        for item in top.begin_shapes_rec(layout.layer(*spec)):
            if item.shape().is_text():
                text = item.shape().text.transformed(item.trans())
                found.append((text.string, conductor, text.trans.disp))
    return found


def covers(region, point):
    return any(polygon.inside(point) for polygon in region.each())


def subckt_ports(text):
    """The ports of the first .subckt line of a SPICE text."""
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[2:]
    raise AssertionError("no .subckt line")


class Nets:
    """Connectivity of a written layout as the geometry checker traces it, with nets named by their labels."""

    # Drawn layers that are traced as the conductors cut from them
    TRACED = {"diff": "sd", "poly": "poly_wire"}

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = geometry.connect(self.l2n, layout)
        for conductor, spec in tech.LABELS.items():
            text = self.l2n.make_text_layer(layout.layer(*spec), f"{conductor}_label")
            self.l2n.connect(self.layers[conductor], text)
        self.l2n.extract_netlist()

    def name(self, layer, point):
        """The label of the net on layer at point, '?' for an unlabelled net, None for nothing there."""
        net = self.l2n.probe_net(self.layers[self.TRACED.get(layer, layer)], point)
        if net is None:
            return None
        return net.name or "?"


def fingers(layout, top):
    """Each channel's gate net, rows from the bottom and fingers from the left: [[net, ...], ...]."""
    nets = Nets(layout, top)
    channels = region(layout, top, "poly") & region(layout, top, "diff")
    rows = {}
    for box in boxes(channels):
        rows.setdefault(box.center().y, []).append(nets.name("poly", box.center()))
    return [rows[y] for y in sorted(rows)]


def columns(layout, top):
    """Each source-drain piece's net, rows from the bottom and pieces from the left."""
    nets = Nets(layout, top)
    pieces = region(layout, top, "diff") - region(layout, top, "poly")
    rows = {}
    for box in boxes(pieces):
        rows.setdefault(box.center().y, []).append(nets.name("sd", box.center()))
    return [rows[y] for y in sorted(rows)]
