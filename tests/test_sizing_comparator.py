import dataclasses
import tomllib
from pathlib import Path

import pytest

from brusar import corners, sizes, spec
from brusar.sizing import comparator
from brusar.sizing.comparator import SizingError
from brusar.spec import Bound

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "sar8_1v2.toml"
GOALS = {"decision_ns": 5.0, "noise_lsb": 0.2, "offset_mv": 3.0, "input_ff": 120.0}

PARAMS = {"pair_w": 2.5, "pair_l": 0.55, "pair_fingers": 6, "tail_w": 1.25, "tail_fingers": 3,
          "latch_n_w": 0.75, "latch_n_fingers": 2, "latch_p_w": 1.5, "latch_p_fingers": 1, "reset_w": 0.5}
FIXED = {"tail": sizes.Device("nfet_01v8_lvt", 2.0, 0.35, 4),
         "pair": sizes.Device("nfet_01v8_lvt", 4.0, 0.5, 8),
         "latch_n": sizes.Device("nfet_01v8_lvt", 1.0, 0.35, 2),
         "latch_p": sizes.Device("pfet_01v8_lvt", 1.0, 0.35, 2),
         "reset": sizes.Device("pfet_01v8_lvt", 1.0, 0.35, 1),
         "inverter_n": sizes.Device("nfet_01v8", 0.42, 0.15, 1),
         "inverter_p": sizes.Device("pfet_01v8", 0.84, 0.15, 1)}


def shape(device):
    return device.model, device.w, device.l, device.fingers


# PARAMETERS AND COUNTS

def test_params_on_the_grid_pass():
    comparator.check_params(PARAMS)


def test_a_missing_parameter_is_named():
    params = {name: value for name, value in PARAMS.items() if name != "reset_w"}
    with pytest.raises(SizingError, match="hand sizing: reset_w is missing"):
        comparator.check_params(params, "hand sizing")


def test_an_off_grid_value_is_named():
    with pytest.raises(SizingError, match="pair_w = 2.6 is not on the grid"):
        comparator.check_params({**PARAMS, "pair_w": 2.6})


def test_a_boolean_or_an_unknown_parameter_fails():
    with pytest.raises(SizingError, match="tail_fingers = True is not on the grid"):
        comparator.check_params({**PARAMS, "tail_fingers": True})
    with pytest.raises(SizingError, match="pair_m is not a parameter of the search"):
        comparator.check_params({**PARAMS, "pair_m": 2})


@pytest.mark.parametrize("value", [0, -1, True, 2.5, "3"])
def test_a_bad_trial_count_fails(value):
    with pytest.raises(SizingError, match="--trials = .* must be a whole number of at least 1"):
        comparator.check_count(value, "trials", 1)


def test_seed_zero_passes():
    assert comparator.check_count(0, "seed", 0) == 0


# TARGETS AND OBJECTIVE

def test_targets_of_the_spec_file():
    assert comparator.targets(spec.read(SPEC)) == GOALS


def test_a_missing_offset_target_is_named():
    base = spec.read(SPEC)
    targets = {name: bound for name, bound in base.targets.items() if name != "comparator_offset"}
    with pytest.raises(SizingError, match="targets.comparator_offset is missing"):
        comparator.targets(dataclasses.replace(base, targets=targets))


def test_a_target_with_min_instead_of_max_fails():
    base = spec.read(SPEC)
    targets = {**base.targets, "decision_time": Bound("decision_time", "comparator_timing.decision_ns", min=5.0)}
    with pytest.raises(SizingError, match="targets.decision_time bounds decision_ns the other way"):
        comparator.targets(dataclasses.replace(base, targets=targets))


def test_a_missing_input_budget_is_named():
    base = spec.read(SPEC)
    with pytest.raises(SizingError, match="comparator.input_ff is missing"):
        comparator.targets(dataclasses.replace(base, comparator={}))


def worst_at(**changes):
    figures = {"decision_ns": 2.5, "noise_lsb": 0.1, "offset_mv": 1.5, "input_ff": 60.0, "energy_fj": 50.0}
    return {figure: (value, "ss") for figure, value in {**figures, **changes}.items()}


def test_no_miss_gives_the_energy_of_a_conversion():
    assert comparator.objective(worst_at(), GOALS) == pytest.approx(9 * 50.0)


def test_a_figure_ten_percent_over_raises_the_objective_by_its_penalty():
    # 1 + 100 x 0.1 for a budget or a target that can be met, 1 + 10 x 0.1 for the offset
    assert comparator.objective(worst_at(decision_ns=5.5), GOALS) == pytest.approx(11 * 9 * 50.0)
    assert comparator.objective(worst_at(input_ff=132.0), GOALS) == pytest.approx(11 * 9 * 50.0)
    assert comparator.objective(worst_at(offset_mv=3.3), GOALS) == pytest.approx(2 * 9 * 50.0)


def test_a_figure_under_its_goal_adds_nothing():
    assert comparator.objective(worst_at(offset_mv=0.3), GOALS) == pytest.approx(9 * 50.0)
    assert comparator.objective(worst_at(offset_mv=0.3, noise_lsb=0.22), GOALS) == pytest.approx(11 * 9 * 50.0)


# SIZES OF A CANDIDATE

def test_candidate_sizes_set_the_searched_groups():
    devices = comparator.candidate_sizes(PARAMS, FIXED)
    assert shape(devices["pair"]) == ("nfet_01v8_lvt", 2.5, 0.55, 6)
    assert shape(devices["tail"]) == ("nfet_01v8_lvt", 1.25, 0.35, 3)
    assert shape(devices["latch_n"]) == ("nfet_01v8_lvt", 0.75, 0.35, 2)
    assert shape(devices["latch_p"]) == ("pfet_01v8_lvt", 1.5, 0.35, 1)
    assert shape(devices["reset"]) == ("pfet_01v8_lvt", 0.5, 0.35, 1)


