from pathlib import Path

import numpy as np
import pytest

from brusar import cdac, equations, ngspice, spec
from brusar.benches import BenchError, read_columns, switches

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "sar8_1v2.toml"
CELLS = ("bootswitch", "drivers", "cdac")


# TRIAL CODES

def test_trial_codes_follow_the_sar_register_of_the_timing_table():
    assert switches.trial_codes(0b10101010) == [128, 128, 192, 160, 176, 168, 172, 170, 171]
    assert switches.trial_codes(0b01010101) == [128, 128, 64, 96, 80, 88, 84, 86, 85]
    assert switches.trial_codes(0) == [128, 128, 64, 32, 16, 8, 4, 2, 1]
    assert switches.trial_codes(255)[-1] == 255


def test_the_p_side_takes_the_code_and_the_n_side_its_complement():
    sources = dict(switches.code_sources([(0.0, 128), (1e-6, 64)], 1.2))
    # bit 7 falls and bit 6 rises at 1 us
    assert sources["dp7"][0] == ("0", "1.2") and sources["dp7"][-1][1] == "0"
    assert sources["dn7"][0] == ("0", "0") and sources["dn7"][-1][1] == "1.2"
    assert sources["dp6"][-1][1] == "1.2" and sources["dn6"][-1][1] == "0"
    assert len(sources["dp5"]) == 1


# SETTLING

def _plates(steps, stop, vdd, stuck=None, tau=0.2e-9, slow=None, moved=None, stops_at=None):
    """Bottom-plate waveforms that follow the trial codes as first-order steps.

    A stuck net never moves, a slow net (name, tau) settles with its own time constant, a
    moved net (name, time) flips at that step whatever its bit does, and a net of stops_at
    (name, volts) heads for that level instead of its rail.
    """
    t = np.linspace(0.0, stop, 200001)
    wave = {"time": t}
    for net in switches.bottoms():
        side, bit = net[1], next(group.bit for group in cdac.GROUPS if group.name.lower() == net[2:])
        v = np.zeros_like(t)
        level = None
        for time, code in steps:
            one = (code >> bit) & 1
            target = vdd * ((1 - one) if side == "p" else one)
            if moved and (net, time) == moved:
                target = vdd - level
            if stops_at and net == stops_at[0] and level is not None and target != level:
                target = stops_at[1]
            if level is None:
                v[:] = target
            elif net != stuck:
                constant = slow[1] if slow and net == slow[0] else tau
                now = t >= time + switches.EDGE
                v[now] = target + (v[now] - target) * np.exp(-(t[now] - time - switches.EDGE) / constant)
            level = target
        wave[f"v({net})"] = v
    return t, wave


def _conversion():
    """The trial codes of the bench's third conversion, from a start at 0 and 100 ns a step."""
    return [(100e-9 * k, code) for k, code in enumerate(switches.trial_codes(switches.FINAL_CODE))], 1e-6


def test_the_final_code_moves_every_bit_line_and_bit_7_falls_as_bit_6_rises():
    codes = switches.trial_codes(switches.FINAL_CODE)
    moved = 0
    for last, code in zip(codes, codes[1:]):
        moved |= last ^ code
    assert moved == 0xFF
    assert (codes[1], codes[2]) == (0b10000000, 0b01000000)


def test_settling_of_first_order_plates_by_hand():
    stop = 1e-6
    steps = [(0.0, 128), (1e-7, 192), (2e-7, 160), (3e-7, 176)]
    t, wave = _plates(steps, stop, 1.2)
    # from the edge's middle: EDGE / 2 + tau ln(1.2 V / 2.34 mV)
    expected = switches.EDGE / 2 + 0.2e-9 * np.log(1.2 / (0.25 * equations.lsb(1.2)))
    settled, _ = switches.settling(t, wave, steps, stop, 1.2, "plates")
    assert settled == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("net", ["bp7a", "bn0"])
def test_the_slowest_plate_is_found_first_or_last_in_net_order(net):
    steps, stop = _conversion()
    t, wave = _plates(steps, stop, 1.2, slow=(net, 0.5e-9))
    settled, slowest = switches.settling(t, wave, steps, stop, 1.2, "plates")
    assert slowest == net
    expected = switches.EDGE / 2 + 0.5e-9 * np.log(1.2 / (0.25 * equations.lsb(1.2)))
    assert settled == pytest.approx(expected, rel=0.01)


def test_a_bit_line_that_does_not_move_fails():
    stop = 1e-6
    steps = [(0.0, 128), (1e-7, 192)]
    t, wave = _plates(steps, stop, 1.2, stuck="bn6a")
    with pytest.raises(BenchError, match="bn6a ends the step at 1e-07 s at 0 V"):
        switches.settling(t, wave, steps, stop, 1.2, "plates")


