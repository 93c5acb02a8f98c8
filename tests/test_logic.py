# ----------------------------------------------------------------------------
# test_logic.py
# Tests for Liberty functions and arc sensitisation
# ----------------------------------------------------------------------------

import itertools

import pytest

from dovet.characterise.logic import (LogicError, Sensitisation, SideState, arc_sense,
                         parse_function, sensitising_states)


def truth_table(text, names):
    function = parse_function(text)
    return [function.evaluate(dict(zip(names, levels)))
            for levels in itertools.product((0, 1), repeat=len(names))]


def reference_table(rule, count):
    return [bool(rule(*levels)) for levels in itertools.product((0, 1), repeat=count)]


# ----------------------------------------------------------------------------
# Parsing and evaluation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, rule", [
    ("A & B",   lambda a, b: a and b),
    ("A * B",   lambda a, b: a and b),
    ("A B",     lambda a, b: a and b),
    ("A | B",   lambda a, b: a or b),
    ("A + B",   lambda a, b: a or b),
    ("A ^ B",   lambda a, b: a != b),
    ("!A",      lambda a, b: not a),
    ("A'",      lambda a, b: not a),
    ("A''",     lambda a, b: a),
    ("!A'",     lambda a, b: a),
    ("(A&B)'",  lambda a, b: not (a and b)),
    ("A' B'",   lambda a, b: not a and not b),
    ("A !B",    lambda a, b: a and not b),
    ("(A)(B)",  lambda a, b: a and b),
    ('"A" & B', lambda a, b: a and b),
    ("A & 1",   lambda a, b: a),
    ("A & 0",   lambda a, b: False),
    ("A | 1",   lambda a, b: True),
    ("B + 0",   lambda a, b: b),
    ("!(A|B)",  lambda a, b: not (a or b)),
])
def test_two_input_functions(text, rule):
    assert truth_table(text, ["A", "B"]) == reference_table(rule, 2)


@pytest.mark.parametrize("text, rule", [
    # AND binds tighter than XOR, XOR tighter than OR
    ("A | B & C",   lambda a, b, c: a or (b and c)),
    ("A & B | C",   lambda a, b, c: (a and b) or c),
    ("A ^ B & C",   lambda a, b, c: (a != b) and c),
    ("A & B ^ C",   lambda a, b, c: a and (b != c)),
    ("A | B ^ C",   lambda a, b, c: a or (b != c)),
    ("A ^ B | C",   lambda a, b, c: (a != b) or c),
    ("A B + C",     lambda a, b, c: (a and b) or c),
    ("A (B + C)",   lambda a, b, c: a and (b or c)),
    ("!A & B",      lambda a, b, c: (not a) and b),
    ("A B' + C",    lambda a, b, c: (a and not b) or c),
    ("(A^B)^C",     lambda a, b, c: (a + b + c) % 2 == 1),
])
def test_three_input_precedence(text, rule):
    assert truth_table(text, ["A", "B", "C"]) == reference_table(rule, 3)


def test_constant_functions():
    assert parse_function("1").evaluate({}) is True
    assert parse_function("0").evaluate({}) is False
    assert parse_function("!0").evaluate({}) is True
    assert parse_function("1").variables == ()


def test_variables_sorted_and_unique():
    function = parse_function("C & A | B & !A | A1_x")
    assert function.variables == ("A", "A1_x", "B", "C")


def test_text_form_shows_grouping():
    assert str(parse_function("!(A B)+C'")) == "(!(A&B)|!C)"
    assert str(parse_function("A | B ^ C & 1")) == "(A|((B^C)&1))"


def test_evaluate_missing_variable():
    with pytest.raises(LogicError, match="B"):
        parse_function("A & B").evaluate({"A": 1})


def test_evaluate_accepts_bool_levels():
    assert parse_function("A & !B").evaluate({"A": True, "B": False}) is True


def test_evaluate_rejects_bad_level():
    with pytest.raises(LogicError):
        parse_function("A & B").evaluate({"A": 1, "B": 2})


