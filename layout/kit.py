"""Drawing helpers on the IHP SG13G2 kit: PCells, wires, vias, labels and tie rows."""

from collections import defaultdict

import klayout.db as db

LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
TEXT = 25

# cut between two layers: cut name, size, space, lower and upper enclosure
CUTS = {
    ("Activ", "Metal1"): ("Cont", 0.16, 0.18, 0.07, 0.05),
    ("GatPoly", "Metal1"): ("Cont", 0.16, 0.18, 0.07, 0.05),
    ("Metal1", "Metal2"): ("Via1", 0.19, 0.22, 0.05, 0.05),
    ("Metal2", "Metal3"): ("Via2", 0.19, 0.22, 0.05, 0.05),
    ("Metal3", "Metal4"): ("Via3", 0.19, 0.22, 0.05, 0.05),
    ("Metal4", "Metal5"): ("Via4", 0.19, 0.22, 0.05, 0.05),
    ("Metal5", "TopMetal1"): ("TopVia1", 0.42, 0.42, 0.10, 0.42),
}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# smallest square pad that meets each layer's minimum width and area
MIN_PAD = {
    "Activ": 0.30,
    "GatPoly": 0.30,
    "Metal1": 0.30,
    "Metal2": 0.38,
    "Metal3": 0.38,
    "Metal4": 0.38,
    "Metal5": 0.38,
    "TopMetal1": 1.64,
}


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def device(cell, name, x=0.0, y=0.0, rotation=0, mirror=False, **params):
    """Place one SG13_dev PCell with its origin at (x, y), turned by rotation degrees.

    Parameters go as the PCell takes them, lengths as strings such as '2u'.
    """
    variant = cell.layout().create_cell(name, LIBRARY, params)
    if variant is None:
        raise ValueError(f"no PCell {name} in {LIBRARY}")
    trans = db.DTrans(rotation // 90, mirror, x, y)
    return cell.insert(db.DCellInstArray(variant.cell_index(), trans))


def boxes(instance, name):
    """Merged shapes of one layer inside a placed instance, as boxes in the parent's um."""
    layout = instance.cell.layout()
    region = db.Region(instance.cell.begin_shapes_rec(layer(layout, name)))
    region.transform(instance.cplx_trans)
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()),
                  key=lambda box: (box.left, box.bottom))


def box(cell, name, x1, y1, x2, y2):
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def wire(cell, name, points, width):
    """Manhattan wire through points, with square ends half a width past the end points."""
    path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2)
    cell.shapes(layer(cell.layout(), name)).insert(path.polygon())


def _cuts(cell, name, x, y, size, space, columns, rows):
    pitch = size + space
    left = x - (columns * pitch - space) / 2
    bottom = y - (rows * pitch - space) / 2
    for column in range(columns):
        for row in range(rows):
            x1 = left + column * pitch
            y1 = bottom + row * pitch
            box(cell, name, x1, y1, x1 + size, y1 + size)


def _pad(cell, name, x, y, width, height):
    width = max(width, MIN_PAD[name])
    height = max(height, MIN_PAD[name])
    box(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via(cell, x, y, bottom, top, columns=1, rows=1):
    """Stack of cuts centred on (x, y) from bottom (Activ, GatPoly or a metal) up to top."""
    start = "Metal1" if bottom in ("Activ", "GatPoly") else bottom
    layers = ([bottom] if bottom != start else []) + STACK[STACK.index(start):STACK.index(top) + 1]
    for lower, upper in zip(layers, layers[1:]):
        cut, size, space, below, above = CUTS[(lower, upper)]
        width = columns * (size + space) - space
        height = rows * (size + space) - space
        _cuts(cell, cut, x, y, size, space, columns, rows)
        _pad(cell, lower, x, y, width + 2 * below, height + 2 * below)
        _pad(cell, upper, x, y, width + 2 * above, height + 2 * above)


def gate_contact(cell, instance, side="top", along=0.5, gap=0.5):
    """Poly tab and contact on every gate finger of a kit MOS, gap um beyond its Activ on one side.

    along places the contact on the gate from its left end (0) to its right end (1).
    Returns the contact centres, which carry a Metal1 pad.
    """
    activ = boxes(instance, "Activ")[0]
    edge = activ.top if side == "top" else activ.bottom
    y = edge + gap if side == "top" else edge - gap
    centres = []
    for gate in boxes(instance, "GatPoly"):
        x = gate.left + 0.15 + along * max(gate.width() - 0.3, 0.0)
        box(cell, "GatPoly", gate.left, edge, gate.right, y + (0.15 if side == "top" else -0.15))
        via(cell, x, y, "GatPoly", "Metal1")
        centres.append((x, y))
    return centres


def strap(cell, strip, y, width=0.2):
    """Metal1 from the middle of a device's contact strip along it to y."""
    x = strip.center().x
    wire(cell, "Metal1", [(x, strip.center().y), (x, y)], width)


def tie_gate(cell, strip, contact):
    """Short a dummy's gate contact to its source strip on Metal1."""
    x, y = contact
    wire(cell, "Metal1", [(strip.center().x, y), (x, y)], 0.3)
    strap(cell, strip, y)


class Tracks:
    """Metal2 tracks, one per (net, y), drawn once every pin has landed on them.

    A net with a riser gets a Metal3 line at that x joining all its tracks.
    """

    def __init__(self, risers=None):
        self.risers = risers or {}
        self.pins = defaultdict(list)

    def add(self, net, y, x):
        self.pins[(net, y)].append(x)

    def land(self, cell, net, x, y1, y2, width=0.2):
        """Metal1 from a pin at (x, y1) down or up to the net's track at y2."""
        wire(cell, "Metal1", [(x, y1), (x, y2)], width)
        via(cell, x, y2, "Metal1", "Metal2")
        self.add(net, y2, x)

    def span(self, net, y):
        return min(self.pins[(net, y)]), max(self.pins[(net, y)])

    def draw(self, cell, width=0.3):
        for (net, y), xs in self.pins.items():
            ends = xs + ([self.risers[net]] if net in self.risers else [])
            wire(cell, "Metal2", [(min(ends), y), (max(ends), y)], width)
        for net, x in self.risers.items():
            levels = sorted(y for name, y in self.pins if name == net)
            for y in levels:
                via(cell, x, y, "Metal2", "Metal3")
            wire(cell, "Metal3", [(x, levels[0]), (x, levels[-1])], width)


def label(cell, name, text, x, y):
    """Port label on a metal's text layer; (x, y) must lie on that metal."""
    number = LAYERS[name][0]
    index = cell.layout().layer(number, TEXT)
    cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def tap_row(cell, x, y, length, well=False, height=1.0):
    """Row of substrate ties (ptap1), or of well ties (ntap1) when well is set, from (x, y) along x.

    An ntap1 stays 1 um high at least, because the kit draws nBuLay under it (NBL.a).
    """
    if well:
        height = max(height, 1.0)
    name = "ntap1" if well else "ptap1"
    return device(cell, name, x, y, w=f"{length:.3f}u", l=f"{height:.3f}u")
