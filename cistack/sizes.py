import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass
from itertools import permutations
from pathlib import Path

from cistack import schematic as schematics
from cistack.schematic import MODELS, NUMBER, SCALE

PARASITIC_PARAMETERS = {"ad", "as", "pd", "ps", "nrd", "nrs", "pre_layout"}
MOST_INNER_NETS = 7          # nets matched by trying every pairing


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: int               # whole width, every finger, nm
    l: int


def length_nm(text, where):
    match = NUMBER.match(text)
    if not match:
        raise SizeError(f"{where}: '{text}' is not a number")
    nm = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0) * 1e9
    if abs(nm - round(nm)) > 1e-6:
        raise SizeError(f"{where}: {text} is not a whole number of nm")
    return round(nm)


# NETLISTS
def extracted(path, name):
    """Devices of a flat extracted netlist; capacitors are skipped, any other element is refused."""
    _, elements = schematics.flat_elements(path, name, SizeError)
    devices = []
    for where, words, line in elements:
        head = words[0].lower()
        if head[0] in "xm":
            devices.append(_device(words, where))
        elif head[0] != "c":
            raise SizeError(f"{where}: can't read '{line}'")
    return devices


def _device(words, where):
    nodes = [word for word in words[1:] if "=" not in word]
    params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if len(nodes) != 5:
        raise SizeError(f"{where}: {words[0]} needs drain, gate, source, bulk and a model")
    drain, gate, source, bulk, model = nodes
    if model not in MODELS:
        raise SizeError(f"{where}: unknown model '{model}'")
    unknown = set(params) - PARASITIC_PARAMETERS - {"w", "l", "m"}
    if unknown:
        raise SizeError(f"{where}: {words[0]} has unknown parameter {', '.join(sorted(unknown))}")
    for key in ("w", "l"):
        if key not in params:
            raise SizeError(f"{where}: {words[0]} has no {key}")
    multiplier = params.get("m", "1")
    if not multiplier.isdigit() or int(multiplier) < 1:
        raise SizeError(f"{where}: m={multiplier} is not a whole number of one or more")
    w = length_nm(params["w"], where) * int(multiplier)
    return Device(model, drain, gate, source, bulk, w, length_nm(params["l"], where))


def drawn(path):
    """Devices of a cell's schematic, each with the width of all its fingers."""
    try:
        source = schematics.read(path)
    except schematics.SchematicError as error:
        raise SizeError(str(error)) from None
    devices = [Device(d.model, d.drain, d.gate, d.source, d.bulk, d.w * d.nf, d.l) for d in source.devices]
    return source, devices


# MERGE
def merged(devices, names=None):
    """Widths added over devices of one model, gate, bulk, l and pair of source and drain nets."""
    names = names or {}
    totals = defaultdict(int)
    for device in devices:
        drain, gate, source, bulk = (names.get(net, net) for net in (device.drain, device.gate, device.source, device.bulk))
        totals[(device.model, gate, bulk, tuple(sorted((drain, source))), device.l)] += device.w
    return dict(totals)


def compare(wanted, found):
    """Plain differences between the merged schematic and the merged layout."""
    places = defaultdict(lambda: ({}, {}))
    for side, totals in enumerate((wanted, found)):
        for (model, gate, bulk, ends, l), w in totals.items():
            places[(model, gate, bulk, ends)][side][l] = w
    lines = []
    for (model, gate, bulk, ends), (schematic, layout) in sorted(places.items()):
        what = f"{model} with gate {gate} and bulk {bulk} between {ends[0]} and {ends[1]}"
        if schematic == layout:
            continue
        if len(schematic) == 1 and len(layout) == 1:
            (l, w), (layout_l, layout_w) = *schematic.items(), *layout.items()
            changes = [f"{key} {a} nm in the schematic, {b} nm in the layout"
                       for key, a, b in (("w", w, layout_w), ("l", l, layout_l)) if a != b]
            lines.append(f"{what}: {', '.join(changes)}")
            continue
        for l in sorted(set(schematic) | set(layout)):
            if l not in layout:
                lines.append(f"{what}: w {schematic[l]} nm l {l} nm is in the schematic, not in the layout")
            elif l not in schematic:
                lines.append(f"{what}: w {layout[l]} nm l {l} nm is in the layout, not in the schematic")
            elif schematic[l] != layout[l]:
                lines.append(f"{what}, l {l} nm: w {schematic[l]} nm in the schematic, {layout[l]} nm in the layout")
    return lines


def differences(schematic_path, extracted_path):
    """Every difference in merged device sizes between a schematic and its extracted netlist.

    Nets outside the ports carry the extractor's own names, so they are paired with the schematic's inner
    nets in the way that leaves the fewest differences.
    """
    source, wanted_devices = drawn(schematic_path)
    found_devices = extracted(extracted_path, source.name)
    ports = set(source.ports)

    def inner(devices):
        return sorted({net for d in devices for net in (d.drain, d.gate, d.source, d.bulk)} - ports)

    wanted = merged(wanted_devices)
    schematic_inner, layout_inner = inner(wanted_devices), inner(found_devices)

    # An inner net that keeps its schematic name is paired by name; only the others are searched
    named = {net: net for net in layout_inner if net in schematic_inner}
    schematic_inner = [net for net in schematic_inner if net not in named]
    layout_inner = [net for net in layout_inner if net not in named]
    if len(layout_inner) > MOST_INNER_NETS:
        raise SizeError(f"{extracted_path}: {len(layout_inner)} inner nets without a schematic name, more than the {MOST_INNER_NETS} "
                        "that can be paired with the schematic's")
    unpaired = [f"{net} (layout)" for net in layout_inner[len(schematic_inner):]]
    best = None
    for targets in permutations(schematic_inner + unpaired, len(layout_inner)):
        lines = compare(wanted, merged(found_devices, named | dict(zip(layout_inner, targets))))
        if best is None or len(lines) < len(best):
            best = lines
        if not best:
            break
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cistack.sizes")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("--extracted", default="build/extracted")
    options = parser.parse_args(argv)
    failed = False
    for name in options.cells:
        try:
            found = differences(Path(options.schematics) / f"{name}.spice", Path(options.extracted) / f"{name}.spice")
        except SizeError as error:
            found = [str(error)]
        for text in found:
            print(f"{name}: {text}")
        if not found:
            print(f"{name}: every device size equal")
        failed |= bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
