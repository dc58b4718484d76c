import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from cistack import tech
from cistack.drawing import read_cell
from cistack.tech import rule


class ContactError(ValueError):
    pass


@dataclass(frozen=True)
class Column:
    layer: str          # Activ or GatPoly
    left: int
    right: int
    bottom: int         # ends of the layer along the column
    top: int
    contacts: int
    allowed: int

    def __str__(self):
        return (f"{self.layer} column at x {self.left}..{self.right} nm, y {self.bottom}..{self.top} nm "
                f"holds {self.contacts} contact{'' if self.contacts == 1 else 's'} where the rules allow {self.allowed}")


def allowed(length, low_margin, high_margin):
    """Contacts of Cnt.a at Cnt.b that fit along a length with a margin at each end."""
    size, space = rule("Cnt.a"), rule("Cnt.b")
    return max(0, (length - low_margin - high_margin + space) // (size + space))


def load(path, name):
    return read_cell(path, name, ContactError)


def _span(host, box):
    """Bottom and top of the stretch of host that covers the contact's column across its whole width."""
    outer = host.bbox()
    strip = kdb.Region(kdb.Box(box.left, outer.bottom - 1, box.right, outer.top + 1))
    gaps = [piece.bbox() for piece in (strip - host).each()]
    return (max(gap.top for gap in gaps if gap.top <= box.bottom),
            min(gap.bottom for gap in gaps if gap.bottom >= box.top))


def _touches(region, left, right, y):
    return not (region & kdb.Region(kdb.Box(left, y - 1, right, y + 1))).is_empty()


def survey(path, name):
    """Every contact column of a cell, each end diffusion without a contact as a column of none, and the
    contacts that belong to no column."""
    layout, cell = load(path, name)

    def region(layer):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(layer)))).merged()

    active, poly, contacts = region("Activ"), region("GatPoly"), region("Cont")
    gates, diffusion, field_poly = active & poly, active - poly, poly - active
    size = rule("Cnt.a")

    # CONTACTS BY COLUMN
    groups, strays = defaultdict(int), []
    for contact in contacts.each():
        box = contact.bbox()
        where = f"contact at ({box.left}, {box.bottom}) nm"
        if not contact.is_box() or box.width() != size or box.height() != size:
            strays.append(f"{where} is not a {size} nm square (Cnt.a)")
            continue
        if (kdb.Region(box) - diffusion).is_empty():
            groups[("Activ", box.left, box.right, *_span(diffusion, box))] += 1
        elif (kdb.Region(box) - field_poly).is_empty():
            groups[("GatPoly", box.left, box.right, *_span(field_poly, box))] += 1
        else:
            strays.append(f"{where} lies neither wholly on diffusion nor wholly on poly off the active")

    # ALLOWED COUNT
    # An Activ column that ends at a gate keeps Cnt.f from it instead of the Cnt.c enclosure. A poly contact
    # takes the GatPoly enclosure Cnt.d, and Cnt.e where its poly runs on into the active.
    columns = []
    for (layer, left, right, bottom, top), count in sorted(groups.items()):
        if layer == "Activ":
            neighbour, plain, near = gates, rule("Cnt.c"), rule("Cnt.f")
        else:
            neighbour, plain, near = active, rule("Cnt.d"), rule("Cnt.e")
        margins = [max(plain, near) if _touches(neighbour, left, right, y) else plain for y in (bottom, top)]
        columns.append(Column(layer, left, right, bottom, top, count, allowed(top - bottom, *margins)))

    # END DIFFUSION WITHOUT CONTACTS
    # Diffusion between two gates is an inner node of a stack; any other needs a contact to reach its net.
    for piece in diffusion.each():
        piece_region = kdb.Region(piece)
        if not contacts.interacting(piece_region).is_empty() or gates.interacting(piece_region).count() >= 2:
            continue
        box = piece.bbox()
        margins = [rule("Cnt.c")] * 2
        columns.append(Column("Activ", box.left, box.right, box.bottom, box.top, 0, allowed(box.height(), *margins)))
    return columns, strays


def findings(path, name):
    columns, strays = survey(path, name)
    return [str(column) for column in columns if column.contacts != column.allowed] + strays


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cistack.contacts")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    options = parser.parse_args(argv)
    failed = False
    for name in options.cells:
        try:
            found = findings(Path(options.gds) / f"{name}.gds", name)
        except (ContactError, tech.MissingRule) as error:
            found = [str(error)]
        for text in found:
            print(f"{name}: {text}")
        if not found:
            print(f"{name}: every contact column at its allowed count")
        failed |= bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
