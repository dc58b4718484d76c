import tomllib
from dataclasses import dataclass
from pathlib import Path

from cistack.kit import NGSPICE, root

# The kit's own index values: 20 % to 80 % input transition in ns, output load in pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
CONSTRAINT_SLEWS = (0.0186, 0.51636, 1.263, 2.5074)   # the kit's 4 x 4 constraint index, data by clock
SLEW_SPAN = 0.6          # 20 % to 80 % of a straight ramp
LIMITS = "signoff/cistack.limits.toml"
CONFIG = "signoff/cistack.toml"


class CharacteriseError(RuntimeError):
    pass


def loads(drive=1):
    """The load index for a cell of this drive: the X1 index scaled, with the least load kept, as the kit's inv_2 and inv_4."""
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        raise CharacteriseError(f"drive {drive!r} is not a whole number of at least 1")
    return (LOADS[0],) + tuple(round(load * drive, 6) for load in LOADS[1:])


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def corners(path=LIMITS):
    """The specification's corners, at which the cells are sized and the datasheets compare them with the kit's."""
    try:
        entries = tomllib.loads(Path(path).read_text())["corner"]
        return [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                       entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ")) for entry in entries]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"{path}: no corners can be read ({error})") from None


def library_corners(limits=LIMITS, config=CONFIG):
    """Every corner of the library: the specification's, then those that the configuration adds."""
    found = corners(limits)
    try:
        entries = tomllib.loads(Path(config).read_text())["corner"]
        added = [entry for entry in entries if "process" in entry]
        found += [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                         entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ")) for entry in added]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise CharacteriseError(f"{config}: its corners can't be read ({error})") from None
    names = [entry.name for entry in found]
    if repeated := sorted({name for name in names if names.count(name) > 1}):
        raise CharacteriseError(f"{config}: corner {' '.join(repeated)} is given twice")
    return found


def corner(name, path=LIMITS, config=CONFIG):
    for found in library_corners(path, config):
        if found.name == name:
            return found
    raise CharacteriseError(f"{path}: no corner {name}")


def kit():
    return root() / NGSPICE


def models(corner):
    """The kit's corner sections, as signoff loads them."""
    folder = kit() / "models"
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": f"res_{corner.res}",
                "CAP": f"cap_{corner.cap}", "HBT": f"hbt_{corner.hbt}", "DIO": f"dio_{diode}"}
    lines = [f".lib {folder}/corner{part}.lib {section}" for part, section in sections.items()]
    return lines + [f".include {folder}/sg13g2_bondpad.lib", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]


def spiceinit():
    osdi = sorted((kit() / "osdi").glob("*.osdi"))
    if not osdi:
        raise CharacteriseError(f"{kit() / 'osdi'}: no compiled device models")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *(f"osdi {path}" for path in osdi)]) + "\n"
