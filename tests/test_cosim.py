from pathlib import Path

import pytest

from brusar import cosim, ngspice
from brusar.cosim import CosimError

CASES = Path(__file__).parent / "cases" / "cosim"
SMALL = CASES / "sar8.spice"
VDD = 1.2
DELAY = 3.6e-9
PERIOD = 1 / 9e6


def _surgery(tmp_path, text=None, vdd=VDD, delay=DELAY):
    netlist = SMALL
    if text is not None:
        netlist = tmp_path / "input" / "sar8.spice"
        netlist.parent.mkdir()
        netlist.write_text(text)
    out = tmp_path / "bench" / "cells.spice"
    out.parent.mkdir()
    library = tmp_path / "cosim" / "sar_logic.so"
    return cosim.core(netlist, out, vdd, delay, library), out.read_text()


def _subcircuit(text, name):
    lines = text.splitlines()
    begin = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    return lines[begin:lines.index(f".ends {name}", begin) + 1]


# SURGERY

def test_the_logic_and_its_floating_capacitors_go(tmp_path):
    counts, text = _surgery(tmp_path)
    assert counts == cosim.Counts(removed=5, floating=2, kept=4)
    body = "\n".join(_subcircuit(text, "sar8"))
    for name in ("X1 ", "X2 ", "X3 ", "Cw0 ", "Cw1 ", "Cw2 ", "Cw3 "):
        assert f"\n{name}" not in body
    assert "ad=0.0696" not in body  # the continuation of X2
    assert "xlogic_" not in body and "net_n20_51_23_995" not in body
    kept = ("Xcore sample cmp_clk dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0", "+ dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cmp VSS core",
            "Cw4 dp7 VSS 4.4e-15", "Cw5 CLK VSS 6.3e-15", "Cw6 cmp 0 1.2e-15")
    assert "\n".join(kept) in body


def test_in_the_schematic_the_instance_of_the_logic_goes(tmp_path):
    schematic = Path(__file__).resolve().parents[1] / "cells" / "sar8.spice"
    out = tmp_path / "cells.spice"
    assert cosim.core(schematic, out, VDD, DELAY, tmp_path / "sar_logic.so") == cosim.Counts(removed=1, floating=0,
                                                                                           kept=5)
    body = out.read_text().splitlines()
    assert not [line for line in body if line.startswith("Xlogic ")]
    assert "Xcmp cmp_clk topp topn cmp cmp_n VDD VSS comparator" in body
    assert [line for line in body if line.startswith("X")] == [
        line for line in schematic.read_text().splitlines() if line.startswith("X") and not line.startswith("Xlogic ")]


def test_an_instance_of_another_subcircuit_is_not_the_logic(tmp_path):
    text = SMALL.read_text().replace("xlogic_", "xcore_").replace(" cmp VSS core\n", " cmp VSS sar_logic2\n")
    with pytest.raises(CosimError, match="no device on a node named xlogic_.* and no instance of sar_logic"):
        _surgery(tmp_path, text)


def test_other_subcircuits_and_includes_stay(tmp_path):
    netlist = SMALL.read_text().replace("\n.subckt core ", '\n.include "models.spice"\n.subckt core ')
    _, text = _surgery(tmp_path, netlist)
    assert text.split(".subckt sar8 ")[0] == netlist.split(".subckt sar8 ")[0]


def test_the_rtl_takes_the_pins_in_port_order_and_the_netlists_spelling(tmp_path):
    _, text = _surgery(tmp_path, SMALL.read_text().replace(" EOC COMP\n", " Eoc COMP\n"))
    lines = _subcircuit(text, "sar8")
    assert "Abridge_in [CLK RST_N cmp] [d_clk d_rst_n d_cmp] logic_in" in lines
    outputs = next(line for line in lines if line.startswith("Abridge_out "))
    assert outputs.endswith("[sample cmp_clk dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 "
                            "a_dout7 a_dout6 a_dout5 a_dout4 a_dout3 a_dout2 a_dout1 a_dout0 Eoc COMP] logic_out")
    assert "Vdout7 DOUT[7] a_dout7 0" in lines and "Vdout0 DOUT[0] a_dout0 0" in lines
    assert lines[-1] == ".ends sar8"


def test_the_models_carry_the_supply_the_delay_and_a_relative_library(tmp_path):
    _, text = _surgery(tmp_path, vdd=1.14, delay=2.5e-9)
    assert ".model logic_in adc_bridge(in_low=0.57 in_high=0.57 rise_delay=0.1n fall_delay=0.1n)" in text
    assert ".model logic_out dac_bridge(out_low=0 out_high=1.14 t_rise=0.2n t_fall=0.2n)" in text
    assert '.model logic_rtl d_cosim simulation="../cosim/sar_logic.so" delay=2.5e-09' in text


def test_a_library_beside_the_copy_is_not_a_bare_name(tmp_path):
    cosim.core(SMALL, tmp_path / "cells.spice", VDD, DELAY, tmp_path / "sar_logic.so")
    assert 'simulation="./sar_logic.so"' in (tmp_path / "cells.spice").read_text()


# REFUSALS

def test_a_netlist_without_sar8_is_refused(tmp_path):
    with pytest.raises(CosimError, match=r"input/sar8\.spice: no \.subckt sar8"):
        _surgery(tmp_path, SMALL.read_text().replace(".subckt sar8 ", ".subckt sar9 "))


def test_a_sar8_without_logic_is_refused(tmp_path):
    with pytest.raises(CosimError, match=r"input/sar8\.spice: .* no device on a node named xlogic_"):
        _surgery(tmp_path, SMALL.read_text().replace("xlogic_", "xcore_"))


