from cistack import mos, tech
from cistack.cells.gate import chain
from cistack.cells.row import contact_metal, frame, input_pin, lane_pin, pad_half, rails, track, union
from cistack.drawing import Drawing
from cistack.tech import rule
from cistack.template import TEMPLATE as T

def inner_band(kind):
    """The band narrowed so that a contact column off the rail keeps M1.b from the rail."""
    reach = T.rail_width // 2 + rule("M1.b") + rule("Cnt.c") - rule("M1.c1")
    bottom, top = T.nmos_band if kind == "nmos" else T.pmos_band
    return (max(bottom, reach), top) if kind == "nmos" else (bottom, min(top, T.height - reach))


def check_devices(schematic, devices, what):
    for device in devices:
        if device.l != devices[0].l:
            schematic.fail(f"{device.name}: the gates run straight through both strips, so every l is equal", device.line)
        if device.bulk != ("VSS" if device.kind == "nmos" else "VDD"):
            schematic.fail(f"{device.name}: bulk {device.bulk} is not its rail", device.line)
    widths = {device.w for device in devices}
    if len(widths) != 1:
        schematic.fail(f"every {what} finger shares one active strip, so their widths must be equal", devices[0].line)
    return widths.pop()


def lane(drawing, lower, upper, net, y):
    """Every column of the net in both strips joined by a horizontal wire at y; returns the wire."""
    half = rule("M1.a") // 2
    lower_boxes, upper_boxes = lower.metal_of(net), upper.metal_of(net)
    for box in lower_boxes:
        drawing.rect("Metal1", (box[0], box[1], box[2], y + half), net)
    for box in upper_boxes:
        drawing.rect("Metal1", (box[0], y - half, box[2], box[3]), net)
    boxes = lower_boxes + upper_boxes
    return (min(box[0] for box in boxes), y - half, max(box[2] for box in boxes), y + half)


def strips(schematic, sites, lower, upper, output, output_row):
    """The frame, both strips from their left margin, the rails and the output lane.

    lower and upper are (request, bottom edge, net of each column); returns the drawing, the Metal2 tracks,
    both drawn strips and the lane.
    """
    drawing = Drawing(schematic.name, schematic.ports)
    tracks = T.m2_tracks(frame(drawing, sites))
    drawn = [mos.draw(drawing, request, T.active_margin, bottom, nets, None) for request, bottom, nets in (lower, upper)]
    rails(drawing, *drawn)
    return drawing, tracks, drawn[0], drawn[1], lane(drawing, *drawn, output, output_row)


