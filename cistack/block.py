import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from cistack.cells import CELLS

FINAL_DEF = "build/block/results/ihp-sg13g2/cistack_ctrl/base/6_final.def"
COMPONENT = re.compile(r"^\s*-\s+(\S+)\s+(\S+)")
ROW = re.compile(r"^ROW\s+\S+\s+(\S+)\s+-?\d+\s+-?\d+\s+\S+\s+DO\s+(\d+)\s+BY\s+(\d+)\s+STEP\s+\d+\s+\d+\s*;")
SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.M)


class BlockError(ValueError):
    pass


@dataclass
class Figures:
    counts: Counter           # instances of each cell
    cell_area: float          # um2, fillers left out
    core_area: float          # um2, the rows' sites

    @property
    def utilisation(self):
        return self.cell_area / self.core_area


def sizes(lef_folder):
    """{cell: (width, height) in um} from the LEF of each cell of the table."""
    found = {}
    for name in CELLS:
        path = Path(lef_folder) / f"{name}.lef"
        try:
            match = SIZE.search(path.read_text())
        except OSError:
            raise BlockError(f"{path}: missing") from None
        if not match:
            raise BlockError(f"{path}: no SIZE")
        found[name] = (float(match.group(1)), float(match.group(2)))
    return found


def read_def(path):
    """(instances of each master, [(site, sites across, rows)]) of a placed DEF."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise BlockError(f"{path}: missing; run 'make block' first") from None
    counts, rows, inside, declared = Counter(), [], False, None
    for number, line in enumerate(lines, start=1):
        if line.startswith("COMPONENTS "):
            inside, declared = True, int(line.split()[1])
        elif line.startswith("END COMPONENTS"):
            inside = False
        elif inside and line.strip().startswith("-"):
            match = COMPONENT.match(line)
            if not match:
                raise BlockError(f"{path}:{number}: can't read the component '{line.strip()}'")
            counts[match.group(2)] += 1
        elif line.startswith("ROW "):
            match = ROW.match(line)
            if not match:
                raise BlockError(f"{path}:{number}: can't read the row '{line.strip()}'")
            rows.append((match.group(1), int(match.group(2)), int(match.group(3))))
    if declared is None or inside:
        raise BlockError(f"{path}: no complete COMPONENTS section")
    if sum(counts.values()) != declared:
        raise BlockError(f"{path}: COMPONENTS declares {declared} instances, but {sum(counts.values())} are listed")
    if not rows:
        raise BlockError(f"{path}: no ROW")
    return counts, rows


def figures(def_path, lef_folder="lef", site=("cistack_12t", 0.48, 5.04)):
    counts, rows = read_def(def_path)
    known = sizes(lef_folder)
    unknown = sorted(set(counts) - set(known))
    if unknown:
        raise BlockError(f"{def_path}: {' '.join(unknown)} is not a cell of the table")
    name, width, height = site
    others = sorted({row_site for row_site, _, _ in rows} - {name})
    if others:
        raise BlockError(f"{def_path}: rows of site {' '.join(others)}, not {name}")
    fillers = {cell for cell, entry in CELLS.items() if entry.lef_class == "CORE SPACER"}
    cell_area = sum(count * known[cell][0] * known[cell][1] for cell, count in counts.items() if cell not in fillers)
    core_area = sum(across * high * width * height for _, across, high in rows)
    return Figures(counts, cell_area, core_area)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cistack.block")
    parser.add_argument("def_file", nargs="?", default=FINAL_DEF)
    parser.add_argument("--lef", default="lef")
    options = parser.parse_args(argv)
    try:
        found = figures(options.def_file, options.lef)
    except BlockError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for cell, count in sorted(found.counts.items(), key=lambda item: (-item[1], item[0])):
        print(f"{cell:10s} {count:5d}")
    print(f"cell area {found.cell_area:.2f} um2 (fillers left out), core {found.core_area:.2f} um2, "
          f"utilisation {100 * found.utilisation:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
