from cistack import mos, tech
from cistack.cells.gate import chain, one_width
from cistack.cells.row import frame, input_pin, lane_pin, next_track, pad_half, pad_rows, rails, track
from cistack.drawing import Drawing
from cistack.tech import rule
from cistack.template import TEMPLATE as T


def aoi21(schematic):
    """Y = !((A1 & A2) | B) from its schematic: a series pair and a lone device in each network.

    NMOS: rail, the pair in the schematic's order, the output, the lone device, rail. PMOS: the pair in
    parallel around VDD, their common node strapped on Metal1 below the strip, then the lone device to the
    output. The pair's pads lie under the NMOS and the lone device's pad above the PMOS, where no wire
    crosses their rows.
    """
    outputs = schematic.pins("OUTPUT")
    if len(outputs) != 1:
        schematic.fail("an AOI21 has one output")
    output = outputs[0]
    nmos_list, pmos_list = schematic.of_kind("nmos"), schematic.of_kind("pmos")
    if len(nmos_list) != 3 or len(pmos_list) != 3:
        schematic.fail("an AOI21 has three sg13_lv_nmos and three sg13_lv_pmos")
    for device in nmos_list + pmos_list:
        if device.nf != 1:
            schematic.fail(f"{device.name}: the AOI21 generator draws one finger a device", device.line)
        if device.l != nmos_list[0].l:
            schematic.fail(f"{device.name}: the gates run straight through both strips, so every l is equal", device.line)
        if device.bulk != ("VSS" if device.kind == "nmos" else "VDD"):
            schematic.fail(f"{device.name}: bulk {device.bulk} is not its rail", device.line)

    # NETWORKS
    lone_nmos = [device for device in nmos_list if {device.drain, device.source} == {output, "VSS"}]
    if len(lone_nmos) != 1:
        schematic.fail(f"the pull-down needs exactly one device from {output} to VSS")
    pair = list(reversed(chain(schematic, [d for d in nmos_list if d is not lone_nmos[0]], output, "VSS")))
    gates = [device.gate for device in pair] + [lone_nmos[0].gate]
    lone_pmos = [device for device in pmos_list if output in (device.drain, device.source)]
    if len(lone_pmos) != 1 or lone_pmos[0].gate != gates[2]:
        schematic.fail(f"the pull-up needs one device from {output}, gated by {gates[2]}")
    common = lone_pmos[0].source if lone_pmos[0].drain == output else lone_pmos[0].drain
    parallel = {device.gate: device for device in pmos_list if device is not lone_pmos[0]}
    if sorted(parallel) != sorted(gates[:2]):
        schematic.fail(f"the parallel PMOS gates {' '.join(sorted(parallel))} differ from the series NMOS gates {' '.join(sorted(gates[:2]))}")
    for device in parallel.values():
        if {device.drain, device.source} != {"VDD", common}:
            schematic.fail(f"{device.name} does not join VDD and {common}", device.line)

    inner = pair[0].source if pair[0].drain == "VSS" else pair[0].drain
    lower_nets = ["VSS", inner, output, "VSS"]
    upper_nets = [common, "VDD", common, output]
    length = nmos_list[0].l
    nmos_width = one_width(schematic, nmos_list, "NMOS")
    pmos_width = one_width(schematic, pmos_list, "PMOS")
    lower_request = mos.Mos("nmos", nmos_width, length, 3, "1011", gap=mos.contacted_column())
    upper_request = mos.Mos("pmos", pmos_width, length, 3)

    # ROWS
    half_wire = rule("M1.a") // 2
    metal_to_active = rule("M1.c1") - rule("Cnt.c")           # contact metal past a one-contact active
    lane, strap, upper_pad_row = track(5), track(6), track(T.m1_last_track)
    lower_top = (lane - half_wire - rule("M1.b") - metal_to_active) // tech.GRID * tech.GRID
    lower_bottom = lower_top - nmos_width
    upper_bottom = T.pmos_band[0]
    if lower_bottom < T.nmos_band[0]:
        schematic.fail(f"NMOS width {nmos_width} does not fit under the output lane")
    if strap + half_wire + rule("M1.b") > upper_bottom + rule("Cnt.c") - rule("M1.c1"):
        schematic.fail("the strap of the parallel PMOS comes too near the PMOS contacts")

    drawing = Drawing(schematic.name, schematic.ports)
    sites = max(-(-(mos.active_width(upper_request) + 2 * T.active_margin) // T.site_width), len(gates) + 2)
    width = frame(drawing, sites)
    left = T.active_margin
    lower = mos.draw(drawing, lower_request, left, lower_bottom, lower_nets, None)
    upper = mos.draw(drawing, upper_request, left, upper_bottom, upper_nets, None)
    upper_top = upper_bottom + pmos_width

    rails(drawing, lower, upper)

    # STRAP
    common_boxes = upper.metal_of(common)
    for box in common_boxes:
        drawing.rect("Metal1", (box[0], strap - half_wire, box[2], box[3]), common)
    drawing.rect("Metal1", (common_boxes[0][0], strap - half_wire, common_boxes[-1][2], strap + half_wire), common)

    # OUTPUT
    lower_output, upper_output = lower.metal_of(output)[0], upper.metal_of(output)[0]
    drawing.rect("Metal1", (lower_output[0], lower_output[1], lower_output[2], lane + half_wire), output)
    drawing.rect("Metal1", (upper_output[0], lane - half_wire, upper_output[2], upper_output[3]), output)

    # INPUTS
    tracks = T.m2_tracks(width)
    landing_half = rule("V1.a") // 2 + rule("V1.c1")
    rows = pad_rows(min(box[1] for box, _ in lower.metal), lower_bottom)
    if not rows:
        schematic.fail(f"NMOS width {nmos_width} leaves no room for the pads under it")
    lower_pad_row = max(rows)
    upper_metal_top = max(box[3] for box, _ in upper.metal)
    if upper_pad_row - landing_half - rule("M1.b") < upper_metal_top or upper_pad_row - pad_half() - rule("Gat.d") < upper_top:
        schematic.fail(f"PMOS width {pmos_width} leaves no room for the pad of {gates[2]} under the VDD rail")
    used = []
    for index, ((gate_left, gate_right), net) in enumerate(zip(lower.gates, gates)):
        centre = gate_left + pad_half()
        if index < 2:
            row = lower_pad_row
            drawing.rect("GatPoly", (gate_left, row - pad_half(), gate_right, upper_top + rule("Gat.c")), net)
        else:
            row = upper_pad_row
            drawing.rect("GatPoly", (gate_left, lower_bottom - rule("Gat.c"), gate_right, row + pad_half()), net)
        mos.poly_contact(drawing, centre, row, net)
        used.append(next_track(tracks, used, centre))
        drawing.pin(net, input_pin(centre, row, used[-1]))

    # OUTPUT PIN
    free = [x for x in tracks if x not in used and x > max(used)]
    if not free:
        schematic.fail(f"{sites} sites leave no Metal2 track for {output}")
    lane_pin(drawing, output, (lower_output[0], lane - half_wire, upper_output[2], lane + half_wire), free[0], lane)
    return drawing
