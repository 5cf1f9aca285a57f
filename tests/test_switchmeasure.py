import math

import numpy as np
import pytest

from brusar.measure import switches as sm
from brusar.measure import MeasureError

LSB = 2 * 1.2 / 256


# ON-RESISTANCE

@pytest.mark.parametrize("order", [1, -1])
def test_on_resistance_is_the_largest_over_the_sweep_in_either_order(order):
    vin = np.array([0.0, 0.5, 1.14])[::order]
    resistance = np.array([2450.0, 2900.0, 3900.0])[::order]
    ohm, where = sm.on_resistance(vin, 10e-3 / resistance, 10e-3)
    assert ohm == pytest.approx(3900.0)
    assert where == pytest.approx(1.14)


def test_on_resistance_needs_a_conducting_switch():
    with pytest.raises(MeasureError, match=r"ron.raw: the switch carries 0 A at vin = 0.5 V"):
        sm.on_resistance([0, 0.5, 1.0], [1e-6, 0, 1e-6], 10e-3, where="ron.raw")
    with pytest.raises(MeasureError, match=r"carries -1e-06 A at vin = 1 V"):
        sm.on_resistance([0, 0.5, 1.0], [1e-6, 1e-6, -1e-6], 10e-3)
    with pytest.raises(MeasureError, match="not positive"):
        sm.on_resistance([0, 0.5, 1.0], [1e-6] * 3, 0.0)


def test_garbled_on_resistance_sweep_fails():
    with pytest.raises(MeasureError, match="current holds a value that is not a number"):
        sm.on_resistance([0, 0.5, 1.0], [1e-6, math.nan, 1e-6], 10e-3)
    with pytest.raises(MeasureError, match="differ in length"):
        sm.on_resistance([0, 0.5, 1.0], [1e-6, 1e-6], 10e-3)
    with pytest.raises(MeasureError, match="fewer than two points"):
        sm.on_resistance([], [], 10e-3)


# TRACKING AND HOLD

def sine_openings(delay=-2.5e-9, errors=()):
    """A 469 kHz differential sine of 1.2 V, opened every 1 us and held as the input a delay later, plus (index, volts) errors.

    Openings 7 and 23 fall on the sine's peaks, where a shift of the delay cannot take up an error.
    """
    t = np.linspace(0.0, 34e-6, 340001)
    vin = 1.2 * np.sin(2 * np.pi * 468.75e3 * t)
    openings = 1e-6 * np.arange(1, 33) + 0.1e-9
    held = 1.2 * np.sin(2 * np.pi * 468.75e3 * (openings + delay))
    for index, volts in errors:
        held[index] += volts
    return t, vin, openings, held


def test_tracking_error_takes_out_one_aperture_delay():
    t, vin, openings, held = sine_openings()
    volts, delay, _ = sm.tracking_error(t, vin, openings, held, (-10e-9, 15e-9))
    assert delay == pytest.approx(-2.5e-9, abs=2e-12)
    assert volts < 0.01 * LSB
    # without the delay the same samples miss the input by about 3.5 mV
    assert np.max(np.abs(held - np.interp(openings, t, vin))) > 0.3 * LSB


@pytest.mark.parametrize("worse, other", [(7, 23), (23, 7)])
def test_tracking_error_is_the_worst_opening_in_either_order(worse, other):
    t, vin, openings, held = sine_openings(errors=[(worse, -0.3 * LSB), (other, 0.2 * LSB)])
    volts, delay, worst = sm.tracking_error(t, vin, openings, held, (-10e-9, 15e-9))
    assert worst == worse
    assert volts == pytest.approx(0.3 * LSB, rel=0.01)
    assert delay == pytest.approx(-2.5e-9, abs=0.1e-9)


def test_tracking_error_just_past_a_quarter_lsb():
    t, vin, openings, held = sine_openings(errors=[(7, 0.26 * LSB)])
    volts, _, _ = sm.tracking_error(t, vin, openings, held, (-10e-9, 15e-9))
    assert 0.25 * LSB < volts < 0.27 * LSB


def test_tracking_error_with_a_delay_outside_its_span_fails():
    t, vin, openings, held = sine_openings(delay=-12e-9)
    with pytest.raises(MeasureError, match="sine.raw: the held samples match the input best at a delay of"):
        sm.tracking_error(t, vin, openings, held, (-10e-9, 15e-9), where="sine.raw")


