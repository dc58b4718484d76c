from dataclasses import dataclass, field
from typing import Callable

from cistack.cells import aoi, fill, gate, inv, tap, tie, wide


@dataclass(frozen=True)
class Cell:
    draw: Callable
    about: str
    functions: dict = field(default_factory=dict)   # output: Liberty function
    drive: int = 1                                   # scales the load index of the tables
    lef_class: str = "CORE"

    @property
    def physical(self):
        return not self.functions

    @property
    def welltap(self):
        return self.lef_class == "CORE WELLTAP"


# CELL TABLE
CELLS = {
    "INV_X1": Cell(inv.draw, "Inverter with one unit of drive.", {"Y": "!A"}),
    "NAND3_X1": Cell(gate.nand, "Three-input NAND with one unit of drive.", {"Y": "!(A&B&C)"}),
    "NOR3_X1": Cell(gate.nor, "Three-input NOR with one unit of drive.", {"Y": "!(A|B|C)"}),
    "AOI21_X1": Cell(aoi.aoi21, "AND-OR-invert with one unit of drive.", {"Y": "!((A1&A2)|B)"}),
    "NOR2_X2": Cell(wide.nor, "Two-input NOR with two units of drive.", {"Y": "!(A|B)"}, drive=2),
    "BUF_X4": Cell(wide.buffer, "Buffer with four units of drive.", {"X": "A"}, drive=4),
    "TIE": Cell(tie.draw, "Constant high and low outputs.", {"HI": "1", "LO": "0"}),
    "TAP": Cell(tap.draw, "Well and substrate tie.", lef_class="CORE WELLTAP"),
    "FILL_X1": Cell(fill.draw, "Filler of one site.", lef_class="CORE SPACER"),
    "FILL_X2": Cell(fill.draw, "Filler of two sites.", lef_class="CORE SPACER"),
    "FILL_X4": Cell(fill.draw, "Filler of four sites.", lef_class="CORE SPACER"),
}

GENERATORS = {name: cell.draw for name, cell in CELLS.items()}
