import re
from pathlib import Path

import numpy as np
import pytest

from brusar.benches import BenchError, logic
from brusar.benches import __main__ as registry
from brusar.benches import conversion as bench
from brusar.measure import MeasureError
from brusar.measure import conversion as carrymeasure
from brusar.measure import linearity
from brusar.measure import logic as logicmeasure

VDD = 1.2
LSB = carrymeasure.lsb(VDD)
WEIGHTS = 0.95 * LSB * np.array([1.01, 1.98, 4.02, 7.97, 16.05, 31.9, 64.1, 127.6])
GAIN, PEDESTAL, OFFSET = 0.998, -0.04 * LSB, 0.07 * LSB
FIT = [LSB * value for value in bench.FIT_INPUTS]
PERIOD = bench.period(1.0)
SUPPLY, REFERENCE = 21e-6, 7e-6   # amperes that the made-up converter draws


# DECK

@pytest.mark.parametrize("rate, clock", [(1.0, 9e6), (1.5, 13.5e6)])
def test_the_deck_has_an_edge_for_every_step_at_its_rate_and_the_top_plates_among_its_probes(rate, clock):
    text, edges = bench.deck(Path("header.spice"), Path("cells.spice"), VDD, FIT, rate)
    assert len(edges) == logic.RESET_STEPS + 9 * len(FIT) + 1
    assert np.diff(edges) == pytest.approx(1 / clock)
    instance = "Xdut vdd vss vrefp vrefn vinp vinn clk rst_n dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc comp sar8"
    assert instance in text
    assert "reltol=1e-3" in text and "method=gear" in text
    assert f"pulse(0 {{vdd}} {edges[0]} 2e-10 2e-10 {0.5 / clock - 2e-10} {1 / clock})" in text
    # the sides move about VDD/2 by half the difference each
    for source, sign in (("Vinp vinp", 1), ("Vinn vinn", -1)):
        levels = [float(v) for v in re.search(rf"^{source} 0 pwl\((.*)\)$", text, re.M)[1].split()[1::2]]
        assert levels[0] == pytest.approx(VDD / 2 + sign * FIT[0] / 2)
        assert levels[-1] == pytest.approx(VDD / 2 + sign * FIT[-1] / 2)
    probes = bench.probes()
    assert {"v(xdut.topp)", "v(xdut.topn)", "v(eoc)", "v(dout0)", "v(xdut.dp7)", "v(xdut.dn0)", "i(vdd)",
            "i(vrefp)"} <= set(probes)
    saved = re.search(r"^save (.*)$", text, re.M)[1].split()
    assert saved == probes and f"wrdata {bench.WAVE} {' '.join(probes)}" in text
    # the transient runs one period past the edge of the step 0 that delivers the last word
    stop = float(re.search(r"^tran \S+ (\S+)$", text, re.M)[1])
    _, delivered = bench.instants(edges, 1 / clock)
    assert stop == pytest.approx(edges[-1] + 1 / clock) and stop > delivered[-1]
    # ten pins of 10 fF
    assert len(re.findall(r"^C\w+ \w+ 0 1e-14$", text, re.M)) == 10


def test_the_input_moves_only_after_the_last_decision_of_the_conversion_before():
    values = [0.3, -0.2, 0.1]
    edges = bench.rising_edges(logic.RESET_STEPS + 9 * len(values) + 1, PERIOD)
    points = bench.difference(values, edges, PERIOD)
    t, v = np.array(points).T
    assert np.all(np.diff(t) >= 0)
    for number in range(1, len(values)):
        step8 = edges[logic.RESET_STEPS + 9 * (number - 1) + 8]
        moves = t[(t > step8) & (t < step8 + PERIOD)]
        # after the reading and the decision of step 8, and before the next step 0
        assert moves.min() >= step8 + PERIOD / 2 + logic.DECIDE
        assert moves.max() <= step8 + PERIOD - 10e-9
    # steady from each step 0 to the end of its step 8
    steps, _ = bench.instants(edges, PERIOD)
    for number, value in enumerate(values):
        start = edges[logic.RESET_STEPS + 9 * number]
        span = np.linspace(start, steps[number][-1], 200)
        assert np.interp(span, t, v) == pytest.approx(value)


