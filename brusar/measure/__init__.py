import math

import numpy as np

from brusar.errors import BrusarError


class MeasureError(BrusarError):
    pass


def _checked(where, **arrays):
    lengths = {len(np.asarray(value)) for value in arrays.values()}
    if len(lengths) != 1:
        raise MeasureError(f"{where}: waveforms {sorted(arrays)} differ in length")
    checked = {}
    for name, value in arrays.items():
        value = np.asarray(value, dtype=float)
        if value.size < 2:
            raise MeasureError(f"{where}: waveform {name} has fewer than two points")
        if not np.all(np.isfinite(value)):
            raise MeasureError(f"{where}: waveform {name} holds a value that is not a number")
        checked[name] = value
    if "t" in checked and np.any(np.diff(checked["t"]) < 0):
        raise MeasureError(f"{where}: time runs backwards")
    return checked


def crossing(t, v, level, rising, start=-math.inf, stop=math.inf, where="waveform"):
    """First time in [start, stop] at which v crosses level in the given sense, interpolated."""
    w = _checked(where, t=t, v=v)
    t, v = w["t"], w["v"]
    inside = (t >= start) & (t <= stop)
    index = np.flatnonzero(inside)
    if index.size < 2:
        raise MeasureError(f"{where}: no samples between {start:.4g} and {stop:.4g} s")
    tw, vw = t[index], v[index]
    below = vw < level
    if rising:
        hits = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        hits = np.flatnonzero(~below[:-1] & below[1:])
    if hits.size == 0:
        sense = "rise" if rising else "fall"
        raise MeasureError(f"{where}: does not {sense} through {level:.4g} V between {start:.4g} and {stop:.4g} s")
    i = hits[0]
    return tw[i] + (level - vw[i]) * (tw[i + 1] - tw[i]) / (vw[i + 1] - vw[i])
