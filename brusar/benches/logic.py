from pathlib import Path

from brusar import ngspice
from brusar.measure import logic as logicmeasure
from brusar.benches import BenchError, read_columns, render
from brusar.benches.switches import _paths, bottoms

PERIOD = 1 / 9e6
EDGE = 0.2e-9              # of CLK, RST_N and the decisions
RESET_STEPS = 2            # rising edges with RST_N low before the first conversion
DECIDE = 5e-9              # a decision appears this long after CLK falls, as the design target has it
READ = 0.45                # outputs are read this far into a step, at the end of CLK high
CLOCK_READ = 0.95          # and the comparator's clock near the end of CLK low
HOLD_WINDOW = (-5e-9, 20e-9)   # around the edge from step 0 to step 1
# Words that move every bit both ways, and the major carry. The conversion bench converts the other
# major carries on both sides with this block at transistor level in the converter, with Table 1 at
# every step, so they are not repeated here.
WORDS = (0, 255, 127, 128, 0x55, 0xAA)
# The comparator's CLK input: the tail and the four reset devices hold about 2.9 um2 of gate
# at 8.4 fF/um2, 24 fF, and its wire; the converter's pins get a short wire each.
CLOCK_LOAD = 30e-15
PIN_LOAD = 10e-15

DP = [f"dp{bit}" for bit in range(7, -1, -1)]
DN = [f"dn{bit}" for bit in range(7, -1, -1)]
DOUT = [f"dout{bit}" for bit in range(7, -1, -1)]


def rising_edges(count):
    return [PERIOD / 2 + n * PERIOD for n in range(count)]


def decisions(words, vdd):
    """PWL points of the comparator's decision: bit 8 - s of the word in step s, from CLK's fall on."""
    points, value = [(0.0, 0.0)], 0.0
    edges = rising_edges(RESET_STEPS + 9 * len(words) + 1)
    for index, word in enumerate(words):
        for step in range(1, 9):
            decided = vdd * (word >> (8 - step) & 1)
            at = edges[RESET_STEPS + 9 * index + step] + PERIOD / 2 + DECIDE
            if decided != value:
                points += [(at, value), (at + EDGE, decided)]
                value = decided
    return [(f"{time:.6g}", f"{level:.6g}") for time, level in points]


def columns():
    """The waveform's column for each output that Table 1 names."""
    names = {"SAMPLE": "v(sample)", "CMP_CLK": "v(cmp_clk)", "EOC": "v(eoc)"}
    for bit in range(8):
        names[f"DP[{bit}]"] = f"v(dp{bit})"
        names[f"DN[{bit}]"] = f"v(dn{bit})"
        names[f"DOUT[{bit}]"] = f"v(dout{bit})"
    return names


def deck(header, netlist, vdd, words=WORDS):
    edges = rising_edges(RESET_STEPS + 9 * len(words) + 1)
    probes = ["v(clk)", *columns().values(), "i(vdd)"]
    text = render("sar_logic.sp", header=header, netlist=netlist, dp=DP, dn=DN, dout=DOUT, bottoms=bottoms(),
                  clock_load=CLOCK_LOAD, pin_load=PIN_LOAD, pins=[*DOUT, "eoc", "comp"], first_rise=edges[0],
                  edge=EDGE, high=PERIOD / 2 - EDGE, period=PERIOD, release=edges[RESET_STEPS - 1] + 0.75 * PERIOD,
                  decisions=decisions(words, vdd), probes=probes, max_step=1e-9, stop=edges[-1] + PERIOD)
    return text, probes, edges


def figures(wave, edges, vdd, words=WORDS, where="logic"):
    t = wave["time"]
    outputs = {name: wave[column] for name, column in columns().items()}

    # Table 1 at every step
    steps = logicmeasure.expected(words, RESET_STEPS)
    instants = [(edge + READ * PERIOD, edge + CLOCK_READ * PERIOD) for edge in edges]
    errors, lines = logicmeasure.table1_errors(t, outputs, steps, instants, vdd, where=where)

    # the DAC's outputs after each rising edge, and around the sampling edge
    dac = {name: outputs[name] for name in outputs if name[:2] in ("DP", "DN")}
    latest = logicmeasure.latest_edge(t, wave["v(clk)"], dac, edges[RESET_STEPS:], vdd, PERIOD / 2, where=where)
    if latest is None:
        raise BenchError(f"{where}: no DAC output moved after any rising edge")
    held = steps[RESET_STEPS]
    glitch = max(logicmeasure.hold_glitch(t, dac, held, edges[RESET_STEPS + 9 * i + 1] + HOLD_WINDOW[0],
                                          edges[RESET_STEPS + 9 * i + 1] + HOLD_WINDOW[1], vdd, where=where)
                 for i in range(len(words)))

    # the comparator's clock stays low while CLK is high
    gated = logicmeasure.gated_while_high(t, wave["v(clk)"], outputs["CMP_CLK"], edges, vdd, 0.75 * PERIOD,
                                          where=where)

    # whole conversions at 9 MHz, 1 MS/s
    current = logicmeasure.average_current(t, wave["i(vdd)"], edges[RESET_STEPS], edges[-1], where=where)
    return {"table1_errors": errors, "clk_to_dac_ns": 1e9 * latest[0], "dac_hold_glitch_v": glitch[0],
            "cmp_clk_glitch_v": gated[0], "logic_current_ua": 1e6 * current}, lines, latest, glitch


def sar_logic(header_path, netlist_path, vdd, folder, corner=""):
    header, netlist = _paths(header_path, netlist_path)
    folder = Path(folder)
    text, probes, edges = deck(header, netlist, vdd)
    ngspice.run(text, folder, "sar_logic", corner)
    path = folder / "logic.txt"
    wave = read_columns(path, ["time", *probes])
    found, lines, latest, glitch = figures(wave, edges, vdd, where=str(path))
    report = [f"latest DAC edge {1e9 * latest[0]:.3f} ns on {latest[1]} after the edge at {latest[2]:.4g} s",
              f"largest hold excursion {glitch[0]:.4g} V on {glitch[1]}", *lines]
    (folder / "sar_logic.report").write_text("\n".join(report) + "\n")
    return found


BENCHES = {"sar_logic": sar_logic}
