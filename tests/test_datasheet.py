import math
import re
from pathlib import Path

import pytest

from cistack import logic
from cistack.characterise import CharacteriseError, corner, leakage, liberty, models, spice
from cistack.datasheet import collect, flop, measure, pages
from cistack.datasheet.__main__ import index, main
from cistack.datasheet.measure import DatasheetError, Subject, Sweep

TYPICAL = corner("typ_1p20V_25C")
AOI21 = Subject("AOI21_X1", ("Y", "A1", "A2", "B", "VDD", "VSS"), ("A1", "A2", "B"), (("Y", "!((A1&A2)|B)"),), "unused")
INVERTER = Subject("INV_X1", ("Y", "A", "VDD", "VSS"), ("A",), (("Y", "!A"),), "build/extracted/INV_X1.spice")


# SIMULATION OUTPUT
def write_curves(path, rows):
    path.write_text("".join(" ".join(f"{value:g}" for value in row) + "\n" for row in rows))


def ramp_rows(count, vdd=1.2):
    points = round(vdd / measure.STEP) + 1
    rows = []
    for at in range(points):
        volts = at * measure.STEP
        rows.append([value for _ in range(count) for value in (volts, vdd - volts)])
    return rows


def test_curves_are_read_for_each_sweep(tmp_path):
    write_curves(tmp_path / "transfer.txt", ramp_rows(2))
    curves = measure.read_curves(tmp_path / "transfer.txt", 2, 1.2)
    assert len(curves) == 2 and len(curves[1][0]) == 121
    assert curves[1][1][0] == pytest.approx(1.2)


