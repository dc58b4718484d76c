import klayout.db as kdb
import pytest

from cistack import mos, sweep, tech
from cistack.drawing import Drawing


def shapes(request):
    drawing, _ = mos.variant(request)
    layout = drawing.export()
    cell = layout.cell(request.name)

    def region(name):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))).merged()

    return region


def refused(request, words):
    with pytest.raises(mos.DeviceError) as error:
        request.check()
    assert words in str(error.value)
    drawing = Drawing("refused", [])
    with pytest.raises(mos.DeviceError):
        mos.draw(drawing, request, 0, 0, ["S", "D"], "G")
    assert not list(drawing.layout.polygons) and not drawing.devices


# REFUSALS, each one step past its limit, with the limit itself drawn
@pytest.mark.parametrize("request_, words", [
    (mos.Mos("nmos", 295, 130), "width 295 is below the minimum 300 (one contact: Cnt.a + 2 Cnt.c)"),
    (mos.Mos("pmos", 300, 125), "length 125 is below the minimum 130 (Gat.a)"),
    (mos.Mos("nmos", 300, 130, 0), "fingers 0 is below the minimum 1"),
    (mos.Mos("nmos", 1000, 130, 1, "", 295, 400), "arm width lx 295 is below the minimum 300"),
    (mos.Mos("nmos", 1000, 130, 1, "", 500, 295), "arm height ly 295 is below the minimum 300"),
    (mos.Mos("nmos", 1000, 130, 1, "", 500, 0), "an L-shaped arm needs both lx and ly"),
    (mos.Mos("nmos", 302, 130), "width 302 is not on the 5 nm grid"),
    (mos.Mos("nmos", 300, 132), "length 132 is not on the 5 nm grid"),
    (mos.Mos("nmos", 1000, 130, 1, "", 502, 400), "arm width lx 502 is not on the 5 nm grid"),
    (mos.Mos("nmos", 298, 130), "width 298 is not on the 5 nm grid"),
    (mos.Mos("nmos", 300, 130, 1, "", 0, 0, "bent"), "gate shape 'bent' is refused: every gate is a straight rectangle across the active (Gat.f)"),
    (mos.Mos("nmos", 300, 130, 1, "", 0, 0, "ring"), "gate shape 'ring' is refused"),
    (mos.Mos("nmos", 300, 130, 1, "", 0, 0, "angled"), "gate shape 'angled' is refused"),
    (mos.Mos("nmos", 300, 130, 3, "101"), "contact pattern 101 has 3 columns, but 3 fingers have 4"),
    (mos.Mos("nmos", 300, 130, 3, "0111"), "leaves an end column without a contact"),
    (mos.Mos("nmos", 300, 130, 3, "1001", gap=175), "gap 175 is below the minimum 180 (Gat.b)"),
    (mos.Mos("nmos", 300, 130, 3, "1001", gap=382), "gap 382 is not on the 5 nm grid"),
    (mos.Mos("nmos", 300, 130, 3, gap=380), "gap 380 widens uncontacted columns, but every column of nmos_w300_l130_nf3_g380 is contacted"),
    (mos.Mos("nmos", 300, 130, 3, "1x01"), "is not a string of 0 and 1"),
    (mos.Mos("nmos", 300.0, 130), "width 300.0 is not a whole number of nm"),
    (mos.Mos("xmos", 300, 130), "unknown device kind 'xmos'"),
])
def test_refusal(request_, words):
    refused(request_, words)


@pytest.mark.parametrize("request_", [
    mos.Mos("nmos", 300, 130), mos.Mos("pmos", 300, 130), mos.Mos("nmos", 305, 135, 1),
    mos.Mos("nmos", 1000, 130, 1, "", 300, 300), mos.Mos("pmos", 300, 130, 3, "1001"),
])
def test_limit_is_drawn(request_):
    region = shapes(request_)
    assert region("Activ").count() == 1
    assert (region("GatPoly") & region("Activ")).count() == request_.nf


def test_grid_comes_before_any_rule():
    # 297 nm is both off the grid and below the least width; the grid is named
    with pytest.raises(mos.DeviceError, match="width 297 is not on the 5 nm grid"):
        mos.Mos("nmos", 297, 130).check()


@pytest.mark.parametrize("request_, words", [
    (mos.Tap("ptap", 295, 1000), "width 295 is below the minimum 300"),
    (mos.Tap("ntap", 1000, 295), "height 295 is below the minimum 300"),
    (mos.Tap("ptap", 300, 405), "area 121500 is below the minimum 122000 (Act.d, in nm2)"),
    (mos.Tap("ntap", 300, 407), "height 407 is not on the 5 nm grid"),
    (mos.Tap("xtap", 300, 1000), "unknown tie kind 'xtap'"),
])
def test_tap_refusal(request_, words):
    with pytest.raises(mos.DeviceError) as error:
        request_.check()
    assert words in str(error.value)


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
@pytest.mark.parametrize("w, h", [(300, 410), (1000, 300)])
def test_tap_at_its_limits_is_drawn(kind, w, h):
    region = shapes(mos.Tap(kind, w, h))
    assert region("Activ").bbox() == kdb.Box(0, 0, w, h)
    assert region("Metal1").area() >= tech.area("M1.d") * 1e6
    assert not region("Cont").is_empty()


def test_least_ptap_implant_is_legal():
    region = shapes(mos.Tap("ptap", 300, 410))
    assert region("pSD").area() >= tech.area("pSD.k") * 1e6
    assert (region("Activ").sized(tech.rule("pSD.c1")) - region("pSD")).is_empty()


# GEOMETRY
def test_nothing_is_snapped():
    region = shapes(mos.Mos("nmos", 305, 135))
    gate = (region("GatPoly") & region("Activ")).bbox()
    assert (gate.width(), gate.height()) == (135, 305)


