from pathlib import Path

import klayout.db as kdb

from cistack import tech
from cistack.drawing import read_cell
from cistack.cells import CELLS
from cistack.template import TEMPLATE as T

FAR = 10 ** 7             # nm, past any cell


class EdgeError(ValueError):
    pass


def expected(name, width, template=T):
    """{layer: [box]} of the well and implant that the row template fixes for a cell of this width."""
    t = template
    boxes = {"NWell": [(-t.nwell_overhang, t.nwell_bottom, width + t.nwell_overhang, t.height + t.nwell_overhang)]}
    if CELLS[name].welltap:
        # TAP's pSD is its ptap's, off the side edges and inside the NMOS band's enclosure, and a strip along the top
        grow = tech.rule("pSD.c1")
        boxes["pSD"] = [(t.tap_psd_margin, t.nmos_band[0] - grow, width - t.tap_psd_margin, t.nmos_band[1] + grow),
                        (0, t.tap_psd_strip_bottom, width, t.height)]
    else:
        boxes["pSD"] = [(-t.psd_overhang, t.psd_bottom, width + t.psd_overhang, t.height)]
    return boxes


def rails(width, template=T):
    """(net, rail box, side of the rail that faces the cell) of both rails."""
    half = template.rail_width // 2
    return [("VSS", (0, -half, width, half), "top"), ("VDD", (0, template.height - half, width, template.height + half), "bottom")]


def shown(region):
    boxes = [str(polygon.bbox()) if polygon.is_box() else str(polygon) for polygon in region.each()]
    return "nothing" if not boxes else ", ".join(boxes)


def same(region, boxes):
    """The region is exactly the union of the boxes."""
    wanted = kdb.Region()
    for box in boxes:
        wanted.insert(kdb.Box(*box))
    return (region ^ wanted.merged()).is_empty()


def problems(gds, name, template=T):
    """Each place where the cell's NWell, pSD or rail Metal1 leaves the row template; an empty list means none."""
    if name not in CELLS:
        raise EdgeError(f"{name} is not in the cell table")
    layout, cell = read_cell(gds, name, EdgeError)

    def region(layer):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()

    outline = region(tech.outline_layer())
    if outline.count() != 1 or not outline.is_box():
        raise EdgeError(f"{gds}: the outline layer holds no single box")
    box = outline.bbox()
    if (box.left, box.bottom, box.top) != (0, 0, template.height) or box.width() % template.site_width:
        raise EdgeError(f"{gds}: outline {box} is not a whole number of sites at the origin")
    width = box.width()

    found = []
    for layer, wanted in expected(name, width, template).items():
        drawn = region(tech.layer(layer))
        if not same(drawn, wanted):
            found.append(f"{name}: {layer} is {shown(drawn)}, the template puts it at {wanted}")

    # RAILS
    # Below the VSS rail's top edge, and above the VDD rail's bottom edge, Metal1 must be the rail exactly.
    # Just inside that edge the rail must end, so the strip of one grid step there is not wholly covered.
    metal = region(tech.layer("Metal1"))
    for net, wanted, inner in rails(width, template):
        left, bottom, right, top = wanted
        if inner == "top":
            beyond, strip = kdb.Box(-FAR, -FAR, FAR, top), kdb.Box(left, top, right, top + tech.GRID)
        else:
            beyond, strip = kdb.Box(-FAR, bottom, FAR, FAR), kdb.Box(left, bottom - tech.GRID, right, bottom)
        drawn = metal & kdb.Region(beyond)
        if not same(drawn, [wanted]):
            found.append(f"{name}: the {net} rail is {shown(drawn)}, the template puts it at {wanted}")
        elif (kdb.Region(strip) - metal).is_empty():
            found.append(f"{name}: the {net} rail's Metal1 runs past its {inner} edge at {top if inner == 'top' else bottom}")
    return found


def check(names, folder="build/gds"):
    """Every problem of the named cells' GDS; a missing GDS is an error."""
    found = []
    for name in names:
        path = Path(folder) / f"{name}.gds"
        if not path.is_file():
            raise EdgeError(f"{path}: missing; build it with 'make gds'")
        found += problems(path, name)
    return found
