from dataclasses import replace

import pytest

from cistack.characterise import LOADS, SLEWS, CharacteriseError, arc, cell, corner, liberty, loads
from cistack.characterise.liberty import BOUND, CellData, Limit, Output, Timing
from test_characterise import AOI21, TYPICAL, aoi21_results, flat, inverter_arc

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
BELOW = [0.05, 0.3, 0.5, 0.8, 1.2, 1.9, 2.5]                # ns, never reaches 2.5074
ACROSS = [0.05, 0.4, 0.7, 1.1, 2.0, 3.0, 4.8]               # ns, reaches it between 0.108 and 0.18 pF


def crossing_load(row, index=LOADS):
    at = next(i for i, value in enumerate(row) if value >= BOUND)
    return index[at - 1] + (BOUND - row[at - 1]) * (index[at] - index[at - 1]) / (row[at] - row[at - 1])


# LOAD INDEX
def test_drive_scales_the_load_index_as_the_kit_does():
    assert loads(1) == LOADS
    assert loads(2) == (0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6)
    assert loads(4) == (0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2)


@pytest.mark.parametrize("drive", [0, -1, 1.5, "2", True])
def test_drive_that_is_no_whole_number_fails(drive):
    with pytest.raises(CharacteriseError, match="is not a whole number of at least 1"):
        loads(drive)


def test_deck_and_table_follow_the_load_index():
    job = inverter_arc(1)
    scaled = replace(job, loads=loads(4))
    text = arc.deck(scaled, [arc.Plan(0, 6, 1e-12, 1e-9)])
    assert "cload y 0 0.001p" in text and "alter cload = 1.2e-12" in text
    assert arc.first_column(scaled)[6].stop > arc.first_column(job)[6].stop


def test_table_writes_its_own_load_index():
    table = flat(40e-12)
    table.loads = loads(2)
    text = "\n".join(liberty.table_group("cell_rise", liberty.DELAY_TEMPLATE, table, "delay", 1e9))
    assert 'index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");' in text


def test_side_states_on_different_load_indices_fail():
    other = flat(30e-12)
    other.loads = loads(2)
    with pytest.raises(CharacteriseError, match="different load indices"):
        liberty.slowest([({"A1": 0}, flat(40e-12)), ({"A1": 1}, other)])


# ONE ROW
def test_row_that_never_reaches_gives_the_last_load():
    limit = liberty.output_limit([("tt", "Y rise from A", LOADS, BELOW)])
    assert limit == Limit(LOADS[-1], "tt", "no arc reaches the bound", False)


def test_crossing_between_two_points_is_interpolated():
    limit = liberty.output_limit([("tt", "Y rise from A", LOADS, ACROSS)])
    assert limit.reached and limit.arc == "Y rise from A"
    assert LOADS[4] < limit.load < LOADS[5]
    assert limit.load == pytest.approx(crossing_load(ACROSS), abs=liberty.RESOLUTION)
    assert limit.load <= crossing_load(ACROSS)


def test_row_just_at_and_just_below_the_bound_at_its_last_load():
    at = BELOW[:-1] + [BOUND]
    under = BELOW[:-1] + [BOUND - 1e-6]
    assert liberty.output_limit([("tt", "Y", LOADS, at)]).reached
    assert not liberty.output_limit([("tt", "Y", LOADS, under)]).reached
    assert liberty.output_limit([("tt", "Y", LOADS, at)]).load == pytest.approx(LOADS[-1])


def test_table_read_just_past_the_written_limit_leaves_the_tables(tmp_path):
    table = flat(40e-12)
    table.transition = [[value * 1e-9 for value in ACROSS] for _ in SLEWS]
    limit = liberty.output_limit([("typ_1p20V_25C", "Y rise from A", LOADS, ACROSS)])
    data = CellData("INV_X1", 7.0, outputs=[Output("Y", "!A", [Timing("A", "negative_unate", None, table, flat(30e-12))], limit)])
    part = tmp_path / "INV_X1.lib"
    part.write_text(liberty.cell_group(data))
    written = tmp_path / "library.lib"
    written.write_text(liberty.merge(TYPICAL, [part], "written"))
    pin = liberty.pin(liberty.cell(liberty.read(written), "INV_X1"), "Y")
    load = float(liberty.attribute(pin, "max_capacitance"))
    rise = liberty.table(liberty.timings(pin)[0], "rise_transition")
    assert liberty.lookup(rise, BOUND, load) <= BOUND + 1e-9
    assert liberty.lookup(rise, BOUND, load + 0.001) > BOUND


# WORST OVER ARCS AND CORNERS
@pytest.mark.parametrize("reverse", [False, True])
def test_least_of_two_corners_in_either_order(reverse):
    slow = [value * 1.6 for value in ACROSS]
    curves = [("typ_1p20V_25C", "Y rise from A", LOADS, ACROSS), ("slow_1p08V_125C", "Y rise from A", LOADS, slow)]
    limit = liberty.output_limit(curves[::-1] if reverse else curves)
    assert limit.corner == "slow_1p08V_125C"
    assert limit.load == pytest.approx(crossing_load(slow), abs=liberty.RESOLUTION)


@pytest.mark.parametrize("reverse", [False, True])
def test_corner_that_never_reaches_gives_way_to_one_that_does(reverse):
    curves = [("typ_1p20V_25C", "Y rise from A", LOADS, BELOW), ("slow_1p08V_125C", "Y fall from A", LOADS, ACROSS)]
    limit = liberty.output_limit(curves[::-1] if reverse else curves)
    assert (limit.corner, limit.arc, limit.reached) == ("slow_1p08V_125C", "Y fall from A", True)


