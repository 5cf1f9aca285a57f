import dataclasses
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from brusar import cli, equations, lookup, ngspice, spec, tablecheck, tables
from brusar.errors import BrusarError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "sar8_1v2.toml"
REDUCED = ROOT / "build" / "tables" / "sky130" / "reduced"
SMALL = {"lengths": (0.35, 0.7), "vgs": (0.4, 0.425), "vds": (0.3, 0.6), "vsb": (0.0, 0.2)}


def small(name):
    return dataclasses.replace(tables.devices("sky130")[name], **SMALL)


@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """A copy of the kit tables that a test may change."""
    folder = tmp_path / "kits"
    shutil.copytree(ngspice.KITS, folder)
    monkeypatch.setattr(ngspice, "KITS", folder)
    return folder / "sky130.toml"


# KIT TABLE

def test_the_kit_table_gives_five_devices_with_25_mv_steps():
    found = tables.devices("sky130")
    assert list(found) == ["nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt", "nfet_01v8", "pfet_01v8"]
    for device in found.values():
        assert device.vgs[1] - device.vgs[0] == pytest.approx(0.025)
    assert found["nfet_03v3_nvt"].vgs[0] < 0
    assert found["nfet_03v3_nvt"].lengths[0] == 0.5
    assert found["pfet_01v8_lvt"].polarity == -1
    # the bootstrapped switch's source rises to VDD at ff, 1.26 V, so its table reaches past it
    for name in ("nfet_01v8", "pfet_01v8"):
        assert found[name].lengths[0] == 0.15 and found[name].lengths[-1] == 20.0
        assert found[name].vsb[-1] >= 1.5


def test_the_reduced_grid_is_a_subset_of_the_full_one():
    full, reduced = tables.devices("sky130"), tables.devices("sky130", "reduced")
    for name, device in reduced.items():
        for axis in ("lengths", "vgs", "vds", "vsb"):
            assert set(getattr(device, axis)) <= set(getattr(full[name], axis))


def reduced_vsb(kit_copy, value):
    """The kit table with its reduced.vsb line replaced."""
    text = kit_copy.read_text()
    line = next(line for line in text.splitlines() if line.startswith("vsb = ") and "nfet_01v8 =" in line)
    kit_copy.write_text(text.replace(line, f"vsb = {value}"))


def test_the_reduced_vsb_may_be_one_list_for_every_device(kit_copy):
    reduced_vsb(kit_copy, "[0.0, 0.2]")
    assert {device.vsb for device in tables.devices("sky130", "reduced").values()} == {(0.0, 0.2)}


def test_the_reduced_vsb_may_be_a_table_by_device(kit_copy):
    reduced_vsb(kit_copy, "{ nfet_01v8_lvt = [0.0, 0.2], pfet_01v8_lvt = [0.0, 0.4], nfet_03v3_nvt = [0.0, 0.2], "
                          "nfet_01v8 = [0.0, 0.6, 1.5], pfet_01v8 = [0.2, 0.4] }")
    found = tables.devices("sky130", "reduced")
    assert found["nfet_01v8"].vsb == (0.0, 0.6, 1.5)
    assert found["pfet_01v8_lvt"].vsb == (0.0, 0.4)
    assert found["pfet_01v8"].vsb == (0.2, 0.4)
    # the full grid does not read it
    assert tables.devices("sky130")["pfet_01v8"].vsb[-1] == 1.5


def test_the_kit_table_gives_the_switch_its_body_effect_on_the_reduced_grid():
    found = tables.devices("sky130", "reduced")
    assert found["nfet_01v8"].vsb == tables.devices("sky130")["nfet_01v8"].vsb
    assert found["nfet_01v8"].lengths[0] == 0.15
    assert found["nfet_01v8_lvt"].vsb == (0.0, 0.2)


def test_a_reduced_vsb_table_without_a_device_fails(kit_copy):
    reduced_vsb(kit_copy, "{ nfet_01v8_lvt = [0.0, 0.2], pfet_01v8_lvt = [0.0, 0.2], nfet_03v3_nvt = [0.0, 0.2], "
                          "nfet_01v8 = [0.0, 1.5] }")
    with pytest.raises(BrusarError, match=r"sky130.toml: reduced.vsb.pfet_01v8 is missing"):
        tables.devices("sky130", "reduced")
    # the full grid does not need it
    assert "pfet_01v8" in tables.devices("sky130")


