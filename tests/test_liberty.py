import subprocess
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
    assert [cell.name for cell in library.all("cell")] == ["INV_X1", "NAND3_X1", "NOR3_X1", "AOI21_X1", "NOR2_X2", "BUF_X4",
                                                           "TIE", "TAP", "FILL_X1", "FILL_X2", "FILL_X4"]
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
    rise, fall = verilog.delays(library, "INV_X1")["A", "Y"][None]
    pin = library.one("cell", "INV_X1").one("pin", "Y").all("timing")[0]
    assert rise == pytest.approx(liberty.lookup(pin.one("cell_rise", "delay_7x7"), 0.0186, 0.010))
    assert fall == pytest.approx(liberty.lookup(pin.one("cell_fall", "delay_7x7"), 0.0186, 0.010))
    assert f"(A => Y) = ({rise:.4f}, {fall:.4f});" in Path("verilog/INV_X1.v").read_text()


def test_committed_verilog_is_the_generated_text():
    assert verilog.module("INV_X1", liberty.read(TYPICAL)) == Path("verilog/INV_X1.v").read_text()


def test_verilog_without_an_arc_fails(cases):
    with pytest.raises(CharacteriseError, match="no arc from A to Y"):
        verilog.module("INV_X1", liberty.read(cases / "liberty_no_arc.lib"))


# CONDITIONAL PATHS
def aoi21_verilog(tmp_path):
    """AOI21 Verilog from a Liberty with pin B in its three side states, assembled from flat tables."""
    from cistack.cells import Cell
    from cistack.characterise import cell
    from test_characterise import AOI21, TYPICAL, aoi21_results

    data = cell.assemble("AOI21_X1", ["A1", "A2", "B"], AOI21, TYPICAL, aoi21_results(False), 10.0)
    part = tmp_path / "AOI21_X1.lib"
    part.write_text(liberty.cell_group(data))
    library = tmp_path / "aoi21.lib"
    library.write_text(liberty.merge(TYPICAL, [part], "aoi21"))
    table = Cell(None, "AND-OR-invert for the side-state case.", AOI21)
    text = verilog.module("AOI21_X1", liberty.read(library), Path("tests/cases/aoi21_schematic.spice"), table)
    path = tmp_path / "AOI21_X1.v"
    path.write_text(text)
    return path, text


def test_each_side_state_gets_its_own_path_and_the_default_the_rest(tmp_path):
    _, text = aoi21_verilog(tmp_path)
    lines = [line.strip() for line in text.splitlines()]
    assert "(A1 => Y) = (0.0500, 0.0500);" in lines and "(A2 => Y) = (0.0500, 0.0500);" in lines
    assert "if (A1 == 1'b0 && A2 == 1'b0) (B => Y) = (0.0300, 0.0310);" in lines
    assert "if (A1 == 1'b0 && A2 == 1'b1) (B => Y) = (0.0410, 0.0420);" in lines
    assert "if (A1 == 1'b1 && A2 == 1'b0) (B => Y) = (0.0400, 0.0410);" in lines
    assert "ifnone (B => Y) = (0.0410, 0.0420);" in lines
    assert ("if (!(A1 == 1'b0 && A2 == 1'b0) && !(A1 == 1'b0 && A2 == 1'b1) && !(A1 == 1'b1 && A2 == 1'b0))"
            " (B => Y) = (0.0410, 0.0420);") in lines


def test_yosys_reads_the_conditional_paths(tmp_path):
    path, _ = aoi21_verilog(tmp_path)
    script = f"read_verilog -specify {path}; hierarchy -top AOI21_X1; select -assert-count 6 t:$specify2"
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr


def test_iverilog_reads_the_conditional_paths(tmp_path):
    path, _ = aoi21_verilog(tmp_path)
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns / 1ps
module bench;
  reg a1 = 0, a2 = 0, b = 1;
  wire y;
  AOI21_X1 dut (y, a1, a2, b);
  initial begin
    #1 b = 0;
    #0.025 if (y !== 1'b0) $display("early");
    #0.010 if (y !== 1'b1) $display("late");
    $display("done");
    $finish;
  end
endmodule
""")
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench.vvp"), str(path), str(bench)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    # State 00 rises in 30 ps against the default's 41 ps, so Y is still low 25 ps after B falls and high 35 ps after
    assert "done" in run.stdout.split() and "early" not in run.stdout and "late" not in run.stdout, run.stdout


def test_side_state_without_sdf_cond_fails(tmp_path):
    aoi21_verilog(tmp_path)
    path = tmp_path / "aoi21.lib"
    text = path.read_text().replace("sdf_cond : \"A1 == 1'b0 && A2 == 1'b1\";", "", 1)
    path.write_text(text)
    with pytest.raises(CharacteriseError, match="when !A1&A2 has no sdf_cond"):
        verilog.delays(liberty.read(path), "AOI21_X1")


def test_two_arcs_of_one_state_fail(tmp_path):
    aoi21_verilog(tmp_path)
    path = tmp_path / "aoi21.lib"
    text = path.read_text().replace("sdf_cond : \"A1 == 1'b0 && A2 == 1'b1\";", "sdf_cond : \"A1 == 1'b0 && A2 == 1'b0\";", 1)
    path.write_text(text)
    with pytest.raises(CharacteriseError, match="two arcs from B to Y when A1 == 1'b0 && A2 == 1'b0"):
        verilog.delays(liberty.read(path), "AOI21_X1")


# CELLS WITHOUT INPUTS
def test_tie_has_constant_outputs_without_arcs_or_limits():
    cell = liberty.read(TYPICAL).one("cell", "TIE")
    assert [(pin.name, pin.attributes["function"]) for pin in cell.all("pin")] == [("HI", "1"), ("LO", "0")]
    assert not any(pin.all("timing") or "max_capacitance" in pin.attributes for pin in cell.all("pin"))
    assert not cell.all("leakage_power") and "cell_leakage_power" in cell.attributes


def test_leakage_of_a_cell_without_inputs_has_no_state_group():
    data = liberty.CellData("TIE", 7.2576)
    data.leakage = [({}, 9.5e-12)]
    text = liberty.cell_group(data)
    assert "cell_leakage_power : 9.5;" in text and "leakage_power ()" not in text


def test_verilog_of_a_constant_cell_has_no_specify_block():
    text = verilog.module("TIE", liberty.read(TYPICAL))
    assert "assign HI = 1'b1;" in text and "assign LO = 1'b0;" in text
    assert "specify" not in text
