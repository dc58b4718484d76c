import klayout.db as kdb
import pytest

from cistack import mos, schematic, tech
from cistack.cells import GENERATORS
from cistack.template import TEMPLATE as T


def drawn(path, name="INV_X1"):
    cell = schematic.read(path)
    return GENERATORS[name](cell).export()


def width(layout):
    return kdb.Region(layout.top_cell().shapes(layout.layer(*tech.outline_layer()))).bbox().width()


def region(layout, name):
    return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.layer(name))))


def test_contacts_keep_exactly_cnt_f_from_the_gate():
    layout = drawn("cells/INV_X1.spice")
    active, poly, contacts = region(layout, "Activ"), region(layout, "GatPoly"), region(layout, "Cont")
    gates = poly & active
    on_active = contacts.inside(active)
    assert on_active.count() == 10
    spacing = tech.rule("Cnt.f")
    assert on_active.space_check(spacing + 1, False, kdb.Metrics.Projection).count() == 0
    assert (on_active.sized(spacing) & gates).is_empty()
    assert not (on_active.sized(spacing + tech.GRID) & gates).is_empty()


def test_width_one_step_below_one_contact_is_refused(cases):
    with pytest.raises(mos.DeviceError, match="width 295 is below the minimum 300 \\(one contact: Cnt.a \\+ 2 Cnt.c\\)"):
        drawn(cases / "inv_narrow.spice")


def test_least_width_is_drawn(cases):
    layout = drawn(cases / "inv_least.spice")
    assert region(layout, "Activ").count() == 2
    assert region(layout, "Cont").inside(region(layout, "Activ")).count() == 4


def test_cells_fill_whole_sites():
    for name, sites in (("INV_X1", 3), ("TAP", 2)):
        layout = drawn(f"cells/{name}.spice", name)
        outline = kdb.Region(layout.top_cell().shapes(layout.layer(*tech.outline_layer())))
        assert outline.bbox() == kdb.Box(0, 0, sites * T.site_width, T.height)


def test_signal_pins_hold_a_via1_on_a_track_crossing():
    layout = drawn("cells/INV_X1.spice")
    metal = region(layout, "Metal1").merged()
    pins = region(layout, "Metal1.pin")
    via = tech.rule("V1.a") // 2
    side, endcap = tech.rule("V1.c"), tech.rule("V1.c1")
    for label in layout.top_cell().each_shape(layout.layer(*tech.text_layer("Metal1.pin"))):
        if label.text.string in ("VDD", "VSS"):
            continue
        point = label.text.position()
        pin = pins.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1)))
        landings = [kdb.Box(x - via - side, y - via - endcap, x + via + side, y + via + endcap)
                    for x in T.m2_tracks(width(layout)) for y in T.m1_tracks]
        assert any((kdb.Region(box) - pin).is_empty() and (kdb.Region(box) - metal).is_empty() for box in landings), label.text.string


def test_tap_ties_sit_in_their_implant_and_well():
    layout = drawn("cells/TAP.spice", "TAP")
    active, psd, nwell = region(layout, "Activ"), region(layout, "pSD"), region(layout, "NWell")
    metal, contacts = region(layout, "Metal1").merged(), region(layout, "Cont")
    ptap, ntap = active.outside(nwell), active.inside(nwell)
    assert ptap.count() == 1 and ntap.count() == 1
    assert (ptap - psd).is_empty()
    assert (ntap & psd).is_empty()
    half, right = T.rail_width // 2, width(layout)
    assert right == T.tap_sites * T.site_width
    for tie, rail in ((ptap, kdb.Box(0, -half, right, half)), (ntap, kdb.Box(0, T.height - half, right, T.height + half))):
        held = contacts.inside(tie)
        assert held.count() >= 5
        strap = metal.interacting(kdb.Region(rail))
        assert (held - strap).is_empty()
    assert psd.bbox().left >= tech.rule("pSD.j") and right - psd.bbox().right >= tech.rule("pSD.j")
