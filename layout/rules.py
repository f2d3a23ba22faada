"""Latch-up reach (LU.b) and wide-metal spacing on drawn SG13G2 cells."""

import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from typing import NamedTuple, Optional

import klayout.db as db

KIT = "ihp-sg13g2"
LAYER_TABLE = "libs.tech/klayout/tech/sg13g2.lyp"
GDS_HEADER = b"\x00\x06\x00\x02"

# A 512-gon reaches within 0.4 nm of a 20 um circle and is exact along x and y.
CIRCLE_POINTS = 512


class Reach(NamedTuple):
    name: str
    bound: float


class WideSpace(NamedTuple):
    name: str
    layer: str
    space: float
    width: float
    run: float
    exclude: Optional[str] = None


class Finding(NamedTuple):
    count: int
    value: Optional[float] = None
    where: Optional[tuple] = None
    note: str = ""


# bounds in um, as in the kit's rule tables
RULES = (
    Reach("LU.b", 20.0),
    WideSpace("M1.e", "Metal1.drawing", 0.22, 0.3, 1.0),
    WideSpace("M1.f", "Metal1.drawing", 0.6, 10.0, 10.0),
    *(WideSpace(f"M{n}.e", f"Metal{n}.drawing", 0.24, 0.39, 1.0) for n in range(2, 6)),
    *(WideSpace(f"M{n}.f", f"Metal{n}.drawing", 0.6, 10.0, 10.0) for n in range(2, 6)),
    WideSpace("TM2.bR", "TopMetal2.drawing", 5.0, 5.0, 50.0, exclude="IND.drawing"),
)

SUBSTRATE_LAYERS = (
    "Activ.drawing",
    "pSD.drawing",
    "nSD.block",
    "NWell.drawing",
    "PWell.block",
    "DigiSub.drawing",
)


class LayoutError(Exception):
    pass


class KitError(Exception):
    pass


def kit_layers():
    """Map the layer names the rules use to (layer, datatype) from the kit's layer table."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = os.path.join(root, KIT, LAYER_TABLE)
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise KitError(f"cannot read the kit's layer table {path}: {error}") from error

    table = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        match = re.fullmatch(r"(\d+)/(\d+)", (source or "").strip())
        if name and match:
            table[name.strip()] = (int(match.group(1)), int(match.group(2)))

    wanted = set(SUBSTRATE_LAYERS)
    for rule in RULES:
        if isinstance(rule, WideSpace):
            wanted.update(name for name in (rule.layer, rule.exclude) if name)
    missing = sorted(wanted - table.keys())
    if missing:
        raise KitError(f"{path} has no layer {', '.join(missing)}")
    return {name: table[name] for name in wanted}


class Cell:
    def __init__(self, name, layout, top, layers):
        self.name = name
        self.dbu = layout.dbu
        self._layout = layout
        self._top = top
        self._layers = layers
        self._regions = {}

    def region(self, name):
        if name not in self._regions:
            index = self._layout.find_layer(*self._layers[name])
            shapes = db.Region() if index is None else db.Region(self._top.shapes(index))
            self._regions[name] = shapes
        return self._regions[name].dup()

    def extent(self):
        return db.Region(self._top.bbox())

    def to_dbu(self, microns):
        return round(microns / self.dbu)

    def point(self, point):
        return (point.x * self.dbu, point.y * self.dbu)


def load(path, layers):
    if not os.path.isfile(path):
        raise LayoutError("no such file")
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError("not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"unreadable GDS: {error}") from error

    tops = layout.top_cells()
    if not tops:
        raise LayoutError("no top cell")
    if len(tops) > 1:
        raise LayoutError(f"{len(tops)} top cells ({', '.join(cell.name for cell in tops)}), expected one")
    top = tops[0]
    top.flatten(True)
    if top.bbox().empty():
        raise LayoutError(f"top cell {top.name} is empty")
    return Cell(top.name, layout, top, layers)


def substrate(cell):
    """N+ FET active and substrate ties outside NWell, derived as the kit's DRC deck does."""
    digisub = cell.region("DigiSub.drawing")
    pwell = cell.extent() - cell.region("PWell.block") - cell.region("NWell.drawing")
    pwell -= digisub - digisub.sized(-cell.to_dbu(0.001))

    activ = cell.region("Activ.drawing")
    psd = cell.region("pSD.drawing")
    nactiv = activ - (psd + cell.region("nSD.block"))
    pactiv = activ & psd
    return nactiv & pwell, pactiv & pwell


