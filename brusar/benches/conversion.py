import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from brusar import cosim, ngspice
from brusar.benches import DECKS, BenchError, logic, read_columns, render
from brusar.benches.switches import _paths
from brusar.measure import conversion as measure
from brusar.measure import linearity
from brusar.measure import logic as logicmeasure

RESET_STEPS, EDGE = logic.RESET_STEPS, logic.EDGE
STEPS = 9
RATES = (1.0, 1.5)   # MS/s, nine CLK periods a conversion
# inputs of the fit run in LSB, the discarded conversion first, then two either side of the offset
# and one far below mid-scale for bit 7's weight and the gain
FIT_INPUTS = (90.0, -0.15, 0.15, -90.0)
UPPERS = (128, 64, 192, 32, 224)   # the code above each major carry
# Code centres converted at 1.5 MS/s: the two ends, each a full-scale step from the input before it,
# and the major carry. The carries at 1 MS/s cover codes 31 to 224.
CENTRES = (1, 254, 127, 128)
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
# On the schematic, whose kit cells carry no wiring and no junction capacitance, the same damping took a
# flip-flop of the logic: stepped at 0.1 to 0.3 ns through CLK's rise, its slave latch kept the old state.
# With the register pace a breakpoint every 0.1 ns from 0.3 to 3 ns after each rise of CLK holds the steps
# there short; the window starts clear of CLK's own breakpoint at the end of its 0.2 ns edge.
REGISTER_PACE = 0.1e-9
REGISTER_PACED = (0.3e-9, 3e-9)   # after CLK rises
WAVE = "conversion.txt"
CORE = "sar8_core.spice"
MODELS = DECKS / "models.toml"
BRIDGES = 0.2e-9   # the RTL model's bridges, CLK in and the DAC out
PINS = {*logic.DOUT, "eoc"}
SUPPLIES = ("i(vdd)", "i(vrefp)")


def period(rate):
    return 1 / (STEPS * rate * 1e6)


def rising_edges(count, clock_period):
    return [clock_period / 2 + n * clock_period for n in range(count)]


def columns():
    """Table 1's outputs, inside the converter where they are not its pins."""
    return {name: column if column[2:-1] in PINS else f"v(xdut.{column[2:-1]})"
            for name, column in logic.columns().items()}


def probes():
    return ["v(xdut.topp)", "v(xdut.topn)", "v(clk)", "v(xdut.cmp)", *columns().values(), *SUPPLIES]


def difference(values, edges, clock_period):
    """PWL points of the differential input, each conversion's value from step 8 of the one before."""
    points = [(0.0, values[0])]
    for number in range(1, len(values)):
        at = edges[RESET_STEPS + STEPS * (number - 1) + 8] + MOVE * clock_period
        points += [(at, values[number - 1]), (at + EDGE, values[number])]
    return points


def pace(edges, clock_period, register=False):
    """Breakpoints through the comparator's decision in steps 1 to 8 of every conversion, and with register,
    through the register's update after every rise of CLK."""
    count = (len(edges) - RESET_STEPS - 1) // STEPS
    times = [0.0]
    for number in range(count):
        for step in range(1, STEPS):
            fall = edges[RESET_STEPS + STEPS * number + step] + clock_period / 2
            times += [fall + PACED[0] + k * PACE for k in range(round((PACED[1] - PACED[0]) / PACE) + 1)]
    if register:
        start, stop = REGISTER_PACED
        times += [edge + start + k * REGISTER_PACE for edge in edges
                  for k in range(round((stop - start) / REGISTER_PACE) + 1)]
    return sorted(times)