def test_every_sweep_variant_keeps_exactly_cnt_f_and_straight_gates():
    spacing = tech.rule("Cnt.f")
    for request in sweep.read("tests/cases/device_sweep.toml"):
        if not isinstance(request, mos.Mos):
            continue
        region = shapes(request)
        active, poly, contacts = region("Activ"), region("GatPoly"), region("Cont")
        gates = poly & active
        assert gates.count() == request.nf and gates.is_box() is (request.nf == 1), request.name
        for gate in gates.each():
            assert gate.is_box() and gate.bbox().width() == request.l and gate.bbox().height() == request.w, request.name
        on_active = contacts.inside(active)
        assert (on_active.sized(spacing) & gates).is_empty(), request.name
        assert not (on_active.sized(spacing + tech.GRID) & gates).is_empty(), request.name
        assert contacts.outside(active).is_empty(), request.name


def test_stack_has_no_contact_on_its_inner_columns():
    request = mos.Mos("nmos", 300, 130, 3, "1001")
    region = shapes(request)
    drawing, drawn = mos.variant(request)
    contacts = region("Cont")
    for (left, right, net), bit in zip(drawn.columns, request.pattern):
        column = kdb.Region(kdb.Box(left, 0, right, request.w))
        assert contacts.interacting(column).is_empty() is (bit == "0"), net
    assert [net for _, _, net in drawn.columns] == ["S", "n1", "n2", "D"]
    inner = drawn.gates[1][0] - drawn.gates[0][1]
    assert inner == tech.rule("Gat.b")


def test_arm_holds_the_source_contact_only():
    request = mos.Mos("nmos", 1000, 130, 1, "", 500, 400)
    region = shapes(request)
    drawing, drawn = mos.variant(request)
    assert region("Activ").count() == 1 and not region("Activ").is_box()
    left, right, _ = drawn.columns[0]
    main = kdb.Region(kdb.Box(left, 0, right, request.w))
    arm = kdb.Region(kdb.Box(*drawn.arm))
    assert region("Cont").interacting(main).is_empty()
    assert not region("Cont").inside(arm).is_empty()
    assert drawn.gates[0][0] - drawn.arm[2] == tech.rule("Gat.d")


def test_pmos_sits_in_its_well_and_implant():
    region = shapes(mos.Mos("pmos", 1000, 130, 2, "", 300, 600))
    active = region("Activ")
    assert (active.sized(tech.rule("NW.c")) - region("NWell")).is_empty()
    assert (active.sized(max(tech.rule("pSD.c"), tech.rule("pSD.i"))) - region("pSD")).is_empty()


def test_wrong_number_of_column_nets_fails():
    with pytest.raises(mos.DeviceError, match="has 3 diffusion columns, but 2 nets were given"):
        mos.draw(Drawing("x", []), mos.Mos("nmos", 300, 130, 2), 0, 0, ["S", "D"], "G")


def test_all_contacted_pattern_is_the_plain_device():
    assert mos.Mos("nmos", 300, 130, 2, "111") == mos.Mos("nmos", 300, 130, 2)
    assert mos.Mos("nmos", 300, 130, 2, "111").name == "nmos_w300_l130_nf2"


# WIDTHS THAT TAKE THE LARGER OF TWO RULES, in both orders
def with_rules(monkeypatch, **values):
    real = mos.rule
    monkeypatch.setattr(mos, "rule", lambda name, table=None: values.get(name.replace(".", "_"), real(name)))


@pytest.mark.parametrize("act_c, end", [(230, 340), (400, 400)])
def test_end_column_takes_the_larger_of_act_c_and_one_contact(monkeypatch, act_c, end):
    with_rules(monkeypatch, Act_c=act_c)
    drawing = Drawing("x", [])
    drawn = mos.draw(drawing, mos.Mos("nmos", 300, 130), 0, 0, ["S", "D"], "G")
    assert [right - left for left, right, _ in drawn.columns] == [end, end]
    source, drain = drawn.metal_of("S")[0], drawn.metal_of("D")[0]
    gate_left, gate_right = drawn.gates[0]
    assert (gate_left - source[2], drain[0] - gate_right) == (tech.rule("Cnt.f"), tech.rule("Cnt.f"))


@pytest.mark.parametrize("gat_b, inner", [(180, 380), (400, 400)])
def test_inner_contacted_column_takes_the_larger_of_gat_b_and_one_contact(monkeypatch, gat_b, inner):
    with_rules(monkeypatch, Gat_b=gat_b)
    drawn = mos.draw(Drawing("x", []), mos.Mos("nmos", 300, 130, 2), 0, 0, ["S", "D", "S"], "G")
    assert drawn.gates[1][0] - drawn.gates[0][1] == inner


@pytest.mark.parametrize("act_c, first", [(230, 370), (400, 400)])
def test_arm_column_takes_the_larger_of_act_c_and_the_arm(monkeypatch, act_c, first):
    with_rules(monkeypatch, Act_c=act_c)
    drawn = mos.draw(Drawing("x", []), mos.Mos("nmos", 1000, 130, 1, "", 300, 300), 0, 0, ["S", "D"], "G")
    assert drawn.gates[0][0] == first


@pytest.mark.parametrize("box, upright, grown", [
    ((0, 0, 160, 260), True, (0, -155, 160, 415)),
    ((0, 0, 260, 160), False, (-155, 0, 415, 160)),
    ((0, 0, 300, 300), True, (0, 0, 300, 300)),
    ((0, 0, 300, 295), True, (0, -5, 300, 300)),
])
def test_least_area_grows_the_chosen_side_to_the_limit(box, upright, grown):
    assert mos.least_area(box, 0.09, upright) == grown
