import os
import re
import subprocess
from pathlib import Path

import pytest

from cistack import block
from cistack.cells import CELLS, LOGIC

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
LOW_LEAKAGE = [name for name in CELLS if name.endswith("_LL")]


# ROW CELLS AFTER SYNTHESIS
def test_synthesis_expects_every_cell_with_logic_and_no_physical_cell():
    # TIE comes from Yosys's hilomap, while TAP and the fillers are placed after synthesis
    assert set(LOGIC) == {name for name, cell in CELLS.items() if not cell.physical}
    assert "TIE" in LOGIC and {"INV_X1_LL", "NAND3_X1_LL", "NOR3_X1_LL", "AOI21_X1_LL"} <= set(LOGIC)
    assert not {"TAP", "FILL_X1", "FILL_X2", "FILL_X4"} & set(LOGIC)


# VARIANTS OF THE ONE NETLIST
def variant(cases, folder, name, change):
    """block_synth_every_cell.v changed by change(text), written under name."""
    path = folder / name
    path.write_text(change((cases / "block_synth_every_cell.v").read_text()))
    return path


def without_nor2(text):
    start = text.index("  NOR2_X2 _100_ (")
    return text[:start] + text[text.index("  );\n", start) + len("  );\n"):]


def with_stray_inverter(text):
    # One more inverter mapped onto INV_X1_LL, as ABC does when the _LL cells are missing from DONT_USE_CELLS
    text = text.replace("  wire _005_;\n", "  wire _005_;\n  wire _009_;\n", 1)
    end = text.index("endmodule")
    return text[:end] + "  INV_X1_LL _108_ (\n    .A(_005_),\n    .Y(_009_)\n  );\n" + text[end:]


def with_stray_flop(text):
    # One more register on DFF_X1 outside the idle part, as Yosys maps a flip-flop of the ordinary logic
    text = text.replace("  wire _005_;\n", "  wire _005_;\n  wire _009_;\n", 1)
    end = text.index("endmodule")
    return text[:end] + "  DFF_X1 _108_ (\n    .CLK(clock),\n    .D(_005_),\n    .Q(_009_)\n  );\n" + text[end:]


def garbled(text):
    # The opening parenthesis of one instance's ports lost
    return text.replace("  NOR3_X1 _101_ (\n    .A", "  NOR3_X1 _101_ .A", 1)


def truncated(text):
    return "\n".join(text.splitlines()[:94]) + "\n   "


def test_netlist_with_every_row_cell_passes(cases):
    instances = block.check_netlist(cases / "block_synth_every_cell.v")
    assert ("idle.status.gate", "AOI21_X1_LL") in instances
    assert ("idle.held.flop", "DFF_X1") in instances
    assert ("drivers[22].driver.inverter", "INV_X4") in instances
    assert {master for _, master in instances} == set(LOGIC)


def test_netlist_without_a_row_cell_fails_and_names_it(cases, tmp_path):
    with pytest.raises(block.BlockError, match=r"block_synth_no_nor2\.v: no instance of NOR2_X2$"):
        block.check_netlist(variant(cases, tmp_path, "block_synth_no_nor2.v", without_nor2))


def test_netlist_without_the_low_leakage_cells_names_all_four(cases):
    # The block before its idle part: every other row cell is there
    instances = [entry for entry in block.read_netlist(cases / "block_synth_every_cell.v") if not entry[1].endswith("_LL")]
    assert block.netlist_faults(instances) == [f"no instance of {' '.join(LOW_LEAKAGE)}"]


@pytest.mark.parametrize("case, words", [
    ("block_synth_missing.v", "missing; run 'make block' first"),
    ("block_synth_two_modules.v", "2 modules .ctrl_idle cistack_ctrl., not one flat netlist"),
    ("block_macros.lef", ":1: can't read 'VERSION'"),
])
def test_missing_or_garbled_netlist_fails(cases, case, words):
    with pytest.raises(block.BlockError, match=words):
        block.check_netlist(cases / case)


@pytest.mark.parametrize("change, words", [(truncated, "ends inside a module"), (garbled, r":49: can't read '\.'")])
def test_cut_or_garbled_netlist_fails(cases, tmp_path, change, words):
    with pytest.raises(block.BlockError, match=words):
        block.check_netlist(variant(cases, tmp_path, "changed.v", change))


