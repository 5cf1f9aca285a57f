import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from brusar import equations, ngspice, sizes
from brusar.measure import comparator as measure
from brusar.benches import BenchError, read_columns, render

SIZES = Path(__file__).resolve().parents[2] / "cells" / "comparator.sizes.toml"

# CLOCKS
EDGE = 50e-12
RESET = 3e-9  # brings xp and xn to 98 % of VDD, which the integration phase checks
SYSTEM = {"evaluate": 55.5e-9, "reset": 55.6e-9, "edge": EDGE}  # 9 MHz, as the SAR clocks it
PROBE = {"evaluate": SYSTEM["evaluate"], "reset": RESET, "edge": EDGE}
# A cycle whose energy is the energy of a decision: 15 ns of evaluation leaves room to see a
# decision well past the 5 ns target, and is short enough that leakage adds little.
DECISION = {"evaluate": 15e-9, "reset": RESET, "edge": EDGE}
# The noise bench counts decisions on a short clock, because every trrandom step costs
# time points. An input near the trip point regenerates slowly, so the evaluation lasts
# DECIDE integration times, no less than SHORTEST and no more than the SAR gives. OUTP is
# read at the end of the following reset, so that a decision still open when CLK falls
# has the SR latch's own regeneration to settle. In the converter the register reads the
# decision when CLK falls, after the full 55.5 ns of evaluation.
DECIDE = 12
SHORTEST = 5e-9
LOAD = 5e-15  # on OUTP and OUTN
SETUP = 0.1  # V, differential input of a set-up decision

# NOISE COUNTS
# 6 levels of 30 decisions: about 2 core-minutes a corner on the schematic. The levels are
# placed in units of the sigma that .noise predicts, so a prediction off by 2 still
# leaves levels on the slope of the fit.
LEVELS = (-2.0, -1.2, -0.4, 0.4, 1.2, 2.0)
PER_LEVEL = 30
STEPS_PER_INTEGRATION = 20  # trrandom steps in one integration time

# TRIP SEARCH
BOUND = 32e-3  # V, half the search range
BISECTIONS = 11  # leaves a bracket of 31 uV
RESOLUTION = 50e-6

TOP_PLATE = 2.4e-12  # the search was scored on it; the drawn array's 4.0 pF would kick back less


@dataclass(frozen=True)
class StaticCase:
    density: float  # V^2/Hz, differential input-referred, in the integration's band
    gm_over_id: float  # one device of the input pair
    id_side: float  # A, one side of the pair
    band: tuple


def _paths(header_path, netlist_path):
    paths = []
    for name, path in (("header", header_path), ("netlist", netlist_path)):
        path = Path(path).resolve()
        if not path.is_file():
            raise BenchError(f"the {name} {path} does not exist")
        paths.append(path)
    return paths


def _rises(clock, cycles):
    """CLK's rising edges for a clock that starts with a full reset phase."""
    period = clock["evaluate"] + clock["reset"]
    return [clock["reset"] + i * period for i in range(cycles)]


def _input_steps(clock, values):
    """PWL points that move the input to values[i] in the middle of the reset before cycle i."""
    steps = []
    for i, rise in enumerate(_rises(clock, len(values))[1:], 1):
        change = rise - clock["reset"] / 2
        steps += [(change, values[i - 1]), (change + clock["edge"], values[i])]
    return steps


# INTEGRATION PHASE

def integration_phase(header_path, netlist_path, vdd, folder, corner="", probes=(), clock=PROBE):
    """The integration phase at 0.5 LSB after a set-up decision; also returns the waveforms."""
    header, netlist = _paths(header_path, netlist_path)
    deck = render("comparator_integration.sp", header=header, netlist=netlist, load=LOAD, setup=-SETUP,
                  vin=equations.lsb(vdd) / 2, probes=probes, **clock)
    ngspice.run(deck, folder, "comparator_integration", corner)
    path = Path(folder) / "integration.txt"
    names = ["time", "v(clk)", "v(xdut.xp)", "v(xdut.xn)", "v(xdut.op)", "v(xdut.on)", *probes]
    wave = read_columns(path, names)
    start = _rises(clock, 2)[1] - clock["reset"] / 2
    phase = measure.integration(wave["time"], wave["v(clk)"], wave["v(xdut.xp)"], wave["v(xdut.xn)"],
                                wave["v(xdut.op)"], wave["v(xdut.on)"], vdd, start, where=str(path))
    return phase, wave


