from dataclasses import dataclass, field
from typing import Callable

from cistack.cells import gate, inv, tap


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
    "TAP": Cell(tap.draw, "Well and substrate tie.", lef_class="CORE WELLTAP"),
}

GENERATORS = {name: cell.draw for name, cell in CELLS.items()}
