import klayout.db as kdb
import pytest

from cistack import edges, tech
from cistack.cells import CELLS
from cistack.template import TEMPLATE as T

BUILT = "build/gds"


def test_expected_edges_come_from_the_template_numbers():
    inverter = edges.expected("INV_X1", 1440)
    assert inverter == {"NWell": [(-310, 2520, 1750, 5350)], "pSD": [(-75, 2520, 1515, 5040)]}
    assert edges.expected("TAP", 960)["pSD"] == [(300, 270, 660, 2130), (0, 4730, 960, 5040)]
    assert edges.rails(1440) == [("VSS", (0, -240, 1440, 240), "top"), ("VDD", (0, 4800, 1440, 5280), "bottom")]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_built_cell_keeps_the_template_edges(name):
    assert edges.check([name], BUILT) == []


# COPIES WITH ONE EDGE MOVED
def edited(tmp_path, name, layer, change):
    """A copy of the built cell whose shapes on one layer are replaced by change(region)."""
    layout = kdb.Layout()
    layout.read(f"{BUILT}/{name}.gds")
    cell = layout.cell(name)
    shapes = cell.shapes(layout.layer(*tech.layer(layer)))
    region = kdb.Region(shapes).merged()
    shapes.clear()
    shapes.insert(change(region))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def moved(dx, dy):
    return lambda region: region.moved(dx, dy)


def cut_from_top(step):
    return lambda region: region - kdb.Region(kdb.Box(-edges.FAR, region.bbox().top - step, edges.FAR, edges.FAR))


def grown_rail(step):
    half = T.rail_width // 2
    return lambda region: region + kdb.Region(kdb.Box(0, half, 1440, half + step))


@pytest.mark.parametrize("name, layer, change, words", [
    ("INV_X1", "NWell", moved(tech.GRID, 0), "NWell is"),
    ("NAND3_X1", "NWell", cut_from_top(tech.GRID), "NWell is"),
    ("NOR3_X1", "pSD", moved(0, tech.GRID), "pSD is"),
    ("TAP", "pSD", moved(-tech.GRID, 0), "pSD is"),
    ("INV_X1", "Metal1", moved(0, tech.GRID), "the VSS rail is"),
    ("INV_X1", "Metal1", grown_rail(tech.GRID), "the VSS rail's Metal1 runs past its top edge at 240"),
])
def test_one_grid_step_off_the_template_fails(tmp_path, name, layer, change, words):
    path = edited(tmp_path, name, layer, change)
    found = edges.problems(path, name)
    assert any(words in text for text in found), found


def test_missing_gds_fails(tmp_path):
    with pytest.raises(edges.EdgeError, match="INV_X1.gds: missing"):
        edges.check(["INV_X1"], tmp_path)


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "INV_X1.gds").write_bytes(b"not a layout")
    with pytest.raises(edges.EdgeError, match="can't be read"):
        edges.check(["INV_X1"], tmp_path)


def test_cell_missing_from_its_gds_fails(tmp_path):
    layout = kdb.Layout()
    layout.read(f"{BUILT}/INV_X1.gds")
    layout.write(str(tmp_path / "TAP.gds"))
    with pytest.raises(edges.EdgeError, match="no cell TAP"):
        edges.check(["TAP"], tmp_path)
