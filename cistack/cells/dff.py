from dataclasses import dataclass

from cistack import mos, tech
from cistack.cells.aoi import other
from cistack.cells.gate import one_width
from cistack.cells.row import contact_metal, frame, input_pin, pad_half, union, via_landing
from cistack.drawing import Drawing
from cistack.tech import rule
from cistack.template import TEMPLATE as T

RAILS = ("VSS", "VDD")


@dataclass(frozen=True)
class Flop:
    clock: str
    data: str
    output: str
    clkn: str
    clkp: str
    db: str
    ma: str
    mb: str
    sa: str
    sb: str
    n1: str
    p1: str
    n2: str
    p2: str
    length: int
    nmos_width: int
    pmos_width: int
    output_width: int                  # the output stage's PMOS


def read(schematic):
    """The flip-flop's nets by their part in it, found from how the devices join; any other netlist is refused."""
    outputs, inputs = schematic.pins("OUTPUT"), schematic.pins("INPUT")
    if len(outputs) != 1 or len(inputs) != 2:
        schematic.fail("a flip-flop has one output and two inputs")
    nmos_list, pmos_list = schematic.of_kind("nmos"), schematic.of_kind("pmos")
    if len(nmos_list) != 12 or len(pmos_list) != 12:
        schematic.fail("the flip-flop has 12 sg13_lv_nmos and 12 sg13_lv_pmos")
    for device in nmos_list + pmos_list:
        if device.nf != 1:
            schematic.fail(f"{device.name}: the flip-flop generator draws one finger a device", device.line)
        if device.l != nmos_list[0].l:
            schematic.fail(f"{device.name}: both strips keep one gate pitch, so every l is equal", device.line)
        if device.bulk != ("VSS" if device.kind == "nmos" else "VDD"):
            schematic.fail(f"{device.name}: bulk {device.bulk} is not its rail", device.line)
    used = []

    def inverters(net):
        return [(nmos, pmos) for nmos in nmos_list for pmos in pmos_list
                if nmos.gate == pmos.gate == net and "VSS" in (nmos.drain, nmos.source)
                and {pmos.drain, pmos.source} == {other(nmos, "VSS"), "VDD"}]

    def inverter(net, what):
        found = inverters(net)
        if len(found) != 1:
            schematic.fail(f"{what} needs one inverter on {net}")
        used.extend(found[0])
        return other(found[0][0], "VSS")

    def between(devices, gate, ends, what):
        found = [device for device in devices if device.gate == gate and {device.drain, device.source} == set(ends)]
        if len(found) != 1:
            schematic.fail(f"{what} needs one {devices[0].kind.upper()} on {gate} between {ends[0]} and {ends[1]}")
        used.append(found[0])

    def leaving(devices, gate, start, what):
        """The far end of the one device on gate that leaves start for a net other than a rail."""
        found = [device for device in devices
                 if device.gate == gate and start in (device.drain, device.source) and other(device, start) not in RAILS]
        if len(found) != 1:
            schematic.fail(f"{what} needs one {devices[0].kind.upper()} on {gate} at {start}; the generator draws a rising-edge flip-flop")
        used.append(found[0])
        return other(found[0], start)

    def passing(start, nmos_gate, pmos_gate, what):
        end = leaving(nmos_list, nmos_gate, start, what)
        between(pmos_list, pmos_gate, (start, end), what)
        return end

    def feedback(devices, output, clock_net, held, rail, what):
        middle = leaving(devices, clock_net, output, what)
        between(devices, held, (middle, rail), what)
        return middle

    def drives_two(net):
        first = inverters(net)
        return len(first) == 1 and len(inverters(other(first[0][0], "VSS"))) == 1

    # CLOCK AND DATA
    clocks = [net for net in inputs if drives_two(net)]
    if len(clocks) != 1:
        schematic.fail("exactly one input must drive two inverters in a row, which make the clock's phases")
    clock = clocks[0]
    data = [net for net in inputs if net != clock][0]
    clkn = inverter(clock, "the clock")
    clkp = inverter(clkn, "the clock")
    db = inverter(data, f"the data input {data}")

    # LATCHES
    ma = passing(db, clkn, clkp, "the master's transmission gate")
    mb = inverter(ma, "the master latch")
    n1 = feedback(nmos_list, ma, clkp, mb, "VSS", "the master's feedback")
    p1 = feedback(pmos_list, ma, clkn, mb, "VDD", "the master's feedback")
    sa = passing(mb, clkp, clkn, "the slave's transmission gate")
    sb = inverter(sa, "the slave latch")
    n2 = feedback(nmos_list, sa, clkn, sb, "VSS", "the slave's feedback")
    p2 = feedback(pmos_list, sa, clkp, sb, "VDD", "the slave's feedback")
    output = inverter(sb, "the output stage")
    if output != outputs[0]:
        schematic.fail(f"the output stage drives {output}, not the output {outputs[0]}")

    nets = [clock, data, output, clkn, clkp, db, ma, mb, sa, sb, n1, p1, n2, p2]
    if len(set(nets)) != len(nets):
        schematic.fail("the flip-flop's nodes are not distinct nets")
    names = [device.name for device in used]
    if len(set(names)) != len(names):
        schematic.fail(f"{' '.join(sorted({name for name in names if names.count(name) > 1}))} serve the flip-flop twice")

    # WIDTHS
    output_pmos = inverters(sb)[0][1]
    pmos_width = one_width(schematic, [device for device in pmos_list if device is not output_pmos], "PMOS")
    if output_pmos.w < pmos_width:
        schematic.fail(f"{output_pmos.name}: the output PMOS is as wide as the other PMOS or wider", output_pmos.line)
    return Flop(clock, data, output, clkn, clkp, db, ma, mb, sa, sb, n1, p1, n2, p2, nmos_list[0].l,
                one_width(schematic, nmos_list, "NMOS"), pmos_width, output_pmos.w)