@pytest.mark.parametrize("rate", bench.RATES)
def test_breakpoints_pace_every_decision_and_nothing_else(rate):
    clock_period = bench.period(rate)
    edges = bench.rising_edges(logic.RESET_STEPS + 9 * 2 + 1, clock_period)
    times = np.array(bench.pace(edges, clock_period))
    assert times[0] == 0 and np.all(np.diff(times) > 0)
    start, stop = bench.PACED
    per_step = round((stop - start) / bench.PACE) + 1
    assert len(times) == 1 + 2 * 8 * per_step
    for index, edge in enumerate(edges):
        fall = edge + clock_period / 2
        inside = times[(times > edge) & (times < edge + clock_period)]
        if (index - logic.RESET_STEPS) % 9 == 0 or index < logic.RESET_STEPS or index == len(edges) - 1:
            assert inside.size == 0
        else:
            assert inside[0] == pytest.approx(fall + start) and inside[-1] == pytest.approx(fall + stop)
            # clear of CLK's fall and of the input's move
            assert start > 2 * logic.EDGE and fall + stop < edge + bench.MOVE * clock_period
            assert np.diff(inside) == pytest.approx(bench.PACE)


@pytest.mark.parametrize("rate", bench.RATES)
def test_the_register_pace_covers_every_rise_of_clk_and_adds_nothing_else(rate):
    clock_period = bench.period(rate)
    edges = bench.rising_edges(logic.RESET_STEPS + 9 * 2 + 1, clock_period)
    plain = np.array(bench.pace(edges, clock_period))
    times = np.array(bench.pace(edges, clock_period, register=True))
    assert np.all(np.diff(times) > 0)
    start, stop = bench.REGISTER_PACED
    per_edge = round((stop - start) / bench.REGISTER_PACE) + 1
    assert len(times) == len(plain) + len(edges) * per_edge
    for edge in edges:
        inside = times[(times > edge) & (times < edge + 5e-9)]
        assert inside[0] == pytest.approx(edge + start) and inside[-1] == pytest.approx(edge + stop)
        assert np.diff(inside) == pytest.approx(bench.REGISTER_PACE)
        # clear of the end of CLK's rise, whose breakpoint a near one would meet in a step too small
        assert start - logic.EDGE > 0.05e-9
    added = times[~np.isin(times, plain)]
    assert len(added) == len(edges) * per_edge


def test_the_deck_carries_the_register_pace_only_when_asked(tmp_path):
    plain, edges = bench.deck(tmp_path / "h.spice", tmp_path / "n.spice", 1.2, [0.0, 0.1])
    paced, _ = bench.deck(tmp_path / "h.spice", tmp_path / "n.spice", 1.2, [0.0, 0.1], register_pace=True)
    first = f"{edges[0] + bench.REGISTER_PACED[0]:.12g} 0"
    assert first in paced and first not in plain
    # and at 1 MS/s unless told otherwise
    assert edges[1] - edges[0] == pytest.approx(bench.period(1.0))


# SYNTHETIC TRANSIENTS

def conversion(vin, weights):
    sampled = GAIN * vin + PEDESTAL
    word = int(linearity.convert(weights, [sampled - OFFSET])[0])
    return [sampled - weights @ carrymeasure.offsets(word, step) for step in range(1, 9)], word


def wave_file(path, inputs, rate=1.0, weights=WEIGHTS, wrong=None, end=None):
    """The waveform file of the made-up converter's transient, with one output off Table 1 at wrong = (step, name)."""
    clock_period = bench.period(rate)
    vd, words = zip(*(conversion(vin, weights) for vin in inputs))
    edges = bench.rising_edges(logic.RESET_STEPS + 9 * len(inputs) + 1, clock_period)
    expected = logicmeasure.expected(words, logic.RESET_STEPS)
    fractions = (0.01, 0.49, 0.51, 0.99)
    t = np.array([edge + f * clock_period for edge in edges for f in fractions])
    columns = {"time": t, "v(clk)": np.tile(VDD * np.array([1, 1, 0, 0]), len(edges)),
               "v(xdut.cmp)": np.zeros_like(t)}
    difference = np.zeros(len(edges))
    for number, row in enumerate(vd):
        first = logic.RESET_STEPS + 9 * number
        difference[first + 1:first + 9] = row
    difference = np.repeat(difference, len(fractions))
    columns["v(xdut.topp)"], columns["v(xdut.topn)"] = VDD / 2 + difference / 2, VDD / 2 - difference / 2
    for name, column in bench.columns().items():
        levels = []
        for number, outputs in enumerate(expected):
            level = outputs[name] if (number, name) != wrong else 1 - outputs[name]
            levels += [0, 0, level, level] if name == "CMP_CLK" else [level] * 4
        columns[column] = VDD * np.array(levels, dtype=float)
    # the supplies deliver a steady current, and twice it before the first kept conversion
    first = edges[logic.RESET_STEPS + 9]
    columns["i(vdd)"] = np.where(t < first, -2 * SUPPLY, -SUPPLY)
    columns["i(vrefp)"] = np.where(t < first, -2 * REFERENCE, -REFERENCE)
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    if end is not None:
        rows = rows[t <= end]
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{x:.12e}" for x in row) + "\n" for row in rows))
    return edges, list(words)


