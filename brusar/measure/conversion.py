from dataclasses import dataclass

import numpy as np

from brusar.measure import linearity
from brusar.measure import logic as logicmeasure
from brusar.measure import MeasureError, _checked

BITS = linearity.BITS
MID = logicmeasure.MID
MARGIN = 0.25        # LSB each side of a transition at which the carries run converts
# Half the widest bracket and the largest residual together fill the margin, so an input
# placed from an accepted fit still lies on its side of the transition.
MAX_BRACKET = 0.4    # LSB
MAX_RESIDUAL = 0.05  # LSB rms


def lsb(vref):
    return 2 * vref / (1 << BITS)


def offsets(word, step):
    """c_k - m_k of the trial code in a step of a conversion that ends in word, bit 0 first."""
    code = logicmeasure.table1(word, step)
    return np.array([(code >> k & 1) - (MID >> k & 1) for k in range(BITS)], dtype=float)


def decision(word, step):
    return word >> (BITS - step) & 1


# READINGS

def settled(t, vd, instants, where="carries"):
    """Vd at each instant, one row of eight steps a conversion."""
    w = _checked(where, t=t, vd=vd)
    rows = []
    for number, steps in enumerate(instants):
        if len(steps) != BITS:
            raise MeasureError(f"{where}: conversion {number} has {len(steps)} read instants for {BITS} steps")
        for step, at in enumerate(steps, 1):
            _inside(w["t"], at, where, number, step)
        rows.append(np.interp(steps, w["t"], w["vd"]))
    if not rows:
        raise MeasureError(f"{where}: no conversions to read")
    return np.array(rows)


def words(t, dout, eoc, instants, vdd, where="carries"):
    """The word that DOUT holds at each instant of a step 0 after a conversion, with EOC high.

    dout lists the waveforms of DOUT[7] to DOUT[0].
    """
    if len(dout) != BITS:
        raise MeasureError(f"{where}: {len(dout)} DOUT waveforms for {BITS} bits")
    w = _checked(where, t=t, eoc=eoc, **{f"dout{BITS - 1 - i}": wave for i, wave in enumerate(dout)})
    found = []
    for number, at in enumerate(instants):
        _inside(w["t"], at, where, number, 0, after=True)
        flag = logicmeasure.level(float(np.interp(at, w["t"], w["eoc"])), vdd)
        if flag != 1:
            raise MeasureError(f"{where}: conversion {number} did not finish: EOC is "
                               f"{'undecided' if flag is None else 'low'} in the step 0 after it")
        word = 0
        for bit in range(BITS - 1, -1, -1):
            value = float(np.interp(at, w["t"], w[f"dout{bit}"]))
            level = logicmeasure.level(value, vdd)
            if level is None:
                raise MeasureError(f"{where}: conversion {number} did not finish: DOUT[{bit}] is undecided "
                                   f"at {value:.3f} V in the step 0 after it")
            word |= level << bit
        found.append(word)
    return found


def _inside(t, at, where, number, step, after=False):
    if not t[0] <= at <= t[-1]:
        named = "the step 0 after it" if after else f"step {step}"
        raise MeasureError(f"{where}: conversion {number}, {named}, is read at {at:.6g} s, outside the waveform "
                           f"({t[0]:.6g} to {t[-1]:.6g} s)")


# FIT

@dataclass(frozen=True)
class Fit:
    weights: np.ndarray   # W_k in volts, bit 0 first
    sampled: np.ndarray   # Vs of each conversion, volts
    residual: float       # rms, volts


def fit_weights(vd, found, lsb_volts, where="carries"):
    """Least squares of Vd(s) = Vs - sum_k W_k (c_k(s) - m_k) over every step of every conversion."""
    vd = np.asarray(vd, dtype=float)
    count = len(found)
    if vd.shape != (count, BITS):
        raise MeasureError(f"{where}: {vd.shape} readings for {count} conversions of {BITS} steps")
    if not np.all(np.isfinite(vd)):
        raise MeasureError(f"{where}: a reading is not a number")
    rows = []
    for number, word in enumerate(found):
        for step in range(1, BITS + 1):
            rows.append(np.concatenate((np.eye(count)[number], -offsets(word, step))))
    design = np.array(rows)
    unknowns = count + BITS
    if len(rows) <= unknowns:
        raise MeasureError(f"{where}: {len(rows)} readings can't fit {unknowns} unknowns with a residual")
    for bit in range(BITS):
        if not np.any(design[:, count + bit]):
            raise MeasureError(f"{where}: the fit is singular: bit {bit} never leaves its mid-scale value, as every "
                               f"word has D{bit} = {MID >> bit & 1}, so its weight is unobservable")
    rank = np.linalg.matrix_rank(design)
    if rank < unknowns:
        raise MeasureError(f"{where}: the fit is singular: rank {rank} for {unknowns} unknowns")
    solution, *_ = np.linalg.lstsq(design, vd.ravel(), rcond=None)
    misfit = vd.ravel() - design @ solution
    residual = float(np.sqrt(np.mean(misfit ** 2)))
    if residual > MAX_RESIDUAL * lsb_volts:
        worst = int(np.argmax(np.abs(misfit)))
        raise MeasureError(f"{where}: the fit's rms residual {residual / lsb_volts:.4g} LSB exceeds {MAX_RESIDUAL} "
                           f"LSB; the largest is {misfit[worst] / lsb_volts:.4g} LSB at conversion "
                           f"{worst // BITS}, step {worst % BITS + 1}")
    return Fit(weights=solution[count:], sampled=solution[:count], residual=residual)


