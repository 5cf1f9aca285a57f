import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from brusar import cosim, ngspice
from brusar.benches import BenchError, conversion, logic, read_columns
from brusar.benches.switches import _paths
from brusar.measure import conversion as measure
from brusar.measure import linearity, spectrum

SAMPLES = 64          # in sign-off; brusar verify takes 512
RECORDS = 2           # transients side by side, each a run of consecutive samples from its own reset
DBFS = -1.0
RATE = conversion.RATES[0]
BOLTZMANN = 1.380649e-23
# Cs of each array, the cdac notes' figure; the top plate's own parasitics would lower the noise
SAMPLING_CAPACITANCE = 4.014e-12
SEEDS = (11, 12, 13, 14, 15, 16, 17, 18)   # one a record
NOISY_GATE = "topp_noisy"


@dataclass(frozen=True)
class Sine:
    centre: float          # differential, V
    amplitude: float       # differential peak, V
    frequency: float
    delay: float
    phase: float           # degrees at the delay
    ktc_every: float
    ktc_from: float
    ktc_sigma: float
    seed: int


def temperature(header):
    """The corner's temperature in C from the .temp card of its header."""
    found = re.findall(r"^\s*\.temp\s+(\S+)", Path(header).read_text(), re.M | re.I)
    if len(found) != 1:
        raise BenchError(f"{header}: {len(found)} .temp cards, where the kT/C noise needs one")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{header}: .temp {found[0]} is not a number") from None


def ktc_sigma(celsius, capacitance=SAMPLING_CAPACITANCE):
    """The differential kT/C noise of two arrays sampled apart, V rms."""
    return math.sqrt(2 * BOLTZMANN * (celsius + 273.15) / capacitance)


def noisy(core, out, sigma, clock_period, first_rise):
    """The core with the comparator's input-referred noise in series with its P gates, one sample a period.

    The devices that take it are those of sar8 whose third word is topp: in the extracted netlist the
    transistors with their gate there, and in the schematic the comparator's instance, whose second
    pin is INP.

    A new value takes over a quarter period after each rising edge of CLK, while the comparator is
    in reset, and holds through the next decision. A change on an edge of CLK, whose breakpoints
    lie a rounding error away, stopped ngspice on a time step too small.
    """
    lines = Path(core).read_text().splitlines()
    inside, gates, written = False, 0, []
    for line in lines:
        tokens = line.split()
        if tokens[:2] and tokens[0].lower() == ".subckt" and tokens[1].lower() == "sar8":
            inside = True
        elif inside and tokens and tokens[0].lower() == ".ends":
            written.append(f"Vcmp_noise {NOISY_GATE} topp trrandom(2 {clock_period:.12g} "
                           f"{first_rise + clock_period / 4:.12g} "
                           f"{sigma:.6g} 0)")
            inside = False
        elif inside and tokens and tokens[0][0] in "Xx" and len(tokens) > 4 and tokens[2].lower() == "topp":
            tokens[2] = NOISY_GATE
            line = " ".join(tokens)
            gates += 1
        written.append(line)
    if gates == 0:
        raise BenchError(f"{core}: no device of sar8 has its gate on topp, so the comparator's noise has no input")
    Path(out).write_text("\n".join(written) + "\n")
    return gates


def full_scale(found):
    """Centre and span of the input between the first and the last transition, stretched to 256 codes."""
    edges = linearity.transitions(found.fit.weights)
    low, high = [(edge + found.offset - found.pedestal) / found.gain for edge in (edges[0], edges[-1])]
    return (low + high) / 2, (high - low) * 256 / 254


