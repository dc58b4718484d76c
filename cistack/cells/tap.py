from cistack import mos
from cistack.cells.row import frame
from cistack.drawing import Drawing
from cistack.template import TEMPLATE as T


def draw(schematic):
    if schematic.devices:
        schematic.fail("TAP holds ties only, no devices", schematic.devices[0].line)
    if set(schematic.ports) != {"VDD", "VSS"}:
        schematic.fail("TAP has the ports VDD and VSS only")
    drawing = Drawing(schematic.name, schematic.ports)
    width = frame(drawing, T.tap_sites, psd=False)
    inset = T.tap_psd_margin + mos.rule("pSD.c1")

    ptap = mos.tap(drawing, "ptap", (inset, T.nmos_band[0], width - inset, T.nmos_band[1]), "VSS")
    drawing.rect("Metal1", (ptap[0], 0, ptap[2], ptap[3]), "VSS")
    ntap = mos.tap(drawing, "ntap", (T.active_margin, T.pmos_band[0], width - T.active_margin, T.pmos_band[1]), "VDD")
    drawing.rect("Metal1", (ntap[0], ntap[1], ntap[2], T.height), "VDD")
    return drawing
