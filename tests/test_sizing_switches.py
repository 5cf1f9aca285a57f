import math
from pathlib import Path

import pytest

from brusar import cdac, equations, kit, spec
from brusar.errors import BrusarError
from brusar.sizing import switches as sizing

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "sar8_1v2.toml"


# FINGERS

def test_a_device_is_split_only_past_the_widest_finger():
    assert sizing.fingers_of(4.0) == (1, 4.0)
    assert sizing.fingers_of(4.01) == (2, 2.05)
    assert sizing.fingers_of(0.1) == (1, 0.42)


# BIT LINES

def test_bottom_plate_parasitics_leave_the_top_plates_out(tmp_path):
    path = tmp_path / "cdac.spice"
    path.write_text("* extracted\nC0 BP5 VSS 70f\nC1 BP5 TOPP 9f\nC2 BN0 BP5 2f\nC3 VSS BN0 20f\n")
    found = sizing.bottom_parasitics(path)
    # to fixed nets, then to the other bit lines
    assert found["BP5"] == pytest.approx((70e-15, 2e-15))
    assert found["BN0"] == pytest.approx((20e-15, 2e-15))
    assert found["BP7A"] == (0.0, 0.0)


def test_a_missing_or_garbled_extracted_cdac_fails(tmp_path):
    with pytest.raises(BrusarError, match="nothing.spice: extracted netlist not found"):
        sizing.bottom_parasitics(tmp_path / "nothing.spice")
    path = tmp_path / "cdac.spice"
    path.write_text("C0 BP5 VSS\n")
    with pytest.raises(BrusarError, match="line 1: a capacitor needs two nodes and a value"):
        sizing.bottom_parasitics(path)
    path.write_text("C0 BP5 VSS lots\n")
    with pytest.raises(BrusarError, match="line 1"):
        sizing.bottom_parasitics(path)
    path.write_text("* no capacitors\n")
    with pytest.raises(BrusarError, match="no capacitor found"):
        sizing.bottom_parasitics(path)


def test_a_missing_switches_table_is_named(tmp_path):
    text = SPEC.read_text()
    cut = text[:text.index("[switches]")]
    path = tmp_path / "spec.toml"
    path.write_text(cut)
    with pytest.raises(BrusarError, match="the table switches is missing"):
        sizing.hand(spec.read(path), ROOT / "cells" / "cdac.sizes.toml", ROOT / "build" / "tables")


# HAND SIZING

def test_hand_sizing_against_a_hand_calculation():
    chip = spec.read(SPEC)
    sized = sizing.hand(chip, ROOT / "cells" / "cdac.sizes.toml", ROOT / "build" / "tables")
    text = "\n".join(sized.lines)
    print(text)

    # the switch: ln(1024) time constants of the worst on-resistance and the whole array within 27.8 ns
    unit = cdac.read_sizes(ROOT / "cells" / "cdac.sizes.toml")
    load = 256 * kit.mim().capacitance(unit["w"], unit["l"]) + chip.cdac["fixed_parasitic_ff"] * 1e-15
    worst = float(text.split("ohm um over")[0].rsplit(" to ", 1)[1])
    width = worst * load * math.log(1024) / 27.8e-9
    assert sized.figures["switch_width_um"] == pytest.approx(width, rel=0.01)
    model, w, fingers, l = sized.bootswitch["switch"]
    assert w * fingers >= width and (w - 0.05) * fingers < width

    # the capacitor keeps 0.9 of VDD or more on the gate
    assert sized.figures["boosted_fraction"] >= 0.9
    assert sized.figures["boot_ff"] == pytest.approx(sized.bootswitch["capacitor"][2]
                                                     * kit.mim().capacitance(6.0, 6.0) * 1e15, rel=1e-6)

    # the drivers grow with their load, and the 32-unit driver is at least the 1-unit one
    assert sized.drivers["n32"][1] * sized.drivers["n32"][2] >= sized.drivers["n1"][1] * sized.drivers["n1"][2]
