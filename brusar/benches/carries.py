from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from brusar import carries as carrymeasure
from brusar import logicmeasure, ngspice
from brusar.benches import BenchError, logic, read_columns, render
from brusar.benches.switches import _paths

RESET_STEPS, PERIOD, EDGE = logic.RESET_STEPS, logic.PERIOD, logic.EDGE
STEPS = 9
# inputs of the fit run in LSB, the discarded conversion first, then two either side of the offset
# and one far below mid-scale for bit 7's weight and the gain
FIT_INPUTS = (90.0, -0.15, 0.15, -90.0)
UPPERS = (128, 64, 192, 32, 224)   # the code above each major carry
# The input moves this far into step 8 of the conversion before, after that step's reading and
# decision, so that its feedthrough to the held top plates reaches no reading.
MOVE = 0.75
# Three times the logic bench's 1 ns. On the schematic at tt the readings moved by under 0.001 LSB
# and no decision changed, and a period took 12 % less time.
MAX_STEP = 3e-9
# Gear damps the comparator's regeneration once a step exceeds the latch's time constant, about
# 0.2 ns at tt, and a decision near the offset then keeps the last one. A breakpoint every 0.25 ns
# from just after CLK's fall until long after the decision holds the steps there under 0.1 ns.
# The window starts clear of CLK's own breakpoints, which a near one would meet in a step too small.
PACE = 0.25e-9
PACED = (0.5e-9, 10e-9)   # after CLK falls
WAVE = "carries.txt"
PINS = {*logic.DOUT, "eoc"}


def columns():
    """Table 1's outputs, inside the converter where they are not its pins."""
    return {name: column if column[2:-1] in PINS else f"v(xdut.{column[2:-1]})"
            for name, column in logic.columns().items()}


def probes():
    return ["v(xdut.topp)", "v(xdut.topn)", "v(clk)", "v(xdut.cmp)", *columns().values()]


def difference(values, edges):
    """PWL points of the differential input, each conversion's value from step 8 of the one before."""
    points = [(0.0, values[0])]
    for number in range(1, len(values)):
        at = edges[RESET_STEPS + STEPS * (number - 1) + 8] + MOVE * PERIOD
        points += [(at, values[number - 1]), (at + EDGE, values[number])]
    return points


def pace(edges):
    """Breakpoints through the comparator's decision in steps 1 to 8 of every conversion."""
    count = (len(edges) - RESET_STEPS - 1) // STEPS
    times = [0.0]
    for number in range(count):
        for step in range(1, STEPS):
            fall = edges[RESET_STEPS + STEPS * number + step] + PERIOD / 2
            times += [fall + PACED[0] + k * PACE for k in range(round((PACED[1] - PACED[0]) / PACE) + 1)]
    return times


def deck(header, netlist, vdd, values, max_step=MAX_STEP):
    edges = logic.rising_edges(RESET_STEPS + STEPS * len(values) + 1)
    points = difference(values, edges)
    # each side moves by half the difference about VDD/2
    sides = [[(f"{time:.9g}", f"{vdd / 2 + sign * volts / 2:.9g}") for time, volts in points] for sign in (1, -1)]
    breaks = [(f"{time:.12g}", "0") for time in pace(edges)]
    text = render("carries.sp", header=header, netlist=netlist, dout=logic.DOUT, pins=[*logic.DOUT, "eoc", "comp"],
                  pin_load=logic.PIN_LOAD, vinp=sides[0], vinn=sides[1], pace=breaks, first_rise=edges[0], edge=EDGE,
                  high=PERIOD / 2 - EDGE, period=PERIOD, release=edges[RESET_STEPS - 1] + 0.75 * PERIOD,
                  probes=probes(), max_step=max_step, stop=edges[-1] + PERIOD, wave=WAVE)
    return text, edges


def instants(edges):
    """Read instants of steps 1 to 8 of each conversion, and of the step 0 after it."""
    count = (len(edges) - RESET_STEPS - 1) // STEPS
    start = [RESET_STEPS + STEPS * number for number in range(count)]
    steps = [[edges[first + step] + logic.READ * PERIOD for step in range(1, STEPS)] for first in start]
    delivered = [edges[first + STEPS] + logic.READ * PERIOD for first in start]
    return steps, delivered


@dataclass(frozen=True)
class Transient:
    inputs: list          # volts, the discarded conversion first
    vd: np.ndarray        # settled top-plate difference, a row of steps 1 to 8 for each conversion
    words: list
    table1_errors: int
    lines: list


def read(wave, edges, inputs, vdd, where):
    t = wave["time"]
    steps, delivered = instants(edges)
    if len(steps) != len(inputs):
        raise BenchError(f"{where}: {len(steps)} conversions in the edges for {len(inputs)} inputs")
    vd = carrymeasure.settled(t, wave["v(xdut.topp)"] - wave["v(xdut.topn)"], steps, where)
    dout = [wave[f"v({name})"] for name in logic.DOUT]
    words = carrymeasure.words(t, dout, wave["v(eoc)"], delivered, vdd, where)

    # Table 1 for the words delivered
    outputs = {name: wave[column] for name, column in columns().items()}
    table = [(edge + logic.READ * PERIOD, edge + logic.CLOCK_READ * PERIOD) for edge in edges]
    errors, lines = logicmeasure.table1_errors(t, outputs, logicmeasure.expected(words, RESET_STEPS), table, vdd,
                                               where=where)
    return Transient(list(inputs), vd, words, errors, lines)