def test_a_reduced_vsb_entry_that_is_not_a_list_fails(kit_copy):
    reduced_vsb(kit_copy, "{ nfet_01v8_lvt = [0.0, 0.2], pfet_01v8_lvt = [0.0, 0.2], nfet_03v3_nvt = 0.2, "
                          "nfet_01v8 = [0.0, 1.5], pfet_01v8 = [0.0, 0.2] }")
    with pytest.raises(BrusarError, match=r"reduced.vsb.nfet_03v3_nvt must be a list of numbers"):
        tables.devices("sky130", "reduced")


def test_a_reduced_vsb_table_that_names_no_device_fails(kit_copy):
    reduced_vsb(kit_copy, "{ nfet_01v8_lvt = [0.0, 0.2], pfet_01v8_lvt = [0.0, 0.2], nfet_03v3_nvt = [0.0, 0.2], "
                          "nfet_01v8 = [0.0, 1.5], pfet_01v8 = [0.0, 0.2], nfet_01v8_hvt = [0.0] }")
    with pytest.raises(BrusarError, match=r"reduced.vsb.nfet_01v8_hvt names no device of the kit table"):
        tables.devices("sky130", "reduced")


@pytest.mark.parametrize("value, where", [("[0.0, 0.25]", "reduced.vsb"),
                                          ("{ nfet_01v8_lvt = [0.0, 0.2], pfet_01v8_lvt = [0.0, 0.2], "
                                           "nfet_03v3_nvt = [0.0, 0.2], nfet_01v8 = [0.0, 1.4], "
                                           "pfet_01v8 = [0.0, 0.2] }", "reduced.vsb.nfet_01v8")])
def test_a_stray_reduced_value_fails(kit_copy, value, where):
    reduced_vsb(kit_copy, value)
    with pytest.raises(BrusarError, match=rf"sky130.toml: {re.escape(where)}: (0.25|1.4) is not a line of the full grid"):
        tables.devices("sky130", "reduced")


def test_a_length_at_a_bin_edge_fails(kit_copy):
    kit_copy.write_text(kit_copy.read_text().replace("[0.5, 0.53, 0.56, 0.595, 0.605,", "[0.5, 0.53, 0.56, 0.598, 0.605,"))
    with pytest.raises(BrusarError, match=r"devices.nfet_03v3_nvt: L = 0.598 um lies within 0.005 um of the bin edge 0.6"):
        tables.devices("sky130")


def test_a_missing_device_key_names_the_file_and_key(kit_copy):
    kit_copy.write_text(kit_copy.read_text().replace('polarity = "p"\n', ""))
    with pytest.raises(BrusarError, match=r"sky130.toml: devices.pfet_01v8_lvt.polarity is missing"):
        tables.devices("sky130")


def test_a_coarse_vgs_step_fails(kit_copy):
    kit_copy.write_text(kit_copy.read_text().replace("vgs_step = 0.025", "vgs_step = 0.05", 1))
    with pytest.raises(BrusarError, match=r"vgs_step must lie in \(0, 0.025\]"):
        tables.devices("sky130")


def test_an_unknown_grid_fails():
    with pytest.raises(BrusarError, match="grid 'coarse' is not one of"):
        tables.devices("sky130", "coarse")


# BAD INPUT

def test_an_unknown_device_lists_the_known_ones():
    with pytest.raises(BrusarError, match="unknown device 'nfet_05v0'; the sky130 kit table has nfet_01v8_lvt, pfet_01v8_lvt"):
        tables.plan(spec.read(SPEC), ["nfet_05v0"])


def test_the_kit_nokit_fails():
    with pytest.raises(BrusarError, match="kit 'nokit' is not one of"):
        tables.plan(dataclasses.replace(spec.read(SPEC), kit="nokit"))


def test_a_corner_without_a_library_section_fails():
    with pytest.raises(BrusarError, match=r"has no section nocorner; it has tt, sf, ff"):
        tables.plan(spec.read(SPEC), corner_names=["nocorner"])


