import pytest

from cistack import fingers, mos, schematic
from cistack.fingers import FingerError, Trial
from tests.test_cells import drawn

# FINGER WIDTHS
@pytest.mark.parametrize("total, count, width", [(2960, 1, 2960), (2960, 2, 1480), (2960, 3, 985), (2960, 6, 495),
                                                 (2960, 7, 425), (2965, 2, 1485), (2955, 2, 1480)])
def test_each_finger_takes_the_nearest_grid_width(total, count, width):
    assert fingers.per_finger(total, count) == width


def test_no_fingers_is_refused():
    with pytest.raises(FingerError, match="0 fingers"):
        fingers.per_finger(2960, 0)


# THE NARROWEST COUNT
def trial(count, sites, pmos=1000):
    return Trial(count, 2960 // count, pmos, (0.6, 0.6), sites, "made-up")


@pytest.mark.parametrize("order", [1, -1])
def test_the_count_of_fewest_sites_is_kept_in_either_order(order):
    trials = [trial(2, None), trial(3, 5), trial(4, 6), trial(5, 7)][::order]
    assert fingers.narrowest(trials).fingers == 3


@pytest.mark.parametrize("order", [1, -1])
def test_of_two_as_narrow_the_fewer_fingers_are_kept_in_either_order(order):
    assert fingers.narrowest([trial(4, 5), trial(3, 5)][::order]).fingers == 3


@pytest.mark.parametrize("order", [1, -1])
def test_a_count_without_a_pmos_in_the_window_never_passes(order):
    assert fingers.narrowest([trial(2, 4, pmos=None), trial(3, 5)][::order]).fingers == 3


def test_no_passing_count_fails():
    with pytest.raises(FingerError, match="no finger count"):
        fingers.narrowest([trial(1, None), trial(2, 4, pmos=None)])


def test_more_fingers_than_the_width_holds_is_refused_before_any_simulation(tmp_path):
    found = fingers.trial("INV_X4", 10, 2960, 4480, tmp_path)
    assert not found.passes
    assert "an NMOS finger of 295 nm is below the least contacted width 300 nm" in found.result
    assert not any(tmp_path.iterdir())


# THE GENERATOR
def test_a_finger_longer_than_the_band_holds_is_refused(cases):
    with pytest.raises(schematic.SchematicError, match=":5: P0: 2 fingers of 2230 nm; a finger longer than 1660 nm does not fit "
                                                      "the PMOS band beside the gap and the rail, so take more fingers"):
        drawn(cases / "inv4_long_finger.spice", "INV_X4")


def test_the_longest_finger_that_fits_is_drawn_and_one_step_more_is_refused(cases):
    assert fingers.drawn_sites(cases / "inv4_room.spice", "INV_X4") == (4, None)
    sites, refusal = fingers.drawn_sites(cases / "inv4_past_room.spice", "INV_X4")
    assert sites is None and "P0: 2 fingers of 1665 nm; a finger longer than 1660 nm" in refusal


def test_a_single_finger_longer_than_the_band_holds_is_refused(cases):
    with pytest.raises(schematic.SchematicError, match="N0: 1 finger of 2960 nm; a finger longer than 1660 nm"):
        drawn(cases / "inv1_long_nmos.spice")


def test_too_many_fingers_are_refused_by_the_least_width(cases):
    with pytest.raises(mos.DeviceError, match="width 295 is below the minimum 300"):
        drawn(cases / "inv4_too_many_fingers.spice", "INV_X4")


def test_unequal_finger_counts_are_refused(cases):
    with pytest.raises(schematic.SchematicError, match="both devices have one finger count"):
        drawn(cases / "inv4_unequal_fingers.spice", "INV_X4")


# THE KIT'S WIDTHS
@pytest.mark.parametrize("cell, kind, total", [("case_inv", "nmos", 2960), ("case_inv", "pmos", 4480),
                                               ("case_pair", "nmos", 3 * 740), ("case_pair", "pmos", 1120)])
def test_kit_widths_add_every_device_and_multiplier(cases, cell, kind, total):
    assert fingers.kit_width(cell, kind, cases / "kit_widths.cdl") == total


def test_the_kit_inverter_of_four_fingers():
    assert (fingers.kit_width("sg13g2_inv_4", "nmos"), fingers.kit_width("sg13g2_inv_4", "pmos")) == (2960, 4480)


@pytest.mark.parametrize("cell, words", [("case_missing", "no .SUBCKT case_missing"), ("case_no_width", "MN0 of case_no_width has no w"),
                                         ("case_garbled", "'wide' is not a number")])
def test_a_missing_or_garbled_kit_cell_fails(cases, cell, words):
    with pytest.raises(FingerError, match=words):
        fingers.kit_width(cell, "nmos", cases / "kit_widths.cdl")


def test_a_missing_cdl_fails(tmp_path):
    with pytest.raises(FingerError, match="can't be read"):
        fingers.kit_width("case_inv", "nmos", tmp_path / "none.cdl")


@pytest.mark.parametrize("name", ["NOSUCH_X1", "TAP"])
def test_a_cell_without_a_kit_cell_fails(capsys, tmp_path, name):
    assert fingers.main([name, "--work", str(tmp_path)]) == 1
    assert capsys.readouterr().err == f"error: {name} is not a cell of the table with a kit cell beside it\n"
