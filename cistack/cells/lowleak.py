from cistack import mos
from cistack.cells.aoi import highest_under, other, pull_up21, strap
from cistack.cells.gate import chain, one_width
from cistack.cells.row import frame, input_pin, lane_pin, next_track, pad_half, pad_rows, rails, track, union, via_landing
from cistack.drawing import Drawing
from cistack.tech import rule
from cistack.template import TEMPLATE as T

# The low-leakage variants have a PMOS longer than the NMOS, and a lone NMOS may be a series pair on one
# gate. Their gates therefore can't run straight through both strips. Each input's gates in both strips
# are joined by a poly bar in the gap between the bands, and the strips are placed so that the gates of
# one input stand over each other.


def checked(schematic, inputs):
    """The output, NMOS and PMOS of a one-finger variant, each strip of one width and one length."""
    outputs = schematic.pins("OUTPUT")
    if len(outputs) != 1:
        schematic.fail("a low-leakage variant has one output")
    nmos_list, pmos_list = schematic.of_kind("nmos"), schematic.of_kind("pmos")
    for devices in (nmos_list, pmos_list):
        for device in devices:
            if device.nf != 1:
                schematic.fail(f"{device.name}: the generator draws one finger a device", device.line)
            if device.l != devices[0].l:
                schematic.fail(f"{device.name}: every {device.kind.upper()} of one strip has one l", device.line)
            if device.bulk != ("VSS" if device.kind == "nmos" else "VDD"):
                schematic.fail(f"{device.name}: bulk {device.bulk} is not its rail", device.line)
    gates = sorted({device.gate for device in nmos_list + pmos_list})
    if gates != sorted(inputs):
        schematic.fail(f"the gates {' '.join(gates)} are not the inputs {' '.join(sorted(inputs))}")
    return outputs[0], nmos_list, pmos_list


def pairs(schematic, devices, output, rail):
    """Each input's devices from the output to the rail: one device, or a series pair on one gate."""
    found = []
    left = list(devices)
    for start in [device for device in devices if output in (device.drain, device.source)]:
        if other(start, output) == rail:
            found.append([start])
            left.remove(start)
            continue
        middle = other(start, output)
        rest = [device for device in left if device is not start and middle in (device.drain, device.source)]
        if len(rest) != 1 or other(rest[0], middle) != rail or rest[0].gate != start.gate:
            schematic.fail(f"{start.name}: a device at {output} reaches {rail} alone or through one more on its gate", start.line)
        found.append([start, rest[0]])
        left.remove(start)
        left.remove(rest[0])
    if left:
        schematic.fail(f"{' '.join(device.name for device in left)} do not join {output} to {rail}")
    return found


def join(drawing, net, lower_gates, upper_gates, lower_top, upper_bottom, bar):
    """The gates of one input in both strips joined by a poly bar; bar is (bottom, top) in the gap."""
    for left, right in lower_gates:
        drawing.rect("GatPoly", (left, lower_top, right, bar[1]), net)
    for left, right in upper_gates:
        drawing.rect("GatPoly", (left, bar[0], right, upper_bottom), net)
    boxes = list(lower_gates) + list(upper_gates)
    drawing.rect("GatPoly", (min(box[0] for box in boxes), bar[0], max(box[1] for box in boxes), bar[1]), net)
    return min(box[0] for box in boxes), max(box[1] for box in boxes)


def spaced(schematic, spans):
    """Refuses neighbouring inputs whose poly comes nearer than Gat.b in the gap."""
    ordered = sorted(spans)
    for (_, right, net), (left, _, other_net) in zip(ordered, ordered[1:]):
        if left - right < rule("Gat.b"):
            schematic.fail(f"the poly of {net} and {other_net} come {left - right} nm apart in the gap, under Gat.b")


def rail_metal(lower, upper):
    """Metal1 of the rail columns, each drawn out to its rail."""
    boxes = [(box[0], 0, box[2], box[3]) for box, net in lower.metal if net == "VSS"]
    return boxes + [(box[0], box[1], box[2], T.height) for box, net in upper.metal if net == "VDD"]


def pad_track(schematic, tracks, used, middle, row, blocked, net):
    """The free Metal2 track nearest a pad, right before left, whose pin keeps M1.b from the rail columns."""
    def clear(x):
        pin = input_pin(middle, row, x)
        return all(pin[0] - box[2] >= rule("M1.b") or box[0] - pin[2] >= rule("M1.b")
                   or pin[1] - box[3] >= rule("M1.b") or box[1] - pin[3] >= rule("M1.b") for box in blocked)

    free = [x for x in tracks if x not in used and clear(x)]
    if not free:
        schematic.fail(f"no Metal2 track for the pin of {net} keeps M1.b from the rail columns")
    return next_track(free, [], middle)