# METAL1
class Metal:
    """Metal1 of the cell by net, so that pins can be placed where they keep M1.b from the other nets."""

    def __init__(self, drawing, boxes):
        self.drawing = drawing
        self.boxes = list(boxes)

    def wire(self, box, net):
        self.drawing.rect("Metal1", box, net)
        self.boxes.append((box, net))

    def pin(self, box, net):
        self.drawing.pin(net, box)
        self.boxes.append((box, net))

    def clear(self, box, net):
        space = rule("M1.b")
        return all(box[0] - taken[2] >= space or taken[0] - box[2] >= space or box[1] - taken[3] >= space
                   or taken[1] - box[3] >= space for taken, name in self.boxes if name != net)


def flat_metal(x, y):
    """Metal1 over a poly contact at (x, y) with its endcaps at the sides, so it is no taller than the contact."""
    cut, endcap = rule("Cnt.a") // 2, rule("M1.c1")
    return (x - cut - endcap, y - cut, x + cut + endcap, y + cut)


def square(x, y):
    """Metal1 exactly over a contact at (x, y), where a wider piece holds the endcaps."""
    cut = rule("Cnt.a") // 2
    return (x - cut, y - cut, x + cut, y + cut)


def middle(box):
    return (box[0] + box[2]) // 2 // tech.GRID * tech.GRID


def centre(gate):
    return (gate[0] + gate[1]) // 2 // tech.GRID * tech.GRID


