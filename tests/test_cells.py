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


@pytest.mark.parametrize("name, contacted", [("INV_X1", 4), ("INV_X4", 4 * 3 + 4 * 4), ("NAND3_X1", 6), ("NAND4_X1", 2 + 5), ("NOR3_X1", 6), ("AOI21_X1", 7),
                                             ("AOI22_X1", 3 + 5), ("OAI211_X1", 4 + 4), ("NOR2_X2", 5 * 2 + 3 * 3), ("BUF_X4", 5 * 3 + 5 * 4),
                                             ("INV_X1_LL", 4), ("NAND3_X1_LL", 2 + 4), ("NOR3_X1_LL", 4 + 2), ("AOI21_X1_LL", 3 + 4)])
def test_contacts_keep_exactly_cnt_f_from_the_gate(name, contacted):
    layout = drawn(f"cells/{name}.spice", name)
    active, poly, contacts = region(layout, "Activ"), region(layout, "GatPoly"), region(layout, "Cont")
    gates = poly & active
    on_active = contacts.inside(active)
    assert on_active.count() == contacted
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
    for name, sites in (("INV_X1", 3), ("INV_X4", 5), ("NAND3_X1", 5), ("NAND4_X1", 6), ("NOR3_X1", 5), ("AOI21_X1", 5), ("AOI22_X1", 6), ("OAI211_X1", 6),
                        ("NOR2_X2", 6), ("BUF_X4", 6), ("INV_X1_LL", 4), ("NAND3_X1_LL", 6), ("NOR3_X1_LL", 7), ("AOI21_X1_LL", 6),
                        ("TAP", 2), ("FILL_X1", 1), ("FILL_X2", 2), ("FILL_X4", 4)):
        layout = drawn(f"cells/{name}.spice", name)
        outline = kdb.Region(layout.top_cell().shapes(layout.layer(*tech.outline_layer())))
        assert outline.bbox() == kdb.Box(0, 0, sites * T.site_width, T.height)


@pytest.mark.parametrize("name", ["INV_X1", "INV_X4", "NAND3_X1", "NAND4_X1", "NOR3_X1", "AOI21_X1", "AOI22_X1", "OAI211_X1", "NOR2_X2", "BUF_X4",
                                  "INV_X1_LL", "NAND3_X1_LL", "NOR3_X1_LL", "AOI21_X1_LL"])
def test_signal_pins_hold_a_via1_on_a_track_crossing(name):
    layout = drawn(f"cells/{name}.spice", name)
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
    tie_implant = psd.merged().interacting(ptap).bbox()
    assert tie_implant.left >= tech.rule("pSD.j") and right - tie_implant.right >= tech.rule("pSD.j")
    strip = psd.merged().not_interacting(ptap)
    assert strip.bbox() == kdb.Box(0, T.height - tech.rule("pSD.a"), right, T.height)
    assert ntap.separation_check(strip, tech.rule("pSD.d1")).is_empty()
    assert not ntap.separation_check(strip, tech.rule("pSD.d1") + tech.GRID).is_empty()


# NAND AND NOR
def pin_places(layout):
    return {label.text.string: label.text.position().x
            for label in layout.top_cell().each_shape(layout.layer(*tech.text_layer("Metal1.pin")))}


@pytest.mark.parametrize("name, order", [("NAND3_X1", "CBA"), ("NAND4_X1", "DCBA"), ("NOR3_X1", "ABC")])
def test_series_stack_keeps_the_schematic_order_with_its_rail_on_the_left(name, order):
    places = pin_places(drawn(f"cells/{name}.spice", name))
    assert sorted(order, key=places.get) == list(order)


def test_mirrored_placement_puts_the_rail_on_the_right():
    from cistack.cells import gate

    layout = gate.draw(schematic.read("cells/NAND3_X1.spice"), "nand", mirror=True).export()
    places = pin_places(layout)
    assert sorted("ABC", key=places.get) == list("ABC")