def test_a_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BrusarError, match="PDK_ROOT is not set"):
        tables.plan(spec.read(SPEC))


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BrusarError, match="ngspice is not on PATH"):
        tables.build([tables.Run(small("nfet_01v8_lvt"), "tt", 27.0)], tmp_path, jobs=1, progress=False)


def test_the_command_names_an_unknown_device(capsys):
    assert cli.main(["tables", "--spec", str(SPEC), "--devices", "nfet_01v8_lvt,nokit_fet"]) == 2
    assert "unknown device 'nokit_fet'" in capsys.readouterr().err


def test_an_empty_list_entry_fails(capsys):
    assert cli.main(["tables", "--spec", str(SPEC), "--corners", "tt,,ss"]) == 2
    assert "--corners 'tt,,ss' has an empty entry" in capsys.readouterr().err


def test_runs_take_each_corner_at_its_own_temperature_or_at_each_of_temps():
    chip = spec.read(SPEC)
    runs = tables.plan(chip, ["nfet_01v8_lvt"])
    assert [(run.corner, run.temp) for run in runs] == [("tt", 27.0), ("ss", 110.0), ("ff", -40.0)]
    runs = tables.plan(chip, ["nfet_01v8_lvt"], ["tt", "sf"], [-40, 110])
    assert [run.stem for run in runs] == ["tt_-40C", "tt_110C", "sf_-40C", "sf_110C"]


# PARSING

def sweep_text(device, skip=None, extra=""):
    lines = []
    for l in device.lengths:
        for b in device.vsb:
            for d in device.vds:
                for g in device.vgs:
                    key = (tables._value(l), tables._value(-device.polarity * b), tables._value(device.polarity * d),
                           tables._value(device.polarity * g))
                    if key == skip:
                        continue
                    lines.append(f"op {' '.join(key)} {2e-6 * l} 1e-5 1e-7 2e-6 0.45 1.5e-12")
                    lines.append(f"ac {' '.join(key)} 4e-15 3e-15 1e-15 1.2e-15")
    return "\n".join(lines) + "\n" + extra


def test_a_sweep_is_parsed_per_um_with_p_signs():
    device = small("pfet_01v8_lvt")
    axes, figures = tables.parse_sweep(sweep_text(device), device, "deck")
    assert list(axes["vgs"]) == [0.4, 0.425]
    assert figures["id"][1, 0, 0, 0] == pytest.approx(2e-6 * 0.7 / 4)
    assert figures["sid"][0, 0, 0, 0] == pytest.approx(1.5e-12 ** 2 / 4)
    assert figures["cgg"][0, 0, 0, 0] == pytest.approx(1e-15)
    assert figures["vth"][0, 0, 0, 0] == 0.45


def test_a_missing_point_fails():
    device = small("nfet_01v8_lvt")
    with pytest.raises(BrusarError, match=r"deck: no op line for L = 0.7, VGS = 0.425, VDS = 0.6, VSB = 0.2"):
        tables.parse_sweep(sweep_text(device, skip=("0.7", "-0.2", "0.6", "0.425")), device, "deck")


def test_a_point_printed_twice_fails():
    device = small("nfet_01v8_lvt")
    with pytest.raises(BrusarError, match=r"deck, line 33: the point is printed twice"):
        tables.parse_sweep(sweep_text(device, extra="op 0.35 0 0.3 0.4 1 1 1 1 1 1\n"), device, "deck")


@pytest.mark.parametrize("line", ["op 0.35 0 0.3 0.4 1e-6 1e-5 1e-7 2e-6 0.45",
                                  "op 0.35 0 0.3 0.4 1e-6 1e-5 1e-7 2e-6 0.4x5 1e-12",
                                  "op 0.35 0 0.3 0.4 1e-6 NAN 1e-7 2e-6 0.45 1e-12",
                                  "ac 0.35 0 0.3 0.4 4e-15 3e-15 inf 1e-15",
                                  "op 0.35 0 0.3 0.9 1e-6 1e-5 1e-7 2e-6 0.45 1e-12"])
def test_a_garbled_line_fails(line):
    device = small("nfet_01v8_lvt")
    text = line + "\n" + sweep_text(device)
    with pytest.raises(BrusarError, match=r"deck, line 1: unparsed (op|ac) line"):
        tables.parse_sweep(text, device, "deck")


