import os
from pathlib import Path

# FILES OF THE KIT, under $PDK_ROOT/ihp-sg13g2
RULE_TABLE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_MAP = "libs.tech/klayout/tech/sg13g2.map"
NGSPICE = "libs.tech/ngspice"
MODELS = f"{NGSPICE}/models"
OSDI = f"{NGSPICE}/osdi"
STDCELL_LIBERTY = "libs.ref/sg13g2_stdcell/lib"
STDCELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
STDCELL_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"

LAYOUT = (RULE_TABLE, LAYER_MAP)
SIMULATION = (MODELS, OSDI)


class KitError(Exception):
    """The kit, or a file of it that a command reads, is not there."""


def root():
    folder = os.environ.get("PDK_ROOT")
    if not folder:
        raise KitError("PDK_ROOT is not set, so the kit can't be found")
    return Path(folder) / "ihp-sg13g2"


def require(*parts):
    """The kit's folder, once it and every given path in it exist."""
    folder = root()
    if not folder.is_dir():
        raise KitError(f"the kit is not at {folder} (PDK_ROOT)")
    for part in parts:
        if not (folder / part).exists():
            raise KitError(f"the kit at {folder} has no {part}")
    return folder
