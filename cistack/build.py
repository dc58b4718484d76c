import argparse
import sys
from pathlib import Path

from cistack import kit
from cistack import schematic as schematics
from cistack.cells import GENERATORS


def gds(name, out="build/gds", cells="cells"):
    source = schematics.read(Path(cells) / f"{name}.spice")
    if source.name != name:
        source.fail(f".subckt is named {source.name}, not {name}")
    if name not in GENERATORS:
        raise ValueError(f"{name}: no generator")
    return GENERATORS[name](source).write(Path(out) / f"{name}.gds")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cistack.build")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/gds")
    options = parser.parse_args(argv)
    try:
        kit.require(*kit.LAYOUT)
        for name in options.cells:
            print(gds(name, options.out))
    except (kit.KitError, schematics.SchematicError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
