"""Printed figures read back as numbers."""
import pytest

from tura.log_figures import FIGURE, FigureError, number


def test_figure_line():
    assert FIGURE.match("eye_height_mv = 221.64 ")[1] == "eye_height_mv"
    assert FIGURE.match("eye_height_mv = 221.64")[2] == "221.64"
    assert FIGURE.match("eye height = 3") is None
    assert FIGURE.match("eye_height_mv=221.64") is None


def test_known_values():
    printed = {"bits": "329", "height": "2.2164e2", "codes": "-3"}
    assert number(printed, "bits", whole=True) == 329
    assert number(printed, "height") == pytest.approx(221.64)
    assert number(printed, "codes", whole=True) == -3


@pytest.mark.parametrize("text, whole, message", [
    ("22l.6", False, "is no number"),
    ("", False, "is no number"),
    ("nan", False, "not a finite number"),
    ("inf", True, "not a whole number"),
    ("3.5", True, "not a whole number"),
])
def test_bad_values_fail(text, whole, message):
    with pytest.raises(FigureError, match=message):
        number({"figure": text}, "figure", whole=whole)


def test_missing_figure_fails():
    with pytest.raises(KeyError):
        number({}, "bits")