def reach(ties, radius):
    """Everything within radius (dbu) of a tie.

    This is the Minkowski sum of the ties with a circle, built from a band
    along every edge and a circle on every convex corner. Region.minkowski_sum
    gives the same area but took ten times as long on comb-shaped ties.
    """
    if radius <= 0:
        return ties.dup()
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])
    cover = ties.dup()
    for polygon in ties.each_merged():
        for contour in range(polygon.holes() + 1):
            edges = list(polygon.each_edge(contour))
            for edge, following in zip(edges, edges[1:] + edges[:1]):
                cover.insert(band(edge, radius))
                # Contours run with the inside on their right, so a right turn is a convex corner.
                if edge.dx() * following.dy() - edge.dy() * following.dx() < 0:
                    cover.insert(circle.moved(edge.p2.x, edge.p2.y))
    return cover.merged()


def band(edge, radius):
    length = edge.length()
    if length == 0:
        return db.Polygon()
    nx = round(-edge.dy() * radius / length)
    ny = round(edge.dx() * radius / length)
    return db.Polygon([
        db.Point(edge.p1.x + nx, edge.p1.y + ny),
        db.Point(edge.p2.x + nx, edge.p2.y + ny),
        db.Point(edge.p2.x - nx, edge.p2.y - ny),
        db.Point(edge.p1.x - nx, edge.p1.y - ny),
    ])


def farthest(nplus, ties, low, high):
    """Largest distance (dbu) from any N+ point to the ties, and the N+ left just short of it.

    Expects N+ to stick out of the reach at low and not at high.
    """
    left = nplus - reach(ties, low)
    while high - low > 1:
        middle = (low + high) // 2
        near = ties.interacting(left.sized(2 * high))
        outside = left - reach(near, middle)
        if outside.is_empty():
            high = middle
        else:
            low, left = middle, outside
    return high, left


def latchup_reach(rule, cell):
    nplus, ties = substrate(cell)
    nplus.merge()
    if nplus.is_empty():
        return Finding(0, note="no N+ area outside NWell")
    if ties.is_empty():
        return Finding(nplus.count(), note="no substrate tie in the cell")

    bound = cell.to_dbu(rule.bound)
    beyond = nplus - reach(ties, bound)
    count = nplus.interacting(beyond).count()

    box = nplus.bbox() + ties.bbox()
    span = math.ceil(math.hypot(box.width(), box.height())) + 1
    low, high = (bound, span) if count else (0, bound)
    distance, left = farthest(nplus, ties, low, high)
    center = next(iter(left.each())).bbox().center()
    return Finding(count, distance * cell.dbu, cell.point(center))


def wide_space(rule, cell):
    metal = cell.region(rule.layer)
    body = metal - cell.region(rule.exclude) if rule.exclude else metal
    half = cell.to_dbu(rule.width / 2)
    wide = body.sized(-half).sized(half)

    # Shielding is off because the wide part shares its edges with the metal
    # it came from, and a shielded check then misses two wide lines facing
    # each other. Each such pair comes back twice, once from either side.
    pairs = metal.separation_check(
        wide, cell.to_dbu(rule.space), False, db.Metrics.Euclidian, None,
        cell.to_dbu(rule.run) + 1, None, False,
    )
    unique = {}
    for pair in pairs.each():
        unique.setdefault(frozenset((pair.first, pair.second)), pair)
    if not unique:
        return Finding(0)

    worst = min(unique.values(), key=lambda pair: (pair.distance(), pair.bbox().center().x, pair.bbox().center().y))
    return Finding(len(unique), worst.distance() * cell.dbu, cell.point(worst.bbox().center()))


FAMILIES = {Reach: latchup_reach, WideSpace: wide_space}


def measure(rule, cell):
    return FAMILIES[type(rule)](rule, cell)


def report(cell, rule, finding):
    bound = rule.bound if isinstance(rule, Reach) else rule.space
    quantity = "distance" if isinstance(rule, Reach) else "gap"
    if finding.where is not None:
        x, y = finding.where
        worst = f"{quantity} {finding.value:.3f} um at ({x:.3f}, {y:.3f}) um"
    else:
        worst = finding.note or "none"
    return f"{cell.name} {rule.name} bound {bound:g} um violations {finding.count} worst {worst}"


def main(argv=None):
    paths = sys.argv[1:] if argv is None else list(argv)
    if not paths:
        print("usage: python3 -m layout.rules GDS [GDS ...]", file=sys.stderr)
        return 2
    try:
        layers = kit_layers()
    except KitError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    status = 0
    for path in paths:
        try:
            cell = load(path, layers)
        except LayoutError as error:
            print(f"{path}: {error}", file=sys.stderr)
            status = 2
            continue
        for rule in RULES:
            finding = measure(rule, cell)
            print(report(cell, rule, finding))
            if finding.count:
                status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
