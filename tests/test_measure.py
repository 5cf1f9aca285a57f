import math

import numpy as np
import pytest
from scipy import special

from brusar.measure import comparator as measure
from brusar.measure import MeasureError

VDD = 1.2


# CROSSINGS

def test_crossing_interpolates_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.2, 1.0, 1.2])
    assert measure.crossing(t, v, 0.6, True) == pytest.approx(1.5)
    assert measure.crossing(t, v[::-1], 0.6, False) == pytest.approx(1.5)


def test_crossing_missing_names_the_waveform():
    with pytest.raises(MeasureError, match="CLK: does not rise through 0.6"):
        measure.crossing([0, 1, 2], [0, 0.5, 0.59], 0.6, True, where="CLK")


def test_garbled_waveforms_fail():
    with pytest.raises(MeasureError, match="outp holds a value that is not a number"):
        measure.timing([0, 1, 2], [0, 1, 1], [0, math.nan, 1], [0, 0, 0], [0, 0, 0], [0, 0, 0], VDD,
                       [(0, 2, 2, 1)], where="outp")
    with pytest.raises(MeasureError, match="time runs backwards"):
        measure.crossing([0, 2, 1], [0, 1, 2], 0.5, True)
    with pytest.raises(MeasureError, match="differ in length"):
        measure.crossing([0, 1, 2], [0, 1], 0.5, True)
    with pytest.raises(MeasureError, match="fewer than two points"):
        measure.crossing([], [], 0.5, True)


# INTEGRATION PHASE

def integration_waves(floor, reset=VDD):
    """CLK rises at 1 ns, xp and xn kick from reset to 1.5 V and fall 1 V/ns; op and on fall to floor from 1.4 ns."""
    t = np.linspace(0, 3e-9, 3001)
    clk = np.clip((t - 0.975e-9) / 50e-12, 0, 1) * VDD
    kick = reset + np.clip((t - 1e-9) / 0.1e-9, 0, 1) * (1.5 - reset)
    x = np.where(t < 1.1e-9, kick, 1.5 - (t - 1.1e-9) * 1e9)
    output = np.where(t < 1.4e-9, VDD, np.maximum(VDD - (t - 1.4e-9) * 1e9, floor))
    return t, clk, x, x, output, output


def test_integration_phase_from_the_peak_to_the_latch():
    phase = measure.integration(*integration_waves(0.0), VDD)
    assert phase.t_clock == pytest.approx(1e-9, abs=1e-12)
    assert phase.t_peak == pytest.approx(1.1e-9, abs=2e-12)
    assert phase.t_take == pytest.approx(1.46e-9, abs=2e-12)
    assert phase.t_int == pytest.approx(0.46e-9, abs=3e-12)
    assert phase.dv == pytest.approx(0.36, abs=3e-3)


def test_integration_needs_the_latch_to_take_over():
    measure.integration(*integration_waves(0.949 * VDD), VDD)
    with pytest.raises(MeasureError, match="op and on: does not fall through"):
        measure.integration(*integration_waves(0.951 * VDD), VDD)


def test_integration_needs_a_complete_reset():
    measure.integration(*integration_waves(0.0, reset=0.981 * VDD), VDD)
    with pytest.raises(MeasureError, match="reach only 97.9% of VDD before CLK rises"):
        measure.integration(*integration_waves(0.0, reset=0.979 * VDD), VDD)


def test_node_capacitance_from_charge_and_drop():
    t = np.linspace(0, 1e-9, 101)
    node = 1.2 - t * 1e9 * 0.5
    current = np.full_like(t, 10e-6)
    assert measure.node_capacitance(t, current, node, 0.2e-9, 0.8e-9) == pytest.approx(20e-15)
    with pytest.raises(MeasureError, match="does not discharge"):
        measure.node_capacitance(t, current, node[::-1], 0.2e-9, 0.8e-9)


def test_band_density_is_the_mean_power():
    frequency = np.logspace(3, 11, 401)
    density = np.where(frequency < 1e8, 2e-9, 1e-9)
    assert measure.band_density(frequency, density, 1e8, 1e9) == pytest.approx(1e-18, rel=1e-3)
    assert measure.band_density(frequency, density, 1e3, 1e5) == pytest.approx(4e-18)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.band_density(frequency, density, 1e8, 2e11)


