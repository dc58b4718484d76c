import pytest

from cistack import threshold
from cistack.threshold import Sweep, ThresholdError

WINDOW = threshold.window("NAND3_X1")


def test_window_is_the_specification_row():
    assert WINDOW == (0.57, 0.63)


def test_missing_row_fails(cases):
    with pytest.raises(ThresholdError, match="no row threshold_NAND3_X1"):
        threshold.window("NAND3_X1", cases / "limits_inv_row_only.toml")


# CHOICE OF WIDTH
@pytest.mark.parametrize("lowest, highest, kept", [
    (0.5699, 0.60, False), (0.5700, 0.60, True), (0.60, 0.6300, True), (0.60, 0.6301, False),
])
def test_window_edges(lowest, highest, kept):
    assert threshold.inside(lowest, highest, WINDOW) is kept


@pytest.mark.parametrize("reverse", [False, True])
def test_width_just_past_the_window_is_rejected(reverse):
    candidates = {300: (0.5699, 0.600), 305: (0.5700, 0.610), 310: (0.590, 0.6301), 315: (0.600, 0.630)}
    if reverse:
        candidates = dict(reversed(candidates.items()))
    assert threshold.choose(candidates, WINDOW) == 305
    assert threshold.choose({310: candidates[310], 315: candidates[315]}, WINDOW) == 315


@pytest.mark.parametrize("reverse", [False, True])
def test_equally_centred_widths_keep_the_narrower(reverse):
    candidates = {405: (0.59, 0.61), 400: (0.595, 0.605)}
    if reverse:
        candidates = dict(reversed(candidates.items()))
    assert threshold.choose(candidates, WINDOW) == 400


def test_no_width_in_the_window_fails():
    with pytest.raises(ThresholdError, match="no width holds every threshold"):
        threshold.choose({300: (0.55, 0.58), 305: (0.62, 0.64)}, WINDOW)


@pytest.mark.parametrize("values", [[0.581, 0.612, 0.596], [0.596, 0.612, 0.581], [0.612, 0.581, 0.596]])
def test_lowest_and_highest_pins_in_any_order(values):
    assert threshold.extremes(values) == (0.581, 0.612)


def test_no_thresholds_fail():
    with pytest.raises(ThresholdError):
        threshold.extremes([])


# BENCH
def test_every_pin_of_nand3_is_swept_with_the_others_high():
    ports, found = threshold.sweeps("NAND3_X1")
    assert [sweep.pin for sweep in found] == ["A", "B", "C"]
    assert all(level == 1 for sweep in found for _, level in sweep.side)
    assert threshold.instance(ports, found[1]) == "xnand3_x1_b_1 out_nand3_x1_b_1 vdd sweep vdd vdd 0 NAND3_X1"


def test_nor3_holds_the_others_low():
    ports, found = threshold.sweeps("NOR3_X1")
    assert threshold.instance(ports, found[2]) == "xnor3_x1_c_2 out_nor3_x1_c_2 0 0 sweep vdd 0 NOR3_X1"


def test_cells_without_inputs_are_left_out_of_the_bench():
    names = threshold.logic_cells()
    assert "TIE" not in names and "TAP" not in names and "FILL_X1" not in names
    assert names == ["INV_X1", "INV_X4", "NAND3_X1", "NAND4_X1", "NOR3_X1", "AOI21_X1", "AOI22_X1", "OAI211_X1", "NOR2_X2", "BUF_X4",
                     "INV_X1_LL", "NAND3_X1_LL", "NOR3_X1_LL", "AOI21_X1_LL"]


def test_aoi21_pin_b_is_swept_in_three_side_states():
    _, found = threshold.sweeps("AOI21_X1")
    states = [dict(sweep.side) for sweep in found if sweep.pin == "B"]
    assert states == [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]


def test_committed_bench_is_the_generated_one():
    assert threshold.DECK.read_text() == threshold.bench(threshold.logic_cells())


def test_each_threshold_is_printed_under_the_cell_name():
    text = threshold.bench(["NAND3_X1"])
    assert text.count('echo "NAND3_X1 = $&t_nand3_x1_') == 3


# READING
SWEEPS = [Sweep("NOR3_X1", "A", (("B", 0), ("C", 0)), "Y", 0), Sweep("NOR3_X1", "B", (("A", 0), ("C", 0)), "Y", 1)]


def test_thresholds_are_read():
    text = "t_nor3_x1_a_0               =  5.934000e-01\nt_nor3_x1_b_1 = 6.0e-01\n"
    assert list(threshold.read(text, SWEEPS, "run").values()) == [0.5934, 0.6]


@pytest.mark.parametrize("text, words", [
    ("t_nor3_x1_a_0 = 5.9e-01\n", "no threshold for NOR3_X1 pin B"),
    ("t_nor3_x1_a_0 = 5.9e-01\nt_nor3_x1_b_1 = abc\n", "is not a number"),
    ("t_nor3_x1_a_0 = 5.9e-01\nt_nor3_x1_b_1 = nan\n", "is not a number"),
    ("", "no threshold for NOR3_X1 pin A"),
])
def test_missing_or_garbled_sweep_output_fails(text, words):
    with pytest.raises(ThresholdError, match=words):
        threshold.read(text, SWEEPS, "run")


def test_resized_schematic_changes_the_pmos_only():
    from cistack import schematic

    source = schematic.read("cells/NAND3_X1.spice")
    name, text = threshold.variant(source, 415)
    assert name == "NAND3_X1_w415"
    assert text.count("w=0.415u") == 3 and text.count("w=0.30u") == 3
    assert ".subckt NAND3_X1_w415 " in text and ".ends NAND3_X1_w415" in text


def test_the_corner_supply_overrides_the_default():
    from cistack.characterise import corner, models

    text = threshold.deck([("INV_X1", *threshold.sweeps("INV_X1"))], models(corner("slow_1p08V_125C")))
    assert [line for line in text.splitlines() if line.startswith(".param vdd")][-1] == ".param vdd=1.08"


def test_widths_are_chosen_at_the_one_binding_corner(cases):
    assert threshold.sizing_corner("NOR3_X1") == "typ_1p20V_25C"
    with pytest.raises(ThresholdError, match="binds at 0 corners, not one"):
        threshold.sizing_corner("NOR3_X1", cases / "limits_no_corner.toml")


@pytest.mark.parametrize("case", ["limits_garbled.toml", "limits_absent.toml"])
def test_unreadable_limits_fail(cases, case):
    with pytest.raises(ThresholdError, match="can't be read"):
        threshold.window("NAND3_X1", cases / case)