def deck(header, netlist, vdd, values, rate=RATES[0], max_step=MAX_STEP, sine=None, register_pace=False):
    """The deck and its rising edges: one conversion for each of values, stepped, or of a sine with its noise."""
    clock_period = period(rate)
    edges = rising_edges(RESET_STEPS + STEPS * len(values) + 1, clock_period)
    points = difference(values, edges, clock_period)
    # each side moves by half the difference about VDD/2
    sides = [[(f"{time:.9g}", f"{vdd / 2 + sign * volts / 2:.9g}") for time, volts in points] for sign in (1, -1)]
    breaks = [(f"{time:.12g}", "0") for time in pace(edges, clock_period, register_pace)]
    text = render("conversion.sp", header=header, netlist=netlist, dout=logic.DOUT, pins=[*logic.DOUT, "eoc", "comp"],
                  pin_load=logic.PIN_LOAD, vinp=sides[0], vinn=sides[1], sine=sine, pace=breaks, first_rise=edges[0],
                  edge=EDGE, high=clock_period / 2 - EDGE, period=clock_period,
                  release=edges[RESET_STEPS - 1] + 0.75 * clock_period, probes=probes(), max_step=max_step,
                  stop=edges[-1] + clock_period, wave=WAVE)
    return text, edges


def instants(edges, clock_period):
    """Read instants of steps 1 to 8 of each conversion, and of the step 0 after it."""
    count = (len(edges) - RESET_STEPS - 1) // STEPS
    start = [RESET_STEPS + STEPS * number for number in range(count)]
    steps = [[edges[first + step] + logic.READ * clock_period for step in range(1, STEPS)] for first in start]
    delivered = [edges[first + STEPS] + logic.READ * clock_period for first in start]
    return steps, delivered


# MODELS

def models(corner, path=MODELS):
    """The RTL model's output delay and the comparator's noise at a corner, from the transistor-level benches."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"{path}: the models' table does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    if corner not in table:
        raise BenchError(f"{path}: no entry for corner {corner or 'none'}")
    entry = table[corner]
    for key in ("clk_to_dac_ns", "noise_lsb"):
        value = entry.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise BenchError(f"{path}: [{corner}] {key} must be a positive number, not {value!r}")
    return entry


def delay(corner, path=MODELS):
    """d_cosim's one output delay: the logic's CLK to DAC less the bridges' own 0.2 ns."""
    seconds = models(corner, path)["clk_to_dac_ns"] * 1e-9 - BRIDGES
    if not seconds > 0:
        raise BenchError(f"{path}: [{corner}] clk_to_dac_ns leaves no delay once the bridges' edges are taken out")
    return seconds


# TRANSIENTS

@dataclass(frozen=True)
class Transient:
    inputs: list          # volts, the discarded conversion first
    rate: float           # MS/s
    vd: np.ndarray        # settled top-plate difference, a row of steps 1 to 8 for each conversion
    words: list
    table1_errors: int
    lines: list
    supply: float         # mean VDD current over the conversions after the discarded one, A
    reference: float      # the same of VREFP
    span: float           # of that window, s


def read(wave, edges, inputs, vdd, rate, where):
    clock_period = period(rate)
    t = wave["time"]
    steps, delivered = instants(edges, clock_period)
    if len(steps) != len(inputs):
        raise BenchError(f"{where}: {len(steps)} conversions in the edges for {len(inputs)} inputs")
    vd = measure.settled(t, wave["v(xdut.topp)"] - wave["v(xdut.topn)"], steps, where)
    dout = [wave[f"v({name})"] for name in logic.DOUT]
    words = measure.words(t, dout, wave["v(eoc)"], delivered, vdd, where)

    # Table 1 for the words delivered
    outputs = {name: wave[column] for name, column in columns().items()}
    table = [(edge + logic.READ * clock_period, edge + logic.CLOCK_READ * clock_period) for edge in edges]
    errors, lines = logicmeasure.table1_errors(t, outputs, logicmeasure.expected(words, RESET_STEPS), table, vdd,
                                               where=where)

    # whole conversions after the discarded one, each from its step 0
    start, stop = edges[RESET_STEPS + STEPS], edges[RESET_STEPS + STEPS * len(inputs)]
    supply = logicmeasure.average_current(t, wave["i(vdd)"], start, stop, where=where)
    reference = logicmeasure.average_current(t, wave["i(vrefp)"], start, stop, where=where)
    return Transient(list(inputs), rate, vd, words, errors, lines, supply, reference, stop - start)


