import math

import numpy as np
import pytest

from brusar.measure import logic as lm
from brusar.measure import MeasureError

VDD = 1.2


# TABLE 1

def test_the_register_follows_table_1():
    word = 0b1011_0010
    assert [lm.table1(word, step) for step in range(9)] == [
        0, 0b1000_0000, 0b1100_0000, 0b1010_0000, 0b1011_0000, 0b1011_1000, 0b1011_0100, 0b1011_0010, 0b1011_0011]


def test_expected_outputs_of_a_conversion_and_the_word_after_it():
    steps = lm.expected([0x55], reset_steps=1)
    assert len(steps) == 1 + 9 + 1
    reset, first, second, last = steps[0], steps[1], steps[2], steps[-1]
    assert (reset["SAMPLE"], reset["CMP_CLK"], reset["DP[7]"], reset["DN[7]"]) == (0, 0, 1, 0)
    assert (first["SAMPLE"], first["EOC"], first["CMP_CLK"]) == (1, 0, 0)
    # the DAC holds mid-scale in step 0 and in step 1
    assert [first[f"DP[{bit}]"] for bit in range(8)] == [second[f"DP[{bit}]"] for bit in range(8)]
    assert (second["SAMPLE"], second["CMP_CLK"]) == (0, 1)
    assert (last["EOC"], sum(last[f"DOUT[{bit}]"] << bit for bit in range(8))) == (1, 0x55)


# READING TABLE 1 FROM WAVES

def waves(steps, instants, t, wrong=None):
    """Square waves that hold each expected level around its read instant; wrong = (step, name, volts)."""
    wave = {}
    names = steps[0].keys()
    for name in names:
        v = np.zeros_like(t)
        for (read, clock_read), outputs in zip(instants, steps):
            at = clock_read if name == "CMP_CLK" else read
            v[np.abs(t - at) < 10e-9] = VDD * outputs[name]
        wave[name] = v
    if wrong:
        step, name, volts = wrong
        at = instants[step][1] if name == "CMP_CLK" else instants[step][0]
        wave[name][np.abs(t - at) < 10e-9] = volts
    return wave


def table_case(wrong=None):
    steps = lm.expected([0, 255], reset_steps=2)
    instants = [(100e-9 * k + 45e-9, 100e-9 * k + 95e-9) for k in range(len(steps))]
    t = np.linspace(0, 100e-9 * len(steps), 20 * len(steps) * 100 + 1)
    return t, waves(steps, instants, t, wrong), steps, instants


def test_waves_as_table_1_gives_them_have_no_errors():
    t, wave, steps, instants = table_case()
    assert lm.table1_errors(t, wave, steps, instants, VDD) == (0, [])


@pytest.mark.parametrize("step, name", [(0, "DP[7]"), (20, "DOUT[0]"), (11, "CMP_CLK"), (2, "SAMPLE")])
def test_one_output_off_table_1_at_one_step_is_one_error(step, name):
    steps = lm.expected([0, 255], reset_steps=2)
    t, wave, _, instants = table_case(wrong=(step, name, VDD * (1 - steps[step][name])))
    errors, lines = lm.table1_errors(t, wave, steps, instants, VDD)
    assert errors == 1
    assert lines[0].startswith(f"step {step}: {name} {1 - steps[step][name]} for {steps[step][name]}")


def test_an_output_between_the_levels_is_an_error():
    t, wave, steps, instants = table_case(wrong=(5, "DN[3]", 0.5 * VDD))
    errors, lines = lm.table1_errors(t, wave, steps, instants, VDD)
    assert errors == 1 and "DN[3] undecided" in lines[0]
    # just inside the low band is a level, just past it is not
    assert lm.level(0.2 * VDD, VDD) == 0 and lm.level(0.2 * VDD + 1e-6, VDD) is None
    assert lm.level(0.8 * VDD, VDD) == 1 and lm.level(0.8 * VDD - 1e-6, VDD) is None