def test_a_noise_value_the_model_could_not_give_is_kept_as_missing():
    device = small("nfet_01v8_lvt")
    text = sweep_text(device).replace("op 0.7 -0.2 0.6 0.425 1.4e-06 1e-5 1e-7 2e-6 0.45 1.5e-12",
                                      "op 0.7 -0.2 0.6 0.425 1.4e-06 1e-5 1e-7 2e-6 0.45 -NAN")
    axes, figures = tables.parse_sweep(text, device, "deck")
    assert np.isnan(figures["sid"][1, 1, 1, 1])
    assert np.isfinite(figures["sid"][0, 0, 0, 0])


def test_a_garbled_or_missing_mismatch_line_fails():
    device = small("nfet_01v8_lvt")
    lines = [f"mm {g} {s} 0.45 1e-5 1e-4" for g in range(3) for s in range(tables.MISMATCH_SAMPLES)]
    assert tables.parse_mismatch("\n".join(lines), device, "deck").shape == (3, 40, 3)
    with pytest.raises(BrusarError, match="deck: no mm line for geometry 2, sample 39"):
        tables.parse_mismatch("\n".join(lines[:-1]), device, "deck")
    with pytest.raises(BrusarError, match="deck, line 1: unparsed mm line"):
        tables.parse_mismatch("mm 0 0 0.45 1e-5\n" + "\n".join(lines), device, "deck")


# PELGROM

def test_the_fit_returns_the_coefficient_that_made_the_sigmas():
    geometries = [{"w": w, "l": l, "sigma_dvt_mv": 5.0 / math.sqrt(w * l), "sigma_dbeta_pct": 1.0 / math.sqrt(w * l)}
                  for w, l in ((1.5, 0.35), (4.0, 0.7), (8.0, 1.4))]
    result = tables.fit(geometries)
    assert result["avt_mv_um"] == pytest.approx(5.0)
    assert result["abeta_pct_um"] == pytest.approx(1.0)
    assert result["avt_mv_residual"] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(BrusarError, match="two or more geometries"):
        tables.fit(geometries[:1])


def test_pelgrom_takes_a_pair_as_root_two_single_devices():
    device = small("nfet_01v8_lvt")
    rng = np.random.default_rng(3)
    values = np.zeros((3, tables.MISMATCH_SAMPLES, 3))
    for k, (w, l) in enumerate(device.mismatch):
        values[k, :, 0] = 0.45 + rng.normal(0, 0.004 / math.sqrt(w * l), tables.MISMATCH_SAMPLES)
        # the current follows the threshold only, so the current factor does not vary
        values[k, :, 2] = 1e-4
        values[k, :, 1] = 1e-5 - 1e-4 * (values[k, :, 0] - values[k, :, 0].mean())
    result = tables.pelgrom(device, values)
    for entry, samples in zip(result["geometries"], values):
        assert entry["sigma_dvt_mv"] == pytest.approx(1e3 * math.sqrt(2) * np.std(samples[:, 0], ddof=1))
        assert entry["sigma_dbeta_pct"] == pytest.approx(0.0, abs=1e-9)


def test_pair_offset_by_hand():
    # AVT 5 mV um over sqrt(32 x 0.5) = 4 um gives 1.25 mV; Abeta 1 % um gives 0.25 % and 0.25 mV at gm/ID 10
    assert equations.pair_offset(5.0, 1.0, 32.0, 0.5, 10.0) == pytest.approx(math.hypot(1.25, 0.25))
    assert equations.pair_offset(5.0, 0.0, 32.0, 0.5, 10.0) == pytest.approx(1.25)


# ACCURACY HELPERS

def test_worst_picks_the_largest_error_by_magnitude_in_either_order():
    rows = [((0.5, 0.6, 0.6, 0.0), "id", 1.0, 1.0, 0.05), ((0.5, 0.6, 0.6, 0.0), "gm", 1.0, 1.0, -0.08)]
    assert tablecheck.worst(rows)[1] == "gm"
    assert tablecheck.worst(rows[::-1])[1] == "gm"
    with pytest.raises(BrusarError, match="no accuracy rows"):
        tablecheck.worst([])


