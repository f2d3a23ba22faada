"""Layout of the satref core: the 3 x 3 pair array, the head row, the resistor array and the bias leg."""

from layout import kit

# device sizes, as in circuits/core.sp
PAIR_W = 20.0        # one level of a pair unit
PAIR_L = 0.3
PAIR_NG = 5
LEVELS = 5

HEAD_W = 1.5         # MP1, MPt and the array end dummies
HEAD_L = 6.0
MP4_W = 0.75
BIAS_W = 1.0         # xmnb, xmnb2 and xmpb
BIAS_L = 4.0
RS_L = 780.0         # RS1 and RS2 each
RB_L = 157.0
RES_W = 1.0
GATE_CAP_W = 24.0    # xcg, g to VDD
NODE_CAP_W = 20.0    # xcx and xcz, X and Z to VSS

# geometry of the kit's nmos at these sizes
FINGER = PAIR_W / PAIR_NG
PITCH = PAIR_L + 0.38            # strip 0.16 plus 0.11 to the gate on each side
STRIP = 0.16
EDGE = 0.07                      # active edge to the first strip
GAP = 0.6                        # between levels: one strap and one gate bar
ROW = FINGER + GAP
COLUMN = (PAIR_NG + 2) * PITCH   # leaves one empty finger site between units
UNIT_GAP = 1.3                   # source strap below one unit, drain strap above the next
UNIT = LEVELS * ROW - GAP + UNIT_GAP
DUMMY_GAP = 1.0                  # top dummy row above the drain straps
RING = 1.0
RING_GAP = 0.6

# head row, drain of each slot: MP1, MPt and MP4 about the centre
HEADS = ["vdd", "a", "q", "a", "nb", "a", "q", "a", "vdd"]
SLOT = HEAD_W + 0.8
TRACKS = {"nb": 7.5, "q": 8.2, "a": 8.9}   # Metal2 below the head row's active top

# resistor array: RS1 (A) and RS2 (B) interleaved, RB beside them, a dummy at each end
SEGMENT = 70.0
RES_PITCH = 1.9
RES_PATTERN = "BAAB"

# drain of each unit, top row first: M1 in the centre
PAIR_NETS = [["y", "y", "y"], ["y", "x", "y"], ["y", "y", "y"]]


def um(value):
    return f"{round(value, 3):g}u"


def strip_x(x, j):
    return x + EDGE + j * PITCH


def gate_x(x, i):
    return x + EDGE + STRIP + 0.11 + i * PITCH


def active(fingers):
    return fingers * PITCH + 2 * EDGE + STRIP


def nmos_level(cell, x, y):
    kit.device(cell, "nmos", x, y, w=um(PAIR_W), l=um(PAIR_L), ng=PAIR_NG)


def gate_bar(cell, x, y1, y2, first=0, last=PAIR_NG - 1):
    kit.box(cell, "GatPoly", gate_x(x, first), y1, gate_x(x, last) + PAIR_L, y2)


def gate_contacts(cell, x, y, skip=()):
    """One contact a finger on a gate bar, from y + 0.27 to y + 0.43."""
    for i in range(PAIR_NG):
        if i not in skip:
            left = gate_x(x, i) + (PAIR_L - STRIP) / 2
            kit.box(cell, "Cont", left, y + 0.27, left + STRIP, y + 0.43)


def strip(cell, x, j, y1, y2):
    kit.box(cell, "Metal1", strip_x(x, j), y1, strip_x(x, j) + STRIP, y2)


