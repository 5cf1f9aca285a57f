import math

import pytest

from brusar import equations, kit
from brusar.errors import BrusarError


# TRANSFER
def test_transfer_with_cp_at_five_percent_of_cs():
    # a = 1 / 1.05; 0.1 - 1.2 x 12 / 128 / 1.05 = 0.1 - 0.1071429
    a = equations.attenuation(1.0, 0.05)
    assert a == pytest.approx(1 / 1.05)
    assert equations.transfer(0.1, 140, 1.2, a) == pytest.approx(-7.1429e-3, abs=1e-7)
    assert equations.transfer(0.0, 128, 1.2, a) == 0.0


def test_transfer_agrees_with_charge_on_two_floating_plates():
    # both arrays built as capacitors, sampled at mid-scale and switched to code 201
    vref, v_diff, code, unit = 1.2, 0.3, 201, 1e-15
    caps = [2 ** k * unit for k in range(8)] + [unit]
    cp = 0.05 * sum(caps)

    def levels(c, invert):
        return [vref * (((c >> k) & 1) ^ invert) for k in range(8)] + [0.0]

    tops = []
    for invert, v_in in ((1, 0.6 + v_diff / 2), (0, 0.6 - v_diff / 2)):
        top, _ = equations.switch_array(caps, cp, levels(128, invert), v_in, levels(code, invert))
        tops.append(top)
    a = equations.attenuation(sum(caps), cp)
    assert tops[0] - tops[1] == pytest.approx(equations.transfer(v_diff, code, vref, a), abs=1e-12)


# CARRY BUDGET
def test_carry_errors_by_hand():
    # bit 7 at 1.0, lower bits 0.1 each: |1.0 - 0.7| = 0.3 at the major carry
    coupling = [0.1] * 7 + [1.0]
    errors = equations.carry_errors(coupling)
    assert errors[-1] == pytest.approx(0.3)
    assert errors[0] == pytest.approx(0.0)


def test_carry_budget_holds_at_its_limit_and_fails_just_past():
    at_limit = [0.0] * 7 + [0.15]
    past = [0.0] * 7 + [0.151]
    assert equations.carry_budget_met(at_limit, 0.15)
    assert not equations.carry_budget_met(past, 0.15)


def test_eight_lines_at_a_tenth_of_a_unit_miss_the_carry_budget():
    # the per-line budget that the review rejected: 0.8 - 0.1 at bit 7 is past 0.15
    assert not equations.carry_budget_met([0.1] * 8, 0.15)


def test_the_worst_carry_is_found_in_either_position():
    low_first = [0.2, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    high_last = [0.0] * 7 + [0.2]
    assert max(equations.carry_errors(low_first)) == pytest.approx(0.2)
    assert max(equations.carry_errors(high_last)) == pytest.approx(0.2)


# MATCHING AND NOISE
def test_dnl_sigma_at_the_major_carry():
    # sqrt(255) x 0.22 % = 0.0351 LSB for one array, 0.0248 for the differential pair
    assert equations.dnl_sigma_carry(0.0022, arrays=1) == pytest.approx(0.0351, abs=1e-4)
    assert equations.dnl_sigma_carry(0.0022) == pytest.approx(0.0248, abs=1e-4)


def test_capacitance_for_ktc_noise():
    # 2 x 1.380649e-23 x 383.15 / (0.445e-3)^2 = 53.4 fF
    assert equations.cs_for_ktc(0.445e-3, 110) == pytest.approx(53.4e-15, rel=2e-3)
    assert equations.ktc_noise(equations.cs_for_ktc(0.445e-3, 110), 110) == pytest.approx(0.445e-3)


def test_capacitance_for_the_parasitic_budget():
    assert equations.cs_for_parasitic(150e-15, 0.05) == pytest.approx(3e-12)


# REFERENCE CHARGE
def test_one_switching_event_by_hand():
    # two equal capacitors, one bottom plate raised by 1 V: the top rises 0.5 V
    top, delivered = equations.switch_array([1.0, 1.0], 0.0, [0.0, 0.0], 0.0, [1.0, 0.0])
    assert top == pytest.approx(0.5)
    assert delivered == pytest.approx([0.5, -0.5])


def test_conversion_charge_of_a_two_bit_array_by_hand():
    # code 3 of C, 2C and a terminating C at vref = 1: the P side takes C while sampling and
    # nothing after; the N side takes C x 3/4 into bit 0 and gives C/2 back from bit 1
    assert equations.conversion_charge(3, [1, 2], 1.0, 0.0, 1.0, bits=2) == pytest.approx(1.25)


def test_reference_charge_of_the_plan():
    # the review's figure: about 4.5 pJ per conversion at 2 x 2 um units, 3.5 % parasitic
    charge = equations.reference_charge([2 ** k for k in range(8)], 9.245e-15, 0.035 * 2.367e-12, 1.2)
    assert charge * 1.2 == pytest.approx(4.5e-12, rel=0.05)


# KIT
def test_mim_parameters_from_the_kit():
    mim = kit.mim()
    assert (mim.ca, mim.dw, mim.mismatch) == (2e-15, pytest.approx(0.15), 4.7e-3)
    assert mim.capacitance(2.0, 2.0) == pytest.approx(9.245e-15)
    assert mim.sigma(2.0, 2.0) == pytest.approx(0.0047 / 2.15)


def test_mim_parameters_need_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(BrusarError, match="does not exist"):
        kit.mim()


def test_mim_parameters_of_the_kit_nokit():
    with pytest.raises(BrusarError, match="nokit"):
        kit.mim("nokit")


def test_a_model_file_without_the_parameter_fails(tmp_path):
    path = tmp_path / "models_global.spice"
    path.write_text(".param sw_mm_cvpp = 9.0e-03\n")
    with pytest.raises(BrusarError, match="no value for sw_mm_cmim"):
        kit._value(path, "sw_mm_cmim")
