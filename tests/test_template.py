import pytest

from cistack import template
from cistack.template import TEMPLATE as T


def test_template_holds():
    assert template.problems() == []
    assert T.height == 5040
    assert T.m1_tracks == [840 + 420 * k for k in range(9)]
    assert T.m2_tracks(1440) == [240, 720, 1200]


def test_flexcell_canvas_takes_the_template():
    canvas = template.canvas()
    assert canvas.routinggauge.row_height == pytest.approx(5.04)
    assert canvas.routinggauge.pingrid_pitch == pytest.approx(0.48)


# Each case moves one number one grid step past the rule that bounds it.
@pytest.mark.parametrize("changes, words", [
    ({"active_margin": 100}, "Activ are less than Act.b"),
    ({"poly_margin": 85}, "GatPoly are less than Gat.b"),
    ({"metal1_margin": 105}, "Metal1 are less than M1.e"),
    ({"psd_overhang": 70}, "less than pSD.c (180) at a cell side"),
    ({"psd_overhang": 80}, "closer than pSD.d1"),
    ({"nwell_bottom": 2405}, "closer than NW.d"),
    ({"nmos_band": (300, 2215)}, "closer than NW.d"),
    ({"pmos_band": (2825, 4740)}, "less than NW.c (310)"),
    ({"pmos_band": (2940, 4745)}, "less than pSD.i at the top edge"),
    ({"psd_bottom": 2395}, "closer than pSD.j"),
    ({"psd_bottom": 2645}, "less than pSD.i (300)"),
    ({"nwell_overhang": 200}, "less than NW.c at a row end"),
    ({"rail_width": 1090}, "closer than M1.e (220) to the VSS rail"),
    ({"tap_psd_margin": 295}, "closer than pSD.j to a neighbour"),
    ({"tap_distance": 19045}, "exceed LU.a or LU.b"),
    ({"m1_first_track": 1}, "closer than M1.e (220) to the VSS rail"),
    ({"m1_last_track": 11}, "closer than M1.e (220) to the VDD rail"),
    ({"m1_first_track": 3}, "should be a pin track"),
    ({"nmos_band": (300, 595)}, "can't hold one contacted finger"),
    ({"tap_sites": 1}, "can't hold a contact"),
    ({"pmos_band": (4405, 4740)}, "below the pSD strip"),
])
def test_one_step_past_a_rule_fails(changes, words):
    found = template.problems(template.with_values(**changes))
    assert any(words in text for text in found), found


def test_tap_strip_leaves_a_contact_just_inside_its_limit():
    found = template.problems(template.with_values(pmos_band=(4400, 4740)))
    assert not any("below the pSD strip" in text for text in found), found


def test_check_raises():
    with pytest.raises(ValueError, match="Act.b"):
        template.check(template.with_values(active_margin=100))
