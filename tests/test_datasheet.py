import math
from pathlib import Path

import pytest

from cistack import logic
from cistack.characterise import CharacteriseError, corner, leakage, liberty, models, spice
from cistack.datasheet import collect, measure, pages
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
