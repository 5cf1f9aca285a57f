import numpy as np
import pytest

from brusar.measure import conversion as carries
from brusar.measure import linearity
from brusar.measure import MeasureError

VDD = 1.2
LSB = carries.lsb(VDD)
# a made-up converter: attenuated weights with small errors, gain, pedestal and offset
WEIGHTS = 0.95 * LSB * np.array([1.01, 1.98, 4.02, 7.97, 16.05, 31.9, 64.1, 127.6])
GAIN, PEDESTAL, OFFSET = 0.998, -0.04 * LSB, 0.07 * LSB
INPUTS = [LSB * value for value in (90.0, -0.15, 0.15, -90.0)]


def conversion(vin, weights=WEIGHTS):
    """Readings of steps 1 to 8 and the word of one conversion of the made-up converter."""
    sampled = GAIN * vin + PEDESTAL
    word = int(linearity.convert(weights, [sampled - OFFSET])[0])
    return [sampled - weights @ carries.offsets(word, step) for step in range(1, 9)], word


def run(inputs=INPUTS, weights=WEIGHTS):
    rows, words = zip(*(conversion(vin, weights) for vin in inputs))
    return np.array(rows), list(words)


def design(words):
    count = len(words)
    return np.array([np.concatenate((np.eye(count)[number], -carries.offsets(word, step)))
                     for number, word in enumerate(words) for step in range(1, 9)])


def unfittable(words, rms):
    """A perturbation of the readings that no weight or input absorbs, with the given rms."""
    a = design(words)
    z = np.random.default_rng(5).normal(size=a.shape[0])
    e = z - a @ np.linalg.lstsq(a, z, rcond=None)[0]
    return (rms / np.sqrt(np.mean(e ** 2)) * e).reshape(len(words), 8)


# TRIAL CODES

def test_trial_bits_leave_mid_scale_as_table_1_steps():
    word = 0b0110_1001
    assert list(carries.offsets(word, 1)) == [0] * 8
    # step 2 tries bit 6 with D7 = 0 kept
    assert list(carries.offsets(word, 2)) == [0, 0, 0, 0, 0, 0, 1, -1]
    assert list(carries.offsets(word, 8)) == [1, 0, 0, 1, 0, 1, 1, -1]
    assert [carries.decision(word, step) for step in range(1, 9)] == [0, 1, 1, 0, 1, 0, 0, 1]


# FIT

def test_the_fit_recovers_the_weights_inputs_gain_and_pedestal():
    vd, words = run()
    fit = carries.fit_weights(vd, words, LSB)
    assert fit.weights == pytest.approx(WEIGHTS, abs=1e-12)
    assert fit.sampled == pytest.approx([GAIN * vin + PEDESTAL for vin in INPUTS], abs=1e-12)
    assert fit.residual < 1e-12
    gain, pedestal, spread = carries.fit_sampling(fit.sampled[1:], INPUTS[1:])
    assert (gain, pedestal / LSB) == pytest.approx((GAIN, PEDESTAL / LSB), abs=1e-9)
    assert spread < 1e-12


def test_an_ideal_array_has_no_attenuation():
    ideal = LSB * 2.0 ** np.arange(8)
    assert carries.attenuation(ideal, VDD) == pytest.approx(1.0)
    # 0.95 of 254.63 units of 2 VREF / 256 against 255 x VREF / 128
    assert carries.attenuation(WEIGHTS, VDD) == pytest.approx(0.95 * 254.63 / 255)


def test_a_residual_just_within_its_bound_passes_and_just_past_it_fails():
    vd, words = run()
    inside = carries.fit_weights(vd + unfittable(words, 0.999 * carries.MAX_RESIDUAL * LSB), words, LSB)
    assert inside.residual / LSB == pytest.approx(0.999 * carries.MAX_RESIDUAL)
    with pytest.raises(MeasureError, match=r"fit run: the fit's rms residual 0.0501 LSB exceeds 0.05 LSB.*"
                                           r"at conversion \d, step \d"):
        carries.fit_weights(vd + unfittable(words, 1.002 * carries.MAX_RESIDUAL * LSB), words, LSB, "fit run")


