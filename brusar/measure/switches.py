import math

import numpy as np
from scipy import optimize

from brusar.measure import comparator as measure
from brusar.measure import MeasureError, _checked

SFDR_MIN_SAMPLES = 8


def _inside(where, t, at, what):
    if not (math.isfinite(at) and t[0] <= at <= t[-1]):
        raise MeasureError(f"{where}: {what} at {at:.4g} s lies outside the waveform "
                           f"({t[0]:.4g} to {t[-1]:.4g} s)")


# ON-RESISTANCE

def on_resistance(vin, current, vds, where="switch"):
    """Largest vds / current over a sweep of the input voltage, and the vin where it occurs.

    current is the switch's drain current at each vin for the one small vds, same sign as vds.
    """
    w = _checked(where, vin=vin, current=current)
    if not (math.isfinite(vds) and vds > 0):
        raise MeasureError(f"{where}: the drain-source voltage {vds!r} of the sweep is not positive")
    bad = np.flatnonzero(w["current"] <= 0)
    if bad.size:
        i = bad[0]
        raise MeasureError(f"{where}: the switch carries {w['current'][i]:.4g} A at vin = {w['vin'][i]:.4g} V, "
                           f"so it does not conduct there")
    resistance = vds / w["current"]
    i = int(np.argmax(resistance))
    return float(resistance[i]), float(w["vin"][i])


# TRACKING AND HOLD

def tracking_error(t, vin, openings, held, span, where="switch"):
    """Worst |held sample - input| over the openings, with the input read at each opening plus one delay.

    The delay is common to every opening and chosen within span (low, high) for the least sum
    of squares: a fixed aperture delay shifts every sample alike and costs the converter
    nothing, while what changes from one sample to the next is tracking error. Returns
    (volts, delay, index of the worst opening).
    """
    w = _checked(where, t=t, vin=vin)
    openings = np.asarray(openings, dtype=float)
    held = np.asarray(held, dtype=float)
    if openings.size < 2 or openings.size != held.size:
        raise MeasureError(f"{where}: {openings.size} openings for {held.size} held samples; two or more "
                           f"of each are needed")
    if not np.all(np.isfinite(held)):
        raise MeasureError(f"{where}: a held sample is not a number")
    low, high = span
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise MeasureError(f"{where}: the delay span {low!r} to {high!r} is garbled")
    for number, at in enumerate(openings):
        _inside(where, w["t"], float(at) + low, f"opening {number} less the shortest delay")
        _inside(where, w["t"], float(at) + high, f"opening {number} plus the longest delay")

    def residual(delay):
        return held - np.interp(openings + delay, w["t"], w["vin"])

    # the sum of squares has one minimum within a span much shorter than the input's period
    grid = np.linspace(low, high, 201)
    start = int(np.argmin([np.sum(residual(d) ** 2) for d in grid]))
    bracket = (grid[max(start - 1, 0)], grid[min(start + 1, grid.size - 1)])
    found = optimize.minimize_scalar(lambda d: np.sum(residual(d) ** 2), bounds=bracket, method="bounded",
                                     options={"xatol": 1e-6 * (high - low)})
    delay = float(found.x)
    edge = 0.01 * (high - low)
    if delay < low + edge or delay > high - edge:
        raise MeasureError(f"{where}: the held samples match the input best at a delay of {delay:.4g} s, at the "
                           f"edge of the span {low:.4g} to {high:.4g} s")
    error = residual(delay)
    i = int(np.argmax(np.abs(error)))
    return float(abs(error[i])), delay, i


def held_samples(t, v, instants, where="switch"):
    """v at each instant, interpolated."""
    w = _checked(where, t=t, v=v)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise MeasureError(f"{where}: no instants to sample")
    for number, at in enumerate(instants):
        _inside(where, w["t"], float(at), f"instant {number}")
    return np.interp(instants, w["t"], w["v"])


def pedestal(t, vdiff, t_open, before, after, where="switch"):
    """Differential step when the switch opens, in V.

    The mean of vdiff over [t_open + after[0], t_open + after[1]] (time-weighted, edges
    interpolated) minus vdiff at t_open - before.
    """
    w = _checked(where, t=t, vdiff=vdiff)
    low, high = after
    if not (before >= 0 and 0 <= low < high):
        raise MeasureError(f"{where}: the pedestal windows (before {before!r}, after {low!r} to {high!r}) "
                           f"are garbled")
    _inside(where, w["t"], t_open - before, "the value before the switch opens")
    _inside(where, w["t"], t_open + low, "the start of the held window")
    _inside(where, w["t"], t_open + high, "the end of the held window")
    start, stop = t_open + low, t_open + high
    inside = (w["t"] > start) & (w["t"] < stop)
    grid = np.concatenate(([start], w["t"][inside], [stop]))
    held = np.trapezoid(np.interp(grid, w["t"], w["vdiff"]), grid) / (stop - start)
    return float(held - np.interp(t_open - before, w["t"], w["vdiff"]))


