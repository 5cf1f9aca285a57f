import math

import numpy as np

from brusar.measure import MeasureError, _checked

LOW, HIGH = 0.2, 0.8  # fractions of VDD under and over which a node is a logic level
MID = 0b1000_0000


# TABLE 1

def table1(word, step):
    """The SAR register of Table 1 in a step of a conversion that ends in word."""
    if step == 0:
        return 0
    kept = word & (0xFF << (9 - step)) & 0xFF
    return kept | (1 << (8 - step))


def expected(words, reset_steps):
    """The outputs that each step must show, in order: reset_steps of reset, then the words' conversions and the
    step 0 that delivers the last word.

    Each entry maps SAMPLE, CMP_CLK (while CLK is low), EOC, DP[k], DN[k] and DOUT[k] to 0 or 1.
    """
    steps = []
    for _ in range(reset_steps):
        steps.append(_outputs(sample=0, dac=MID, eoc=0, dout=0, decide=0))
    last = None
    for word in list(words) + [None]:
        for step in range(9 if word is not None else 1):
            dac = MID if step == 0 else table1(word, step)
            steps.append(_outputs(sample=int(step == 0), dac=dac, eoc=int(step == 0 and last is not None),
                                  dout=last or 0, decide=int(step != 0)))
        last = word
    return steps


def _outputs(sample, dac, eoc, dout, decide):
    found = {"SAMPLE": sample, "CMP_CLK": decide, "EOC": eoc}
    for bit in range(8):
        found[f"DP[{bit}]"] = dac >> bit & 1
        found[f"DN[{bit}]"] = 1 - (dac >> bit & 1)
        found[f"DOUT[{bit}]"] = dout >> bit & 1
    return found


def level(value, vdd):
    """1 or 0 for a node at a logic level, None for one between them."""
    if value >= HIGH * vdd:
        return 1
    if value <= LOW * vdd:
        return 0
    return None


def table1_errors(t, wave, steps, instants, vdd, where="logic"):
    """Steps whose outputs differ from what Table 1 asks, and a line for each of the first differences.

    wave maps each output of steps to its waveform; instants gives, for each step, the time at
    which every output but CMP_CLK is read, and the time at which CMP_CLK is read.
    """
    if len(steps) != len(instants):
        raise MeasureError(f"{where}: {len(instants)} read instants for {len(steps)} steps")
    names = sorted({name for step in steps for name in step})
    w = _checked(where, t=t, **{name: wave[name] if name in wave else _missing(where, name) for name in names})
    errors, lines = 0, []
    for number, (outputs, (read, clock_read)) in enumerate(zip(steps, instants)):
        for at in (read, clock_read):
            if not (math.isfinite(at) and w["t"][0] <= at <= w["t"][-1]):
                raise MeasureError(f"{where}: step {number} is read at {at:.4g} s, outside the waveform "
                                   f"({w['t'][0]:.4g} to {w['t'][-1]:.4g} s)")
        wrong = []
        for name, bit in outputs.items():
            at = clock_read if name == "CMP_CLK" else read
            found = level(float(np.interp(at, w["t"], w[name])), vdd)
            if found != bit:
                wrong.append(f"{name} {'undecided' if found is None else found} for {bit}")
        if wrong:
            errors += 1
            if len(lines) < 10:
                lines.append(f"step {number}: {', '.join(wrong)}")
    return errors, lines


def _missing(where, name):
    raise MeasureError(f"{where}: the waveform has no column for {name}")


# TIMING

def latest_edge(t, clk, outputs, edges, vdd, window, where="logic"):
    """The latest 50 % crossing of any output after a rising CLK edge, as (seconds, output, edge time).

    Each edge is CLK's 50 % crossing near the given time; an output's crossings count from its
    edge to window after it. Returns None where no output moves after any edge.
    """
    w = _checked(where, t=t, clk=clk, **outputs)
    latest = None
    for near in edges:
        edge = _rise(w, near, window, vdd, where)
        for name in outputs:
            for crossing in _crossings(w["t"], w[name], vdd / 2, edge, edge + window):
                if latest is None or crossing - edge > latest[0]:
                    latest = (crossing - edge, name, edge)
    return latest