def load(path, edges, inputs, vdd, rate=RATES[0], corner=""):
    wave = read_columns(path, ["time", *probes()])
    return read(wave, edges, inputs, vdd, rate, where=f"{path} at corner {corner or 'none'}")


def transient(header, netlist, vdd, folder, name, inputs, rate=RATES[0], corner="", register_pace=False):
    folder = Path(folder)
    text, edges = deck(header, netlist, vdd, inputs, rate, register_pace=register_pace)
    ngspice.run(text, folder, name, corner)
    return load(folder / WAVE, edges, inputs, vdd, rate, corner)


# FIT

@dataclass(frozen=True)
class Model:
    fit: measure.Fit
    gain: float
    pedestal: float       # volts
    spread: float         # rms residual of the gain fit, volts
    offset: float         # volts
    width: float          # of the offset's bracket, volts


def model(fit_run, vdd, corner=""):
    """Weights, gain, pedestal and offset from the fit run; the discarded conversion serves the weights alone."""
    where = f"fit run at corner {corner or 'none'}"
    lsb = measure.lsb(vdd)
    fit = measure.fit_weights(fit_run.vd, fit_run.words, lsb, where)
    gain, pedestal, spread = measure.fit_sampling(fit.sampled[1:], fit_run.inputs[1:], where)
    offset, width = measure.bracket_offset(fit_run.vd[1:], fit_run.words[1:], fit.residual, lsb, first=1,
                                           where=where)
    return Model(fit, gain, pedestal, spread, offset, width)


def placements(found, vdd, corner=""):
    """The carries runs' inputs, each side of every major carry."""
    margin = measure.MARGIN * measure.lsb(vdd)
    return measure.placements(found.fit.weights, found.gain, found.pedestal, found.offset, UPPERS, margin, vdd,
                              where=f"fit run at corner {corner or 'none'}")


def code_centres(found, vdd, codes, corner=""):
    return measure.centres(found.fit.weights, found.gain, found.pedestal, found.offset, codes, vdd,
                           where=f"fit run at corner {corner or 'none'}")


def plan(found, vdd, corner=""):
    """The transistor-level runs: name, rate and inputs, each from its own reset and discarded conversion."""
    placed = placements(found, vdd, corner)
    fast = code_centres(found, vdd, CENTRES, corner)
    half = len(placed) // 2
    runs = [("carries1", RATES[0], placed[:half]), ("carries2", RATES[0], placed[half:]), ("fast", RATES[1], fast)]
    return [(name, rate, [inputs[0], *inputs]) for name, rate, inputs in runs]


# FIGURES

