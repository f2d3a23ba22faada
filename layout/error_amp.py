"""error_amp: PMOS pair as a common-centroid quad, interdigitated NMOS mirror, second stage and Miller RC."""

from layout.kit import Tracks, box, boxes, device, gate_contact, label, strap, tap_row, tie_gate, via, wire

# device sizes, each pair and mirror device drawn as two halves in parallel
PAIR = {"w": "8u", "l": "5u"}
TAIL = {"w": "0.6u", "l": "4u"}
LOAD = {"w": "2u", "l": "4u"}
MIRROR = {"w": "0.5u", "l": "32u"}
STAGE = {"w": "4u", "l": "32u"}
RESISTOR = {"w": "0.5u", "l": "20u", "NumberOfSegments": 24, "SegmentSpacing": "0.8u"}
CAPACITOR = {"w": "11.5u", "l": "11.5u"}

# placement
NMOS_X = 5.0
PMOS_X = 5.0
PITCH = 7.0
PAIR_ROW1_Y = 16.4
PAIR_ROW2_Y = 29.0
NTAP_Y = 37.8
SIDE_TIES = (3.2, 38.7)  # under the risers and under the Metal2 columns
RESISTOR_X = 41.5
RESISTOR_Y = 4.03  # lower heads level with the low ml1 drain
CAPACITOR_X = 42.1
CAPACITOR_Y = 26.1

# NMOS stack from the bottom: dummy, ml1, ml2, ml2, ml1, dummy, then m2 (bottom edges)
MIRROR_Y = {"dummy_low": 2.2, "ml1_low": 3.5, "ml2_low": 4.6, "ml2_high": 6.1, "ml1_high": 7.2, "dummy_high": 8.5}
STAGE_Y = 10.5
MIRROR_GATE = 5.6

# Metal2 columns right of the NMOS stack, rising to the pair
COLUMN = {"o1": 38.5, "d2": 39.3, "out": 40.1}

# Metal2 tracks: across pair row 1, between the rows, across row 2 (out only over the load)
# The source and drain tracks run over the pair rather than beside it, which keeps
# the cell within its area. They cross all four quad columns, so every half sees
# the same metal above its gate. The row 1 d2 track passes over the o1 column's x,
# so it must lie above the row 1 o1 track, where that column ends.
ROW1 = {"vdd": 17.2, "s": 18.0, "o1": 18.8, "d2": 19.6}
MIDDLE = {"pb": 25.9, "inp": 26.7, "inn": 27.5}
ROW2 = {"d2": 34.6, "o1": 35.4, "s": 36.2, "out": 30.0}

# Metal3 risers at the left edge join the tracks of one net
RISER = {"vdd": 1.0, "s": 2.0, "o1": 3.0, "d2": 4.0}

RAIL = 0.5
VDD_RAIL = NTAP_Y + 0.5


def stub(cell, strip, x):
    """Metal1 from a drain strip across to the Metal2 column at x."""
    y = strip.center().y
    wire(cell, "Metal1", [(strip.center().x, y), (x, y)], 0.2)
    via(cell, x, y, "Metal1", "Metal2")
    return y


def pin(cell, tracks, net, strip, y):
    """Join a contact strip to its net's Metal2 track at y, through Metal1 only where the strip stops short."""
    x = strip.center().x
    end = min(max(y, strip.bottom), strip.top)
    if end != y:
        wire(cell, "Metal1", [(x, end), (x, y)], 0.2)
    via(cell, x, y, "Metal1", "Metal2")
    tracks.add(net, y, x)


