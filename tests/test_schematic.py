import pytest

from cistack import schematic
from cistack.cells import GENERATORS


def test_inverter_reads():
    cell = schematic.read("cells/INV_X1.spice")
    assert cell.ports == ["Y", "A", "VDD", "VSS"]
    assert cell.directions == {"Y": "OUTPUT", "A": "INPUT", "VDD": "INOUT", "VSS": "INOUT"}
    nmos, pmos = cell.of_kind("nmos")[0], cell.of_kind("pmos")[0]
    assert (nmos.w, nmos.l, nmos.nf, nmos.drain, nmos.gate, nmos.source) == (300, 130, 1, "Y", "A", "VSS")
    assert (pmos.w, pmos.l, pmos.source, pmos.line) == (425, 130, "VDD", 5)


@pytest.mark.parametrize("case, line, words", [
    ("inv_unknown_model.spice", 4, "unknown model 'sg13_hv_nmos'"),
    ("inv_garbled.spice", 5, "can't read 'MP0"),
    ("inv_no_width.spice", 4, "XN0 has no w"),
    ("inv_off_grid.spice", 4, "not on the 5 nm grid"),
])
def test_bad_line_names_file_and_line(cases, case, line, words):
    with pytest.raises(schematic.SchematicError) as error:
        schematic.read(cases / case)
    assert f"{case}:{line}: " in str(error.value)
    assert words in str(error.value)


def test_missing_device_names_file_and_line(cases):
    cell = schematic.read(cases / "inv_missing_pmos.spice")
    with pytest.raises(schematic.SchematicError) as error:
        GENERATORS["INV_X1"](cell)
    assert "inv_missing_pmos.spice:2: " in str(error.value)
    assert "sg13_lv_pmos" in str(error.value)


def test_cut_file_fails(cases):
    with pytest.raises(schematic.SchematicError, match="inv_no_ends.spice: .subckt INV_X1 has no .ends"):
        schematic.read(cases / "inv_no_ends.spice")


def test_port_without_direction_fails(cases):
    with pytest.raises(schematic.SchematicError, match="inv_no_direction.spice:2: port Y A has no direction"):
        schematic.read(cases / "inv_no_direction.spice")


def test_missing_file_fails(cases):
    with pytest.raises(schematic.SchematicError, match="absent.spice: can't be read"):
        schematic.read(cases / "absent.spice")


@pytest.mark.parametrize("text, nm", [("0.74u", 740), ("740n", 740), ("7.4e-7", 740), ("1.12U", 1120), ("0.3um", 300)])
def test_values(text, nm):
    assert schematic.value_nm(text, "here") == nm


@pytest.mark.parametrize("text", ["0.7425u", "abc", "1.2.3u", "741n"])
def test_bad_values(text):
    with pytest.raises(schematic.SchematicError):
        schematic.value_nm(text, "here")


def test_pins_of_a_direction_keep_the_subckt_order():
    cell = schematic.read("cells/NAND3_X1.spice")
    assert (cell.pins("OUTPUT"), cell.pins("INPUT")) == (["Y"], ["A", "B", "C"])


def test_renamed_touches_only_subckt_and_ends():
    text = ".subckt NAND3_X1 Y A B C VDD VSS\nXN0 Y A n1 VSS sg13_lv_nmos w=0.30u l=0.13u\n.ends NAND3_X1\n"
    assert schematic.renamed(text, "NAND3_X1", "NAND3_X1_P2") == text.replace(".subckt NAND3_X1", ".subckt NAND3_X1_P2").replace(".ends NAND3_X1", ".ends NAND3_X1_P2")
    assert schematic.renamed(text, "NAND3", "X") == text
