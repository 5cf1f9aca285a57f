from pathlib import Path

import klayout.db as db
import pytest

from brusar import cdac, cli
from brusar.errors import BrusarError
from brusar.layout import cdac as drawing

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "cells" / "cdac.sizes.toml"
METALS = {(68, 5): (68, 20), (69, 5): (69, 20), (70, 5): (70, 20), (71, 5): (71, 20)}


def port_labels(layout):
    """Each label in the top cell that sits on drawn metal of its own layer, by name."""
    top = layout.top_cell()
    found = set()
    for text_layer, drawn_layer in METALS.items():
        drawn = db.Region(top.begin_shapes_rec(layout.layer(*drawn_layer)))
        for shape in top.shapes(layout.layer(*text_layer)).each():
            point = shape.text.trans.disp
            if drawn.interacting(db.Region(db.Box(point, point).enlarged(1))).count():
                found.add(shape.text.string)
    return found


def table(tmp_path, text):
    path = tmp_path / "cdac.sizes.toml"
    path.write_text(text)
    return path


def test_committed_table_builds_with_every_port_on_metal(tmp_path):
    out = drawing.write(TABLE, tmp_path / "cdac.gds")
    layout = db.Layout()
    layout.read(str(out))
    assert [cell.name for cell in layout.top_cells()] == ["cdac"]
    assert port_labels(layout) == set(cdac.ports())


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    """The P array's grid for the committed table, and the drawn shapes of its layout by (layer, datatype)."""
    layout = db.Layout()
    layout.read(str(drawing.write(TABLE, tmp_path_factory.mktemp("cdac") / "cdac.gds")))
    top = layout.top_cell()
    frame = drawing.frame_for(cdac.read_sizes(TABLE), cdac.placement())
    return frame, lambda spec: db.Region(top.begin_shapes_rec(layout.layer(*spec)))


def test_every_unit_sees_the_same_top_plate_metal(committed):
    frame, drawn = committed
    met4 = drawn((71, 20))
    seen = set()
    for metal in (met4, met4.transformed(db.Trans(db.Trans.M90))):
        for i in range(1, drawing.PLACES - 1):
            for j in range(1, drawing.PLACES - 1):
                x1, y1, x2, y2 = frame.capm(i, j)
                share = db.Region(db.Box(x1, y1, x2, y2).enlarged(drawing.snap(frame.gap / 2)))
                local = (metal & share).moved(-x1, -y1)
                seen.add(tuple(sorted(str(polygon) for polygon in local.each())))
    assert len(seen) == 1


def test_tracks_lie_under_the_shield_or_a_plate(committed):
    frame, drawn = committed
    x1, y1, _, _ = frame.capm(1, 1)
    _, _, x2, y2 = frame.capm(drawing.PLACES - 2, drawing.PLACES - 2)
    array = db.Region(db.Box(x1, y1, x2, y2).enlarged(frame.gap // 2))
    array += array.transformed(db.Trans(db.Trans.M90))
    tracks = drawn((68, 20)) & array
    bare = tracks - drawn((69, 20)) - drawn((70, 20))
    assert not tracks.is_empty()

    # bare only in the slivers where the shield keeps its space from a landing
    assert all(polygon.bbox().height() <= drawing.METAL2_SPACE for polygon in bare.each())


def test_unit_follows_the_table(tmp_path):
    path = table(tmp_path, f'[unit]\nmodel = "{cdac.MODEL}"\nw = 3.0\nl = 3.0\n')
    layout = db.Layout()
    layout.read(str(drawing.write(path, tmp_path / "cdac.gds")))
    plates = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(89, 44)))
    assert plates.count() == 2 * (cdac.ROWS + 2) * (cdac.COLUMNS + 2)
    assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in plates.each())} == {(3000, 3000)}


def test_missing_table_is_named(tmp_path):
    with pytest.raises(BrusarError, match="nothing.toml: size table not found"):
        drawing.write(tmp_path / "nothing.toml", tmp_path / "cdac.gds")
    assert cli.main(["layout", "cdac", str(tmp_path / "cdac.gds"), "--sizes", str(tmp_path / "nothing.toml")]) == 2
    assert not (tmp_path / "cdac.gds").exists()


@pytest.mark.parametrize("text, key", [
    (f'[unit]\nmodel = "{cdac.MODEL}"\nw = "two"\nl = 2.0\n', "unit.w"),
    (f'[unit]\nmodel = "{cdac.MODEL}"\nw = 2.0\n', "unit.l"),
    (f'[unit]\nmodel = "{cdac.MODEL}"\nw = 2.0\nl = 2.0\nside = 2.0\n', "unit.side"),
    ('[unit]\nmodel = "sky130_fd_pr__cap_mim_m3_2"\nw = 2.0\nl = 2.0\n', "unit.model"),
    ("[unit\nw = 2.0\n", "not valid TOML"),
    (f'[unit]\nmodel = "{cdac.MODEL}"\nw = 2.0\nl = 2.0\n', "unit.l = 2 is under 2.08 um"),
])
def test_garbled_table_is_named(tmp_path, text, key):
    path = table(tmp_path, text)
    with pytest.raises(BrusarError, match=f"cdac.sizes.toml: {key}"):
        drawing.write(path, tmp_path / "cdac.gds")
    assert not (tmp_path / "cdac.gds").exists()