def load(path, edges, inputs, vdd, corner=""):
    wave = read_columns(path, ["time", *probes()])
    return read(wave, edges, inputs, vdd, where=f"{path} at corner {corner or 'none'}")


def transient(header, netlist, vdd, folder, name, inputs, corner=""):
    folder = Path(folder)
    text, edges = deck(header, netlist, vdd, inputs)
    ngspice.run(text, folder, name, corner)
    return load(folder / WAVE, edges, inputs, vdd, corner)


@dataclass(frozen=True)
class Model:
    fit: carrymeasure.Fit
    gain: float
    pedestal: float       # volts
    spread: float         # rms residual of the gain fit, volts
    offset: float         # volts
    width: float          # of the offset's bracket, volts


def model(fit_run, vdd, corner=""):
    """Weights, gain, pedestal and offset from the fit run; the discarded conversion serves the weights alone."""
    where = f"fit run at corner {corner or 'none'}"
    lsb = carrymeasure.lsb(vdd)
    fit = carrymeasure.fit_weights(fit_run.vd, fit_run.words, lsb, where)
    gain, pedestal, spread = carrymeasure.fit_sampling(fit.sampled[1:], fit_run.inputs[1:], where)
    offset, width = carrymeasure.bracket_offset(fit_run.vd[1:], fit_run.words[1:], fit.residual, lsb, first=1,
                                                where=where)
    return Model(fit, gain, pedestal, spread, offset, width)


def placements(found, vdd, corner=""):
    """The carries run's inputs, each side of every major carry."""
    margin = carrymeasure.MARGIN * carrymeasure.lsb(vdd)
    return carrymeasure.placements(found.fit.weights, found.gain, found.pedestal, found.offset, UPPERS, margin, vdd,
                                   where=f"fit run at corner {corner or 'none'}")


def judge(found, fit_run, carries_runs, vdd, corner=""):
    """The figures of the fit run and the carries runs, and the report's lines."""
    lsb = carrymeasure.lsb(vdd)
    weights = found.fit.weights
    predicted = [carrymeasure.predict(weights, found.gain, found.pedestal, found.offset, run.inputs[1:])
                 for run in carries_runs]
    errors = int(sum(code != word for run, codes in zip(carries_runs, predicted)
                     for code, word in zip(codes, run.words[1:])))
    again = carrymeasure.fit_weights(np.concatenate([run.vd for run in carries_runs]),
                                     [word for run in carries_runs for word in run.words], lsb,
                                     f"carries runs at corner {corner or 'none'}")
    change, changed = carrymeasure.largest_change(weights, again.weights)

    figures = {"carry_errors": errors,
               "table1_errors": fit_run.table1_errors + sum(run.table1_errors for run in carries_runs),
               "attenuation": carrymeasure.attenuation(weights, vdd), "gain": found.gain,
               "pedestal_lsb": found.pedestal / lsb, "offset_lsb": found.offset / lsb,
               "offset_bracket_lsb": found.width / lsb, "fit_residual_lsb": found.fit.residual / lsb,
               "sampling_residual_lsb": found.spread / lsb}
    for bit in range(carrymeasure.BITS - 1, -1, -1):
        figures[f"weight{bit}_lsb"] = weights[bit] / lsb
    figures["weight_change_lsb"] = change / lsb

    # report
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines += [f"largest weight change on bit {changed}",
              f"rms residual of the carries runs' own fit {again.residual / lsb:.4g} LSB"]
    fitted = carrymeasure.predict(weights, found.gain, found.pedestal, found.offset, fit_run.inputs)
    shown = [("fit run", fit_run, fitted)]
    shown += [(f"carries run {number}", run, [0, *codes])
              for number, (run, codes) in enumerate(zip(carries_runs, predicted), 1)]
    for title, run, expected in shown:
        lines += ["", f"{title}: conversion, input (LSB), predicted code, delivered code"]
        for number, (vin, code, word) in enumerate(zip(run.inputs, expected, run.words)):
            shown = "discarded" if number == 0 else f"{int(code):3d}"
            lines.append(f"{number:2d} {vin / lsb:+10.4f} {shown:>9} {word:3d}")
        lines += [f"Table 1: {line}" for line in run.lines]
    return figures, lines


def carries(header_path, netlist_path, vdd, folder, corner=""):
    header, netlist = _paths(header_path, netlist_path)
    folder = Path(folder)
    lsb = carrymeasure.lsb(vdd)
    fit_run = transient(header, netlist, vdd, folder / "fit", "carries_fit", [value * lsb for value in FIT_INPUTS],
                        corner)
    found = model(fit_run, vdd, corner)
    placed = placements(found, vdd, corner)

    # The carries are shared between two transients that run side by side, one ngspice each, each
    # from its own reset and discarded conversion, so that a corner takes less time end to end.
    halves = [placed[:len(placed) // 2], placed[len(placed) // 2:]]
    with ThreadPoolExecutor(len(halves)) as pool:
        carries_runs = list(pool.map(
            lambda number: transient(header, netlist, vdd, folder / f"carries{number + 1}", "carries",
                                     [halves[number][0], *halves[number]], corner), range(len(halves))))
    figures, lines = judge(found, fit_run, carries_runs, vdd, corner)
    (folder / "carries.report").write_text("\n".join(lines) + "\n")
    return figures


BENCHES = {"carries": carries}
