import functools
import os
import subprocess
from pathlib import Path

import pytest

from cistack import verilog
from cistack.characterise import CharacteriseError, corner, liberty

TYPICAL = "lib/cistack_typ_1p20V_25C.lib"
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


@functools.cache
def kit_library():
    return liberty.read(KIT)


def inverter_rise():
    library = liberty.read(TYPICAL)
    (timing,) = liberty.timings(liberty.pin(liberty.cell(library, "INV_X1"), "Y"))
    return liberty.table(timing, "cell_rise")


def test_committed_library_reads():
    library = liberty.read(TYPICAL)
    assert liberty.name(library) == "cistack_typ_1p20V_25C"
    assert [liberty.name(cell) for cell in library.get_groups("cell")] == ["INV_X1", "INV_X4", "NAND3_X1", "NAND4_X1", "NOR3_X1",
                                                                          "AOI21_X1", "AOI22_X1", "OAI211_X1", "NOR2_X2", "BUF_X4",
                                                                          "INV_X1_LL", "NAND3_X1_LL", "NOR3_X1_LL", "AOI21_X1_LL", "DFF_X1", "TIE", "TAP", "FILL_X1",
                                                                          "FILL_X2", "FILL_X4"]
    inverter = liberty.cell(library, "INV_X1")
    output, driven = liberty.pins(inverter)
    assert output == ("Y", "output", "!A", None) and driven[:3] == ("A", "input", None)
    assert f"capacitance : {liberty.number(driven[3])};" in Path(TYPICAL).read_text()
    assert liberty.attribute(liberty.pin(inverter, "A"), "max_transition") == "2.5074"
    assert liberty.attribute(library, "time_unit") == "1ns" and liberty.attribute(library, "capacitive_load_unit") == "1, pf"
    assert liberty.attribute(inverter, "no_such_attribute", "none") == "none"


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
    ("liberty_unclosed.lib", "refused it: line 6, position 0: found the end of the file where '\\(' \\| ':' was expected"),
    ("liberty_stray.lib", "refused it: line 3, position 11: found '=' where '\\(' \\| ':' was expected"),
    ("liberty_trailing.lib", "refused it: line 7, position 0: found the end of the file where '\\(' \\| ':' was expected"),
    ("liberty_two_libraries.lib", "refused it: LibertyParserError: Liberty does not contain exactly one top group"),
    ("liberty_empty.lib", "refused it: line 2, position 0: found the end of the file"),
    ("liberty_no_library.lib", "holds no library group, its top group is cell"),
    ("liberty_stray_quote.lib", "a timing group: the value A\" has an unmatched quote"),
    ("liberty_latin1.lib", "can't be read \\('utf-8' codec can't decode byte 0xb5"),
    ("missing.lib", "can't be read \\(No such file or directory\\)"),
])
def test_garbled_library_fails(cases, case, words):
    with pytest.raises(CharacteriseError, match=words) as raised:
        liberty.read(cases / case)
    assert str(raised.value).startswith(f"{cases / case}: ")
    assert "\n" not in str(raised.value)


@pytest.mark.xfail(strict=False, reason="liberty-parser 0.0.29 takes the end of the line as the end of an attribute that has no semicolon")
def test_attribute_without_a_semicolon_fails(cases):
    with pytest.raises(CharacteriseError):
        liberty.read(cases / "liberty_no_semicolon.lib")


def test_short_table_fails(cases):
    library = liberty.read(cases / "liberty_short_table.lib")
    (timing,) = liberty.timings(liberty.pin(liberty.cell(library, "INV_X1"), "Y"))
    with pytest.raises(CharacteriseError, match="2 rows for 2 by 2 indices"):
        liberty.lookup(liberty.table(timing, "cell_rise"), 0.05, 0.01)


@pytest.mark.parametrize("group, kind, words", [
    ("timing", "cell_rise", "index_1 holds 0.0186, not a quoted list"),
    ("timing", "cell_fall", "values can't be read \\(could not convert string to float: ' x'\\)"),
    ("timing", "rise_transition", "0 index_2 attributes"),
    ("timing", "fall_transition", "2 values attributes"),
    ("internal_power", "rise_power", "index_1 has 2 lists"),
])
def test_unreadable_table_fails(cases, group, kind, words):
    library = liberty.read(cases / "liberty_unreadable_tables.lib")
    (found,) = liberty.pin(liberty.cell(library, "INV_X1"), "Y").get_groups(group)
    with pytest.raises(CharacteriseError, match=f"{kind} table: {words}"):
        liberty.grid(liberty.table(found, kind))