def draw(schematic):
    """A rising-edge D flip-flop from its schematic, in one row of columns with the output stage apart.

    Columns in both bands, with the NMOS gate over the PMOS gate where they differ:
      clkn CLK rail D db clkn/clkp ma clkp/clkn n1 mb rail ma mb clkp/clkn sa clkn/clkp n2 sb rail sa sb
      and after a break: Q sb rail clkn clkp
    The four clocked gates meet their clocks on poly bars outside the bands. Below the NMOS the outer
    bar (clkn) runs the length of the cell under a nested inner bar (clkp), and above the PMOS the
    nesting is the other way round. Each clock crosses the bands once on Metal1, over a stack node,
    from its inner bar to its outer bar on the other side. Between the bands each latch's inverter
    output reaches both halves of its feedback gate on Metal1, and the inverter's input reaches its
    gate on a poly bar that passes between those halves.
    """
    flop = read(schematic)
    pad, cut, endcap = pad_half(), rule("Cnt.a") // 2, rule("M1.c1")
    poly, poly_space = rule("Gat.a"), rule("Gat.b")
    extension = rule("Gat.c")

    def flip(y):
        return T.height - y

    # ROWS BELOW THE NMOS
    # The outer bar's pads carry Metal1 no taller than the contact, which comes nearest the rail
    outer_pad = T.rail_width // 2 + rule("M1.b") + cut
    outer_bar = (outer_pad - pad, outer_pad - pad + poly)
    inner_bar = (outer_pad + pad + poly_space, outer_pad + pad + poly_space + poly)
    inner_pad = inner_bar[0] + poly // 2 // tech.GRID * tech.GRID
    nmos_bottom = max(inner_bar[1] + poly_space + extension, inner_pad + pad + rule("Gat.d"), inner_pad + cut + rule("Cnt.e"))
    nmos_top = nmos_bottom + flop.nmos_width
    pmos_top = flip(nmos_bottom)
    pmos_bottom = pmos_top - flop.pmos_width
    if nmos_bottom < T.nmos_band[0] or nmos_top > T.nmos_band[1]:
        schematic.fail(f"NMOS width {flop.nmos_width} does not fit the NMOS band above the clock bars")
    if pmos_top - flop.output_width < T.pmos_band[0]:
        schematic.fail(f"PMOS width {flop.output_width} does not fit the PMOS band under the clock bars")

    # ROWS BETWEEN THE BANDS
    lower_metal = nmos_top - rule("Cnt.c") + endcap
    upper_metal = pmos_bottom + rule("Cnt.c") - endcap
    lower_pad = lower_metal + rule("M1.b") + cut + endcap
    cross_bar = (lower_pad + pad + poly_space, lower_pad + pad + poly_space + poly)
    cross_pad = cross_bar[0] + poly // 2 // tech.GRID * tech.GRID
    upper_pad = cross_bar[1] + poly_space + pad
    if (cross_pad - pad < nmos_top + extension + poly_space or cross_pad + pad + poly_space > pmos_bottom - extension
            or upper_pad + cut + endcap + rule("M1.b") > upper_metal):
        schematic.fail("the bands leave no room between them for the latches' crossings")

    # STRIPS
    lower_nets = [flop.clkn, "VSS", flop.db, flop.ma, flop.n1, "VSS", flop.mb, flop.sa, flop.n2, "VSS", flop.sb]
    upper_nets = [flop.clkn, "VDD", flop.db, flop.ma, flop.p1, "VDD", flop.mb, flop.sa, flop.p2, "VDD", flop.sb]
    pattern = "".join("0" if net in (flop.n1, flop.n2) else "1" for net in lower_nets)
    # The stack nodes are as wide as a contacted column: a clock wire crosses the band over each, beside a pad
    gap = mos.contacted_column()
    main_lower = mos.Mos("nmos", flop.nmos_width, flop.length, 10, pattern, gap=gap)
    main_upper = mos.Mos("pmos", flop.pmos_width, flop.length, 10, pattern, gap=gap)
    out_lower = mos.Mos("nmos", flop.nmos_width, flop.length, 2)
    out_upper = mos.Mos("pmos", flop.pmos_width, flop.length, 2)
    main_left = T.active_margin
    out_left = main_left + mos.active_width(main_lower) + rule("Act.b")
    sites = -(-(out_left + mos.active_width(out_lower) + T.active_margin) // T.site_width)
    drawing = Drawing(schematic.name, schematic.ports)
    width = frame(drawing, sites)
    lower = mos.draw(drawing, main_lower, main_left, nmos_bottom, lower_nets, None)
    upper = mos.draw(drawing, main_upper, main_left, pmos_bottom, upper_nets, None)
    out_low = mos.draw(drawing, out_lower, out_left, nmos_bottom, [flop.output, "VSS", flop.clkp], None)
    out_up = mos.draw(drawing, out_upper, out_left, pmos_bottom, [flop.output, "VDD", flop.clkp], None)
    strips = (lower, upper, out_low, out_up)
    metal = Metal(drawing, [pair for strip in strips for pair in strip.metal])
    half_rail = T.rail_width // 2
    metal.boxes += [((0, -half_rail, width, half_rail), "VSS"), ((0, T.height - half_rail, width, T.height + half_rail), "VDD")]
    for strip in strips:
        for box, net in strip.metal:
            if net == "VSS":
                metal.wire((box[0], 0, box[2], box[3]), net)
            elif net == "VDD":
                metal.wire((box[0], box[1], box[2], T.height), net)

    # A wider output PMOS grows down into the gap, and its extra active ends Act.c past the gate, inside the rail column
    out_gates = out_low.gates
    if flop.output_width > flop.pmos_width:
        jog = out_gates[0][1] + rule("Act.c")
        if jog + rule("Gat.d") > out_gates[1][0]:
            schematic.fail("the output PMOS's rail column is too narrow for its wider active")
        drawing.rect("Activ", (out_left, pmos_top - flop.output_width, jog, pmos_bottom))

    gates = lower.gates
    clock_in, data_in, outer_left, inner_left, master_feedback, master_inverter = gates[:6]
    inner_right, outer_right, slave_feedback, slave_inverter = gates[6:]
    output_gate, phase_gate = out_gates

    def column(strip, index):
        left, right, _ = strip.columns[index]
        return middle((left, 0, right, 0))

    def gate_poly(gate, bottom, top, net):
        drawing.rect("GatPoly", (gate[0], bottom, gate[1], top), net)

    pmos_end = pmos_top + extension

    # CLOCK BARS BELOW THE NMOS
    clkn_column = lower.metal_of(flop.clkn)[0]
    clkn_crossing = column(lower, 4)
    clkp_crossing = column(lower, 8)
    start = mos.poly_contact(drawing, middle(clkn_column), outer_pad, flop.clkn)
    mos.poly_contact(drawing, clkn_crossing, outer_pad, flop.clkn)
    drawing.rect("GatPoly", (start[0], outer_bar[0], phase_gate[1], outer_bar[1]), flop.clkn)
    for gate in (outer_left, outer_right):
        gate_poly(gate, outer_bar[0], nmos_bottom, flop.clkn)
    gate_poly(phase_gate, outer_bar[0], pmos_end, flop.clkn)
    drawing.rect("GatPoly", (inner_left[0], inner_bar[0], inner_right[1], inner_bar[1]), flop.clkp)
    for gate in (inner_left, inner_right):
        gate_poly(gate, inner_bar[0], nmos_bottom, flop.clkp)
    mos.poly_contact(drawing, centre(inner_right), inner_pad, flop.clkp)

    # CLOCK BARS ABOVE THE PMOS
    clkp_column = out_up.metal_of(flop.clkp)[0]
    end = mos.poly_contact(drawing, middle(clkp_column), flip(outer_pad), flop.clkp)
    mos.poly_contact(drawing, centre(outer_right), flip(outer_pad), flop.clkp)
    drawing.rect("GatPoly", (outer_left[0], flip(outer_bar[1]), end[2], flip(outer_bar[0])), flop.clkp)
    for gate in (outer_left, outer_right):
        gate_poly(gate, pmos_top, flip(outer_bar[0]), flop.clkp)
    drawing.rect("GatPoly", (inner_left[0], flip(inner_bar[1]), inner_right[1], flip(inner_bar[0])), flop.clkn)
    for gate in (inner_left, inner_right):
        gate_poly(gate, pmos_top, flip(inner_bar[0]), flop.clkn)
    mos.poly_contact(drawing, centre(inner_left), flip(inner_pad), flop.clkn)

    # CLOCK WIRES
    # clkn rises over n1 from its outer bar below to its inner bar above, clkp over n2 the other way
    metal.wire(flat_metal(middle(clkn_column), outer_pad), flop.clkn)
    metal.wire(union(square(middle(clkn_column), outer_pad), upper.metal_of(flop.clkn)[0]), flop.clkn)
    metal.wire(flat_metal(clkn_crossing, outer_pad), flop.clkn)
    metal.wire(union(square(clkn_crossing, outer_pad), square(clkn_crossing, flip(inner_pad))), flop.clkn)
    metal.wire(union(flat_metal(centre(inner_left), flip(inner_pad)), square(clkn_crossing, flip(inner_pad))), flop.clkn)
    metal.wire(union(flat_metal(centre(inner_right), inner_pad), square(clkp_crossing, inner_pad)), flop.clkp)
    metal.wire(union(square(clkp_crossing, inner_pad), square(clkp_crossing, flip(outer_pad))), flop.clkp)
    metal.wire(union(flat_metal(centre(outer_right), flip(outer_pad)), square(clkp_crossing, flip(outer_pad))), flop.clkp)
    metal.wire(flat_metal(middle(clkp_column), flip(outer_pad)), flop.clkp)
    metal.wire(union(out_low.metal_of(flop.clkp)[0], square(middle(clkp_column), flip(outer_pad))), flop.clkp)

    # COLUMNS ACROSS THE GAP
    for net in (flop.db, flop.ma, flop.mb, flop.sa):
        bottom, top = lower.metal_of(net)[0], upper.metal_of(net)[0]
        metal.wire((bottom[0], bottom[1], bottom[2], top[3]), net)

    # LATCHES
    # Each inverter output meets its feedback gate's two halves on Metal1 rows; the inverter's input
    # node reaches its straight gate on a poly bar that passes between the halves
    for output, feedback, inverter, source in ((flop.mb, master_feedback, master_inverter, flop.ma),
                                               (flop.sb, slave_feedback, slave_inverter, flop.sa)):
        column_box = lower.metal_of(output)[0]
        pad_x = feedback[0] + pad
        for row in (lower_pad, upper_pad):
            mos.poly_contact(drawing, pad_x, row, output)
            metal.wire(contact_metal(pad_x, row), output)
            metal.wire(union(square(pad_x, row), (column_box[0], row - cut, column_box[2], row + cut)), output)
        gate_poly(feedback, nmos_top, lower_pad, output)
        gate_poly(feedback, upper_pad, pmos_bottom, output)
        gate_poly(inverter, nmos_top, pmos_bottom, source)
        crossing = mos.poly_contact(drawing, middle(lower.metal_of(source)[0]), cross_pad, source)
        drawing.rect("GatPoly", (crossing[0], cross_bar[0], inverter[1], cross_bar[1]), source)

    # SLAVE TO THE OUTPUT STAGE
    # sb leaves its column under the NMOS and passes under the output column to the output gate's pad
    sb_column = lower.metal_of(flop.sb)[0]
    sb_pad = output_gate[1] - pad
    mos.poly_contact(drawing, sb_pad, inner_pad, flop.sb)
    gate_poly(output_gate, inner_pad - pad, pmos_end, flop.sb)
    metal.wire(contact_metal(sb_pad, inner_pad), flop.sb)
    metal.wire(union(square(middle(sb_column), inner_pad), square(sb_pad, inner_pad)), flop.sb)
    metal.wire(union(square(middle(sb_column), inner_pad), upper.metal_of(flop.sb)[0]), flop.sb)

    # INPUTS
    tracks = T.m2_tracks(width)
    used = []

    def pin_track(net, near, shape):
        """The free Metal2 track nearest near, right before left, whose pin keeps M1.b from the other nets and the sides."""
        for x in sorted((x for x in tracks if x not in used), key=lambda x: (abs(x - near), x < near)):
            box = shape(x)
            if metal.clear(box, net) and box[0] >= T.metal1_margin and box[2] <= width - T.metal1_margin:
                used.append(x)
                return x
        schematic.fail(f"no Metal2 track for the pin of {net} keeps M1.b from the other nets")

    landing_half = rule("V1.a") // 2 + rule("V1.c1")
    middle_row = min(T.m1_tracks, key=lambda y: abs(y - (lower_metal + upper_metal) // 2))
    if middle_row - landing_half - rule("M1.b") < lower_metal or middle_row + landing_half + rule("M1.b") > upper_metal:
        schematic.fail("no Metal1 track between the bands holds the pins")
    clock_x = clock_in[0] + pad
    mos.poly_contact(drawing, clock_x, middle_row, flop.clock)
    gate_poly(clock_in, nmos_top, pmos_bottom, flop.clock)
    clock_track = pin_track(flop.clock, clock_x, lambda x: input_pin(clock_x, middle_row, x))
    metal.pin(input_pin(clock_x, middle_row, clock_track), flop.clock)

    # The data pad lies under the NMOS, between the outer bar and the band
    data_x = data_in[0] + pad
    lowest = outer_bar[1] + poly_space + pad
    highest = min(nmos_bottom - rule("Gat.d") - pad, nmos_bottom - rule("Cnt.e") - cut)
    rows = [y for y in T.m1_tracks if lowest <= y <= highest]
    if not rows:
        schematic.fail(f"no Metal1 track under the NMOS holds the pad of {flop.data}")
    data_row = max(rows)
    mos.poly_contact(drawing, data_x, data_row, flop.data)
    gate_poly(data_in, data_row - pad, pmos_end, flop.data)
    data_track = pin_track(flop.data, data_x, lambda x: input_pin(data_x, data_row, x))
    metal.pin(input_pin(data_x, data_row, data_track), flop.data)

    # OUTPUT
    bottom, top = out_low.metal_of(flop.output)[0], out_up.metal_of(flop.output)[0]
    column_box = (bottom[0], bottom[1], bottom[2], top[3])

    def output_pin(x):
        landing = via_landing(x, middle_row)
        return union(landing, (column_box[0], landing[1], column_box[2], landing[3]))

    output_track = pin_track(flop.output, middle(column_box), output_pin)
    metal.pin(column_box, flop.output)
    metal.pin(output_pin(output_track), flop.output)
    return drawing
