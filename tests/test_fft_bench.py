import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from brusar import ngspice
from brusar.benches import BenchError, conversion, fft, read_columns
from brusar.benches import __main__ as registry
from brusar.measure import conversion as measure
from brusar.measure import linearity

VDD = 1.2
LSB = measure.lsb(VDD)
CASES = Path(__file__).parent / "cases" / "fft"
WEIGHTS = 0.95 * LSB * np.array([1.01, 1.98, 4.02, 7.97, 16.05, 31.9, 64.1, 127.6])


def made_up(gain=0.998, pedestal=-0.04 * LSB, offset=0.07 * LSB):
    fit = measure.Fit(weights=WEIGHTS, sampled=np.zeros(4), residual=0.0)
    return conversion.Model(fit, gain, pedestal, 0.0, offset, 0.1 * LSB)


# NOISE

def test_the_temperature_comes_from_the_header_and_a_header_without_one_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.temp 110\n.param vdd=1.14\n")
    assert fft.temperature(header) == 110
    header.write_text(".option seed=1\n.param vdd=1.14\n")
    with pytest.raises(BenchError, match="header.spice: 0 .temp cards"):
        fft.temperature(header)
    header.write_text(".temp hot\n")
    with pytest.raises(BenchError, match="header.spice: .temp hot is not a number"):
        fft.temperature(header)


def test_kt_over_c_of_two_4_pf_arrays_at_27_c_is_45_uv():
    # sqrt(2 x 1.380649e-23 x 300.15 / 4.014e-12) = 45.44 uV
    assert fft.ktc_sigma(27) == pytest.approx(45.44e-6, rel=1e-3)
    assert fft.ktc_sigma(110) > fft.ktc_sigma(27) > fft.ktc_sigma(-40)


CORE = """* extracted
.subckt sar8 VDD VSS VREFP VREFN VINP VINN CLK RST_N
X1 xcmp_xp topp xcmp_tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6
X2 xcmp_xn topn xcmp_tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6
X3 topp VINP xswp_cb VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X4 topp bp7a sky130_fd_pr__cap_mim_m3_1 l=2.65 w=2.65
X5 xcmp_tail topp xcmp_xp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6
.ends sar8
.subckt other a topp
X9 a topp a a sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
"""


def test_the_comparator_noise_sits_in_series_with_the_p_gates_only(tmp_path):
    core, out = tmp_path / "core.spice", tmp_path / "noisy.spice"
    core.write_text(CORE)
    assert fft.noisy(core, out, 2e-4, 1 / 9e6, 55e-9) == 2
    text = out.read_text().splitlines()
    assert "X1 xcmp_xp topp_noisy xcmp_tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6" in text
    assert "X5 xcmp_tail topp_noisy xcmp_xp VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.6" in text
    # the N gate, the switch's channel, the array and the other subcircuit keep topp
    for kept in ("X2 ", "X3 ", "X4 ", "X9 "):
        assert [line for line in text if line.startswith(kept)] == [line for line in CORE.splitlines()
                                                                    if line.startswith(kept)]
    # a new value a quarter period after each rising edge, with the comparator in reset
    source = text.index("Vcmp_noise topp_noisy topp trrandom(2 1.11111111111e-07 8.27777777778e-08 0.0002 0)")
    assert text[source + 1] == ".ends sar8"


def test_in_the_schematic_the_noise_sits_in_series_with_the_comparator_s_p_input(tmp_path):
    schematic = Path(__file__).resolve().parents[1] / "cells" / "sar8.spice"
    out = tmp_path / "noisy.spice"
    assert fft.noisy(schematic, out, 2e-4, 1 / 9e6, 55e-9) == 1
    text = out.read_text().splitlines()
    assert "Xcmp cmp_clk topp_noisy topn cmp cmp_n VDD VSS comparator" in text
    assert "Xdac topp topn" in "\n".join(text) and "Xswp sample VINP topp VDD VSS bootswitch" in text


