# ---------------------------------------------------------------------------
# test_function.py   Liberty function parsing
# ---------------------------------------------------------------------------
import pytest

from impact_scan.errors import ScanError
from impact_scan.function import Function


def test_a21oi_function_matches_its_truth_table():
    function = Function("!((A1*A2)+B1)")
    for a1 in (0, 1):
        for a2 in (0, 1):
            for b1 in (0, 1):
                assert function({"A1": a1, "A2": a2, "B1": b1}) == 1 - ((a1 & a2) | b1)


def test_operators_and_precedence():
    assert Function("A B + C")({"A": 1, "B": 0, "C": 1}) == 1
    assert Function("A' & B")({"A": 0, "B": 1}) == 1
    assert Function("A | B ^ C")({"A": 0, "B": 1, "C": 1}) == 0
    assert Function("(!S*A0)+(S*A1)")({"S": 1, "A0": 1, "A1": 0}) == 0


def test_function_lists_its_pins_in_order():
    assert Function("!((A1*A2)+B1)").pins() == ["A1", "A2", "B1"]


@pytest.mark.parametrize("text", ["", "(A*B", "A*", "A $ B", "A B)"])
def test_garbled_function_is_an_error(text):
    with pytest.raises(ScanError):
        Function(text)


def test_missing_pin_value_is_an_error():
    with pytest.raises(ScanError, match="no value for pin B"):
        Function("A*B")({"A": 1})
