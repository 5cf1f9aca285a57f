import math

import numpy as np
import pytest

from brusar import equations


def test_lsb_at_nominal_and_slow_supply():
    assert equations.lsb(1.2) == pytest.approx(9.375e-3)
    assert equations.lsb(1.14) == pytest.approx(8.906e-3, rel=1e-4)


def test_quantisation_noise():
    assert equations.quantisation_noise(9.375e-3) == pytest.approx(2.706e-3, rel=1e-3)


def test_ktc_noise_of_the_array():
    # 2 x 1.380649e-23 x 383.15 / 2.4e-12 = 4.408e-9 V^2, so 66.4 uV
    assert equations.ktc_noise(2.4e-12, 110) == pytest.approx(66.4e-6, rel=2e-3)
    assert equations.ktc_noise(2.4e-12, 110, differential=False) == pytest.approx(66.4e-6 / math.sqrt(2), rel=2e-3)


def test_strongarm_noise_of_minimum_devices():
    # 4 x 1.380649e-23 x 383.15 / (13.7 x 1.5e-15 x 0.49) = 2.102e-6 V^2, so 1.450 mV
    sigma = equations.strongarm_noise_v(13.7, 1.5e-15, 0.49, 110)
    assert sigma == pytest.approx(1.450e-3, rel=2e-3)
    assert sigma / equations.lsb(1.14) == pytest.approx(0.163, abs=1e-3)


def test_strongarm_noise_falls_with_integration_capacitance():
    small = equations.strongarm_noise_v(15, 10e-15, 0.4, 27)
    large = equations.strongarm_noise_v(15, 40e-15, 0.4, 27)
    assert large == pytest.approx(small / 2)


def test_integration_time_and_gain():
    # 20 fF falling 0.4 V under 20 uA takes 0.4 ns
    assert equations.integration_time(20e-15, 0.4, 20e-6) == pytest.approx(0.4e-9)
    assert equations.integration_gain(15, 0.4) == pytest.approx(6.0)


def test_decision_time():
    # 0.4 ns, then 50 ps x ln(0.6 / (6 x 4.6875 mV)) = 50 ps x 3.061 = 153 ps
    tau = equations.regeneration_tau(10e-15, 200e-6)
    assert tau == pytest.approx(50e-12)
    assert equations.decision_time(0.4e-9, tau, 6.0, 4.6875e-3, 0.6) == pytest.approx(0.553e-9, rel=2e-3)
    assert equations.decision_time(0.4e-9, tau, 6.0, -4.6875e-3, 0.6) == pytest.approx(0.553e-9, rel=2e-3)


# COMPARATOR SIZING

def test_pair_area_for_the_offset_target():
    # (7.62^2 + (10 x 0.12 / 18.3)^2) / (3 / 2.4294)^2 = 58.069 / 1.52491
    assert equations.pair_area_for_offset(7.62, 0.12, 18.3, 3 / 2.4294) == pytest.approx(38.080, rel=1e-3)


def test_pair_area_inverts_the_pair_offset():
    area = equations.pair_area_for_offset(7.62, 1.3, 12.0, 1.5)
    assert equations.pair_offset(7.62, 1.3, area / 0.9, 0.9, 12.0) == pytest.approx(1.5, rel=1e-9)


def test_expected_largest_of_forty_against_samples():
    draws = np.random.default_rng(40).standard_normal((20000, 40))
    assert equations.expected_largest(40) == pytest.approx(np.abs(draws).max(axis=1).mean(), rel=0.01)
    assert equations.expected_largest(1) == pytest.approx(math.sqrt(2 / math.pi), rel=1e-6)


def test_regeneration_time_constant_for_a_decision_time():
    # (5 - 1) ns / ln(0.6 / (19 x 2.34 mV)) = 4 ns / 2.6023
    assert equations.regeneration_tau_for(5e-9, 1e-9, 19.0, 2.34e-3, 0.6) == pytest.approx(1.5371e-9, rel=1e-3)
    with pytest.raises(ValueError, match="integration alone"):
        equations.regeneration_tau_for(1e-9, 1.2e-9, 19.0, 2.34e-3, 0.6)


def test_reset_width_by_hand():
    # 9772 ohm um x 11.06 fF x ln(50) / 3 ns
    assert equations.reset_width(9772, 11.06e-15, 3e-9, 0.98) == pytest.approx(0.14093, rel=1e-3)


def test_comparator_offset_adds_the_latch_through_the_integration_gain():
    # pair 7.62 / sqrt(14.85) = 1.9774 mV; latch 7.62 / sqrt(0.35) / (17.5 x 0.89) = 0.8270 mV
    sigma = equations.comparator_offset(7.62, 0.0, 16.5, 0.9, 17.5, 1.0, 0.35, 0.89)
    assert sigma == pytest.approx(math.hypot(1.9774, 0.8270), rel=1e-3)
    assert equations.comparator_offset(7.62, 0.0, 16.5, 0.9, 17.5, 1e9, 0.35, 0.89) == pytest.approx(1.9774, rel=1e-3)


# SAMPLING SWITCH AND DRIVERS

def test_tracking_a_full_scale_step_to_a_quarter_lsb_takes_ln_1024_time_constants():
    # differential full scale 2 VREF against 0.25 x 2 VREF / 256
    assert equations.settling_taus(2 * 1.14, 0.25 * 2 * 1.14 / 256) == pytest.approx(math.log(1024), rel=1e-12)
    with pytest.raises(ValueError, match="does not lie between"):
        equations.settling_taus(1.0, 1.0)
    with pytest.raises(ValueError, match="does not lie between"):
        equations.settling_taus(1.0, 0.0)


def test_switch_width_by_hand():
    # 3900 ohm um x 4.2 pF x 6.931 / 27.8 ns = 4.084 um
    assert equations.settling_width(3900, 4.2e-12, 6.931, 27.8e-9) == pytest.approx(4.084, rel=1e-3)


def test_bootstrap_capacitor_and_its_boost_invert_each_other():
    # 9 x 25 fF keeps 0.9 of VDD on the gate
    assert equations.boot_capacitance(25e-15, 0.9) == pytest.approx(225e-15, rel=1e-9)
    assert equations.boosted_fraction(225e-15, 25e-15) == pytest.approx(0.9, rel=1e-9)
    with pytest.raises(ValueError):
        equations.boot_capacitance(25e-15, 1.0)


def test_group_load_counts_the_units_that_do_not_move_with_it_and_those_that_move_against_it():
    # a 32-unit group of bit 7 moves with 96 others and nothing above it: 32 x 15.7 fF x 128 / 256
    assert equations.group_load(32, 128, 0, 15.7e-15, 256) == pytest.approx(251.2e-15, rel=1e-9)
    # a group of bit 6 while bit 7's 128 units step the other way: 32 x 15.7 fF x (256 - 64 + 128) / 256
    assert equations.group_load(32, 64, 128, 15.7e-15, 256) == pytest.approx(628.0e-15, rel=1e-9)


def test_driver_width_by_hand():
    # 500 fF x (0.57 V / 123 uA/um + 2111 ohm um x ln(0.57 / 2.227 mV)) / 5 ns
    expected = 500e-15 * (0.57 / 123e-6 + 2111 * math.log(0.57 / 2.227e-3)) / 5e-9
    assert equations.driver_width(500e-15, 1.14, 123e-6, 2111, 2.227e-3, 5e-9) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(1.634, rel=1e-3)
    with pytest.raises(ValueError, match="half the swing"):
        equations.driver_width(500e-15, 1.14, 123e-6, 2111, 0.57, 5e-9)
