import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, special

from brusar.measure import MeasureError, _checked, crossing

UNDECIDED = (0.2, 0.8)  # fraction of VDD between which an output is no logic level
RESET_LEVEL = 0.98  # fraction of VDD that xp and xn must reach before CLK rises


@dataclass(frozen=True)
class IntegrationPhase:
    t_clock: float  # CLK at 50 % on its rising edge
    t_peak: float  # integration nodes at their highest after the edge
    t_take: float  # latch takes over
    dv: float  # drop of the integration nodes from t_peak to t_take

    @property
    def t_int(self):
        return self.t_take - self.t_clock


# INTEGRATION PHASE

def integration(t, clk, xp, xn, op, on, vdd, start=0.0, where="integration"):
    """The integration phase of the first evaluation after start.

    The latch takes over when the common mode of op and on has fallen 5 % below VDD.
    The clock edge kicks the integration nodes above VDD first, and the pair integrates
    from there, so dv is measured from their peak after the edge.
    """
    w = _checked(where, t=t, clk=clk, xp=xp, xn=xn, op=op, on=on)
    t_clock = crossing(w["t"], w["clk"], vdd / 2, True, start, where=f"{where}: CLK")
    t_edge = crossing(w["t"], w["clk"], 0.1 * vdd, True, start, where=f"{where}: CLK")
    reset = min(np.interp(t_edge, w["t"], w["xp"]), np.interp(t_edge, w["t"], w["xn"]))
    if reset < RESET_LEVEL * vdd:
        raise MeasureError(f"{where}: xp and xn reach only {reset / vdd:.1%} of VDD before CLK rises, "
                           f"so the reset phase is too short")
    output = (w["op"] + w["on"]) / 2
    t_take = crossing(w["t"], output, 0.95 * vdd, False, t_clock, where=f"{where}: op and on")
    middle = (w["xp"] + w["xn"]) / 2
    window = np.flatnonzero((w["t"] >= t_clock) & (w["t"] <= t_take))
    if window.size == 0:
        raise MeasureError(f"{where}: no samples between the clock edge and the latch taking over")
    peak = window[np.argmax(middle[window])]
    dv = middle[peak] - np.interp(t_take, w["t"], middle)
    if dv <= 0:
        raise MeasureError(f"{where}: xp and xn do not fall before the latch takes over")
    return IntegrationPhase(t_clock, float(w["t"][peak]), float(t_take), float(dv))


