import math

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