def test_accuracy_points_lie_between_grid_lines_from_weak_to_strong(tmp_path):
    import test_lookup
    table = lookup.load(lookup.save(tmp_path / "t.npz", test_lookup.META, test_lookup.AXES, test_lookup.synthetic()))
    points = tablecheck.accuracy_points(table)
    assert len(points) == 5
    for point in points:
        for name, value in zip(lookup.AXES, point):
            assert value not in table.axes[name]
            assert table.axes[name][0] < value < table.axes[name][-1]
        assert not 0.395 < point[0] < 0.405
    overdrive = [point[1] - table.at("vth", *point) for point in points]
    assert overdrive == sorted(overdrive)
    with pytest.raises(BrusarError, match="takes 1 to 5 points"):
        tablecheck.accuracy_points(table, 6)


def test_offset_samples_are_read_and_bad_ones_fail(tmp_path):
    path = tmp_path / "results.csv"
    path.write_text("bench,figure,corner,seed,value,verdict\ncomparator_offset,offset_mv,tt,1001,2.0,met\n"
                    "comparator_offset,offset_mv,ss,1001,9.0,met\ncomparator_offset,offset_mv,tt,1002,1.0,met\n")
    assert tablecheck.offset_samples(path) == [2.0, 1.0]
    with pytest.raises(BrusarError, match="no comparator_offset.offset_mv rows at ff"):
        tablecheck.offset_samples(path, "ff")
    path.write_text(path.read_text() + "comparator_offset,offset_mv,tt,1003,two,met\n")
    with pytest.raises(BrusarError, match="results.csv, line 5: value 'two' is not a number"):
        tablecheck.offset_samples(path)
    with pytest.raises(BrusarError, match="not found; run brusar verify comparator first"):
        tablecheck.offset_samples(tmp_path / "none.csv")


def test_a_pelgrom_file_without_a_coefficient_fails(tmp_path):
    path = tmp_path / "tt_27C.pelgrom.toml"
    path.write_text('device = "nfet_01v8_lvt"\navt_mv_um = 7.5\n')
    with pytest.raises(BrusarError, match="abeta_pct_um is missing or not a number"):
        tablecheck.pelgrom_file(path)


# NGSPICE

@pytest.mark.ngspice
def test_a_run_that_errors_names_the_deck_and_loses_nothing(tmp_path):
    good = tables.Run(small("nfet_01v8_lvt"), "tt", 27.0)
    bad = tables.Run(dataclasses.replace(small("nfet_03v3_nvt"), lengths=(0.5, 30.0)), "tt", 27.0)
    kept = bad.table(tmp_path)
    kept.parent.mkdir(parents=True)
    kept.write_bytes(b"an earlier table")
    with pytest.raises(BrusarError, match=r"1 of 4 runs failed: .*sweep\.sp at corner tt, line \d+: "):
        tables.build([good, bad], tmp_path, jobs=2, progress=False)
    assert kept.read_bytes() == b"an earlier table"
    assert lookup.load(good.table(tmp_path)).figures["id"].shape == (2, 2, 2, 2)
    assert (bad.folder(tmp_path) / "tt_27C.pelgrom.toml").is_file()


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt", "nfet_01v8", "pfet_01v8"])
def test_one_point_off_the_grid_agrees_with_ngspice_within_ten_percent(name, tmp_path):
    device = tables.devices("sky130", "reduced")[name]
    run = tables.Run(device, "tt", 27.0)
    table = lookup.load(run.table(ROOT / "build" / "tables"))
    point = tablecheck.accuracy_points(table)[2]
    ngspice.run(tablecheck.point_deck(device, "tt", 27.0, [point]), tmp_path, "points", "tt")
    simulated = tablecheck.parse_points((tmp_path / "points.out").read_text(), 1, device, "points")
    for row in tablecheck.compare(table, [point], simulated):
        assert abs(row[4]) <= tables.ACCURACY_LIMIT, row


@pytest.mark.ngspice
def test_pygmid_reads_the_export_and_agrees_within_one_percent():
    import pygmid

    path = REDUCED / "nfet_01v8_lvt" / "tt_27C.npz"
    table = lookup.load(path)
    theirs = pygmid.Lookup(str(path.with_suffix(".mat")))
    length, vds, gm_id = 0.7, 0.6, 12.0
    ours_vgs = table.vgs_for(gm_id, length, vds, 0.0)
    assert float(theirs.look_up("ID_W", GM_ID=gm_id, L=length, VDS=vds, VSB=0.0)) == \
        pytest.approx(table.at("id", length, ours_vgs, vds, 0.0), rel=0.01)
    assert float(theirs.look_up("GM_ID", VGS=ours_vgs, L=length, VDS=vds, VSB=0.0)) == pytest.approx(gm_id, rel=0.01)