def test_garbled_or_missing_tracking_input_fails():
    t, vin, openings, held = sine_openings()
    with pytest.raises(MeasureError, match="32 openings for 31 held samples"):
        sm.tracking_error(t, vin, openings, held[:31], (-10e-9, 15e-9))
    with pytest.raises(MeasureError, match="a held sample is not a number"):
        sm.tracking_error(t, vin, openings, np.where(openings > 5e-6, math.nan, held), (-10e-9, 15e-9))
    with pytest.raises(MeasureError, match="vin holds a value that is not a number"):
        sm.tracking_error(t, np.where(t > 5e-6, math.nan, vin), openings, held, (-10e-9, 15e-9))
    with pytest.raises(MeasureError, match="opening 31 plus the longest delay .* lies outside"):
        sm.tracking_error(t, vin, openings + 2e-6, held, (-10e-9, 15e-9))
    with pytest.raises(MeasureError, match="span .* is garbled"):
        sm.tracking_error(t, vin, openings, held, (15e-9, -10e-9))


def test_held_samples_at_each_instant():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.0, 4.0, 9.0]
    assert sm.held_samples(t, v, [0.5, 3.0]) == pytest.approx([0.5, 9.0])


def test_held_sample_outside_the_waveform_fails():
    t = [0.0, 1.0, 2.0, 3.0]
    v = [0.0, 1.0, 4.0, 9.0]
    with pytest.raises(MeasureError, match="hold.raw: instant 1 at 3.01 s lies outside"):
        sm.held_samples(t, v, [0.5, 3.01], where="hold.raw")
    with pytest.raises(MeasureError, match="instant 0 at -0.01 s lies outside"):
        sm.held_samples(t, v, [-0.01])
    with pytest.raises(MeasureError, match="no instants"):
        sm.held_samples(t, v, [])
    with pytest.raises(MeasureError, match="differ in length"):
        sm.held_samples(t, v[:3], [0.5])


def pedestal_wave():
    """0.1 V until the switch opens at 4 ns, a glitch to 5 ns, then 0.098 V rising 1 mV/ns; time steps uneven."""
    t = np.sort(np.concatenate((np.linspace(0, 10e-9, 41), np.linspace(6e-9, 7e-9, 200))))
    vdiff = np.where(t < 4e-9, 0.1, 0.098 + 1e6 * (t - 4e-9))
    vdiff = np.where((t > 4e-9) & (t < 5e-9), 0.3, vdiff)
    return t, vdiff


def test_pedestal_is_the_time_mean_after_minus_the_value_before():
    # The ramp's mean over 6.1 to 9.1 ns is 0.098 + 3.6 mV; a mean over the samples, crowded
    # into 6 to 7 ns, would be about 1 mV lower.
    t, vdiff = pedestal_wave()
    step = sm.pedestal(t, vdiff, 4e-9, 0.5e-9, (2.1e-9, 5.1e-9))
    assert step == pytest.approx(-2e-3 + 3.6e-3, abs=1e-9)


def test_pedestal_windows_outside_the_waveform_or_garbled_fail():
    t, vdiff = pedestal_wave()
    sm.pedestal(t, vdiff, 4e-9, 0.5e-9, (2e-9, 6e-9))
    with pytest.raises(MeasureError, match="ped.raw: the end of the held window at 1.001e-08 s lies outside"):
        sm.pedestal(t, vdiff, 4e-9, 0.5e-9, (2e-9, 6.01e-9), where="ped.raw")
    with pytest.raises(MeasureError, match="the value before the switch opens"):
        sm.pedestal(t, vdiff, 4e-9, 4.1e-9, (2e-9, 6e-9))
    with pytest.raises(MeasureError, match="garbled"):
        sm.pedestal(t, vdiff, 4e-9, 0.5e-9, (3e-9, 2e-9))
    with pytest.raises(MeasureError, match="garbled"):
        sm.pedestal(t, vdiff, 4e-9, math.nan, (2e-9, 3e-9))


def test_droop_is_the_change_in_hold():
    t = np.linspace(0, 100e-9, 11)
    vdiff = 0.5 - 1e3 * t
    assert sm.droop(t, vdiff, 15e-9, 95e-9) == pytest.approx(-80e-6)
    assert sm.droop(t, vdiff[::-1], 15e-9, 95e-9) == pytest.approx(80e-6)


def test_droop_window_must_lie_in_the_waveform():
    t = np.linspace(0, 100e-9, 11)
    vdiff = 0.5 - 1e3 * t
    sm.droop(t, vdiff, 0, 100e-9)
    with pytest.raises(MeasureError, match="droop.raw: the end of the hold at 1.01e-07 s lies outside"):
        sm.droop(t, vdiff, 0, 101e-9, where="droop.raw")
    with pytest.raises(MeasureError, match="is empty"):
        sm.droop(t, vdiff, 50e-9, 50e-9)
    with pytest.raises(MeasureError, match="vdiff holds a value that is not a number"):
        sm.droop(t, np.where(t > 50e-9, math.nan, vdiff), 0, 100e-9)


