import math

import numpy as np
import pytest

from brusar import lookup
from brusar.lookup import TableError

UT = 0.025852
SLOPE = 1.3
LEAK = 1e-9  # A/um, a floor that gives gm/ID a peak inside the VGS range
AXES = {"l": np.array([0.2, 0.3, 0.5, 1.0]), "vgs": np.round(np.arange(0.0, 1.2001, 0.025), 6),
        "vds": np.array([0.1, 0.3, 0.6, 1.2]), "vsb": np.array([0.0, 0.3])}
META = {"kit": "sky130", "device": "synthetic", "corner": "tt", "temp": 27.0, "w": 4.0, "grid": "full",
        "bin_edges": [0.4], "bin_margin": 0.005}


def threshold(l, vsb):
    return 0.4 + 0.1 * vsb - 0.01 / l


def current(l, vgs, vds, vsb):
    x = (vgs - threshold(l, vsb)) / (SLOPE * UT)
    return 1e-6 / l * np.log1p(np.exp(x / 2)) ** 2 * (1 - np.exp(-vds / UT)) * (1 + 0.05 * vds) + LEAK


def transconductance(l, vgs, vds, vsb):
    x = (vgs - threshold(l, vsb)) / (SLOPE * UT)
    half = np.exp(x / 2)
    return 1e-6 / l * np.log1p(half) * half / (1 + half) / (SLOPE * UT) * (1 - np.exp(-vds / UT)) * (1 + 0.05 * vds)


def synthetic():
    l, vgs, vds, vsb = np.meshgrid(*(AXES[name] for name in lookup.AXES), indexing="ij")
    gm = transconductance(l, vgs, vds, vsb)
    kt4 = 4 * lookup.BOLTZMANN * 300.15
    return {"id": current(l, vgs, vds, vsb), "gm": gm, "gds": 0.05 * gm + 1e-12, "gmb": 0.2 * gm,
            "vth": threshold(l, vsb) + 0 * vgs, "cgg": 2e-15 + 0 * l, "cgs": 1.5e-15 + 0 * l, "cgd": 3e-16 + 0 * l,
            "cdd": 4e-16 + 0 * l, "sid": kt4 * 0.8 * gm + 1e-30}


@pytest.fixture
def table_path(tmp_path):
    return lookup.save(tmp_path / "synthetic.npz", META, AXES, synthetic())


def test_interpolation_off_the_grid_matches_the_model(table_path):
    table = lookup.load(table_path)
    for point in [(0.41, 0.4125, 0.45, 0.15), (0.25, 0.7125, 0.9, 0.05), (0.7, 0.3375, 0.2, 0.25)]:
        assert table.at("id", *point) == pytest.approx(current(*point), rel=0.01)
        assert table.at("gm", *point) == pytest.approx(transconductance(*point), rel=0.01)


def test_a_grid_point_is_returned_as_stored(table_path):
    table = lookup.load(table_path)
    assert table.at("id", 0.3, 0.5, 0.6, 0.0) == pytest.approx(current(0.3, 0.5, 0.6, 0.0), rel=1e-9)


def test_derived_figures_by_hand(table_path):
    table = lookup.load(table_path)
    gm = table.at("gm", 0.5, 0.6, 0.6, 0.0)
    assert table.at("ft", 0.5, 0.6, 0.6, 0.0) == pytest.approx(gm / (2 * math.pi * 2e-15), rel=1e-9)
    assert table.at("gamma", 0.5, 0.6, 0.6, 0.0) == pytest.approx(0.8, rel=1e-6)
    assert table.at("gm_id", 0.5, 0.6, 0.6, 0.0) == pytest.approx(gm / current(0.5, 0.6, 0.6, 0.0), rel=1e-9)


@pytest.mark.parametrize("where, message", [
    ({"l": 1.0001}, "l = 1.0001 um is outside the table's 0.2 to 1 um"),
    ({"l": 0.1999}, "l = 0.1999 um is outside"),
    ({"vgs": 1.2001}, "vgs = 1.2001 V is outside"),
    ({"vgs": -0.0001}, "vgs = -0.0001 V is outside"),
    ({"vds": 0.0999}, "vds = 0.0999 V is outside"),
    ({"vsb": 0.3001}, "vsb = 0.3001 V is outside"),
])
def test_a_query_just_outside_the_grid_fails(table_path, where, message):
    point = dict({"l": 0.5, "vgs": 0.6, "vds": 0.6, "vsb": 0.0}, **where)
    with pytest.raises(TableError, match=message):
        lookup.load(table_path).at("id", **point)


def test_the_grid_edges_themselves_answer(table_path):
    table = lookup.load(table_path)
    assert table.at("id", 1.0, 1.2, 1.2, 0.3) > 0
    assert table.at("id", 0.2, 0.0, 0.1, 0.0) > 0