def test_missing_or_garbled_waves_fail():
    t, wave, steps, instants = table_case()
    del wave["EOC"]
    with pytest.raises(MeasureError, match="logic.txt: the waveform has no column for EOC"):
        lm.table1_errors(t, wave, steps, instants, VDD, where="logic.txt")
    t, wave, steps, instants = table_case()
    wave["DP[0]"][7] = math.nan
    with pytest.raises(MeasureError, match=r"DP\[0\] holds a value that is not a number"):
        lm.table1_errors(t, wave, steps, instants, VDD)
    with pytest.raises(MeasureError, match="read instants for"):
        lm.table1_errors(*table_case()[:3], instants[:-1], VDD)
    t, wave, steps, instants = table_case()
    with pytest.raises(MeasureError, match="step 10 is read at .* outside the waveform"):
        lm.table1_errors(t[: t.size // 2], {name: v[: t.size // 2] for name, v in wave.items()}, steps, instants,
                         VDD)


# TIMING

def edges_case(delays):
    """CLK rising at 10 ns and 110 ns; output name rises delays[name][k] after edge k, with 0.1 ns ramps."""
    t = np.linspace(0, 200e-9, 200001)
    clk = np.interp(t, [0, 10e-9, 10.1e-9, 60e-9, 60.1e-9, 110e-9, 110.1e-9, 160e-9, 160.1e-9, 200e-9],
                    [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0])
    outputs = {}
    for name, (first, second) in delays.items():
        times = [10.05e-9 + first, 110.05e-9 + second]
        outputs[name] = np.interp(t, [0, times[0] - 0.05e-9, times[0] + 0.05e-9, times[1] - 0.05e-9,
                                      times[1] + 0.05e-9, 200e-9], [0, 0, VDD, VDD, 0, 0])
    return t, clk, outputs


@pytest.mark.parametrize("delays, latest, name, edge", [
    ({"DP[7]": (3e-9, 1e-9), "DN[7]": (2e-9, 2e-9)}, 3e-9, "DP[7]", 0),
    ({"DP[7]": (1e-9, 2e-9), "DN[7]": (2e-9, 3.5e-9)}, 3.5e-9, "DN[7]", 1),
])
def test_the_latest_dac_edge_in_either_order(delays, latest, name, edge):
    t, clk, outputs = edges_case(delays)
    found = lm.latest_edge(t, clk, outputs, [10e-9, 110e-9], VDD, 70e-9)
    assert found[0] == pytest.approx(latest, abs=2e-12)
    assert found[1] == name
    assert found[2] == pytest.approx([10.05e-9, 110.05e-9][edge], abs=2e-12)
    # the same outputs listed the other way round
    found = lm.latest_edge(t, clk, dict(reversed(list(outputs.items()))), [10e-9, 110e-9], VDD, 70e-9)
    assert (found[1], found[0]) == (name, pytest.approx(latest, abs=2e-12))


def test_an_edge_outside_the_window_is_not_counted():
    t, clk, outputs = edges_case({"DP[7]": (3e-9, 1e-9)})
    found = lm.latest_edge(t, clk, outputs, [10e-9, 110e-9], VDD, 2.5e-9)
    assert found[0] == pytest.approx(1e-9, abs=2e-12)
    assert lm.latest_edge(t, clk, {"DP[7]": np.zeros_like(t)}, [10e-9], VDD, 50e-9) is None


def test_a_clock_that_does_not_rise_once_near_its_edge_fails():
    t, clk, outputs = edges_case({"DP[7]": (3e-9, 1e-9)})
    with pytest.raises(MeasureError, match="logic.txt: CLK rises 0 times between"):
        lm.latest_edge(t, clk, outputs, [35e-9], VDD, 20e-9, where="logic.txt")
    with pytest.raises(MeasureError, match="CLK rises 2 times"):
        lm.latest_edge(t, clk, outputs, [60e-9], VDD, 200e-9)
    with pytest.raises(MeasureError, match="differ in length"):
        lm.latest_edge(t, clk[:-1], outputs, [10e-9], VDD, 70e-9)


@pytest.mark.parametrize("first, second", [(0.30, 0.05), (0.05, 0.30)])
def test_the_largest_hold_excursion_in_either_order(first, second):
    t = np.linspace(0, 100e-9, 1001)
    bump = np.exp(-((t - 50e-9) / 1e-9) ** 2)
    outputs = {"DP[7]": VDD - first * bump, "DN[7]": second * bump}
    volts, name = lm.hold_glitch(t, outputs, {"DP[7]": 1, "DN[7]": 0}, 40e-9, 60e-9, VDD)
    assert volts == pytest.approx(max(first, second), rel=1e-3)
    assert name == ("DP[7]" if first > second else "DN[7]")


def test_a_hold_window_outside_the_wave_or_without_levels_fails():
    t = np.linspace(0, 100e-9, 1001)
    outputs = {"DP[7]": np.full_like(t, VDD)}
    with pytest.raises(MeasureError, match="outside the waveform"):
        lm.hold_glitch(t, outputs, {"DP[7]": 1}, 90e-9, 110e-9, VDD)
    with pytest.raises(MeasureError, match=r"no held level for DP\[7\]"):
        lm.hold_glitch(t, outputs, {}, 40e-9, 60e-9, VDD)
    with pytest.raises(MeasureError, match="no outputs"):
        lm.hold_glitch(t, {}, {}, 40e-9, 60e-9, VDD)


def test_average_current_of_a_delivering_source():
    t = np.linspace(0, 1e-6, 1001)
    current = np.where(t < 0.5e-6, -2e-6, -4e-6)
    assert lm.average_current(t, current, 0.25e-6, 0.75e-6) == pytest.approx(3e-6, rel=1e-3)
    with pytest.raises(MeasureError, match="empty or outside"):
        lm.average_current(t, current, 0.5e-6, 0.5e-6)
    with pytest.raises(MeasureError, match="not a number"):
        lm.average_current(t, np.where(t > 0.3e-6, math.nan, current), 0, 1e-6)


# THE GATED CLOCK

def gated_case(pulse=None, stuck=False):
    """CLK rising at 10 ns and 110 ns; the gated clock high in CLK low after 10 ns, falling 0.5 ns after each edge."""
    t = np.linspace(0, 200e-9, 200001)
    clk = np.interp(t, [0, 10e-9, 10.1e-9, 60e-9, 60.1e-9, 110e-9, 110.1e-9, 160e-9, 160.1e-9, 200e-9],
                    [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0])
    gated = np.interp(t, [0, 10.5e-9, 10.6e-9, 60.1e-9, 60.2e-9, 110.5e-9, 110.6e-9, 160.1e-9, 160.2e-9, 200e-9],
                      [VDD, VDD, 0, 0, VDD, VDD, 0, 0, VDD, VDD])
    if pulse:
        at, volts = pulse
        gated = gated + volts * np.exp(-((t - at) / 0.3e-9) ** 2)
    if stuck:
        gated = np.where((t > 110e-9) & (t < 161e-9), VDD, gated)
    return t, clk, gated


def test_a_clean_gated_clock_stays_at_zero_while_clk_is_high():
    t, clk, gated = gated_case()
    volts, _ = lm.gated_while_high(t, clk, gated, [10e-9, 110e-9], VDD, 70e-9)
    assert volts == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("at, edge", [(30e-9, 10.05e-9), (130e-9, 110.05e-9)])
def test_a_pulse_while_clk_is_high_is_found_after_either_edge(at, edge):
    t, clk, gated = gated_case(pulse=(at, 0.13))
    other = 130e-9 if at < 100e-9 else 30e-9
    t, clk, gated = t, clk, gated + 0.05 * np.exp(-((t - other) / 0.3e-9) ** 2)
    volts, found = lm.gated_while_high(t, clk, gated, [10e-9, 110e-9], VDD, 70e-9)
    assert volts == pytest.approx(0.13, rel=1e-3)
    assert found == pytest.approx(edge, abs=2e-12)


def test_a_gated_clock_that_stays_high_fails_its_bound():
    t, clk, gated = gated_case(stuck=True)
    volts, found = lm.gated_while_high(t, clk, gated, [10e-9, 110e-9], VDD, 70e-9)
    assert volts == pytest.approx(VDD)
    assert found == pytest.approx(110.05e-9, abs=2e-12)


def test_a_gated_clock_without_clean_edges_fails():
    t, clk, gated = gated_case()
    with pytest.raises(MeasureError, match="logic.txt: CLK rises 0 times"):
        lm.gated_while_high(t, clk, gated, [35e-9], VDD, 20e-9, where="logic.txt")
    with pytest.raises(MeasureError, match="CLK does not fall within"):
        lm.gated_while_high(t, clk, gated, [110e-9], VDD, 40e-9)
    with pytest.raises(MeasureError, match="gated holds a value that is not a number"):
        lm.gated_while_high(t, clk, np.where(t > 5e-9, math.nan, gated), [10e-9], VDD, 70e-9)