def test_conversions_that_all_keep_d7_leave_bit_7_unobservable():
    vd, words = run([LSB * value for value in (90.0, 3.3, 40.2, 100.7)])
    assert all(word >> 7 for word in words)
    with pytest.raises(MeasureError, match="singular: bit 7 never leaves .* D7 = 1.* unobservable"):
        carries.fit_weights(vd, words, LSB)


def test_one_conversion_is_too_few_readings_for_a_residual():
    vd, words = run(INPUTS[3:])
    with pytest.raises(MeasureError, match="8 readings can't fit 9 unknowns"):
        carries.fit_weights(vd, words, LSB)


def test_readings_that_are_not_numbers_or_do_not_match_the_words_fail():
    vd, words = run()
    vd[2, 4] = np.nan
    with pytest.raises(MeasureError, match="not a number"):
        carries.fit_weights(vd, words, LSB)
    with pytest.raises(MeasureError, match="readings for 3 conversions"):
        carries.fit_weights(run()[0], words[:3], LSB)


def test_the_gain_fit_needs_two_inputs_and_a_rising_transfer():
    with pytest.raises(MeasureError, match="two different inputs"):
        carries.fit_sampling([0.1, 0.1], [0.1, 0.1])
    with pytest.raises(MeasureError, match="fall as the input rises"):
        carries.fit_sampling([0.1, -0.1], [-0.1, 0.1])
    with pytest.raises(MeasureError, match="3 sampled values for 2 inputs"):
        carries.fit_sampling([0.1, 0.2, 0.3], [0.1, 0.2])


# OFFSET

def bracket_case(low, high, first=0):
    """Two conversions whose only decisions near the offset are a 0 at low and a 1 at high, in LSB."""
    # 1000 0000: a 1 in step 1 and zeros after it; 0111 1111: a 0 in step 1 and ones after it
    words = [0b1000_0000, 0b0111_1111]
    vd = np.array([[high] + [-5.0 - step for step in range(7)], [low] + [5.0 + step for step in range(7)]])
    return vd * LSB, words


def test_the_offset_lies_in_the_middle_of_the_bracket():
    vd, words = run()
    offset, width = carries.bracket_offset(vd[1:], words[1:], 0.0, LSB)
    assert offset - width / 2 <= OFFSET <= offset + width / 2
    assert width / LSB <= 0.3 * GAIN + 1e-9


def test_a_bracket_just_within_its_width_passes_and_just_past_it_fails():
    half = carries.MAX_BRACKET / 2
    offset, width = carries.bracket_offset(*bracket_case(-half + 1e-6, half - 1e-6), 0.0, LSB)
    assert (offset / LSB, width / LSB) == pytest.approx((0.0, carries.MAX_BRACKET - 2e-6))
    with pytest.raises(MeasureError, match=r"fit run: the offset's bracket is 0.4 LSB wide, more than 0.4 LSB, "
                                           r"between conversion 2, step 1 and conversion 1, step 1"):
        carries.bracket_offset(*bracket_case(-half - 1e-6, half + 1e-6), 0.0, LSB, first=1, where="fit run")


def test_the_brackets_ends_are_the_greatest_zero_and_the_least_one_in_either_order():
    words = [0b1000_0000, 0b1000_0000, 0b0111_1111, 0b0111_1111]
    ones = [[0.10] + [-5.0] * 7, [0.25] + [-5.0] * 7]
    zeros = [[-0.10] + [5.0] * 7, [-0.30] + [5.0] * 7]
    for order in (1, -1):
        vd = np.array(ones[::order] + zeros[::order]) * LSB
        offset, width = carries.bracket_offset(vd, words, 0.0, LSB)
        assert (offset / LSB, width / LSB) == pytest.approx((0.0, 0.2))


def test_decisions_against_their_readings_within_the_residual_close_the_bracket_and_beyond_it_empty_it():
    tolerance = 0.01 * LSB
    offset, width = carries.bracket_offset(*bracket_case(0.009, 0.0), tolerance, LSB)
    assert (offset / LSB, width / LSB) == pytest.approx((0.0045, -0.009))
    with pytest.raises(MeasureError, match=r"bracket is empty: conversion 0, step 1 gave 1 at 0 LSB and "
                                           r"conversion 1, step 1 gave 0 at 0.011 LSB"):
        carries.bracket_offset(*bracket_case(0.011, 0.0), tolerance, LSB)


