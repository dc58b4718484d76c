from pathlib import Path

import pytest

from cistack import verilog
from cistack.characterise import CharacteriseError, corner, liberty

TYPICAL = "lib/cistack_typ_1p20V_25C.lib"


def inverter_rise():
    library = liberty.read(TYPICAL)
    timing = library.one("cell", "INV_X1").one("pin", "Y").all("timing")[0]
    return timing.one("cell_rise", liberty.DELAY_TEMPLATE)


def test_committed_library_reads():
    library = liberty.read(TYPICAL)
    assert library.name == "cistack_typ_1p20V_25C"
    assert [cell.name for cell in library.all("cell")] == ["INV_X1", "NAND3_X1", "NOR3_X1", "TAP"]
    assert library.one("cell", "INV_X1").one("pin", "Y").attributes["function"] == "!A"


def test_lookup_at_a_point_and_between_points():
    table = inverter_rise()
    index_1, index_2, rows = liberty.grid(table)
    assert liberty.lookup(table, index_1[2], index_2[3]) == pytest.approx(rows[2][3])
    middle = liberty.lookup(table, (index_1[1] + index_1[2]) / 2, (index_2[4] + index_2[5]) / 2)
    assert middle == pytest.approx((rows[1][4] + rows[1][5] + rows[2][4] + rows[2][5]) / 4)


@pytest.mark.parametrize("slew, load", [(0.0185, 0.01), (2.51, 0.01), (0.1, 0.0009), (0.1, 0.31)])
def test_lookup_outside_the_table_fails(slew, load):
    with pytest.raises(CharacteriseError, match="lies outside"):
        liberty.lookup(inverter_rise(), slew, load)


@pytest.mark.parametrize("case, words", [
    ("liberty_unclosed.lib", "a group is not closed"),
    ("liberty_stray.lib", "can't read 'area = 7.2576"),
    ("missing.lib", "No such file"),
])
def test_garbled_library_fails(cases, case, words):
    with pytest.raises((CharacteriseError, OSError), match=words):
        liberty.read(cases / case)


def test_short_table_fails(cases):
    library = liberty.read(cases / "liberty_short_table.lib")
    table = library.one("cell", "INV_X1").one("pin", "Y").all("timing")[0].one("cell_rise", "delay_7x7")
    with pytest.raises(CharacteriseError, match="2 rows for 2 by 2 indices"):
        liberty.lookup(table, 0.05, 0.01)


def test_merge_refuses_a_part_without_a_cell(tmp_path):
    part = tmp_path / "INV_X1.lib"
    part.write_text("pin (A) { }\n")
    with pytest.raises(CharacteriseError, match="holds no cell group"):
        liberty.merge(corner("typ_1p20V_25C"), [part], "cistack_typ_1p20V_25C")


# VERILOG
def test_specify_delays_are_the_liberty_values_at_the_stated_point():
    library = liberty.read(TYPICAL)
    rise, fall = verilog.delays(library, "INV_X1")["A", "Y"]
    pin = library.one("cell", "INV_X1").one("pin", "Y").all("timing")[0]
    assert rise == pytest.approx(liberty.lookup(pin.one("cell_rise", "delay_7x7"), 0.0186, 0.010))
    assert fall == pytest.approx(liberty.lookup(pin.one("cell_fall", "delay_7x7"), 0.0186, 0.010))
    assert f"(A => Y) = ({rise:.4f}, {fall:.4f});" in Path("verilog/INV_X1.v").read_text()


def test_committed_verilog_is_the_generated_text():
    assert verilog.module("INV_X1", liberty.read(TYPICAL)) == Path("verilog/INV_X1.v").read_text()


def test_verilog_without_an_arc_fails(cases):
    with pytest.raises(CharacteriseError, match="no arc from A to Y"):
        verilog.module("INV_X1", liberty.read(cases / "liberty_no_arc.lib"))
