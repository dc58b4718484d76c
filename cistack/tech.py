import json
from functools import lru_cache
from pathlib import Path

from c4m.pdk import ihpsg13g2 as _kit

from cistack import kit
from cistack.kit import RULE_TABLE

technology = _kit.tech
primitives = technology.primitives
DBU = 0.001
GRID = round(technology.grid / DBU)


class MissingRule(kit.KitError, KeyError):
    def __str__(self):
        return self.args[0]


def _nm(value):
    return round(value / DBU)


def _side(enclosure, side=0):
    return enclosure.spec[side] if isinstance(enclosure.spec, tuple) else enclosure.spec


def _enclosure(prim, attribute, index=0, side=0):
    return _side(getattr(primitives[prim], attribute)[index], side)


# RULES FROM PDKMASTER
# Each entry reads one value of the c4m-pdk-ihpsg13g2 technology; lengths come back in nm.
_PDKMASTER = {
    "Act.a": lambda: _nm(primitives["Activ"].min_width),
    "Act.b": lambda: _nm(primitives["Activ"].min_space),
    "Act.c": lambda: _nm(primitives["lvmosgate"].min_sd_width),
    "Gat.a": lambda: _nm(primitives["GatPoly"].min_width),
    "Gat.b": lambda: _nm(primitives["GatPoly"].min_space),
    "Gat.c": lambda: _nm(primitives["lvmosgate"].min_polyactive_extension),
    "Gat.d": lambda: _nm(technology.computed.min_space(primitives["Activ"], primitives["GatPoly"])),
    "Cnt.a": lambda: _nm(primitives["Cont"].width),
    "Cnt.b": lambda: _nm(primitives["Cont"].min_space),
    "Cnt.c": lambda: _nm(_enclosure("Cont", "min_bottom_enclosure", 0)),
    "Cnt.d": lambda: _nm(_enclosure("Cont", "min_bottom_enclosure", 1)),
    "Cnt.e": lambda: _nm(technology.computed.min_space(primitives["Cont"], primitives["Activ"])),
    "Cnt.f": lambda: _nm(primitives["lvmosgate"].min_contactgate_space),
    "M1.a": lambda: _nm(primitives["Metal1"].min_width),
    "M1.b": lambda: _nm(primitives["Metal1"].min_space),
    "M1.c": lambda: _nm(_enclosure("Cont", "min_top_enclosure", 0, 0)),
    "M1.c1": lambda: _nm(_enclosure("Cont", "min_top_enclosure", 0, 1)),
    "M1.e": lambda: _nm(primitives["Metal1"].space_table[0][1]),
    "V1.a": lambda: _nm(primitives["Via1"].width),
    "V1.c": lambda: _nm(_enclosure("Via1", "min_bottom_enclosure", 0, 0)),
    "V1.c1": lambda: _nm(_enclosure("Via1", "min_bottom_enclosure", 0, 1)),
    "pSD.a": lambda: _nm(primitives["pSD"].min_width),
    "pSD.b": lambda: _nm(primitives["pSD"].min_space),
    "pSD.c": lambda: _nm(_enclosure("Activ", "min_implant_enclosure")),
    "pSD.c1": lambda: _nm(_enclosure("Activ", "min_implant_enclosure_same_type")),
    "pSD.i": lambda: _nm(_enclosure("sg13g2_lv_pmos", "min_gateimplant_enclosure")),
    "NW.a": lambda: _nm(primitives["NWell"].min_width),
    "NW.b": lambda: _nm(primitives["NWell"].min_space),
    "NW.c": lambda: _nm(_enclosure("Activ", "min_well_enclosure")),
    "NW.d": lambda: _nm(_side(primitives["Activ"].min_substrate_enclosure)),
}

# AREAS FROM PDKMASTER, in um2
_PDKMASTER_AREA = {
    "Act.d": lambda: primitives["Activ"].min_area,
    "Gat.e": lambda: primitives["GatPoly"].min_area,
    "M1.d": lambda: primitives["Metal1"].min_area,
    "pSD.k": lambda: primitives["pSD"].min_area,
}

# LAYERS
_LAYER_NAMES = {
    "Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin", "Metal2", "Via1",
    "pSD", "NWell", "prBoundary",
}


def pdk_root():
    try:
        return kit.root()
    except kit.KitError as error:
        raise MissingRule(str(error)) from None


@lru_cache(maxsize=None)
def kit_rules(path=None):
    table = Path(path) if path else pdk_root() / RULE_TABLE
    try:
        with open(table) as handle:
            rules = json.load(handle)["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise MissingRule(f"the kit's DRC rule table {table} can't be read: {error}") from None
    return rules


def rule(name, table=None):
    """Length rule in nm, read from PDKMaster where it holds the rule, else from the kit's table."""
    if name in _PDKMASTER:
        return _PDKMASTER[name]()
    key = name.replace(".", "_")
    rules = kit_rules(table)
    if key not in rules or not isinstance(rules[key], (int, float)):
        raise MissingRule(f"rule {name} is in neither the PDKMaster technology nor the kit's DRC rule table")
    return _nm(rules[key])


def area(name, table=None):
    """Area rule in um2."""
    if name in _PDKMASTER_AREA:
        return _PDKMASTER_AREA[name]()
    key = name.replace(".", "_")
    rules = kit_rules(table)
    if key not in rules:
        raise MissingRule(f"area rule {name} is in neither the PDKMaster technology nor the kit's DRC rule table")
    return rules[key]


def layer(name):
    """GDS (layer, datatype) of a layer of the technology."""
    if name not in _LAYER_NAMES or name not in _kit.gds_layers:
        raise MissingRule(f"layer {name} is not a layer of the technology that cistack draws")
    return _kit.gds_layers[name]


def text_layer(name):
    if name not in _kit.textgds_layers:
        raise MissingRule(f"layer {name} has no text layer in the technology")
    return _kit.textgds_layers[name]


@lru_cache(maxsize=None)
def outline_layer():
    """The cell outline layer, which PDKMaster lacks; read from the kit's LEF/DEF layer map (DIEAREA)."""
    layer_map = pdk_root() / kit.LAYER_MAP
    try:
        for line in layer_map.read_text().splitlines():
            words = line.split()
            if len(words) == 4 and words[0] == "DIEAREA":
                return int(words[2]), int(words[3])
    except OSError as error:
        raise MissingRule(f"layer prBoundary.boundary: the kit's layer map {layer_map} can't be read ({error.strerror})") from None
    raise MissingRule(f"layer prBoundary.boundary (DIEAREA) is not in the kit's layer map {layer_map}")