def test_a_missing_pin_is_refused(tmp_path):
    # dp3 keeps a capacitor, which does not count
    with pytest.raises(CosimError, match=r"input/sar8\.spice: .* touches its pin dp3$"):
        _surgery(tmp_path, SMALL.read_text().replace("dp4 dp3 dp2", "dp4 dp2"))


def test_a_pin_that_only_the_logic_touches_is_refused(tmp_path):
    text = (SMALL.read_text().replace("sample cmp_clk dp7", "sample dp7").replace("dn1 dn0 cmp", "dn1 cmp")
            .replace(".ends sar8", "X4 cmp_clk xlogic_net1 dn0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends sar8"))
    with pytest.raises(CosimError, match="touches its pin cmp_clk, dn0$"):
        _surgery(tmp_path, text)


@pytest.mark.parametrize("delay", [0.0, -1e-9])
def test_a_delay_not_above_zero_is_refused(tmp_path, delay):
    with pytest.raises(CosimError, match=r"sar8\.spice: the logic's delay must be above 0 s"):
        _surgery(tmp_path, delay=delay)


def test_a_delay_just_above_zero_is_taken(tmp_path):
    _, text = _surgery(tmp_path, delay=1e-15)
    assert "delay=1e-15" in text


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(CosimError, match=r"nothing\.spice: the netlist can't be read"):
        cosim.core(tmp_path / "nothing.spice", tmp_path / "cells.spice", VDD, DELAY, tmp_path / "sar_logic.so")


def test_a_sar8_without_ends_is_refused(tmp_path):
    with pytest.raises(CosimError, match=r"input/sar8\.spice: \.subckt sar8 has no \.ends"):
        _surgery(tmp_path, SMALL.read_text().replace(".ends sar8", ""))


def test_an_unknown_line_is_refused_with_its_number(tmp_path):
    with pytest.raises(CosimError, match=r"input/sar8\.spice, line 21: not a device line .*Bsource"):
        _surgery(tmp_path, SMALL.read_text().replace(".ends sar8", "Bsource dp7 VSS v=1\n.ends sar8"))


def test_a_missing_library_names_the_make_target(monkeypatch):
    monkeypatch.setattr(cosim, "LIBRARY", Path("build/nothing/sar_logic.so"))
    with pytest.raises(CosimError, match=r"build/nothing/sar_logic\.so does not exist; `make logic` builds it"):
        cosim.library()


# FIRST STEPS
# Table 1 from reset: step 0 samples with DP at mid-scale and the comparator held off, step 1 decides
# bit 7, which drops since CMP stays low, and the first whole conversion ends with EOC.

DECK = """* the SAR logic's RTL through d_cosim in the small sar8, over its first steps
.include "cells.spice"

* CONVERTER
Xdut vdd 0 vdd 0 0 0 clk rst_n dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc comp sar8

* SUPPLY, CLOCK AND RESET
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} {half} 0.1n 0.1n {high} {period})
Vrst rst_n 0 pwl(0 0 {release} 0 {released} {vdd})

* a BSIM4 transistor, which starts ngspice's OpenMP threads unless the run is held to one
M1 vdd vdd 0 0 nch w=1u l=0.15u
.model nch nmos level=54

.control
tran 0.1n {stop}
{measures}
shell exec sh {threads}
.endc
.end
"""
# the net, the time in CLK periods and its level there; CLK rises at each half period
LEVELS = (("sample", 3.25, 0),
          ("sample", 3.75, 1), ("dp7", 3.75, 1), ("dp6", 3.75, 0), ("dp0", 3.75, 0),
          ("dn7", 3.75, 0), ("dn6", 3.75, 1), ("dn0", 3.75, 1), ("cmp_clk", 3.75, 0), ("eoc", 3.75, 0),
          ("sample", 4.75, 0), ("cmp_clk", 4.75, 0), ("cmp_clk", 5.25, 1),
          ("dp7", 5.75, 0), ("dp6", 5.75, 1), ("dn7", 5.75, 1), ("dn6", 5.75, 0),
          ("eoc", 12.75, 1), ("dout7", 12.75, 0), ("comp", 12.75, 0))
PORTS = {"eoc", "dout7", "comp"}


def _first_steps(folder):
    cosim.core(SMALL, folder / "cells.spice", VDD, DELAY, cosim.library())
    measures = [f"meas tran {net}_{index} find v({net if net in PORTS else 'xdut.' + net}) at={periods * PERIOD:.6e}"
                for index, (net, periods, _) in enumerate(LEVELS)]
    deck = DECK.format(vdd=VDD, half=PERIOD / 2, high=PERIOD / 2 - 0.1e-9, period=PERIOD, release=3 * PERIOD,
                       released=3 * PERIOD + 0.1e-9, stop=13 * PERIOD, measures="\n".join(measures),
                       threads=CASES / "threads.sh")
    expect = [f"{net}_{index}" for index, (net, _, _) in enumerate(LEVELS)] + ["threads"]
    return ngspice.run(deck, folder, "first_steps", "tt", expect)


def test_the_rtl_takes_the_first_steps_of_table_1(tmp_path):
    found = _first_steps(tmp_path)
    levels = {f"{net}_{index}": round(found[f"{net}_{index}"] / VDD, 2) for index, (net, _, _) in enumerate(LEVELS)}
    assert levels == {f"{net}_{index}": level for index, (net, _, level) in enumerate(LEVELS)}


def test_a_run_with_the_rtl_keeps_one_thread(tmp_path):
    assert _first_steps(tmp_path)["threads"] == 1
