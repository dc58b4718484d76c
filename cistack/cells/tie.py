from cistack import mos
from cistack.cells.row import frame, union, via_landing
from cistack.drawing import Drawing
from cistack.tech import rule
from cistack.template import TEMPLATE as T

SITES = 3
RAILS = ("VDD", "VSS")


def devices(schematic):
    """The NMOS and PMOS of a TIE, each gate held by the other's drain; anything else is refused."""
    nmos_list, pmos_list = schematic.of_kind("nmos"), schematic.of_kind("pmos")
    if len(nmos_list) != 1 or len(pmos_list) != 1 or len(schematic.devices) != 2:
        schematic.fail("a TIE holds exactly one sg13_lv_nmos and one sg13_lv_pmos")
    nmos, pmos = nmos_list[0], pmos_list[0]
    for device, rail in ((nmos, "VSS"), (pmos, "VDD")):
        if device.nf != 1:
            schematic.fail(f"{device.name}: the TIE generator draws one finger", device.line)
        if device.source != rail or device.bulk != rail:
            schematic.fail(f"{device.name}: source and bulk must both be {rail}", device.line)
        if device.gate in RAILS:
            schematic.fail(f"{device.name}: gate on {device.gate}; a TIE gate is held by the other device's drain, "
                           "so no gate meets a rail", device.line)
    if nmos.gate != pmos.drain or pmos.gate != nmos.drain:
        schematic.fail(f"the gate of {nmos.name} must be the drain of {pmos.name} and the reverse", pmos.line)
    if nmos.drain == pmos.drain:
        schematic.fail("the two drains of a TIE are its two outputs, so they can't share a net", pmos.line)
    outputs = schematic.pins("OUTPUT")
    if sorted(outputs) != sorted([nmos.drain, pmos.drain]):
        schematic.fail(f"the outputs of a TIE are the drains {pmos.drain} and {nmos.drain}")
    return nmos, pmos


def draw(schematic):
    nmos, pmos = devices(schematic)
    high, low = pmos.drain, nmos.drain
    drawing = Drawing(schematic.name, schematic.ports)
    width = frame(drawing, SITES)
    tracks = T.m2_tracks(width)
    pad_half = rule("Cnt.a") // 2 + rule("Cnt.d")
    contact_half = rule("Cnt.a") // 2
    endcap = rule("M1.c1")
    spacing = rule("M1.b")

    # DEVICES
    # Each device sits near the outer edge of its band, so the inner part is free for the gate pads. Its drain
    # column must still keep M1.b from the rail, which the band edge alone does not give.
    left = T.active_margin
    rail_clearance = T.rail_width // 2 + spacing + endcap
    lower_y = max(T.nmos_band[0], rail_clearance - mos.contact_stack(0, nmos.w)[0][0])
    upper_y = min(T.pmos_band[1] - pmos.w, T.height - rail_clearance - mos.contact_stack(0, pmos.w)[-1][1])
    if lower_y + nmos.w > T.nmos_band[1] or upper_y < T.pmos_band[0]:
        schematic.fail("a device is too wide to fit its band once its drain column keeps M1.b from the rail")
    lower = mos.draw(drawing, mos.Mos("nmos", nmos.w, nmos.l), left, lower_y, [low, "VSS"], high)
    upper = mos.draw(drawing, mos.Mos("pmos", pmos.w, pmos.l), left, upper_y, ["VDD", high], low)
    low_drain, vss_column = lower.metal_of(low)[0], lower.metal_of("VSS")[0]
    vdd_column, high_drain = upper.metal_of("VDD")[0], upper.metal_of(high)[0]

    # RAILS
    drawing.rect("Metal1", (vss_column[0], 0, vss_column[2], vss_column[3]), "VSS")
    drawing.rect("Metal1", (vdd_column[0], vdd_column[1], vdd_column[2], T.height), "VDD")

    # GATE PADS
    # The HI pad leans right and the LO pad left, so each contact keeps M1.b from the other net's column.
    lower_gate, upper_gate = lower.gates[0], upper.gates[0]
    high_row, low_row = T.m1_tracks[2], T.m1_tracks[5]
    high_centre = lower_gate[0] + pad_half
    low_centre = upper_gate[1] - pad_half
    high_pad = mos.poly_contact(drawing, high_centre, high_row, high)
    low_pad = mos.poly_contact(drawing, low_centre, low_row, low)
    drawing.rect("GatPoly", (lower_gate[0], lower.active[1] - rule("Gat.c"), lower_gate[1], high_pad[1]), high)
    drawing.rect("GatPoly", (upper_gate[0], low_pad[3], upper_gate[1], upper.active[3] + rule("Gat.c")), low)
    pad_gap = max(rule("Gat.d"), rule("Cnt.e") - rule("Cnt.d"))
    if high_pad[1] - lower.active[3] < pad_gap or upper.active[1] - low_pad[3] < pad_gap:
        schematic.fail("a device is too wide for its gate pad to keep Gat.d and Cnt.e from the active")

    # HI
    high_track = min(tracks, key=lambda x: abs(x - (high_drain[0] + high_drain[2]) // 2))
    high_strip = union((high_centre - contact_half, high_row - contact_half - endcap,
                        high_drain[2], high_row + contact_half + endcap), via_landing(high_track, high_row))
    drawing.rect("Metal1", (high_drain[0], high_strip[1], high_drain[2], high_drain[3]), high)
    drawing.pin(high, high_strip)

    # LO
    low_track = min(tracks, key=lambda x: abs(x - (low_drain[0] + low_drain[2]) // 2))
    low_strip = union((low_drain[0], low_row - contact_half - endcap,
                       low_centre + contact_half, low_row + contact_half + endcap), via_landing(low_track, low_row))
    drawing.rect("Metal1", (low_drain[0], low_drain[1], low_drain[2], low_strip[3]), low)
    drawing.pin(low, low_strip)

    # CLEARANCES
    if high_strip[0] - low_drain[2] < spacing or high_drain[0] - low_strip[2] < spacing:
        schematic.fail("the HI and LO wires come closer than M1.b; the gate length or the template moved them")
    if high_strip[1] - vss_column[3] < spacing or vdd_column[1] - low_strip[3] < spacing:
        schematic.fail("a device is too wide for its rail column to keep M1.b from the gate pads")
    return drawing
