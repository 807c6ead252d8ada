# ----------------------------------------------------------------------
# test_function.py
# Liberty expressions: precedence, spellings, garbled input
# ----------------------------------------------------------------------

import pytest

from plinth.liberty.function import Expression, ExpressionError, assignments


def table(text, pins):
    expression = Expression(text)
    return [expression(values) for values in assignments(pins)]


def truth(rule, pins):
    return [int(bool(rule(**values))) for values in assignments(pins)]


# ----------------------------------------------------------------------
# Precedence: ! then ^ then & then |
# ----------------------------------------------------------------------

PRECEDENCE = [
    ("!A^B",      lambda A, B, C: (not A) ^ B),
    ("A^B&C",     lambda A, B, C: (A ^ B) & C),
    ("C&A^B",     lambda A, B, C: C & (A ^ B)),
    ("A&B|C",     lambda A, B, C: (A & B) | C),
    ("A|B&C",     lambda A, B, C: A | (B & C)),
    ("A^B|C",     lambda A, B, C: (A ^ B) | C),
    ("!A&B",      lambda A, B, C: (not A) & B),
    ("!(A&B)|C",  lambda A, B, C: (not (A & B)) | C),
    ("A|B^C&A",   lambda A, B, C: A | ((B ^ C) & A)),
]


@pytest.mark.parametrize("text, rule", PRECEDENCE)
def test_precedence(text, rule):
    assert table(text, ["A", "B", "C"]) == truth(rule, ["A", "B", "C"])


# ----------------------------------------------------------------------
# Spellings
# ----------------------------------------------------------------------

SPELLINGS = [
    ("A*B",        lambda A, B, C: A & B),
    ("A&B",        lambda A, B, C: A & B),
    ("A B",        lambda A, B, C: A & B),
    ("A(B+C)",     lambda A, B, C: A & (B | C)),
    ("A !B",       lambda A, B, C: A & (not B)),
    ("(A)(B)",     lambda A, B, C: A & B),
    ("A+B",        lambda A, B, C: A | B),
    ("A|B",        lambda A, B, C: A | B),
    ("A^B",        lambda A, B, C: A ^ B),
    ("!A",         lambda A, B, C: not A),
    ("A'",         lambda A, B, C: not A),
    ("A''",        lambda A, B, C: A),
    ("(A+B)'",     lambda A, B, C: not (A | B)),
    ("A' B",       lambda A, B, C: (not A) & B),
    ("!A'",        lambda A, B, C: A),
    ("A B + C",    lambda A, B, C: (A & B) | C),
    ("  A  *  B ", lambda A, B, C: A & B),
]


@pytest.mark.parametrize("text, rule", SPELLINGS)
def test_spelling(text, rule):
    assert table(text, ["A", "B", "C"]) == truth(rule, ["A", "B", "C"])


@pytest.mark.parametrize("text, expected", [
    ("1", [1, 1]), ("0", [0, 0]), ("!0", [1, 1]), ("0'", [1, 1]),
    ("A*1", [0, 1]), ("A*0", [0, 0]), ("A+1", [1, 1]), ("A+0", [0, 1]), ("A^1", [1, 0]),
])
def test_constants(text, expected):
    assert [Expression(text)(values) for values in ({"A": 0}, {"A": 1})] == expected


def test_pins_in_order_of_first_use():
    assert Expression("!((A1*A2)+(B1*B2)+C1)").pins() == ["A1", "A2", "B1", "B2", "C1"]
    assert Expression("B & A | B").pins() == ["B", "A"]


def test_bus_pin_name():
    assert Expression("!D[0] & D[1]")({"D[0]": 0, "D[1]": 1}) == 1


# ----------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "", "   ", "(A+B", "((A)", "A+B)", "()", "A+", "+A", "A**B", "A||B", "A^", "!", "'A",
    "A $ B", "A & (B | )",
])
def test_garbled_expression_raises(text):
    with pytest.raises(ExpressionError):
        Expression(text)


@pytest.mark.parametrize("values, missing", [({"A": 0}, "B"), ({"A": 1}, "B"), ({}, "A")])
def test_missing_pin_value_raises(values, missing):
    # A is 0 in one case: the AND is false either way, yet B must be given
    with pytest.raises(ExpressionError, match=f"no value for pin {missing}"):
        Expression("A & B")(values)
