from cistack import mos
from cistack.cells.row import frame, input_pin, lane_pin, pad_half, union, via_landing
from cistack.cells.wide import inner_band, lane, rails
from cistack.drawing import Drawing
from cistack.tech import rule
from cistack.template import TEMPLATE as T


def draw(schematic):
    nmos_list, pmos_list = schematic.of_kind("nmos"), schematic.of_kind("pmos")
    if len(nmos_list) != 1 or len(pmos_list) != 1:
        schematic.fail("an inverter needs exactly one sg13_lv_nmos and one sg13_lv_pmos")
    nmos, pmos = nmos_list[0], pmos_list[0]
    if nmos.nf != pmos.nf:
        schematic.fail("the gates of an inverter run straight through both strips, so both devices have one finger count", pmos.line)
    if (nmos.gate, nmos.drain) != (pmos.gate, pmos.drain):
        schematic.fail("the two devices of an inverter share gate and drain", pmos.line)
    if nmos.l != pmos.l:
        schematic.fail("the two devices of an inverter share one gate line, so their l must be equal", pmos.line)
    if nmos.source != "VSS" or pmos.source != "VDD":
        schematic.fail("the inverter's sources are VSS and VDD", nmos.line)
    for device in (nmos, pmos):
        room = finger_room(device.kind)
        if device.w > room:
            schematic.fail(f"{device.name}: {device.nf} finger{"s" if device.nf > 1 else ""} of {device.w} nm; a finger longer than {room} nm does not fit "
                           f"the {device.kind.upper()} band beside the gap and the rail, so take more fingers", device.line)
    if nmos.nf > 1:
        return fingers(schematic, nmos, pmos)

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


def finger_room(kind):
    """The longest finger of a strip that keeps the band's edge at the gap and clears the rail (inner_band)."""
    bottom, top = inner_band(kind)
    return T.nmos_band[1] - bottom if kind == "nmos" else top - T.pmos_band[0]


def fingers(schematic, nmos, pmos):
    """An inverter of several fingers a strip, drawn as INV_X1 is: the strips meet the gap between the bands.

    Columns in both strips: rail Y rail Y ..., so the input pad sits left of the first gate, over a rail column
    that leaves the gap free, and the gates are joined by a poly bar in the gap. The output lane runs in the
    same Metal1 row as the pad and joins every Y column of both strips.
    """
    count = nmos.nf
    lower_request = mos.Mos("nmos", nmos.w, nmos.l, count)
    upper_request = mos.Mos("pmos", pmos.w, pmos.l, count)
    strip = mos.active_width(lower_request)
    row = T.m1_tracks[4]
    nmos_top, pmos_bottom = T.nmos_band[1], T.pmos_band[0]
    lower_nets = ["VSS" if index % 2 == 0 else nmos.drain for index in range(count + 1)]
    upper_nets = ["VDD" if index % 2 == 0 else pmos.drain for index in range(count + 1)]

    # OUTLINE
    # The least number of sites that leaves a Metal2 track for the pad left of the first gate, with the pad's
    # poly and its landing inside the side margins
    sites = -(-(strip + 2 * T.active_margin) // T.site_width)
    while True:
        width = sites * T.site_width
        left = width - T.active_margin - strip
        gate_left, gate_right = mos.gates(lower_request, left)[0]
        pads = [x for x in T.m2_tracks(width) if x < gate_left and x + pad_half() <= gate_right
                and x - pad_half() >= T.poly_margin and via_landing(x, row)[0] >= T.metal1_margin]
        if pads:
            break
        sites += 1
    drawing = Drawing(schematic.name, schematic.ports)
    frame(drawing, sites)
    tracks = T.m2_tracks(width)

    # DEVICES
    lower = mos.draw(drawing, lower_request, left, nmos_top - nmos.w, lower_nets, None)
    upper = mos.draw(drawing, upper_request, left, pmos_bottom, upper_nets, None)
    rails(drawing, lower, upper)
    for gate_left, gate_right in lower.gates:
        drawing.rect("GatPoly", (gate_left, nmos_top - nmos.w - rule("Gat.c"), gate_right, pmos_bottom + pmos.w + rule("Gat.c")), nmos.gate)

    # INPUT
    track = max(pads)
    pad = mos.poly_contact(drawing, track, row, nmos.gate)
    drawing.rect("GatPoly", (pad[0], pad[1], lower.gates[-1][1], pad[3]), nmos.gate)
    drawing.pin(nmos.gate, input_pin(track, row, track))

    # OUTPUT
    wire = lane(drawing, lower, upper, nmos.drain, row)
    free = [x for x in tracks if wire[0] <= x <= wire[2] and x != track]
    if not free:
        schematic.fail(f"no Metal2 track over the output lane of {nmos.drain}")
    lane_pin(drawing, nmos.drain, wire, free[len(free) // 2], row)
    return drawing