def test_a_bit_line_that_moves_while_its_bit_stays_fails():
    steps, stop = _conversion()
    # bit 5 keeps its value from step 4 (0101 0000) to step 5 (0101 1000)
    t, wave = _plates(steps, stop, 1.2, moved=("bp5", steps[5][0]))
    with pytest.raises(BenchError, match="bp5 ends the step at 5e-07 s at .* V, outside .* of the 1.2 V"):
        switches.settling(t, wave, steps, stop, 1.2, "plates")


def test_a_plate_that_stops_short_of_its_rail_fails():
    steps, stop = _conversion()
    t, wave = _plates(steps, stop, 1.2, stops_at=("bn7b", 0.65))
    with pytest.raises(BenchError, match="bn7b ends the step at 2e-07 s at 0.65 V, outside .* of the 0 V"):
        switches.settling(t, wave, steps, stop, 1.2, "plates")


def test_trial_steps_that_move_no_plate_fail():
    steps = [(0.0, 128), (1e-7, 128), (2e-7, 128)]
    t, wave = _plates(steps, 1e-6, 1.2)
    with pytest.raises(BenchError, match="plates: no bottom plate moved"):
        switches.settling(t, wave, steps, 1e-6, 1.2, "plates")


@pytest.mark.parametrize("net, code, level", [("bp7a", 0x80, 0.0), ("bp7a", 0x00, 1.2), ("bn7a", 0x80, 1.2),
                                              ("bn0", 0x01, 1.2), ("bp0", 0x01, 0.0), ("bn3", 0xF7, 0.0)])
def test_plate_levels_follow_the_code_and_side(net, code, level):
    assert switches.plate_level(net, code, 1.2, 0.0) == level


# DEVICES

def test_every_mosfet_of_the_schematic_is_read_with_its_drain_gate_and_source():
    found = switches.devices(ROOT / "cells" / "bootswitch.spice")
    assert found["Xswitch_0"] == ("VOUT", "gate", "VIN")
    assert found["Xcascode_0"] == ("gate", "VDD", "dis")
    assert not any(name.startswith("Xcap") for name in found)


def test_a_schematic_without_mosfets_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt bootswitch SAMPLE VIN VOUT VDD VSS\n.ends\n")
    with pytest.raises(BenchError, match="no MOSFET"):
        switches.devices(path)


@pytest.mark.parametrize("worse, better", [("xsn", "xsp"), ("xsp", "xsn")])
def test_stress_is_the_worse_of_the_two_switches_in_either_order(worse, better):
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    wave = {"time": t, **{probe: np.zeros_like(t) for probe in switches.stress_probes()}}
    wave[f"v({worse}.gate)"] = np.array([0.0, 1.9, 0.0, 0.0])
    wave[f"v({better}.gate)"] = np.array([0.0, 0.0, 1.7, 0.0])
    volts, device, which, at = switches.stress(wave)
    assert device.startswith(f"{worse}.")
    assert volts == pytest.approx(1.9)
    assert at == pytest.approx(1e-9)


def test_the_lowest_bootstrap_bottom_plate_of_either_switch():
    for low, other in (("xsp", "xsn"), ("xsn", "xsp")):
        wave = {f"v({low}.cb)": np.array([0.0, -0.3, 0.6]), f"v({other}.cb)": np.array([0.0, -0.1, 0.6])}
        assert switches.lowest_cb(wave) == pytest.approx(-0.3)


# ON THE SCHEMATIC

@pytest.fixture(scope="module")
def schematic_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switches_tt")
    corner = spec.read(SPEC).corner("tt")
    header = folder / "header.spice"
    header.write_text(ngspice.header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in CELLS))
    return header, netlist, corner, folder


@pytest.fixture(scope="module")
def steps_tt(schematic_tt):
    header, netlist, corner, folder = schematic_tt
    return switches.steps_bench(header, netlist, corner.vdd, folder / "steps", "tt")


@pytest.mark.ngspice
def test_stress_agrees_with_the_node_voltages_at_its_worst_instant(schematic_tt, steps_tt):
    header, netlist, corner, folder = schematic_tt
    deck, probes, _, _ = switches.conversion_deck(header, netlist, corner.vdd)
    wave = read_columns(folder / "steps" / "conversion.txt", ["time", *probes])
    volts, device, which, time = switches.stress(wave)

    # read the device's three nets at that instant and take the difference by hand
    instance, name = device.split(".")
    drain, gate, source = switches.devices()[name]
    ports = switches.INSTANCES[instance]
    def at(net):
        if net == "VSS":
            return 0.0
        column = ports.get(net, f"v({instance}.{net.lower()})")
        return float(np.interp(time, wave["time"], wave[column]))
    pairs = {"gs": (gate, source), "gd": (gate, drain), "ds": (drain, source)}
    first, second = pairs[which]
    print(f"stress {volts:.4f} V, {device} {which} at {time:.4g} s")
    assert volts == pytest.approx(abs(at(first) - at(second)), abs=1e-6)
    assert 1.0 < volts < 2.5