@pytest.mark.parametrize("text, position", [
    ("A &",   3),
    ("(A",    2),
    ("A ) B", 2),
    ("A $ B", 2),
    ("",      0),
    ("A & | B", 4),
    ("A ^",   3),
    ("!",     1),
    ("()",    1),
    ('"A',    0),
    ("2 & A", 0),
])
def test_garbled_functions_raise(text, position):
    with pytest.raises(LogicError) as error:
        parse_function(text)
    assert f"'{text}'" in str(error.value)
    assert f"position {position}" in str(error.value)


# ----------------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------------

def test_side_state_text():
    state = SideState((("B2", 0), ("A2", 1), ("B1", 0)))
    assert state.levels == (("A2", 1), ("B1", 0), ("B2", 0))
    assert state.when() == "A2&!B1&!B2"
    assert state.label() == "A2=1 B1=0 B2=0"
    assert state.as_dict() == {"A2": 1, "B1": 0, "B2": 0}


def test_empty_side_state_text():
    state = SideState(())
    assert state.when() == ""
    assert state.label() == "-"
    assert state.as_dict() == {}


def test_side_state_equality_ignores_given_order():
    assert SideState((("B", 1), ("A", 0))) == SideState((("A", 0), ("B", 1)))


# ----------------------------------------------------------------------------
# Sensitisation
# ----------------------------------------------------------------------------

def test_inverter():
    found = sensitising_states(parse_function("!A"), ["A"], "A")
    assert found == [Sensitisation(SideState(()), "negative_unate")]
    assert arc_sense(found) == "negative_unate"


def test_buffer():
    found = sensitising_states(parse_function("A"), ["A"], "A")
    assert [item.sense for item in found] == ["positive_unate"]
    assert arc_sense(found) == "positive_unate"


def test_nand2():
    function = parse_function("!(A&B)")
    for pin, other in (("A", "B"), ("B", "A")):
        found = sensitising_states(function, ["A", "B"], pin)
        assert found == [Sensitisation(SideState(((other, 1),)), "negative_unate")]
        assert found[0].state.when() == other
        assert arc_sense(found) == "negative_unate"


A222OI_INPUTS = ["A1", "A2", "B1", "B2", "C1", "C2"]


@pytest.mark.parametrize("pin", A222OI_INPUTS)
def test_a222oi_each_input(pin):
    function = parse_function("!((A1&A2)|(B1&B2)|(C1&C2))")
    found = sensitising_states(function, A222OI_INPUTS, pin)
    assert len(found) == 9
    assert {item.sense for item in found} == {"negative_unate"}
    assert arc_sense(found) == "negative_unate"
    assert len({item.state for item in found}) == 9


def test_a222oi_state_order():
    function = parse_function("!((A1&A2)|(B1&B2)|(C1&C2))")
    whens = [item.state.when() for item in sensitising_states(function, A222OI_INPUTS, "A1")]
    assert whens[0] == "A2&!B1&!B2&!C1&!C2"
    assert whens[1] == "A2&!B1&!B2&!C1&C2"
    assert whens[2] == "A2&!B1&!B2&C1&!C2"
    assert whens[3] == "A2&!B1&B2&!C1&!C2"
    assert whens[8] == "A2&B1&!B2&C1&!C2"


def test_a222oi_sum_of_products_form_agrees():
    # the same cell written as a sum of products, as a kit file gives it
    products = ("(!A1&!B1&!C1) | (!A1&!B1&!C2) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | "
                "(!A1&!B2&!C2) | (!A2&!B1&!C2) | (!A2&!B2&!C1) | (!A2&!B2&!C2)")
    factored = "!((A1&A2)|(B1&B2)|(C1&C2))"
    assert truth_table(products, A222OI_INPUTS) == truth_table(factored, A222OI_INPUTS)
    for pin in A222OI_INPUTS:
        assert (sensitising_states(parse_function(products), A222OI_INPUTS, pin)
                == sensitising_states(parse_function(factored), A222OI_INPUTS, pin))


