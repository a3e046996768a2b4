import math
import re

import numpy as np
import pytest

from rfmeas import MeasurementError, worst


@pytest.mark.parametrize(
    "values",
    [
        {"tt": 14.2, "ss": 12.9, "ff": 15.1},
        {"ff": 15.1, "ss": 12.9, "tt": 14.2},
    ],
)
def test_minimum_limit_picks_lowest(values):
    assert worst(values, "min") == ("ss", 12.9)


@pytest.mark.parametrize(
    "values",
    [
        {"tt": -12.0, "ss": -9.8, "ff": -14.5},
        {"ff": -14.5, "ss": -9.8, "tt": -12.0},
    ],
)
def test_maximum_limit_picks_highest(values):
    assert worst(values, "max") == ("ss", -9.8)


def test_two_corners_both_orders():
    assert worst({"a": 1.0, "b": 2.0}, "min") == ("a", 1.0)
    assert worst({"b": 2.0, "a": 1.0}, "min") == ("a", 1.0)
    assert worst({"a": 1.0, "b": 2.0}, "max") == ("b", 2.0)
    assert worst({"b": 2.0, "a": 1.0}, "max") == ("b", 2.0)


def test_bad_input():
    with pytest.raises(MeasurementError, match="no corner values"):
        worst({}, "min")
    with pytest.raises(MeasurementError, match="corner ff has no valid value"):
        worst({"tt": 1.0, "ff": math.nan}, "max")
    with pytest.raises(MeasurementError, match="kind must be"):
        worst({"tt": 1.0}, "lowest")


@pytest.mark.parametrize("kind", ["min", "max"])
@pytest.mark.parametrize("bad", [math.inf, -math.inf, math.nan, None, "12.9", True])
def test_non_finite_or_non_numeric_corner_is_refused(bad, kind):
    # inf would win a max pick and -inf a min pick, so both are refused
    message = rf"corner ss has no valid value \({re.escape(repr(bad))}\)"
    for values in (
        {"ss": bad, "tt": 14.2, "ff": 15.1},
        {"tt": 14.2, "ff": 15.1, "ss": bad},
    ):
        with pytest.raises(MeasurementError, match=message):
            worst(values, kind)


def test_numpy_values_are_accepted():
    values = {"tt": np.float64(14.2), "ss": np.float32(12.5), "ff": np.int64(15)}
    assert worst(values, "min") == ("ss", 12.5)
    assert worst(values, "max") == ("ff", 15)