def transient(tmp_path, name, inputs, rate=1.0, **changes):
    path = tmp_path / f"{name}.txt"
    edges, words = wave_file(path, inputs, rate, **changes)
    return bench.load(path, edges, inputs, VDD, rate, "tt"), words


def runs(tmp_path, again=WEIGHTS, fast=WEIGHTS):
    """The fit run and the bench's three runs: two carries runs at 1 MS/s and the code centres at 1.5 MS/s."""
    fit_run, _ = transient(tmp_path, "fit", FIT)
    found = bench.model(fit_run, VDD, "tt")
    made = [transient(tmp_path, name, inputs, rate, weights=again if rate == 1.0 else fast)[0]
            for name, rate, inputs in bench.plan(found, VDD, "tt")]
    return found, fit_run, made


def test_a_transient_is_read_into_its_steps_words_table_1_and_currents(tmp_path):
    found, words = transient(tmp_path, "fit", FIT)
    assert found.words == words and found.table1_errors == 0 and found.lines == []
    assert found.vd[3] == pytest.approx(conversion(FIT[3], WEIGHTS)[0], abs=1e-12)
    # from the first kept conversion's step 0 to the step 0 after the last
    assert (found.supply, found.reference) == pytest.approx((SUPPLY, REFERENCE), rel=1e-3)
    assert found.span == pytest.approx(9 * (len(FIT) - 1) * PERIOD)


def test_the_plan_converts_the_carries_at_1_ms_and_the_centres_at_1_5_ms(tmp_path):
    fit_run, _ = transient(tmp_path, "fit", FIT)
    found = bench.model(fit_run, VDD, "tt")
    planned = bench.plan(found, VDD, "tt")
    assert [(name, rate, len(inputs)) for name, rate, inputs in planned] == [
        ("carries1", 1.0, 6), ("carries2", 1.0, 6), ("fast", 1.5, 1 + len(bench.CENTRES))]
    for name, rate, inputs in planned:
        assert inputs[0] == inputs[1]   # the discarded conversion repeats the first
    codes = [int(code) for _, _, inputs in planned
             for code in carrymeasure.predict(found.fit.weights, found.gain, found.pedestal, found.offset, inputs[1:])]
    assert codes == [127, 128, 63, 64, 191, 192, 31, 32, 223, 224, *bench.CENTRES]


def test_the_made_up_converter_is_fitted_and_converts_as_the_loop_predicts_at_both_rates(tmp_path):
    found, fit_run, made = runs(tmp_path)
    figures, lines = bench.judge(found, fit_run, made, VDD, "tt")
    assert figures["sample_rate_msps"] == 1.5
    assert figures["carry_errors"] == 0 and figures["table1_errors"] == 0
    assert figures["wrong_codes_1000k"] == 0 and figures["wrong_codes_1500k"] == 0
    assert (figures["supply_current_ua"], figures["reference_current_ua"]) == pytest.approx((21, 7), rel=1e-3)
    assert (figures["gain"], figures["pedestal_lsb"]) == pytest.approx((GAIN, PEDESTAL / LSB), abs=1e-9)
    assert [figures[f"weight{bit}_lsb"] for bit in range(8)] == pytest.approx(WEIGHTS / LSB, abs=1e-9)
    assert figures["attenuation"] == pytest.approx(0.95 * 254.63 / 255)
    assert abs(figures["offset_lsb"] - OFFSET / LSB) <= figures["offset_bracket_lsb"] / 2
    assert figures["fit_residual_lsb"] < 1e-9 and figures["weight_change_lsb"] < 1e-9
    dnl, inl = linearity.dnl_inl(WEIGHTS)
    assert figures["dnl_lsb_top"] == pytest.approx(np.max(np.abs(dnl)))
    assert figures["inl_lsb_top"] == pytest.approx(np.max(np.abs(inl)))
    assert "1.5 MS/s run 3: conversion, input (LSB), predicted code, delivered code" in lines
    assert [line.split()[2:] for line in lines if line.startswith(" 1 ")] == [["127", "127"], ["127", "127"],
                                                                             ["192", "192"], ["1", "1"]]
    assert [line.split()[2:] for line in lines if line.startswith(" 2 ")][-1] == ["254", "254"]


