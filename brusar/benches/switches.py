import re
from pathlib import Path

import numpy as np

from brusar import cdac, equations, ngspice
from brusar.measure import switches as switchmeasure
from brusar.benches import BenchError, read_columns, render

SCHEMATIC = Path(__file__).resolve().parents[2] / "cells" / "bootswitch.spice"
PERIOD = 1 / 9e6           # one step of a conversion
STEPS = 9
EDGE = 0.2e-9              # of SAMPLE and the trial-code inputs
RESET = 200e-9             # SAMPLE low before the first conversion, so the bootstrap capacitor is charged
SENSE = 0.01               # V across the switch while its on-resistance is read
SETTLE_LSB = 0.25          # the band within which a bottom plate counts as settled
SINE_SAMPLES, SINE_CYCLES = 32, 15   # coherent: 15 periods of the input in 32 conversions
HELD_AFTER = 20e-9         # a held sample is read this long after the switch opens
PEDESTAL_BEFORE, PEDESTAL_AFTER = 0.1e-9, (5e-9, 10e-9)
# trial codes of the third conversion: the SAR sequence that ends in 0101 0101, so every bit
# line moves, bit 7 falls as bit 6 rises in step 2, and bits 5, 3 and 1 move both ways
FINAL_CODE = 0b01010101
# the aperture delay that the tracking figure may take out, from the opening instant
APERTURE = (-10e-9, 15e-9)


# INPUTS

def bottoms():
    return [cdac.bottom_net(side, group.name).lower() for side in cdac.SIDES for group in cdac.GROUPS]


def code_inputs():
    return [f"d{side}{bit}" for side in ("p", "n") for bit in range(7, -1, -1)]


def trial_codes(final, bits=8):
    """The SAR register in each step of a conversion that ends in final: step 0 holds mid-scale."""
    codes = [1 << (bits - 1)]
    kept = 0
    for bit in range(bits - 1, -1, -1):
        trial = kept | (1 << bit)
        codes.append(trial)
        if final & (1 << bit):
            kept |= 1 << bit
    return codes


def _conversion_start(index):
    return RESET + index * STEPS * PERIOD


def _pwl(points):
    return [(f"{time:.6g}", f"{value:.6g}") for time, value in points]


def _levels(changes, vdd, start_value):
    """pwl points of a logic input that takes each (time, value) with an EDGE-long ramp."""
    points, value = [(0.0, start_value * vdd)], start_value
    for time, new in changes:
        if new != value:
            points += [(time, value * vdd), (time + EDGE, new * vdd)]
            value = new
    return points


def code_sources(steps, vdd):
    """One source for each driver input: the P side takes the code, the N side its complement."""
    sources = []
    for name in code_inputs():
        side, bit = name[1], int(name[2])
        def level(code):
            one = (code >> bit) & 1
            return one if side == "p" else 1 - one
        first = steps[0][1]
        changes = [(time, level(code)) for time, code in steps[1:]]
        sources.append((name, _pwl(_levels(changes, vdd, level(first)))))
    return sources


def _sample(conversions):
    changes = []
    for index in range(conversions):
        start = _conversion_start(index)
        changes += [(start, 1), (start + PERIOD, 0)]
    return changes


# DEVICES

def devices(schematic=SCHEMATIC):
    """Each MOSFET of the bootswitch schematic as (drain, gate, source) nets."""
    found = {}
    for line in Path(schematic).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and re.search(r"sky130_fd_pr__[np]fet", line):
            found[words[0]] = tuple(words[1:4])
    if not found:
        raise BenchError(f"{schematic}: no MOSFET found")
    return found


def _node_map(instance, ports):
    """ngspice's name for each net of one bootswitch instance."""
    def name(net):
        if net in ports:
            return ports[net]
        return f"v({instance}.{net.lower()})"
    return name


# the two switches of the conversion deck and the deck's nets on their ports
INSTANCES = {"xsp": {"SAMPLE": "v(sample)", "VIN": "v(vinp)", "VOUT": "v(topp)", "VDD": "v(vdd)"},
             "xsn": {"SAMPLE": "v(sample)", "VIN": "v(vinn)", "VOUT": "v(topn)", "VDD": "v(vdd)"}}


def stress_probes(schematic=SCHEMATIC):
    nets = sorted({net for terminals in devices(schematic).values() for net in terminals})
    probes = []
    for instance, ports in INSTANCES.items():
        name = _node_map(instance, ports)
        probes += [name(net) for net in nets if net != "VSS"]
    return sorted(set(probes))