def test_full_adder_sum_is_binate():
    function = parse_function("(A^B)^CIN")
    found = sensitising_states(function, ["A", "B", "CIN"], "A")
    assert [(item.state.label(), item.sense) for item in found] == [
        ("B=0 CIN=0", "positive_unate"),
        ("B=0 CIN=1", "negative_unate"),
        ("B=1 CIN=0", "negative_unate"),
        ("B=1 CIN=1", "positive_unate"),
    ]
    assert arc_sense(found) == "non_unate"
    for pin in ("B", "CIN"):
        assert arc_sense(sensitising_states(function, ["A", "B", "CIN"], pin)) == "non_unate"


def test_order_follows_given_inputs():
    function = parse_function("!(A & (B | C))")
    by_name   = sensitising_states(function, ["A", "B", "C"], "A")
    by_layout = sensitising_states(function, ["A", "C", "B"], "A")
    assert [item.state.label() for item in by_name] == ["B=0 C=1", "B=1 C=0", "B=1 C=1"]
    assert [item.state.label() for item in by_layout] == ["B=1 C=0", "B=0 C=1", "B=1 C=1"]


def test_input_outside_function_doubles_states():
    found = sensitising_states(parse_function("!A"), ["A", "B"], "A")
    assert [item.state.label() for item in found] == ["B=0", "B=1"]


def test_pin_without_effect_has_no_states():
    assert sensitising_states(parse_function("A | 1"), ["A"], "A") == []


def test_pin_not_among_inputs():
    with pytest.raises(LogicError, match="C"):
        sensitising_states(parse_function("A & B"), ["A", "B"], "C")


def test_function_variable_not_among_inputs():
    with pytest.raises(LogicError, match="B"):
        sensitising_states(parse_function("A & B"), ["A"], "A")


def test_repeated_input():
    with pytest.raises(LogicError):
        sensitising_states(parse_function("A & B"), ["A", "B", "A"], "A")


def test_arc_sense_mixed_and_empty():
    positive = Sensitisation(SideState((("B", 0),)), "positive_unate")
    negative = Sensitisation(SideState((("B", 1),)), "negative_unate")
    assert arc_sense([positive, positive]) == "positive_unate"
    assert arc_sense([negative]) == "negative_unate"
    assert arc_sense([positive, negative]) == "non_unate"
    with pytest.raises(LogicError):
        arc_sense([])


# ----------------------------------------------------------------------------
# Sum of products
# ----------------------------------------------------------------------------

def states_of(text: str) -> list:
    """Side states from minterms such as '10 01' over pins A and B."""
    return [SideState(tuple(zip(("A", "B", "C"), map(int, word)))) for word in text.split()]


@pytest.mark.parametrize("minterms, expected", [
    ("00 11", "(!A&!B) | (A&B)"),
    ("10 11", "A"),
    ("000 001 011 111", "(!A&!B) | (B&C)"),
    ("00 01 10 11", "1"),
    ("101", "A&!B&C"),
])
def test_sum_of_products_by_hand(minterms, expected):
    from dovet.characterise.logic import sum_of_products
    assert sum_of_products(states_of(minterms)) == expected


@pytest.mark.parametrize("minterms", ["000 001 011 111 110 100", "000 010 011 111 101 100"])
def test_sum_of_products_holds_in_its_states_alone(minterms):
    # a cyclic cover, whose three products hold in exactly the six states
    from dovet.characterise.logic import parse_function, sum_of_products
    states = states_of(minterms)
    function = parse_function(sum_of_products(states))
    wanted = {state.levels for state in states}
    for levels in itertools.product((0, 1), repeat=3):
        given = dict(zip(("A", "B", "C"), levels))
        assert function.evaluate(given) == (tuple(sorted(given.items())) in wanted)
    assert sum_of_products(states).count("|") == 2


def test_sum_of_products_refuses_no_state_and_other_pins():
    from dovet.characterise.logic import sum_of_products
    with pytest.raises(LogicError, match="no side state"):
        sum_of_products([])
    with pytest.raises(LogicError, match="other pins"):
        sum_of_products([SideState((("A", 1),)), SideState((("B", 1),))])
    with pytest.raises(LogicError, match="without pins"):
        sum_of_products([SideState(())])
