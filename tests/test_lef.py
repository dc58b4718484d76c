import klayout.db as kdb
import pytest

from cistack import lef, schematic
from cistack.build import gds
from conftest import ROOT


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    gds("INV_X1", folder, ROOT / "cells")
    gds("TAP", folder, ROOT / "cells")
    return folder


def pins(text):
    return [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]


def test_pin_order_follows_the_schematic(built, cases):
    assert pins(lef.macro(built / "INV_X1.gds", "cells/INV_X1.spice")) == ["Y", "A", "VDD", "VSS"]
    assert pins(lef.macro(built / "INV_X1.gds", cases / "inv_port_order.spice")) == ["A", "VSS", "Y", "VDD"]


def test_committed_lef_equals_the_rebuilt_one(built):
    for name in ("INV_X1", "TAP"):
        assert lef.macro(built / f"{name}.gds", f"cells/{name}.spice") == open(f"lef/{name}.lef").read()
    assert lef.site() == open("lef/cistack_12t.lef").read()


def test_tap_is_a_well_tap(built):
    text = lef.macro(built / "TAP.gds", "cells/TAP.spice")
    assert "CLASS CORE WELLTAP ;" in text and "SIZE 0.96 BY 5.04 ;" in text


def test_port_without_label_fails(built, tmp_path):
    layout = kdb.Layout()
    layout.read(str(built / "INV_X1.gds"))
    texts = layout.layer(8, 25)
    for shape in list(layout.top_cell().shapes(texts).each()):
        if shape.text.string == "A":
            shape.delete()
    layout.write(str(tmp_path / "INV_X1.gds"))
    with pytest.raises(lef.LefError, match="port A of cells/INV_X1.spice has no Metal1 label"):
        lef.macro(tmp_path / "INV_X1.gds", "cells/INV_X1.spice")


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "INV_X1.gds").write_bytes(b"\x00\x06\x00\x02garbage")
    with pytest.raises(lef.LefError, match="can't be read"):
        lef.macro(tmp_path / "INV_X1.gds", "cells/INV_X1.spice")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(lef.LefError, match="can't be read"):
        lef.macro(tmp_path / "INV_X1.gds", "cells/INV_X1.spice")


def test_outline_off_the_site_grid_fails(built, tmp_path):
    layout = kdb.Layout()
    layout.read(str(built / "INV_X1.gds"))
    outline = layout.layer(189, 4)
    layout.top_cell().shapes(outline).clear()
    layout.top_cell().shapes(outline).insert(kdb.Box(0, 0, 1445, 5040))
    layout.write(str(tmp_path / "INV_X1.gds"))
    with pytest.raises(lef.LefError, match="not a whole number of cistack_12t sites"):
        lef.macro(tmp_path / "INV_X1.gds", "cells/INV_X1.spice")


def test_numbers():
    assert [lef.um(v) for v in (0, 1440, 135, -240, 5040)] == ["0", "1.44", "0.135", "-0.24", "5.04"]


def test_cell_outside_the_table_needs_its_class_given(built, tmp_path):
    spice = tmp_path / "INV_X9.spice"
    spice.write_text(schematic.renamed(open("cells/INV_X1.spice").read(), "INV_X1", "INV_X9"))
    with pytest.raises(lef.LefError, match="INV_X9 is not in the cell table, so its LEF class is unknown"):
        lef.macro(built / "INV_X1.gds", spice)
