from cistack import mos, tech
from cistack.cells.gate import chain, one_width
from cistack.cells.row import frame, input_pin, lane_pin, next_track, pad_half, pad_rows, rails, track, via_landing
from cistack.drawing import Drawing
from cistack.tech import rule
from cistack.template import TEMPLATE as T

# AOI and OAI gates keep both strips in one row of columns, each gate straight through both. Pads of the
# gates whose pins leave under the NMOS go below it, the others above the PMOS under the VDD rail.
BELOW, ABOVE = "below", "above"


def checked(schematic, kind_name, count):
    """The output, the NMOS and the PMOS of a one-finger complex gate of count devices a network."""
    outputs = schematic.pins("OUTPUT")
    if len(outputs) != 1:
        schematic.fail(f"an {kind_name} has one output")
    nmos_list, pmos_list = schematic.of_kind("nmos"), schematic.of_kind("pmos")
    if len(nmos_list) != count or len(pmos_list) != count:
        schematic.fail(f"an {kind_name} has {count} sg13_lv_nmos and {count} sg13_lv_pmos")
    for device in nmos_list + pmos_list:
        if device.nf != 1:
            schematic.fail(f"{device.name}: the {kind_name} generator draws one finger a device", device.line)
        if device.l != nmos_list[0].l:
            schematic.fail(f"{device.name}: the gates run straight through both strips, so every l is equal", device.line)
        if device.bulk != ("VSS" if device.kind == "nmos" else "VDD"):
            schematic.fail(f"{device.name}: bulk {device.bulk} is not its rail", device.line)
    return outputs[0], nmos_list, pmos_list


def other(device, net):
    return device.source if device.drain == net else device.drain


def joins(schematic, devices, nets):
    for device in devices:
        if {device.drain, device.source} != set(nets):
            schematic.fail(f"{device.name} does not join {' and '.join(nets)}", device.line)


def contacts(nets, wired):
    """Contact pattern and gap of a strip: a stack node that no other column shares is left uncontacted,
    in a column as wide as a contacted one, so both strips keep one gate pitch."""
    pattern = "".join("0" if nets.count(net) == 1 and net not in wired else "1" for net in nets)
    return pattern, mos.contacted_column() if "0" in pattern else 0


def strips(schematic, drawing, nmos_list, pmos_list, lower_nets, upper_nets, lower_top):
    """Both strips, each with its inner stack nodes uncontacted, and their rail columns."""
    length = nmos_list[0].l
    nmos_width = one_width(schematic, nmos_list, "NMOS")
    pmos_width = one_width(schematic, pmos_list, "PMOS")
    count = len(lower_nets) - 1
    output = schematic.pins("OUTPUT")[0]
    lower_pattern, lower_gap = contacts(lower_nets, ("VSS", output))
    upper_pattern, upper_gap = contacts(upper_nets, ("VDD", output))
    lower_request = mos.Mos("nmos", nmos_width, length, count, lower_pattern, gap=lower_gap)
    upper_request = mos.Mos("pmos", pmos_width, length, count, upper_pattern, gap=upper_gap)
    lower_bottom = lower_top - nmos_width
    if lower_bottom < T.nmos_band[0]:
        schematic.fail(f"NMOS width {nmos_width} does not fit under the Metal1 above it")
    left = T.active_margin
    lower = mos.draw(drawing, lower_request, left, lower_bottom, lower_nets, None)
    upper = mos.draw(drawing, upper_request, left, T.pmos_band[0], upper_nets, None)
    rails(drawing, lower, upper)
    return lower, upper