@pytest.mark.parametrize("damage, words", [
    ("missing", "no transfer curves"),
    ("word", "line 3 is not a row of numbers"),
    ("column", "line 3 holds 3 values, not 4"),
    ("short", "120 sweep points, not 121"),
    ("nan", "line 3 holds 4 values"),
    ("empty", "0 sweep points"),
])
def test_missing_or_garbled_curves_fail(tmp_path, damage, words):
    rows = ramp_rows(2)
    path = tmp_path / "transfer.txt"
    if damage == "word":
        write_curves(path, rows)
        lines = path.read_text().splitlines()
        lines[2] = lines[2].replace(lines[2].split()[1], "1.2x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "column":
        rows[2] = rows[2][:3]
        write_curves(path, rows)
    elif damage == "short":
        write_curves(path, rows[:-1])
    elif damage == "nan":
        rows[2][1] = math.nan
        write_curves(path, rows)
    elif damage == "empty":
        path.write_text("")
    with pytest.raises(DatasheetError, match=words):
        measure.read_curves(path, 2, 1.2)


def test_levels_need_every_output_at_every_load():
    text = "\n".join(f"@{number}\nv(hi) = 1.2\nv(lo) = 0.001" for number in range(len(measure.TIE_LOADS_UA)))
    assert measure.read_levels(text, ("HI", "LO"), "levels.log")["LO", 10.0] == 0.001
    with pytest.raises(DatasheetError, match="no level of LO at 10 uA"):
        measure.read_levels(text.rsplit("v(lo)", 1)[0], ("HI", "LO"), "levels.log")
    with pytest.raises(DatasheetError, match="is not a number"):
        measure.read_levels(text.replace("1.2", "1.2.1", 1), ("HI", "LO"), "levels.log")


def test_transient_on_a_missing_netlist_fails(tmp_path):
    job = measure.arcs(Subject("INV_X1", INVERTER.ports, ("A",), INVERTER.functions, str(tmp_path / "none.spice")), TYPICAL, tmp_path)[0]
    with pytest.raises(CharacteriseError):
        measure.point(job)


def test_transfer_on_a_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "INV_X1.spice"
    netlist.write_text(".subckt INV_X1 Y A VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.3u l=\n")
    with pytest.raises((CharacteriseError, DatasheetError)):
        measure.transfer(Subject("INV_X1", INVERTER.ports, ("A",), INVERTER.functions, str(netlist)), TYPICAL, tmp_path)


# THRESHOLDS
def test_threshold_is_interpolated_between_sweep_points():
    assert measure.threshold([0, 0.5, 1.0], [1.2, 0.8, 0.0], 1.2) == pytest.approx(0.625)
    assert measure.threshold([0, 0.5, 1.0], [0.0, 0.6, 1.2], 1.2) == pytest.approx(0.5)
    with pytest.raises(DatasheetError, match="never crosses 0.6 V"):
        measure.threshold([0, 0.5, 1.0], [1.2, 1.0, 0.7], 1.2)


@pytest.mark.parametrize("reverse", [False, True])
def test_lowest_and_highest_threshold_in_either_order(reverse):
    values = [("A1, A2&!B", 0.6068), ("B, !A1&A2", 0.5930), ("B, !A1&!A2", 0.5979)]
    (low_label, low), (high_label, high) = measure.extremes(dict(values[::-1] if reverse else values))
    assert (low_label, low) == ("B, !A1&A2", 0.5930)
    assert (high_label, high) == ("A1, A2&!B", 0.6068)


def test_equal_thresholds_keep_the_first_and_none_fail():
    assert measure.extremes({"B, !A1&A2": 0.593, "B, A1&!A2": 0.593})[0][0] == "B, !A1&A2"
    with pytest.raises(DatasheetError, match="no thresholds"):
        measure.extremes({})


def test_side_state_that_cannot_switch_is_refused():
    assert len(measure.sweeps(AOI21)) == 5
    measure.switching(AOI21, Sweep("B", (("A1", 0), ("A2", 1)), "Y"))
    with pytest.raises(DatasheetError, match="B does not switch Y when A1&A2"):
        measure.switching(AOI21, Sweep("B", (("A1", 1), ("A2", 1)), "Y"))


# PAIRING WITH THE KIT
def test_kit_cell_of_another_function_is_refused():
    buffer = Subject("nokit_buf_1", ("X", "A", "VDD", "VSS"), ("A",), (("X", "A"),), "unused")
    with pytest.raises(DatasheetError, match="differ in Y when !A"):
        collect.pairing(INVERTER, buffer)
    with pytest.raises(DatasheetError, match="different pin counts"):
        collect.pairing(INVERTER, AOI21)
    swapped = Subject("nokit_a21oi_1", AOI21.ports, ("B1", "A1", "A2"), (("Y", "!((A1*A2)+B1)"),), "unused")
    with pytest.raises(DatasheetError, match="differ"):
        collect.pairing(AOI21, swapped)


def test_lef_size_of_one_macro(tmp_path):
    path = tmp_path / "cells.lef"
    path.write_text("MACRO A\n  CLASS CORE ;\n  SIZE 1.44 BY 5.04 ;\nEND A\n")
    assert collect.lef_size(path, "A") == (1.44, 5.04)
    with pytest.raises(DatasheetError, match="no MACRO C"):
        collect.lef_size(path, "C")
    path.write_text("MACRO B\n  CLASS CORE ;\nEND B\n")
    with pytest.raises(DatasheetError, match="MACRO B has no SIZE"):
        collect.lef_size(path, "B")
    with pytest.raises(DatasheetError, match="missing"):
        collect.lef_size(tmp_path / "none.lef", "A")


# NUMBERS
def test_figures_are_written_to_three_significant_digits():
    assert [pages.significant(value) for value in (139.4, 73.14, 0.2816, -0.0993, 1015.2, 0.0)] == ["139", "73.1", "0.282", "-0.0993", "1015", "0"]
    with pytest.raises(DatasheetError):
        pages.significant(math.nan)


def test_ratio_is_blank_across_zero():
    assert pages.ratio(139, 73.1) == "1.90"
    assert pages.ratio(-0.127, -0.0993) == "1.28"
    assert pages.ratio(-0.0628, 0.0396) == "--"
    assert pages.ratio(1.0, 0.0) == "--"


# SECOND SOURCES
def inverter_points(slew=measure.SLEW_NS, subject=INVERTER, work="build/test_datasheet"):
    found = {}
    for job in measure.arcs(subject, TYPICAL, work, slew=slew):
        found["fall" if job.edge else "rise"] = measure.point(job)
    return found


def liberty_value(path, cell, output, kind, slew, load):
    library = liberty.read(path)
    pin = liberty.pin(liberty.cell(library, cell), output)
    groups = pin.get_groups("internal_power") if kind.endswith("_power") else liberty.timings(pin)
    values = [liberty.lookup(liberty.table(group, kind), slew, load) for group in groups]
    assert len(values) == 1
    return values[0]


@pytest.fixture(scope="module")
def ours_at_the_specify_point():
    return inverter_points(work="build/test_datasheet/specify")


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("figure, kind", [("delay", "cell_{edge}"), ("transition", "{edge}_transition")])
def test_inverter_timing_agrees_with_our_liberty(ours_at_the_specify_point, edge, figure, kind):
    written = liberty_value("lib/cistack_typ_1p20V_25C.lib", "INV_X1", "Y", kind.format(edge=edge), measure.SLEW_NS, measure.LOAD_PF)
    assert getattr(ours_at_the_specify_point[edge], figure) * 1e9 == pytest.approx(written, rel=0.05)


@pytest.mark.parametrize("edge", ["rise", pytest.param("fall", marks=pytest.mark.xfail(
    strict=False, reason="listed miss: the falling output's energy is small and negative (-0.19 fJ at 10 fF), and the"
                         " Liberty's straight line between 1 fF and 23.4 fF gives -0.24 fJ there"))])
def test_inverter_energy_agrees_with_our_liberty(ours_at_the_specify_point, edge):
    written = liberty_value("lib/cistack_typ_1p20V_25C.lib", "INV_X1", "Y", f"{edge}_power", measure.SLEW_NS, measure.LOAD_PF)
    assert ours_at_the_specify_point[edge].energy * 1e12 == pytest.approx(written, rel=0.05)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_kit_inverter_delay_agrees_with_the_kit_liberty(edge):
    library = liberty.read(collect.kit_liberty(TYPICAL.name))
    kit = collect.theirs("sg13g2_inv_1", library)
    measured = inverter_points(0.036, kit, "build/test_datasheet/kit")[edge].delay * 1e9
    pin = liberty.pin(liberty.cell(library, "sg13g2_inv_1"), "Y")
    written = liberty.lookup(liberty.table(liberty.timings(pin)[0], f"cell_{edge}"), 0.036, 0.010)
    assert measured == pytest.approx(written, rel=0.05)


def test_threshold_agrees_with_a_slow_ramp():
    dc = measure.transfer(INVERTER, TYPICAL, "build/test_datasheet/dc")
    (threshold, _, _), = dc.values()
    # 1.2 V in 12 us: the output follows the input as in the DC sweep
    deck = [*models(TYPICAL), f".include {Path(INVERTER.netlist).resolve()}", "xdut y a vdd 0 INV_X1", "vvdd vdd 0 1.2",
            "va a 0 pwl(0 0 12u 1.2)", ".control", "tran 5n 12u 0 5n", "meas tran cross when v(y)=0.6 fall=1",
            "echo @ramp", "print cross", "quit", ".endc", ".end", ""]
    output = spice.run("build/test_datasheet/ramp", "ramp", "\n".join(deck))
    crossed = spice.blocks(output, "ramp.log")["ramp"]["cross"]
    assert 1.2 * crossed / 12e-6 == pytest.approx(threshold, abs=0.002)



def test_table_rows_hold_every_column():
    assert pages.table(["Pin", "Direction"], [["A", "input"]])[-2] == "     - input"
    with pytest.raises(DatasheetError, match="has not 2 columns"):
        pages.table(["Pin", "Direction"], [["A"]])


def test_makefile_watches_the_sources_that_the_pages_name():
    from cistack.datasheet.collect import SOURCES
    line = [line for line in Path("Makefile").read_text().splitlines() if line.startswith("FIGURE_SOURCES :=")]
    assert len(line) == 1 and line[0].split(":=")[1].split() == list(SOURCES)


# The kit's Liberty comes from its own characterisation, so it is a second source for every figure of the pages
@pytest.fixture(scope="module")
def kit_inverter():
    library = liberty.read(collect.kit_liberty(TYPICAL.name))
    return library, collect.theirs("sg13g2_inv_1", library)


@pytest.fixture(scope="module")
def kit_at_the_specify_point(kit_inverter):
    return inverter_points(subject=kit_inverter[1], work="build/test_datasheet/kit_specify")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_kit_inverter_transition_agrees_with_the_kit_liberty(kit_inverter, kit_at_the_specify_point, edge):
    library, _ = kit_inverter
    written = liberty_value(collect.kit_liberty(TYPICAL.name), "sg13g2_inv_1", "Y", f"{edge}_transition", measure.SLEW_NS, measure.LOAD_PF)
    assert kit_at_the_specify_point[edge].transition * 1e9 == pytest.approx(written, rel=0.05)


def test_kit_inverter_input_capacitance_agrees_with_the_kit_liberty(kit_inverter, kit_at_the_specify_point):
    library, _ = kit_inverter
    (written,) = [capacitance for name, _, _, capacitance in liberty.pins(liberty.cell(library, "sg13g2_inv_1")) if name == "A"]
    charges = [abs(point.charge) for point in kit_at_the_specify_point.values()]
    measured = sum(charges) / len(charges) / TYPICAL.vdd * 1e12
    assert 1 / 1.35 < measured / written < 1.35


def test_kit_inverter_leakage_agrees_state_by_state_with_the_kit_liberty(kit_inverter):
    library, subject = kit_inverter
    measured = dict((logic.when(state), watts * 1e12) for state, watts in
                    leakage.characterise(measure.leakage_job(subject, TYPICAL, "build/test_datasheet/kit_leakage")))
    written = {}
    for group in liberty.cell(library, "sg13g2_inv_1").get_groups("leakage_power"):
        when = liberty.attribute(group, "when").replace("&!Y", "").replace("&Y", "")
        written[when] = float(liberty.attribute(group, "value"))
    assert sorted(written) == sorted(measured) == ["!A", "A"]
    for state in measured:
        assert 1 / 1.35 < measured[state] / written[state] < 1.35


def test_tie_levels_agree_with_a_slow_current_ramp():
    subject = collect.ours("TIE")
    levels = measure.levels(subject, TYPICAL, "build/test_datasheet/tie")
    # The load grows from 0 to 10 uA over 10 us, so the outputs stay in their own state as in the DC runs
    deck = [*models(TYPICAL), f".include {Path(subject.netlist).resolve()}", "xdut hi lo vdd vss TIE", "vvdd vdd 0 1.2",
            "vvss vss 0 0", "ihi hi vss pwl(0 0 10u 10u)", "ilo vdd lo pwl(0 0 10u 10u)", ".control", "tran 10n 10u 0 10n",
            "meas tran high find v(hi) at=10u", "meas tran low find v(lo) at=10u", "echo @ramp", "print high", "print low",
            "quit", ".endc", ".end", ""]
    found = spice.blocks(spice.run("build/test_datasheet/tie_ramp", "ramp", "\n".join(deck)), "ramp.log")["ramp"]
    assert found["high"] == pytest.approx(levels["HI", 10.0], abs=0.002)
    assert found["low"] == pytest.approx(levels["LO", 10.0], abs=0.002)


@pytest.mark.parametrize("name", ["TAP", "FILL_X1"])
def test_rail_current_is_zero_for_a_netlist_without_devices(name):
    subject = collect.ours(name)
    lines = Path(subject.netlist).read_text().splitlines()
    assert not [line for line in lines if line[:1].upper() in "XM"]
    assert measure.rail_current(subject, TYPICAL, "build/test_datasheet/rails") == 0


# FLIP-FLOP
FLOP_CASE = Path("tests/cases/flop_pair.lib")
KIT_FLOP = "sg13g2_dfrbpq_1"


def flop_case(tmp_path, old=None, new=""):
    """The case library, with old replaced by new once where given."""
    text = FLOP_CASE.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "flop_pair.lib"
    path.write_text(text)
    return path


def test_flop_figures_are_read_at_the_specify_point():
    library = flop.library(FLOP_CASE)
    ours, kit = flop.read(library, "DFF_X1", FLOP_CASE), flop.read(library, "nokit_dfrbpq_1", FLOP_CASE)
    # 10 fF lies 0.009 / 0.0224 of the way from the first load to the second
    assert ours.launch == pytest.approx({"rise": 0.2 + 0.1 * 0.009 / 0.0224, "fall": 0.22 + 0.11 * 0.009 / 0.0224})
    assert (ours.setup, ours.hold) == ({"rise": 0.05, "fall": 0.07}, {"rise": -0.02, "fall": -0.03})
    assert ours.width == {"high": 0.08, "low": 0.09} and ours.capacitance == {"CLK": 0.0015, "D": 0.0012}
    assert (ours.clock_energy, ours.clock_states, ours.controls) == (pytest.approx(0.010), (), ())
    assert (ours.leakage, ours.worst) == (40, ("CLK&D&Q", 50))
    assert kit.controls == (("reset", "RESET_B", 1),) and kit.worst == ("!CLK&D&RESET_B&!Q", 590)


@pytest.mark.parametrize("reverse", [False, True])
def test_kit_clock_energy_takes_the_two_still_groups_in_either_order(reverse):
    cell = liberty.cell(flop.library(FLOP_CASE), "nokit_dfrbpq_1")
    if reverse:
        liberty.pin(cell, "CLK").groups.reverse()
    energy, states = flop.clock_energy(cell, "CLK", "D", "Q", {"RESET_B": 1})
    # Not the pair with reset asserted, the one with D unlike Q, nor the group without a condition
    assert energy == pytest.approx((0.011 + 0.021 + 0.012 + 0.022) / 2)
    assert states == ("(D * RESET_B * Q)", "(!D * RESET_B * !Q)")


@pytest.mark.parametrize("old, new, words", [
    ("(!D * RESET_B * !Q)", "(!D * !RESET_B * !Q)", "0 internal_power groups on pin CLK hold D and Q at 0"),
    ("(D * RESET_B * !Q)", "(Q * D * RESET_B)", "2 internal_power groups on pin CLK hold D and Q at 1"),
])
def test_kit_clock_energy_needs_one_still_group_for_each_stored_value(tmp_path, old, new, words):
    path = flop_case(tmp_path, old, new)
    with pytest.raises(DatasheetError, match=re.escape(f"{path} nokit_dfrbpq_1: {words}")):
        flop.read(flop.library(path), "nokit_dfrbpq_1", path)


@pytest.mark.parametrize("old, new, words", [
    ("timing_type : hold_rising;", "timing_type : hold_falling;", "0 hold_rising timing groups on pin D"),
    ('          values ("0.2, 0.3", "0.25, 0.35");\n', "", "cell_rise table: 0 values attributes"),
    ('values ("0.2, 0.3", "0.25, 0.35")', 'values ("0.2, 0.3")', "cell_rise table: 1 rows for 2 by 2 indices"),
    ('values ("0.08, 0.5")', 'values ("0.08")', "rise_constraint table: values of 1 for an index of 2"),
    ('values ("0.004, 0.005")', 'values ("0.004, nan")', "rise_power is nan, not a figure"),
    ("    cell_leakage_power : 40;\n", "", "no cell_leakage_power"),
    ("      capacitance : 0.0015;\n", "", "the capacitance of pin CLK is None"),
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit is 1ps, not 1ns"),
    ('      clocked_on : "CLK";\n', '      clocked_on : "!CLK";\n', "clocked_on is !CLK, not one input pin"),
    ("related_pin : \"CLK\";\n        timing_type : setup_rising", "related_pin : \"D\";\n        timing_type : setup_rising",
     "the setup_rising group of pin D is related to D, not CLK"),
])
def test_garbled_or_missing_flop_group_fails(tmp_path, old, new, words):
    path = flop_case(tmp_path, old, new)
    with pytest.raises(DatasheetError, match=re.escape(f"{path} DFF_X1: ") + ".*" + re.escape(words)):
        flop.read(flop.library(path), "DFF_X1", path)


def test_cut_short_flop_liberty_fails(tmp_path):
    path = tmp_path / "flop_pair.lib"
    path.write_text(FLOP_CASE.read_text()[:2000])
    with pytest.raises(DatasheetError, match="liberty-parser refused it"):
        flop.library(path)


def test_broken_flop_liberty_writes_no_page(tmp_path, capsys):
    folder = tmp_path / "lib"
    folder.mkdir()
    text = FLOP_CASE.read_text()
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"):
        (folder / f"cistack_{corner}.lib").write_text(text.replace("timing_type : hold_rising;", "", 1) if corner.startswith("slow") else text)
    out = tmp_path / "out"
    assert main(["DFF_X1", "--lib", str(folder), "--out", str(out), "--work", str(tmp_path / "work"), "--cores", "1"]) == 1
    assert "cistack_slow_1p08V_125C.lib DFF_X1: 0 hold_rising timing groups on pin D" in capsys.readouterr().err
    assert not out.exists()


def test_combinational_runs_leave_the_flip_flop_out():
    mine, theirs, pairs = collect.subjects(["INV_X1", "DFF_X1"])
    assert [subject.name for subject in mine] == ["INV_X1"]
    assert [subject.name for subject in theirs] == ["sg13g2_inv_1"] and list(pairs) == ["INV_X1"]


def flop_page(liberty_folder="lib"):
    found = flop.figures(["DFF_X1"], liberty_folder)
    sizes = {"DFF_X1": collect.lef_size(Path("lef/DFF_X1.lef"), "DFF_X1"), KIT_FLOP: collect.lef_size(collect.kit_lef(), KIT_FLOP)}
    return flop.FlopPage("DFF_X1", *found["DFF_X1"], "000000000000", sizes)


def table_rows(text):
    """The cells of every list-table row of a page."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
    return rows


@pytest.fixture(scope="module")
def flop_libraries():
    ours = {corner: liberty.read(f"lib/cistack_{corner}.lib") for corner in ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")}
    return ours, liberty.read(collect.kit_liberty(TYPICAL.name))


def written_timing(library, cell, pin, kind, table_kind, first, second):
    """One table of a Liberty file read at one point, apart from the datasheet's reader."""
    groups = [group for group in liberty.timings(liberty.pin(liberty.cell(library, cell), pin)) if liberty.attribute(group, "timing_type") == kind]
    assert len(groups) == 1
    return liberty.lookup(liberty.table(groups[0], table_kind), first, second) * 1000


def test_flip_flop_page_gives_the_liberty_figures(flop_libraries):
    ours, kit = flop_libraries
    text = flop_page().printed_page(0.48)
    rows = {(row[0], row[1]): row[2:] for row in table_rows(text)}
    slew, load = measure.SLEW_NS, measure.LOAD_PF
    expected = {("Clock to Q", "Q rise"): ("Q", "rising_edge", "cell_rise", load), ("Clock to Q", "Q fall"): ("Q", "rising_edge", "cell_fall", load),
                ("Setup of D", "D rise"): ("D", "setup_rising", "rise_constraint", slew), ("Setup of D", "D fall"): ("D", "setup_rising", "fall_constraint", slew),
                ("Hold of D", "D rise"): ("D", "hold_rising", "rise_constraint", slew), ("Hold of D", "D fall"): ("D", "hold_rising", "fall_constraint", slew)}
    for key, (pin, kind, table_kind, second) in expected.items():
        mine = written_timing(ours["typ_1p20V_25C"], "DFF_X1", pin, kind, table_kind, slew, second)
        theirs = written_timing(kit, KIT_FLOP, pin, kind, table_kind, slew, second)
        assert rows[key][:2] == [pages.significant(mine), pages.significant(theirs)], key
    # The hold at the other corners, where the kit's is not given
    for corner, name in (("slow_1p08V_125C", "ss, 1.08 V, 125 °C"), ("fast_1p32V_m40C", "ff, 1.32 V, -40 °C")):
        row = [row for row in table_rows(text) if row[0] == name]
        holds = [pages.significant(written_timing(ours[corner], "DFF_X1", "D", "hold_rising", f"{edge}_constraint", slew, slew)) for edge in ("rise", "fall")]
        assert row == [[name, holds[0], "--", holds[1], "--"]]
    # Clock energy with D still: ours has one group, the kit's the mean of its two with D equal to Q and the reset inactive
    clock = liberty.pin(liberty.cell(ours["typ_1p20V_25C"], "DFF_X1"), "CLK").get_groups("internal_power")
    assert len(clock) == 1
    mine = sum(liberty.numbers(liberty.table(clock[0], f"{edge}_power"), "values")[0][0] for edge in ("rise", "fall")) * 1000
    chosen = [group for group in liberty.pin(liberty.cell(kit, KIT_FLOP), "CLK").get_groups("internal_power")
              if liberty.attribute(group, "when") in ("(D * RESET_B * Q)", "(!D * RESET_B * !Q)")]
    theirs = sum(liberty.numbers(liberty.table(group, f"{edge}_power"), "values")[0][0] for group in chosen for edge in ("rise", "fall")) * 1000 / 2
    assert rows["Clock energy per cycle, D still (fJ)", pages.significant(mine)] == [pages.significant(theirs), pages.ratio(mine, theirs)]
    assert "``(D * RESET_B * Q)``" in text and "``(!D * RESET_B * !Q)``" in text and "commit 000000000000" in text


def test_flip_flop_index_row_gives_the_area_and_kit_cell():
    page = flop_page()
    text = index([page], TYPICAL)
    (row,) = [row for row in table_rows(text) if row[0] == ":doc:`DFF_X1`"]
    width, height = page.sizes["DFF_X1"]
    kit_width, kit_height = page.sizes[KIT_FLOP]
    assert row[:6] == [":doc:`DFF_X1`", "15", "7.20 × 5.04", KIT_FLOP, pages.ratio(width * height, kit_width * kit_height), "--"]
    assert row[8:10] == ["--", "--"] and "   DFF_X1\n" in text and "DFF_X1_states" not in text