def test_a_core_with_no_gate_on_the_top_plate_fails(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(CORE.replace(" topp xcmp_tail", " topx xcmp_tail").replace("X5 xcmp_tail topp", "X5 xcmp_tail t"))
    with pytest.raises(BenchError, match="core.spice: no device of sar8 has its gate on topp"):
        fft.noisy(core, tmp_path / "noisy.spice", 2e-4, 1 / 9e6, 55e-9)


# INPUT

def test_the_full_scale_spans_the_loop_s_transitions_stretched_to_256_codes():
    found = made_up()
    edges = linearity.transitions(WEIGHTS)
    centre, span = fft.full_scale(found)
    low = (edges[0] + found.offset - found.pedestal) / found.gain
    high = (edges[-1] + found.offset - found.pedestal) / found.gain
    assert span == pytest.approx((high - low) * 256 / 254)
    assert centre == pytest.approx((low + high) / 2)
    # about 0.95 x 256 LSB wide for these weights
    assert span / LSB == pytest.approx(0.95 * 256 / 0.998, rel=0.01)


def test_records_share_the_samples_in_consecutive_runs():
    assert [list(r)[::31] for r in fft.records(64)] == [[0, 31], [32, 63]]
    assert len(fft.records(512)) == 8 and fft.records(512)[7][0] == 448
    with pytest.raises(BenchError, match="65 samples do not share out into 2 records"):
        fft.records(65)


@pytest.mark.parametrize("first", [0, 32])
def test_each_record_s_sine_is_at_its_samples_phase_when_the_switches_open(first):
    found = made_up()
    wave = fft.sine(found, VDD, 64, 31, first, 11, 27)
    clock = conversion.period(1.0)
    conversion_period = 9 * clock
    assert wave.frequency == pytest.approx(31 / 64 / conversion_period)
    # the switches of kept conversion j open at the edge into its step 1
    edges = conversion.rising_edges(conversion.RESET_STEPS + 9 * 5 + 1, clock)
    for j in range(1, 5):
        opens = edges[conversion.RESET_STEPS + 9 * j + 1]
        angle = 2 * math.pi * wave.frequency * (opens - wave.delay) + math.radians(wave.phase)
        assert math.sin(angle) == pytest.approx(math.sin(2 * math.pi * (first + j - 1) * 31 / 64), abs=1e-9)
    # -1 dBFS of the measured full scale
    assert wave.amplitude == pytest.approx(fft.full_scale(found)[1] / 2 * 10 ** (-1 / 20))
    # a new kT/C sample in step 4 of every conversion with CLK high, clear of the sampling, of CLK's edges and
    # of the comparator noise's changes
    assert wave.ktc_every == pytest.approx(conversion_period)
    assert wave.ktc_from == pytest.approx(edges[conversion.RESET_STEPS + 4] + 3 * clock / 8)


def test_the_sine_deck_carries_both_noise_sources_and_the_seed(tmp_path):
    wave = fft.sine(made_up(), VDD, 64, 31, 0, 12, 27)
    text, edges = conversion.deck(tmp_path / "header.spice", tmp_path / "noisy.spice", VDD, [0.0] * 33, sine=wave)
    assert len(edges) == conversion.RESET_STEPS + 9 * 33 + 1
    assert "setseed 12" in text
    assert f"Vktc vinp vinp_sine trrandom(2 {wave.ktc_every} {wave.ktc_from} {wave.ktc_sigma} 0)" in text
    assert f"{wave.frequency} {wave.delay} 0 {wave.phase + 180})" in text
    assert "pwl" not in text.split("* INPUTS")[1].split("* PACE")[0]


# REGISTRY

def test_the_bench_is_registered_and_a_missing_netlist_exits_with_its_name(without_netlist):
    assert registry.BENCHES["fft"] is fft.fft
    status, error = without_netlist("fft", ".temp 27\n")
    assert status == 1 and "fft: the netlist" in error


# SEEDS

def noise_run(tmp_path, name, seed):
    """The sine deck's noise sources around a stand-in for sar8, through the project's runner."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n.temp 27\n")
    noisy = tmp_path / f"{name}.spice"
    fft.noisy(CASES / "stand_in.spice", noisy, 0.2e-3, conversion.period(1.0), conversion.period(1.0) / 2)
    wave = fft.sine(made_up(), VDD, 64, 31, 0, seed, 27)
    # a large kT/C sigma so that every sample shows
    wave = dataclasses.replace(wave, ktc_sigma=1e-3)
    text, _ = conversion.deck(header, noisy, VDD, [0.0] * 5, sine=wave)
    ngspice.run(text, tmp_path / name, "noise")
    return read_columns(tmp_path / name / conversion.WAVE, ["time", "v(xdut.topp)"])


def test_a_fixed_seed_repeats_the_noise_exactly_and_another_seed_does_not(tmp_path):
    first, again, other = (noise_run(tmp_path, name, seed) for name, seed in (("a", 11), ("b", 11), ("c", 12)))
    assert np.array_equal(first["time"], again["time"])
    assert np.array_equal(first["v(xdut.topp)"], again["v(xdut.topp)"])
    assert not np.array_equal(first["v(xdut.topp)"], other["v(xdut.topp)"])
