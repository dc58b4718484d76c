"""Finger count of a strong inverter: the narrowest layout whose threshold lies in the window.

The NMOS keeps the total width of the kit's cell of the same function, split into equal fingers on the grid.
For each finger count the PMOS finger is stepped by the sizing study, and the cell's generator draws the
count at the chosen widths. Of the counts that hold the window and draw, the one of fewest sites is kept.
"""
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from cistack import kit, mos, tech
from cistack import schematic as schematics
from cistack.cells import CELLS
from cistack.cells.inv import finger_room
from cistack.template import TEMPLATE as T
from cistack.threshold import ThresholdError, choose, extremes, sizing_corner, study, window


class FingerError(ValueError):
    pass


@dataclass(frozen=True)
class Trial:
    fingers: int
    nmos: int              # nm a finger
    pmos: int | None       # nm a finger, chosen by the study; None where no width holds the window
    thresholds: tuple      # (lowest, highest) at the chosen PMOS, or at the widest one tried, or () untried
    sites: int | None      # None where the generator refused the count
    result: str

    @property
    def passes(self):
        return self.pmos is not None and self.sites is not None


def per_finger(total, count):
    """The width of one of count equal fingers nearest total / count on the grid (halves round up)."""
    if count < 1:
        raise FingerError(f"{count} fingers: a device has one finger or more")
    return (2 * total + count * tech.GRID) // (2 * count * tech.GRID) * tech.GRID


def narrowest(trials):
    """The passing trial of fewest sites, and of two as narrow the one of fewer fingers."""
    passing = [trial for trial in trials if trial.passes]
    if not passing:
        raise FingerError("no finger count holds the window and draws")
    return min(passing, key=lambda trial: (trial.sites, trial.fingers))


def kit_width(cell, kind, cdl=None):
    """Total width in nm of the kit cell's devices of one kind (nmos, pmos), read from the kit's CDL."""
    path = Path(cdl) if cdl else kit.require(kit.STDCELL_CDL) / kit.STDCELL_CDL
    try:
        text = path.read_text()
    except OSError as error:
        raise FingerError(f"{path}: can't be read: {error.strerror}") from None
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text)
    if not body:
        raise FingerError(f"{path}: no .SUBCKT {cell}")
    total = 0
    for line in body.group(0).splitlines():
        words = line.split()
        if len(words) > 5 and words[5] == f"sg13_lv_{kind}":
            found = re.search(r"\bw=(\S+)", line, re.I)
            multiplier = re.search(r"\bm=(\d+)", line, re.I)
            if not found:
                raise FingerError(f"{path}: {words[0]} of {cell} has no w")
            try:
                width = schematics.value_nm(found.group(1), f"{path}: {words[0]} of {cell}")
            except schematics.SchematicError as error:
                raise FingerError(str(error)) from None
            total += width * int(multiplier.group(1) if multiplier else 1)
    if not total:
        raise FingerError(f"{path}: {cell} has no sg13_lv_{kind}")
    return total


def with_fingers(source, count, nmos, pmos):
    """The schematic's text with every device in count fingers of the given widths."""
    lines = Path(source.path).read_text().splitlines()
    for device in source.devices:
        width = nmos if device.kind == "nmos" else pmos
        line = re.sub(r"\bw=\S+", f"w={width * count / 1000:g}u", lines[device.line - 1])
        lines[device.line - 1] = re.sub(r"\bng=\S+", f"ng={count}", line)
    return "\n".join(lines) + "\n"


def drawn_sites(path, name):
    """(sites, None) of the generator's drawing of a schematic, or (None, its refusal)."""
    try:
        drawing = CELLS[name].draw(schematics.read(path))
    except (schematics.SchematicError, mos.DeviceError) as error:
        return None, str(error).split(": ", 1)[-1]
    return drawing.outline[2] // T.site_width, None


def trial(name, count, total, widest, work, cells="cells"):
    """One finger count: the NMOS split, the PMOS stepped by the study up to widest, and the layout drawn.

    The study centres the threshold over every PMOS finger on the grid, not only those that the band holds,
    so a count whose centred PMOS is too long for the band is refused by the generator, and the result says
    where the longest finger that fits would put the threshold.
    """
    source = schematics.read(Path(cells) / f"{name}.spice")
    nmos = per_finger(total, count)
    least = mos.least_width()
    if nmos < least:
        return Trial(count, nmos, None, (), None, f"refused: an NMOS finger of {nmos} nm is below the least contacted "
                                                  f"width {least} nm, so {count} fingers are more than the width holds")
    folder = Path(work) / f"fingers{count}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.spice").write_text(with_fingers(source, count, nmos, least))
    widths = list(range(least, widest + 1, tech.GRID))
    found = study(name, widths, sizing_corner(name), folder / "study", cells=folder)
    candidates = {width: extremes(values.values()) for width, values in found.items()}
    try:
        pmos = choose(candidates, window(name))
    except ThresholdError:
        return Trial(count, nmos, None, candidates[widths[-1]], None,
                     f"no PMOS finger from {widths[0]} to {widths[-1]} nm holds the window")
    (folder / f"{name}.spice").write_text(with_fingers(source, count, nmos, pmos))
    sites, refusal = drawn_sites(folder / f"{name}.spice", name)
    if not refusal:
        return Trial(count, nmos, pmos, candidates[pmos], sites, f"{sites} sites")
    room = max((width for width in widths if width <= finger_room("pmos")), default=None)
    words = f"refused: {refusal}"
    if room in candidates:
        words += f" (at {room} nm, the longest PMOS finger that fits, {candidates[room][0]:.4f} to {candidates[room][1]:.4f} V)"
    return Trial(count, nmos, pmos, candidates[pmos], None, words)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cistack.fingers")
    parser.add_argument("cell")
    parser.add_argument("--most", type=int, default=10, help="the most fingers tried")
    parser.add_argument("--work", default="build/fingers")
    options = parser.parse_args(argv)
    try:
        kit.require(*kit.SIMULATION)
        if options.cell not in CELLS or not CELLS[options.cell].kit:
            raise FingerError(f"{options.cell} is not a cell of the table with a kit cell beside it")
        kit_cell = CELLS[options.cell].kit
        total, widest = kit_width(kit_cell, "nmos"), kit_width(kit_cell, "pmos")
        print(f"{options.cell}: NMOS of {total} nm in all, as {kit_cell}; PMOS fingers stepped up to {widest} nm, its PMOS in all")
        trials = [trial(options.cell, count, total, widest, Path(options.work) / options.cell)
                  for count in range(1, options.most + 1)]
        for found in trials:
            pmos = f"PMOS {found.pmos} nm, {found.thresholds[0]:.4f} to {found.thresholds[1]:.4f} V" if found.pmos else "no PMOS"
            print(f"  {found.fingers} finger{"s" if found.fingers > 1 else ""}: NMOS {found.nmos} nm, {pmos}: {found.result}")
        chosen = narrowest(trials)
        print(f"  chosen: {chosen.fingers} fingers, NMOS {chosen.nmos} nm and PMOS {chosen.pmos} nm a finger, {chosen.sites} sites")
    except (kit.KitError, FingerError, ThresholdError, schematics.SchematicError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