# SELECTION
@pytest.mark.parametrize("call, words", [
    (lambda library: liberty.cell(library, "INV_X2"), "0 cell groups named INV_X2"),
    (lambda library: liberty.cell(library, "INV_X1"), "2 cell groups named INV_X1"),
    (lambda library: liberty.pin(liberty.cell(library, "BUF_X1"), "Y"), "cell BUF_X1: 2 pin groups named Y"),
    (lambda library: liberty.pin(liberty.cell(library, "BUF_X1"), "Z"), "cell BUF_X1: 0 pin groups named Z"),
    (lambda library: liberty.table(liberty.timings(liberty.pin(liberty.cell(library, "BUF_X1"), "A"))[0], "cell_rise"),
     "2 cell_rise tables in one timing group"),
    (lambda library: liberty.table(liberty.timings(liberty.pin(liberty.cell(library, "BUF_X1"), "A"))[0], "cell_fall"),
     "0 cell_fall tables in one timing group"),
    (lambda library: liberty.attribute(liberty.cell(library, "BUF_X1"), "area"), "cell BUF_X1: 2 area attributes"),
    (lambda library: liberty.pins(liberty.cell(library, "NAND2_X1")), "cell NAND2_X1 pin A: capacitance small is no number"),
])
def test_missing_or_repeated_group_fails(cases, call, words):
    with pytest.raises(CharacteriseError, match=words):
        call(liberty.read(cases / "liberty_repeats.lib"))


def test_table_without_an_index_takes_its_template(cases):
    library = liberty.read(cases / "liberty_template_index.lib")
    (timing,) = liberty.timings(liberty.pin(liberty.cell(library, "INV_X1"), "Y"))
    index_1, index_2, _ = liberty.grid(liberty.table(timing, "cell_rise"))
    assert (index_1, index_2) == ([0.0186, 2.5074], [0.001, 0.3])
    index_1, index_2, _ = liberty.grid(liberty.table(timing, "cell_fall"))
    assert (index_1, index_2) == ([0.0186, 2.5074], [0.002, 0.2])
    assert liberty.lookup(liberty.table(timing, "cell_fall"), 2.5074, 0.002) == pytest.approx(0.03)
    with pytest.raises(CharacteriseError, match="0 index_1 attributes"):
        liberty.grid(liberty.table(timing, "rise_transition"))


