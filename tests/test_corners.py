import math

import pytest

from brusar import corners
from brusar.corners import CornerError
from brusar.spec import Bound


# WORST OF ONE FIGURE

@pytest.mark.parametrize("values", [{"ss": 4.2, "tt": 3.1, "ff": 2.5}, {"ff": 2.5, "tt": 3.1, "ss": 4.2}])
def test_worst_of_a_max_figure_is_the_greatest(values):
    assert corners.worst(values, "max", "decision_ns") == (4.2, "ss")


@pytest.mark.parametrize("values", [{"ff": 0.31, "tt": 0.42, "ss": 0.55}, {"ss": 0.55, "tt": 0.42, "ff": 0.31}])
def test_worst_of_a_min_figure_is_the_least(values):
    assert corners.worst(values, "min", "dv_v") == (0.31, "ff")


def test_min_and_max_pick_opposite_corners():
    values = {"tt": 1.0, "ss": 3.0, "ff": -2.0}
    assert corners.worst(values, "max")[1] == "ss"
    assert corners.worst(values, "min")[1] == "ff"


def test_an_unknown_sense_fails_naming_the_figure():
    with pytest.raises(CornerError, match="noise_lsb: sense 'maximum' is not one of"):
        corners.worst({"tt": 0.1}, "maximum", "noise_lsb")


def test_no_corners_fails_naming_the_figure():
    with pytest.raises(CornerError, match="offset_mv: no corner gave a value"):
        corners.worst({}, "max", "offset_mv")


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, True, "3.0", None])
def test_a_value_that_is_not_a_finite_number_fails(value):
    with pytest.raises(CornerError, match="energy_fj at ss: .* is not a finite number"):
        corners.worst({"tt": 1.0, "ss": value}, "max", "energy_fj")


# WORST OF EVERY FIGURE

def test_aggregate_takes_each_figure_by_its_own_sense():
    by_corner = {"tt": {"decision_ns": 3.0, "dv_v": 0.5},
                 "ss": {"decision_ns": 4.5, "dv_v": 0.6},
                 "ff": {"decision_ns": 2.0, "dv_v": 0.4}}
    found = corners.aggregate(by_corner, {"decision_ns": "max", "dv_v": "min"})
    assert found == {"decision_ns": (4.5, "ss"), "dv_v": (0.4, "ff")}


def test_a_corner_without_a_figure_fails_naming_both():
    by_corner = {"tt": {"decision_ns": 3.0, "dv_v": 0.5}, "ss": {"decision_ns": 4.5}}
    with pytest.raises(CornerError, match="dv_v: corner ss gave no value"):
        corners.aggregate(by_corner, {"decision_ns": "max", "dv_v": "min"})


def test_aggregate_of_no_corners_fails():
    with pytest.raises(CornerError, match="decision_ns: no corner gave a value"):
        corners.aggregate({}, {"decision_ns": "max"})


# SENSE OF A BOUND

def test_a_max_bound_gives_max():
    assert corners.sense_of(Bound("decision_time", "comparator_timing.decision_ns", max=5.0)) == "max"


def test_a_min_bound_gives_min():
    assert corners.sense_of(Bound("sndr", "fft.sndr_db", min=45.0)) == "min"


def test_a_bound_with_min_and_max_fails_naming_it():
    with pytest.raises(CornerError, match="window: a bound with both min and max"):
        corners.sense_of(Bound("window", "comparator_timing.decision_ns", min=1.0, max=5.0))
