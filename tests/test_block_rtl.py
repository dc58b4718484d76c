import os
import re
import subprocess
from pathlib import Path

import pytest

KIT_VERILOG = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
KIT_LIBERTY = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
BENCH = Path("tests/cases/block_ctrl_bench.v").resolve()


def wrong_outputs(tmp_path, bind, models, liberty=None):
    """The bench's count of wrong outputs over every request, on the RTL flattened by Yosys with its cells' models."""
    netlist = tmp_path / "ctrl.v"
    read = f"read_liberty -lib {liberty}; " if liberty else ""
    sources = " ".join(str(Path(name).resolve()) for name in ["block/cistack_ctrl.sv", bind, *models])
    script = f"{read}read_slang --top cistack_ctrl {sources}; hierarchy -top cistack_ctrl; flatten; synth -top cistack_ctrl; " \
             f"write_verilog -noattr {netlist}"
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    cells = [str(KIT_VERILOG / name) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")] if liberty else []
    compiled = subprocess.run(["iverilog", "-o", str(tmp_path / "bench.vvp"), str(BENCH), str(netlist), *cells],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    found = re.search(r"^errors (\d+)$", run.stdout, re.M)
    assert run.returncode == 0 and found, run.stdout + run.stderr
    return int(found.group(1))


def test_every_request_on_our_cells_gives_the_specified_outputs(tmp_path):
    assert wrong_outputs(tmp_path, "block/bind.sv", ["verilog/INV_X4.v", "verilog/NAND4_X1.v", "verilog/AOI22_X1.v", "verilog/OAI211_X1.v"]) == 0


def test_every_request_on_the_kit_cells_gives_the_specified_outputs(tmp_path):
    # The kit's gates are kept as cells from its Liberty and simulated with its own Verilog models
    assert wrong_outputs(tmp_path, "block/bind_kit.sv", [], liberty=KIT_LIBERTY) == 0


def test_a_wrong_nand4_is_counted(tmp_path):
    assert wrong_outputs(tmp_path, "block/bind.sv", ["verilog/INV_X4.v", "verilog/AOI22_X1.v", "verilog/OAI211_X1.v", "tests/cases/nand4_and.v"]) > 0


def test_a_wrong_aoi22_is_counted(tmp_path):
    assert wrong_outputs(tmp_path, "block/bind.sv", ["verilog/INV_X4.v", "verilog/NAND4_X1.v", "verilog/OAI211_X1.v", "tests/cases/aoi22_crossed.v"]) > 0


def test_a_wrong_oai211_is_counted(tmp_path):
    assert wrong_outputs(tmp_path, "block/bind.sv", ["verilog/INV_X4.v", "verilog/NAND4_X1.v", "verilog/AOI22_X1.v", "tests/cases/oai211_swapped.v"]) > 0


def test_a_missing_cell_model_fails(tmp_path):
    with pytest.raises(AssertionError):
        wrong_outputs(tmp_path, "block/bind.sv", ["verilog/INV_X4.v", "verilog/AOI22_X1.v", "verilog/OAI211_X1.v"])
