"""Reading written layouts"""

import klayout.db as db

from visal import tech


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