def stress(wave, schematic=SCHEMATIC, where="switches"):
    """The largest |Vgs|, |Vgd| or |Vds| of any device of either bootswitch."""
    worst = None
    for instance, ports in INSTANCES.items():
        name = _node_map(instance, ports)
        mapped = {f"{instance}.{device}": tuple("0" if net == "VSS" else name(net) for net in terminals)
                  for device, terminals in devices(schematic).items()}
        found = switchmeasure.stress(wave["time"], wave, mapped, ground={"0"}, where=where)
        if worst is None or found[0] > worst[0]:
            worst = found
    return worst


def lowest_cb(wave):
    """The lowest voltage of either switch's bootstrap capacitor bottom plate, which dips below VSS as track begins."""
    return float(min(np.min(wave[f"v({instance}.cb)"]) for instance in INSTANCES))


# BENCHES

def _paths(header_path, netlist_path):
    header, netlist = Path(header_path).resolve(), Path(netlist_path).resolve()
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not path.is_file():
            raise BenchError(f"the {what} {path} does not exist")
    return header, netlist


def on_resistance(header, netlist, vdd, folder, corner=""):
    close = 100e-9
    start, stop = close + 20e-9, close + 420e-9
    deck = render("switches_ron.sp", header=header, netlist=netlist, close=close, edge=EDGE, start=start,
                  stop=stop, sense=SENSE, max_step=1e-9)
    ngspice.run(deck, folder, "switches_ron", corner)
    path = Path(folder) / "ron.txt"
    wave = read_columns(path, ["time", "v(vin)", "i(vsense)"])
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    # the switch's current flows from VIN to VOUT, into the sense source's negative node
    return switchmeasure.on_resistance(wave["v(vin)"][inside], -wave["i(vsense)"][inside], SENSE, where=str(path))


def conversion_deck(header, netlist, vdd, sine=False):
    """Three conversions of full-scale steps and trial codes, or a coherent sine; the deck and its times."""
    conversions = SINE_SAMPLES + 1 if sine else 3
    stop = _conversion_start(conversions)
    mid = 1 << 7
    steps = [(0.0, mid)]
    if not sine:
        third = _conversion_start(2)
        for k, code in enumerate(trial_codes(FINAL_CODE)[1:], 1):
            steps.append((third + k * PERIOD, code))
    low, high = 0.0, vdd
    second = _conversion_start(1)
    vinp = [(0.0, low), (second, low), (second + EDGE, high)]
    vinn = [(0.0, high), (second, high), (second + EDGE, low)]
    probes = sorted({"v(sample)", "v(vinp)", "v(vinn)", "v(topp)", "v(topn)", "v(vdd)", "i(vrefp)",
                     *(f"v({net})" for net in bottoms()), *(f"v({net})" for net in code_inputs()),
                     *stress_probes()})
    frequency = SINE_CYCLES / (SINE_SAMPLES * STEPS * PERIOD)
    deck = render("switches_conversion.sp", header=header, netlist=netlist, conversions=conversions,
                  bottoms=bottoms(), inputs=code_inputs(), sample=_pwl(_levels(_sample(conversions), vdd, 0)),
                  sine=sine, amplitude=vdd / 2, frequency=frequency, delay=0, vinp=_pwl(vinp), vinn=_pwl(vinn),
                  codes=code_sources(steps, vdd), probes=probes, max_step=1e-9 if sine else 0.25e-9, stop=stop)
    return deck, probes, steps, stop


def plate_level(net, code, vrefp, vrefn):
    """The level that a bottom plate must reach for a trial code: the P side takes the complement."""
    side, bit = net[1].upper(), _bits()[net]
    one = bool(code >> bit & 1)
    return vrefp if one != (side == "P") else vrefn


def _bits():
    return {cdac.bottom_net(side, group.name).lower(): group.bit for side in cdac.SIDES for group in cdac.GROUPS}