def test_a_bit_7_that_grows_after_the_fit_moves_the_carries_below_it(tmp_path):
    # 63/64 and 31/32 lie at -W7 + W6 and -W7 + W5, so 0.4 LSB more on bit 7 puts the input
    # 0.25 LSB under each of them 0.15 LSB over it; 127/128, 191/192 and 223/224 do not move
    grown = WEIGHTS.copy()
    grown[7] += 0.4 * LSB
    found, fit_run, made = runs(tmp_path, again=grown)
    figures, _ = bench.judge(found, fit_run, made, VDD, "tt")
    assert figures["carry_errors"] == 2 and figures["wrong_codes_1000k"] == 2
    assert figures["sample_rate_msps"] == 0
    assert figures["weight_change_lsb"] == pytest.approx(0.4)


def test_a_code_wrong_only_at_1_5_ms_leaves_the_rate_at_1(tmp_path):
    # a whole LSB more on bit 6 at 1.5 MS/s moves codes 64 to 127 by one
    grown = WEIGHTS.copy()
    grown[6] += 1.0 * LSB
    found, fit_run, made = runs(tmp_path, fast=grown)
    figures, _ = bench.judge(found, fit_run, made, VDD, "tt")
    assert figures["wrong_codes_1000k"] == 0 and figures["wrong_codes_1500k"] > 0
    assert figures["sample_rate_msps"] == 1.0 and figures["carry_errors"] == 0


def test_an_output_off_table_1_is_counted(tmp_path):
    fit_run, _ = transient(tmp_path, "fit", FIT, wrong=(logic.RESET_STEPS + 9 + 3, "DP[5]"))
    assert fit_run.table1_errors == 1 and fit_run.lines[0].startswith(f"step {logic.RESET_STEPS + 12}: DP[5]")


def test_a_waveform_that_ends_early_names_the_conversion_and_step(tmp_path):
    edges = bench.rising_edges(logic.RESET_STEPS + 9 * len(FIT) + 1, PERIOD)
    end = edges[logic.RESET_STEPS + 9 * 3 + 6]
    with pytest.raises(MeasureError, match=r"fit.txt at corner tt: conversion 3, step 6, is read at .* outside"):
        transient(tmp_path, "fit", FIT, end=end)


def test_a_missing_column_or_a_garbled_line_fails_naming_the_file(tmp_path):
    path = tmp_path / "fit.txt"
    edges, _ = wave_file(path, FIT)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("v(xdut.topn)", "v(xdut.topx)"), *lines[1:]]) + "\n")
    with pytest.raises(BenchError, match=r"fit.txt: no column v\(xdut.topn\)"):
        bench.load(path, edges, FIT, VDD, 1.0, "tt")
    lines[7] = lines[7][:40] + "garbled" + lines[7][47:]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError, match="fit.txt, line 8: a field is not a number"):
        bench.load(path, edges, FIT, VDD, 1.0, "tt")
    path.unlink()
    with pytest.raises(BenchError, match="fit.txt: waveform file not found"):
        bench.load(path, edges, FIT, VDD, 1.0, "tt")


# REGISTRY

def test_the_bench_is_registered_and_a_missing_netlist_exits_with_its_name(without_netlist):
    assert registry.BENCHES["conversion"] is bench.conversion
    status, error = without_netlist("conversion", "* header\n")
    assert status == 1 and "conversion: the netlist" in error
