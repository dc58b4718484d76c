from cistack.cells.row import frame
from cistack.drawing import Drawing


def draw(schematic):
    """Rails, NWell and pSD over a whole number of sites, taken from the name (FILL_X2 is two sites)."""
    if schematic.devices:
        schematic.fail("a filler holds no devices", schematic.devices[0].line)
    if set(schematic.ports) != {"VDD", "VSS"}:
        schematic.fail("a filler has the ports VDD and VSS only")
    _, _, sites = schematic.name.rpartition("_X")
    if not sites.isdigit() or int(sites) < 1:
        schematic.fail(f"{schematic.name} does not end in _X and its number of sites")
    drawing = Drawing(schematic.name, schematic.ports)
    frame(drawing, int(sites))
    return drawing
