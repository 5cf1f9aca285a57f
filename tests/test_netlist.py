from pathlib import Path

import pytest

from brusar import logic, netlist, sizes
from brusar.errors import BrusarError

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "cells" / "comparator.sizes.toml"
CASE = ROOT / "tests" / "cases" / "comparator.sizes.toml"  # a fixed table that the edits below match


def test_committed_schematic_is_the_rendered_one():
    assert (ROOT / "cells" / "comparator.spice").read_text() == netlist.render("comparator", TABLE)


def test_every_finger_is_its_own_instance():
    text = netlist.render("comparator", TABLE)
    pair = sizes.read(TABLE)["pair"]
    assert sum(line.startswith("Xinp_") for line in text.splitlines()) == pair.fingers
    assert " m=" not in text


def copy_with(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    changed = tmp_path / "comparator.sizes.toml"
    changed.write_text(text.replace(old, new, 1))
    return changed


@pytest.mark.parametrize("old, new, message", [
    ('[pair]\nmodel = "nfet_01v8_lvt"', '[pair]\nmodel = "nokit_nfet"', "pair.model = 'nokit_nfet' is not one of"),
    ("[pair]\nmodel = \"nfet_01v8_lvt\"\nw = 4.0", "[pair]\nmodel = \"nfet_01v8_lvt\"\nw = 0.41", "pair.w = 0.41 must be a number of at least 0.42"),
    ("[latch_p]\nmodel = \"pfet_01v8_lvt\"\nw = 1.0\nl = 0.35", "[latch_p]\nmodel = \"pfet_01v8_lvt\"\nw = 1.0\nl = 0.34", "latch_p.l = 0.34 must be a number of at least 0.35"),
    ("fingers = 8", "fingers = 0", "pair.fingers = 0 must be a whole number"),
    ("fingers = 8", "fingers = 8\nwidth = 3", "pair.width is not a size key"),
    ("[reset]\nmodel = \"pfet_01v8_lvt\"\nw = 1.0\n", "[reset]\nmodel = \"pfet_01v8_lvt\"\n", "reset.w is missing"),
    ("[buffer_p]", "[spare]", "the table buffer_p is missing"),
])
def test_a_bad_size_is_named(tmp_path, old, new, message):
    with pytest.raises(BrusarError, match="comparator.sizes.toml: " + message.replace(".", r"\.")):
        netlist.render("comparator", copy_with(tmp_path, old, new))


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(BrusarError, match="nothing.toml: size table not found"):
        sizes.read(tmp_path / "nothing.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[pair\n")
    with pytest.raises(BrusarError, match="garbled.toml: not valid TOML"):
        sizes.read(garbled)


# JUNCTIONS AND WIRING

def test_junctions_take_half_a_strip_each_side():
    # 1.25 um x 0.29 um / 2 and 1.25 + 0.29 um, as extraction gives an inner finger
    assert sizes.junctions(sizes.Device("nfet_01v8_lvt", 1.25, 0.9, 1)) == "ad=0.18125 as=0.18125 pd=1.54 ps=1.54"
    symbolic = sizes.Device("nfet_01v8_lvt", "{pair_w}", "{pair_l}", 1)
    assert sizes.junctions(symbolic) == "ad={0.145*pair_w} as={0.145*pair_w} pd={pair_w+0.29} ps={pair_w+0.29}"


def test_the_wiring_allowance_goes_inside_the_subcircuit():
    text = ".subckt cell a b VSS\nR1 a b 1k\n.ends\n.end\n"
    wired = netlist.with_wiring(text, {"a": 2e-15, "b": 3.5e-15})
    assert wired.splitlines()[2:6] == ["* WIRING ALLOWANCE", "Cwire_a a VSS 2e-15", "Cwire_b b VSS 3.5e-15", ".ends"]
    with pytest.raises(BrusarError, match="no .ends"):
        netlist.with_wiring("R1 a b 1k\n", {"a": 2e-15})


def test_the_wiring_allowance_finds_a_named_ends():
    wired = netlist.with_wiring(".subckt cell a VSS\nR1 a VSS 1k\n.ends cell\n", {"a": 1e-15})
    assert wired.splitlines()[-2:] == ["Cwire_a a VSS 1e-15", ".ends cell"]


# TOP CELL

def test_committed_top_cell_is_the_rendered_one():
    assert (ROOT / "cells" / "sar8.spice").read_text() == netlist.render("sar8")


def test_top_cell_has_the_converters_ports_and_instantiates_only_our_cells():
    lines = netlist.render("sar8").splitlines()
    subckt = next(line.split() for line in lines if line.startswith(".subckt"))
    assert subckt[1:] == ["sar8", "VDD", "VSS", "VREFP", "VREFN", "VINP", "VINN", "CLK", "RST_N",
                          *(f"DOUT[{bit}]" for bit in range(7, -1, -1)), "EOC", "COMP"]
    masters = sorted(line.split()[-1] for line in lines if line.startswith("X"))
    assert masters == ["bootswitch", "bootswitch", "cdac", "comparator", "drivers", "sar_logic"]
    assert not any(" m=" in line for line in lines)
    # each instance has as many nets as its cell has ports
    ports = {"sar_logic": len(logic.PORTS)}
    for cell in ("comparator", "cdac", "bootswitch", "drivers"):
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        ports[cell] = len(next(line.split() for line in text.splitlines() if line.startswith(".subckt"))) - 2
    for line in lines:
        if line.startswith("X"):
            words = line.split()
            assert len(words) - 2 == ports[words[-1]], line