# SECOND SIMULATIONS

def _table(name, corner):
    from brusar import lookup, tables
    device = tables.devices("sky130", "reduced")[name]
    return lookup.load(tables.Run(device, corner.process, corner.temp).table(ROOT / "build" / "tables"))


@pytest.mark.ngspice
def test_the_switchs_on_resistance_agrees_with_the_tables(schematic_tt):
    from brusar import sizes
    header, netlist, corner, folder = schematic_tt
    ohm, vin = switches.on_resistance(header, netlist, corner.vdd, folder / "ron", "tt")

    # the table at the gate voltage that the bench's own waveform gives where it found the worst
    wave = read_columns(folder / "ron" / "ron.txt", ["time", "v(vin)", "v(xsw.gate)"])
    gate = float(np.interp(vin, wave["v(vin)"], wave["v(xsw.gate)"]))
    switch = sizes.read(ROOT / "cells" / "bootswitch.sizes.toml")["switch"]
    table = _table("nfet_01v8", corner)
    predicted = 0.05 / table.at("id", 0.15, gate - vin, 0.05, vin) / (switch.w * switch.fingers)
    print(f"on-resistance {ohm:.0f} ohm at {vin:.3f} V with the gate {gate - vin:.3f} V above it, "
          f"from the table {predicted:.0f} ohm")
    assert 0.8 < ohm / predicted < 1.25


@pytest.mark.ngspice
def test_a_driver_settles_as_the_hand_equation_says(tmp_path):
    from brusar.measure import switches as switchmeasure
    corner = spec.read(SPEC).corner("ss")
    header = tmp_path / "header.spice"
    header.write_text(ngspice.header(corner))
    w, load, band = 1.4, 519e-15, 0.25 * equations.lsb(corner.vdd)
    deck = (f"* one bit-line driver on a lumped load\n.include \"{header}\"\n"
            f"Xn out in 0 0 sky130_fd_pr__nfet_01v8 W={w} L=0.15\n"
            f"Xp out in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15\n"
            f"Vdd vdd 0 {corner.vdd}\nVin in 0 pwl(0 0 1n 0 1.2n {corner.vdd})\nCload out 0 {load}\n"
            ".control\nset wr_singlescale\nset wr_vecnames\ntran 2p 20n\nwrdata driver.txt v(out)\n.endc\n.end\n")
    ngspice.run(deck, tmp_path, "driver", "ss")
    wave = read_columns(tmp_path / "driver.txt", ["time", "v(out)"])
    settled = switchmeasure.settle_time(wave["time"], wave["v(out)"], 1.1e-9, 0.0, band)

    nfet = _table("nfet_01v8", corner)
    hand = equations.driver_width(load, corner.vdd, nfet.at("id", 0.15, corner.vdd, corner.vdd, 0.0),
                                  0.05 / nfet.at("id", 0.15, corner.vdd, 0.05, 0.0), band, 1.0) / w
    print(f"settled in {1e9 * settled:.2f} ns, the hand equation gives {1e9 * hand:.2f} ns")
    assert 0.75 < settled / hand < 1.5


@pytest.mark.ngspice
def test_reference_charge_agrees_with_the_charge_equation(schematic_tt, steps_tt):
    from brusar import cdac, kit
    header, netlist, corner, folder = schematic_tt
    unit = cdac.read_sizes(ROOT / "cells" / "cdac.sizes.toml")
    cu = kit.mim().capacitance(unit["w"], unit["l"])
    caps = [units * cu for units in (1, 2, 4, 8, 16, 32, 64, 128)] + [cu]
    codes = switches.trial_codes(switches.FINAL_CODE)

    # the third conversion: from mid-scale through the trial codes, each array with its top plate floating
    charge = 0.0
    for invert in (1, 0):
        def levels(code):
            return [corner.vdd * (((code >> k) & 1) ^ invert) for k in range(8)] + [0.0]
        bottoms, top = levels(codes[0]), corner.vdd / 2
        for code in codes[1:]:
            new = levels(code)
            top, delivered = equations.switch_array(caps, 0.0, bottoms, top, new)
            charge += sum(q for q, level in zip(delivered, new) if level == corner.vdd)
            bottoms = new
    print(f"VREFP gives {steps_tt['vrefp_charge_pc']:.3f} pC, the charge equation {1e12 * charge:.3f} pC")
    assert steps_tt["vrefp_charge_pc"] == pytest.approx(1e12 * charge, rel=0.15)