def fit_sampling(sampled, inputs, where="carries"):
    """Gain g and pedestal q of Vs = g Vin + q, and its rms residual, every conversion weighted alike."""
    sampled, inputs = np.asarray(sampled, dtype=float), np.asarray(inputs, dtype=float)
    if sampled.shape != inputs.shape or sampled.ndim != 1:
        raise MeasureError(f"{where}: {sampled.size} sampled values for {inputs.size} inputs")
    if np.unique(inputs).size < 2:
        raise MeasureError(f"{where}: the gain fit needs two different inputs")
    design = np.column_stack((inputs, np.ones_like(inputs)))
    (gain, pedestal), *_ = np.linalg.lstsq(design, sampled, rcond=None)
    if not gain > 0:
        raise MeasureError(f"{where}: the sampled values fall as the input rises (gain {gain:.4g})")
    residual = float(np.sqrt(np.mean((sampled - design @ (gain, pedestal)) ** 2)))
    return float(gain), float(pedestal), residual


def attenuation(weights, vref):
    return float(np.sum(weights)) * (1 << (BITS - 1)) / (((1 << BITS) - 1) * vref)


# OFFSET

def bracket_offset(vd, found, tolerance, lsb_volts, first=0, where="carries"):
    """Vos and its bracket's width: the comparator gave 0 at every Vd up to the bracket and 1 beyond it.

    Row i of vd is conversion first + i. Decisions against their Vd by no more than the tolerance
    close the bracket to a negative width; by more, the bracket is empty.
    """
    vd = np.asarray(vd, dtype=float)
    low = high = None
    for row, word in enumerate(found):
        for step in range(1, BITS + 1):
            value, place = vd[row, step - 1], (first + row, step)
            if decision(word, step):
                if high is None or value < high[0]:
                    high = (value, place)
            elif low is None or value > low[0]:
                low = (value, place)
    for end, sign in ((low, 0), (high, 1)):
        if end is None:
            raise MeasureError(f"{where}: no decision of {sign}, so nothing bounds the offset from that side")
    width = high[0] - low[0]
    if -width > tolerance:
        raise MeasureError(f"{where}: the offset's bracket is empty: conversion {high[1][0]}, step {high[1][1]} gave 1 "
                           f"at {high[0] / lsb_volts:.4g} LSB and conversion {low[1][0]}, step {low[1][1]} gave 0 at "
                           f"{low[0] / lsb_volts:.4g} LSB, more than the fit's residual apart")
    if width > MAX_BRACKET * lsb_volts:
        raise MeasureError(f"{where}: the offset's bracket is {width / lsb_volts:.4g} LSB wide, more than "
                           f"{MAX_BRACKET} LSB, between conversion {low[1][0]}, step {low[1][1]} and conversion "
                           f"{high[1][0]}, step {high[1][1]}")
    return (low[0] + high[0]) / 2, width


# PREDICTION

def predict(weights, gain, pedestal, offset, inputs):
    return linearity.convert(weights, gain * np.asarray(inputs, dtype=float) + pedestal - offset)


def placements(weights, gain, pedestal, offset, uppers, margin, full_scale, where="carries"):
    """Inputs just under and just over the transition into each code of uppers, in that order."""
    edges = linearity.transitions(weights)
    inputs = []
    for code in uppers:
        if not 1 <= code < 1 << BITS:
            raise MeasureError(f"{where}: {code} is not the upper code of a transition")
        middle = (edges[code - 1] + offset - pedestal) / gain
        for vin in (middle - margin, middle + margin):
            if abs(vin) > full_scale:
                raise MeasureError(f"{where}: the input {vin:.6g} V at {code - 1}/{code} lies outside the full "
                                   f"scale of {full_scale:.6g} V")
            inputs.append(float(vin))
    return inputs


def centres(weights, gain, pedestal, offset, codes, full_scale, where="conversion"):
    """Inputs at the middle of each code, between its lower and its upper transition."""
    edges = linearity.transitions(weights)
    inputs = []
    for code in codes:
        if not 1 <= code < (1 << BITS) - 1:
            raise MeasureError(f"{where}: code {code} has no transition on one side, so no centre")
        middle = ((edges[code - 1] + edges[code]) / 2 + offset - pedestal) / gain
        if abs(middle) > full_scale:
            raise MeasureError(f"{where}: the centre {middle:.6g} V of code {code} lies outside the full scale of "
                               f"{full_scale:.6g} V")
        inputs.append(float(middle))
    return inputs


# SAMPLE RATE

def sample_rate(errors, dnl, inl, limit=0.5, where="conversion"):
    """The highest rate whose conversions, and those of every lower rate, all returned the predicted code.

    errors maps each rate to its count of wrong codes. A DNL or INL past the limit gives 0, since
    the predicted codes are then no converter's that meets the specification.
    """
    if not errors:
        raise MeasureError(f"{where}: no rate was converted")
    for name, value in (("DNL", dnl), ("INL", inl)):
        if not np.isfinite(value):
            raise MeasureError(f"{where}: the {name} from the weights is not a number")
    if max(abs(dnl), abs(inl)) > limit:
        return 0.0
    reached = 0.0
    for rate in sorted(errors):
        if errors[rate] < 0:
            raise MeasureError(f"{where}: {errors[rate]} wrong codes at {rate:g} MS/s")
        if errors[rate]:
            break
        reached = rate
    return reached


def largest_change(weights, again):
    """The largest difference between two fits' weights, as (volts, bit)."""
    change = np.abs(np.asarray(again, dtype=float) - np.asarray(weights, dtype=float))
    bit = int(np.argmax(change))
    return float(change[bit]), bit
