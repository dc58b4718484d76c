import os
import re
import subprocess
from pathlib import Path

import pytest

KIT_VERILOG = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
KIT_LIBERTY = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
BENCH = Path("tests/cases/block_ctrl_bench.v").resolve()


def wrong_outputs(tmp_path, bind, models, liberty=None, flops=()):
    """The bench's count of wrong outputs over every request, on the RTL flattened by Yosys with its cells' models.
    Yosys keeps the flip-flops as black boxes and Icarus simulates their models, because Yosys resolves a model's
    timing-check notifier against the register and ties the output to x."""
    absent = [name for name in [*models, *flops] if not Path(name).exists()]
    assert not absent, f"no model {' '.join(absent)}"
    netlist = tmp_path / "ctrl.v"
    read = f"read_liberty -lib {liberty}; " if liberty else ""
    read += "".join(f"read_verilog -lib {Path(name).resolve()}; " for name in flops)
    sources = " ".join(str(Path(name).resolve()) for name in ["block/cistack_ctrl.sv", bind, *models])
    script = f"{read}read_slang --top cistack_ctrl {sources}; hierarchy -top cistack_ctrl; flatten; synth -top cistack_ctrl; " \
             f"write_verilog -noattr {netlist}"
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    cells = [str(KIT_VERILOG / name) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")] if liberty else []
    cells += [str(Path(name).resolve()) for name in flops]
    compiled = subprocess.run(["iverilog", "-o", str(tmp_path / "bench.vvp"), str(BENCH), str(netlist), *cells],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    found = re.search(r"^errors (\d+)$", run.stdout, re.M)
    assert run.returncode == 0 and found, run.stdout + run.stderr
    return int(found.group(1))


# The Verilog models of the cells that bind.sv names
MODELS = {name: f"verilog/{name}.v" for name in ("INV_X4", "NAND4_X1", "AOI22_X1", "OAI211_X1",
                                                 "INV_X1_LL", "NAND3_X1_LL", "NOR3_X1_LL", "AOI21_X1_LL")}
FLOPS = {"DFF_X1": "verilog/DFF_X1.v"}


def models(**replaced):
    """Our cells' models, with some replaced by another file or, where given None, left out."""
    return [replaced.get(name, path) for name, path in MODELS.items() if replaced.get(name, path)]


def flops(**replaced):
    return [replaced.get(name, path) for name, path in FLOPS.items() if replaced.get(name, path)]


def test_every_request_on_our_cells_gives_the_specified_outputs(tmp_path):
    assert wrong_outputs(tmp_path, "block/bind.sv", models(), flops=flops()) == 0


def test_every_request_on_the_kit_cells_gives_the_specified_outputs(tmp_path):
    # The kit's gates are kept as cells from its Liberty and simulated with its own Verilog models
    assert wrong_outputs(tmp_path, "block/bind_kit.sv", [], liberty=KIT_LIBERTY) == 0


@pytest.mark.parametrize("name, model", [("NAND4_X1", "tests/cases/nand4_and.v"), ("AOI22_X1", "tests/cases/aoi22_crossed.v"),
                                         ("OAI211_X1", "tests/cases/oai211_swapped.v"),
                                         ("AOI21_X1_LL", "tests/cases/aoi21_ll_swapped.v")])
def test_a_wrong_cell_model_is_counted(tmp_path, name, model):
    assert wrong_outputs(tmp_path, "block/bind.sv", models(**{name: model}), flops=flops()) > 0


@pytest.mark.parametrize("model", ["tests/cases/dff_falling_edge.v", "tests/cases/dff_latch.v"])
def test_a_wrong_flip_flop_model_is_counted(tmp_path, model):
    assert wrong_outputs(tmp_path, "block/bind.sv", models(), flops=flops(DFF_X1=model)) > 0


@pytest.mark.parametrize("replaced", [{"NAND4_X1": None}, {"DFF_X1": None}])
def test_a_missing_cell_model_fails(tmp_path, replaced):
    with pytest.raises(AssertionError):
        wrong_outputs(tmp_path, "block/bind.sv", models(**replaced), flops=flops(**replaced))