def static_case(header_path, vdd, folder, t_int, corner="", sizes_path=SIZES):
    """Input-referred density of the tail and pair, held at their integration-phase bias."""
    header = Path(header_path).resolve()
    devices = sizes.read(sizes_path, ["tail", "pair"])
    # The integration of length T_int weights the noise with sinc^2(f T_int), which passes
    # most of it below 1/(2 T_int). The pair's flicker corner lies decades below that band,
    # so we take the mean density from 1/(20 T_int) to 1/(2 T_int).
    band = (1 / (20 * t_int), 1 / (2 * t_int))
    deck = render("comparator_static.sp", header=header, tail=devices["tail"], pair=devices["pair"],
                  ts=1, sigma=0, rfilter=1e3, cfilter=1e-15, transient=False, low=1e3, high=1e11)
    figures = ngspice.run(deck, folder, "comparator_static", corner, expect=["gm_over_id", "id_side"])
    path = Path(folder) / "static.txt"
    spectrum = read_columns(path, ["frequency", "inoise_spectrum"])
    density = measure.band_density(spectrum["frequency"], spectrum["inoise_spectrum"], *band, where=str(path))
    return StaticCase(density, figures["gm_over_id"], figures["id_side"], band)


# NOISE

def noise(header_path, netlist_path, vdd, folder, corner="", sizes_path=SIZES, per_level=PER_LEVEL):
    header, netlist = _paths(header_path, netlist_path)
    folder = Path(folder)
    phase, _ = integration_phase(header, netlist, vdd, folder, corner)
    static = static_case(header, vdd, folder, phase.t_int, corner, sizes_path)

    # size the source
    ts = phase.t_int / STEPS_PER_INTEGRATION
    source_sigma = math.sqrt(static.density / (2 * ts))
    predicted = math.sqrt(static.density / (2 * phase.t_int))

    # one set-up decision before every counted one
    counted = len(LEVELS) * per_level
    sequence = [j % len(LEVELS) for j in range(counted)]
    values = []
    for level in sequence:
        values += [-SETUP, f"{{trip+{LEVELS[level]}*step}}"]
    evaluate = min(SYSTEM["evaluate"], max(SHORTEST, DECIDE * phase.t_int))
    clock = {"evaluate": evaluate, "reset": RESET, "edge": EDGE}
    period = clock["evaluate"] + clock["reset"]
    rises = _rises(clock, 2 * counted + 1)
    samples = [rises[2 * j + 2] - clock["edge"] for j in range(counted)]
    deck = render("comparator_noise.sp", header=header, netlist=netlist, load=LOAD, vdd=vdd, setup=-SETUP,
                  steps=_input_steps(clock, values), bound=BOUND, bisections=BISECTIONS,
                  trial_stop=samples[0] + clock["edge"], trial_sample=samples[0], step=predicted,
                  sigma=source_sigma, ts=ts, sample_step=2 * period, sweep_start=samples[0],
                  sweep_stop=samples[-1], **clock)
    figures = ngspice.run(deck, folder, "comparator_noise", corner, expect=["trip_low", "trip_high"])
    where = str(folder / "comparator_noise.sp")
    trip = measure.trip_point(figures["trip_low"], figures["trip_high"], BOUND, RESOLUTION, where)

    # count and fit
    path = folder / "noise.txt"
    wave = read_columns(path, ["time", "v(outp)"])
    picked = []
    for time in samples:
        row = int(np.argmin(np.abs(wave["time"] - time)))
        if abs(wave["time"][row] - time) > period / 100:
            raise BenchError(f"{path}: no sample of v(outp) at {time:.4g} s")
        picked.append(wave["v(outp)"][row])
    counts = measure.count_ones(picked, sequence, vdd, where=str(path))
    inputs = [trip + LEVELS[level] * predicted for level in counts]
    ones = [counts[level][0] for level in counts]
    totals = [counts[level][1] for level in counts]
    mu, sigma = measure.fit_gaussian(inputs, ones, totals, where=str(path))
    sigma_se = measure.sigma_error(inputs, ones, totals, mu, sigma, where=str(path))

    lsb = equations.lsb(vdd)
    return {
        "noise_lsb": sigma / lsb,
        "noise_se_lsb": sigma_se / lsb,
        "noise_predicted_lsb": predicted / lsb,
        "trip_after_low_mv": 1e3 * trip,
        "t_int_ps": 1e12 * phase.t_int,
        "dv_v": phase.dv,
        "density_nv": 1e9 * math.sqrt(static.density),
        "gm_over_id": static.gm_over_id,
    }


