import math
import re
import xml.etree.ElementTree as ET

import klayout.db as kdb
import pytest

from cistack import tech
from cistack.datasheet import figures
from cistack.datasheet.figures import FigureError
from conftest import ROOT

SVG = "{http://www.w3.org/2000/svg}"
GDS = ROOT / "build" / "gds"


def built(name):
    path = GDS / f"{name}.gds"
    assert path.is_file(), f"{path} is missing; build the cells first"
    return path


def pins(text):
    """{name: (x, y)} of the pin labels drawn in black."""
    root = ET.fromstring(text)
    return {t.text: (float(t.get("x")), float(t.get("y"))) for t in root.iter(f"{SVG}text") if t.get("fill") == "#000000"}


def paths(text):
    return [p for p in ET.fromstring(text).iter(f"{SVG}path")]


def write_gds(path, name, boxes=(), labels=(), child_boxes=(), polygons=()):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell(name)
    metal = layout.layer(*tech.layer("Metal1"))
    for box in boxes:
        top.shapes(metal).insert(kdb.Box(*box))
    for points in polygons:
        top.shapes(metal).insert(kdb.Polygon([kdb.Point(*p) for p in points]))
    if child_boxes:
        child = layout.create_cell("PART")
        for box in child_boxes:
            child.shapes(metal).insert(kdb.Box(*box))
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(kdb.Point(0, 0))))
    texts = layout.layer(*tech.text_layer("Metal1.pin"))
    for string, x, y in labels:
        top.shapes(texts).insert(kdb.Text(string, kdb.Trans(kdb.Point(x, y))))
    layout.write(str(path))
    return path


def curve(label="INV_X1", style="solid", points=11, vdd=1.2):
    xs = [vdd * step / (points - 1) for step in range(points)]
    return (label, xs, [vdd / 2 - vdd / 2 * math.tanh(8 * (x - vdd / 2)) for x in xs], style)


# LAYOUT

def test_layout_is_repeatable_and_well_formed():
    first = figures.layout(built("INV_X1"), "INV_X1")
    assert first == figures.layout(built("INV_X1"), "INV_X1")
    root = ET.fromstring(first)
    assert root.tag == f"{SVG}svg" and root.get("width") == "240"


def test_inv_layout_names_its_pins_with_y_up():
    labels = pins(figures.layout(built("INV_X1"), "INV_X1"))
    assert set(labels) == {"A", "Y", "VDD", "VSS"}
    assert labels["VDD"][1] < labels["A"][1] < labels["VSS"][1]


@pytest.mark.parametrize("name", ["INV_X1", "BUF_X4"])
def test_layout_stays_small(name):
    assert len(figures.layout(built(name), name).encode()) < 30_000


def test_layers_are_drawn_in_order():
    strokes = [p.get("stroke") for p in paths(figures.layout(built("INV_X1"), "INV_X1"))]
    assert strokes == [colour for _, colour, _, _ in figures.LAYERS]


def test_points_are_rounded_to_ten_nm():
    for path in paths(figures.layout(built("BUF_X4"), "BUF_X4")):
        for value in re.findall(r"-?[0-9.]+", path.get("d")):
            assert re.fullmatch(r"-?\d+(\.\d{1,2})?", value), value


def test_overlaps_draw_once_after_flattening(tmp_path):
    gds = write_gds(tmp_path / "CASE.gds", "CASE", boxes=[(0, 0, 1000, 200)], child_boxes=[(500, 0, 700, 900)])
    (metal,) = paths(figures.layout(gds, "CASE"))
    assert metal.get("d").count("M") == 1


def test_hole_is_its_own_loop(tmp_path):
    ring = [(0, 0), (0, 1000), (1000, 1000), (1000, 0), (0, 0), (300, 300), (700, 300), (700, 700), (300, 700), (300, 300)]
    gds = write_gds(tmp_path / "CASE.gds", "CASE", polygons=[ring])
    (metal,) = paths(figures.layout(gds, "CASE"))
    assert metal.get("d").count("M") == 2


@pytest.mark.parametrize("order", [1, -1])
def test_pin_with_two_labels_is_named_once_at_the_lower(tmp_path, order):
    spots = [("A", 500, 800), ("A", 500, 200)][::order]
    both = write_gds(tmp_path / "BOTH.gds", "CASE", boxes=[(0, 0, 1000, 1000)], labels=spots)
    lower = write_gds(tmp_path / "LOWER.gds", "CASE", boxes=[(0, 0, 1000, 1000)], labels=[("A", 500, 200)])
    named = [t for t in ET.fromstring(figures.layout(both, "CASE")).iter(f"{SVG}text") if t.get("fill") == "#000000"]
    assert len(named) == 1
    assert pins(figures.layout(both, "CASE")) == pins(figures.layout(lower, "CASE"))


