import dataclasses
import json
import re
import tomllib
from pathlib import Path

import pytest

from cistack import block

REPORT = "build/block/logs/ihp-sg13g2/cistack_ctrl/base/6_report.json"
SPEF = "build/block/results/ihp-sg13g2/cistack_ctrl/base/6_final.spef"
FIXTURES = Path(__file__).resolve().parent / "fixtures"
KIT_FIGURES = FIXTURES / "block_kit_figures_typ_1p20V_25C.rpt"
KIT_FLOW_REPORT = FIXTURES / "block_kit_flow_report.toml"


def test_small_block_by_hand(cases):
    found = block.figures(cases / "block_small.def")
    assert found.counts == {"INV_X1": 2, "TAP": 1, "NOR2_X2": 1, "FILL_X4": 1}
    # Two INV_X1 (3 sites), one NOR2_X2 (6) and one TAP (2) of 0.48 x 5.04 um; the filler is left out
    assert found.cell_area == pytest.approx((2 * 3 + 6 + 2) * 0.48 * 5.04)
    assert found.core_area == pytest.approx(2 * 20 * 0.48 * 5.04)
    assert found.utilisation == pytest.approx(14 / 40)


def assert_equal_to_flow(run, report):
    assert run.cell_area == pytest.approx(report["finish__design__instance__area"], abs=0.01)
    assert run.core_area == pytest.approx(report["finish__design__core__area"], abs=0.1)
    assert run.utilisation == pytest.approx(report["finish__design__instance__utilization"], abs=1e-4)
    assert sum(run.groups["fill"].counts.values()) == report["finish__design__instance__count__class:fill_cell"]
    assert run.groups["fill"].area == pytest.approx(report["finish__design__instance__area__class:fill_cell"], abs=0.01)
    # ORFS counts the buffers of buffer_ports as timing repair buffers
    buffers = run.groups["port buffers"]
    assert sum(buffers.counts.values()) == report["finish__design__instance__count__class:timing_repair_buffer"]
    assert buffers.area == pytest.approx(report["finish__design__instance__area__class:timing_repair_buffer"], abs=0.01)


def test_routed_block_figures_equal_the_flow_report():
    found = block.figures(block.FINAL_DEF)
    report = json.loads(open(REPORT).read())
    assert found.cell_area == pytest.approx(report["finish__design__instance__area"], abs=0.01)
    assert found.core_area == pytest.approx(report["finish__design__core__area"], abs=0.01)
    assert found.utilisation == pytest.approx(report["finish__design__instance__utilization"], abs=1e-4)
    assert sum(found.counts.values()) == report["finish__design__instance__count"] + report["finish__design__instance__count__class:fill_cell"]

    run = block.run_figures(block.read_report(block.OURS_TYPICAL), block.our_lef())
    assert_equal_to_flow(run, report)
    assert sum(run.groups["taps"].counts.values()) == report["finish__design__instance__count__class:tap_cell"]
    assert sum(count for group in run.groups.values() for count in group.counts.values()) == sum(found.counts.values())


def test_kit_run_figures_equal_its_flow_report():
    run = block.run_figures(block.read_report(KIT_FIGURES), block.kit_lef())
    assert_equal_to_flow(run, tomllib.loads(KIT_FLOW_REPORT.read_text()))
    assert run.groups["port buffers"].counts == {"sg13g2_buf_1": 16}
    assert not run.groups["taps"].counts


@pytest.mark.parametrize("case, words", [
    ("block_count_mismatch.def", "declares 6 instances, but 5 are listed"),
    ("block_foreign_cell.def", "sg13g2_nor2_2 is not a cell of the table"),
    ("block_no_rows.def", "no ROW"),
    ("block_garbled_row.def", "can't read the row"),
    ("block_unclosed.def", "no complete COMPONENTS section"),
    ("block_missing.def", "missing; run 'make block' first"),
])
def test_garbled_or_missing_def_fails(cases, case, words):
    with pytest.raises(block.BlockError, match=words):
        block.figures(cases / case)


# LEF
def test_lef_reads_size_and_class_of_each_macro(cases):
    macros = block.read_lef([cases / "block_macros.lef"])
    assert macros == {"small_buf": block.Macro(1.92, 3.78, "CORE"), "small_decap": block.Macro(3.84, 3.78, "CORE SPACER")}


