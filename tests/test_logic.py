import itertools

import pytest

from stave.corners import StaveError
from stave.logic import evaluate


def test_chained_xor_is_parity():
    for a, b, c in itertools.product((0, 1), repeat=3):
        assert evaluate("A ^ B ^ C", {"A": a, "B": b, "C": c}) == a ^ b ^ c


def test_inversion_binds_to_its_operand():
    for a, b in itertools.product((0, 1), repeat=2):
        assert evaluate("!A ^ B", {"A": a, "B": b}) == (1 - a) ^ b
        assert evaluate("!(A & B)", {"A": a, "B": b}) == 1 - (a & b)


def test_majority():
    for values in itertools.product((0, 1), repeat=3):
        levels = dict(zip("ABC", values))
        assert evaluate("(A & B) | (A & C) | (B & C)", levels) == int(sum(values) >= 2)


def test_xor_binds_before_and_as_in_liberty():
    # A & B ^ C reads as A & (B ^ C)
    assert evaluate("A & B ^ C", {"A": 1, "B": 1, "C": 1}) == 0
    assert evaluate("A & B ^ C", {"A": 0, "B": 1, "C": 0}) == 0


@pytest.mark.parametrize("function", ["A & (B", "A &", "A $ B", ""])
def test_garbled_function_fails(function):
    with pytest.raises(StaveError):
        evaluate(function, {"A": 1, "B": 0})


def test_missing_level_fails():
    with pytest.raises(StaveError):
        evaluate("A & B", {"A": 1})
