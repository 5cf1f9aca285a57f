import math
import os
import subprocess
import sys

import numpy as np
import pytest

from brusar import equations, ngspice, sizes
from brusar.measure import comparator as measure
from brusar.benches import comparator

ROOT = comparator.SIZES.parents[1]
SCHEMATIC = ROOT / "cells" / "comparator.spice"
TT = ngspice.Corner("tt", "tt", 1.2, 27)
LSB = equations.lsb(TT.vdd)

# one side of the comparator: the currents that discharge xp
DEVICES = sizes.read(comparator.SIZES)
PAIR = [f"@m.xdut.xinp_{i}.msky130_fd_pr__{DEVICES['pair'].model}[id]" for i in range(DEVICES["pair"].fingers)]
RESET = [f"@m.xdut.xreset_xp_{i}.msky130_fd_pr__{DEVICES['reset'].model}[id]" for i in range(DEVICES["reset"].fingers)]
LATCH = [f"@m.xdut.xlatch_np_{i}.msky130_fd_pr__{DEVICES['latch_n'].model}[id]"
         for i in range(DEVICES["latch_n"].fingers)]


def write_header(folder, corner=TT, seed=None):
    header = folder / "header.spice"
    header.write_text(ngspice.header(corner, seed))
    return header


def shifted_comparator(folder, shift):
    """The schematic with a source of shift volts in series with INP: an input offset of +shift."""
    core = SCHEMATIC.read_text().replace(".subckt comparator ", ".subckt comparator_core ")
    wrapper = (".subckt comparator CLK INP INN OUTP OUTN VDD VSS\n"
               f"Vshift INP inp_core {shift}\n"
               "Xcore CLK inp_core INN OUTP OUTN VDD VSS comparator_core\n"
               ".ends\n")
    path = folder / "comparator.spice"
    path.write_text(core + wrapper)
    return path


@pytest.fixture(scope="module")
def noise_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_tt")
    header = write_header(folder)
    return comparator.noise(header, SCHEMATIC, TT.vdd, folder, "tt"), header, folder


# NOISE

@pytest.mark.ngspice
def test_noise_agrees_with_the_noise_analysis(noise_tt):
    figures = noise_tt[0]
    ratio = figures["noise_lsb"] / figures["noise_predicted_lsb"]
    print(f"noise_lsb {figures['noise_lsb']:.4f}, from .noise {figures['noise_predicted_lsb']:.4f}")
    assert 0.71 < ratio < 1.41


@pytest.mark.ngspice
def test_noise_agrees_with_the_hand_equation(noise_tt):
    from brusar.equations import strongarm_noise_v

    figures, header, folder = noise_tt
    phase, wave = comparator.integration_phase(header, SCHEMATIC, TT.vdd, folder / "hand", "tt",
                                               probes=PAIR + RESET + LATCH)
    current = sum(wave[name] for name in PAIR + RESET) - sum(wave[name] for name in LATCH)
    c_int = measure.node_capacitance(wave["time"], current, wave["v(xdut.xp)"], phase.t_peak, phase.t_take)
    hand = strongarm_noise_v(figures["gm_over_id"], c_int, phase.dv, TT.temp) / LSB
    print(f"noise_lsb {figures['noise_lsb']:.4f}, hand {hand:.4f} (C_int {1e15 * c_int:.2f} fF, dV {phase.dv:.3f} V, "
          f"gm/ID {figures['gm_over_id']:.2f})")
    assert 0.71 < figures["noise_lsb"] / hand < 1.41


@pytest.mark.ngspice
def test_the_searchs_predicted_noise_agrees_with_the_noise_bench(noise_tt, scored_tt, wired_netlist, tmp_path):
    # the count runs on the schematic without the wiring allowance, so it is held to a factor of 2;
    # the bench's own prediction, made on the netlist that the search simulates, is held to 2 %
    figures, predicted = noise_tt[0], scored_tt[0]["noise_lsb"]
    header = write_header(tmp_path)
    phase, _ = comparator.integration_phase(header, wired_netlist, TT.vdd, tmp_path, "tt")
    static = comparator.static_case(header, TT.vdd, tmp_path, phase.t_int, "tt")
    bench = math.sqrt(static.density / (2 * phase.t_int)) / LSB
    print(f"noise_lsb {figures['noise_lsb']:.4f} counted by the bench, {predicted:.4f} predicted by the search, "
          f"{bench:.4f} predicted by the bench with the wiring allowance")
    assert 0.5 < figures["noise_lsb"] / predicted < 2
    assert predicted == pytest.approx(bench, rel=0.02)


@pytest.mark.ngspice
def test_noise_repeats_under_one_seed(tmp_path):
    header = write_header(tmp_path)
    first = comparator.noise(header, SCHEMATIC, TT.vdd, tmp_path / "first", "tt", per_level=6)
    second = comparator.noise(header, SCHEMATIC, TT.vdd, tmp_path / "second", "tt", per_level=6)
    assert first == second
    assert (tmp_path / "first" / "noise.txt").read_text() == (tmp_path / "second" / "noise.txt").read_text()


# OFFSET

