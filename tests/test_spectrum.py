import math

import numpy as np
import pytest

from brusar.measure import spectrum
from brusar.measure import MeasureError

IDEAL_SNDR_DB = 6.02 * 8 + 1.76


def tones(n, m, harmonics=()):
    """A 127-code sine of m cycles about code 128, plus (harmonic, dBc) tones that fold as sampled."""
    k = np.arange(n)
    record = 128 + 127 * np.cos(2 * np.pi * m * k / n + 0.3)
    for harmonic, dbc in harmonics:
        record += 127 * 10 ** (dbc / 20) * np.cos(2 * np.pi * harmonic * m * k / n + 1.1)
    return record


def quantised(n, phase=0.01):
    """Codes of an ideal 8-bit quantiser for a full-scale sine at spectrum.cycles(n)."""
    m = spectrum.cycles(n)
    sine = 128 + 128 * np.sin(2 * np.pi * m * np.arange(n) / n + phase)
    return np.clip(np.floor(sine), 0, 255), m


# CYCLES

@pytest.mark.parametrize("n, m", [(64, 31), (512, 255), (4096, 2047), (spectrum.MIN_SAMPLES, 15),
                                  (65, 31), (33, 13), (57, 25)])
def test_cycles_sit_just_below_half_the_samples(n, m):
    assert spectrum.cycles(n) == m


@pytest.mark.parametrize("n, message", [(spectrum.MIN_SAMPLES - 1, "31 samples, fewer than 32"),
                                        (64.5, "64.5 samples is not a whole number"),
                                        ("64", "'64' samples is not a whole number")])
def test_cycles_refuses_a_short_or_broken_length(n, message):
    with pytest.raises(MeasureError, match=f"^fft tt: {message}"):
        spectrum.cycles(n, "fft tt")


# QUANTISER

def test_ideal_quantiser_gives_the_textbook_sndr():
    codes, m = quantised(4096)
    found = spectrum.figures(codes, m, "fft tt")
    assert found.sndr_db == pytest.approx(IDEAL_SNDR_DB, abs=0.3)
    assert found.enob == pytest.approx(8.0, abs=0.05)
    assert found.amplitude == pytest.approx(128.0, abs=0.1)
    assert found.sfdr_db > found.sndr_db


def test_short_quantiser_records_scatter_by_a_few_db():
    for phase in np.linspace(0.01, 2 * np.pi / 64, 16, endpoint=False):
        codes, m = quantised(64, phase)
        assert spectrum.figures(codes, m, "fft tt").sndr_db == pytest.approx(IDEAL_SNDR_DB, abs=3.0)


# SPURS

@pytest.mark.parametrize("harmonics, spur_bin", [([(2, -60.0), (3, -65.0)], 2),
                                                 ([(2, -65.0), (3, -60.0)], 253)])
def test_sfdr_is_the_largest_spur_in_either_order(harmonics, spur_bin):
    found = spectrum.figures(tones(512, 255, harmonics), 255, "fft ss")
    assert found.spur_bin == spur_bin
    assert found.sfdr_db == pytest.approx(60.0, abs=0.1)
    assert found.sndr_db == pytest.approx(-10 * math.log10(10**-6.0 + 10**-6.5), abs=0.01)


def test_third_harmonic_folds_next_to_the_signal():
    found = spectrum.figures(tones(4096, 2047, [(3, -50.0)]), 2047, "fft ff")
    assert found.spur_bin == 2045
    assert found.sfdr_db == pytest.approx(50.0, abs=0.1)


def test_nyquist_bin_counts_once():
    record = tones(64, 31) + 127 * 10 ** (-40 / 20) * (-1.0) ** np.arange(64)
    found = spectrum.figures(record, 31, "fft tt")
    assert found.spur_bin == 32
    assert found.sfdr_db == pytest.approx(40.0 - 20 * math.log10(math.sqrt(2)), abs=0.01)