# COUNTING AND FIT

def test_count_ones_per_level():
    samples = [0.0, 1.2, 1.2, 0.01, 1.19, 0.0]
    counts = measure.count_ones(samples, [0, 1, 1, 0, 2, 2], VDD)
    assert counts == {0: (0, 2), 1: (2, 2), 2: (1, 2)}


def test_count_ones_rejects_an_undecided_output():
    measure.count_ones([0.19 * VDD, 0.81 * VDD], [0, 0], VDD)
    with pytest.raises(MeasureError, match="decision 1 is undecided"):
        measure.count_ones([0.0, 0.21 * VDD], [0, 0], VDD)
    with pytest.raises(MeasureError, match="decision 0 is undecided"):
        measure.count_ones([0.79 * VDD, 0.0], [0, 0], VDD)


def test_count_ones_rejects_missing_or_garbled_samples():
    with pytest.raises(MeasureError, match="3 samples of OUTP for 2 decisions"):
        measure.count_ones([0, 0, 0], [0, 1], VDD)
    with pytest.raises(MeasureError, match="not a number"):
        measure.count_ones([0, math.nan], [0, 1], VDD)


BENCH_LEVELS = np.array([-2.0, -1.2, -0.4, 0.4, 1.2, 2.0])


def expected_counts(levels, mu, sigma, total):
    return [round(total * special.ndtr((x - mu) / sigma)) for x in levels]


@pytest.mark.parametrize("order", [1, -1])
def test_fit_recovers_mu_and_sigma_in_either_order(order):
    levels = np.array([-2.0, -1.2, -0.4, 0.4, 1.2, 2.0])[::order] * 0.3e-3 + 0.8e-3
    ones = expected_counts(levels, 0.85e-3, 0.27e-3, 10000)
    mu, sigma = measure.fit_gaussian(levels, ones, [10000] * 6)
    assert mu == pytest.approx(0.85e-3, abs=2e-6)
    assert sigma == pytest.approx(0.27e-3, rel=0.01)


# A fit started at 0 V rather than at the levels' mean still finds levels at 5 mV, but from
# levels at 20 mV it runs off to a sigma far wider than the levels.
@pytest.mark.parametrize("centre", [5e-3, 20e-3, -20e-3])
def test_fit_starts_from_levels_far_from_zero(centre):
    levels = centre + np.arange(-2, 3) * 0.3e-3
    ones = expected_counts(levels, centre + 0.05e-3, 0.3e-3, 200)
    mu, sigma = measure.fit_gaussian(levels, ones, [200] * 5)
    assert mu == pytest.approx(centre + 0.05e-3, abs=0.01e-3)
    assert sigma == pytest.approx(0.3e-3, rel=0.03)


def test_a_level_of_one_decision_fits():
    levels = BENCH_LEVELS * 0.3e-3 + 0.1e-3
    totals = [200, 200, 1, 200, 200, 200]
    ones = [round(n * special.ndtr((x - 0.1e-3) / 0.3e-3)) for x, n in zip(levels, totals)]
    mu, sigma = measure.fit_gaussian(levels, ones, totals)
    assert mu == pytest.approx(0.1e-3, abs=0.01e-3)
    assert sigma == pytest.approx(0.3e-3, rel=0.03)
    assert measure.sigma_error(levels, ones, totals, mu, sigma) > 0


def test_fit_leaves_a_start_at_zero():
    # The levels' weighted mean comes out as a rounding residue of 5e-20 V, not as 0 V.
    levels = np.linspace(-1e-3, 1e-3, 6)
    ones = expected_counts(levels, 0.1e-3, 0.3e-3, 200)
    mu, sigma = measure.fit_gaussian(levels, ones, [200] * 6)
    assert mu == pytest.approx(0.1e-3, abs=3e-6)
    assert sigma == pytest.approx(0.3e-3, rel=0.01)
    shifted_mu, shifted_sigma = measure.fit_gaussian(levels + 0.1e-6, ones, [200] * 6)
    assert shifted_mu - 0.1e-6 == pytest.approx(mu, abs=1e-8)
    assert shifted_sigma == pytest.approx(sigma, rel=1e-3)