# STRESS

T = [0.0, 1e-9, 2e-9, 3e-9]
NODES = {
    "gate": [0.0, 2.3, 1.2, 0.0],
    "in": [0.0, 0.6, 0.6, 0.0],
    "vdd": [1.2] * 4,
    "x": [0.0, 0.3, 0.3, 0.0],
}
# worst |V| of each: mswitch 1.7 (gs at 1 ns), mcascode 2.0 (ds at 1 ns), mground 0.3
SWITCH = ("mswitch", ("vdd", "gate", "in"))
CASCODE = ("mcascode", ("gate", "vdd", "x"))
GROUND = ("mground", ("x", "0", "vss"))


@pytest.mark.parametrize("devices", [[CASCODE, SWITCH, GROUND], [GROUND, SWITCH, CASCODE]])
def test_stress_finds_the_worst_device_wherever_it_is_listed(devices):
    volts, device, which, at = sm.stress(T, NODES, dict(devices), ground={"vss"})
    assert (device, which) == ("mcascode", "ds")
    assert volts == pytest.approx(2.0)
    assert at == pytest.approx(1e-9)


@pytest.mark.parametrize("devices", [[SWITCH, GROUND], [GROUND, SWITCH]])
def test_stress_of_a_gate_drive(devices):
    volts, device, which, at = sm.stress(T, NODES, dict(devices), ground={"vss"})
    assert (device, which) == ("mswitch", "gs")
    assert volts == pytest.approx(1.7)
    assert at == pytest.approx(1e-9)


def test_stress_names_a_device_on_a_missing_node():
    with pytest.raises(MeasureError, match="sw.raw: device mground names node vss, which the waveform lacks"):
        sm.stress(T, NODES, dict([SWITCH, GROUND]), where="sw.raw")
    with pytest.raises(MeasureError, match="device mx names node nowhere"):
        sm.stress(T, NODES, {"mx": ("in", "nowhere", "0")})
    with pytest.raises(MeasureError, match="no devices"):
        sm.stress(T, NODES, {})


def test_garbled_stress_waveforms_fail():
    with pytest.raises(MeasureError, match=r"v\(gate\) holds a value that is not a number"):
        sm.stress(T, {**NODES, "gate": [0, math.nan, 0, 0]}, dict([SWITCH]))
    with pytest.raises(MeasureError, match="differ in length"):
        sm.stress(T, {**NODES, "in": [0, 0, 0]}, dict([SWITCH]))


# SETTLING

def ringing(end=0.0):
    """1.0 V plus an error of 1, -0.5, 0.2, -0.1, 0, 0, end at t = 0 to 6 s."""
    return np.arange(7.0), 1.0 + np.array([1.0, -0.5, 0.2, -0.1, 0.0, 0.0, end])


def test_settle_time_just_past_the_last_excursion():
    t, v = ringing()
    # band 0.101 takes in the -0.1 excursion: entry on the way down from 0.2, at 2 + 0.099 / 0.3 s
    assert sm.settle_time(t, v, 0, 1.0, 0.101) == pytest.approx(2.33)
    # band 0.099 leaves it out: entry on the way up from -0.1, at 3 + 0.001 / 0.1 s
    assert sm.settle_time(t, v, 0, 1.0, 0.099) == pytest.approx(3.01)


def test_settle_time_counts_from_start():
    t, v = ringing()
    assert sm.settle_time(t, v, 1.5, 1.0, 0.099) == pytest.approx(1.51)
    assert sm.settle_time(t, v, 3.5, 1.0, 0.099) == 0.0


def test_settle_time_of_a_first_order_step():
    # v = V (1 - exp(-(t - t0) / tau)) enters the band b at tau ln(V / b) after t0
    tau, t0, final, band = 1e-9, 5e-9, 0.6, LSB / 4
    t = np.linspace(0, 30e-9, 3001)
    v = final * (1 - np.exp(-np.clip(t - t0, 0, None) / tau))
    assert sm.settle_time(t, v, t0, final, band) == pytest.approx(tau * math.log(final / band), rel=0.01)


def test_settle_time_that_never_settles_fails():
    t, v = ringing(end=0.05)
    assert sm.settle_time(t, v, 0, 1.0, 0.101) == pytest.approx(2.33)
    with pytest.raises(MeasureError, match=r"step.raw: v ends 0.05 V from 1 V, outside the band of \+-0.049 V"):
        sm.settle_time(t, v, 0, 1.0, 0.049, where="step.raw")