def droop(t, vdiff, start, stop, where="switch"):
    """Change of vdiff in hold, from start to stop (stop value minus start value), in V."""
    w = _checked(where, t=t, vdiff=vdiff)
    if not start < stop:
        raise MeasureError(f"{where}: the hold window {start:.4g} to {stop:.4g} s is empty")
    _inside(where, w["t"], start, "the start of the hold")
    _inside(where, w["t"], stop, "the end of the hold")
    return float(np.interp(stop, w["t"], w["vdiff"]) - np.interp(start, w["t"], w["vdiff"]))


# STRESS

def stress(t, nodes, devices, ground=(), where="switch"):
    """The largest |Vgs|, |Vgd| or |Vds| of any device over the waveform.

    nodes maps a node name to its voltage; devices maps a device name to its (drain, gate,
    source) node names; "0" and the names in ground are at 0 V. Returns (volts, device,
    "gs", "gd" or "ds", time). On a tie the device listed first wins.
    """
    if not devices:
        raise MeasureError(f"{where}: no devices to check")
    w = _checked(where, t=t, **{f"v({name})": value for name, value in nodes.items()})
    grounded = {"0", *ground}
    zero = np.zeros_like(w["t"])

    def voltage(device, node):
        if node in grounded:
            return zero
        if node not in nodes:
            raise MeasureError(f"{where}: device {device} names node {node}, which the waveform lacks")
        return w[f"v({node})"]

    worst = None
    for device, (drain, gate, source) in devices.items():
        d, g, s = voltage(device, drain), voltage(device, gate), voltage(device, source)
        for which, difference in (("gs", g - s), ("gd", g - d), ("ds", d - s)):
            i = int(np.argmax(np.abs(difference)))
            volts = float(abs(difference[i]))
            if worst is None or volts > worst[0]:
                worst = (volts, device, which, float(w["t"][i]))
    return worst


# SETTLING

def settle_time(t, v, start, final, band, where="switch"):
    """Time from start until |v - final| enters band for good, to the end of the waveform.

    The result counts from start (0 when v is within band at start and stays there); the
    entry is interpolated between samples.
    """
    w = _checked(where, t=t, v=v)
    if not (math.isfinite(final) and band > 0):
        raise MeasureError(f"{where}: final value {final!r} or band {band!r} is garbled")
    if not (math.isfinite(start) and start < w["t"][-1]):
        raise MeasureError(f"{where}: the waveform ends at {w['t'][-1]:.4g} s, before the settling "
                           f"starts at {start:.4g} s")
    if start < w["t"][0]:
        raise MeasureError(f"{where}: the settling starts at {start:.4g} s, before the waveform")
    after = w["t"] > start
    tw = np.concatenate(([start], w["t"][after]))
    error = np.concatenate(([np.interp(start, w["t"], w["v"])], w["v"][after])) - final
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return 0.0
    i = outside[-1]
    if i == tw.size - 1:
        raise MeasureError(f"{where}: v ends {error[-1]:.4g} V from {final:.4g} V, outside the band of "
                           f"+-{band:.4g} V, so it does not settle")
    level = math.copysign(band, error[i])
    entry = tw[i] + (level - error[i]) * (tw[i + 1] - tw[i]) / (error[i + 1] - error[i])
    return float(entry - start)


# SPECTRUM

def sfdr(samples, cycles, where="switch"):
    """Spurious-free dynamic range in dB of a coherently sampled sine.

    cycles whole periods in len(samples) samples, the two coprime, no window. The signal
    is bin cycles; the largest spur is the largest other bin up to Nyquist, DC excluded.
    """
    samples = np.asarray(samples, dtype=float)
    n = samples.size
    if n < SFDR_MIN_SAMPLES:
        raise MeasureError(f"{where}: {n} samples, fewer than {SFDR_MIN_SAMPLES}")
    if not np.all(np.isfinite(samples)):
        raise MeasureError(f"{where}: a sample is not a number")
    if not (float(cycles).is_integer() and 0 < cycles < n / 2):
        raise MeasureError(f"{where}: {cycles!r} cycles in {n} samples is not a whole number below Nyquist")
    cycles = int(cycles)
    if math.gcd(cycles, n) != 1:
        raise MeasureError(f"{where}: {cycles} cycles and {n} samples share the factor {math.gcd(cycles, n)}, "
                           f"so the sampling repeats itself")
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / n
    if n % 2 == 0:
        amplitude[-1] /= 2  # the Nyquist bin holds its whole amplitude once
    signal = amplitude[cycles]
    if not signal > 0:
        raise MeasureError(f"{where}: no signal at bin {cycles}")
    spurs = np.delete(amplitude[1:], cycles - 1)
    spur = float(np.max(spurs))
    if spur == 0:
        return math.inf
    return float(20 * math.log10(signal / spur))


# CHARGE

def supply_charge(t, current, start, stop, where="switch"):
    """Charge over [start, stop] of a source's current, sign as given (ngspice's branch current is
    negative for a source that delivers)."""
    return measure.source_charge(t, current, start, stop, where)