@pytest.mark.parametrize("dbc", [-50.0, -62.0])
def test_enob_of_a_known_sndr(dbc):
    found = spectrum.figures(tones(512, 255, [(3, dbc)]), 255, "fft tt")
    assert found.sndr_db == pytest.approx(-dbc, abs=0.001)
    assert found.enob == pytest.approx((-dbc - 1.76) / 6.02, abs=0.001)


def test_record_without_a_signal_is_refused():
    with pytest.raises(MeasureError, match="^fft sf: no signal in bin 31"):
        spectrum.figures(np.tile([0.0, 1.0], 32), 31, "fft sf")


# RECORD LIMITS

@pytest.mark.parametrize("n, m", [(64, 31), (65, 31), (spectrum.MIN_SAMPLES, 15), (64, 1)])
def test_coherent_record_is_accepted(n, m):
    assert spectrum.check_record(tones(n, m), m, "fft tt").size == n


def test_two_distinct_codes_are_enough():
    codes = (tones(64, 31) > 128).astype(float)
    assert spectrum.check_record(codes, 31, "fft tt").size == 64


@pytest.mark.parametrize("n, m, message", [
    (65, 33, "33 cycles in 65 samples does not lie strictly between 0 and 32.5"),
    (64, 33, "33 cycles in 64 samples does not lie strictly"),
    (64, 0, "0 cycles in 64 samples does not lie strictly"),
    (64, -1, "-1 cycles in 64 samples does not lie strictly"),
    (65, 32, "32 cycles is even"),
    (96, 45, "45 cycles and 96 samples share the factor 3"),
    (spectrum.MIN_SAMPLES - 1, 15, "31 samples, fewer than 32"),
    (64, 31.5, "31.5 cycles is not a whole number"),
])
def test_record_past_a_limit_is_refused(n, m, message):
    with pytest.raises(MeasureError, match=f"^fft ss: {message}"):
        spectrum.check_record(np.arange(n) % 7, m, "fft ss")


@pytest.mark.parametrize("codes, message", [
    (np.where(np.arange(64) == 9, np.nan, np.arange(64) % 7), "sample 9 is nan, not a code"),
    ([], "0 samples, fewer than 32"),
    (np.full(64, 17.0), "every sample is code 17"),
    (np.ones((2, 64)), r"the record has shape \(2, 64\)"),
    (["x"] * 64, "the record holds something that is not a code"),
])
def test_garbled_record_is_refused_naming_the_corner(codes, message):
    for measure in (spectrum.check_record, spectrum.figures, spectrum.sine_fit):
        with pytest.raises(MeasureError, match=f"^fft fs: {message}"):
            measure(codes, 31, "fft fs")


# SINE FIT

def test_sine_fit_agrees_on_the_quantiser_record():
    codes, m = quantised(4096)
    assert spectrum.sine_fit(codes, m, "fft tt") == pytest.approx(spectrum.figures(codes, m, "fft tt").sndr_db,
                                                                  abs=0.05)


def test_sine_fit_agrees_on_a_short_noisy_record():
    noise = np.random.default_rng(8).normal(0.0, 2.0, 64)
    codes = np.round(tones(64, 31, [(3, -45.0)]) + noise)
    assert spectrum.sine_fit(codes, 31, "fft tt") == pytest.approx(spectrum.figures(codes, 31, "fft tt").sndr_db,
                                                                   abs=0.05)


# BENCH INPUT

def test_amplitude_below_full_scale():
    assert spectrum.amplitude(2.4, -1.0) == pytest.approx(1.2 * 10 ** (-1 / 20))
    assert spectrum.amplitude(2.4, 0.0) == pytest.approx(1.2)


@pytest.mark.parametrize("full_scale, dbfs, message", [(2.4, 0.1, "0.1 dBFS lies above full scale"),
                                                       (0.0, -1.0, "the full scale 0.0 is not positive"),
                                                       (2.4, math.nan, "the level nan is not a number")])
def test_amplitude_refuses_a_level_past_full_scale(full_scale, dbfs, message):
    with pytest.raises(MeasureError, match=f"^fft bench: {message}"):
        spectrum.amplitude(full_scale, dbfs, "fft bench")
