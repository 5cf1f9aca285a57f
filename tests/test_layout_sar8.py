import shutil
from pathlib import Path

import klayout.db as db
import pytest

from brusar import cdac, netlist
from brusar.layout import bootswitch, comparator, drivers, sar8
from brusar.layout import cdac as array
from test_layout_comparator import port_labels, read

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "build" / "layout" / "sar_logic.gds"
GENERATORS = {"comparator": comparator, "cdac": array, "bootswitch": bootswitch, "drivers": drivers}
MET4 = (71, 20)


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """Every cell's layout from its committed size table, and the routed logic block that make logic writes."""
    if not LOGIC.is_file():
        pytest.fail(f"{LOGIC} does not exist; make logic writes it")
    folder = tmp_path_factory.mktemp("cells")
    for name, generator in GENERATORS.items():
        generator.write(ROOT / "cells" / f"{name}.sizes.toml", folder / f"{name}.gds")
    shutil.copy(LOGIC, folder / "sar_logic.gds")
    return folder


@pytest.fixture(scope="module")
def top(cells):
    layout, plan = sar8.build(cells)
    return layout, plan


def own(layout, spec):
    """The top cell's own shapes on a layer, merged: the wires that join the cells."""
    top = layout.cell("sar8")
    return db.Region(top.shapes(layout.layer(*spec))).merged()


# PORTS AND CELLS

def test_every_port_is_labelled_on_metal_in_the_top_cell(cells, tmp_path):
    layout = read(sar8.write(cells, tmp_path / "sar8.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["sar8"]
    assert sorted(port_labels(layout)) == sorted(netlist.TOP_PORTS)


def test_the_top_cell_places_each_cell_once_and_each_switch_twice(top):
    layout, _ = top
    placed = [layout.cell(instance.cell_index).name for instance in layout.cell("sar8").each_inst()]
    assert sorted(placed) == sorted([*sar8.CELLS, "bootswitch"])


# FLOORPLAN

def test_logic_drivers_arrays_and_row_stack_upwards_on_the_centre_line(top):
    _, plan = top
    assert plan.logic.box.top < plan.drivers.box.bottom
    assert plan.drivers.box.top < plan.array.box.bottom
    assert plan.array.box.top < plan.comparator.box.bottom
    for cell in (plan.drivers, plan.array, plan.comparator):
        assert cell.box.center().x == 0
    assert abs(plan.logic.box.center().x) <= 5


def test_switches_are_mirror_images_beside_the_comparator(top):
    _, plan = top
    p, n = plan.switch_p.box, plan.switch_n.box
    assert (p.left, p.right, p.bottom, p.top) == (-n.right, -n.left, n.bottom, n.top)
    assert p.right < plan.comparator.box.left and n.left > plan.comparator.box.right


def test_top_plate_wires_are_mirror_images_of_equal_length(top):
    layout, plan = top
    wires = own(layout, MET4)
    found = {}
    for side in cdac.SIDES:
        x, y = plan.array.label(f"TOP{side}")
        found[side] = wires.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        assert found[side].count() == 1
    assert (found["P"].transformed(db.Trans(db.Trans.M90)) ^ found["N"]).is_empty()
    assert found["P"].area() == found["N"].area()
    # each reaches its switch's output and the comparator's input
    for side, _, switch in plan.switches:
        out_x, out_y = switch.label("VOUT")
        assert found[side].bbox().contains(db.Point(out_x, out_y + 1550))
        assert found[side].bbox().top >= plan.comparator.label(f"IN{side}")[1]


def test_bottom_plate_lines_stay_under_their_own_array(top):
    layout, plan = top
    wires = own(layout, MET4) & db.Region(db.Box(plan.array.box.left, plan.drivers.box.top, plan.array.box.right,
                                                   plan.array.box.bottom + 11000))
    lines = list(wires.each())
    assert len(lines) == 2 * len(cdac.GROUPS)
    for line in lines:
        box = line.bbox()
        assert box.right < 0 or box.left > 0, box


# ERRORS

def test_a_missing_cell_layout_is_named(cells, tmp_path):
    for name in sar8.CELLS:
        if name != "comparator":
            shutil.copy(cells / f"{name}.gds", tmp_path / f"{name}.gds")
    with pytest.raises(sar8.LayoutError, match="comparator.gds: the layout of comparator does not exist"):
        sar8.build(tmp_path)


def test_a_layout_whose_top_cell_is_another_is_refused(cells, tmp_path):
    for name in sar8.CELLS:
        shutil.copy(cells / f"{name}.gds", tmp_path / f"{name}.gds")
    layout = db.Layout()
    layout.create_cell("nokit_cell")
    layout.write(str(tmp_path / "drivers.gds"))
    with pytest.raises(sar8.LayoutError, match="the top cell is nokit_cell, not drivers"):
        sar8.build(tmp_path)


# THE LOGIC BLOCK'S STRIPES

def fake_logic(tmp_path, shapes):
    """A stand-in block with met4 boxes (x1, y1, x2, y2 in um) and the flow's one label on a stripe of each
    supply."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("sar_logic")
    metal = layout.layer(71, 20)
    for x1, y1, x2, y2 in shapes:
        cell.shapes(metal).insert(db.Box(int(x1 * 1000), int(y1 * 1000), int(x2 * 1000), int(y2 * 1000)))
    text = layout.layer(71, 5)
    cell.shapes(text).insert(db.Text("VSS", db.Trans(db.Point(19090, 28000))))
    cell.shapes(text).insert(db.Text("VDD", db.Trans(db.Point(32660, 28000))))
    path = tmp_path / "sar_logic.gds"
    layout.write(str(path))
    return sar8.Placed("sar_logic", sar8.read(path, "sar_logic"), db.Trans())


def test_a_long_signal_on_met4_is_no_stripe(tmp_path):
    logic = fake_logic(tmp_path, [(18.29, 5.2, 19.89, 51.92), (31.86, 5.2, 33.46, 51.92),
                                  (45.43, 5.2, 47.03, 51.92), (15.935, 6.295, 16.265, 44.705)])
    stripes = sar8.logic_stripes(logic)
    assert [box.left for box in stripes["VSS"]] == [18290, 45430]
    assert [box.left for box in stripes["VDD"]] == [31860]


def test_a_block_without_stripes_of_one_supply_is_refused(tmp_path):
    logic = fake_logic(tmp_path, [(18.29, 5.2, 19.89, 51.92), (15.935, 6.295, 16.265, 44.705)])
    with pytest.raises(sar8.LayoutError, match="no met4 stripe of VDD"):
        sar8.logic_stripes(logic)


def test_an_extraction_that_signoff_refuses_is_an_error_that_names_the_configuration(tmp_path):
    with pytest.raises(sar8.LayoutError, match="signoff extract .*nokit.toml stopped with"):
        sar8.extract(tmp_path / "nokit.toml")