@pytest.mark.parametrize("files, words", [
    (["block_missing.lef"], "missing"),
    (["block_macro_no_size.lef"], "MACRO small_decap has no SIZE"),
    (["block_macro_no_class.lef"], "MACRO small_decap has no CLASS"),
    (["block_macro_garbled_size.lef"], "can't read the SIZE of small_decap"),
    (["block_macro_no_end.lef"], "MACRO small_decap has no END"),
    (["block_properties_no_end.lef"], "PROPERTYDEFINITIONS has no END"),
    (["block_macros.lef", "block_macros.lef"], "MACRO small_buf is defined twice"),
])
def test_garbled_or_missing_lef_fails(cases, files, words):
    with pytest.raises(block.BlockError, match=words):
        block.read_lef([cases / name for name in files])


# FIGURE REPORT
def test_small_report_by_role(cases):
    run = block.run_figures(block.read_report(cases / "block_small_figures.rpt"), block.our_lef())
    groups = run.groups
    # A buffer with a port on its net is a port buffer; a buffer without one, and a TIE at a port, are logic
    assert groups["port buffers"].counts == {"BUF_X4": 2}
    assert groups["logic"].counts == {"BUF_X4": 1, "NOR2_X2": 1, "TIE": 1}
    assert groups["taps"].counts == {"TAP": 1}
    assert groups["fill"].counts == {"FILL_X4": 1}
    # BUF_X4 and NOR2_X2 6 sites, TIE 3, TAP 2, FILL_X4 4, each 0.48 x 5.04 um
    site = 0.48 * 5.04
    assert groups["logic"].area == pytest.approx((6 + 6 + 3) * site)
    assert groups["port buffers"].area == pytest.approx(2 * 6 * site)
    assert run.core_area == pytest.approx(40 * site)
    assert run.utilisation == pytest.approx((15 + 12 + 2) / 40)
    assert groups["port buffers"].leakage == pytest.approx(6e-10)
    assert groups["port buffers"].power == pytest.approx(1.3e-6 + 7e-7 + 6e-10)
    assert groups["fill"].power == pytest.approx(2e-12)
    assert run.report.worst == block.WorstPath("request[0]", "parity", 2.6, 4.0, 1.4)
    assert run.report.violations == {"max_slew": 0, "max_capacitance": 1}


@pytest.mark.parametrize("case, words", [
    ("block_missing.rpt", "missing; run 'make block' or 'make block-kit' first"),
    ("block_no_path.rpt", "no path; remake it"),
    ("block_no_end.rpt", "no end; remake it"),
    ("block_no_commit.rpt", "no run commit; remake it"),
    ("block_garbled_instance.rpt", r":12: can't read 'instance _11_"),
    ("block_two_paths.rpt", ":17: a second 'path' line"),
    ("block_after_end.rpt", ":19: text after 'end'"),
    ("block_zero_period.rpt", "the clock period is 0.0 ns"),
    ("block_unknown_master.rpt", "sg13g2_nor2_2 of _11_ is in no LEF read"),
])
def test_garbled_or_missing_report_fails(cases, case, words):
    with pytest.raises(block.BlockError, match=words):
        block.run_figures(block.read_report(cases / case), block.our_lef())


def test_cell_of_no_known_class_fails(cases):
    macros = block.our_lef() | {"NOR2_X2": block.Macro(2.88, 5.04, "CORE ANTENNACELL")}
    with pytest.raises(block.BlockError, match="NOR2_X2 has LEF CLASS CORE ANTENNACELL, which has no role"):
        block.run_figures(block.read_report(cases / "block_small_figures.rpt"), macros)


# COMPARISON
@pytest.fixture
def three(cases):
    ours = block.read_report(cases / "block_small_figures.rpt")
    slow = dataclasses.replace(ours, liberty="lib/cistack_slow_1p08V_125C.lib")
    theirs = dataclasses.replace(ours, liberty="/kit/sg13g2_stdcell_typ_1p20V_25C.lib", run={})
    return ours, slow, theirs


def test_reports_that_belong_together_pass(three):
    block.comparable(*three)


