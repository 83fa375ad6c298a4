# ------------------------------------------------------------------------------
# test_figures.py      Tests of the count error and worst figure
# ------------------------------------------------------------------------------

import pytest

from meas import MeasError, count_error_pct, parse_figure, worst


def test_count_error_known():
    assert count_error_pct(97, 100) == pytest.approx(3.0)
    assert count_error_pct(103, 100) == pytest.approx(3.0)  # the sign of the miss does not matter
    assert count_error_pct(300, 200) == pytest.approx(50.0)  # relative to the rule's count, not the dout count


@pytest.mark.parametrize("expected", [0, -5, float("nan")])
def test_count_error_bad_expected_fails(expected):
    with pytest.raises(MeasError, match="expected"):
        count_error_pct(10, expected)


@pytest.mark.parametrize("values", [{"dmin": 12.5, "dmax": 15.0}, {"dmax": 15.0, "dmin": 12.5}])
def test_worst_both_orders(values):
    assert worst(values, "max") == ("dmax", 15.0)
    assert worst(values, "min") == ("dmin", 12.5)


def test_worst_bad_value_fails():
    with pytest.raises(MeasError, match="not a finite"):
        worst({"a": 1.0, "b": float("nan")})
    with pytest.raises(MeasError, match="no values"):
        worst({})


def test_parse_figure():
    text = "trim: code 0\npixel_dead_ns = 2.13548\nother = 1\n"
    assert parse_figure(text, "pixel_dead_ns") == pytest.approx(2.13548)


@pytest.mark.parametrize("text,match", [
    ("nothing here\n", "found 0"),
    ("pixel_dead_ns = 2.1\npixel_dead_ns = 2.2\n", "found 2"),
    ("pixel_dead_ns = 2.1x\n", "garbled"),
    ("pixel_dead_ns = nan\n", "not finite"),
])
def test_parse_figure_fails(text, match):
    with pytest.raises(MeasError, match=match):
        parse_figure(text, "pixel_dead_ns")
