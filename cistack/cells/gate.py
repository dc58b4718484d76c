from cistack import mos
from cistack.cells.row import frame, input_pin, next_track, pad_half, pad_rows, union, via_landing
from cistack.drawing import Drawing
from cistack.tech import rule
from cistack.template import TEMPLATE as T

# A NAND is drawn with its series stack in the NMOS band and its parallel devices in the PMOS band.
# A NOR is the same picture turned upside down, so both are drawn in the NAND's frame and flipped.
FAMILIES = {"nand": ("nmos", "VSS", "pmos", "VDD"), "nor": ("pmos", "VDD", "nmos", "VSS")}


def nand(schematic):
    return draw(schematic, "nand")


def nor(schematic):
    return draw(schematic, "nor")


def chain(schematic, devices, output, rail):
    """The series devices from the output to the rail, in the schematic's order."""
    ordered, node = [], output
    left = list(devices)
    while left:
        step = [device for device in left if node in (device.drain, device.source)]
        if len(step) != 1:
            schematic.fail(f"the series stack does not run as one chain from {output} to {rail} (at node {node})")
        device = step[0]
        ordered.append(device)
        left.remove(device)
        node = device.source if device.drain == node else device.drain
    if node != rail:
        schematic.fail(f"the series stack ends on {node}, not on {rail}")
    return ordered


def one_width(schematic, devices, what):
    widths = {device.w for device in devices}
    if len(widths) != 1:
        schematic.fail(f"the {what} devices share one active strip, so their widths must be equal", devices[0].line)
    return widths.pop()


def draw(schematic, family, mirror=False):
    """One strip of series devices and one of parallel devices, with their gates in line.

    The series stack keeps the schematic's order with its rail end on the left, where the input pins
    leave room for the rail's Metal1; mirror puts it on the right.
    """
    series_kind, series_rail, parallel_kind, parallel_rail = FAMILIES[family]
    outputs = schematic.pins("OUTPUT")
    if len(outputs) != 1:
        schematic.fail(f"a {family} gate has one output")
    output = outputs[0]
    series, parallel = schematic.of_kind(series_kind), schematic.of_kind(parallel_kind)
    count = len(series)
    if count < 2 or len(parallel) != count:
        schematic.fail(f"a {family} gate needs as many {parallel_kind} as {series_kind} devices, two or more")
    for device in series + parallel:
        if device.nf != 1:
            schematic.fail(f"{device.name}: the {family} generator draws one finger a device", device.line)
        if device.l != series[0].l:
            schematic.fail(f"{device.name}: the gates of a {family} gate run straight through both strips, so every l is equal", device.line)
        if device.bulk != (series_rail if device.kind == series_kind else parallel_rail):
            schematic.fail(f"{device.name}: bulk {device.bulk} is not its rail", device.line)

    # COLUMNS
    stack = list(reversed(chain(schematic, series, output, series_rail)))
    if mirror:
        stack.reverse()
    inputs = [device.gate for device in stack]
    by_gate = {device.gate: device for device in parallel}
    if sorted(by_gate) != sorted(inputs):
        schematic.fail(f"the {parallel_kind} gates {' '.join(sorted(by_gate))} differ from the series gates {' '.join(sorted(inputs))}")
    for device in parallel:
        if {device.drain, device.source} != {output, parallel_rail}:
            schematic.fail(f"{device.name} does not join {output} and {parallel_rail}", device.line)
    series_nets = [output if mirror else series_rail]
    for device in stack:
        series_nets.append(device.source if device.drain == series_nets[-1] else device.drain)
    output_column = count if not mirror else 0
    parallel_nets = [output if (index - output_column) % 2 == 0 else parallel_rail for index in range(count + 1)]
    pattern = "".join("1" if net in (series_rail, output) else "0" for net in series_nets)

    series_width, parallel_width = one_width(schematic, series, "series"), one_width(schematic, parallel, "parallel")
    length = series[0].l
    # Uncontacted stack columns are as wide as contacted ones, so the two strips keep one gate pitch
    series_request = mos.Mos(series_kind, series_width, length, count, pattern, gap=mos.contacted_column())
    parallel_request = mos.Mos(parallel_kind, parallel_width, length, count)
    strip = mos.active_width(parallel_request)
    if mos.active_width(series_request) != strip:
        schematic.fail("the two strips differ in length, so their gates can't run in line")

    # OUTLINE
    # The first Metal2 track lies left of every pad, the inputs take the next ones and the output the one after
    sites = max(-(-(strip + 2 * T.active_margin) // T.site_width), count + 2)
    drawing = Drawing(schematic.name, schematic.ports)
    width = frame(drawing, sites)
    flipped = family == "nor"

    def real(box):
        left, bottom, right, top = box
        return (left, T.height - top, right, T.height - bottom) if flipped else box

    def put(layer, box, net=None):
        drawing.rect(layer, real(box), net)

    def pin(net, box):
        drawing.pin(net, real(box))

    # DEVICES
    lower_top, upper_bottom = T.nmos_band[1], T.pmos_band[0]
    series_y = real((0, lower_top - series_width, 1, lower_top))[1]
    parallel_y = real((0, upper_bottom, 1, upper_bottom + parallel_width))[1]
    left = T.active_margin
    lower = mos.draw(drawing, series_request, left, series_y, series_nets, None)
    upper = mos.draw(drawing, parallel_request, left, parallel_y, parallel_nets, None)
    lower_metal = [(real(box), net) for box, net in lower.metal]
    upper_metal = [(real(box), net) for box, net in upper.metal]

    # RAILS
    for box, net in lower_metal:
        if net == series_rail:
            put("Metal1", (box[0], 0, box[2], box[3]), net)
    for box, net in upper_metal:
        if net == parallel_rail:
            put("Metal1", (box[0], box[1], box[2], T.height), net)

    # OUTPUT
    lane = T.m1_tracks[4]
    half_wire = rule("M1.a") // 2
    lower_output = [box for box, net in lower_metal if net == output][0]
    upper_output = [box for box, net in upper_metal if net == output]
    put("Metal1", (lower_output[0], lower_output[1], lower_output[2], lane + half_wire), output)
    for box in upper_output:
        put("Metal1", (box[0], lane - half_wire, box[2], box[3]), output)

    # INPUTS
    # Each pad starts at its gate's left edge and its pin runs right to the nearest free Metal2 track.
    tracks = T.m2_tracks(width)
    rows = pad_rows(min(box[1] for box, _ in lower_metal), real(lower.active)[1])
    if not rows:
        schematic.fail(f"the {series_kind} width {series_width} leaves no room for the pads beside it")
    row = max(rows)
    upper_active_top = real(upper.active)[3]
    used = []
    for (gate_left, gate_right), net in zip(lower.gates, inputs):
        centre = gate_left + pad_half()
        put("GatPoly", (gate_left, row - pad_half(), gate_right, upper_active_top + rule("Gat.c")), net)
        mos.poly_contact(drawing, centre, real((0, row, 1, row))[1], net)
        used.append(next_track(tracks, used, centre))
        pin(net, input_pin(centre, row, used[-1]))

    # OUTPUT PIN
    free = [x for x in tracks if x not in used and x > max(used)]
    if not free:
        schematic.fail(f"{sites} sites leave no Metal2 track for {output}")
    columns = [box for box in upper_output] + [lower_output]
    pin(output, union((min(box[0] for box in columns), lane - half_wire, max(box[2] for box in columns), lane + half_wire),
                      via_landing(free[0], lane)))
    return drawing