def judge(found, fit_run, runs, vdd, corner=""):
    """The figures of the fit run and the transistor-level runs, and the report's lines."""
    lsb = measure.lsb(vdd)
    weights = found.fit.weights
    predicted = [measure.predict(weights, found.gain, found.pedestal, found.offset, run.inputs[1:]) for run in runs]
    wrong = {rate: 0 for rate in RATES}
    for run, codes in zip(runs, predicted):
        wrong[run.rate] += int(sum(code != word for code, word in zip(codes, run.words[1:])))
    # the carries are the ten inputs each side of a major carry, in the 1 MS/s runs
    carries = [(code, word) for run, codes in zip(runs, predicted) if run.rate == RATES[0]
               for code, word in zip(codes, run.words[1:])]
    slow = [run for run in runs if run.rate == RATES[0]]
    again = measure.fit_weights(np.concatenate([run.vd for run in slow]), [word for run in slow for word in run.words],
                                lsb, f"1 MS/s runs at corner {corner or 'none'}")
    change, changed = measure.largest_change(weights, again.weights)
    dnl, inl = linearity.dnl_inl(weights)
    dnl_worst, inl_worst = abs(linearity.worst(dnl)[0]), abs(linearity.worst(inl)[0])
    span = sum(run.span for run in slow)

    figures = {"sample_rate_msps": measure.sample_rate(wrong, dnl_worst, inl_worst, where=f"corner {corner or 'none'}"),
               "supply_current_ua": 1e6 * sum(run.supply * run.span for run in slow) / span,
               "reference_current_ua": 1e6 * sum(run.reference * run.span for run in slow) / span,
               "dnl_lsb_top": dnl_worst, "inl_lsb_top": inl_worst,
               "carry_errors": int(sum(code != word for code, word in carries)),
               "table1_errors": sum(run.table1_errors for run in runs),
               "wrong_codes_1000k": wrong[RATES[0]], "wrong_codes_1500k": wrong[RATES[1]],
               "attenuation": measure.attenuation(weights, vdd), "gain": found.gain,
               "pedestal_lsb": found.pedestal / lsb, "offset_lsb": found.offset / lsb,
               "offset_bracket_lsb": found.width / lsb, "fit_residual_lsb": found.fit.residual / lsb,
               "sampling_residual_lsb": found.spread / lsb}
    for bit in range(measure.BITS - 1, -1, -1):
        figures[f"weight{bit}_lsb"] = weights[bit] / lsb
    figures["weight_change_lsb"] = change / lsb

    # report
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines += [f"largest weight change on bit {changed}",
              f"rms residual of the 1 MS/s runs' own fit {again.residual / lsb:.4g} LSB",
              f"fit run (logic as its RTL): {fit_run.table1_errors} steps off Table 1"]
    fitted = measure.predict(weights, found.gain, found.pedestal, found.offset, fit_run.inputs)
    shown = [("fit run", fit_run, fitted)]
    shown += [(f"{run.rate:g} MS/s run {number}", run, [0, *codes])
              for number, (run, codes) in enumerate(zip(runs, predicted), 1)]
    for title, run, expected in shown:
        lines += ["", f"{title}: conversion, input (LSB), predicted code, delivered code"]
        for number, (vin, code, word) in enumerate(zip(run.inputs, expected, run.words)):
            shown = "discarded" if number == 0 else f"{int(code):3d}"
            lines.append(f"{number:2d} {vin / lsb:+10.4f} {shown:>9} {word:3d}")
        lines += [f"Table 1: {line}" for line in run.lines]
    return figures, lines


def conversion(header_path, netlist_path, vdd, folder, corner="", register_pace=False, workers=None):
    """The converter's figures; register_pace paces the register's update in the transistor-level runs,
    which the schematic needs (brusar verify sar8). Those runs go side by side, workers of them at a
    time (all three by default)."""
    header, netlist = _paths(header_path, netlist_path)
    folder = Path(folder)
    lsb = measure.lsb(vdd)

    # The fit runs the analog core with the logic as its RTL, which takes a twentieth of the time a
    # period; the transistor-level runs then show whether the logic itself changes any code.
    core = folder / "fit" / CORE
    core.parent.mkdir(parents=True, exist_ok=True)
    cosim.core(netlist, core, vdd, delay(corner), cosim.library())
    fit_run = transient(header, core, vdd, folder / "fit", "conversion_fit", [value * lsb for value in FIT_INPUTS],
                        corner=corner)
    found = model(fit_run, vdd, corner)

    # one ngspice each, side by side, each from its own reset and discarded conversion
    planned = plan(found, vdd, corner)
    with ThreadPoolExecutor(workers or len(planned)) as pool:
        runs = list(pool.map(
            lambda entry: transient(header, netlist, vdd, folder / entry[0], "conversion", entry[2], entry[1], corner,
                                    register_pace),
            planned))
    figures, lines = judge(found, fit_run, runs, vdd, corner)
    (folder / "conversion.report").write_text("\n".join(lines) + "\n")
    return figures


BENCHES = {"conversion": conversion}