def sites_for(request):
    return -(-(mos.active_width(request) + 2 * T.active_margin) // T.site_width)


def nor(schematic):
    """A two-input NOR of two fingers an input, drawn as two pull-up chains that share VDD in the middle.

    NMOS: Y B VSS A Y A VSS B Y. PMOS: Y B n A VDD A n B Y, the PMOS at the top of its band. The inputs
    whose PMOS touch VDD sit in the middle and are joined by a poly bar under the NMOS; the outer pair
    is joined on Metal1 above the output lane, where only the two outer output columns cross.
    """
    outputs = schematic.pins("OUTPUT")
    if len(outputs) != 1:
        schematic.fail("a NOR has one output")
    output = outputs[0]
    nmos_list, pmos_list = schematic.of_kind("nmos"), schematic.of_kind("pmos")
    if len(nmos_list) != 2 or any(device.nf != 2 for device in nmos_list):
        schematic.fail("the wide NOR has two sg13_lv_nmos of two fingers each")
    if len(pmos_list) != 4 or any(device.nf != 1 for device in pmos_list):
        schematic.fail("the wide NOR has four sg13_lv_pmos of one finger, in two chains")
    nmos_width = check_devices(schematic, nmos_list, "NMOS")
    pmos_width = check_devices(schematic, pmos_list, "PMOS")
    for device in nmos_list:
        if {device.drain, device.source} != {output, "VSS"}:
            schematic.fail(f"{device.name} does not join {output} and VSS", device.line)

    # CHAINS
    starts = [device for device in pmos_list if "VDD" in (device.drain, device.source)]
    if len(starts) != 2:
        schematic.fail("the pull-up needs two chains, each from VDD")
    chains = []
    for start in starts:
        node = start.source if start.drain == "VDD" else start.drain
        rest = [device for device in pmos_list if device is not start and node in (device.drain, device.source)]
        if len(rest) != 1:
            schematic.fail(f"the chain from {start.name} does not go on through one device at {node}")
        chains.append(chain(schematic, [start, rest[0]], output, "VDD"))
    inner_gate, outer_gate = chains[0][1].gate, chains[0][0].gate
    if [device.gate for device in chains[1]] != [outer_gate, inner_gate]:
        schematic.fail("the two chains differ in their order of gates")
    if sorted(device.gate for device in nmos_list) != sorted([inner_gate, outer_gate]):
        schematic.fail("the NMOS gates differ from the PMOS gates")
    middle_nodes = [device.source if device.drain == output else device.drain for device in (chains[0][0], chains[1][0])]

    gates = [outer_gate, inner_gate, inner_gate, outer_gate]
    lower_nets = [output, "VSS", output, "VSS", output]
    upper_nets = [output, middle_nodes[0], "VDD", middle_nodes[1], output]
    length = nmos_list[0].l
    lower_request = mos.Mos("nmos", nmos_width, length, 4)
    upper_request = mos.Mos("pmos", pmos_width, length, 4, "10101", gap=mos.contacted_column())

    # ROWS
    output_row, outer_row, inner_row = track(6), track(7), track(2)
    lower_bottom = T.nmos_band[1] - nmos_width
    upper_bottom = inner_band("pmos")[1] - pmos_width
    if inner_row + rule("Cnt.a") // 2 + rule("Cnt.e") > lower_bottom:
        schematic.fail(f"NMOS width {nmos_width} leaves no room for the pad of {inner_gate} under it")
    if outer_row + rule("Cnt.a") // 2 + rule("Cnt.e") > upper_bottom:
        schematic.fail(f"PMOS width {pmos_width} leaves no room for the pads of {outer_gate} under it")

    drawing, tracks, lower, upper, wire = strips(schematic, max(sites_for(lower_request), 6), (lower_request, lower_bottom, lower_nets),
                                                 (upper_request, upper_bottom, upper_nets), output, output_row)

    # GATES
    extension = rule("Gat.c")
    (first, _), (second, _), (_, third), (_, last) = lower.gates
    for (left, right), net in zip(lower.gates, gates):
        bottom = inner_row - pad_half() if net == inner_gate else lower_bottom - extension
        drawing.rect("GatPoly", (left, bottom, right, upper_bottom + pmos_width + extension), net)
    # The bar is as tall as the pad, so the pad leaves no notch beside the gates
    drawing.rect("GatPoly", (second, inner_row - pad_half(), third, inner_row + pad_half()), inner_gate)

    # INNER INPUT
    middle = (second + third) // 2 // tech.GRID * tech.GRID
    mos.poly_contact(drawing, middle, inner_row, inner_gate)
    inner_track = min(tracks, key=lambda x: abs(x - middle))
    drawing.pin(inner_gate, input_pin(middle, inner_row, inner_track))

    # OUTER INPUT
    # The pads face inwards, so each keeps M1.b from the output column beside it
    left_pad, right_pad = first + pad_half(), last - pad_half()
    mos.poly_contact(drawing, left_pad, outer_row, outer_gate)
    mos.poly_contact(drawing, right_pad, outer_row, outer_gate)
    outer_track = min((x for x in tracks if left_pad <= x <= right_pad and x != inner_track), key=lambda x: abs(x - left_pad))
    bar = union(contact_metal(left_pad, outer_row), contact_metal(right_pad, outer_row))
    lane_pin(drawing, outer_gate, bar, outer_track, outer_row)

    # OUTPUT PIN
    # The output's landing stands taller than its lane, so it goes where the bar above is farthest
    free = [x for x in tracks if wire[0] <= x <= wire[2] and x not in (inner_track, outer_track)]
    if not free:
        schematic.fail(f"no Metal2 track over the output lane of {output}")
    lane_pin(drawing, output, wire, max(free, key=lambda x: max(bar[0] - x, x - bar[2])), output_row)
    return drawing


def buffer(schematic):
    """An inverter of one finger driving an inverter of three, every finger of one width per strip.

    Columns in both strips: n A rail n out n rail n out, so the first stage's rail column is shared.
    The NMOS sits low in its band and the PMOS high, which leaves room between them for three Metal1
    rows: the input pad, the output lane and the poly bar of the second stage's gates.
    """
    outputs, inputs = schematic.pins("OUTPUT"), schematic.pins("INPUT")
    if len(outputs) != 1 or len(inputs) != 1:
        schematic.fail("a buffer has one input and one output")
    output, driven = outputs[0], inputs[0]
    nmos_list, pmos_list = schematic.of_kind("nmos"), schematic.of_kind("pmos")
    if len(nmos_list) != 2 or len(pmos_list) != 2:
        schematic.fail("a buffer has two sg13_lv_nmos and two sg13_lv_pmos")
    first = [device for device in nmos_list + pmos_list if device.gate == driven]
    second = [device for device in nmos_list + pmos_list if device.gate != driven]
    if len(first) != 2 or len(second) != 2 or any(device.nf != 1 for device in first):
        schematic.fail(f"the first stage is one NMOS and one PMOS of one finger, gated by {driven}")
    inner = first[0].source if first[0].source not in ("VDD", "VSS") else first[0].drain
    fingers = second[0].nf
    if fingers < 1 or any(device.nf != fingers or device.gate != inner for device in second):
        schematic.fail(f"the second stage is one NMOS and one PMOS of equal fingers, gated by {inner}")
    for device in nmos_list + pmos_list:
        rail = "VSS" if device.kind == "nmos" else "VDD"
        drain = output if device in second else inner
        if {device.drain, device.source} != {drain, rail}:
            schematic.fail(f"{device.name} does not join {drain} and {rail}", device.line)
    nmos_width = check_devices(schematic, nmos_list, "NMOS")
    pmos_width = check_devices(schematic, pmos_list, "PMOS")

    gates = [driven] + [inner] * fingers
    lower_nets, upper_nets = ([inner] + [output if index % 2 else rail for index in range(fingers + 1)] for rail in ("VSS", "VDD"))
    length = nmos_list[0].l
    lower_request = mos.Mos("nmos", nmos_width, length, fingers + 1)
    upper_request = mos.Mos("pmos", pmos_width, length, fingers + 1)

    # ROWS
    input_row, output_row, inner_row = track(5), track(6), track(7)
    lower_bottom, upper_bottom = inner_band("nmos")[0], inner_band("pmos")[1] - pmos_width
    lower_top = lower_bottom + nmos_width
    if input_row - rule("Cnt.a") // 2 - rule("Cnt.e") < lower_top:
        schematic.fail(f"NMOS width {nmos_width} leaves no room for the pad of {driven} above it")
    if inner_row + rule("Cnt.a") // 2 + rule("Cnt.e") > upper_bottom:
        schematic.fail(f"PMOS width {pmos_width} leaves no room for the pad of {inner} under it")

    drawing, tracks, lower, upper, wire = strips(schematic, sites_for(lower_request), (lower_request, lower_bottom, lower_nets),
                                                 (upper_request, upper_bottom, upper_nets), output, output_row)

    # GATES
    extension = rule("Gat.c")
    for (left, right), net in zip(lower.gates, gates):
        drawing.rect("GatPoly", (left, lower_bottom - extension, right, upper_bottom + pmos_width + extension), net)
    (first_left, _), (second_left, second_right), (_, last_right) = lower.gates[0], lower.gates[1], lower.gates[-1]
    half_gate = rule("Gat.a") // 2
    drawing.rect("GatPoly", (second_left, inner_row - half_gate, last_right, inner_row + half_gate), inner)

    # INPUT
    input_pad = first_left + pad_half()
    mos.poly_contact(drawing, input_pad, input_row, driven)
    input_track = min((x for x in tracks if x >= input_pad - rule("Cnt.a") // 2), key=lambda x: abs(x - input_pad))
    drawing.pin(driven, input_pin(input_pad, input_row, input_track))

    # INNER NODE
    # The pad sits left of the first second-stage gate, away from the output column on its right
    inner_pad = second_right - pad_half()
    mos.poly_contact(drawing, inner_pad, inner_row, inner)
    column = lower.metal_of(inner)[0]
    upper_column = upper.metal_of(inner)[0]
    drawing.rect("Metal1", (column[0], column[1], column[2], upper_column[3]), inner)
    drawing.rect("Metal1", union((column[0], inner_row - rule("M1.a") // 2, column[2], inner_row + rule("M1.a") // 2),
                                 contact_metal(inner_pad, inner_row)), inner)

    # OUTPUT PIN
    free = [x for x in tracks if wire[0] <= x <= wire[2] and x != input_track]
    if not free:
        schematic.fail(f"no Metal2 track over the output lane of {output}")
    lane_pin(drawing, output, wire, free[len(free) // 2], output_row)
    return drawing
