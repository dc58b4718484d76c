import re
from dataclasses import dataclass, field
from pathlib import Path

from cistack import tech

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?m?$", re.IGNORECASE)


class SchematicError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: int                   # per finger, nm
    l: int
    nf: int
    line: int


@dataclass
class Schematic:
    path: Path
    name: str
    ports: list
    line: int
    directions: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)

    def where(self, line=None):
        return f"{self.path}:{line or self.line}"

    def fail(self, text, line=None):
        raise SchematicError(f"{self.where(line)}: {text}")

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        self.fail(f"{self.name} has no device {name}")

    def of_kind(self, kind):
        return [device for device in self.devices if device.kind == kind]

    def pins(self, direction):
        """Ports of one direction (INPUT, OUTPUT), in the .subckt order."""
        return [port for port in self.ports if self.directions.get(port) == direction]


def renamed(text, name, new):
    """A netlist's text with the .subckt and .ends of name under a new name."""
    text = re.sub(rf"(?im)^(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{new}", text)
    return re.sub(rf"(?im)^(\.ends\s+){re.escape(name)}\b", rf"\g<1>{new}", text)


def value_nm(text, where):
    match = NUMBER.match(text)
    if not match:
        raise SchematicError(f"{where}: '{text}' is not a number")
    metres = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    nm = metres * 1e9
    if abs(nm - round(nm)) > 1e-6:
        raise SchematicError(f"{where}: {text} is not a whole number of nm")
    nm = round(nm)
    if nm % tech.GRID:
        raise SchematicError(f"{where}: {text} is not on the {tech.GRID} nm grid")
    return nm


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise SchematicError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def flat_elements(path, name, error):
    """(ports, [(where, words, line)]) of the one .subckt of a flat netlist, every fault raised as error."""
    path = Path(path)
    try:
        lines = logical_lines(path.read_text())
    except OSError as failure:
        raise error(f"{path}: can't be read: {failure.strerror}") from None
    except SchematicError as failure:
        raise error(f"{path}:{failure}") from None
    ports, elements, ended = None, [], False
    for number, line in lines:
        where = f"{path}:{number}"
        words = line.split()
        if not words or line.startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise error(f"{where}: a second .subckt in a flat netlist")
            if len(words) < 2 or words[1] != name:
                raise error(f"{where}: the .subckt is not {name}")
            ports = tuple(words[2:])
        elif head == ".ends":
            if ports is None or ended:
                raise error(f"{where}: .ends without its .subckt")
            ended = True
        elif ports is None or ended:
            raise error(f"{where}: '{line}' lies outside the .subckt")
        else:
            elements.append((where, words, line))
    if ports is None:
        raise error(f"{path}: no .subckt {name}")
    if not ended:
        raise error(f"{path}: .subckt {name} is never closed")
    return ports, elements


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SchematicError(f"{path}: can't be read: {error.strerror}") from None
    schematic = None
    ended = False
    try:
        lines = logical_lines(text)
    except SchematicError as error:
        raise SchematicError(f"{path}:{error}") from None

    for number, line in lines:
        where = f"{path}:{number}"
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == "*.pininfo":
            if schematic is None:
                raise SchematicError(f"{where}: *.PININFO before .subckt")
            for item in words[1:]:
                port, _, direction = item.partition(":")
                if port not in schematic.ports or direction.upper() not in DIRECTIONS:
                    raise SchematicError(f"{where}: '{item}' is not a port with direction I, O or B")
                schematic.directions[port] = DIRECTIONS[direction.upper()]
            continue
        if line.startswith("*"):
            continue
        if head == ".subckt":
            if schematic is not None:
                raise SchematicError(f"{where}: a second .subckt; one cell a file")
            if len(words) < 2:
                raise SchematicError(f"{where}: .subckt without a name")
            ports = words[2:]
            if len(set(ports)) != len(ports):
                raise SchematicError(f"{where}: a port is listed twice")
            schematic = Schematic(path=path, name=words[1], ports=ports, line=number)
        elif head == ".ends":
            if schematic is None:
                raise SchematicError(f"{where}: .ends without .subckt")
            ended = True
        elif head.startswith("x") and schematic is not None and not ended:
            schematic.devices.append(_device(words, where, number))
        else:
            raise SchematicError(f"{where}: can't read '{line}'")

    if schematic is None:
        raise SchematicError(f"{path}: no .subckt")
    if not ended:
        raise SchematicError(f"{path}: .subckt {schematic.name} has no .ends")
    for port in schematic.ports:
        schematic.directions.setdefault(port, "INOUT" if port in ("VDD", "VSS") else None)
    missing = [port for port, direction in schematic.directions.items() if direction is None]
    if missing:
        schematic.fail(f"port {' '.join(missing)} has no direction in *.PININFO")
    return schematic


def _device(words, where, number):
    nodes = [word for word in words[1:] if "=" not in word]
    params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(nodes) != 5:
        raise SchematicError(f"{where}: {words[0]} needs drain, gate, source, bulk and a model")
    drain, gate, source, bulk, model = nodes
    if model not in MODELS:
        raise SchematicError(f"{where}: unknown model '{model}' (cistack draws {', '.join(MODELS)})")
    for key in ("w", "l"):
        if key not in params:
            raise SchematicError(f"{where}: {words[0]} has no {key}")
    unknown = set(params) - {"w", "l", "ng", "m"}
    if unknown:
        raise SchematicError(f"{where}: {words[0]} has unknown parameter {', '.join(sorted(unknown))}")
    try:
        nf = int(params.get("ng", "1"))
        multiplier = int(params.get("m", "1"))
    except ValueError:
        raise SchematicError(f"{where}: ng and m must be whole numbers") from None
    if nf < 1 or multiplier != 1:
        raise SchematicError(f"{where}: ng must be at least 1 and m must be 1")
    w = value_nm(params["w"], where)
    if w % nf or (w // nf) % tech.GRID:
        raise SchematicError(f"{where}: w {w} nm doesn't split into {nf} fingers on the grid")
    return Device(name=words[0][1:], kind=MODELS[model], model=model, drain=drain, gate=gate,
                  source=source, bulk=bulk, w=w // nf, l=value_nm(params["l"], where), nf=nf, line=number)