def unit(cell, x, y):
    """Composite unit of LEVELS levels stacked upwards from y, the drain level on top.

    The levels alternate which strips carry the node they share, so every node
    crosses one gap in Metal1 and is strapped there over the gate bar that ties
    the levels' gates together. Returns the drain strap; the source strips end
    at y - 0.2.
    """
    top = y + LEVELS * ROW - GAP
    bottoms = [top - FINGER - level * ROW for level in range(LEVELS)]
    for bottom in bottoms:
        nmos_level(cell, x, bottom)

    # gates: contacts to the drain strap on top, bars in the gaps
    gate_bar(cell, x, top + 0.15, top + 0.55)
    gate_contacts(cell, x, top, skip=(PAIR_NG // 2,))
    for bottom in bottoms[:-1]:
        gate_bar(cell, x, bottom - 0.45, bottom - 0.15)

    # shared nodes
    for level, bottom in enumerate(bottoms[:-1]):
        crossing = range(1 - level % 2, PAIR_NG + 1, 2)
        for j in crossing:
            strip(cell, x, j, bottom - GAP, bottom)
        kit.box(cell, "Metal1", strip_x(x, crossing[0]), bottom - 0.4,
                strip_x(x, crossing[-1]) + STRIP, bottom - 0.2)

    # source strips down, drain strips up to their strap
    for j in range(LEVELS % 2, PAIR_NG + 1, 2):
        strip(cell, x, j, y - 0.2, y)
    for j in range(0, PAIR_NG + 1, 2):
        strip(cell, x, j, top, top + 0.2)
    return kit.box(cell, "Metal1", strip_x(x, 0), top + 0.2, strip_x(x, PAIR_NG) + STRIP, top + 0.5)


def dummy_row(cell, y, up, join=0.0):
    """Dummy fingers over the unit columns at active bottom y, all tied to the strap outside.

    join also runs the strips that far inwards, to a source strap. Returns the strap's edges.
    """
    edge = y + FINGER if up else y
    sign = 1 if up else -1
    for column in range(len(PAIR_NETS[0])):
        x = column * COLUMN
        nmos_level(cell, x, y)
        gate_contacts(cell, x, edge if up else edge - 0.7)
        for j in range(PAIR_NG + 1):
            strip(cell, x, j, edge, edge + sign * 0.2)
            if join:
                strip(cell, x, j, edge - sign * FINGER, edge - sign * (FINGER + join))
    kit.box(cell, "GatPoly", gate_x(0, -2), edge + sign * 0.15,
            gate_x((len(PAIR_NETS[0]) - 1) * COLUMN, PAIR_NG + 1) + PAIR_L, edge + sign * 0.55)
    return edge + sign * 0.2, edge + sign * 0.5


def pair(cell):
    """The pair with its dummies and tie ring, origin at the first unit's lower left active corner.

    Returns the ring's outline and the Metal2 lines of x and y, each as a box.
    """
    rows, columns = len(PAIR_NETS), len(PAIR_NETS[0])
    edges = [-2 * PITCH, (columns - 1) * COLUMN + (PAIR_NG + 1) * PITCH]
    left = edges[0] - RING_GAP - RING
    right = edges[1] + active(1) + RING_GAP + RING
    top = (rows - 1) * UNIT + LEVELS * ROW - GAP

    # units, bottom row first, each row's source strap running out to the ring
    straps = {}
    for row in range(rows):
        y = row * UNIT
        for column in range(columns):
            net = PAIR_NETS[rows - 1 - row][column]
            straps.setdefault((row, net), []).append(unit(cell, column * COLUMN, y))
        kit.box(cell, "Metal1", left + 0.1, y - 0.5, right - 0.1, y - 0.2)
    for (row, net), boxes in straps.items():
        if len(boxes) == columns:
            kit.box(cell, "Metal1", boxes[0].left, boxes[0].bottom, boxes[-1].right, boxes[0].top)

    # dummy rows
    low = -GAP - FINGER
    high = top + DUMMY_GAP
    inner, outer = dummy_row(cell, low, False, join=GAP - 0.2)
    kit.box(cell, "Metal1", left + 0.1, inner, right - 0.1, outer)
    bottom = outer - 0.05 - RING_GAP - RING
    inner, outer = dummy_row(cell, high, True)
    kit.box(cell, "Metal1", left + 0.1, inner, right - 0.1, outer)
    ceiling = outer + 0.05 + RING_GAP + RING

    # edge fingers: one island at every row end, on a gate and strips that run to the dummy rows
    levels = [low, high] + [row * UNIT + level * ROW for row in range(rows) for level in range(LEVELS)]
    for x in edges:
        for y in levels:
            kit.device(cell, "nmos", x, y, w=um(FINGER), l=um(PAIR_L), ng=1)
        kit.box(cell, "GatPoly", gate_x(x, 0), low - 0.55, gate_x(x, 0) + PAIR_L, high + FINGER + 0.55)
        for j in (0, 1):
            strip(cell, x, j, low - 0.5, high + FINGER + 0.5)

    # tie ring
    height = ceiling - bottom
    for x in (left, right - RING):
        kit.device(cell, "ptap1", x, bottom, w=um(RING), l=um(height))
    for y in (bottom, ceiling - RING):
        kit.device(cell, "ptap1", left + RING + 0.4, y, w=um(right - left - 2 * RING - 0.8), l=um(RING))
        kit.box(cell, "Metal1", left + 0.1, y + 0.15, right - 0.1, y + RING - 0.15)

    # Metal2 over the columns: y over the outer ones, x over the centre
    centre = gate_x(0, PAIR_NG // 2) + PAIR_L / 2
    lines = {}
    for column in range(columns):
        net = "x" if column == columns // 2 else "y"
        x = column * COLUMN + centre
        taps = [row * UNIT + top - (rows - 1) * UNIT + 0.35 for row in range(rows)
                if PAIR_NETS[rows - 1 - row][column] == net]
        for y in taps:
            kit.via(cell, x, y, "Metal1", "Metal2")
        lines.setdefault(net, []).append(kit.box(cell, "Metal2", x - 0.19, min(taps) - 0.19, x + 0.19, ceiling))
    return (left, bottom, right, ceiling), lines


def segments(length):
    """An even number of segments near SEGMENT long, so both ends of a resistor are on top."""
    count = max(2, 2 * round(length / (2 * SEGMENT)))
    return [round(length / count, 3)] * (count - 1) + [round(length - (count - 1) * round(length / count, 3), 3)]


def resistors(cell, right, bottom):
    """RS1 and RS2 interleaved, then RB, each a chain of rppd segments from its top left end.

    right is the right edge of the last dummy's SalBlock and bottom the segments'
    lower end. Returns the top head centre of every chain end by net, and the dummies' x.
    """
    rs = segments(RS_L)
    rb = segments(RB_L)
    count = 2 * len(rs)
    owners = [RES_PATTERN[p % len(RES_PATTERN)] for p in range(count)] + ["R"] * len(rb)
    lengths = {"A": rs, "B": rs, "R": rb}
    x0 = right - 1.2 - len(owners) * RES_PITCH

    def x(position):
        return x0 + position * RES_PITCH

    # segments, with a dummy at each end
    tops = {}
    used = {name: 0 for name in lengths}
    for position, owner in enumerate(owners):
        length = lengths[owner][used[owner]]
        used[owner] += 1
        kit.device(cell, "rppd", x(position), bottom, w=um(RES_W), l=um(length))
        tops[position] = bottom + length
    for position, length in ((-1, rs[0]), (len(owners), rb[-1])):
        kit.device(cell, "rppd", x(position), bottom, w=um(RES_W), l=um(length))
        kit.box(cell, "Metal1", x(position) + 0.35, bottom - 0.43, x(position) + 0.65, bottom + length + 0.43)

    # series links, alternately below and on top: Metal1 between neighbours, Metal2 over two
    ends = {}
    for owner in lengths:
        chain = [p for p, name in enumerate(owners) if name == owner]
        for k, (first, second) in enumerate(zip(chain, chain[1:])):
            y = bottom - 0.28 if k % 2 == 0 else tops[first] + 0.28
            if second == first + 1:
                kit.box(cell, "Metal1", x(first) + 0.02, y - 0.15, x(second) + 0.98, y + 0.15)
            else:
                for p in (first, second):
                    kit.via(cell, x(p) + 0.5, y, "Metal1", "Metal2")
                kit.box(cell, "Metal2", x(first) + 0.31, y - 0.19, x(second) + 0.69, y + 0.19)
        ends[owner] = [(x(p) + 0.5, tops[p] + 0.28) for p in (chain[0], chain[-1])]
    return ends, (x(-1), x(len(owners)))


def rotated(cell, name, x, top, w, l):
    """A one-finger MOS turned upright: active from x to x + w and from top down, source strip on top.

    Returns the source strip, drain strip and gate centre heights.
    """
    length = l + 0.68
    kit.device(cell, name, x, top, rotation=270, w=um(w), l=um(l), ng=1)
    return top - 0.15, top - length + 0.15, top - length / 2


def gate_pad(cell, x, y, side):
    """Poly tab and contact beside an upright gate whose active edge is at x; side is -1 or 1."""
    kit.box(cell, "GatPoly", x, y - 0.15, x + side * 0.38, y + 0.15)
    kit.box(cell, "Cont", x + side * 0.15, y - 0.08, x + side * 0.31, y + 0.08)
    return x + side * 0.23


def head_row(cell, x0, top):
    """The interdigitated PMOS heads and xmpb in one NWell, sources up to the well tie row.

    x0 is the left edge of the first slot and top the active top. Returns the
    Metal2 tracks by net, the gate line, pb's Metal1 line at the drain strips
    and the well's right edge.
    """
    slots = HEADS + ["pb"]
    centre = len(HEADS) // 2
    rail = top + 0.6
    tracks = {}
    gates = []
    line = top - (HEAD_L + 0.68) / 2
    for slot, net in enumerate(slots):
        w = BIAS_W if net == "pb" else MP4_W if net == "nb" else HEAD_W
        l = BIAS_L if net == "pb" else HEAD_L
        x = x0 + slot * SLOT + (HEAD_W - w) / 2
        source, drain, middle = rotated(cell, "pmos", x, top, w, l)
        kit.box(cell, "Metal1", x, source - 0.08, x + w, rail + 0.1)
        sides = [-1] if slot < centre else [1] if slot > centre else [-1, 1]
        pads = [gate_pad(cell, x if side < 0 else x + w, middle, side) for side in sides]
        if net == "vdd":
            # dummy: drain strip and gate up to the rail on the outer side
            pad = pads[0]
            kit.box(cell, "Metal1", pad - 0.15, drain - 0.08, pad + 0.15, rail + 0.1)
            kit.box(cell, "Metal1", min(pad, x), drain - 0.08, max(pad, x + w), drain + 0.08)
            kit.box(cell, "Metal1", min(pad - 0.15, x), source - 0.08, max(pad + 0.15, x + w), rail + 0.1)
        elif net == "pb":
            pad = pads[0]
            kit.box(cell, "Metal1", pad - 0.15, drain - 0.08, pad + 0.15, middle + 0.15)
            pb = kit.box(cell, "Metal1", x, drain - 0.08, pad + 0.15, drain + 0.08)
        else:
            gates += pads
            y = top - TRACKS[net]
            kit.box(cell, "Metal1", x + w / 2 - 0.15, y, x + w / 2 + 0.15, drain)
            kit.via(cell, x + w / 2, y, "Metal1", "Metal2")
            tracks.setdefault(net, []).append(x + w / 2)
    gate = kit.box(cell, "Metal1", min(gates) - 0.2, line - 0.15, max(gates) + 0.2, line + 0.15)

    # well and its ties; one pSD over the row, as the devices' own are too close
    right = x0 + len(slots) * SLOT
    kit.box(cell, "pSD", x0 - 0.3, top - HEAD_L - 0.86, right - SLOT + HEAD_W + 0.3, top + 0.18)
    kit.box(cell, "NWell", x0 - 0.8, top - HEAD_L - 1.0, right, rail + 1.24)
    kit.tap_row(cell, x0 - 0.5, rail, right - x0 - 0.3, well=True)
    return tracks, gate, pb, right


def bias_nmos(cell, x, top, pb):
    """xmnb2 and xmnb upright side by side, sharing a gate contact between them.

    Returns the x of the nb line, which runs down from the shared contact.
    """
    source, drain, middle = rotated(cell, "nmos", x, top, BIAS_W, BIAS_L)
    right = x + BIAS_W + 1.0
    rotated(cell, "nmos", right, top, BIAS_W, BIAS_L)
    for left in (x, right):
        kit.box(cell, "Metal1", left, source - 0.08, left + BIAS_W, top + 0.7)
    kit.box(cell, "GatPoly", x + BIAS_W, middle - 0.15, right, middle + 0.15)
    nb = x + BIAS_W + 0.5
    kit.box(cell, "Cont", nb - 0.08, middle - 0.08, nb + 0.08, middle + 0.08)
    kit.box(cell, "Metal1", nb - 0.15, top - TRACKS["nb"], nb + 0.15, middle + 0.15)
    kit.box(cell, "Metal1", nb - 0.15, drain - 0.08, right + BIAS_W, drain + 0.08)
    kit.box(cell, "Metal1", pb.right, drain - 0.08, x + BIAS_W, drain + 0.08)
    return nb


def draw(layout):
    cell = layout.create_cell("core")
    (left, bottom, right, top), lines = pair(cell)

    # resistors left of the pair, on a tie row that continues the ring's bottom row
    ends, dummies = resistors(cell, left - RING_GAP, bottom + RING + 1.15)
    kit.tap_row(cell, dummies[0] - 0.5, bottom, left - 0.4 - dummies[0] + 0.5)
    kit.box(cell, "Metal1", dummies[0] - 0.4, bottom + 0.15, left + 0.5, bottom + RING - 0.15)
    for x in dummies:
        kit.box(cell, "Metal1", x + 0.35, bottom + 0.5, x + 0.65, bottom + RING + 1.15 - 0.3)

    # head row over the resistors, its well ties in line with the ring's top row
    head_top = top - RING - RING_GAP
    x0 = ends["B"][0][0] - 0.5
    tracks, gate, pb, well = head_row(cell, x0, head_top)

    # bias NMOS past the well, with a tie row out to the ring
    nb = bias_nmos(cell, well + 1.5, head_top, pb)
    tracks["nb"].append(nb)
    kit.via(cell, nb, head_top - TRACKS["nb"], "Metal1", "Metal2")
    kit.tap_row(cell, well + 1.0, top - RING, left - 1.4 - well)
    kit.box(cell, "Metal1", well + 1.1, top - RING + 0.15, left + 0.5, top - 0.15)

    # g to VDD capacitor above the head row: VDD on the bottom plate from the
    # well tie row, g on the top plate down to the heads' gate line
    cap_x, cap_y = x0, top + 2.0
    kit.device(cell, "cmim", cap_x, cap_y, w=um(GATE_CAP_W), l=um(GATE_CAP_W))
    tie_x, tie_y = cap_x + 6.0, head_top + 1.1
    kit.via(cell, tie_x, tie_y, "Metal1", "Metal5")
    kit.wire(cell, "Metal5", [(tie_x, tie_y), (tie_x, cap_y + 2.0)], 1.0)
    g_x, g_y = gate.left + 0.5, gate.center().y
    kit.via(cell, g_x, g_y, "Metal1", "TopMetal1")
    kit.wire(cell, "TopMetal1", [(g_x, g_y), (g_x, cap_y + GATE_CAP_W / 2)], 1.64)

    # X and Z to VSS capacitors beside it, X and Z on the bottom plates, the
    # top plates joined and down to the ring's top row
    z_end = ends["B"][1]
    x_line = lines["x"][0].center().x
    x_cap, z_cap = x_line - 10.6, x_line - 33.6
    for left_x in (x_cap, z_cap):
        kit.device(cell, "cmim", left_x, cap_y, w=um(NODE_CAP_W), l=um(NODE_CAP_W))
    kit.via(cell, x_line, top - 0.35, "Metal2", "Metal5")
    kit.wire(cell, "Metal5", [(x_line, top - 0.35), (x_line, cap_y + 2.0)], 0.6)
    kit.via(cell, z_end[0], z_end[1] + 9.3, "Metal1", "Metal5")
    kit.wire(cell, "Metal5", [(z_end[0], z_end[1] + 9.3), (z_end[0], cap_y + 2.0)], 0.6)
    plate_y = cap_y + NODE_CAP_W / 2
    kit.wire(cell, "TopMetal1", [(z_cap + 10.0, plate_y), (x_cap + 10.0, plate_y)], 1.64)
    vss_x = right - 2.2
    kit.via(cell, vss_x, top - RING / 2, "Metal1", "TopMetal1")
    kit.wire(cell, "TopMetal1", [(vss_x, top - RING / 2), (vss_x, plate_y)], 1.64)

    # a: the track drops onto the link of both RS tops
    a = (ends["A"][0][0] + ends["B"][0][0]) / 2
    tracks["a"].append(a)
    kit.wire(cell, "Metal2", [(a, ends["A"][0][1]), (a, head_top - TRACKS["a"])], 0.38)
    kit.via(cell, a, ends["A"][0][1], "Metal1", "Metal2")
    kit.box(cell, "Metal1", ends["B"][0][0] - 0.48, ends["B"][0][1] - 0.15, ends["A"][0][0] + 0.48, ends["B"][0][1] + 0.15)
    for net, xs in tracks.items():
        y = head_top - TRACKS[net]
        kit.box(cell, "Metal2", min(xs) - 0.19, y - 0.19, max(xs) + 0.19, y + 0.19)

    # z: RS2's end up to RB's first top
    (zx, zy), (rx, ry) = ends["B"][1], ends["R"][0]
    kit.box(cell, "Metal1", zx - 0.15, zy, zx + 0.15, ry + 0.15)
    kit.box(cell, "Metal1", zx - 0.15, ry - 0.15, rx, ry + 0.15)

    # x on Metal3 across to the pair's centre column, y on Metal2 to its first column
    (xx, xy), (yx, yy) = ends["A"][1], ends["R"][1]
    kit.via(cell, xx, xy, "Metal1", "Metal3")
    centre = lines["x"][0].center().x
    kit.box(cell, "Metal3", xx - 0.19, xy - 0.19, centre + 0.19, xy + 0.19)
    kit.via(cell, centre, xy, "Metal2", "Metal3")
    kit.via(cell, yx, yy, "Metal1", "Metal2")
    kit.box(cell, "Metal2", yx - 0.19, yy - 0.19, lines["y"][0].center().x + 0.19, yy + 0.19)

    # ports
    kit.label(cell, "Metal1", "vdd", x0, head_top + 1.1)
    kit.label(cell, "Metal1", "vss", left + 0.5, bottom + 0.5)
    kit.label(cell, "Metal1", "g", gate.center().x, gate.center().y)
    for net in ("a", "q", "nb"):
        kit.label(cell, "Metal2", net, min(tracks[net]), head_top - TRACKS[net])
    kit.label(cell, "Metal2", "x", centre, xy - 2.0)
    kit.label(cell, "Metal2", "y", yx + 1.0, yy)
    kit.label(cell, "Metal1", "z", zx, (zy + ry) / 2)
    kit.label(cell, "Metal1", "pb", pb.center().x, pb.center().y)
    return cell
