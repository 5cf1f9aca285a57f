from pathlib import Path

import klayout.db as db
import pytest

from brusar import cdac, cli
from brusar.errors import BrusarError
from brusar.layout import bootswitch, drivers
from test_layout_comparator import port_labels, read

ROOT = Path(__file__).resolve().parents[1]
GENERATORS = {"bootswitch": bootswitch, "drivers": drivers}
CAPM = (89, 44)
NWELL = (64, 20)


def drawn(layout, spec):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*spec))).merged()


def enlarged(tmp_path, cell, name, **sizes):
    """The committed size table of a cell with one device's sizes replaced."""
    lines, inside = [], False
    for line in (ROOT / "cells" / f"{cell}.sizes.toml").read_text().splitlines():
        if line.startswith("["):
            inside = line == f"[{name}]"
        key = line.split(" = ")[0]
        lines.append(f"{key} = {sizes[key]}" if inside and key in sizes else line)
    table = tmp_path / f"{cell}.sizes.toml"
    table.write_text("\n".join(lines) + "\n")
    assert table.read_text() != (ROOT / "cells" / f"{cell}.sizes.toml").read_text()
    return table


@pytest.mark.parametrize("cell", sorted(GENERATORS))
def test_committed_table_builds_with_every_port_on_metal(tmp_path, cell):
    layout = read(GENERATORS[cell].write(ROOT / "cells" / f"{cell}.sizes.toml", tmp_path / f"{cell}.gds"))
    assert [top.name for top in layout.top_cells()] == [cell]
    assert sorted(port_labels(layout)) == sorted(GENERATORS[cell].PORTS)


@pytest.mark.parametrize("cell", sorted(GENERATORS))
def test_missing_size_table_is_named(tmp_path, cell):
    with pytest.raises(BrusarError, match="nothing.toml: size table not found"):
        GENERATORS[cell].write(tmp_path / "nothing.toml", tmp_path / f"{cell}.gds")
    assert cli.main(["layout", cell, str(tmp_path / f"{cell}.gds"), "--sizes", str(tmp_path / "nothing.toml")]) == 2
    assert not (tmp_path / f"{cell}.gds").exists()


def test_drivers_follow_the_bit_lines_and_mirror(tmp_path):
    labels = port_labels(read(drivers.write(ROOT / "cells" / "drivers.sizes.toml", tmp_path / "drivers.gds")))
    p_side = [labels[cdac.bottom_net("P", group.name)] for group in cdac.GROUPS]
    n_side = [labels[cdac.bottom_net("N", group.name)] for group in cdac.GROUPS]
    assert [point.x for point in p_side] == sorted(point.x for point in p_side)
    assert all(p.x < 0 and n.x == -p.x and n.y == p.y for p, n in zip(p_side, n_side))


def test_larger_driver_builds(tmp_path):
    table = enlarged(tmp_path, "drivers", "n32", w="3.5", l="0.25", fingers="5")
    layout = read(drivers.write(table, tmp_path / "drivers.gds"))
    assert sorted(port_labels(layout)) == sorted(drivers.PORTS)


@pytest.mark.parametrize("name, sizes, units", [
    ("switch", {"w": "8.0", "fingers": "6"}, None),   # the committed table's capacitor units
    ("capacitor", {"w": "9.0", "l": "6.0", "fingers": "5"}, 5),
])
def test_larger_bootswitch_device_builds(tmp_path, name, sizes, units):
    from brusar import sizes as size_table
    table = enlarged(tmp_path, "bootswitch", name, **sizes)
    layout = read(bootswitch.write(table, tmp_path / "bootswitch.gds"))
    assert sorted(port_labels(layout)) == sorted(bootswitch.PORTS)
    assert drawn(layout, CAPM).count() == (units or size_table.read(table)["capacitor"].fingers)

    # the VDD well and the top plate's well, apart
    assert drawn(layout, NWELL).count() == 2