@pytest.mark.parametrize("which, change, words", [
    (2, {"activity": 0.1001}, "activity 0.1001 over 5.0 ns, but"),
    (1, {"period": 5.0001}, "activity 0.1 over 5.0001 ns, but"),
    (1, {"run": {"commit": "fedcba987654"}}, "come from different runs"),
    (1, {"liberty": "lib/cistack_typ_1p20V_25C.lib"}, "not cistack_slow_1p08V_125C.lib"),
    (2, {"liberty": "/kit/sg13g2_stdcell_slow_1p08V_125C.lib"}, "not sg13g2_stdcell_typ_1p20V_25C.lib"),
])
def test_reports_that_do_not_belong_together_fail(three, which, change, words):
    reports = list(three)
    reports[which] = dataclasses.replace(reports[which], **change)
    with pytest.raises(block.BlockError, match=words):
        block.comparable(*reports)


@pytest.mark.parametrize("ours, theirs, text", [
    (2, 1, "2.00"), (1, 2, "0.50"), (0.0, 0.0, "–"), (3, 0, "kit has none"), (0.4, None, "–"),
])
def test_ratio(ours, theirs, text):
    assert block.ratio(ours, theirs) == text


def test_table_beside_the_kit_run(cases):
    ours = block.run_figures(block.read_report(cases / "block_small_figures.rpt"), block.our_lef())
    slow = dataclasses.replace(ours, report=dataclasses.replace(ours.report, liberty="lib/cistack_slow_1p08V_125C.lib"))
    theirs = block.run_figures(block.read_report(KIT_FIGURES), block.kit_lef())
    lines = block.table(ours, slow, theirs)
    assert lines[0].startswith(".. Printed by python -m cistack.block --table")
    assert re.search(r"^Port buffers\s+2\s+16\s+0\.12$", "\n".join(lines), re.M)
    assert re.search(r"^Worst slack, ss \(ns\)\s+1\.400\s+not run\s+–$", "\n".join(lines), re.M)
    assert re.search(r"^- Kit: ``make block-kit BLOCK_CORES=\d+`` on commit ", "\n".join(lines), re.M)


# SWITCHING POWER BY HAND
def spef_nets(path):
    """{net: (total capacitance in pF, driver 'instance:pin', [(cell, pin) of each sink])} of a SPEF in pF."""
    text = Path(path).read_text()
    assert "*C_UNIT 1 PF" in text
    names = dict(re.findall(r"^\*(\d+) (\S+)$", text, re.M))
    unmap = lambda word: re.sub(r"\*(\d+)", lambda match: names[match.group(1)], word)
    nets = {}
    for name, total, body in re.findall(r"^\*D_NET (\S+) (\S+)\n(.*?)^\*END", text, re.M | re.S):
        driver = [unmap(pin) for pin in re.findall(r"^\*I (\S+) O", body, re.M)]
        sinks = re.findall(r"^\*I \S+:(\S+) I \*D (\S+)", body, re.M)
        nets[unmap(name)] = (float(total), driver, [(cell, pin) for pin, cell in sinks])
    return nets


def liberty_pin_capacitance(text, cell, pin):
    # OpenSTA loads a net with the greater of the rise and fall capacitance of each sink
    body = text[text.index(f"cell ({cell})"):]
    body = body[body.index(f"pin ({pin})"):]
    return max(float(re.search(rf"{edge}_capacitance : ([\d.]+);", body).group(1)) for edge in ("rise", "fall"))


def test_switching_power_of_one_net_by_hand():
    report = block.read_report(block.OURS_TYPICAL)
    liberty = Path(report.liberty).read_text()
    voltage = float(re.search(r"nom_voltage : ([\d.]+);", liberty).group(1))
    buffer = next(instance for instance in report.instances if instance.buffer and instance.ports == ("request[0]",))
    (wire, _, sinks), = [net for net in spef_nets(SPEF).values() if net[1] == [f"{buffer.name}:X"]]
    load = wire + sum(liberty_pin_capacitance(liberty, cell, pin) for cell, pin in sinks)
    # A buffer passes the input's transitions on, so its output makes activity / period of them a second
    density = report.activity / (report.period * 1e-9)
    assert buffer.switching == pytest.approx(0.5 * load * 1e-12 * voltage ** 2 * density, rel=0.01)