def node_capacitance(t, current, node, start, stop, where="integration"):
    """Capacitance of a node discharged by current (into the node's devices) from start to stop."""
    w = _checked(where, t=t, current=current, node=node)
    inside = (w["t"] >= start) & (w["t"] <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{where}: fewer than two samples between {start:.4g} and {stop:.4g} s")
    grid = np.concatenate(([start], w["t"][inside], [stop]))
    charge = np.trapezoid(np.interp(grid, w["t"], w["current"]), grid)
    drop = np.interp(start, w["t"], w["node"]) - np.interp(stop, w["t"], w["node"])
    if drop <= 0 or charge <= 0:
        raise MeasureError(f"{where}: the node does not discharge between {start:.4g} and {stop:.4g} s")
    return float(charge / drop)


def band_density(frequency, density, low, high, where="noise"):
    """Mean of a density over [low, high] in linear frequency; density in V/sqrt(Hz), result in V^2/Hz."""
    w = _checked(where, frequency=frequency, density=density)
    if not w["frequency"][0] <= low < high <= w["frequency"][-1]:
        raise MeasureError(f"{where}: the band {low:.4g} to {high:.4g} Hz lies outside the sweep")
    inside = (w["frequency"] > low) & (w["frequency"] < high)
    grid = np.concatenate(([low], w["frequency"][inside], [high]))
    power = np.interp(grid, w["frequency"], w["density"] ** 2)
    return float(np.trapezoid(power, grid) / (high - low))


# COUNTING AND FIT

def count_ones(samples, levels, vdd, where="noise"):
    """Ones and decisions for each level; samples are OUTP read once after each counted decision."""
    samples = np.asarray(samples, dtype=float)
    levels = np.asarray(levels)
    if samples.size == 0 or samples.size != levels.size:
        raise MeasureError(f"{where}: {samples.size} samples of OUTP for {levels.size} decisions")
    if not np.all(np.isfinite(samples)):
        raise MeasureError(f"{where}: a sample of OUTP is not a number")
    undecided = np.flatnonzero((samples > UNDECIDED[0] * vdd) & (samples < UNDECIDED[1] * vdd))
    if undecided.size:
        i = undecided[0]
        raise MeasureError(f"{where}: decision {i} is undecided where the bench reads it (OUTP = {samples[i]:.3f} V)")
    ones = samples >= vdd / 2
    names = sorted(set(levels.tolist()))
    return {level: (int(np.count_nonzero(ones[levels == level])), int(np.count_nonzero(levels == level)))
            for level in names}


def _counts(inputs, ones, totals, where):
    x = np.asarray(inputs, dtype=float)
    k = np.asarray(ones, dtype=float)
    n = np.asarray(totals, dtype=float)
    if not (x.size == k.size == n.size) or x.size < 2:
        raise MeasureError(f"{where}: need counts at two levels at least")
    if np.any(n <= 0) or np.any(k < 0) or np.any(k > n):
        raise MeasureError(f"{where}: a level has impossible counts")
    if not np.any((k > 0) & (k < n)):
        raise MeasureError(f"{where}: no level has both decisions, so the levels are too coarse for the noise")
    if np.all(k == 0) or np.all(k == n):
        raise MeasureError(f"{where}: every decision has one sign, so the levels miss the trip point")
    return x, k, n


def fit_gaussian(inputs, ones, totals, where="noise"):
    """Maximum-likelihood (mu, sigma) of P(one) = Phi((input - mu) / sigma)."""
    x, k, n = _counts(inputs, ones, totals, where)
    scale = float(np.ptp(x)) or 1.0

    def cost(parameters):
        mu, log_sigma = parameters
        z = (x - mu * scale) / (math.exp(log_sigma) * scale)
        return -np.sum(k * special.log_ndtr(z) + (n - k) * special.log_ndtr(-z))

    # Give the first simplex a fixed size, a tenth of the span in mu and 0.1 in log sigma. Scipy's
    # default scales it by the start, and a start at a rounding residue of 0 V then never moves.
    start = np.array([float(np.sum(x * n) / np.sum(n)) / scale, math.log(0.3)])
    simplex = start + np.array([[0, 0], [0.1, 0], [0, 0.1]])
    result = optimize.minimize(cost, start, method="Nelder-Mead",
                               options={"initial_simplex": simplex, "xatol": 1e-7, "fatol": 1e-9, "maxiter": 4000})
    if not result.success:
        raise MeasureError(f"{where}: the Gaussian fit does not converge: {result.message}")
    mu, log_sigma = result.x
    sigma = math.exp(log_sigma) * scale
    if sigma > 10 * scale:
        raise MeasureError(f"{where}: the fitted sigma {sigma:.3g} V is far wider than the levels")
    return float(mu * scale), float(sigma)


def sigma_error(inputs, ones, totals, mu, sigma, where="noise"):
    """Standard error of the fitted sigma, from the observed information of the likelihood at (mu, sigma)."""
    x, k, n = _counts(inputs, ones, totals, where)
    if not (math.isfinite(mu) and math.isfinite(sigma)) or sigma <= 0:
        raise MeasureError(f"{where}: the fit (mu {mu!r}, sigma {sigma!r}) is garbled")

    # analytic Hessian of the log-likelihood, through z = (x - mu) / sigma
    z = (x - mu) / sigma
    log_density = -z * z / 2 - math.log(math.sqrt(2 * math.pi))
    above = np.exp(log_density - special.log_ndtr(z))  # phi(z) / Phi(z)
    below = np.exp(log_density - special.log_ndtr(-z))  # phi(z) / (1 - Phi(z))
    slope = k * above - (n - k) * below
    curvature = -k * above * (z + above) - (n - k) * below * (below - z)
    information = -np.array([
        [np.sum(curvature), np.sum(curvature * z + slope)],
        [np.sum(curvature * z + slope), np.sum(curvature * z * z + 2 * slope * z)],
    ]) / sigma ** 2

    if not np.all(np.isfinite(information)) or information[0, 0] <= 0 or np.linalg.det(information) <= 0:
        raise MeasureError(f"{where}: the likelihood is not curved at the fit, so sigma has no standard error")
    return float(math.sqrt(np.linalg.inv(information)[1, 1]))


# OFFSET SEARCH

def trip_point(low, high, bound, resolution, where="offset"):
    """Middle of a bisection's final bracket, which must be resolved and inside the search range."""
    if not (math.isfinite(low) and math.isfinite(high)) or high < low:
        raise MeasureError(f"{where}: bracket {low!r} to {high!r} is garbled")
    if high - low > resolution:
        raise MeasureError(f"{where}: bracket {1e3 * (high - low):.4f} mV is wider than {1e3 * resolution:.4f} mV")
    if high >= bound or low <= -bound:
        raise MeasureError(f"{where}: the trip point lies outside the search range of +-{1e3 * bound:.1f} mV")
    return (low + high) / 2


# TIMING

def decision_time(t, clk, rising_output, vdd, start, stop, where="timing"):
    """From CLK at 50 % rising to the 50 % crossing of the output that must rise, within [start, stop]."""
    t_clock = crossing(t, clk, vdd / 2, True, start, stop, where=f"{where}: CLK")
    t_out = crossing(t, rising_output, vdd / 2, True, t_clock, stop, where=where)
    return t_out - t_clock


def source_charge(t, current, start, stop, where="charge"):
    """Trapezoid integral of a source's current over [start, stop], sign as given, edges interpolated."""
    w = _checked(where, t=t, current=current)
    inside = (w["t"] >= start) & (w["t"] <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{where}: fewer than two samples of the source current between "
                           f"{start:.4g} and {stop:.4g} s")
    grid = np.concatenate(([start], w["t"][inside], [stop]))
    return float(np.trapezoid(np.interp(grid, w["t"], w["current"]), grid))


def supply_energy(t, branch_current, vdd, start, stop, where="energy"):
    """Energy that VDD delivers over [start, stop], from the branch current of its source.

    ngspice gives a source that delivers power a negative branch current.
    """
    charge = -source_charge(t, branch_current, start, stop, where)
    if not charge > 0:
        raise MeasureError(f"{where}: VDD delivers no charge between {start:.4g} and {stop:.4g} s")
    return vdd * charge


def kickback(t, inp, inn, start, stop, where="timing"):
    """Largest change of v(INP) - v(INN) from its value at start, over [start, stop]."""
    w = _checked(where, t=t, inp=inp, inn=inn)
    inside = (w["t"] >= start) & (w["t"] <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{where}: fewer than two samples of INP and INN between {start:.4g} and {stop:.4g} s")
    difference = w["inp"] - w["inn"]
    before = np.interp(start, w["t"], difference)
    return float(np.max(np.abs(difference[inside] - before)))


def timing(t, clk, outp, outn, inp, inn, vdd, decisions, where="timing"):
    """Slowest decision and largest kickback over decisions of (start, fall, stop, sign).

    The plates float from start; CLK rises after start and falls at fall; the kickback
    window runs to stop. A positive sign means OUTP must rise.
    """
    _checked(where, t=t, clk=clk, outp=outp, outn=outn, inp=inp, inn=inn)
    times, kicks = [], []
    for number, (start, fall, stop, sign) in enumerate(decisions):
        name, output = ("OUTP", outp) if sign > 0 else ("OUTN", outn)
        times.append(decision_time(t, clk, output, vdd, start, fall, f"{where}: decision {number} ({name} rising)"))
        kicks.append(kickback(t, inp, inn, start, stop, f"{where}: decision {number}"))
    if not times:
        raise MeasureError(f"{where}: no decisions to measure")
    return max(times), max(kicks)


def offset(after_low, after_high):
    """Offset (middle of the two trip points) and hysteresis (half their distance), in V."""
    return (after_low + after_high) / 2, (after_low - after_high) / 2