def test_fit_tells_a_swapped_sense():
    levels = np.linspace(-1e-3, 1e-3, 6)
    ones = expected_counts(levels, 0, 0.5e-3, 1000)
    with pytest.raises(MeasureError, match="does not converge|far wider"):
        measure.fit_gaussian(levels, ones[::-1], [1000] * 6)


def test_fit_needs_a_level_on_the_slope():
    levels = [-2e-3, -1e-3, 1e-3, 2e-3]
    measure.fit_gaussian(levels, [0, 0, 29, 30], [30] * 4)
    with pytest.raises(MeasureError, match="too coarse"):
        measure.fit_gaussian(levels, [0, 0, 30, 30], [30] * 4)
    with pytest.raises(MeasureError, match="too coarse"):
        measure.fit_gaussian(levels, [0, 0, 0, 0], [30] * 4)
    with pytest.raises(MeasureError, match="impossible counts"):
        measure.fit_gaussian(levels, [0, 0, 31, 30], [30] * 4)


def expected_sigma_error(levels, mu, sigma, total):
    """Standard error of sigma from the probit fit's expected information at known levels."""
    z = (np.asarray(levels) - mu) / sigma
    weight = total * np.exp(-z * z) / (2 * math.pi) / (special.ndtr(z) * special.ndtr(-z))
    information = np.array([[np.sum(weight), np.sum(weight * z)],
                            [np.sum(weight * z), np.sum(weight * z * z)]]) / sigma ** 2
    return math.sqrt(np.linalg.inv(information)[1, 1])


def test_sigma_error_agrees_with_the_expected_information():
    # The trip point lies 1.5 sigma off the levels' middle, where the cross-terms of mu add 10 %
    # to the error, so that a fit that leaves them out fails too.
    levels = BENCH_LEVELS * 0.3e-3 + 0.1e-3
    ones = expected_counts(levels, 0.55e-3, 0.3e-3, 10000)
    mu, sigma = measure.fit_gaussian(levels, ones, [10000] * 6)
    error = measure.sigma_error(levels, ones, [10000] * 6, mu, sigma)
    assert error == pytest.approx(expected_sigma_error(levels, 0.55e-3, 0.3e-3, 10000), rel=0.01)


def test_sigma_error_agrees_with_repeated_experiments():
    levels = BENCH_LEVELS * 0.3e-3 + 0.1e-3
    rng = np.random.default_rng(7)
    fits, errors = [], []
    for _ in range(400):
        ones = rng.binomial(30, special.ndtr((levels - 0.1e-3) / 0.3e-3))
        mu, sigma = measure.fit_gaussian(levels, ones, [30] * 6)
        fits.append(sigma)
        errors.append(measure.sigma_error(levels, ones, [30] * 6, mu, sigma))
    assert np.median(errors) == pytest.approx(np.std(fits), rel=0.15)
    assert np.median(errors) == pytest.approx(expected_sigma_error(levels, 0.1e-3, 0.3e-3, 30), rel=0.05)


def test_sigma_error_fails_on_garbled_input():
    levels = [-2e-3, -1e-3, 1e-3, 2e-3]
    measure.sigma_error(levels, [0, 3, 27, 30], [30] * 4, 0, 0.8e-3)
    with pytest.raises(MeasureError, match="impossible counts"):
        measure.sigma_error(levels, [0, 3, 31, 30], [30] * 4, 0, 0.8e-3)
    with pytest.raises(MeasureError, match="too coarse"):
        measure.sigma_error(levels, [0, 0, 30, 30], [30] * 4, 0, 0.8e-3)
    with pytest.raises(MeasureError, match="garbled"):
        measure.sigma_error(levels, [0, 3, 27, 30], [30] * 4, 0, -0.8e-3)
    with pytest.raises(MeasureError, match="garbled"):
        measure.sigma_error(levels, [0, 3, 27, 30], [30] * 4, math.nan, 0.8e-3)