# OFFSET

def offset(header_path, netlist_path, vdd, folder, corner=""):
    header, netlist = _paths(header_path, netlist_path)
    folder = Path(folder)
    values = [-SETUP, "{after_low}", SETUP, "{after_high}"]
    rises = _rises(SYSTEM, len(values))
    samples = [rises[1] + SYSTEM["evaluate"] - SYSTEM["edge"], rises[3] + SYSTEM["evaluate"] - SYSTEM["edge"]]
    deck = render("comparator_offset.sp", header=header, netlist=netlist, load=LOAD, vdd=vdd, setup=SETUP,
                  steps=_input_steps(SYSTEM, values), bound=BOUND, bisections=BISECTIONS, samples=samples,
                  max_step=5e-9, stop=samples[1] + SYSTEM["edge"], **SYSTEM)
    names = ["lower_after_low", "upper_after_low", "lower_after_high", "upper_after_high"]
    figures = ngspice.run(deck, folder, "comparator_offset", corner, expect=names)
    where = str(folder / "comparator_offset.sp")
    after_low = measure.trip_point(figures["lower_after_low"], figures["upper_after_low"], BOUND, RESOLUTION,
                                   f"{where}: after a low decision")
    after_high = measure.trip_point(figures["lower_after_high"], figures["upper_after_high"], BOUND, RESOLUTION,
                                    f"{where}: after a high decision")
    middle, hysteresis = measure.offset(after_low, after_high)
    return {"offset_mv": 1e3 * abs(middle), "hysteresis_mv": 1e3 * hysteresis}


# TIMING

def timing_deck(header, netlist, vdd, control=True):
    """The timing deck, its transient (max step, stop) and its two measured decisions.

    Three decisions at 0.5 LSB alternate in sign; the last two each follow one of the other sign.
    """
    half = equations.lsb(vdd) / 2
    signs = [-1, 1, -1]
    rises = _rises(SYSTEM, len(signs))
    hold = 5e-9  # plates float from this long before CLK rises
    settle = 30e-9  # and for this long after CLK falls
    edge = SYSTEM["edge"]

    # bias switches and inputs
    switch, inputs = [], [(0, signs[0] * half)]
    for i, rise in enumerate(rises):
        opened = rise - hold
        switch += [(opened - edge, vdd), (opened, 0)]
        closed = rise + SYSTEM["evaluate"] + settle
        switch += [(closed, 0), (closed + edge, vdd)]
        if i + 1 < len(signs):
            change = closed + 5e-9
            inputs += [(change, signs[i] * half), (change + edge, signs[i + 1] * half)]
    transient = (1e-9, rises[-1] + SYSTEM["evaluate"] + settle)
    deck = render("comparator_timing.sp", header=header, netlist=netlist, load=LOAD, top_plate=TOP_PLATE,
                  switch=switch, inputs=inputs, max_step=transient[0], stop=transient[1], control=control, **SYSTEM)
    decisions = [(rises[i] - hold + edge, rises[i] + SYSTEM["evaluate"], rises[i] + SYSTEM["evaluate"] + settle,
                  signs[i]) for i in (1, 2)]
    return deck, transient, decisions


def timing_figures(wave, vdd, decisions, where):
    """decision_ns and kickback_lsb from the timing deck's waveforms, named as wrdata names them."""
    slowest, largest = measure.timing(wave["time"], wave["v(clk)"], wave["v(outp)"], wave["v(outn)"],
                                      wave["v(inp)"], wave["v(inn)"], vdd, decisions, where=where)
    return {"decision_ns": 1e9 * float(slowest), "kickback_lsb": float(largest) / equations.lsb(vdd)}


def timing(header_path, netlist_path, vdd, folder, corner=""):
    header, netlist = _paths(header_path, netlist_path)
    folder = Path(folder)
    deck, _, decisions = timing_deck(header, netlist, vdd)
    ngspice.run(deck, folder, "comparator_timing", corner)
    path = folder / "timing.txt"
    wave = read_columns(path, ["time", "v(clk)", "v(outp)", "v(outn)", "v(inp)", "v(inn)"])
    return timing_figures(wave, vdd, decisions, str(path))


BENCHES = {"comparator_noise": noise, "comparator_offset": offset, "comparator_timing": timing}
