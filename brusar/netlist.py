from pathlib import Path

import jinja2

from brusar import cdac, sizes
from brusar.errors import BrusarError

CELLS = {
    "cdac": [],
    "bootswitch": ["inverter_n", "inverter_p", "switch", "capacitor", "charge", "bottom", "cascode", "discharge",
                   "pull", "boost", "input", "start", "tie"],
    "drivers": [f"{polarity}{units}" for units in (32, 16, 8, 4, 2, 1) for polarity in "np"],
    "comparator": ["tail", "pair", "latch_n", "latch_p", "reset", "inverter_n", "inverter_p", "nor_n", "nor_p",
                   "buffer_n", "buffer_p"],
}

TOP_PORTS = ["VDD", "VSS", "VREFP", "VREFN", "VINP", "VINN", "CLK", "RST_N",
             *(f"DOUT[{bit}]" for bit in range(7, -1, -1)), "EOC", "COMP"]


def render(cell, size_table=None):
    """The cell's schematic netlist, from its template and size table (the top cell has none)."""
    if cell == "sar8":
        values = top()
    elif cell == "cdac":
        values = cdac.schematic(cdac.read_sizes(size_table), cdac.written_by(size_table))
    else:
        values = sizes.read(size_table, CELLS[cell])
        values["table"] = dict(values)
    return environment().get_template(f"{cell}.spice.j2").render(**values)


def top():
    """What the top cell's template takes: its ports and the nets between its cells."""
    bottoms = [cdac.bottom_net(side, group.name).lower() for side in cdac.SIDES for group in cdac.GROUPS]
    codes = [f"d{side}{bit}" for side in ("p", "n") for bit in range(7, -1, -1)]
    words = [f"DOUT[{bit}]" for bit in range(7, -1, -1)]
    return dict(ports=TOP_PORTS, bottoms=bottoms, codes=codes, words=words)


def environment():
    made = jinja2.Environment(loader=jinja2.PackageLoader("brusar", "templates"), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)
    made.globals["junctions"] = sizes.junctions
    return made


def with_wiring(text, allowance):
    """A netlist with a capacitor to VSS on each node of allowance {node: farads} before its first .ends.

    The search and the check of its record simulate with this allowance for the layout's wiring;
    the cell's own netlist, which LVS reads, has none.
    """
    lines = text.splitlines(keepends=True)
    ends = next((i for i, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".ends"), None)
    if ends is None:
        raise BrusarError("the netlist has no .ends, so the wiring allowance has no subcircuit to go in")
    if not allowance:
        return text
    added = ["* WIRING ALLOWANCE\n"] + [f"Cwire_{node} {node} VSS {value:g}\n" for node, value in allowance.items()]
    return "".join(lines[:ends] + added + lines[ends:])


def write(cell, root="."):
    root = Path(root)
    text = render(cell, None if cell == "sar8" else root / "cells" / f"{cell}.sizes.toml")
    out = root / "cells" / f"{cell}.spice"
    out.write_text(text)
    return out
