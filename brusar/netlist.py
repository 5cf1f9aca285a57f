from pathlib import Path

import jinja2

from brusar import cdac, sizes

CELLS = {
    "cdac": [],
    "comparator": ["tail", "pair", "latch_n", "latch_p", "reset", "inverter_n", "inverter_p", "nor_n", "nor_p",
                   "buffer_n", "buffer_p"],
}


def render(cell, size_table):
    """The cell's schematic netlist, from its template and size table."""
    if cell == "cdac":
        values = cdac.schematic(cdac.read_sizes(size_table), cdac.written_by(size_table))
    else:
        values = sizes.read(size_table, CELLS[cell])
    environment = jinja2.Environment(loader=jinja2.PackageLoader("brusar", "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template(f"{cell}.spice.j2").render(**values)


def write(cell, root="."):
    root = Path(root)
    text = render(cell, root / "cells" / f"{cell}.sizes.toml")
    out = root / "cells" / f"{cell}.spice"
    out.write_text(text)
    return out