@pytest.mark.ngspice
def test_offset_of_the_schematic_is_nil(tmp_path):
    figures = comparator.offset(write_header(tmp_path), SCHEMATIC, TT.vdd, tmp_path, "tt")
    assert figures["offset_mv"] < 0.05
    assert abs(figures["hysteresis_mv"]) < 0.05


@pytest.mark.ngspice
def test_offset_sees_the_hysteresis_of_a_nand_latch(tmp_path):
    netlist = ROOT / "tests" / "cases" / "comparator_nand_latch.spice"
    figures = comparator.offset(write_header(tmp_path), netlist, TT.vdd, tmp_path, "tt")
    assert figures["offset_mv"] < 0.05
    assert figures["hysteresis_mv"] > 0.5


@pytest.mark.ngspice
@pytest.mark.parametrize("shift", [2e-3, -2e-3])
def test_offset_finds_a_known_shift(tmp_path, shift):
    netlist = shifted_comparator(tmp_path, shift)
    figures = comparator.offset(write_header(tmp_path), netlist, TT.vdd, tmp_path, "tt")
    assert figures["offset_mv"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.ngspice
def test_offset_past_the_search_range_fails(tmp_path):
    netlist = shifted_comparator(tmp_path, 1.01 * comparator.BOUND)
    with pytest.raises(measure.MeasureError, match="comparator_offset.sp: after a low decision: the trip point lies "
                                                   "outside the search range"):
        comparator.offset(write_header(tmp_path), netlist, TT.vdd, tmp_path, "tt")


# TIMING AND THE COMMAND LINE

def run_bench(bench, folder, netlist, header):
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder),
                       SIGNOFF_CORNER="tt", SIGNOFF_VDD=str(TT.vdd), SIGNOFF_TEMP=str(TT.temp), SIGNOFF_SEED="1")
    return subprocess.run([sys.executable, "-m", "brusar.benches", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.ngspice
def test_timing_prints_its_figures(tmp_path):
    done = run_bench("comparator_timing", tmp_path, SCHEMATIC, write_header(tmp_path))
    assert done.returncode == 0, done.stderr
    figures = ngspice.figures(done.stdout, ["decision_ns", "kickback_lsb"], "comparator_timing")
    assert 0.2 < figures["decision_ns"] < 5
    assert 0 < figures["kickback_lsb"] < 1


@pytest.mark.ngspice
def test_a_failed_simulation_fails_the_bench_and_names_the_deck(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(SCHEMATIC.read_text().replace("sky130_fd_pr__nfet_01v8_lvt", "nokit_nfet", 1))
    done = run_bench("comparator_timing", tmp_path, netlist, write_header(tmp_path))
    assert done.returncode != 0
    assert "comparator_timing.sp at corner tt" in done.stderr


def test_a_missing_variable_fails_the_bench(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "brusar.benches", "comparator_noise"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_HEADER is not set" in done.stderr


def test_a_missing_netlist_fails_the_bench(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    done = run_bench("comparator_offset", tmp_path, tmp_path / "none.spice", header)
    assert done.returncode != 0
    assert "none.spice does not exist" in done.stderr


def test_an_unknown_bench_is_refused():
    done = subprocess.run([sys.executable, "-m", "brusar.benches", "comparator_gain"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "usage" in done.stderr


# SECOND ROUTE TO THE TIMING FIGURES

@pytest.mark.ngspice
def test_timing_agrees_with_driven_inputs(tmp_path):
    """Decision time from ngspice's own measure, and kickback as the differential charge that
    driven inputs deliver over one decision and reset, divided by the top plate."""
    header = write_header(tmp_path)
    done = run_bench("comparator_timing", tmp_path / "bench", SCHEMATIC, header)
    assert done.returncode == 0, done.stderr
    bench = ngspice.figures(done.stdout, ["decision_ns", "kickback_lsb"], "comparator_timing")

    deck = (ROOT / "tests" / "cases" / "comparator_driven.sp").read_text()
    for name, value in (("HEADER", header), ("NETLIST", SCHEMATIC), ("DIFFERENTIAL", LSB / 2), ("MIDDLE", TT.vdd / 2)):
        deck = deck.replace(name, str(value))
    driven = ngspice.run(deck, tmp_path / "driven", "comparator_driven", "tt", ["decision"])
    wave = comparator.read_columns(tmp_path / "driven" / "driven.txt", ["time", "i(vp)", "i(vn)"])

    # charge into the inputs from the second rise to the end of its reset
    t = wave["time"]
    inside = (t >= 166.7e-9) & (t <= 277.8e-9)
    current = (wave["i(vn)"] - wave["i(vp)"])[inside]
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t[inside]) * (current[1:] + current[:-1]) / 2)))
    kick = np.max(np.abs(charge)) / comparator.TOP_PLATE / LSB
    print(f"decision {bench['decision_ns']:.3f} ns against {1e9 * driven['decision']:.3f} ns, "
          f"kickback {bench['kickback_lsb']:.3f} LSB against {kick:.3f} LSB")
    assert bench["decision_ns"] == pytest.approx(1e9 * driven["decision"], rel=0.15)
    assert bench["kickback_lsb"] == pytest.approx(kick, rel=0.2)