def test_sigma_error_fails_where_the_likelihood_bends_the_wrong_way():
    # These counts fit a sigma of 0.74 mV; at 2 mV the information is no longer positive definite.
    levels = [-2e-3, -1e-3, 1e-3, 2e-3]
    with pytest.raises(MeasureError, match="not curved at the fit"):
        measure.sigma_error(levels, [0, 3, 27, 30], [30] * 4, 0, 2e-3)


# A sigma far below the levels' spacing overflows the information: into nan in every element
# at 1e-100 V, and into one infinite element beside three finite ones at 6.7e-158 V.
@pytest.mark.filterwarnings("ignore::RuntimeWarning")
@pytest.mark.parametrize("sigma", [1e-100, 6.7e-158])
def test_sigma_error_fails_where_the_information_overflows(sigma):
    with pytest.raises(MeasureError, match="not curved at the fit"):
        measure.sigma_error([-1e-3, 0, 1e-3], [0, 15, 29], [30] * 3, 0, sigma)


# OFFSET SEARCH

def test_trip_point_is_the_middle_of_a_resolved_bracket():
    assert measure.trip_point(1.0e-3, 1.03e-3, 32e-3, 50e-6) == pytest.approx(1.015e-3)
    measure.trip_point(1.0e-3, 1.0499e-3, 32e-3, 50e-6)
    with pytest.raises(MeasureError, match="wider than"):
        measure.trip_point(1.0e-3, 1.0501e-3, 32e-3, 50e-6)


def test_trip_point_of_a_bracket_closed_on_one_value():
    assert measure.trip_point(1.0e-3, 1.0e-3, 32e-3, 50e-6) == 1.0e-3


def test_trip_point_at_the_end_of_the_range_fails():
    measure.trip_point(31.9e-3, 31.93e-3, 32e-3, 50e-6)
    with pytest.raises(MeasureError, match="outside the search range"):
        measure.trip_point(31.97e-3, 32e-3, 32e-3, 50e-6)
    with pytest.raises(MeasureError, match="outside the search range"):
        measure.trip_point(-32e-3, -31.97e-3, 32e-3, 50e-6)
    with pytest.raises(MeasureError, match="garbled"):
        measure.trip_point(1.03e-3, 1.0e-3, 32e-3, 50e-6)
    with pytest.raises(MeasureError, match="garbled"):
        measure.trip_point(math.nan, 1.0e-3, 32e-3, 50e-6)


def test_offset_and_hysteresis():
    middle, hysteresis = measure.offset(1.5e-3, -0.5e-3)
    assert middle == pytest.approx(0.5e-3)
    assert hysteresis == pytest.approx(1.0e-3)


# TIMING

def timing_waves(delays, kicks):
    """Two decisions, CLK rising at 10 and 30 ns; decision i raises OUTP (i = 0) or OUTN."""
    t = np.linspace(0, 40e-9, 40001)
    clk = np.zeros_like(t)
    outp = np.zeros_like(t)
    outn = np.zeros_like(t)
    difference = np.zeros_like(t)
    for i, rise in enumerate((10e-9, 30e-9)):
        clk += np.where((t >= rise) & (t < rise + 5e-9), VDD, 0.0)
        rising = outp if i == 0 else outn
        rising += np.where((t >= rise + delays[i]) & (t < rise + 15e-9), VDD, 0.0)
        difference += np.where((t >= rise + 1e-9) & (t < rise + 2e-9), kicks[i], 0.0)
    return t, clk, outp, outn, 0.6 + difference / 2, 0.6 - difference / 2


DECISIONS = [(8e-9, 15e-9, 25e-9, 1), (28e-9, 35e-9, 39e-9, -1)]


@pytest.mark.parametrize("delays, kicks", [((1e-9, 2e-9), (1e-3, -3e-3)), ((2e-9, 1e-9), (-3e-3, 1e-3))])
def test_timing_takes_the_worst_of_both_decisions(delays, kicks):
    slowest, largest = measure.timing(*timing_waves(delays, kicks), VDD, DECISIONS)
    assert slowest == pytest.approx(2e-9, abs=2e-12)
    assert largest == pytest.approx(3e-3)


