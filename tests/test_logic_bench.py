from pathlib import Path

import numpy as np
import pytest

from brusar import logic as logic_netlist
from brusar import ngspice, spec
from brusar.benches import read_columns, logic

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "sar8_1v2.toml"
ROUTED = ROOT / "build" / "sar_logic" / "sar_logic.spice"
WORDS = (0x55, 0xAA)


# DECISIONS

def test_each_decision_is_the_words_bit_after_clk_falls_in_its_step():
    points = [(float(time), float(level)) for time, level in logic.decisions([0b1010_0000], 1.2)]
    edges = logic.rising_edges(logic.RESET_STEPS + 10)
    t = np.array([time for time, _ in points])
    v = np.array([level for _, level in points])
    for step in range(1, 9):
        bit = 0b1010_0000 >> (8 - step) & 1
        decided = edges[logic.RESET_STEPS + step] + logic.PERIOD / 2 + logic.DECIDE
        # settled after its edge and held to the next decision
        assert np.interp(decided + 2 * logic.EDGE, t, v, right=v[-1]) == pytest.approx(1.2 * bit)
        assert np.interp(decided + logic.PERIOD - 1e-9, t, v, right=v[-1]) == pytest.approx(1.2 * bit)


def test_the_deck_has_an_edge_for_every_step_and_loads_the_block_with_the_drivers():
    text, probes, edges = logic.deck(Path("header.spice"), Path("cells.spice"), 1.2, words=WORDS)
    assert len(edges) == logic.RESET_STEPS + 9 * len(WORDS) + 1
    assert "v(sample)" in probes and "i(vdd)" in probes
    assert "Xdrv dp7 dp6" in text and "method=gear" in text


# ON THE ROUTED BLOCK

@pytest.fixture(scope="module")
def routed_tt(tmp_path_factory):
    if not ROUTED.is_file():
        pytest.fail(f"{ROUTED} does not exist; make logic writes it")
    folder = tmp_path_factory.mktemp("logic_tt")
    corner = spec.read(SPEC).corner("tt")
    header = folder / "header.spice"
    header.write_text(ngspice.header(corner))
    kit = logic_netlist.kit_spice()
    netlist = folder / "cells.spice"
    netlist.write_text(f'.include "{kit}"\n' + ROUTED.read_text()
                       + "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("drivers", "cdac")))
    text, probes, edges = logic.deck(header, netlist, corner.vdd, words=WORDS)
    ngspice.run(text, folder, "sar_logic", "tt")
    wave = read_columns(folder / "logic.txt", ["time", *probes])
    found, lines, latest, glitch = logic.figures(wave, edges, corner.vdd, words=WORDS)
    return found, lines, latest, glitch, corner


@pytest.mark.ngspice
def test_the_routed_block_steps_through_table_1_at_1v2(routed_tt):
    found, lines, latest, glitch, _ = routed_tt
    print(f"tt, words 0x55 and 0xAA on the routed schematic: {found}; latest edge {latest}; hold {glitch}")
    assert found["table1_errors"] == 0, lines
    assert found["dac_hold_glitch_v"] < 0.01
    assert found["cmp_clk_glitch_v"] < 0.05