def test_least_takes_the_smaller_value_in_either_order():
    assert tablecheck.least([15.3, 14.9]) == 14.9
    assert tablecheck.least([14.9, 15.3]) == 14.9
    with pytest.raises(BrusarError, match="no values"):
        tablecheck.least([])


def test_a_length_on_a_bin_edge_is_taken_on_both_sides(tmp_path):
    import test_lookup
    table = lookup.load(lookup.save(tmp_path / "t.npz", test_lookup.META, test_lookup.AXES, test_lookup.synthetic()))
    assert tablecheck.bin_sides(table, 0.4) == pytest.approx([0.395, 0.405])
    assert tablecheck.bin_sides(table, 0.5) == [0.5]


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_the_thermal_generator_equals_the_whole_noise_where_flicker_is_negligible(name, tmp_path):
    device = tables.devices("sky130")[name]
    point = (0.6, 0.7, 0.6, 0.0)
    deck = tablecheck.point_deck(device, "tt", 27.0, [point])
    transistor = device.transistor("x0")
    deck = deck.replace("destroy all", f"noise v(out0) vg0 lin 1 1e9 1e9 1\necho whole = $&onoise_spectrum\n"
                                       f"echo flicker = $&onoise.{transistor}.1overf\ndestroy all")
    figures = ngspice.run(deck, tmp_path, "points", "tt", ["whole", "flicker"])
    thermal = tablecheck.parse_points((tmp_path / "points.out").read_text(), 1, device, "points")[0]["sid"]
    assert figures["flicker"] ** 2 < 0.01 * figures["whole"] ** 2
    assert figures["whole"] ** 2 / device.w == pytest.approx(thermal, rel=0.01)


@pytest.mark.ngspice
@pytest.mark.parametrize("name, parameter", [("nfet_01v8_lvt", "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"),
                                             ("pfet_01v8_lvt", "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"),
                                             ("pfet_01v8", "sw_mm_vth0_sky130_fd_pr__pfet_01v8")])
def test_avt_against_the_kits_own_mismatch_parameter(name, parameter):
    # the kit shifts each device's threshold by its parameter over sqrt(WL), so a pair's AVT is sqrt(2) times it
    text = (ngspice.kit_library().parent / "continuous" / "models_global.spice").read_text()
    single = float(re.search(rf"\b{parameter}\s*=\s*([-+0-9.eE]+)", text)[1])
    fit = tablecheck.pelgrom_file(REDUCED / name / "tt_27C.pelgrom.toml")
    assert fit["avt_mv_um"] == pytest.approx(1e3 * math.sqrt(2) * single, rel=0.10)


@pytest.mark.ngspice
def test_the_switch_on_resistance_from_the_table_agrees_with_ngspice_within_ten_percent(tmp_path):
    # the bootstrapped switch at ss: gate VDD = 1.14 V above its source, which sits 1.14 V above the body
    device = tables.devices("sky130", "reduced")["nfet_01v8"]
    run = tables.Run(device, "ss", 110.0)
    table = lookup.load(run.table(ROOT / "build" / "tables"))
    point = (0.15, 1.14, 0.05, 1.14)
    looked_up = 0.05 / table.at("id", *point)            # ohm um
    # one finger of the switch, 4 um, which is also the table's width; a narrower device is not the table's
    # per-um figure (a 1 um nfet_01v8 at ss has 24 to 31 % more R_on W; doc/tables.md, On-resistance)
    ngspice.run(tablecheck.point_deck(device, "ss", 110.0, [point]), tmp_path, "points", "ss")
    simulated = tablecheck.parse_points((tmp_path / "points.out").read_text(), 1, device, "points")[0]
    assert looked_up == pytest.approx(0.05 / simulated["id"], rel=tables.ACCURACY_LIMIT)
    # the body effect is in the table: R_on rises with the source
    assert table.at("id", 0.15, 1.14, 0.05, 0.0) > table.at("id", 0.15, 1.14, 0.05, 0.6) > table.at("id", *point)
