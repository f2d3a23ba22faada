"""bias_ota: NMOS pair as a common-centroid quad, interdigitated PMOS mirror, rppd and MIM for the output zero."""

from layout.kit import Tracks, box, boxes, device, gate_contact, label, strap, tap_row, tie_gate, via, wire

# device sizes, each pair and mirror device drawn as two halves in parallel
PAIR = {"w": "0.5u", "l": "4u"}
TAIL = {"w": "0.5u", "l": "4u"}
LOAD = {"w": "2u", "l": "4u"}
RESISTOR = {"w": "0.5u", "l": "20u", "NumberOfSegments": 10, "SegmentSpacing": "0.8u"}
CAPACITOR = {"w": "20u", "l": "20u"}

# placement
PITCH = 6.0
NMOS_X = 9.0
PMOS_X = 6.0  # half a pitch off the NMOS, so row 2 and mirror drains never share an x
ROW1_Y = 4.6
ROW2_Y = 9.7
PMOS_Y = 14.8
NTAP_Y = 18.0
RESISTOR_X = 43.0
RESISTOR_Y = 2.28  # lower heads on the low out track
CAPACITOR_X = 54.5
CAPACITOR_Y = 2.6

# Metal2 tracks: below row 1, between the rows, above row 2, above the PMOS
LOW = {"out": 2.0, "d1": 2.8, "s": 3.6}
MIDDLE = {"nb": 6.6, "inp": 7.4, "inn": 8.2}
HIGH = {"vss": 11.2, "s": 12.0, "d1": 12.8, "out": 13.6}
PMOS_GATE = 17.3  # level with the PMOS gate contacts

# Metal3 risers at the left edge
RISER = {"vss": 1.5, "s": 2.5, "d1": 3.5, "out": 4.5}

RAIL = 0.5
VDD_RAIL = NTAP_Y + 0.5


def draw(layout):
    cell = layout.create_cell("bias_ota")
    tracks = Tracks(RISER)

    # substrate ties along the bottom
    tap_row(cell, 0.0, 0.0, CAPACITOR_X + 20.6)

    # row 1: dummy, inp, inn, dummy, tail
    row1 = [("dummy", None), ("inp", "d1"), ("inn", "out"), ("dummy", None), ("nb", "s")]
    for column, (gate, drain) in enumerate(row1):
        nmos = device(cell, "nmos", NMOS_X + column * PITCH, ROW1_Y, **(TAIL if gate == "nb" else PAIR))
        source, drain_strip = boxes(nmos, "Metal1")
        (contact,) = gate_contact(cell, nmos, "top", 0.5 if gate == "nb" else 0.25)
        if gate == "dummy":
            tie_gate(cell, source, contact)
            strap(cell, source, RAIL)
            strap(cell, drain_strip, RAIL)
            continue
        tracks.land(cell, gate, *contact, MIDDLE[gate])
        tracks.land(cell, drain, drain_strip.center().x, drain_strip.top, LOW[drain])
        if gate == "nb":
            strap(cell, source, RAIL)
        else:
            tracks.land(cell, "s", source.center().x, source.top, LOW["s"])

    # row 2: dummy, inn, inp, dummy, gates facing row 1
    row2 = [("dummy", None), ("inn", "out"), ("inp", "d1"), ("dummy", None)]
    for column, (gate, drain) in enumerate(row2):
        nmos = device(cell, "nmos", NMOS_X + column * PITCH, ROW2_Y, **PAIR)
        source, drain_strip = boxes(nmos, "Metal1")
        (contact,) = gate_contact(cell, nmos, "bottom", 0.75)
        if gate == "dummy":
            tie_gate(cell, source, contact)
            tracks.land(cell, "vss", source.center().x, source.bottom, HIGH["vss"])
            tracks.land(cell, "vss", drain_strip.center().x, drain_strip.bottom, HIGH["vss"])
            continue
        tracks.land(cell, gate, *contact, MIDDLE[gate])
        tracks.land(cell, "s", source.center().x, source.bottom, HIGH["s"])
        tracks.land(cell, drain, drain_strip.center().x, drain_strip.bottom, HIGH[drain])

    # PMOS mirror: dummy, ml1, ml2, ml2, ml1, dummy
    pmos_drains = [None, "d1", "out", "out", "d1", None]
    for column, drain in enumerate(pmos_drains):
        pmos = device(cell, "pmos", PMOS_X + column * PITCH, PMOS_Y, **LOAD)
        source, drain_strip = boxes(pmos, "Metal1")
        strap(cell, source, VDD_RAIL)
        if drain is None:
            (contact,) = gate_contact(cell, pmos, "top", 0.0)
            tie_gate(cell, source, contact)
            strap(cell, drain_strip, VDD_RAIL)
            continue
        (contact,) = gate_contact(cell, pmos, "top", 0.5)
        via(cell, *contact, "Metal1", "Metal2")
        tracks.add("d1", PMOS_GATE, contact[0])
        tracks.land(cell, drain, drain_strip.center().x, drain_strip.bottom, HIGH[drain])

    # well ties and the well
    pmos_right = PMOS_X + PITCH * (len(pmos_drains) - 1) + 4.68
    tap_row(cell, PMOS_X, NTAP_Y, pmos_right - PMOS_X, well=True)
    box(cell, "NWell", PMOS_X - 0.6, PMOS_Y - 0.6, pmos_right + 0.6, NTAP_Y + 1.3)

    # resistor segments in series from out to c, capacitor from c to vss
    resistor = device(cell, "rppd", RESISTOR_X, RESISTOR_Y, **RESISTOR)
    out_end, c_end = [head.center() for head in boxes(resistor, "Metal1") if head.width() < 0.6]
    device(cell, "cmim", CAPACITOR_X, CAPACITOR_Y, **CAPACITOR)

    # out along its low track to the resistor
    via(cell, out_end.x, out_end.y, "Metal1", "Metal2")
    tracks.add("out", LOW["out"], out_end.x)

    # c up beside the capacitor, then on TopMetal1 into its top plate
    riser_x = CAPACITOR_X - 2.2
    plate_y = CAPACITOR_Y + 10.0
    via(cell, c_end.x, c_end.y, "Metal1", "Metal2")
    wire(cell, "Metal2", [(c_end.x, c_end.y), (riser_x, c_end.y), (riser_x, plate_y)], 0.3)
    via(cell, riser_x, plate_y, "Metal2", "TopMetal1")
    wire(cell, "TopMetal1", [(riser_x, plate_y), (CAPACITOR_X + 2.0, plate_y)], 1.64)

    # bottom plate down to the substrate ties
    box(cell, "Metal5", CAPACITOR_X + 2.0, RAIL, CAPACITOR_X + 18.0, CAPACITOR_Y)
    for step in range(8):
        via(cell, CAPACITOR_X + 3.0 + 2.0 * step, RAIL, "Metal1", "Metal5")

    # tracks and risers, vss from the substrate ties
    via(cell, RISER["vss"], RAIL, "Metal1", "Metal2")
    tracks.add("vss", RAIL, RISER["vss"])
    tracks.draw(cell)

    # ports
    label(cell, "Metal1", "vdd", PMOS_X + 15.0, VDD_RAIL)
    label(cell, "Metal1", "vss", CAPACITOR_X, RAIL)
    for net in ("inp", "inn"):
        label(cell, "Metal2", net, tracks.span(net, MIDDLE[net])[1], MIDDLE[net])
    label(cell, "Metal2", "out", out_end.x, LOW["out"])
    label(cell, "Metal2", "nb", tracks.span("nb", MIDDLE["nb"])[1], MIDDLE["nb"])
    return cell
