import pytest

import char_support  # noqa: F401
from char.function import Function, FunctionError, condition, conditions


# BROKEN TEXT
def test_empty_function_fails():
    for text in ("", "   "):
        with pytest.raises(FunctionError, match="function is empty"):
            Function(text)


@pytest.mark.parametrize("text, words", [
    ("A &", ["'A &'", "ends too early"]),
    ("A ^", ["'A ^'", "ends too early"]),
    ("!", ["'!'", "ends too early"]),
    ("(A & B", ["'(A & B'", "ends too early"]),
    ("((A) ^ B", ["'((A) ^ B'", "ends too early"]),
    ("(A ^ B (", ["'(A ^ B ('", "')' expected"]),
    ("A & B)", ["'A & B)'", "unexpected ')'"]),
    ("()", ["'()'", "unexpected ')'"]),
    ("A & & B", ["'A & & B'", "unexpected '&'"]),
    ("A B", ["'A B'", "unexpected 'B'"]),
    ("A $ B", ["'A $ B'", "cannot read '$ B'"]),
    ("A + B", ["'A + B'", "cannot read '+ B'"]),
    ("A' ^ B", ["'A' ^ B'", "cannot read"]),
    ("1 ^ A", ["'1 ^ A'", "cannot read '1 ^ A'"]),
])
def test_broken_function_names_its_text(text, words):
    with pytest.raises(FunctionError) as caught:
        Function(text)
    message = str(caught.value)
    for word in words:
        assert word in message, f"{text!r}: '{word}' not in: {message}"


def test_missing_pin_value_names_the_pin():
    with pytest.raises(FunctionError, match="no value for B"):
        Function("A ^ B")({"A": 1})


# VALUES
@pytest.mark.parametrize("text, table", [
    ("A ^ B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("A & !B", {(0, 0): 0, (0, 1): 0, (1, 0): 1, (1, 1): 0}),
    ("A | B & !A", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1}),
    ("A ^ B & B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("!(A | B)", {(0, 0): 1, (0, 1): 0, (1, 0): 0, (1, 1): 0}),
])
def test_truth_table(text, table):
    function = Function(text)
    assert function.inputs == ["A", "B"]
    for (a, b), value in table.items():
        assert function({"A": a, "B": b}) == value, f"{text} at A={a} B={b}"


def test_xor_as_sum_of_minterms():
    assert Function("A ^ B").liberty() == "(!A&B) | (A&!B)"
    assert Function("A ^ B").liberty(["B", "A"]) == "(!B&A) | (B&!A)"


def test_constant_functions():
    assert Function("A & !A").liberty() == "0"
    assert Function("A | !A").liberty() == "1"


def test_conditions():
    assert condition({}) == "1"
    assert condition({"B": 0, "C": 1}) == "!B&C"
    assert conditions([{"B": 1}]) == "B"
    assert conditions([{"B": 0, "C": 0}, {"B": 1, "C": 1}]) == "(!B&!C) | (B&C)"


# SIDE STATES
@pytest.mark.parametrize("text, pin, positive, negative, hidden", [
    ("A ^ B", "A", [{"B": 0}], [{"B": 1}], []),
    ("A ^ B", "B", [{"A": 0}], [{"A": 1}], []),
    ("A & !B", "A", [{"B": 0}], [], [{"B": 1}]),
    ("A & !B", "B", [], [{"A": 1}], [{"A": 0}]),
    ("A ^ B ^ C", "A",
     [{"B": 0, "C": 0}, {"B": 1, "C": 1}], [{"B": 0, "C": 1}, {"B": 1, "C": 0}], []),
    ("A ^ B ^ C", "B",
     [{"A": 0, "C": 0}, {"A": 1, "C": 1}], [{"A": 0, "C": 1}, {"A": 1, "C": 0}], []),
    ("A ^ B ^ C", "C",
     [{"A": 0, "B": 0}, {"A": 1, "B": 1}], [{"A": 0, "B": 1}, {"A": 1, "B": 0}], []),
])
def test_sensitive_states(text, pin, positive, negative, hidden):
    assert Function(text).sensitive_states(pin) == (positive, negative, hidden)


def test_sensitive_states_follow_the_pin_order():
    positive, negative, hidden = Function("A ^ B ^ C").sensitive_states("A", ["C", "A", "B"])
    assert [list(side) for side in positive + negative] == [["C", "B"]] * 4
    assert positive == [{"C": 0, "B": 0}, {"C": 1, "B": 1}]
    assert negative == [{"C": 0, "B": 1}, {"C": 1, "B": 0}]
    assert hidden == []