def settling(t, wave, steps, stop, vdd, where, vrefn=0.0):
    """The longest settling of any bottom plate over the trial steps, and the net that took it.

    Each plate must end every step within the band of the rail that its code bit gives it, and
    it must move exactly when its bit changes.
    """
    band = SETTLE_LSB * equations.lsb(vdd)
    slowest = (0.0, None)
    for (_, last), (time, code), (after, _) in zip(steps[:-1], steps[1:], steps[2:] + [(stop, None)]):
        changed = last ^ code
        for net in bottoms():
            column = wave[f"v({net})"]
            expected = plate_level(net, code, vdd, vrefn)
            before = np.interp(time - EDGE, t, column)
            final = np.interp(after - EDGE, t, column)
            if abs(final - expected) > band:
                raise BenchError(f"{where}: {net} ends the step at {time:.4g} s at {final:.4g} V, outside "
                                 f"+-{band:.4g} V of the {expected:.4g} V that trial code {code:08b} asks")
            moved = abs(final - before) > vdd / 2
            if moved != bool(changed >> _bits()[net] & 1):
                raise BenchError(f"{where}: {net} {'moved' if moved else 'did not move'} at {time:.4g} s, where the "
                                 f"trial code went from {last:08b} to {code:08b}")
            if not moved:
                continue
            inside = (t >= time) & (t <= after - EDGE)
            settled = switchmeasure.settle_time(t[inside], column[inside], time + EDGE / 2, expected, band,
                                                where=f"{where}: {net} at {time:.4g} s")
            if slowest[1] is None or settled > slowest[0]:
                slowest = (settled, net)
    if slowest[1] is None:
        raise BenchError(f"{where}: no bottom plate moved over the trial steps")
    return slowest


def steps_bench(header, netlist, vdd, folder, corner=""):
    deck, probes, steps, stop = conversion_deck(header, netlist, vdd)
    ngspice.run(deck, folder, "switches_steps", corner)
    path = Path(folder) / "conversion.txt"
    wave = read_columns(path, ["time", *probes])
    where, lsb = str(path), equations.lsb(vdd)
    t = wave["time"]
    vin = wave["v(vinp)"] - wave["v(vinn)"]
    top = wave["v(topp)"] - wave["v(topn)"]

    # pedestal and droop in the second conversion
    opened = _conversion_start(1) + PERIOD
    pedestal = switchmeasure.pedestal(t, top, opened, PEDESTAL_BEFORE, PEDESTAL_AFTER, where=where)
    droop = switchmeasure.droop(t, top, opened + PEDESTAL_AFTER[1], _conversion_start(2), where=where)

    # settling of every bottom plate that moves in the third conversion
    slowest, net = settling(t, wave, steps, stop, vdd, where)
    third = _conversion_start(2)
    charge = switchmeasure.supply_charge(t, -wave["i(vrefp)"], third, third + STEPS * PERIOD, where=where)
    worst = stress(wave, where=where)
    return {"pedestal_lsb": pedestal / lsb, "droop_lsb": droop / lsb,
            "settle_ns": 1e9 * slowest, "settle_bit": _bits()[net], "vrefp_charge_pc": 1e12 * charge, "stress_steps_v": worst[0],
            "cb_steps_v": lowest_cb(wave)}


def sine_bench(header, netlist, vdd, folder, corner=""):
    deck, probes, _, _ = conversion_deck(header, netlist, vdd, sine=True)
    ngspice.run(deck, folder, "switches_sine", corner)
    path = Path(folder) / "conversion.txt"
    wave = read_columns(path, ["time", *probes])
    where, lsb = str(path), equations.lsb(vdd)
    top = wave["v(topp)"] - wave["v(topn)"]
    vin = wave["v(vinp)"] - wave["v(vinn)"]
    openings = np.array([_conversion_start(k) + PERIOD + EDGE / 2 for k in range(1, SINE_SAMPLES + 1)])
    held = switchmeasure.held_samples(wave["time"], top, openings + HELD_AFTER, where=where)
    tracking, aperture, _ = switchmeasure.tracking_error(wave["time"], vin, openings, held, APERTURE, where=where)
    return {"tracking_lsb": tracking / lsb, "aperture_ns": 1e9 * aperture,
            "sample_sfdr_db": switchmeasure.sfdr(held, SINE_CYCLES, where=where),
            "stress_sine_v": stress(wave, where=where)[0], "cb_sine_v": lowest_cb(wave)}


def switches(header_path, netlist_path, vdd, folder, corner=""):
    header, netlist = _paths(header_path, netlist_path)
    folder = Path(folder)
    ohm, _ = on_resistance(header, netlist, vdd, folder / "ron", corner)
    figures = {"ron_ohm": ohm}
    figures.update(steps_bench(header, netlist, vdd, folder / "steps", corner))
    figures.update(sine_bench(header, netlist, vdd, folder / "sine", corner))
    figures["stress_v"] = max(figures.pop("stress_steps_v"), figures.pop("stress_sine_v"))
    figures["cb_low_v"] = min(figures.pop("cb_steps_v"), figures.pop("cb_sine_v"))
    return figures


BENCHES = {"switches": switches}
