from cistack import mos
from cistack.cells.row import frame, union, via_landing
from cistack.drawing import Drawing
from cistack.tech import rule
from cistack.template import TEMPLATE as T


def draw(schematic):
    nmos_list, pmos_list = schematic.of_kind("nmos"), schematic.of_kind("pmos")
    if len(nmos_list) != 1 or len(pmos_list) != 1:
        schematic.fail("an inverter needs exactly one sg13_lv_nmos and one sg13_lv_pmos")
    nmos, pmos = nmos_list[0], pmos_list[0]
    for device in (nmos, pmos):
        if device.nf != 1:
            schematic.fail(f"{device.name}: the inverter generator draws one finger", device.line)
    if (nmos.gate, nmos.drain) != (pmos.gate, pmos.drain):
        schematic.fail("the two devices of an inverter share gate and drain", pmos.line)
    if nmos.l != pmos.l:
        schematic.fail("the two devices of an inverter share one gate line, so their l must be equal", pmos.line)
    if nmos.source != "VSS" or pmos.source != "VDD":
        schematic.fail("the inverter's sources are VSS and VDD", nmos.line)

    drawing = Drawing(schematic.name, schematic.ports)
    width = frame(drawing, 3)
    lower_request = mos.Mos("nmos", nmos.w, nmos.l)
    upper_request = mos.Mos("pmos", pmos.w, pmos.l)
    left = width - T.active_margin - mos.active_width(lower_request)
    nmos_bottom, nmos_top = T.nmos_band
    pmos_bottom, _ = T.pmos_band

    # DEVICES
    lower = mos.draw(drawing, lower_request, left, nmos_top - nmos.w, [nmos.source, nmos.drain], nmos.gate)
    upper = mos.draw(drawing, upper_request, left, pmos_bottom, [pmos.source, pmos.drain], pmos.gate)
    gate_left, gate_right = lower.gates[0]
    drawing.rect("GatPoly", (gate_left, nmos_top, gate_right, pmos_bottom), nmos.gate)

    # SOURCES TO RAILS
    source_box = lower.metal_of(nmos.source)[0]
    drawing.rect("Metal1", (source_box[0], 0, source_box[2], source_box[3]), "VSS")
    source_box = upper.metal_of(pmos.source)[0]
    drawing.rect("Metal1", (source_box[0], source_box[1], source_box[2], T.height), "VDD")

    # OUTPUT
    tracks = T.m2_tracks(width)
    lower_drain, upper_drain = lower.metal_of(nmos.drain)[0], upper.metal_of(pmos.drain)[0]
    track = min(tracks, key=lambda x: abs(x - (lower_drain[0] + lower_drain[2]) // 2))
    landing = via_landing(track, 0)
    column = (min(landing[0], lower_drain[0]), lower_drain[1], max(landing[2], lower_drain[2]), upper_drain[3])
    drawing.pin(nmos.drain, column)

    # INPUT
    row = T.m1_tracks[4]
    track = max(x for x in tracks if x + rule("Cnt.a") // 2 + rule("Cnt.d") <= gate_right and x < gate_left)
    pad = mos.poly_contact(drawing, track, row, nmos.gate)
    drawing.rect("GatPoly", (pad[0], pad[1], gate_right, pad[3]), nmos.gate)
    contact_right = track + rule("Cnt.a") // 2 + rule("M1.c1")
    drawing.pin(nmos.gate, union(via_landing(tracks[0], row), (track, row, contact_right, row)))
    return drawing
