import klayout.db as kdb
import pytest

from cistack import schematic, tech
from cistack.cells import GENERATORS
from cistack.cells.row import via_landing
from cistack.template import TEMPLATE as T


def drawn(path, name):
    return GENERATORS[name](schematic.read(path)).export()


def region(layout, name):
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.layer(name))))


def outline(layout):
    return kdb.Region(layout.top_cell().shapes(layout.layer(*tech.outline_layer()))).bbox()


@pytest.mark.parametrize("name, sites", [("TIE", 3), ("FILL_X1", 1), ("FILL_X2", 2), ("FILL_X4", 4)])
def test_cell_fills_whole_sites(name, sites):
    assert outline(drawn(f"cells/{name}.spice", name)) == kdb.Box(0, 0, sites * T.site_width, T.height)


def test_tie_pins_hold_a_via1_on_a_track_crossing():
    layout = drawn("cells/TIE.spice", "TIE")
    pins = region(layout, "Metal1.pin")
    for label in layout.top_cell().each_shape(layout.layer(*tech.text_layer("Metal1.pin"))):
        if label.text.string in ("VDD", "VSS"):
            continue
        point = label.text.position()
        pin = pins.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1)))
        landings = [kdb.Region(kdb.Box(*via_landing(x, y))) for x in T.m2_tracks(outline(layout).width()) for y in T.m1_tracks]
        assert any((landing - pin).is_empty() for landing in landings), label.text.string


def test_tie_gates_are_apart():
    layout = drawn("cells/TIE.spice", "TIE")
    poly = region(layout, "GatPoly").merged()
    assert poly.count() == 2
    assert poly.space_check(tech.rule("Gat.b")).is_empty()


@pytest.mark.parametrize("case, words", [
    ("tie_gate_on_rail.spice", ":4: N0: gate on VDD; a TIE gate is held by the other device's drain"),
    ("tie_third_device.spice", "a TIE holds exactly one sg13_lv_nmos and one sg13_lv_pmos"),
])
def test_tie_generator_refuses(cases, case, words):
    with pytest.raises(schematic.SchematicError, match=words):
        drawn(cases / case, "TIE")
