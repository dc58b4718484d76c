import re

import pytest

from cistack import logic, schematic
from cistack.cells import CELLS

AOI21 = "!((A1&A2)|B)"
AOI22 = "!((A1&A2)|(B1&B2))"


def test_function_gives_the_truth_table():
    function = logic.Expression(AOI21)
    table = [function.value(state) for state in logic.states(["A1", "A2", "B"])]
    assert table == [1, 0, 1, 0, 1, 0, 0, 0]
    assert logic.Expression("A^B").value({"A": 1, "B": 1}) == 0
    assert logic.Expression("!A & 1 | 0").value({"A": 0}) == 1


@pytest.mark.parametrize("text, words", [
    ("A &", "ends too soon"),
    ("(A", "ends too soon"),
    ("A B", "'B' is left over"),
    ("A % B", "'%' is not an operator"),
    ("", "empty"),
    ("& A", "nothing before it"),
])
def test_garbled_function_fails(text, words):
    with pytest.raises(logic.LogicError, match=re.escape(words)):
        logic.Expression(text)


def test_aoi22_pin_has_three_side_states():
    found = logic.side_states(logic.Expression(AOI22), ["A1", "A2", "B1", "B2"], "A1")
    assert [side for side, _ in found] == [{"A2": 1, "B1": 0, "B2": 0}, {"A2": 1, "B1": 0, "B2": 1}, {"A2": 1, "B1": 1, "B2": 0}]
    assert {sense for _, sense in found} == {"negative_unate"}


@pytest.mark.parametrize("name, counts", [("AOI22_X1", {"A1": 3, "A2": 3, "B1": 3, "B2": 3}),
                                          ("OAI211_X1", {"A1": 1, "A2": 1, "B": 3, "C": 3})])
def test_complex_gates_of_the_table_have_their_side_states(name, counts):
    function = logic.Expression(CELLS[name].functions["Y"])
    assert {pin: len(logic.side_states(function, list(counts), pin)) for pin in counts} == counts


def test_oai211_pin_a1_has_its_one_state():
    found = logic.side_states(logic.Expression(CELLS["OAI211_X1"].functions["Y"]), ["A1", "A2", "B", "C"], "A1")
    assert found == [({"A2": 0, "B": 1, "C": 1}, "negative_unate")]


def test_inverter_pin_has_one_side_state():
    assert logic.side_states(logic.Expression("!A"), ["A"], "A") == [({}, "negative_unate")]


def test_exclusive_or_has_both_senses():
    found = logic.side_states(logic.Expression("A^B"), ["A", "B"], "A")
    assert found == [({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")]


@pytest.mark.parametrize("text, pin, words", [
    ("A | !A", "A", "A never switches the output"),
    ("A & !A", "A", "A never switches the output"),
    ("!A", "B", "B never switches the output"),
    ("!A", "C", "C is not an input"),
    ("!(A&C)", "A", "C is not an input"),
])
def test_function_without_a_side_state_fails(text, pin, words):
    with pytest.raises(logic.LogicError, match=words):
        logic.side_states(logic.Expression(text), ["A", "B"], pin)


def test_conditions_name_every_side_input():
    side = {"A1": 0, "A2": 1}
    assert logic.when(side) == "!A1&A2"
    assert logic.sdf_cond(side) == "A1 == 1'b0 && A2 == 1'b1"
    assert logic.Expression(logic.when(side)).value(side) == 1


def test_cell_table_functions_name_only_schematic_inputs():
    for name, cell in CELLS.items():
        inputs = schematic.read(f"cells/{name}.spice").pins("INPUT")
        for output, text in cell.functions.items():
            # A flip-flop's output is its stored state, which its clock and next state reach
            names = {"IQ"} if cell.sequential else set(inputs)
            assert set(logic.Expression(text).names) <= names, f"{name} {output}"
        if cell.sequential:
            assert {cell.clock, *logic.Expression(cell.next_state).names} == set(inputs), name


def test_constants_become_verilog_literals_and_names_keep_their_digits():
    assert logic.Expression("1").verilog() == "1'b1"
    assert logic.Expression("!(A1&0)|B2").verilog() == "~(A1&1'b0)|B2"


def test_kit_operators_read_as_and_and_or():
    kit, ours = logic.Expression("!((A1*A2)+B1)"), logic.Expression("!((A1&A2)|B1)")
    for state in logic.states(["A1", "A2", "B1"]):
        assert kit.value(state) == ours.value(state)
    with pytest.raises(logic.LogicError, match="'-' is not an operator"):
        logic.Expression("A-B")