def test_decisions_of_one_sign_alone_bound_nothing():
    words = [0b1111_1111]
    vd = np.array([[1.0 - 0.1 * step for step in range(8)]]) * LSB
    with pytest.raises(MeasureError, match="no decision of 0"):
        carries.bracket_offset(vd, words, 0.0, LSB)


# PLACEMENT AND PREDICTION

def test_the_127_128_transition_lies_at_the_offset_less_the_pedestal_with_unit_gain():
    # by hand: the trial code of step 1 is mid-scale, so the loop's code reaches 128 where
    # Vin + q - Vos = 0
    below, above = carries.placements(WEIGHTS, 1.0, PEDESTAL, OFFSET, (128,), 0.25 * LSB, VDD)
    assert below == pytest.approx(OFFSET - PEDESTAL - 0.25 * LSB, abs=1e-9)
    assert above == pytest.approx(OFFSET - PEDESTAL + 0.25 * LSB, abs=1e-9)


def test_inputs_placed_each_side_of_the_major_carries_convert_to_their_codes():
    uppers = (128, 64, 192, 32, 224)
    placed = carries.placements(WEIGHTS, GAIN, PEDESTAL, OFFSET, uppers, 0.25 * LSB, VDD)
    codes = carries.predict(WEIGHTS, GAIN, PEDESTAL, OFFSET, placed)
    assert list(codes) == [code for upper in uppers for code in (upper - 1, upper)]
    # the made-up converter agrees with the loop
    assert [conversion(vin)[1] for vin in placed] == list(codes)


def test_an_input_just_outside_the_full_scale_fails():
    _, top = carries.placements(WEIGHTS, GAIN, PEDESTAL, OFFSET, (224,), 0.25 * LSB, VDD)
    assert carries.placements(WEIGHTS, GAIN, PEDESTAL, OFFSET, (224,), 0.25 * LSB, top + 1e-9)[1] == top
    with pytest.raises(MeasureError, match="at 223/224 lies outside the full scale"):
        carries.placements(WEIGHTS, GAIN, PEDESTAL, OFFSET, (224,), 0.25 * LSB, top - 1e-9)
    with pytest.raises(MeasureError, match="256 is not the upper code"):
        carries.placements(WEIGHTS, GAIN, PEDESTAL, OFFSET, (256,), 0.25 * LSB, VDD)


def test_the_largest_weight_change_is_found_in_either_order():
    first = WEIGHTS.copy()
    first[2] += 0.3 * LSB
    first[5] -= 0.5 * LSB
    second = WEIGHTS.copy()
    second[2] += 0.5 * LSB
    second[5] -= 0.3 * LSB
    assert carries.largest_change(WEIGHTS, first) == pytest.approx((0.5 * LSB, 5))
    assert carries.largest_change(WEIGHTS, second) == pytest.approx((0.5 * LSB, 2))
    assert carries.largest_change(first, WEIGHTS) == pytest.approx((0.5 * LSB, 5))


# READING THE WAVEFORMS

def test_readings_past_the_end_of_the_waveform_name_the_conversion_and_step():
    t = np.linspace(0, 1e-6, 101)
    vd = np.zeros_like(t)
    steps = [[1e-7 * (step + 1) for step in range(8)], [0.5e-6 + 1e-7 * step for step in range(8)]]
    with pytest.raises(MeasureError, match=r"corner tt: conversion 1, step 7, is read at 1.1e-06 s, outside"):
        carries.settled(t, vd, steps, "corner tt")
    assert carries.settled(t, vd, steps[:1]).shape == (1, 8)


def levels(word):
    t = np.array([0.0, 1e-6])
    return t, [np.full(2, VDD * (word >> bit & 1)) for bit in range(7, -1, -1)], np.full(2, VDD)


def test_the_word_is_read_from_dout_with_eoc_high():
    t, dout, eoc = levels(0b1010_0110)
    assert carries.words(t, dout, eoc, [0.5e-6], VDD) == [0b1010_0110]


