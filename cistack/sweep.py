import argparse
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from cistack import kit, mos, tech
from cistack.drawing import Drawing, save
from cistack.tech import rule

TOP = "cistack_devices"
SUBSTRATE = "sub"
TIE_WIDTH = 480
TILE_SPACE = 2000
ROW_LENGTH = 80000
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
KEYS = {"mos": {"kind", "w", "l", "nf", "contacts", "lx", "ly", "gate", "gap"}, "tap": {"kind", "w", "h"}}
REQUIRED = {"mos": {"kind", "w", "l"}, "tap": {"kind", "w", "h"}}
HEADER = "* Written by cistack.sweep from {source}; remake it with 'make devices', never edit it."


class SweepError(ValueError):
    pass


# PARAMETER LIST
def read(path):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise SweepError(f"{path}: can't be read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SweepError(f"{path}: not a parameter list: {error}") from None
    if unknown := set(table) - set(KEYS):
        raise SweepError(f"{path}: unknown list {', '.join(sorted(unknown))} (a sweep holds mos and tap)")
    requests, names = [], {}
    for group, make in (("mos", mos.Mos), ("tap", mos.Tap)):
        entries = table.get(group, [])
        if not isinstance(entries, list):
            raise SweepError(f"{path}: {group} is not a list of requests")
        for number, entry in enumerate(entries, start=1):
            where = f"{path}: {group} {number}"
            if not isinstance(entry, dict):
                raise SweepError(f"{where}: not a table of parameters")
            if missing := REQUIRED[group] - set(entry):
                raise SweepError(f"{where}: no {', '.join(sorted(missing))}")
            if unknown := set(entry) - KEYS[group]:
                raise SweepError(f"{where}: unknown parameter {', '.join(sorted(unknown))}")
            request = make(**entry)
            try:
                request.check()
            except mos.DeviceError as error:
                raise SweepError(f"{where}: {error}") from None
            if request.name in names:
                first, place = names[request.name]
                if first == request:
                    raise SweepError(f"{where}: repeats {place} ({request.name})")
                raise SweepError(f"{where}: {request} and {place} ({first}) share the name {request.name}")
            names[request.name] = (request, f"{group} {number}")
            requests.append(request)
    if not requests:
        raise SweepError(f"{path}: no request")
    return requests


# PORTS
def port(request, terminal):
    if terminal == "B" and request.kind in ("nmos", "ptap"):
        return SUBSTRATE
    if isinstance(request, mos.Tap):
        return request.name
    return f"{request.name}_{terminal}"


def terminals(request):
    if isinstance(request, mos.Tap):
        return ["B"]
    return ["D", "G", "S", "B"]


def ports(requests):
    found = []
    for request in requests:
        for terminal in terminals(request):
            name = port(request, terminal)
            if name != SUBSTRATE and name not in found:
                found.append(name)
    if any(port(request, "B") == SUBSTRATE for request in requests):
        found.append(SUBSTRATE)
    return found


def tie_of(request):
    return mos.Tap("ptap" if request.kind == "nmos" else "ntap", TIE_WIDTH, request.w)


# TILES
class Cells:
    """Each variant cell drawn once, however many tiles place it."""

    def __init__(self):
        self.layouts, self.geometry, self.named = {}, {}, {}

    def get(self, request):
        if self.named.setdefault(request.name, request) != request:
            raise SweepError(f"{request} and {self.named[request.name]} share the name {request.name}")
        if request.name not in self.layouts:
            drawing, geometry = mos.variant(request)
            self.layouts[request.name] = drawing.export()
            self.geometry[request.name] = geometry
        return self.geometry[request.name]

    def extent(self, request, x=0):
        self.get(request)
        box = self.layouts[request.name].cell(request.name).bbox()
        return (box.left + x, box.bottom, box.right + x, box.top)


@dataclass
class Tile:
    """One request beside its tie, in the request's own coordinates, with the wiring that brings out its terminals."""
    instances: list = field(default_factory=list)   # (cell name, x)
    shapes: list = field(default_factory=list)      # (layer, box, net)
    pins: list = field(default_factory=list)        # (net, box)
    boxes: list = field(default_factory=list)

    def rect(self, layer, box, net=None):
        self.shapes.append((layer, box, net))
        self.boxes.append(box)

    def pin(self, net, box):
        self.pins.append((net, box))
        self.boxes.append(box)

    def extent(self):
        return (min(b[0] for b in self.boxes), min(b[1] for b in self.boxes),
                max(b[2] for b in self.boxes), max(b[3] for b in self.boxes))


def tile(request, cells):
    piece = Tile()
    drawn = cells.get(request)
    piece.instances.append((request.name, 0))
    piece.boxes.append(cells.extent(request))
    if isinstance(request, mos.Tap):
        piece.pin(port(request, "B"), drawn)
        return piece

    # TIE ON THE LEFT
    tie = tie_of(request)
    if request.kind == "nmos":
        gap = max(rule("Act.b"), rule("pSD.c1") + rule("pSD.d"))
    else:
        gap = max(rule("Act.b"), max(rule("pSD.c"), rule("pSD.i")) + rule("pSD.d1"))
    tie_x = -gap - tie.w
    tie_metal = cells.get(tie)
    piece.instances.append((tie.name, tie_x))
    piece.boxes.append(cells.extent(tie, tie_x))
    piece.pin(port(request, "B"), (tie_metal[0] + tie_x, tie_metal[1], tie_metal[2] + tie_x, tie_metal[3]))

    # SOURCE STRAP ABOVE, DRAIN STRAP BELOW
    wire, space, endcap = rule("M1.a"), rule("M1.b"), rule("M1.c1")
    upper = drawn.contacts[1] + endcap + space
    lower = drawn.contacts[0] - endcap - space
    for net, (bottom, top) in (("S", (upper, upper + wire)), ("D", (lower - wire, lower))):
        boxes = drawn.metal_of(net)
        for box in boxes:
            if box[1] < drawn.active[3]:
                piece.rect("Metal1", (box[0], min(box[1], bottom), box[2], max(box[3], top)), port(request, net))
        piece.pin(port(request, net), (min(b[0] for b in boxes), bottom, max(b[2] for b in boxes), top))

    # GATES JOINED BELOW, ONE POLY CONTACT
    gate = port(request, "G")
    first_left, first_right = drawn.gates[0]
    strap_top = drawn.active[1] - rule("Gat.c")
    strap_bottom = strap_top - rule("Gat.a")
    piece.rect("GatPoly", (first_left, strap_bottom, drawn.gates[-1][1], strap_top), gate)
    half = rule("Cnt.a") // 2 + rule("Cnt.d")
    metal = mos.least_area((-half, -half, half, half), tech.area("M1.d"), upright=True)
    centre_x = (first_left + first_right) // 2 // tech.GRID * tech.GRID
    # The pad is a wide Metal1 shape, so M1.e holds against the drain strap
    centre_y = min(lower - wire - rule("M1.e") - metal[3], strap_bottom - rule("Gat.b") - half)
    pad = mos.poly_contact(piece, centre_x, centre_y, gate)
    piece.rect("GatPoly", (first_left, pad[3], first_right, strap_bottom), gate)
    piece.pin(gate, shift(metal, centre_x, centre_y))
    return piece


# LAYOUT
def layout(requests):
    cells = Cells()
    top = Drawing(TOP, ports(requests))
    placed = []
    x = y = row_height = 0
    for request in requests:
        piece = tile(request, cells)
        left, bottom, right, top_edge = piece.extent()
        if x and x + right - left > ROW_LENGTH:
            x, y, row_height = 0, y + row_height + TILE_SPACE, 0
        dx, dy = x - left, y - bottom
        for layer, box, net in piece.shapes:
            top.rect(layer, shift(box, dx, dy), net)
        for net, box in piece.pins:
            top.pin(net, shift(box, dx, dy))
        placed += [(name, dx + offset, dy) for name, offset in piece.instances]
        x += right - left + TILE_SPACE
        row_height = max(row_height, top_edge - bottom)

    result = top.export()
    cell = result.cell(TOP)
    indices = {}
    for name, source in cells.layouts.items():
        target = result.create_cell(name)
        target.copy_tree(source.cell(name))
        indices[name] = target.cell_index()
    for name, dx, dy in placed:
        cell.insert(kdb.CellInstArray(indices[name], kdb.Trans(dx, dy)))
    return result


def shift(box, dx, dy):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


# SCHEMATIC AND BENCH
def _card(words, indent="+ ", width=100):
    lines, line = [], words[0]
    for word in words[1:]:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = indent + word
        else:
            line += " " + word
    return lines + [line]


def fingers(request, node):
    """(drain, gate, source, bulk) of each finger; node names a terminal, or a column's net for inner nodes."""
    nets = request.columns()
    return [(node(nets[n + 1]), node("G"), node(nets[n]), node("B")) for n in range(request.nf)]


def cards(request, prefix, node):
    """A device line for each finger of a request, named from the prefix."""
    model = f"{MODELS[request.kind]} w={request.w}n l={request.l}n ng=1"
    return [f"{prefix}_{index} {' '.join(nodes)} {model}" for index, nodes in enumerate(fingers(request, node))]


def schematic(requests, source):
    lines = ["* Device sweep: every request of the parameter list, each beside its tie", HEADER.format(source=source)]
    lines += _card([".subckt", TOP, *ports(requests)])
    for request in requests:
        if isinstance(request, mos.Tap):
            continue
        lines += cards(request, f"X{request.name}",
                       lambda net: port(request, net) if net in ("D", "G", "S", "B") else f"{request.name}_{net}")
    lines.append(f".ends {TOP}")
    return "\n".join(lines) + "\n"


def bench(requests, source):
    """Each extracted variant and the kit model at the requested size, both at VGS = VDS = VDD; prints the ratio of their currents."""
    supply = {"nmos": {"G": "supply", "S": "0", "B": "0"}, "pmos": {"G": "0", "S": "supply", "B": "supply"}}
    drain = {"nmos": "{vdd}", "pmos": "0"}
    lines = ["* Drive of each extracted device variant against the kit model at the requested size", HEADER.format(source=source),
             "Vsupply supply 0 {vdd}"]
    nodes = {SUBSTRATE: "0"}
    measured = [request for request in requests if isinstance(request, mos.Mos)]
    for number, request in enumerate(measured):
        nodes.update({port(request, terminal): supply[request.kind][terminal] for terminal in "GSB"})
        nodes[port(request, "D")] = f"d{number}"
    for request in requests:
        if isinstance(request, mos.Tap) and request.kind == "ntap":
            nodes[port(request, "B")] = "supply"
    lines += _card(["Xdut", *(nodes[name] for name in ports(requests)), TOP])

    control = [".control", "op"]
    for number, request in enumerate(measured):
        lines.append(f"Vd{number} d{number} 0 {drain[request.kind]}")
        lines.append(f"Vr{number} r{number} 0 {drain[request.kind]}")
        ends = dict(supply[request.kind], D=f"r{number}")
        lines += cards(request, f"Xr{number}", lambda net: ends.get(net, f"r{number}_{net}"))
        control += [f"echo variant {request.name}", f"let ratio = i(vd{number}) / i(vr{number})", "print ratio"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cistack.sweep")
    parser.add_argument("--list", required=True, help="parameter list (TOML)")
    parser.add_argument("--out", default="build/devices")
    options = parser.parse_args(argv)
    out = Path(options.out)
    try:
        kit.require(*kit.LAYOUT)
        requests = read(options.list)
        result = layout(requests)
    except (kit.KitError, SweepError, mos.DeviceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    save(result, out / f"{TOP}.gds")
    (out / f"{TOP}.spice").write_text(schematic(requests, options.list))
    (out / "drive.sp").write_text(bench(requests, options.list))
    print(f"{out / TOP}.gds: {len(requests)} requests")
    return 0


if __name__ == "__main__":
    sys.exit(main())