# THE KIT'S LIBERTY
def test_kit_inverter_reads():
    library = kit_library()
    assert liberty.name(library) == "sg13g2_stdcell_typ_1p20V_25C"
    inverter = liberty.cell(library, "sg13g2_inv_1")
    assert liberty.pins(inverter) == [("Y", "output", "!(A)", None), ("A", "input", None, 0.00286745)]
    assert liberty.attribute(library, "capacitive_load_unit") == "1, pf"
    assert liberty.attribute(liberty.pin(inverter, "Y"), "max_capacitance") == "0.3"
    (timing,) = liberty.timings(liberty.pin(inverter, "Y"))
    assert liberty.attribute(timing, "related_pin") == "A"
    table = liberty.table(timing, "cell_rise")
    assert liberty.name(table) == "TIMING_DELAY_7x7ds1"
    index_1, index_2, rows = liberty.grid(table)
    assert index_1 == [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    assert index_2 == [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    assert liberty.lookup(table, 0.0966, 0.039) == pytest.approx(0.172342)
    middle = liberty.lookup(table, (0.0966 + 0.174) / 2, (0.039 + 0.0648) / 2)
    assert middle == pytest.approx((0.172342 + 0.243951 + 0.211237 + 0.285953) / 4)


def test_kit_one_variable_and_scalar_tables_are_refused():
    library = kit_library()
    (power,) = liberty.pin(liberty.cell(library, "sg13g2_antennanp"), "A").get_groups("internal_power")
    with pytest.raises(CharacteriseError, match="rise_power table: 0 index_2 attributes"):
        liberty.grid(liberty.table(power, "rise_power"))
    reset = [group for group in liberty.pin(liberty.cell(library, "sg13g2_dfrbp_1"), "Q").get_groups("internal_power")
             if liberty.attribute(group, "related_pin") == "RESET_B"]
    with pytest.raises(CharacteriseError, match="rise_power table: 0 index_1 attributes"):
        liberty.grid(liberty.table(reset[0], "rise_power"))


def test_merge_refuses_a_part_without_a_cell(tmp_path):
    part = tmp_path / "INV_X1.lib"
    part.write_text("pin (A) { }\n")
    with pytest.raises(CharacteriseError, match="holds no cell group"):
        liberty.merge(corner("typ_1p20V_25C"), [part], "cistack_typ_1p20V_25C")


# VERILOG
def test_specify_delays_are_the_liberty_values_at_the_stated_point():
    library = liberty.read(TYPICAL)
    rise, fall = verilog.delays(library, "INV_X1")["A", "Y"][None]
    (timing,) = liberty.timings(liberty.pin(liberty.cell(library, "INV_X1"), "Y"))
    assert rise == pytest.approx(liberty.lookup(liberty.table(timing, "cell_rise"), 0.0186, 0.010))
    assert fall == pytest.approx(liberty.lookup(liberty.table(timing, "cell_fall"), 0.0186, 0.010))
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
    cell = liberty.cell(liberty.read(TYPICAL), "TIE")
    assert [(name, function) for name, _, function, _ in liberty.pins(cell)] == [("HI", "1"), ("LO", "0")]
    for name in ("HI", "LO"):
        pin = liberty.pin(cell, name)
        assert not liberty.timings(pin) and liberty.attribute(pin, "max_capacitance") is None
    assert not cell.get_groups("leakage_power") and liberty.attribute(cell, "cell_leakage_power") is not None


def test_leakage_of_a_cell_without_inputs_has_no_state_group():
    data = liberty.CellData("TIE", 7.2576)
    data.leakage = [({}, 9.5e-12)]
    text = liberty.cell_group(data)
    assert "cell_leakage_power : 9.5;" in text and "leakage_power ()" not in text


def test_verilog_of_a_constant_cell_has_no_specify_block():
    text = verilog.module("TIE", liberty.read(TYPICAL))
    assert "assign HI = 1'b1;" in text and "assign LO = 1'b0;" in text
    assert "specify" not in text


# FLIP-FLOP
def test_committed_flop_verilog_is_the_generated_text():
    assert verilog.module("DFF_X1", liberty.read(TYPICAL)) == Path("verilog/DFF_X1.v").read_text()


def test_flop_delay_and_checks_are_the_liberty_values_at_the_stated_point():
    cell = liberty.cell(liberty.read(TYPICAL), "DFF_X1")
    groups = {liberty.attribute(timing, "timing_type"): timing for pin in ("Q", "CLK", "D") for timing in liberty.timings(liberty.pin(cell, pin))}
    rise, fall = (liberty.lookup(liberty.table(groups["rising_edge"], kind), 0.0186, 0.010) for kind in ("cell_rise", "cell_fall"))
    setup = max(liberty.lookup(liberty.table(groups["setup_rising"], f"{edge}_constraint"), 0.0186, 0.0186) for edge in ("rise", "fall"))
    hold = max(liberty.lookup(liberty.table(groups["hold_rising"], f"{edge}_constraint"), 0.0186, 0.0186) for edge in ("rise", "fall"))
    text = Path("verilog/DFF_X1.v").read_text()
    assert f"(posedge CLK => (Q +: D)) = ({rise:.4f}, {fall:.4f});" in text
    assert f"$setuphold(posedge CLK, D, {setup:.4f}, {hold:.4f}, notifier);" in text


def flop_without(tmp_path, kind):
    text = Path(TYPICAL).read_text()
    start = text.index("cell (DFF_X1)")
    group = text.index(f"timing_type : {kind};", start)
    text = text[:group] + "timing_type : combinational;" + text[group + len(f"timing_type : {kind};"):]
    path = tmp_path / "flop.lib"
    path.write_text(text)
    return liberty.read(path)


@pytest.mark.parametrize("kind", ["hold_rising", "min_pulse_width", "rising_edge"])
def test_flop_verilog_without_a_check_fails(tmp_path, kind):
    with pytest.raises(CharacteriseError, match=f"no {kind}"):
        verilog.module("DFF_X1", flop_without(tmp_path, kind))


def test_flop_model_captures_on_the_rising_edge_after_its_delay(tmp_path):
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns / 1ps
module bench;
  reg clk = 0, d = 1;
  wire q;
  DFF_X1 dut (q, clk, d);
  initial begin
    #1 clk = 1;
    #0.2 if (q !== 1'bx) $display("early");
    #0.2 if (q !== 1'b1) $display("late");
    #0.6 clk = 0; d = 0;
    #1 if (q !== 1'b1) $display("falling edge");
    clk = 1;
    #0.5 if (q !== 1'b0) $display("missed");
    $display("done");
    $finish;
  end
endmodule
""")
    compiled = subprocess.run(["iverilog", "-gspecify", "-o", str(tmp_path / "bench.vvp"), "verilog/DFF_X1.v", str(bench)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    # Q rises 0.269 ns after the edge at the specify point, so it is unknown at 0.2 ns and high at 0.4 ns
    assert "done" in run.stdout.split() and not {"early", "late", "falling", "missed"} & set(run.stdout.split()), run.stdout


def test_yosys_reads_the_flop_model(tmp_path):
    script = "read_verilog -specify verilog/DFF_X1.v; hierarchy -top DFF_X1; select -assert-count 1 t:$specify3; select -assert-count 1 t:$specrule"
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_one_variable_lookup_at_between_and_outside_its_points():
    cell = liberty.cell(liberty.read(TYPICAL), "DFF_X1")
    (width,) = [timing for timing in liberty.timings(liberty.pin(cell, "CLK")) if liberty.attribute(timing, "timing_type") == "min_pulse_width"]
    table = liberty.table(width, "rise_constraint")
    index, values = liberty.numbers(table, "index_1")[0], liberty.numbers(table, "values")[0]
    assert liberty.lookup_one(table, index[1]) == pytest.approx(values[1])
    halfway = (index[1] + index[2]) / 2
    assert liberty.lookup_one(table, halfway) == pytest.approx((values[1] + values[2]) / 2)
    with pytest.raises(CharacteriseError, match="lies outside"):
        liberty.lookup_one(table, index[-1] * 1.01)
    with pytest.raises(CharacteriseError, match="two indices where one was expected"):
        liberty.lookup_one(inverter_rise(), 0.0186)
