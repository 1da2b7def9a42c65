# ----------------------------------------------------------------------
# test_char_logic.py    Liberty functions and the arcs they give
# ----------------------------------------------------------------------
import itertools
from pathlib import Path

import pytest

from vorsa.char import logic, plan
from vorsa.char.logic import Arc
from vorsa.errors import VorsaError
from vorsa.function import Function


def truth_table(function, pins):
    return [function.value(dict(zip(pins, levels))) for levels in itertools.product((0, 1), repeat=len(pins))]


def expected_table(rule, pins):
    return [int(rule(*levels)) for levels in itertools.product((0, 1), repeat=len(pins))]


# ----------------------------------------------------------------------
# Functions
# ----------------------------------------------------------------------
@pytest.mark.parametrize("text, pins, rule", [
    ("!A", "A", lambda a: not a),
    ("!(A&B)", "AB", lambda a, b: not (a and b)),
    ("A*B+C", "ABC", lambda a, b, c: (a and b) or c),
    ("A'", "A", lambda a: not a),
    ("A B", "AB", lambda a, b: a and b),
    ("(A^B)", "AB", lambda a, b: a != b),
    ("A|B'", "AB", lambda a, b: a or not b),
    ("!(A) ", "A", lambda a: not a),
])
def test_truth_table(text, pins, rule):
    function = Function(text)
    assert function.names == sorted(pins)
    assert truth_table(function, pins) == expected_table(rule, pins)


@pytest.mark.parametrize("text, rule", [
    ("A^B*C", lambda a, b, c: (a != b) and c),
    ("A*B^C", lambda a, b, c: a and (b != c)),
])
def test_xor_binds_before_and(text, rule):
    assert truth_table(Function(text), "ABC") == expected_table(rule, "ABC")


@pytest.mark.parametrize("text, message", [
    ("A&", "ends too early"),
    ("(A", "missing \\)"),
    ("A)", "unexpected '\\)'"),
    ("&", "unexpected '&'"),
    ("", "ends too early"),
])
def test_garbled_function(text, message):
    with pytest.raises(VorsaError, match=message):
        Function(text)


def test_value_needs_every_pin():
    with pytest.raises(VorsaError, match="needs pin B"):
        Function("A&B").value({"A": 1})


# ----------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------
def test_inverter_arc():
    assert logic.arcs(("A",), {"Y": "!A"}) == [Arc("Y", "A", "negative_unate", ((),))]


def test_nand2_arcs():
    assert logic.arcs(("A", "B"), {"Y": "!(A&B)"}) == [
        Arc("Y", "A", "negative_unate", ((("B", 1),),)),
        Arc("Y", "B", "negative_unate", ((("A", 1),),)),
    ]


def test_or2_arcs():
    assert logic.arcs(("A", "B"), {"Y": "A|B"}) == [
        Arc("Y", "A", "positive_unate", ((("B", 0),),)),
        Arc("Y", "B", "positive_unate", ((("A", 0),),)),
    ]


def test_function_names_no_input():
    with pytest.raises(VorsaError, match="function of Y names B, which are no inputs"):
        logic.arcs(("A",), {"Y": "!(A&B)"})


def test_xor_not_unate():
    target = plan.Target("HVXOR2_X1", Path("xor.sp"), ("A", "B", "Y", "VDD", "VSS"), ("A", "B"),
                         {"Y": "(A^B)"}, 10.0, (0.1,), (0.01,))
    with pytest.raises(VorsaError, match="not unate"):
        target.arcs()
