import os
import re
from dataclasses import dataclass
from pathlib import Path

from brusar.errors import BrusarError

LIBRARY = Path("build/cosim/sar_logic.so")
REPOSITORY = Path(__file__).resolve().parents[1]
LOGIC = "xlogic_"  # every net inside the extracted logic block starts so
SUBCIRCUIT = "sar_logic"  # the logic block in the schematic, one instance of it

# PINS
# the logic's nets in sar8, in the port order of sar_logic.v with each vector MSB first
INPUTS = ("CLK", "RST_N", "cmp")
OUTPUTS = ("sample", "cmp_clk",
           "dp7", "dp6", "dp5", "dp4", "dp3", "dp2", "dp1", "dp0",
           "dn7", "dn6", "dn5", "dn4", "dn3", "dn2", "dn1", "dn0",
           "DOUT[7]", "DOUT[6]", "DOUT[5]", "DOUT[4]", "DOUT[3]", "DOUT[2]", "DOUT[1]", "DOUT[0]",
           "EOC", "COMP")
NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4}  # nodes after the name, by element letter
GROUND = {"0", "gnd"}


class CosimError(BrusarError):
    pass


@dataclass(frozen=True)
class Counts:
    removed: int  # the logic's devices
    floating: int  # capacitors left on a node that nothing else touches
    kept: int


def library():
    """The SAR logic's RTL built for d_cosim, or an error that names the make target."""
    path = (REPOSITORY / LIBRARY).resolve()
    if not path.is_file():
        raise CosimError(f"{path} does not exist; `make logic` builds it from rtl/sar_logic.v, as does `make cosim`")
    return path


def _statements(lines):
    """The lines as (number, lines) statements, each line joined by the + lines that continue it."""
    statements, last = [], None
    for number, line in enumerate(lines, 1):
        if line.startswith("+") and last is not None:
            last[1].append(line)
            continue
        statements.append((number, [line]))
        if line.strip() and not line.lstrip().startswith("*"):
            last = statements[-1]
    return statements


def _words(lines):
    text = " ".join([lines[0]] + [line[1:] for line in lines[1:]])
    return re.sub(r"\s*=\s*", "=", text).split()


def _positional(words):
    """The words before the first parameter."""
    for index, word in enumerate(words):
        if "=" in word or word.lower() == "params:":
            return words[:index]
    return words


def _nodes(words, where):
    kind = words[0][0].lower()
    if kind == "x" and len(_positional(words)) > 2:
        return _positional(words)[1:-1]
    if kind in NODES and len(words) > NODES[kind] + 1:
        return words[1:NODES[kind] + 1]
    raise CosimError(f"{where}: not a device line of the extracted netlist: {' '.join(words)[:120]}")


def _rtl(nets, vdd, delay, simulation):
    """The logic's RTL and its bridges; NETS spells each net as the netlist does."""
    def plain(pin):
        return re.sub(r"\W", "", pin.lower())

    def analog(pin):
        return "a_" + plain(pin) if "[" in pin else nets[pin.lower()]

    inputs = " ".join(nets[pin.lower()] for pin in INPUTS)
    digital_inputs = " ".join("d_" + plain(pin) for pin in INPUTS)
    digital_outputs = " ".join("d_" + plain(pin) for pin in OUTPUTS)
    lines = ["* SAR LOGIC RTL",
             f"Abridge_in [{inputs}] [{digital_inputs}] logic_in",
             f"Alogic [{digital_inputs}] [{digital_outputs}] logic_rtl",
             f"Abridge_out [{digital_outputs}] [{' '.join(analog(pin) for pin in OUTPUTS)}] logic_out",
             "* XSPICE port lists can't hold a name with brackets, so those pins take their bridge through 0 V"]
    lines += [f"V{plain(pin)} {nets[pin.lower()]} {analog(pin)} 0" for pin in OUTPUTS if "[" in pin]
    # adc_bridge waits 1 ns by default; 0.1 ns here and half the 0.2 ns edge out make the bridges' 0.2 ns
    lines += [f".model logic_in adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=0.1n fall_delay=0.1n)",
              f".model logic_out dac_bridge(out_low=0 out_high={vdd:g} t_rise=0.2n t_fall=0.2n)",
              f'.model logic_rtl d_cosim simulation="{simulation}" delay={delay:g}']
    return lines


def core(netlist, out, vdd, delay, library):
    """Write NETLIST to OUT with the logic of .subckt sar8 replaced by its RTL through d_cosim.

    The logic is, in the extracted netlist, every device with a node named xlogic_*, and in the
    schematic the instance of the subcircuit sar_logic. A capacitor left with a node that no other
    device or port touches goes too, since it would make the matrix singular.
    """
    netlist, out = Path(netlist), Path(out)
    if delay <= 0:
        raise CosimError(f"{netlist}: the logic's delay must be above 0 s, not {delay:g} s")
    try:
        statements = _statements(netlist.read_text().splitlines())
    except OSError as error:
        raise CosimError(f"{netlist}: the netlist can't be read: {error.strerror}") from None
    words = [_words(lines) for _, lines in statements]

    # find the subcircuit
    begin = next((index for index, found in enumerate(words)
                  if len(found) > 1 and found[0].lower() == ".subckt" and found[1].lower() == "sar8"), None)
    if begin is None:
        raise CosimError(f"{netlist}: no .subckt sar8")
    end = next((index for index in range(begin + 1, len(words))
                if words[index] and words[index][0].lower() == ".ends"), None)
    if end is None:
        raise CosimError(f"{netlist}: .subckt sar8 has no .ends")

    # sort its devices
    devices = {index: _nodes(words[index], f"{netlist}, line {statements[index][0]}")
               for index in range(begin + 1, end) if words[index] and words[index][0][0] not in "*."}
    logic = {index for index, nodes in devices.items() if any(node.lower().startswith(LOGIC) for node in nodes)
             or (words[index][0][0].lower() == "x" and _positional(words[index])[-1].lower() == SUBCIRCUIT)}
    if not logic:
        raise CosimError(f"{netlist}: .subckt sar8 has no device on a node named {LOGIC}* and no instance of "
                         f"{SUBCIRCUIT}, so no logic to replace")
    ports = _positional(words[begin])[2:]
    # the nets that a port or a kept device other than a capacitor touches, as the netlist spells them
    touched = {node.lower(): node for index, nodes in devices.items()
               if index not in logic and words[index][0][0].lower() != "c" for node in nodes}
    touched.update((port.lower(), port) for port in ports)
    floating = {index for index, nodes in devices.items() if index not in logic
                and words[index][0][0].lower() == "c"
                and any(node.lower() not in touched and node.lower() not in GROUND for node in nodes)}
    missing = [pin for pin in INPUTS + OUTPUTS if pin.lower() not in touched]
    if missing:
        raise CosimError(f"{netlist}: no port or device outside the logic of .subckt sar8 "
                         f"touches its pin {', '.join(missing)}")

    # write the copy
    simulation = os.path.relpath(Path(library).resolve(), out.resolve().parent)
    if os.sep not in simulation:
        simulation = os.path.join(os.curdir, simulation)  # d_cosim looks a bare name up in ngspice's own folder
    text = []
    for index, (_, lines) in enumerate(statements):
        if index == end:
            text += _rtl(touched, vdd, delay, simulation)
        if index not in logic and index not in floating:
            text += lines
    out.write_text("\n".join(text) + "\n")
    return Counts(len(logic), len(floating), len(devices) - len(logic) - len(floating))