@pytest.mark.parametrize("case, words", [
    ("nand3_broken_chain.spice", "does not run as one chain from Y to VSS"),
    ("nand3_unequal.spice", "widths must be equal"),
    ("nand3_fingers.spice", ":9: P2: the nand generator draws one finger a device"),
])
def test_gate_generator_refuses(cases, case, words):
    with pytest.raises(schematic.SchematicError, match=words):
        drawn(cases / case, "NAND3_X1")


# AOI AND OAI, WIDE NOR AND BUFFER
@pytest.mark.parametrize("name, order", [("AOI21_X1", ["A2", "A1", "B"]), ("AOI22_X1", ["A2", "A1", "B1", "B2"]),
                                         ("OAI211_X1", ["B", "C", "A1", "A2"])])
def test_complex_gate_columns_follow_the_schematic(name, order):
    places = pin_places(drawn(f"cells/{name}.spice", name))
    assert sorted(order, key=places.get) == order


@pytest.mark.parametrize("case, name", [("aoi22_room.spice", "AOI22_X1"), ("oai211_room.spice", "OAI211_X1")])
def test_complex_gate_draws_the_widest_pmos_that_leaves_room_above_it(cases, case, name):
    layout = drawn(cases / case, name)
    assert region(layout, "Metal1").merged().space_check(tech.rule("M1.b")).is_empty()


def test_wide_nor_puts_the_inputs_at_vdd_in_the_middle():
    layout = drawn("cells/NOR2_X2.spice", "NOR2_X2")
    places = pin_places(layout)
    assert places["B"] < places["A"] < width(layout)


@pytest.mark.parametrize("case, name, words", [
    ("aoi21_fingers.spice", "AOI21_X1", ":8: P1: the AOI21 generator draws one finger a device"),
    ("aoi21_no_lone_nmos.spice", "AOI21_X1", "exactly one device from Y to VSS"),
    ("aoi21_wide_nmos.spice", "AOI21_X1", "NMOS width 1400 leaves no room for the pads under it"),
    ("aoi22_past_room.spice", "AOI22_X1", "PMOS width 640 leaves no room for the strap above the strip"),
    ("oai211_past_room.spice", "OAI211_X1", "PMOS width 980 leaves no room for the pads under the VDD rail"),
    ("aoi22_crossed_pairs.spice", "AOI22_X1", "each parallel PMOS pair must take the gates of one series NMOS pair"),
    ("oai211_pair_at_output.spice", "OAI211_X1", "the pull-down needs a parallel pair at VSS"),
    ("oai211_crossed_pair.spice", "OAI211_X1", "the pull-up needs a device from VDD to Y for each series NMOS"),
    ("nor2_crossed_chains.spice", "NOR2_X2", "the two chains differ in their order of gates"),
    ("buf_unequal_fingers.spice", "BUF_X4", "the second stage is one NMOS and one PMOS of equal fingers"),
])
def test_new_generators_refuse(cases, case, name, words):
    with pytest.raises(schematic.SchematicError, match=words):
        drawn(cases / case, name)


# LOW-LEAKAGE VARIANTS
@pytest.mark.parametrize("case, name, words", [
    ("lowleak_nand_short_pmos.spice", "NAND3_X1_LL", "the PMOS is as long as the NMOS or longer"),
    ("lowleak_nor_mixed_paths.spice", "NOR3_X1_LL", "every pull-down path of a NOR is one device, or every one a pair"),
    ("lowleak_inv_pair_on_two_gates.spice", "INV_X1_LL", "N0: a device at Y reaches VSS alone or through one more on its gate"),
    ("lowleak_aoi21_pmos_540.spice", "AOI21_X1_LL", "the poly of A1 and B come 175 nm apart in the gap, under Gat.b"),
])
def test_low_leakage_generators_refuse(cases, case, name, words):
    with pytest.raises(schematic.SchematicError, match=words):
        drawn(cases / case, name)