def test_candidate_sizes_keep_the_other_devices_and_leave_fixed_alone():
    devices = comparator.candidate_sizes(PARAMS, FIXED)
    assert devices["inverter_n"] is FIXED["inverter_n"] and devices["inverter_p"] is FIXED["inverter_p"]
    assert shape(FIXED["pair"]) == ("nfet_01v8_lvt", 4.0, 0.5, 8)


# GRID PICKS

@pytest.mark.parametrize("values", [(0.5, 0.75, 1.0), (1.0, 0.75, 0.5)])
def test_nearest_in_either_order(values):
    assert comparator.nearest(values, 0.8) == 0.75
    assert comparator.nearest(values, 0.95) == 1.0
    assert comparator.nearest(values, 0.55) == 0.5
    assert comparator.nearest(values, 0.625) == 0.5


def test_nearest_at_least_takes_the_least_above():
    values = (0.5, 0.75, 1.0)
    assert comparator.nearest(values, 0.55, at_least=True) == 0.75
    assert comparator.nearest(values, 0.75, at_least=True) == 0.75


def test_nearest_at_least_in_falling_order():
    assert comparator.nearest((1.0, 0.75, 0.5), 0.55, at_least=True) == 0.75


def test_nearest_at_least_above_the_grid_fails():
    with pytest.raises(SizingError, match="lies above the grid"):
        comparator.nearest((0.5, 0.75, 1.0), 1.1, at_least=True)


# COST RATIOS

def test_cost_ratios_by_hand():
    # the longest process's analyses are last in the first candidate and first in the second
    costs = [(2.0, [(1.0, 0.8), (1.5, 1.2)]), (3.0, [(2.0, 1.0), (0.5, 0.5)])]
    core, wall = comparator.cost_ratios(costs)
    assert core == pytest.approx(5.0 / 3.5)
    assert wall == pytest.approx(5.0 / 2.2)


@pytest.mark.parametrize("costs", [[], [(1.0, [(0.5, 0.0), (0.4, 0.0)])]])
def test_cost_ratios_without_analysis_time_fail(costs):
    with pytest.raises(SizingError, match="no analysis time was recorded"):
        comparator.cost_ratios(costs)


def test_a_candidate_without_processes_fails_as_a_sizing_error():
    with pytest.raises(SizingError, match="no scoring process"):
        comparator.cost_ratios([(1.0, [])])


# WRITING

def result():
    params = dict(PARAMS)
    devices = comparator.candidate_sizes(params, FIXED)
    figures = {
        "tt": {"decision_ns": 2.1, "noise_lsb": 0.12, "offset_mv": 2.4, "input_ff": 95.5, "energy_fj": 41.2,
               "t_int_ps": 310.0, "dv_v": 0.52, "gm_id": 14.1},
        "ss": {"decision_ns": 3.4, "noise_lsb": 0.15, "offset_mv": 2.6, "input_ff": 88.0, "energy_fj": 38.7,
               "t_int_ps": 455.0, "dv_v": 0.47, "gm_id": 13.2},
        "ff": {"decision_ns": 1.6, "noise_lsb": 0.1, "offset_mv": 2.2, "input_ff": 104.25, "energy_fj": 45.9,
               "t_int_ps": 240.0, "dv_v": 0.55, "gm_id": 15.0},
    }
    worst = corners.aggregate(figures, comparator.SENSES)
    return comparator.Result("comparator-seed7-0123456789ab", "sqlite:///build/sizing/comparator.db", 7, 30,
                             comparator.Hand(params), params, devices, 12, 1234.5, figures, worst, GOALS, [], 30)


def test_written_sizes_name_the_command():
    first = comparator.sizes_text(result(), "specs/sar8_1v2.toml").splitlines()[0]
    assert first.startswith("# Written by `brusar size comparator --spec specs/sar8_1v2.toml --trials 30 --seed 7`")


def test_written_sizes_read_back_to_the_same_devices(tmp_path):
    found = result()
    path = tmp_path / "comparator.sizes.toml"
    path.write_text(comparator.sizes_text(found, "specs/sar8_1v2.toml"))
    back = sizes.read(path, comparator.SEARCHED)
    assert {name: shape(device) for name, device in back.items()} == \
           {name: shape(device) for name, device in found.devices.items()}


def test_record_names_the_command():
    first = comparator.record_text(result(), "specs/sar8_1v2.toml").splitlines()[0]
    assert first.startswith("# Written by `brusar size comparator --spec specs/sar8_1v2.toml --trials 30 --seed 7`")


def test_record_holds_each_worst_with_its_corner_and_sense():
    record = tomllib.loads(comparator.record_text(result(), "specs/sar8_1v2.toml"))
    assert set(record["worst"]) == set(comparator.SENSES)
    assert record["worst"]["decision_ns"] == {"value": 3.4, "corner": "ss", "sense": "max"}
    assert record["worst"]["input_ff"] == {"value": 104.25, "corner": "ff", "sense": "max"}
    assert record["worst"]["dv_v"] == {"value": 0.47, "corner": "ss", "sense": "min"}
    assert record["search"] == {"study": "comparator-seed7-0123456789ab", "seed": 7, "trials": 30,
                                "best_candidate": 12, "objective_fj": 1234.5}
    assert record["corner"]["ff"]["energy_fj"] == 45.9
