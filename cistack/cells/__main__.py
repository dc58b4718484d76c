import argparse

from cistack.cells import CELLS, LOGIC

parser = argparse.ArgumentParser(prog="cistack.cells", description="print the cell table's names for the Makefile")
parser.add_argument("--logic", action="store_true", help="only the cells with a logic function")
print(*(LOGIC if parser.parse_args().logic else CELLS))