def test_a_length_at_a_bin_edge_fails_and_one_grid_step_away_answers(table_path):
    table = lookup.load(table_path)
    with pytest.raises(TableError, match="within 0.005 um of the model bin edge 0.4 um"):
        table.at("id", 0.4, 0.6, 0.6, 0.0)
    with pytest.raises(TableError, match="bin edge"):
        table.at("id", 0.4049, 0.6, 0.6, 0.0)
    assert table.at("id", 0.395, 0.6, 0.6, 0.0) > 0
    assert table.at("id", 0.405, 0.6, 0.6, 0.0) > 0


def test_vgs_for_a_gm_id_takes_the_strong_inversion_side(table_path):
    table = lookup.load(table_path)
    vgs = np.round(np.arange(0.0, 1.2001, 0.001), 6)
    curve = table.curve("gm_id", 0.5, vgs, 0.6, 0.0)
    peak = int(np.argmax(curve))
    assert 0 < peak < len(vgs) - 1
    # a gm/ID found on both sides of the peak
    target = 0.5 * curve[peak]
    assert curve[0] < target
    found = table.vgs_for(target, 0.5, 0.6, 0.0)
    assert found > vgs[peak]
    assert table.at("gm_id", 0.5, found, 0.6, 0.0) == pytest.approx(target, rel=1e-3)
    assert table.at_gm_id("id", target, 0.5, 0.6) == pytest.approx(table.at("id", 0.5, found, 0.6), rel=1e-9)


def test_a_gm_id_above_the_peak_or_below_the_least_fails(table_path):
    table = lookup.load(table_path)
    with pytest.raises(TableError, match="is above the largest"):
        table.vgs_for(60.0, 0.5, 0.6, 0.0)
    with pytest.raises(TableError, match="is below the least"):
        table.vgs_for(0.5, 0.5, 0.6, 0.0)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="table not found; make it with brusar tables"):
        lookup.load(tmp_path / "none.npz")


def test_a_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"PK\x03\x04 this is not a table" * 10)
    with pytest.raises(TableError, match="garbled.npz: not a readable table"):
        lookup.load(path)


def test_a_truncated_table_fails(table_path, tmp_path):
    path = tmp_path / "truncated.npz"
    path.write_bytes(table_path.read_bytes()[: table_path.stat().st_size // 2])
    with pytest.raises(TableError, match="truncated.npz: not a readable table"):
        lookup.load(path)


def test_a_table_without_a_figure_fails(tmp_path):
    path = tmp_path / "short.npz"
    figures = synthetic()
    arrays = {name: AXES[name] for name in lookup.AXES}
    arrays.update({name: values for name, values in figures.items() if name != "gm"})
    arrays["meta"] = np.array('{"format": "brusar-table-1"}')
    np.savez(path, **arrays)
    with pytest.raises(TableError, match="short.npz: the table has no gm"):
        lookup.load(path)


def test_a_table_of_another_format_fails(tmp_path):
    path = lookup.save(tmp_path / "table.npz", META, AXES, synthetic())
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files}
    arrays["meta"] = np.array(str(arrays["meta"]).replace("brusar-table-1", "brusar-table-0"))
    np.savez(tmp_path / "old.npz", **arrays)
    with pytest.raises(TableError, match="format is 'brusar-table-0'"):
        lookup.load(tmp_path / "old.npz")


def test_a_table_with_a_value_that_is_not_finite_is_not_written(tmp_path):
    figures = synthetic()
    figures["gm"][1, 2, 3, 0] = np.nan
    with pytest.raises(TableError, match="gm holds a value that is not finite"):
        lookup.save(tmp_path / "bad.npz", META, AXES, figures)
    assert list(tmp_path.iterdir()) == []


def test_a_missing_noise_value_fails_only_where_it_is_used(tmp_path):
    figures = synthetic()
    figures["sid"][3, -1, 0, 0] = np.nan
    table = lookup.load(lookup.save(tmp_path / "hole.npz", META, AXES, figures))
    with pytest.raises(TableError, match="sid has no value at L = 1 um, VGS = 1.19 V"):
        table.at("sid", 1.0, 1.19, 0.11, 0.0)
    with pytest.raises(TableError, match="gamma has no value"):
        table.at("gamma", 1.0, 1.19, 0.11, 0.0)
    assert table.at("sid", 0.5, 0.6, 0.6, 0.0) > 0
    assert table.at("id", 1.0, 1.19, 0.11, 0.0) > 0


def test_an_unknown_figure_fails(table_path):
    with pytest.raises(TableError, match="no figure 'beta'"):
        lookup.load(table_path).at("beta", 0.5, 0.6, 0.6)