@pytest.mark.parametrize("reverse", [False, True])
def test_slowest_arc_of_one_corner_in_either_order(reverse):
    fast = [value * 0.8 for value in ACROSS]
    curves = [("tt", "Y fall from B", LOADS, fast), ("tt", "Y rise from C", LOADS, ACROSS)]
    assert liberty.output_limit(curves[::-1] if reverse else curves).arc == "Y rise from C"


def output_with(limit_load, corner_name):
    return CellData("INV_X1", 7.0, outputs=[Output("Y", "!A", [Timing("A", "negative_unate")],
                                                   Limit(limit_load, corner_name, "Y rise from A", True))])


@pytest.mark.parametrize("reverse", [False, True])
def test_every_corner_gets_the_least_limit(reverse):
    corners = [output_with(0.2, "typ_1p20V_25C"), output_with(0.12, "slow_1p08V_125C")]
    shared = cell.share_limits(corners[::-1] if reverse else corners)
    assert [data.outputs[0].limit.load for data in shared] == [0.12, 0.12]
    assert {data.outputs[0].limit.corner for data in shared} == {"slow_1p08V_125C"}


def test_assembled_output_carries_its_limit():
    data = cell.assemble("AOI21_X1", ["A1", "A2", "B"], AOI21, TYPICAL, aoi21_results(False), 10.0)
    assert data.outputs[0].limit == Limit(LOADS[-1], TYPICAL.name, "no arc reaches the bound", False)
    assert "max_capacitance : 0.3;" in liberty.cell_group(data)


# MISSING AND GARBLED TABLES
@pytest.mark.parametrize("row, words", [
    (ACROSS[:-1], "6 values for 7 loads"),
    (ACROSS[:3] + [None] + ACROSS[4:], "empty or unreadable"),
    (ACROSS[:3] + [float("nan")] + ACROSS[4:], "empty or unreadable"),
    ([3.0] + ACROSS[1:], "already reaches"),
])
def test_missing_or_garbled_row_fails(row, words):
    with pytest.raises(CharacteriseError, match=words):
        liberty.output_limit([("tt", "Y rise from A", LOADS, row)])


def test_no_table_fails():
    with pytest.raises(CharacteriseError, match="no transition table"):
        liberty.output_limit([])


def test_output_with_arcs_and_no_limit_is_not_written():
    data = output_with(0.1, "tt")
    data.outputs[0].limit = None
    with pytest.raises(CharacteriseError, match="INV_X1 Y: no max_capacitance"):
        liberty.cell_group(data)


def test_output_without_arcs_has_no_limit():
    data = CellData("TIE", 5.0, outputs=[Output("HI", "1"), Output("LO", "0")])
    assert "max_capacitance" not in liberty.cell_group(data)


def test_liberty_without_a_transition_table_fails(cases):
    library = liberty.read(cases / "liberty_no_transition.lib")
    with pytest.raises(CharacteriseError, match="INV_X1 Y: 0 rise_transition tables"):
        liberty.read_curves(liberty.cell(library, "INV_X1"), "tt")


# THE COMMITTED LIBRARY
def committed():
    return {name: liberty.read(f"lib/cistack_{name}.lib") for name in CORNERS}


def timed_outputs(library):
    """(cell name, output pin name) of every output with arcs."""
    found = []
    for group in library.get_groups("cell"):
        for name, direction, _, _ in liberty.pins(group):
            if direction == "output" and liberty.timings(liberty.pin(group, name)):
                found.append((liberty.name(group), name))
    return found


def test_committed_limits_come_from_their_own_tables_at_both_corners():
    libraries = committed()
    assert timed_outputs(libraries["typ_1p20V_25C"])
    for cell_name, output in timed_outputs(libraries["typ_1p20V_25C"]):
        curves = [curve for name, library in libraries.items()
                  for curve in liberty.read_curves(liberty.cell(library, cell_name), name) if curve[1].startswith(f"{output} ")]
        expected = liberty.number(liberty.output_limit(curves).load)
        written = [liberty.attribute(liberty.pin(liberty.cell(library, cell_name), output), "max_capacitance") for library in libraries.values()]
        assert written == [expected, expected], cell_name


def test_committed_tables_leave_their_range_just_past_the_limit():
    libraries = committed()
    for cell_name, output in timed_outputs(libraries["typ_1p20V_25C"]):
        pin = liberty.pin(liberty.cell(libraries["typ_1p20V_25C"], cell_name), output)
        limit = float(liberty.attribute(pin, "max_capacitance"))
        last = max(liberty.grid(liberty.table(timing, "rise_transition"))[1][-1] for timing in liberty.timings(pin))
        reached = []
        for library in libraries.values():
            for timing in liberty.timings(liberty.pin(liberty.cell(library, cell_name), output)):
                for kind in ("rise_transition", "fall_transition"):
                    table = liberty.table(timing, kind)
                    assert liberty.name(table) == liberty.DELAY_TEMPLATE
                    assert liberty.lookup(table, BOUND, limit) <= BOUND + 1e-6
                    if limit < last:
                        reached.append(liberty.lookup(table, BOUND, limit + 0.001) > BOUND)
        # A limit at the last load is one that no table reaches, so nothing lies past it
        assert limit == last or any(reached), f"{cell_name} {output}: no table passes {BOUND} ns 1 fF past {limit} pF"