def _rise(w, near, window, vdd, where):
    """CLK's one 50 % rising crossing within half a window of near."""
    start, stop = near - window / 2, near + window / 2
    rises = _crossings(w["t"], w["clk"], vdd / 2, start, stop, rising=True)
    if len(rises) != 1:
        raise MeasureError(f"{where}: CLK rises {len(rises)} times between {start:.4g} and {stop:.4g} s")
    return rises[0]


def _crossings(t, v, level, start, stop, rising=None):
    inside = np.flatnonzero((t >= start) & (t <= stop))
    if inside.size < 2:
        return []
    found = []
    for i in inside[:-1]:
        below, after = v[i] < level, v[i + 1] < level
        if below == after:
            continue
        if rising is not None and below != rising:
            continue
        found.append(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return found


def gated_while_high(t, clk, gated, edges, vdd, window, where="logic"):
    """The largest pulse of a clock gated from CLK low while CLK is high, as (volts, edge time).

    After each rising CLK edge near the given times, the gated clock must fall under a tenth of
    VDD (at once where it was low); from then until CLK falls again its largest rise above the
    lowest level it had reached is taken. One that never falls while CLK is high gives its
    level where CLK falls.
    """
    w = _checked(where, t=t, clk=clk, gated=gated)
    worst = None
    for near in edges:
        edge = _rise(w, near, window, vdd, where)
        falls = _crossings(w["t"], w["clk"], vdd / 2, edge, edge + window, rising=False)
        if not falls:
            raise MeasureError(f"{where}: CLK does not fall within {window:.4g} s of its edge at {edge:.4g} s")
        fall = falls[0]
        inside = np.flatnonzero((w["t"] >= edge) & (w["t"] <= fall))
        low = inside[w["gated"][inside] <= 0.1 * vdd]
        if low.size == 0:
            level = float(np.interp(fall, w["t"], w["gated"]))
        else:
            after = w["gated"][low[0]:inside[-1] + 1]
            level = float(np.max(after - np.minimum.accumulate(after)))
        if worst is None or level > worst[0]:
            worst = (level, edge)
    if worst is None:
        raise MeasureError(f"{where}: no edges to judge the gated clock at")
    return worst


def hold_glitch(t, outputs, held, start, stop, vdd, where="logic"):
    """The largest excursion of any output from the rail of its held level over [start, stop], as (volts, output)."""
    if not outputs:
        raise MeasureError(f"{where}: no outputs to watch")
    w = _checked(where, t=t, **outputs)
    if not start < stop:
        raise MeasureError(f"{where}: the window {start:.4g} to {stop:.4g} s is empty")
    if start < w["t"][0] or stop > w["t"][-1]:
        raise MeasureError(f"{where}: the window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (w["t"] >= start) & (w["t"] <= stop)
    grid = np.concatenate(([start], w["t"][inside], [stop]))
    worst = None
    for name in outputs:
        if held.get(name) not in (0, 1):
            raise MeasureError(f"{where}: no held level for {name}")
        rail = vdd * held[name]
        excursion = float(np.max(np.abs(np.interp(grid, w["t"], w[name]) - rail)))
        if worst is None or excursion > worst[0]:
            worst = (excursion, name)
    return worst


def average_current(t, branch_current, start, stop, where="logic"):
    """The mean current that a source delivers over [start, stop]; ngspice's branch current is negative for it."""
    w = _checked(where, t=t, current=branch_current)
    if not start < stop or start < w["t"][0] or stop > w["t"][-1]:
        raise MeasureError(f"{where}: the window {start:.4g} to {stop:.4g} s is empty or outside the waveform")
    inside = (w["t"] > start) & (w["t"] < stop)
    grid = np.concatenate(([start], w["t"][inside], [stop]))
    return float(-np.trapezoid(np.interp(grid, w["t"], w["current"]), grid) / (stop - start))