def records(samples):
    """Consecutive runs of samples, one a record: two of 32 in sign-off, and 64 a record for a longer FFT."""
    count = max(RECORDS, samples // 64)
    if samples % count:
        raise BenchError(f"{samples} samples do not share out into {count} records")
    return [range(k * samples // count, (k + 1) * samples // count) for k in range(count)]


def sine(found, vdd, samples, cycles, first, seed, celsius):
    """The input of a record whose first kept conversion takes sample first of the whole record."""
    clock_period = conversion.period(RATE)
    conversion_period = conversion.STEPS * clock_period
    edges = conversion.rising_edges(conversion.RESET_STEPS + 1, clock_period)
    centre, span = full_scale(found)
    frequency = cycles / (samples * conversion_period)
    # The switches open at the edge into step 1, and the first kept conversion one conversion later.
    # A new kT/C sample takes over in step 4 with CLK high, clear of the sampling, of CLK's edges and of
    # the comparator noise's changes a quarter period after them.
    opens = edges[conversion.RESET_STEPS] + clock_period + conversion_period
    phase = 360 * ((first * cycles / samples) % 1) - 360 * frequency * opens
    return Sine(centre=centre, amplitude=spectrum.amplitude(span, DBFS), frequency=frequency, delay=0.0,
                phase=phase % 360, ktc_every=conversion_period,
                ktc_from=edges[conversion.RESET_STEPS] + 4.375 * clock_period, ktc_sigma=ktc_sigma(celsius), seed=seed)


def record(header, core, vdd, folder, count, wave, corner):
    """One record's transient; the codes of its kept conversions."""
    folder = Path(folder)
    text, edges = conversion.deck(header, core, vdd, [0.0] * (count + 1), RATE, sine=wave)
    ngspice.run(text, folder, "fft", corner)
    path = folder / conversion.WAVE
    where = f"{path} at corner {corner or 'none'}"
    columns = read_columns(path, ["time", *conversion.probes()])
    _, delivered = conversion.instants(edges, conversion.period(RATE))
    dout = [columns[f"v({name})"] for name in logic.DOUT]
    words = measure.words(columns["time"], dout, columns["v(eoc)"], delivered, vdd, where)
    return words[1:]


def fft(header_path, netlist_path, vdd, folder, corner="", samples=SAMPLES, transistors=False, workers=None):
    """sndr_db, sfdr_db and enob of a coherent sine near Nyquist; with transistors, the records hold the
    logic at transistor level in place of its RTL, for a comparison outside sign-off. The records run
    side by side, workers of them at a time (all of them by default)."""
    header, netlist = _paths(header_path, netlist_path)
    folder = Path(folder)
    cycles = spectrum.cycles(samples, where=f"corner {corner or 'none'}")
    celsius = temperature(header)
    figures = conversion.models(corner)

    # the full scale from the conversion bench's fit, with no noise
    core = folder / "fit" / conversion.CORE
    core.parent.mkdir(parents=True, exist_ok=True)
    cosim.core(netlist, core, vdd, conversion.delay(corner), cosim.library())
    lsb = measure.lsb(vdd)
    fit_run = conversion.transient(header, core, vdd, folder / "fit", "fft_fit",
                                   [value * lsb for value in conversion.FIT_INPUTS], corner=corner)
    found = conversion.model(fit_run, vdd, corner)

    # the records, each with its own seed, side by side
    clock_period = conversion.period(RATE)
    shared = records(samples)
    if len(shared) > len(SEEDS):
        raise BenchError(f"{len(shared)} records for {len(SEEDS)} seeds")
    jobs = []
    for number, indices in enumerate(shared):
        place = folder / f"record{number + 1}"
        place.mkdir(parents=True, exist_ok=True)
        first_rise = conversion.rising_edges(1, clock_period)[0]
        noisy(netlist if transistors else core, place / "sar8_noisy.spice", figures["noise_lsb"] * lsb, clock_period,
              first_rise)
        wave = sine(found, vdd, samples, cycles, indices[0], SEEDS[number], celsius)
        jobs.append((place, len(indices), wave))
    with ThreadPoolExecutor(workers or len(jobs)) as pool:
        parts = list(pool.map(lambda job: record(header, job[0] / "sar8_noisy.spice", vdd, job[0], job[1], job[2],
                                                 corner), jobs))
    codes = np.array([code for part in parts for code in part], dtype=float)

    where = f"fft at corner {corner or 'none'}"
    found_spectrum = spectrum.figures(codes, cycles, where)
    fitted = spectrum.sine_fit(codes, cycles, where)
    centre, span = full_scale(found)
    lines = [f"samples {samples}, cycles {cycles}, records {len(shared)}, seeds {' '.join(map(str, SEEDS[:len(shared)]))}",
             f"input {DBFS} dBFS of a measured full scale of {span / lsb:.4f} LSB about {centre / lsb:+.4f} LSB",
             f"comparator noise {figures['noise_lsb']:.4g} LSB rms a decision, kT/C {ktc_sigma(celsius) / lsb:.4g} "
             f"LSB rms a conversion at {celsius:g} C",
             f"sndr by a sine fit to the same codes {fitted:.3f} dB",
             "codes " + " ".join(str(int(code)) for code in codes)]
    (folder / "fft.report").write_text("\n".join(lines) + "\n")
    return {"sndr_db": found_spectrum.sndr_db, "sfdr_db": found_spectrum.sfdr_db, "enob": found_spectrum.enob,
            "sndr_fit_db": fitted, "signal_codes": found_spectrum.amplitude}


BENCHES = {"fft": fft}