def pad(schematic, drawing, gate, row, edge, net, tracks, used, blocked):
    """A poly contact at the left of a gate on row, the gate's poly run to it from edge, and its pin on a free track."""
    gate_left, gate_right = gate
    middle = gate_left + pad_half()
    reach = (row - pad_half(), edge) if row < edge else (edge, row + pad_half())
    drawing.rect("GatPoly", (gate_left, reach[0], gate_right, reach[1]), net)
    mos.poly_contact(drawing, middle, row, net)
    used.append(pad_track(schematic, tracks, used, middle, row, blocked, net))
    drawing.pin(net, input_pin(middle, row, used[-1]))


def centre(box):
    return (box[0] + box[1]) // 2


def fitted(schematic, requests, need):
    """The least sites that hold the widest strip within the side margins and pass need(width)."""
    widest = max(mos.active_width(request) for request in requests)
    sites = -(-(widest + 2 * T.active_margin) // T.site_width)
    for _ in range(8):
        if need(sites * T.site_width):
            return sites
        sites += 1
    schematic.fail("no cell width up to eight sites more than the strips leaves room for the pins")


# INVERTER
def inv(schematic):
    """An inverter whose pull-down is one NMOS or a series pair on the input.

    Both strips end at the cell's right margin with the output column, and touch the gap. The input pad
    sits in the gap left of every gate, and its poly runs right as the bar that joins the gates.
    """
    output, nmos_list, pmos_list = checked(schematic, schematic.pins("INPUT"))
    found = pairs(schematic, nmos_list, output, "VSS")
    if len(found) != 1 or len(pmos_list) != 1:
        schematic.fail("an inverter has one pull-down path and one PMOS")
    stack = list(reversed(found[0]))
    pmos = pmos_list[0]
    net = pmos.gate
    if {pmos.drain, pmos.source} != {output, "VDD"}:
        schematic.fail(f"{pmos.name} does not join {output} and VDD", pmos.line)
    lower_nets = ["VSS"]
    for device in stack:
        lower_nets.append(other(device, lower_nets[-1]))
    lower_request = mos.Mos("nmos", one_width(schematic, stack, "NMOS"), stack[0].l, len(stack), "1" + "0" * (len(stack) - 1) + "1")
    upper_request = mos.Mos("pmos", pmos.w, pmos.l)
    row = T.m1_tracks[4]
    nmos_top, pmos_bottom = T.nmos_band[1], T.pmos_band[0]
    bar = (row - pad_half(), row + pad_half())

    def lefts(width):
        right = width - T.active_margin
        return right - mos.active_width(lower_request), right - mos.active_width(upper_request)

    def pad_x(width):
        lower_left, upper_left = lefts(width)
        first = min(mos.gates(lower_request, lower_left)[0][0], mos.gates(upper_request, upper_left)[0][0])
        pads = [x for x in T.m2_tracks(width) if x + pad_half() <= first and x - pad_half() >= T.poly_margin
                and via_landing(x, row)[0] >= T.metal1_margin]
        return max(pads) if pads else None

    sites = fitted(schematic, (lower_request, upper_request), lambda width: pad_x(width) is not None)
    drawing = Drawing(schematic.name, schematic.ports)
    width = frame(drawing, sites)
    lower_left, upper_left = lefts(width)

    # DEVICES
    lower = mos.draw(drawing, lower_request, lower_left, nmos_top - lower_request.w, lower_nets, net)
    upper = mos.draw(drawing, upper_request, upper_left, pmos_bottom, ["VDD", output], net)
    rails(drawing, lower, upper)

    # INPUT
    track_x = pad_x(width)
    pad = mos.poly_contact(drawing, track_x, row, net)
    join(drawing, net, lower.gates, upper.gates, nmos_top, pmos_bottom, bar)
    drawing.rect("GatPoly", (pad[0], bar[0], pad[2], bar[1]), net)
    drawing.rect("GatPoly", (pad[2], bar[0], min(g[0] for g in lower.gates + upper.gates), bar[1]), net)
    drawing.pin(net, input_pin(track_x, row, track_x))

    # OUTPUT
    lower_drain, upper_drain = lower.metal_of(output)[-1], upper.metal_of(output)[-1]
    tracks = [x for x in T.m2_tracks(width) if x > track_x]
    out_x = min(tracks, key=lambda x: abs(x - centre((lower_drain[0], lower_drain[2]))))
    landing = via_landing(out_x, row)
    column = (min(lower_drain[0], upper_drain[0]), lower_drain[1], max(lower_drain[2], upper_drain[2]), upper_drain[3])
    drawing.pin(output, column)
    drawing.pin(output, union(landing, (column[0], landing[1], column[2], landing[3])))
    return drawing


def room_for_output(gates):
    """The least sites that leave a Metal2 track right of the tracks that pads at these gates take."""
    tracks, used = T.m2_tracks(64 * T.site_width), []
    for gate_left, _ in gates:
        used.append(next_track(tracks, used, gate_left + pad_half()))
    first = min(x for x in tracks if x > max(used))
    return -(-(via_landing(first, 0)[2] + T.metal1_margin) // T.site_width)


# NAND
def nand(schematic):
    """A NAND whose PMOS is longer than its series NMOS.

    The NMOS stack's inner columns are widened so that each NMOS gate stands under the centre of its PMOS,
    and the pads lie under the NMOS as in the standard NAND.
    """
    output, nmos_list, pmos_list = checked(schematic, schematic.pins("INPUT"))
    stack = list(reversed(chain(schematic, nmos_list, output, "VSS")))
    inputs = [device.gate for device in stack]
    by_gate = {device.gate: device for device in pmos_list}
    if sorted(by_gate) != sorted(inputs) or len(pmos_list) != len(stack):
        schematic.fail("a NAND needs one PMOS for each series NMOS")
    for device in pmos_list:
        if {device.drain, device.source} != {output, "VDD"}:
            schematic.fail(f"{device.name} does not join {output} and VDD", device.line)
    count = len(stack)
    series_l, parallel_l = stack[0].l, pmos_list[0].l
    gap = parallel_l + mos.contacted_column() - series_l
    if parallel_l < series_l or (parallel_l - series_l) % 10:
        schematic.fail("the PMOS is as long as the NMOS or longer, by a whole number of 10 nm")
    series_nets = ["VSS"]
    for device in stack:
        series_nets.append(other(device, series_nets[-1]))
    parallel_nets = [output if (index - count) % 2 == 0 else "VDD" for index in range(count + 1)]
    lower_request = mos.Mos("nmos", one_width(schematic, stack, "NMOS"), series_l, count, "1" + "0" * (count - 1) + "1", gap=gap)
    upper_request = mos.Mos("pmos", one_width(schematic, pmos_list, "PMOS"), parallel_l, count)
    shift = (parallel_l - series_l) // 2

    sites = max(-(-(mos.active_width(upper_request) + 2 * T.active_margin) // T.site_width), count + 2)
    sites = max(sites, room_for_output(mos.gates(lower_request, T.active_margin + shift)))
    drawing = Drawing(schematic.name, schematic.ports)
    width = frame(drawing, sites)
    lower_top, upper_bottom = T.nmos_band[1], T.pmos_band[0]
    lower = mos.draw(drawing, lower_request, T.active_margin + shift, lower_top - lower_request.w, series_nets, None)
    upper = mos.draw(drawing, upper_request, T.active_margin, upper_bottom, parallel_nets, None)
    rails(drawing, lower, upper)

    # OUTPUT
    lane = T.m1_tracks[4]
    half_wire = rule("M1.a") // 2
    lower_output = lower.metal_of(output)[0]
    upper_output = upper.metal_of(output)
    drawing.rect("Metal1", (lower_output[0], lower_output[1], lower_output[2], lane + half_wire), output)
    for box in upper_output:
        drawing.rect("Metal1", (box[0], lane - half_wire, box[2], box[3]), output)

    # INPUTS
    tracks = T.m2_tracks(width)
    rows = pad_rows(min(box[1] for box, _ in lower.metal), lower.active[1])
    if not rows:
        schematic.fail(f"the NMOS width {lower_request.w} leaves no room for the pads under it")
    row = max(rows)
    used = []
    for gate, net in zip(lower.gates, inputs):
        pad(schematic, drawing, gate, row, upper_bottom, net, tracks, used, rail_metal(lower, upper))

    free = [x for x in tracks if x not in used and x > max(used)]
    if not free:
        schematic.fail(f"{sites} sites leave no Metal2 track for {output}")
    columns = upper_output + [lower_output]
    drawing.pin(output, union((min(box[0] for box in columns), lane - half_wire, max(box[2] for box in columns), lane + half_wire),
                              via_landing(free[0], lane)))
    return drawing


# NOR
def units(schematic, found, order):
    """The pull-down paths in the order of their inputs."""
    by_gate = {path[0].gate: path for path in found}
    if sorted(by_gate) != sorted(order) or len(by_gate) != len(found):
        schematic.fail("each input needs one pull-down path of its own")
    return [by_gate[net] for net in order]


def pull_down(paths, output):
    """Columns and contact pattern of a strip of pull-down paths: output and VSS alternate, a pair's inner node between."""
    nets, pattern = [output], "1"
    for path in paths:
        if len(path) == 2:
            nets.append(other(path[0], output))
            pattern += "0"
        nets.append("VSS" if nets[-1 - (len(path) - 1)] == output else output)
        pattern += "1"
    return nets, pattern


def nor(schematic):
    """A NOR whose PMOS stack is long and whose NMOS may each be a series pair.

    The PMOS stack lies at the foot of its band with VDD on the left and its pads above it, as in the
    standard NOR. Each NMOS path stands under its PMOS gate, so the stack's inner columns are widened to
    the pitch of the paths, or the paths' inner columns to the stack's.
    """
    output, nmos_list, pmos_list = checked(schematic, schematic.pins("INPUT"))
    stack = list(reversed(chain(schematic, pmos_list, output, "VDD")))
    inputs = [device.gate for device in stack]
    paths = units(schematic, pairs(schematic, nmos_list, output, "VSS"), inputs)
    if len({len(path) for path in paths}) != 1:
        schematic.fail("every pull-down path of a NOR is one device, or every one a pair")
    count, pair = len(stack), len(paths[0]) == 2
    series_l, parallel_l = stack[0].l, nmos_list[0].l
    column, least = mos.contacted_column(), rule("Gat.b")

    # PITCH
    # The paths' pitch: a pair and its inner column, or one gate, then a contacted column
    inner = least
    pitch = (2 * parallel_l + inner if pair else parallel_l) + column
    stack_gap = pitch - series_l
    if stack_gap < least:
        if not pair:
            schematic.fail(f"a PMOS of {series_l} nm is too long for one NMOS a path; split the NMOS")
        inner += least - stack_gap
        stack_gap = least
    series_nets = ["VDD"]
    for device in stack:
        series_nets.append(other(device, series_nets[-1]))
    lower_nets, lower_pattern = pull_down(paths, output)
    lower_request = mos.Mos("nmos", one_width(schematic, nmos_list, "NMOS"), parallel_l, len(nmos_list), lower_pattern,
                            gap=inner if pair else 0)
    upper_request = mos.Mos("pmos", one_width(schematic, pmos_list, "PMOS"), series_l, count, "1" + "0" * (count - 1) + "1",
                            gap=stack_gap)

    # PLACE
    lower_gates, upper_gates = mos.gates(lower_request, 0), mos.gates(upper_request, 0)
    step = 2 if pair else 1
    lower_centre = (lower_gates[0][0] + lower_gates[step - 1][1]) // 2
    offset = centre(upper_gates[0]) - lower_centre
    lower_left, upper_left = T.active_margin + max(offset, 0), T.active_margin + max(-offset, 0)
    widest = max(lower_left + mos.active_width(lower_request), upper_left + mos.active_width(upper_request))
    sites = -(-(widest + T.active_margin) // T.site_width)
    drawing = Drawing(schematic.name, schematic.ports)
    width = frame(drawing, sites)
    lower_top, upper_bottom = T.nmos_band[1], T.pmos_band[0]
    lower = mos.draw(drawing, lower_request, lower_left, lower_top - lower_request.w, lower_nets, None)
    upper = mos.draw(drawing, upper_request, upper_left, upper_bottom, series_nets, None)
    rails(drawing, lower, upper)

    # GATES
    bar = (lower_top + rule("Gat.c"), lower_top + rule("Gat.c") + rule("Gat.a"))
    spans = []
    for index, net in enumerate(inputs):
        left, right = join(drawing, net, lower.gates[index * step:(index + 1) * step], [upper.gates[index]], lower_top, upper_bottom, bar)
        spans.append((left, right, net))
    spaced(schematic, spans)

    # INPUTS
    # Pads above the stack, each starting at its gate's left edge, with the pin running right to a free track
    tracks = T.m2_tracks(width)
    landing_half = rule("V1.a") // 2 + rule("V1.c1")
    metal_top = max(box[3] for box, net in upper.metal if net != "VDD")
    rows = [y for y in T.m1_tracks if y - landing_half - rule("M1.b") >= metal_top and y - pad_half() - rule("Gat.d") >= upper.active[3]
            and y - rule("Cnt.a") // 2 - rule("Cnt.e") >= upper.active[3] and y + landing_half + rule("M1.b") <= T.height - T.rail_width // 2]
    if not rows:
        schematic.fail(f"the PMOS width {upper_request.w} leaves no room for the pads above it")
    row = min(rows)
    used = []
    for gate, net in zip(upper.gates, inputs):
        pad(schematic, drawing, gate, row, upper.active[3], net, tracks, used, rail_metal(lower, upper))

    # OUTPUT
    lane = T.m1_tracks[4]
    half_wire = rule("M1.a") // 2
    columns = lower.metal_of(output) + upper.metal_of(output)
    for box in lower.metal_of(output):
        drawing.rect("Metal1", (box[0], box[1], box[2], lane + half_wire), output)
    for box in upper.metal_of(output):
        drawing.rect("Metal1", (box[0], lane - half_wire, box[2], box[3]), output)
    free = [x for x in tracks if x not in used and x > max(used)]
    if not free:
        schematic.fail(f"{sites} sites leave no Metal2 track for {output}")
    wire = (min(box[0] for box in columns), lane - half_wire, max(box[2] for box in columns), lane + half_wire)
    lane_pin(drawing, output, wire, free[0], lane)
    return drawing


# AOI21
def aoi21(schematic):
    """Y = !((A1 & A2) | B) with a long PMOS, and B's NMOS a series pair or one device.

    The strips follow the standard AOI21: NMOS VSS, the A pair, the output, B, VSS; PMOS the parallel pair
    around VDD, then B from their common node to the output. The A pair's inner column is widened so that
    its gates stand under their PMOS, and B's poly bar spans its NMOS and its PMOS gate.
    """
    output, nmos_list, pmos_list = checked(schematic, schematic.pins("INPUT"))
    if len(pmos_list) != 3:
        schematic.fail("an AOI21 has three sg13_lv_pmos")

    # NETWORKS
    lone = [path for path in pairs_or_none(schematic, nmos_list, output)]
    if len(lone) != 1:
        schematic.fail(f"the pull-down needs one path from {output} to VSS on one gate")
    b_path = lone[0]
    rest = [device for device in nmos_list if device not in b_path]
    pair = list(reversed(chain(schematic, rest, output, "VSS")))
    if pair[0].gate == pair[1].gate:
        schematic.fail("the series pair of an AOI21 takes two inputs")
    gates = [device.gate for device in pair] + [b_path[0].gate]
    common = pull_up21(schematic, output, pmos_list, gates)

    # STRIPS
    nmos_l, pmos_l = nmos_list[0].l, pmos_list[0].l
    column = mos.contacted_column()
    inner = pmos_l + column - nmos_l
    if inner < rule("Gat.b"):
        schematic.fail("the PMOS is shorter than the NMOS")
    lower_nets = ["VSS", other(pair[0], "VSS"), output]
    pattern = "101"
    if len(b_path) == 2:
        lower_nets.append(other(b_path[0], output))
        pattern += "0"
    lower_nets.append("VSS")
    pattern += "1"
    lower_request = mos.Mos("nmos", one_width(schematic, nmos_list, "NMOS"), nmos_l, len(nmos_list), pattern, gap=inner)
    upper_request = mos.Mos("pmos", one_width(schematic, pmos_list, "PMOS"), pmos_l, 3)
    shift = (pmos_l - nmos_l) // 2
    lane, strap_y = track(5), track(6)
    lower_left, upper_left = T.active_margin + shift, T.active_margin
    widest = max(lower_left + mos.active_width(lower_request), upper_left + mos.active_width(upper_request))
    sites = max(-(-(widest + T.active_margin) // T.site_width), 5)
    drawing = Drawing(schematic.name, schematic.ports)
    width = frame(drawing, sites)
    # The NMOS sits low enough for the output's Via1 landing to pass over its rail columns
    landing_half = rule("V1.a") // 2 + rule("V1.c1")
    lower_top = highest_under(lane - landing_half + rule("M1.a") // 2)
    upper_bottom = T.pmos_band[0]
    lower = mos.draw(drawing, lower_request, lower_left, lower_top - lower_request.w, lower_nets, None)
    upper = mos.draw(drawing, upper_request, upper_left, upper_bottom, [common, "VDD", common, output], None)
    rails(drawing, lower, upper)
    strap(drawing, upper.metal_of(common), strap_y, common)

    # GATES
    bar = (lower_top + rule("Gat.c"), lower_top + rule("Gat.c") + rule("Gat.a"))
    groups = [lower.gates[:1], lower.gates[1:2], lower.gates[2:]]
    spans = [(*join(drawing, net, group, [upper_gate], lower_top, upper_bottom, bar), net)
             for net, group, upper_gate in zip(gates, groups, upper.gates)]
    spaced(schematic, spans)

    # INPUTS
    # The pair's pads lie under the NMOS, B's above the PMOS, where no rail column crosses their rows
    tracks = T.m2_tracks(width)
    rows = pad_rows(min(box[1] for box, _ in lower.metal), lower.active[1])
    if not rows:
        schematic.fail(f"NMOS width {lower_request.w} leaves no room for the pads under it")
    lower_row, upper_row = max(rows), track(T.m1_last_track)
    upper_metal_top = max(box[3] for box, _ in upper.metal)
    if upper_row - landing_half - rule("M1.b") < upper_metal_top or upper_row - pad_half() - rule("Gat.d") < upper.active[3]:
        schematic.fail(f"PMOS width {upper_request.w} leaves no room for the pads under the VDD rail")
    used = []
    for index, net in enumerate(gates[:2]):
        pad(schematic, drawing, lower.gates[index], lower_row, lower.active[1], net, tracks, used, rail_metal(lower, upper))
    pad(schematic, drawing, upper.gates[2], upper_row, upper.active[3], gates[2], tracks, used, rail_metal(lower, upper))

    # OUTPUT
    half_wire = rule("M1.a") // 2
    lower_output, upper_output = lower.metal_of(output)[0], upper.metal_of(output)[0]
    drawing.rect("Metal1", (lower_output[0], lower_output[1], lower_output[2], lane + half_wire), output)
    drawing.rect("Metal1", (upper_output[0], lane - half_wire, upper_output[2], upper_output[3]), output)
    wire = (min(lower_output[0], upper_output[0]), lane - half_wire, max(lower_output[2], upper_output[2]), lane + half_wire)
    track_x = clear_track(schematic, tracks, used, lower, upper, output, lane, width)
    lane_pin(drawing, output, wire, track_x, lane)
    close_notches(drawing, output, via_landing(track_x, lane), lower.metal_of(output) + upper.metal_of(output))
    return drawing


def close_notches(drawing, output, landing, columns):
    """A Via1 landing closer than M1.b beside one of the output's own columns is widened to it."""
    for column in columns:
        if 0 < landing[0] - column[2] < rule("M1.b"):
            drawing.pin(output, (column[0], landing[1], landing[2], landing[3]))
        elif 0 < column[0] - landing[2] < rule("M1.b"):
            drawing.pin(output, (landing[0], landing[1], column[2], landing[3]))


def clear_track(schematic, tracks, used, lower, upper, output, y, width):
    """The free Metal2 track nearest the output's columns whose Via1 landing keeps M1.b from the other nets' columns."""
    others = [box for box, net in lower.metal + upper.metal if net != output]
    columns = lower.metal_of(output) + upper.metal_of(output)
    middle = (min(box[0] for box in columns) + max(box[2] for box in columns)) // 2

    def clear(x):
        landing = via_landing(x, y)
        if landing[0] < T.metal1_margin or landing[2] > width - T.metal1_margin:
            return False
        return all(landing[0] - box[2] >= rule("M1.b") or box[0] - landing[2] >= rule("M1.b")
                   or landing[1] - box[3] >= rule("M1.b") or box[1] - landing[3] >= rule("M1.b") for box in others)

    free = [x for x in tracks if x not in used and clear(x)]
    if not free:
        schematic.fail(f"no Metal2 track over the lane of {output} keeps clear of the other columns")
    return min(free, key=lambda x: abs(x - middle))


def pairs_or_none(schematic, devices, output):
    """Paths from the output to VSS on one gate: a lone device or a pair on one gate."""
    found = []
    for start in [device for device in devices if output in (device.drain, device.source)]:
        if other(start, output) == "VSS":
            found.append([start])
            continue
        middle = other(start, output)
        rest = [device for device in devices if device is not start and middle in (device.drain, device.source)]
        if len(rest) == 1 and rest[0].gate == start.gate and other(rest[0], middle) == "VSS":
            found.append([start, rest[0]])
    return found
