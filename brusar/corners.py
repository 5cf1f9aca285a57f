import math

from brusar.errors import BrusarError

SENSES = ("min", "max")


class CornerError(BrusarError):
    pass


def sense_of(bound):
    """A spec bound's sense: a figure under a max bound is worst at its greatest."""
    if bound.max is not None and bound.min is not None:
        raise CornerError(f"{bound.name}: a bound with both min and max has no single worst")
    return "max" if bound.max is not None else "min"


def worst(values, sense, figure="figure"):
    """The worst of {corner: value} and its corner: the least for a min figure, the greatest for a max figure."""
    if sense not in SENSES:
        raise CornerError(f"{figure}: sense {sense!r} is not one of {SENSES}")
    if not values:
        raise CornerError(f"{figure}: no corner gave a value")
    for corner, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CornerError(f"{figure} at {corner}: {value!r} is not a finite number")
    pick = min if sense == "min" else max
    corner = pick(values, key=values.get)
    return values[corner], corner


def aggregate(by_corner, senses):
    """{figure: (worst value, corner)} from {corner: {figure: value}}; every corner owes every figure."""
    result = {}
    for figure, sense in senses.items():
        values = {}
        for corner, figures in by_corner.items():
            if figure not in figures:
                raise CornerError(f"{figure}: corner {corner} gave no value")
            values[corner] = figures[figure]
        result[figure] = worst(values, sense, figure)
    return result
