import argparse
import sys
from pathlib import Path

from cistack import kit, lef, mos
from cistack import schematic as schematics
from cistack.cells import CELLS, gate
from cistack.template import TEMPLATE as T

FAMILIES = {gate.nand: "nand", gate.nor: "nor"}
OUT = Path("build/placement")


def family(name):
    if name not in CELLS or CELLS[name].draw not in FAMILIES:
        raise ValueError(f"{name} is not a NAND or NOR of the cell table")
    return FAMILIES[CELLS[name].draw]


def candidates(name):
    """(label, mirror) of every placement that the gate generator can draw for the cell.

    The series stack keeps the schematic's order, so a placement is that order or its mirror. Every device
    fits its band in one finger at the study's widths, and the generator draws one finger a device.
    """
    return [(f"{name}_P1", False), (f"{name}_P2", True)]


def build(name, out=OUT, cells="cells"):
    """Each candidate's schematic, GDS and LEF under out; returns (label, mirror, sites)."""
    kind = family(name)
    schematic = Path(cells) / f"{name}.spice"
    try:
        text = schematic.read_text()
    except OSError as error:
        raise ValueError(f"{schematic}: can't be read ({error.strerror})") from None
    out.mkdir(parents=True, exist_ok=True)
    found = []
    for label, mirror in candidates(name):
        spice = out / f"{label}.spice"
        spice.write_text(schematics.renamed(text, name, label))
        drawing = gate.draw(schematics.read(spice), kind, mirror)
        gds = drawing.write(out / f"{label}.gds")
        (out / f"{label}.lef").write_text(lef.macro(gds, spice, CELLS[name].lef_class))
        sites = (drawing.outline[2] - drawing.outline[0]) // T.site_width
        found.append((label, mirror, sites))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cistack.placement")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=OUT, type=Path)
    options = parser.parse_args(argv)
    try:
        kit.require(*kit.LAYOUT)
        for name in options.cells:
            for label, mirror, sites in build(name, options.out):
                print(f"{label}: {'mirrored' if mirror else 'schematic order'}, {sites} sites, {sites * T.site_width / 1000:.2f} um")
    except (kit.KitError, schematics.SchematicError, mos.DeviceError, lef.LefError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
