from cistack import mos
from cistack.cells.row import frame
from cistack.drawing import Drawing
from cistack.tech import rule
from cistack.template import TEMPLATE as T


def draw(schematic):
    if schematic.devices:
        schematic.fail("TAP holds ties only, no devices", schematic.devices[0].line)
    if set(schematic.ports) != {"VDD", "VSS"}:
        schematic.fail("TAP has the ports VDD and VSS only")
    drawing = Drawing(schematic.name, schematic.ports)
    width = frame(drawing, T.tap_sites, psd=False)
    inset = T.tap_psd_margin + rule("pSD.c1")
    nmos_bottom, nmos_top = T.nmos_band
    pmos_bottom, pmos_top = T.pmos_band

    ptap = mos.draw_tap(drawing, mos.Tap("ptap", width - 2 * inset, nmos_top - nmos_bottom), inset, nmos_bottom, "VSS")
    drawing.rect("Metal1", (ptap[0], 0, ptap[2], ptap[3]), "VSS")
    ntap = mos.draw_tap(drawing, mos.Tap("ntap", width - 2 * T.active_margin, pmos_top - pmos_bottom),
                        T.active_margin, pmos_bottom, "VDD")
    drawing.rect("Metal1", (ntap[0], ntap[1], ntap[2], T.height), "VDD")
    return drawing