def test_decision_just_past_the_end_of_evaluation_fails():
    measure.timing(*timing_waves((4.99e-9, 1e-9), (0, 0)), VDD, DECISIONS)
    with pytest.raises(MeasureError, match=r"decision 0 \(OUTP rising\): does not rise"):
        measure.timing(*timing_waves((5.01e-9, 1e-9), (0, 0)), VDD, DECISIONS)


def test_a_wrong_decision_fails():
    t, clk, outp, outn, inp, inn = timing_waves((1e-9, 1e-9), (0, 0))
    with pytest.raises(MeasureError, match=r"decision 1 \(OUTN rising\)"):
        measure.timing(t, clk, outp, outp, inp, inn, VDD, DECISIONS)


def test_kickback_counts_from_the_start_of_the_window():
    t = np.linspace(0, 10, 11)
    inp = np.full_like(t, 0.6)
    inn = np.full_like(t, 0.6)
    inp[0] = 0.7
    inp[5] = 0.601
    assert measure.kickback(t, inp, inn, 1, 10) == pytest.approx(1e-3)


# SUPPLY ENERGY

def test_constant_supply_current_gives_its_hand_energy():
    t = np.linspace(0, 2e-9, 21)
    current = np.full_like(t, -10e-6)
    assert measure.supply_energy(t, current, VDD, 0, 2e-9) == pytest.approx(24e-15)


def test_a_triangular_pulse_gives_its_area_times_vdd():
    t = np.linspace(0, 4e-9, 41)
    current = -30e-6 * np.clip(1 - np.abs(t - 2e-9) / 1e-9, 0, None)
    assert measure.supply_energy(t, current, VDD, 0, 4e-9) == pytest.approx(VDD * 30e-6 * 1e-9)


def test_current_outside_the_window_is_not_counted():
    t = np.array([0, 1, 2, 3, 4]) * 1e-9
    current = np.array([-100, -10, -10, -10, -100]) * 1e-6
    assert measure.supply_energy(t, current, VDD, 1e-9, 3e-9) == pytest.approx(24e-15)


def test_window_edges_between_samples_are_interpolated():
    # The ramp's charge from 0.5 to 3.5 ns is 60 fC; snapping the edges to samples gives 40 or 80 fC.
    t = np.array([0, 1, 2, 3, 4]) * 1e-9
    current = -10e-6 * np.array([0, 1, 2, 3, 4])
    assert measure.supply_energy(t, current, VDD, 0.5e-9, 3.5e-9) == pytest.approx(VDD * 60e-15)


@pytest.mark.parametrize("level", [10e-6, 0.0])
def test_absorbing_or_no_supply_current_fails(level):
    t = np.linspace(0, 2e-9, 21)
    with pytest.raises(MeasureError, match="VDD delivers no charge"):
        measure.supply_energy(t, np.full_like(t, level), VDD, 0, 2e-9)


def test_supply_energy_needs_two_samples_in_the_window():
    t = np.array([0, 1, 2, 3, 4]) * 1e-9
    current = np.full_like(t, -10e-6)
    measure.supply_energy(t, current, VDD, 1e-9, 2e-9)
    with pytest.raises(MeasureError, match="energy: fewer than two samples"):
        measure.supply_energy(t, current, VDD, 1.5e-9, 2.5e-9)


def test_garbled_supply_current_fails():
    t = [0, 1e-9, 2e-9]
    with pytest.raises(MeasureError, match="current holds a value that is not a number"):
        measure.supply_energy(t, [-1e-6, math.nan, -1e-6], VDD, 0, 2e-9)
    with pytest.raises(MeasureError, match="differ in length"):
        measure.supply_energy(t, [-1e-6, -1e-6], VDD, 0, 2e-9)
    with pytest.raises(MeasureError, match="time runs backwards"):
        measure.supply_energy([0, 2e-9, 1e-9], [-1e-6] * 3, VDD, 0, 2e-9)