def test_settle_time_after_the_end_or_garbled_fails():
    t, v = ringing()
    with pytest.raises(MeasureError, match="step.raw: the waveform ends at 6 s, before the settling starts at 6 s"):
        sm.settle_time(t, v, 6.0, 1.0, 0.1, where="step.raw")
    with pytest.raises(MeasureError, match="before the waveform"):
        sm.settle_time(t, v, -1.0, 1.0, 0.1)
    with pytest.raises(MeasureError, match="garbled"):
        sm.settle_time(t, v, 0, 1.0, 0.0)
    with pytest.raises(MeasureError, match="v holds a value that is not a number"):
        sm.settle_time(t, np.where(t == 3, math.nan, v), 0, 1.0, 0.1)
    with pytest.raises(MeasureError, match="fewer than two points"):
        sm.settle_time([], [], 0, 1.0, 0.1)


# SPECTRUM

N, CYCLES = 256, 13


def tone(cycles=CYCLES, n=N, harmonics=(), amplitude=0.5):
    """A sine on a 0.6 V level, plus (order, dBc) harmonics at their own phases."""
    k = np.arange(n)
    samples = 0.6 + amplitude * np.sin(2 * math.pi * cycles * k / n + 0.3)
    for order, dbc in harmonics:
        samples += amplitude * 10 ** (dbc / 20) * np.sin(2 * math.pi * order * cycles * k / n + 0.7 * order)
    return samples


def test_sfdr_of_a_third_harmonic():
    assert sm.sfdr(tone(harmonics=[(3, -60)]), CYCLES) == pytest.approx(60, abs=0.1)


@pytest.mark.parametrize("harmonics", [[(2, -70), (3, -60)], [(2, -60), (3, -70)]])
def test_sfdr_takes_the_larger_spur_in_either_order(harmonics):
    assert sm.sfdr(tone(harmonics=harmonics), CYCLES) == pytest.approx(60, abs=0.1)


def test_sfdr_of_a_folded_harmonic_and_a_nyquist_spur():
    # 3 x 101 = 303 cycles fold to bin 47
    assert sm.sfdr(tone(cycles=101, harmonics=[(3, -60)]), 101) == pytest.approx(60, abs=0.1)
    nyquist = tone() + 0.5e-3 * np.cos(math.pi * np.arange(N))
    assert sm.sfdr(nyquist, CYCLES) == pytest.approx(60, abs=0.1)


def test_sfdr_needs_coprime_cycles():
    sm.sfdr(tone(cycles=13), 13)
    with pytest.raises(MeasureError, match="fft.raw: 14 cycles and 256 samples share the factor 2"):
        sm.sfdr(tone(cycles=14), 14, where="fft.raw")
    with pytest.raises(MeasureError, match="not a whole number below Nyquist"):
        sm.sfdr(tone(cycles=13), 13.5)
    with pytest.raises(MeasureError, match="not a whole number below Nyquist"):
        sm.sfdr(tone(cycles=129), 129)


def test_sfdr_needs_eight_samples():
    sm.sfdr(tone(cycles=3, n=8), 3)
    with pytest.raises(MeasureError, match="7 samples, fewer than 8"):
        sm.sfdr(tone(cycles=3, n=7), 3)
    with pytest.raises(MeasureError, match="0 samples"):
        sm.sfdr([], 3)
    with pytest.raises(MeasureError, match="not a number"):
        sm.sfdr(np.where(np.arange(N) == 5, math.nan, tone()), CYCLES)


# CHARGE

def test_supply_charge_keeps_the_sign():
    t = np.linspace(0, 2e-9, 21)
    assert sm.supply_charge(t, np.full_like(t, -10e-6), 0, 2e-9) == pytest.approx(-20e-15)
    assert sm.supply_charge(t, np.full_like(t, 10e-6), 0, 2e-9) == pytest.approx(20e-15)


def test_supply_charge_interpolates_the_window_edges():
    t = np.array([0, 1, 2, 3, 4]) * 1e-9
    current = 10e-6 * np.array([0, 1, 2, 3, 4])
    assert sm.supply_charge(t, current, 0.5e-9, 3.5e-9) == pytest.approx(60e-15)


def test_supply_charge_needs_two_samples_and_clean_current():
    t = np.array([0, 1, 2, 3, 4]) * 1e-9
    current = np.full_like(t, -10e-6)
    sm.supply_charge(t, current, 1e-9, 2e-9)
    with pytest.raises(MeasureError, match="vref.raw: fewer than two samples"):
        sm.supply_charge(t, current, 1.5e-9, 2.5e-9, where="vref.raw")
    with pytest.raises(MeasureError, match="current holds a value that is not a number"):
        sm.supply_charge(t, np.where(t > 2e-9, math.nan, current), 0, 4e-9)
    with pytest.raises(MeasureError, match="differ in length"):
        sm.supply_charge(t, current[:4], 0, 4e-9)
