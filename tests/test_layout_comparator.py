from pathlib import Path

import klayout.db as db
import pytest

from brusar import cli
from brusar.errors import BrusarError
from brusar.layout import comparator

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "cells" / "comparator.sizes.toml"
CASE = ROOT / "tests" / "cases" / "comparator.sizes.toml"  # a fixed table that the edit below matches
METALS = {(68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20), (71, 5): (71, 20)}


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def port_labels(layout):
    """Each label in the top cell that sits on drawn metal of its own layer, by name, with its place."""
    top = layout.top_cell()
    found = {}
    for text_layer, drawn_layer in METALS.items():
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*drawn_layer)))
        for shape in top.shapes(layout.layer(*text_layer)).each():
            point = shape.text.trans.disp
            if drawn.interacting(db.Region(db.Box(point, point).enlarged(1))).count():
                found[shape.text.string] = point
    return found


def test_committed_table_builds_with_every_port_on_metal(tmp_path):
    out = comparator.write(TABLE, tmp_path / "comparator.gds")
    layout = read(out)
    assert [cell.name for cell in layout.top_cells()] == ["comparator"]
    assert sorted(port_labels(layout)) == sorted(comparator.PORTS)


def test_missing_size_table_is_named(tmp_path):
    with pytest.raises(BrusarError, match="nothing.toml: size table not found"):
        comparator.write(tmp_path / "nothing.toml", tmp_path / "comparator.gds")
    assert cli.main(["layout", "comparator", str(tmp_path / "comparator.gds"), "--sizes", str(tmp_path / "nothing.toml")]) == 2
    assert not (tmp_path / "comparator.gds").exists()


@pytest.mark.parametrize("l", [0.15, 0.35])
def test_minimum_pair_builds(tmp_path, l):
    text = CASE.read_text()
    old = '[pair]\nmodel = "nfet_01v8_lvt"\nw = 4.0\nl = 0.5\nfingers = 8'
    assert old in text
    table = tmp_path / "comparator.sizes.toml"
    table.write_text(text.replace(old, f'[pair]\nmodel = "nfet_01v8_lvt"\nw = 0.42\nl = {l}\nfingers = 1'))
    layout = read(comparator.write(table, tmp_path / "comparator.gds"))
    assert layout.top_cell().name == "comparator"
    assert sorted(port_labels(layout)) == sorted(comparator.PORTS)