def test_empty_netlist_fails(tmp_path):
    (tmp_path / "empty.v").write_text("// nothing\n")
    with pytest.raises(block.BlockError, match="no module"):
        block.check_netlist(tmp_path / "empty.v")


def test_module_without_cells_fails(tmp_path):
    (tmp_path / "bare.v").write_text("module cistack_ctrl(a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n")
    with pytest.raises(block.BlockError, match="no cell instance"):
        block.check_netlist(tmp_path / "bare.v")


# LOW-LEAKAGE CELLS AND THE FLIP-FLOP ONLY IN THE IDLE PART
def test_low_leakage_instance_after_synthesis_outside_the_idle_part_fails(cases, tmp_path):
    with pytest.raises(block.BlockError, match=r"_LL cells outside the idle part \(idle\.\*\): _108_ \(INV_X1_LL\)$"):
        block.check_netlist(variant(cases, tmp_path, "stray.v", with_stray_inverter))


def test_low_leakage_instance_in_the_final_netlist_outside_the_idle_part_fails(cases):
    with pytest.raises(block.BlockError, match=r"block_final_stray_low_leakage\.v: _LL cells outside the idle part "
                                               r"\(idle\.\*\): _101_ \(NOR3_X1_LL\)$"):
        block.check_netlist(cases / "block_final_stray_low_leakage.v")


def test_flip_flop_outside_the_idle_part_fails(cases, tmp_path):
    with pytest.raises(block.BlockError, match=r"stray_flop\.v: DFF_X1 outside the idle part \(idle\.\*\): _108_$"):
        block.check_netlist(variant(cases, tmp_path, "stray_flop.v", with_stray_flop))


def test_the_idle_part_is_told_by_its_whole_instance_name():
    instances = [("idle.upper.gate", "NOR3_X1_LL"), ("idleness.gate", "NOR3_X1_LL"), ("idle_n", "INV_X1_LL"),
                 ("halves[0].idle.gate", "NAND3_X1_LL")]
    faults = block.netlist_faults(instances, cells=["NOR3_X1_LL"])
    assert faults == ["_LL cells outside the idle part (idle.*): halves[0].idle.gate (NAND3_X1_LL), "
                      "idle_n (INV_X1_LL), idleness.gate (NOR3_X1_LL)"]


def test_command_names_the_missing_cell_and_fails(cases, tmp_path, capsys):
    assert block.main(["--netlist", str(variant(cases, tmp_path, "block_synth_no_nor2.v", without_nor2))]) == 1
    assert capsys.readouterr().err.strip().endswith("no instance of NOR2_X2")
    assert block.main(["--netlist", str(cases / "block_synth_every_cell.v")]) == 0


# PLATFORM
def test_platform_keeps_every_low_leakage_cell_from_synthesis_and_the_resizer(tmp_path):
    # DONT_USE_CELLS as ORFS reads it, from a platform folder that holds a GDS of every cell of the table
    (tmp_path / "gds").mkdir()
    for name in CELLS:
        (tmp_path / "gds" / f"{name}.gds").write_bytes(b"")
    (tmp_path / "config.mk").write_text(Path("block/platform.mk").read_text())
    done = subprocess.run(["make", "--no-print-directory", "-f", f"{FLOW_HOME}/Makefile",
                           f"DESIGN_CONFIG={Path('block/config.mk').resolve()}", f"WORK_HOME={tmp_path / 'work'}",
                           f"PLATFORM_DIR={tmp_path}", "print-DONT_USE_CELLS"], capture_output=True, text=True)
    found = re.search(r"^DONT_USE_CELLS: (.*)$", done.stdout, re.M)
    assert done.returncode == 0 and found, done.stdout + done.stderr
    assert set(found.group(1).split()) == {"TAP", "FILL_X1", "FILL_X2", "FILL_X4", *LOW_LEAKAGE}
    assert len(LOW_LEAKAGE) == 4


# ROUTED BLOCK
@pytest.mark.parametrize("netlist", [block.SYNTHESISED, block.FINAL_NETLIST])
def test_routed_block_netlists_pass_the_netlist_check(netlist):
    block.check_netlist(netlist)