def test_low_leakage_aoi21_at_the_longest_pmos_keeps_gat_b_and_m1_b(cases):
    # 10 nm shorter than the refused case: A1's and B's poly stand exactly Gat.b apart
    layout = drawn(cases / "lowleak_aoi21_pmos_530.spice", "AOI21_X1_LL")
    poly, metal = region(layout, "GatPoly").merged(), region(layout, "Metal1").merged()
    assert poly.space_check(tech.rule("Gat.b")).count() == 0
    assert not poly.space_check(tech.rule("Gat.b") + tech.GRID).is_empty()
    assert metal.space_check(tech.rule("M1.b")).count() == 0


@pytest.mark.parametrize("name, inputs", [("INV_X1_LL", ["A"]), ("NAND3_X1_LL", ["C", "B", "A"]), ("NOR3_X1_LL", ["A", "B", "C"]),
                                          ("AOI21_X1_LL", ["A2", "A1", "B"])])
def test_low_leakage_gates_of_one_input_are_one_poly_shape(name, inputs):
    layout = drawn(f"cells/{name}.spice", name)
    active, poly = region(layout, "Activ"), region(layout, "GatPoly").merged()
    assert poly.count() == len(inputs)
    cell = schematic.read(f"cells/{name}.spice")
    for shape in poly.each():
        gates = (kdb.Region(shape) & active).count()
        assert gates in {sum(1 for device in cell.devices if device.gate == net) for net in inputs}


# FLIP-FLOP
# DFF_X1 joins the cell table with its views; until then its generator is called by name
def dff_drawn(path):
    from cistack.cells import dff

    return dff.draw(schematic.read(path)).export()


def test_dff_takes_fifteen_sites_and_no_metal2():
    layout = dff_drawn("cells/DFF_X1.spice")
    assert width(layout) == 15 * T.site_width
    assert region(layout, "Metal2").is_empty() and region(layout, "Via1").is_empty()


def test_dff_pins_hold_a_via1_each_on_its_own_track():
    layout = dff_drawn("cells/DFF_X1.spice")
    metal, pins = region(layout, "Metal1").merged(), region(layout, "Metal1.pin")
    via = tech.rule("V1.a") // 2
    side, endcap = tech.rule("V1.c"), tech.rule("V1.c1")
    tracks = {}
    for label in layout.top_cell().each_shape(layout.layer(*tech.text_layer("Metal1.pin"))):
        name = label.text.string
        if name in ("VDD", "VSS"):
            continue
        point = label.text.position()
        pin = pins.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1)))
        tracks[name] = {x for x in T.m2_tracks(width(layout)) for y in T.m1_tracks
                        if (kdb.Region(kdb.Box(x - via - side, y - via - endcap, x + via + side, y + via + endcap)) - (pin & metal)).is_empty()}
    assert sorted(tracks) == ["CLK", "D", "Q"]
    assert all(tracks.values())
    assert not (tracks["CLK"] & tracks["D"] or tracks["CLK"] & tracks["Q"] or tracks["D"] & tracks["Q"])


def test_dff_draws_a_wider_output_pmos(cases):
    layout = dff_drawn(cases / "dff_wide_output.spice")
    gates = region(layout, "GatPoly") & region(layout, "Activ") & region(layout, "NWell")
    assert sorted(gate.bbox().height() for gate in gates.each()) == [300] * 11 + [600]


@pytest.mark.parametrize("case, words", [
    ("dff_missing.spice", "the flip-flop has 12 sg13_lv_nmos and 12 sg13_lv_pmos"),
    ("dff_miswired.spice", "the master's feedback needs one NMOS on mb between n1 and VSS"),
    ("dff_falling.spice", "needs one NMOS on clkn at db; the generator draws a rising-edge flip-flop"),
    ("dff_narrow_output.spice", ":27: P11: the output PMOS is as wide as the other PMOS or wider"),
])
def test_dff_generator_refuses(cases, case, words):
    with pytest.raises(schematic.SchematicError, match=words):
        dff_drawn(cases / case)