def sites_for(pmos_width, length, count):
    request = mos.Mos("pmos", pmos_width, length, count)
    return max(-(-(mos.active_width(request) + 2 * T.active_margin) // T.site_width), count + 2)


def highest_under(y):
    """Top of NMOS active whose contact metal keeps M1.b from a wire centred on y."""
    metal_to_active = rule("M1.c1") - rule("Cnt.c")           # contact metal past a one-contact active
    return (y - rule("M1.a") // 2 - rule("M1.b") - metal_to_active) // tech.GRID * tech.GRID


def under_pmos(schematic, y, what):
    """Refuses a Metal1 wire centred on y that would come nearer than M1.b to the PMOS contacts' metal."""
    if y + rule("M1.a") // 2 + rule("M1.b") > T.pmos_band[0] + rule("Cnt.c") - rule("M1.c1"):
        schematic.fail(f"{what} comes too near the PMOS contacts")


def strap(drawing, boxes, y, net):
    """Columns joined by a Metal1 bar centred on y, each column stretched to it."""
    half_wire = rule("M1.a") // 2
    for box in boxes:
        drawing.rect("Metal1", (box[0], min(box[1], y - half_wire), box[2], max(box[3], y + half_wire)), net)
    drawing.rect("Metal1", (boxes[0][0], y - half_wire, boxes[-1][2], y + half_wire), net)


def pads(schematic, drawing, lower, upper, gates, sides, width):
    """A poly contact and an input pin for each gate, below the NMOS or above the PMOS; returns the Metal2 tracks and the pins."""
    tracks = T.m2_tracks(width)
    landing_half = rule("V1.a") // 2 + rule("V1.c1")
    lower_bottom, upper_top = lower.active[1], upper.active[3]
    rows = pad_rows(min(box[1] for box, _ in lower.metal), lower_bottom)
    if not rows:
        schematic.fail(f"NMOS width {lower.active[3] - lower_bottom} leaves no room for the pads under it")
    lower_row, upper_row = max(rows), track(T.m1_last_track)
    if ABOVE in sides:
        upper_metal_top = max(box[3] for box, _ in upper.metal)
        if upper_row - landing_half - rule("M1.b") < upper_metal_top or upper_row - pad_half() - rule("Gat.d") < upper_top:
            schematic.fail(f"PMOS width {upper_top - upper.active[1]} leaves no room for the pads under the VDD rail")
    used, pins = [], []
    for (gate_left, gate_right), net, side in zip(lower.gates, gates, sides):
        centre = gate_left + pad_half()
        if side == BELOW:
            row = lower_row
            drawing.rect("GatPoly", (gate_left, row - pad_half(), gate_right, upper_top + rule("Gat.c")), net)
        else:
            row = upper_row
            drawing.rect("GatPoly", (gate_left, lower_bottom - rule("Gat.c"), gate_right, row + pad_half()), net)
        mos.poly_contact(drawing, centre, row, net)
        used.append(next_track(tracks, used, centre))
        pins.append(input_pin(centre, row, used[-1]))
        drawing.pin(net, pins[-1])
    return used, pins


def output_pin(schematic, drawing, output, wire, y, used, width, column):
    """The lane as the output pin on the first free Metal2 track right of the inputs' tracks.

    Where the Via1 landing stands closer than M1.b to the output column beside it, the landing is widened
    to the column, which closes the notch.
    """
    free = [x for x in T.m2_tracks(width) if x not in used and x > max(used)]
    if not free:
        schematic.fail(f"{width // T.site_width} sites leave no Metal2 track for {output}")
    lane_pin(drawing, output, wire, free[0], y)
    landing = via_landing(free[0], y)
    if 0 < landing[0] - column[2] < rule("M1.b"):
        drawing.pin(output, (column[0], landing[1], landing[2], landing[3]))


def output_lane(schematic, drawing, output, lower, upper, lane, used, width):
    """The output columns of both strips stretched to the lane between them, and the lane as the output pin."""
    half_wire = rule("M1.a") // 2
    lower_output, upper_outputs = lower.metal_of(output)[0], upper.metal_of(output)
    drawing.rect("Metal1", (lower_output[0], lower_output[1], lower_output[2], lane + half_wire), output)
    for box in upper_outputs:
        drawing.rect("Metal1", (box[0], lane - half_wire, box[2], box[3]), output)
    wire = (lower_output[0], lane - half_wire, upper_outputs[-1][2], lane + half_wire)
    output_pin(schematic, drawing, output, wire, lane, used, width, upper_outputs[-1])


def pull_up21(schematic, output, pmos_list, gates):
    """The common node of an AOI21 pull-up: the pair's PMOS in parallel from VDD, then the lone input's PMOS to the output."""
    lone_pmos = [device for device in pmos_list if output in (device.drain, device.source)]
    if len(lone_pmos) != 1 or lone_pmos[0].gate != gates[2]:
        schematic.fail(f"the pull-up needs one device from {output}, gated by {gates[2]}")
    common = other(lone_pmos[0], output)
    parallel = {device.gate: device for device in pmos_list if device is not lone_pmos[0]}
    if sorted(parallel) != sorted(gates[:2]):
        schematic.fail(f"the parallel PMOS gates {' '.join(sorted(parallel))} differ from the series NMOS gates {' '.join(sorted(gates[:2]))}")
    joins(schematic, parallel.values(), ("VDD", common))
    return common


def aoi21(schematic):
    """Y = !((A1 & A2) | B) from its schematic: a series pair and a lone device in each network.

    NMOS: rail, the pair in the schematic's order, the output, the lone device, rail. PMOS: the pair in
    parallel around VDD, their common node strapped on Metal1 below the strip, then the lone device to the
    output. The pair's pads lie under the NMOS and the lone device's pad above the PMOS, where no wire
    crosses their rows.
    """
    output, nmos_list, pmos_list = checked(schematic, "AOI21", 3)

    # NETWORKS
    lone_nmos = [device for device in nmos_list if {device.drain, device.source} == {output, "VSS"}]
    if len(lone_nmos) != 1:
        schematic.fail(f"the pull-down needs exactly one device from {output} to VSS")
    pair = list(reversed(chain(schematic, [d for d in nmos_list if d is not lone_nmos[0]], output, "VSS")))
    gates = [device.gate for device in pair] + [lone_nmos[0].gate]
    common = pull_up21(schematic, output, pmos_list, gates)

    # ROWS
    lane, strap_y = track(5), track(6)
    under_pmos(schematic, strap_y, "the strap of the parallel PMOS")
    drawing = Drawing(schematic.name, schematic.ports)
    width = frame(drawing, sites_for(pmos_list[0].w, nmos_list[0].l, 3))
    inner = other(pair[0], "VSS")
    lower, upper = strips(schematic, drawing, nmos_list, pmos_list, ["VSS", inner, output, "VSS"],
                          [common, "VDD", common, output], highest_under(lane))

    # STRAP
    strap(drawing, upper.metal_of(common), strap_y, common)

    used, _ = pads(schematic, drawing, lower, upper, gates, [BELOW, BELOW, ABOVE], width)
    output_lane(schematic, drawing, output, lower, upper, lane, used, width)
    return drawing


def aoi22(schematic):
    """Y = !((A1 & A2) | (B1 & B2)) from its schematic: two series pairs, and two parallel pairs in series.

    NMOS: rail, the first pair from the rail up, the output, the second pair down to the rail. PMOS: the
    parallel pair at VDD around its VDD column, then the pair at the output around the output column, so
    their common node lies on columns 0, 2 and 4. Columns 0 and 2 are strapped below the strip, where the
    VDD column does not reach, and 2 and 4 above it, where the output column does not reach.
    """
    output, nmos_list, pmos_list = checked(schematic, "AOI22", 4)

    # NETWORKS
    starts = [device for device in nmos_list if output in (device.drain, device.source)]
    if len(starts) != 2:
        schematic.fail(f"the pull-down needs two series pairs from {output} to VSS")
    pairs = []
    for start in starts:
        step = [device for device in nmos_list if device is not start and other(start, output) in (device.drain, device.source)]
        pairs.append(chain(schematic, [start] + step, output, "VSS"))
    if len({device.name for pair in pairs for device in pair}) != 4:
        schematic.fail("the two series pairs share a device")
    at_output = [device for device in pmos_list if output in (device.drain, device.source)]
    if len(at_output) != 2 or other(at_output[0], output) != other(at_output[1], output):
        schematic.fail(f"the pull-up needs a parallel pair at {output}")
    common = other(at_output[0], output)
    at_rail = [device for device in pmos_list if device not in at_output]
    joins(schematic, at_rail, ("VDD", common))
    groups = {frozenset(device.gate for device in pair): pair for pair in pairs}
    rail_pair = groups.get(frozenset(device.gate for device in at_rail))
    output_pair = groups.get(frozenset(device.gate for device in at_output))
    if rail_pair is None or output_pair is None:
        schematic.fail("each parallel PMOS pair must take the gates of one series NMOS pair")
    gates = [rail_pair[1].gate, rail_pair[0].gate, output_pair[0].gate, output_pair[1].gate]

    # ROWS
    lane, lower_strap = track(5), track(6)
    half_wire = rule("M1.a") // 2
    under_pmos(schematic, lower_strap, "the lower strap of the common node")
    drawing = Drawing(schematic.name, schematic.ports)
    width = frame(drawing, sites_for(pmos_list[0].w, nmos_list[0].l, 4))
    lower_nets = ["VSS", other(rail_pair[1], "VSS"), output, other(output_pair[1], "VSS"), "VSS"]
    lower, upper = strips(schematic, drawing, nmos_list, pmos_list, lower_nets,
                          [common, "VDD", common, output, common], highest_under(lane))

    used, pins = pads(schematic, drawing, lower, upper, gates, [BELOW, BELOW, ABOVE, ABOVE], width)

    # STRAPS
    # The upper strap keeps M1.b from the output column below it and from the pads above it
    columns = upper.metal_of(common)
    upper_output = upper.metal_of(output)[0]
    upper_strap = (min(pin[1] for pin in pins[2:]) - rule("M1.b") - half_wire) // tech.GRID * tech.GRID
    if upper_strap - half_wire - rule("M1.b") < upper_output[3]:
        schematic.fail(f"PMOS width {pmos_list[0].w} leaves no room for the strap above the strip")
    strap(drawing, columns[:2], lower_strap, common)
    strap(drawing, columns[1:], upper_strap, common)

    output_lane(schematic, drawing, output, lower, upper, lane, used, width)
    return drawing


def oai211(schematic):
    """Y = !((A1 | A2) & B & C) from its schematic: the output, two series devices, then a parallel pair to VSS.

    NMOS: the output, the series devices in the schematic's order, the pair's common node, VSS, and the
    common node again, strapped over the VSS column above the strip. PMOS: two lone devices around a VDD
    column, then the series pair from VDD to the output. The output lane runs above the strap and takes
    the output columns of both strips. The pad of the pair's device at VDD lies above the PMOS, beside
    the VDD columns, and the others under the NMOS.
    """
    output, nmos_list, pmos_list = checked(schematic, "OAI211", 4)

    # NETWORKS
    rail_side = [device for device in nmos_list if "VSS" in (device.drain, device.source)]
    if len(rail_side) != 2 or other(rail_side[0], "VSS") != other(rail_side[1], "VSS"):
        schematic.fail("the pull-down needs a parallel pair at VSS")
    common = other(rail_side[0], "VSS")
    series = chain(schematic, [device for device in nmos_list if device not in rail_side], output, common)
    lone = [device for device in pmos_list if {device.drain, device.source} == {"VDD", output}]
    if sorted(device.gate for device in lone) != sorted(device.gate for device in series):
        schematic.fail(f"the pull-up needs a device from VDD to {output} for each series NMOS")
    pair = chain(schematic, [device for device in pmos_list if device not in lone], output, "VDD")
    if sorted(device.gate for device in pair) != sorted(device.gate for device in rail_side):
        schematic.fail("the series PMOS pair must take the gates of the parallel NMOS pair")
    gates = [device.gate for device in series] + [pair[1].gate, pair[0].gate]

    # ROWS
    strap_y, lane = track(5), track(6)
    under_pmos(schematic, lane, "the output lane")
    drawing = Drawing(schematic.name, schematic.ports)
    width = frame(drawing, sites_for(pmos_list[0].w, nmos_list[0].l, 4))
    lower_nets = [output, other(series[0], output), common, "VSS", common]
    upper_nets = ["VDD", output, "VDD", other(pair[1], "VDD"), output]
    lower, upper = strips(schematic, drawing, nmos_list, pmos_list, lower_nets, upper_nets, highest_under(strap_y))

    # STRAP
    strap(drawing, lower.metal_of(common), strap_y, common)

    used, _ = pads(schematic, drawing, lower, upper, gates, [BELOW, BELOW, ABOVE, BELOW], width)
    output_lane(schematic, drawing, output, lower, upper, lane, used, width)
    return drawing