def draw(layout):
    cell = layout.create_cell("error_amp")
    tracks = Tracks(RISER)
    reach = {net: [] for net in COLUMN}

    # substrate ties along the bottom
    tap_row(cell, 0.0, 0.0, RESISTOR_X + 19.2)

    # NMOS mirror halves stacked, ml1 and ml2 on one gate
    halves = {}
    for name, y in MIRROR_Y.items():
        nmos = device(cell, "nmos", NMOS_X, y, **MIRROR)
        halves[name] = nmos, boxes(nmos, "Metal1")
    low = boxes(halves["ml1_low"][0], "GatPoly")[0]
    high = boxes(halves["ml1_high"][0], "GatPoly")[0]
    box(cell, "GatPoly", low.left, low.bottom, low.right, high.top)
    via(cell, low.right - 0.5, MIRROR_GATE, "GatPoly", "Metal1")
    wire(cell, "Metal1", [(low.right - 0.5, MIRROR_GATE), (COLUMN["d2"], MIRROR_GATE)], 0.3)
    via(cell, COLUMN["d2"], MIRROR_GATE, "Metal1", "Metal2")
    reach["d2"].append(MIRROR_GATE)
    for name in ("ml1_low", "ml2_low", "ml2_high", "ml1_high"):
        net = "o1" if name.startswith("ml1") else "d2"
        reach[net].append(stub(cell, halves[name][1][1], COLUMN[net]))

    # dummies: gate and drain to the source bar, the low one's drain to the rail
    nmos, (source, drain) = halves["dummy_low"]
    (contact,) = gate_contact(cell, nmos, "bottom", 0.0)
    tie_gate(cell, source, contact)
    strap(cell, drain, RAIL)
    nmos, (source, drain) = halves["dummy_high"]
    (contact,) = gate_contact(cell, nmos, "top", 0.0)
    tie_gate(cell, source, contact)
    wire(cell, "Metal1", [contact, (drain.center().x, contact[1])], 0.3)
    strap(cell, drain, contact[1])

    # second stage above the mirror, its source strip the top of the source bar
    stage = device(cell, "nmos", NMOS_X, STAGE_Y, **STAGE)
    source, drain = boxes(stage, "Metal1")
    (contact,) = gate_contact(cell, stage, "top", 1.0)
    wire(cell, "Metal1", [contact, (COLUMN["o1"], contact[1])], 0.3)
    via(cell, COLUMN["o1"], contact[1], "Metal1", "Metal2")
    reach["o1"].append(contact[1])
    reach["out"].append(stub(cell, drain, COLUMN["out"]))
    strap(cell, source, RAIL)

    # pair row 1: dummy, inp, inn, dummy, tail
    row1 = [("dummy", None), ("inp", "o1"), ("inn", "d2"), ("dummy", None), ("pb", "s")]
    for column, (gate, drain) in enumerate(row1):
        pmos = device(cell, "pmos", PMOS_X + column * PITCH, PAIR_ROW1_Y, **(TAIL if gate == "pb" else PAIR))
        source, drain_strip = boxes(pmos, "Metal1")
        if gate == "dummy":
            (contact,) = gate_contact(cell, pmos, "top", 0.0)
            tie_gate(cell, source, contact)
            pin(cell, tracks, "vdd", source, ROW1["vdd"])
            pin(cell, tracks, "vdd", drain_strip, ROW1["vdd"])
            continue
        (contact,) = gate_contact(cell, pmos, "top", 0.5 if gate == "pb" else 0.25)
        source_net = "vdd" if gate == "pb" else "s"
        tracks.land(cell, gate, *contact, MIDDLE[gate])
        pin(cell, tracks, drain, drain_strip, ROW1[drain])
        pin(cell, tracks, source_net, source, ROW1[source_net])

    # pair row 2: dummy, inn, inp, dummy, second-stage load, gates facing row 1
    row2 = [("dummy", None), ("inn", "d2"), ("inp", "o1"), ("dummy", None), ("pb", "out")]
    for column, (gate, drain) in enumerate(row2):
        pmos = device(cell, "pmos", PMOS_X + column * PITCH, PAIR_ROW2_Y, **(LOAD if gate == "pb" else PAIR))
        source, drain_strip = boxes(pmos, "Metal1")
        if gate == "dummy":
            (contact,) = gate_contact(cell, pmos, "bottom", 0.0)
            tie_gate(cell, source, contact)
            strap(cell, source, VDD_RAIL)
            strap(cell, drain_strip, VDD_RAIL)
            continue
        (contact,) = gate_contact(cell, pmos, "bottom", 0.5 if gate == "pb" else 0.75)
        tracks.land(cell, gate, *contact, MIDDLE[gate])
        pin(cell, tracks, drain, drain_strip, ROW2[drain])
        if gate == "pb":
            strap(cell, source, VDD_RAIL)
        else:
            pin(cell, tracks, "s", source, ROW2["s"])

    # row 2 tracks out to the right dummy's drain strip
    quad_right = PMOS_X + 3 * PITCH + 5.53
    for net in ("s", "o1", "d2"):
        tracks.add(net, ROW2[net], quad_right)

    # well ties along the top and down both sides, and the well
    # Row 1 lies more than 20 um below the top ties (LU.a), so ties also run down
    # both sides of the well. They stop short of the top row, whose contacts would
    # crowd theirs (Cnt.b), and join it on Metal1.
    left, right = SIDE_TIES
    tap_row(cell, left, NTAP_Y, right + 1.0 - left, well=True)
    for x in SIDE_TIES:
        tap_row(cell, x, PAIR_ROW1_Y, 1.0, well=True, height=NTAP_Y - 0.4 - PAIR_ROW1_Y)
        wire(cell, "Metal1", [(x + 0.5, NTAP_Y - 0.5), (x + 0.5, NTAP_Y + 0.5)], 0.84)
    box(cell, "NWell", left - 0.3, PAIR_ROW1_Y - 0.6, right + 1.3, NTAP_Y + 1.3)

    # Miller resistor segments in series from o1 to cz
    resistor = device(cell, "rppd", RESISTOR_X, RESISTOR_Y, **RESISTOR)
    o1_end, cz_end = [head.center() for head in boxes(resistor, "Metal1") if head.width() < 0.6]
    o1_y = halves["ml1_low"][1][1].center().y
    wire(cell, "Metal1", [(COLUMN["o1"], o1_y), (o1_end.x, o1_y), (o1_end.x, o1_end.y)], 0.2)

    # Miller capacitor above it, out on the bottom plate, cz on the top plate
    device(cell, "cmim", CAPACITOR_X, CAPACITOR_Y, **CAPACITOR)
    plate_y = CAPACITOR_Y + 5.75
    via(cell, COLUMN["out"], plate_y, "Metal2", "Metal5")
    wire(cell, "Metal5", [(COLUMN["out"], plate_y), (CAPACITOR_X, plate_y)], 1.0)
    top_x = CAPACITOR_X + 15.0
    via(cell, cz_end.x, cz_end.y, "Metal1", "Metal2")
    wire(cell, "Metal2", [(cz_end.x, cz_end.y), (cz_end.x, plate_y), (top_x, plate_y)], 0.3)
    via(cell, top_x, plate_y, "Metal2", "TopMetal1")
    wire(cell, "TopMetal1", [(top_x, plate_y), (CAPACITOR_X + 9.0, plate_y)], 1.64)
    reach["out"].append(plate_y)

    # Metal2 columns from the NMOS stack up to the pair's tracks
    for net, y in (("o1", ROW1["o1"]), ("d2", ROW1["d2"]), ("out", ROW2["out"])):
        reach[net].append(y)
        tracks.add(net, y, COLUMN[net])
    for net, x in COLUMN.items():
        wire(cell, "Metal2", [(x, min(reach[net])), (x, max(reach[net]))], 0.3)

    # tracks and risers, vdd up to the well ties
    via(cell, RISER["vdd"], VDD_RAIL, "Metal1", "Metal2")
    wire(cell, "Metal1", [(RISER["vdd"], VDD_RAIL), (PMOS_X + 0.5, VDD_RAIL)], 0.5)
    tracks.add("vdd", VDD_RAIL, RISER["vdd"])
    tracks.draw(cell)

    # ports
    label(cell, "Metal1", "vdd", PMOS_X + 15.0, VDD_RAIL)
    label(cell, "Metal1", "vss", RESISTOR_X, RAIL)
    for net in ("inp", "inn"):
        label(cell, "Metal2", net, tracks.span(net, MIDDLE[net])[1], MIDDLE[net])
    label(cell, "Metal2", "out", COLUMN["out"], ROW2["out"])
    label(cell, "Metal2", "pb", tracks.span("pb", MIDDLE["pb"])[1], MIDDLE["pb"])
    return cell
