# ------------------------------------------------------------------------------
# test_logic.py    Liberty functions, their arcs and Verilog forms
# ------------------------------------------------------------------------------

import pytest

from adroit.characterise import logic
from adroit.characterise.logic import Arc


def table(text, names):
    """The function's output in every input state, from all zeros upwards."""
    function = logic.parse(text)
    return [logic.evaluate(function, state) for state in logic.states(names)]


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, names, outputs", [
    ("!A",          ["A"],           [1, 0]),
    ("A&B",         ["A", "B"],      [0, 0, 0, 1]),
    ("A|B",         ["A", "B"],      [0, 1, 1, 1]),
    ("A^B",         ["A", "B"],      [0, 1, 1, 0]),
    ("!(A&B)",      ["A", "B"],      [1, 1, 1, 0]),
    (" (A | B) & !C ", ["A", "B", "C"], [0, 0, 1, 0, 1, 0, 1, 0]),
    ("A|B&C",       ["A", "B", "C"], [0, 0, 0, 1, 1, 1, 1, 1]),
    ("!!A",         ["A"],           [0, 1]),
    ("A&1",         ["A"],           [0, 1]),
    ("A|0",         ["A"],           [0, 1]),
])
def test_good_function_evaluates(text, names, outputs):
    assert table(text, names) == outputs


def test_verilog_and_liberty_forms():
    function = logic.parse("!(A&B)|C^1")
    assert logic.verilog(function) == "(~(A & B) | (C ^ 1'b1))"
    assert logic.liberty(function) == "(!(A&B)|(C^1))"
    assert logic.parse(logic.liberty(function)) == function


@pytest.mark.parametrize("text, message", [
    ("",       "an empty function"),
    ("   ",    "an empty function"),
    ("A&",     "ends early"),
    ("!",      "ends early"),
    ("&A",     "& where a pin was expected"),
    ("A||B",   r"\| where a pin was expected"),
    ("(A&B",   "unclosed bracket"),
    ("A&B)",   r"unexpected '\)'"),
    ("A B",    "unexpected 'B'"),
    ("A$B",    r"can't read from '\$B'"),
    ("A+B",    r"can't read from '\+B'"),
])
def test_bad_function_fails(text, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.parse(text)


def test_evaluation_without_a_pin_level_fails():
    with pytest.raises(logic.LogicError, match="no level given for B"):
        logic.evaluate(logic.parse("A&B"), {"A": 1})


def test_xor_binds_tighter_than_and():
    assert logic.parse("A&B^C") == logic.parse("A&(B^C)")


# ------------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------------

def test_arc_of_an_inverter():
    assert logic.arcs({"Y": logic.parse("!A")}, ["A"]) == [Arc("A", "Y", "negative_unate", (((), "fall"),))]


def test_arcs_of_and_need_the_other_input_high():
    assert logic.arcs({"Y": logic.parse("A&B")}, ["A", "B"]) == [
        Arc("A", "Y", "positive_unate", (((("B", 1),), "rise"),)),
        Arc("B", "Y", "positive_unate", (((("A", 1),), "rise"),)),
    ]


def test_arc_of_xor_is_non_unate_with_two_side_states():
    found = logic.arcs({"Y": logic.parse("A^B")}, ["A", "B"])
    assert found[0] == Arc("A", "Y", "non_unate", (((("B", 0),), "rise"), ((("B", 1),), "fall")))
    assert [arc.related for arc in found] == ["A", "B"]


def test_input_that_cannot_move_the_output_has_no_arc():
    found = logic.arcs({"Y": logic.parse("A|(B&!B)")}, ["A", "B"])
    assert [arc.related for arc in found] == ["A"]


def test_function_naming_a_pin_that_is_no_input_fails():
    with pytest.raises(logic.LogicError, match="function of Y names C, which is no input"):
        logic.arcs({"Y": logic.parse("A&C")}, ["A", "B"])
