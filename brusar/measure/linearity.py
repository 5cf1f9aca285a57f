import csv
import math
from pathlib import Path

import numpy as np

from brusar.cdac import GROUPS, SIDES
from brusar.errors import BrusarError

BITS = 8
COLUMNS = ["side", "group", "topp", "topn"]


class LinearityError(BrusarError):
    pass


# WEIGHT FILE

def read_weights(path):
    """Top-plate steps per volt of each group's bottom-plate step: {(side, group): (topp, topn)}."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LinearityError(f"{path}: weight file not found") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or [name.strip() for name in rows[0]] != COLUMNS:
        raise LinearityError(f"{path}: the first line must be {','.join(COLUMNS)}")
    weights = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(COLUMNS):
            raise LinearityError(f"{path}, line {number}: {len(row)} fields for {len(COLUMNS)} columns")
        side, group = row[0].strip(), row[1].strip()
        if (side, group) in weights:
            raise LinearityError(f"{path}, line {number}: group {side}{group} appears twice")
        try:
            values = tuple(float(field) for field in row[2:])
        except ValueError:
            raise LinearityError(f"{path}, line {number}: a step is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise LinearityError(f"{path}, line {number}: a step is not finite")
        weights[(side, group)] = values
    for side in SIDES:
        for group in GROUPS:
            if (side, group.name) not in weights:
                raise LinearityError(f"{path}: group {side}{group.name} is missing")
    unknown = sorted(set(weights) - {(side, group.name) for side in SIDES for group in GROUPS})
    if unknown:
        raise LinearityError(f"{path}: {unknown[0][0]}{unknown[0][1]} is not a group of the array")
    return weights


def write_weights(path, weights):
    lines = [",".join(COLUMNS)]
    for (side, group), (topp, topn) in weights.items():
        lines.append(f"{side},{group},{topp:.9e},{topn:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def bit_weights(weights):
    """Differential step of VTOPP - VTOPN per volt of each bit, bits 0 to 7.

    The P-side bottom plates take the complement of the trial code and the N-side the
    code, so a bit's step is its P groups' differential step minus its N groups'.
    """
    steps = [0.0] * BITS
    for group in GROUPS:
        p_topp, p_topn = weights[("P", group.name)]
        n_topp, n_topn = weights[("N", group.name)]
        steps[group.bit] += (p_topp - p_topn) - (n_topp - n_topn)
    return steps


# BEHAVIOURAL SAR LOOP

def dac(steps, codes):
    """VIN at which VTOPP - VTOPN is zero for each trial code, per volt of reference."""
    codes = np.asarray(codes)
    half = 1 << (BITS - 1)
    return sum(step * (((codes >> k) & 1) - ((half >> k) & 1)) for k, step in enumerate(steps))


def convert(steps, inputs):
    """Codes of a SAR loop whose comparator gives 1 when VTOPP - VTOPN is positive."""
    inputs = np.asarray(inputs, dtype=float)
    words = np.zeros(inputs.shape, dtype=int)
    for bit in range(BITS - 1, -1, -1):
        trials = words | (1 << bit)
        words = np.where(inputs > dac(steps, trials), trials, words)
    return words


def transitions(steps):
    """Input of every transition from code k - 1 to k, k = 1 .. 255.

    The loop's codes change only at a trial level, so each level is converted just above
    itself and a transition is the least level above which the code reaches k. A missing
    code takes the next code's transition, so its width is zero.
    """
    levels = np.unique(dac(steps, np.arange(1 << BITS)))
    span = float(levels[-1] - levels[0]) or 1.0
    above = convert(steps, levels + 1e-9 * span)
    edges = np.empty((1 << BITS) - 1)
    for k in range(1, 1 << BITS):
        reached = np.nonzero(above >= k)[0]
        if reached.size == 0:
            raise LinearityError(f"code {k} is never reached: the steps do not span the full scale")
        edges[k - 1] = levels[reached[0]]
    return edges


def dnl_inl(steps):
    """DNL of codes 1 .. 254 and INL of transitions 1 .. 255, in LSB, endpoint fit."""
    edges = transitions(steps)
    lsb = (edges[-1] - edges[0]) / (len(edges) - 1)
    if not lsb > 0:
        raise LinearityError("the transfer has no positive average code width")
    dnl = np.diff(edges) / lsb - 1
    inl = (edges - edges[0]) / lsb - np.arange(len(edges))
    return dnl, inl


def worst(values):
    """The value of largest magnitude and its index; the first such on a tie."""
    values = np.asarray(values)
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def figures(weights):
    """dnl_lsb and inl_lsb, the largest absolute values, the code where each occurs, and the
    signed DNL of code 127 at the major carry."""
    dnl, inl = dnl_inl(bit_weights(weights))
    dnl_worst, dnl_at = worst(dnl)
    inl_worst, inl_at = worst(inl)
    carry = (1 << (BITS - 1)) - 1
    return {"dnl_lsb": abs(dnl_worst), "inl_lsb": abs(inl_worst), "dnl_code": dnl_at + 1,
            "inl_code": inl_at + 1, "dnl_signed": dnl_worst, "inl_signed": inl_worst,
            "dnl_carry_lsb": float(dnl[carry - 1])}


def ideal_weights(units_p=None, units_n=None, parasitic=0.0):
    """Steps of two arrays built from unit counts per group, with a top-plate parasitic in units."""
    weights = {}
    for side, units in (("P", units_p), ("N", units_n)):
        counts = {group.name: group.units for group in GROUPS}
        counts.update(units or {})
        total = sum(counts.values()) + 1 + parasitic
        for name, count in counts.items():
            own = count / total
            weights[(side, name)] = (own, 0.0) if side == "P" else (0.0, own)
    return weights