def test_an_undecided_bit_or_a_missing_eoc_is_a_conversion_that_did_not_finish():
    t, dout, eoc = levels(0b1010_0110)
    dout[3][:] = 0.5 * VDD
    with pytest.raises(MeasureError, match=r"corner ss: conversion 0 did not finish: DOUT\[4\] is undecided at "
                                           r"0.600 V in the step 0 after it"):
        carries.words(t, dout, eoc, [0.5e-6], VDD, "corner ss")
    t, dout, eoc = levels(0b1010_0110)
    with pytest.raises(MeasureError, match="conversion 1 did not finish: EOC is low"):
        carries.words(t, dout, np.array([VDD, 0.0]), [0.0, 1e-6], VDD)
    with pytest.raises(MeasureError, match="conversion 0, the step 0 after it, is read at 2e-06 s, outside"):
        carries.words(t, dout, eoc, [2e-6], VDD)


# CODE CENTRES

def test_a_code_centre_lies_halfway_between_its_two_transitions():
    edges = linearity.transitions(WEIGHTS)
    for code in (1, 127, 128, 254):
        vin = carries.centres(WEIGHTS, GAIN, PEDESTAL, OFFSET, [code], 1.2)[0]
        level = GAIN * vin + PEDESTAL - OFFSET
        assert level == pytest.approx((edges[code - 1] + edges[code]) / 2)
        assert int(carries.predict(WEIGHTS, GAIN, PEDESTAL, OFFSET, [vin])[0]) == code


@pytest.mark.parametrize("code", [0, 255, 256, -1])
def test_a_code_with_a_transition_on_one_side_only_has_no_centre(code):
    with pytest.raises(MeasureError, match=f"centres at tt: code {code} has no transition"):
        carries.centres(WEIGHTS, GAIN, PEDESTAL, OFFSET, [code], 1.2, where="centres at tt")


def test_a_centre_outside_the_full_scale_is_refused():
    vin = carries.centres(WEIGHTS, GAIN, PEDESTAL, OFFSET, [254], 1.2)[0]
    assert carries.centres(WEIGHTS, GAIN, PEDESTAL, OFFSET, [254], vin * 1.0001) == [vin]
    with pytest.raises(MeasureError, match="lies outside the full scale"):
        carries.centres(WEIGHTS, GAIN, PEDESTAL, OFFSET, [254], vin * 0.9999)


# SAMPLE RATE

def test_the_rate_is_the_highest_whose_codes_and_those_below_it_are_all_right():
    assert carries.sample_rate({1.0: 0, 1.5: 0}, 0.1, 0.1) == 1.5
    assert carries.sample_rate({1.5: 0, 1.0: 0}, 0.1, 0.1) == 1.5
    assert carries.sample_rate({1.0: 0, 1.5: 1}, 0.1, 0.1) == 1.0
    assert carries.sample_rate({1.5: 1, 1.0: 0}, 0.1, 0.1) == 1.0
    # a code wrong at the lower rate gives none, whatever the higher rate did
    assert carries.sample_rate({1.0: 1, 1.5: 0}, 0.1, 0.1) == 0.0
    assert carries.sample_rate({1.5: 0, 1.0: 2}, 0.1, 0.1) == 0.0


@pytest.mark.parametrize("dnl, inl, rate", [(0.5, 0.2, 1.5), (0.2, 0.5, 1.5), (0.5001, 0.2, 0.0), (0.2, 0.5001, 0.0),
                                             (-0.5001, 0.2, 0.0), (0.2, -0.5001, 0.0)])
def test_a_dnl_or_inl_just_past_half_an_lsb_gives_no_rate(dnl, inl, rate):
    assert carries.sample_rate({1.0: 0, 1.5: 0}, dnl, inl) == rate


@pytest.mark.parametrize("errors, dnl, inl, message", [({}, 0.1, 0.1, "no rate was converted"),
                                                       ({1.0: 0}, float("nan"), 0.1, "the DNL from the weights"),
                                                       ({1.0: 0}, 0.1, float("inf"), "the INL from the weights"),
                                                       ({1.0: -1}, 0.1, 0.1, "-1 wrong codes at 1 MS/s")])
def test_a_rate_that_cannot_be_judged_is_an_error(errors, dnl, inl, message):
    with pytest.raises(MeasureError, match=f"corner ss: {message}"):
        carries.sample_rate(errors, dnl, inl, where="corner ss")
