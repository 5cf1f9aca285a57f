import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from brusar import cdac
from brusar.errors import BrusarError
from brusar.layout import cdac as generator
from brusar.layout import centroid

ROOT = Path(__file__).resolve().parents[1]
PITCH = 5600
HALF = 1000        # capm half side
PLATE = 1140       # met3 bottom plate half side
CHANNEL = 2800     # bit-line tab below each active unit
N_ORIGIN = 20 * PITCH
LAYER = {"tap": (65, 44), "licon": (66, 44), "li1": (67, 20), "met1": (68, 20), "via": (68, 44),
         "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "capm": (89, 44),
         "met4": (71, 20), "met1_text": (68, 5), "met3_text": (70, 5), "met4_text": (71, 5)}


class Drawing:
    def __init__(self, name="cdac"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(db.Box(x1, y1, x2, y2))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(db.Text(name, db.Trans(db.Point(x, y))))

    def write(self, path):
        self.layout.write(str(path))
        return path


def draw_array(drawing, side, shift=None, drop=(), gap=False, nets=None):
    """One 16 x 16 array of cdac.placement() with its dummy ring and tap ring; places are (column, row)."""
    shift = shift or {}
    x0 = 0 if side == "P" else N_ORIGIN
    grid = cdac.placement()
    if side == "N":
        grid = grid[::-1]
    places = {(c, r): cdac.bottom_net(side, grid[c][r]) for c in range(cdac.COLUMNS) for r in range(cdac.ROWS)}
    places |= nets or {}
    ring = [(c, r) for c in range(-1, cdac.COLUMNS + 1) for r in range(-1, cdac.ROWS + 1) if (c, r) not in places]

    def centre(place):
        return x0 + place[0] * PITCH, place[1] * PITCH

    # active units
    for place, net in places.items():
        x, y = centre(place)
        drawing.square("met4", x, y, PITCH // 2)
        dx, dy = shift.get(place, (0, 0))
        x, y = x + dx, y + dy
        if place not in drop:
            drawing.square("capm", x, y, HALF)
        drawing.square("met3", x, y, PLATE)
        drawing.square("via3", x, y, 100)
        drawing.square("via2", x, y, 100)
        drawing.box("met2", x - 150, y - CHANNEL - 150, x + 150, y + 150)
        drawing.square("via2", x, y - CHANNEL, 100)
        drawing.square("met3", x, y - CHANNEL, 300)
        drawing.label("met3_text", net, x, y - CHANNEL)
    drawing.label("met4_text", f"TOP{side}", *centre((0, 0)))

    # dummies, both plates on VSS
    for place in ring:
        x, y = centre(place)
        if place not in drop:
            drawing.square("capm", x, y, HALF)
        drawing.box("met3", x - PLATE, y - PLATE, x + 2000, y + PLATE)
        drawing.box("met4", x - 1200, y - 1200, x + 2000, y + 1200)
        drawing.square("via3", x, y, 100)
        drawing.square("via3", x + 1700, y, 100)
        for step in ((1, 0), (0, 1)):
            after = (place[0] + step[0], place[1] + step[1])
            if after in ring:
                drawing.box("met4", x - 200, y - 200, centre(after)[0] + 200, centre(after)[1] + 200)
    x, y = centre((-1, -1))
    drawing.square("via2", x + 1700, y, 100)
    drawing.square("met2", x + 1700, y, 300)
    drawing.square("via", x + 1700, y, 100)
    drawing.square("met1", x + 1700, y, 300)
    drawing.label("met1_text", "VSS", x + 1700, y)

    # guard ring
    left, bottom = centre((-2, -2))
    right, top = centre((cdac.COLUMNS + 1, cdac.ROWS + 1))
    for layer in ("tap", "li1", "met1"):
        frame = db.Region(db.Box(left, bottom, right, top))
        frame -= db.Region(db.Box(left + 500, bottom + 500, right - 500, top - 500))
        if gap:
            frame -= db.Region(db.Box(left + 10000, bottom - 10, left + 11000, bottom + 510))
        drawing.cell.shapes(drawing.layout.layer(*LAYER[layer])).insert(frame)
    for c in range(-1, cdac.COLUMNS + 1):
        drawing.square("licon", centre((c, 0))[0], bottom + 250, 85)


def build(path, sides=("P", "N"), **faults):
    """Both arrays, or those named; faults are keyed by the side they apply to."""
    drawing = Drawing()
    for side in sides:
        draw_array(drawing, side, **faults.get(side, {}))
    return drawing.write(path)


BIT_3 = [(c, r) for c in (7, 8) for r in (4, 5, 10, 11)]
BIT_0, TERMINATING = (8, 7), (7, 8)  # places in the P array


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return build(tmp_path_factory.mktemp("clean") / "cdac.gds")


def test_clean_arrays_pass_with_their_figures(clean):
    result = centroid.check(clean)
    assert result.passed, result.findings
    assert list(result.arrays) == ["TOPP", "TOPN"]
    for array in result.arrays.values():
        assert array.pitch == pytest.approx(5.6)
        assert array.counts == {"7": 128, "6": 64, "5": 32, "4": 16, "3": 8, "2": 4, "1": 2, "0": 1, "T": 1}
        assert [array.offsets[bit] for bit in "7654321"] == [0] * 7
        assert array.offsets["0"] == array.offsets["T"] == pytest.approx(2 ** -0.5)
        assert array.offsets["0+T"] == 0
        assert (array.neighbours, array.dummies, array.ring) == (4, 68, True)


@pytest.mark.parametrize("dx, passed", [(560, True), (564, False)])
def test_bit_centroid_at_and_past_a_tenth_of_a_pitch(tmp_path, dx, passed):
    result = centroid.check(build(tmp_path / "cdac.gds", P={"shift": {place: (dx, 0) for place in BIT_3}}))
    assert result.arrays["TOPP"].offsets["3"] == pytest.approx(dx / PITCH)
    assert result.passed is passed
    assert result.findings == ([] if passed else [
        f"TOPP: bit 3 lies {dx / 1000:.3f} um ({dx / PITCH:.4f} pitch) from the centre, over 0.1 pitch"])


@pytest.mark.parametrize("place, sign, what", [(BIT_0, 1, "bit 0"), (TERMINATING, -1, "the terminating unit")])
@pytest.mark.parametrize("d, passed", [(12, True), (15, False)])
def test_bit_0_and_terminating_unit_at_and_past_0_71_pitch(tmp_path, place, sign, what, d, passed):
    result = centroid.check(build(tmp_path / "cdac.gds", P={"shift": {place: (sign * d, -sign * d)}}))
    key = "0" if what == "bit 0" else "T"
    assert result.arrays["TOPP"].offsets[key] == pytest.approx(2 ** 0.5 * (PITCH / 2 + d) / PITCH)
    assert result.passed is passed
    assert [finding.split(" lies ")[0] for finding in result.findings] == ([] if passed else [f"TOPP: {what}"])


@pytest.mark.parametrize("d, passed", [(792, True), (796, False)])
def test_pair_at_and_past_a_tenth_of_a_pitch(tmp_path, d, passed):
    result = centroid.check(build(tmp_path / "cdac.gds", P={"shift": {TERMINATING: (d, -d)}}))
    figures = result.arrays["TOPP"].offsets
    assert figures["0+T"] == pytest.approx(d / 2 ** 0.5 / PITCH)
    assert figures["0"] < 0.71 and figures["T"] < 0.71
    assert result.passed is passed
    assert [finding.split(" lies ")[0] for finding in result.findings] == (
        [] if passed else ["TOPP: bit 0 with the terminating unit"])


def test_missing_dummy_leaves_a_unit_short_of_a_neighbour(tmp_path):
    result = centroid.check(build(tmp_path / "cdac.gds", P={"drop": [(-1, 5)]}))
    assert not result.passed
    assert result.findings == ["TOPP: the unit at (0.000, 28.000) has 3 neighbours, none left"]
    assert (result.arrays["TOPP"].neighbours, result.arrays["TOPP"].dummies) == (3, 67)


@pytest.mark.parametrize("drop", [[(-1, 0), (0, -1), (16, 8)], [(-1, 8), (16, 15), (15, 16)]])
def test_fewest_neighbours_is_the_worst_unit_in_either_order(tmp_path, drop):
    result = centroid.check(build(tmp_path / "cdac.gds", P={"drop": drop}))
    assert result.arrays["TOPP"].neighbours == 2
    assert sorted(finding.split(" has ")[1][0] for finding in result.findings) == ["2", "3"]


def test_guard_ring_with_a_gap_fails(tmp_path):
    result = centroid.check(build(tmp_path / "cdac.gds", N={"gap": True}))
    assert (result.arrays["TOPN"].ring, result.arrays["TOPP"].ring) == (False, True)
    assert result.findings == ["TOPN: no closed guard ring of tap encloses the array's units and dummies"]


@pytest.mark.parametrize("bad, good", [("P", "N"), ("N", "P")])
def test_only_the_bad_array_is_named(tmp_path, bad, good):
    result = centroid.check(build(tmp_path / "cdac.gds", **{bad: {"drop": [(3, 16)], "gap": True}}))
    assert not result.passed
    assert len(result.findings) == 2
    assert all(finding.startswith(f"TOP{bad}: ") for finding in result.findings)
    assert (result.arrays[f"TOP{good}"].neighbours, result.arrays[f"TOP{good}"].ring) == (4, True)
    assert (result.arrays[f"TOP{bad}"].neighbours, result.arrays[f"TOP{bad}"].ring) == (3, False)


@pytest.mark.parametrize("side, missing", [("P", "TOPN"), ("N", "TOPP")])
def test_a_missing_array_fails(tmp_path, side, missing):
    result = centroid.check(build(tmp_path / "cdac.gds", sides=(side,)))
    assert result.findings == [f"{missing}: no array has its top plate on {missing}"]


def test_bit_line_of_the_other_side_fails(tmp_path):
    result = centroid.check(build(tmp_path / "cdac.gds", P={"nets": {(0, 0): "BN7A"}}))
    assert result.findings == [
        "TOPP: bottom plate on net BN7A, not a bit line of this array or VREFN: 1 unit, first at (0.000, 0.000)"]


def test_bit_without_units_fails(tmp_path):
    result = centroid.check(build(tmp_path / "cdac.gds", P={"nets": {(7, 7): "BP2", (8, 8): "BP2"}}))
    assert "1" not in result.arrays["TOPP"].offsets
    assert result.findings == ["TOPP: no unit of bit 1"]


def test_unit_off_the_grid_is_an_error(tmp_path):
    path = build(tmp_path / "cdac.gds", P={"shift": {(4, 4): (0, 1500)}})
    with pytest.raises(BrusarError, match=r"cdac.gds: TOPP: the unit at \(22.400, 23.900\) um is 0.27 pitch off"):
        centroid.check(path)


def test_unreadable_inputs_are_errors(tmp_path, clean):
    (tmp_path / "empty.gds").write_bytes(b"")
    (tmp_path / "garbled.gds").write_text("not a stream\n")
    (tmp_path / "cut.gds").write_bytes(clean.read_bytes()[:5000])
    bare = Drawing()
    bare.box("met1", 0, 0, 1000, 1000)
    bare.write(tmp_path / "bare.gds")
    cases = {"nothing.gds": "GDS not found", "empty.gds": "empty file", "garbled.gds": "not a GDS file",
             "cut.gds": "not a readable GDS", "bare.gds": "cell cdac holds no capacitor array"}
    for name, message in cases.items():
        with pytest.raises(BrusarError, match=f"{name}: {message}"):
            centroid.check(tmp_path / name)
    with pytest.raises(BrusarError, match=r"cdac.gds: no cell top \(top cells: cdac\)"):
        centroid.check(clean, cell="top")


def test_command_prints_figures_and_a_verdict(tmp_path, clean, capsys):
    assert centroid.main([str(clean)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "centroid: pass"

    assert centroid.main([str(build(tmp_path / "cdac.gds", P={"gap": True}))]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["TOPP: no closed guard ring of tap encloses the array's units and dummies", "centroid: fail"]

    assert centroid.main([str(tmp_path / "nothing.gds")]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == f"centroid: error: {tmp_path / 'nothing.gds'}: GDS not found\n"


def test_module_runs_from_the_command_line(clean):
    run = subprocess.run([sys.executable, "-m", "brusar.layout.centroid", str(clean), "--cell", "cdac"],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[-1] == "centroid: pass"


def test_generated_cdac_passes(tmp_path):
    out = generator.write(ROOT / "cells" / "cdac.sizes.toml", tmp_path / "cdac.gds")
    result = centroid.check(out)
    assert result.passed, result.findings
    assert list(result.arrays) == ["TOPP", "TOPN"]