def test_width_just_under_the_legend_fails():
    assert ET.fromstring(figures.layout(built("INV_X1"), "INV_X1", width_px=160)).get("width") == "160"
    with pytest.raises(FigureError, match="width_px 159"):
        figures.layout(built("INV_X1"), "INV_X1", width_px=159)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FigureError, match="no such GDS file"):
        figures.layout(tmp_path / "INV_X1.gds", "INV_X1")


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "INV_X1.gds").write_text("this is not a GDS\n")
    with pytest.raises(FigureError, match="can't be read") as caught:
        figures.layout(tmp_path / "INV_X1.gds", "INV_X1")
    assert "\n" not in str(caught.value)


def test_missing_cell_fails():
    with pytest.raises(FigureError, match="no cell NAND2_X1"):
        figures.layout(built("INV_X1"), "NAND2_X1")


def test_empty_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "CASE.gds", "CASE", boxes=[(0, 0, 100, 100)])
    layout = kdb.Layout()
    layout.read(str(gds))
    layout.create_cell("EMPTY")
    layout.write(str(gds))
    with pytest.raises(FigureError, match="no shapes"):
        figures.layout(gds, "EMPTY")


# TRANSFER CURVES

def panel_origins(text):
    root = ET.fromstring(text)
    return [g.get("transform") for g in root if g.tag == f"{SVG}g" and (g.get("transform") or "").startswith("translate")]


def test_transfer_is_repeatable_and_well_formed():
    panels = [("A", [curve(), curve("sg13g2_inv_1", "dashed")])]
    first = figures.transfer(panels, 1.2)
    assert first == figures.transfer(panels, 1.2)
    assert ET.fromstring(first).tag == f"{SVG}svg"


def test_ticks_at_zero_half_and_vdd():
    root = ET.fromstring(figures.transfer([("A", [curve(vdd=3.3)])], 3.3))
    assert {t.text for t in root.iter(f"{SVG}text")} >= {"0", "1.65", "3.3"}


def test_five_panels_fill_a_row_and_a_sixth_wraps():
    five = panel_origins(figures.transfer([(f"P{n}", [curve()]) for n in range(5)], 1.2))
    six = panel_origins(figures.transfer([(f"P{n}", [curve()]) for n in range(6)], 1.2))
    assert len({origin.split()[1] for origin in five}) == 1
    assert len({origin.split()[1] for origin in six}) == 2
    assert six[5].split()[0] == six[0].split()[0]


def test_legend_once_per_figure():
    panels = [(f"P{n}", [curve(), curve("sg13g2_inv_1", "dashed")]) for n in range(3)]
    texts = [t.text for t in ET.fromstring(figures.transfer(panels, 1.2)).iter(f"{SVG}text")]
    assert texts.count("INV_X1") == 1 and texts.count("sg13g2_inv_1") == 1


def test_no_panels_fail():
    with pytest.raises(FigureError, match="no panels"):
        figures.transfer([], 1.2)


@pytest.mark.parametrize("xs, ys", [([0, 0.6, 1.2], [1.2, 0]), ([0, 1.2], [1.2, 0.6, 0])])
def test_unequal_lengths_fail(xs, ys):
    with pytest.raises(FigureError, match="xs but"):
        figures.transfer([("A", [("INV_X1", xs, ys, "solid")])], 1.2)


def test_one_point_fails_and_two_pass():
    figures.transfer([("A", [("INV_X1", [0, 1.2], [1.2, 0], "solid")])], 1.2)
    with pytest.raises(FigureError, match="at least 2"):
        figures.transfer([("A", [("INV_X1", [0.6], [0.6], "solid")])], 1.2)


@pytest.mark.parametrize("xs, ys", [([0, math.nan], [1.2, 0]), ([0, 1.2], [math.inf, 0]), ([0, 1.2], [1.2, -math.inf])])
def test_non_finite_value_fails(xs, ys):
    with pytest.raises(FigureError, match="not finite"):
        figures.transfer([("A", [("INV_X1", xs, ys, "solid")])], 1.2)


def test_value_that_is_no_number_fails():
    with pytest.raises(FigureError, match="not a number"):
        figures.transfer([("A", [("INV_X1", [0, "high"], [1.2, 0], "solid")])], 1.2)


@pytest.mark.parametrize("vdd", [0, -1.2, math.nan, math.inf])
def test_vdd_not_positive_fails(vdd):
    with pytest.raises(FigureError, match="vdd"):
        figures.transfer([("A", [curve()])], vdd)


def test_small_vdd_passes():
    figures.transfer([("A", [("INV_X1", [0, 0.001], [0.001, 0], "solid")])], 0.001)


def test_unknown_style_fails():
    with pytest.raises(FigureError, match="neither solid nor dashed"):
        figures.transfer([("A", [curve(style="dotted")])], 1.2)


@pytest.mark.parametrize("panel", [("A",), ("A", [("INV_X1", [0, 1.2], [1.2, 0])]), ("A", [])])
def test_garbled_panel_fails(panel):
    with pytest.raises(FigureError):
        figures.transfer([panel], 1.2)


def test_refusals_are_one_line():
    with pytest.raises(FigureError) as caught:
        figures.transfer([("B, A1A2 = 01", [("INV_X1", [0, 1.2], [1.2], "solid")])], 1.2)
    assert "\n" not in str(caught.value)
