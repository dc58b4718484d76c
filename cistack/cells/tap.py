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
    pmos_bottom, _ = T.pmos_band

    ptap = mos.draw_tap(drawing, mos.Tap("ptap", width - 2 * inset, nmos_top - nmos_bottom), inset, nmos_bottom, "VSS")
    drawing.rect("Metal1", (ptap[0], 0, ptap[2], ptap[3]), "VSS")
    # The ntap stops short of the band's top for a pSD strip along the top edge, which joins the pSD of the
    # cells beside and above, so two diagonal TAPs across a VDD rail leave no narrow neck of pSD between them
    strip = T.tap_psd_strip_bottom
    ntap = mos.draw_tap(drawing, mos.Tap("ntap", width - 2 * T.active_margin, strip - rule("pSD.d1") - pmos_bottom),
                        T.active_margin, pmos_bottom, "VDD")
    drawing.rect("Metal1", (ntap[0], ntap[1], ntap[2], T.height), "VDD")
    drawing.rect("pSD", (0, strip, width, T.height))
    return drawing
