import importlib
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


@dataclass(frozen=True)
class Cell:
    family: str                                      # generator as module.function under cistack.cells
    about: str
    functions: dict = field(default_factory=dict)   # output: Liberty function
    drive: int = 1                                   # scales the load index of the tables
    lef_class: str = "CORE"
    kit: str = ""                                    # the kit's cell of the same function, for the datasheets
    context: str = ""                                # where the kit has none, its nearest cell, given without ratios
    connects: str = ""                               # what a cell without logic joins
    clock: str = ""                                  # a flip-flop's clock, stored on its rising edge
    next_state: str = ""                             # what the flip-flop stores

    @property
    def sequential(self):
        return bool(self.clock)

    @property
    def physical(self):
        return not self.functions

    @property
    def welltap(self):
        return self.lef_class == "CORE WELLTAP"

    @property
    def draw(self):
        # The generators pull in the layout packages, so they are imported only when a cell is drawn. The
        # Makefile reads this table with the system's Python before the venv exists.
        module, function = self.family.split(".")
        return getattr(importlib.import_module(f"cistack.cells.{module}"), function)


# CELL TABLE
FILLER = "the VDD and VSS rails, the NWell and the pSD of its neighbours across the gap, with no device"

CELLS = {
    "INV_X1": Cell("inv.draw", "Inverter with one unit of drive.", {"Y": "!A"}, kit="sg13g2_inv_1"),
    "INV_X4": Cell("inv.draw", "Inverter with four units of drive.", {"Y": "!A"}, drive=4, kit="sg13g2_inv_4"),
    "NAND3_X1": Cell("gate.nand", "Three-input NAND with one unit of drive.", {"Y": "!(A&B&C)"}, kit="sg13g2_nand3_1"),
    "NAND4_X1": Cell("gate.nand", "Four-input NAND with one unit of drive.", {"Y": "!(A&B&C&D)"}, kit="sg13g2_nand4_1"),
    "NOR3_X1": Cell("gate.nor", "Three-input NOR with one unit of drive.", {"Y": "!(A|B|C)"}, kit="sg13g2_nor3_1"),
    "AOI21_X1": Cell("aoi.aoi21", "AND-OR-invert with one unit of drive.", {"Y": "!((A1&A2)|B)"}, kit="sg13g2_a21oi_1"),
    "AOI22_X1": Cell("aoi.aoi22", "AND-OR-invert of two pairs with one unit of drive.", {"Y": "!((A1&A2)|(B1&B2))"}, kit="sg13g2_a22oi_1"),
    "OAI211_X1": Cell("aoi.oai211", "OR-AND-invert with one unit of drive.", {"Y": "!((A1|A2)&B&C)"}, context="sg13g2_o21ai_1"),
    "NOR2_X2": Cell("wide.nor", "Two-input NOR with two units of drive.", {"Y": "!(A|B)"}, drive=2, kit="sg13g2_nor2_2"),
    "BUF_X4": Cell("wide.buffer", "Buffer with four units of drive.", {"X": "A"}, drive=4, kit="sg13g2_buf_4"),
    "INV_X1_LL": Cell("lowleak.inv", "Low-leakage inverter with one unit of drive.", {"Y": "!A"}, kit="sg13g2_inv_1"),
    "NAND3_X1_LL": Cell("lowleak.nand", "Low-leakage three-input NAND with one unit of drive.", {"Y": "!(A&B&C)"}, kit="sg13g2_nand3_1"),
    "NOR3_X1_LL": Cell("lowleak.nor", "Low-leakage three-input NOR with one unit of drive.", {"Y": "!(A|B|C)"}, kit="sg13g2_nor3_1"),
    "AOI21_X1_LL": Cell("lowleak.aoi21", "Low-leakage AND-OR-invert with one unit of drive.", {"Y": "!((A1&A2)|B)"}, kit="sg13g2_a21oi_1"),
    "DFF_X1": Cell("dff.draw", "Rising-edge D flip-flop with one unit of drive, without scan or reset.", {"Q": "IQ"},
                   kit="sg13g2_dfrbpq_1", clock="CLK", next_state="D"),
    "TIE": Cell("tie.draw", "Constant high and low outputs.", {"HI": "1", "LO": "0"}),
    "TAP": Cell("tap.draw", "Well and substrate tie.", lef_class="CORE WELLTAP",
                connects="VDD to the NWell through an ntap in the PMOS band, and VSS to the substrate through a ptap in the NMOS band"),
    "FILL_X1": Cell("fill.draw", "Filler of one site.", lef_class="CORE SPACER", connects=FILLER),
    "FILL_X2": Cell("fill.draw", "Filler of two sites.", lef_class="CORE SPACER", connects=FILLER),
    "FILL_X4": Cell("fill.draw", "Filler of four sites.", lef_class="CORE SPACER", connects=FILLER),
}

# Cells whose views follow a logic function: Verilog models and Liberty arcs
LOGIC = [name for name, cell in CELLS.items() if not cell.physical]


class TableError(ValueError):
    pass


def configured(config="signoff/cistack.toml"):
    """The library cells of a signoff configuration, refused unless they are the table's cells."""
    try:
        names = tomllib.loads(Path(config).read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise TableError(f"{config}: no library cells ({error})") from None
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise TableError(f"{config}: no library cells (cells is not a list of names)")
    problems = []
    if only_table := [name for name in CELLS if name not in names]:
        problems.append(f"{' '.join(only_table)} in the cell table but not in {config}")
    if only_config := [name for name in names if name not in CELLS]:
        problems.append(f"{' '.join(only_config)} in {config} but not in the cell table")
    if repeated := sorted({name for name in names if names.count(name) > 1}):
        problems.append(f"{' '.join(repeated)} more than once in {config}")
    if problems:
        raise TableError("; ".join(problems))
    return names


def __getattr__(name):
    if name == "GENERATORS":
        return {cell_name: cell.draw for cell_name, cell in CELLS.items()}
    raise AttributeError(f"module {__name__} has no attribute {name}")
