import math
from pathlib import Path

import pytest

from brusar import cdac, cli, netlist, spec
from brusar.errors import BrusarError
from brusar.sizing import cdac as sizing

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "sar8_1v2.toml"


def changed_spec(tmp_path, old, new):
    text = SPEC.read_text()
    assert old in text
    path = tmp_path / "chip.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def fails_to_read(path, text, reader, message):
    path.write_text(text)
    with pytest.raises(BrusarError, match=message) as caught:
        reader(path)
    assert str(path) in str(caught.value)


def test_the_parasitic_budget_sets_the_unit():
    # 150 fF / 0.05 = 3 pF, 11.72 fF a unit, sqrt(11.72 / 2) - 0.15 = 2.271 um, 2.30 on the grid
    result = sizing.size(spec.read(SPEC))
    assert result.bounds["parasitic"] == pytest.approx(2.271, abs=1e-3)
    assert result.side == pytest.approx(2.30)
    assert result.unit_f == pytest.approx(2e-15 * 2.45 ** 2)
    assert result.cs_f == pytest.approx(256 * 2e-15 * 2.45 ** 2)
    assert result.sigma_dnl_lsb == pytest.approx(math.sqrt(255 / 2) * 0.0047 / 2.45, rel=1e-6)


def test_matching_sets_the_unit_when_the_margin_is_large(tmp_path):
    # sigma_unit = 0.5 / 100 / sqrt(127.5) = 4.428e-4, so (w + 0.15) = 0.0047 / 4.428e-4 = 10.61 um
    path = changed_spec(tmp_path, "dnl_sigmas = 4.0", "dnl_sigmas = 100.0")
    result = sizing.size(spec.read(path))
    assert result.bounds["matching"] == pytest.approx(10.464, abs=2e-3)
    assert result.side == pytest.approx(10.5)


def test_extracted_coupling_can_set_the_unit(tmp_path):
    # bit 7's lines 3 fF over the lower bits: 3 fF / 0.15 = 20 fF, sqrt(10) - 0.15 = 3.012 um
    netlist = extracted_array(tmp_path / "cdac.spice", 0.0)
    netlist.write_text(netlist.read_text() + "C1 TOPP BP7A 3f\nC2 TOPN BN0 0.1f\nC3 BP7A VSS 1p\n")
    result = sizing.size(spec.read(SPEC), netlist)
    assert result.bounds["coupling"] == pytest.approx(math.sqrt(10) - 0.15, abs=1e-3)
    assert result.side == pytest.approx(3.05)
    assert result.carry_units["P"] == pytest.approx(3e-15 / result.unit_f)


def extracted_array(path, own_fraction):
    """Both arrays of 2.3 um units, with a parasitic from each top plate to VSS of own_fraction of Cs."""
    cs = 256 * 2e-15 * 2.45 ** 2
    lines = [f"X{side}{k} TOP{side} B{side}5 sky130_fd_pr__cap_mim_m3_1 l=2.3 w=2.3" for side in "PN" for k in range(256)]
    lines += [f"C{side} TOP{side} VSS {own_fraction * cs:.6e}" for side in "PN"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_arrays_own_parasitic_takes_its_share_of_the_budget(tmp_path):
    # 1 % of Cs drawn leaves 4 %: 150 fF / 0.04 = 3.75 pF, 14.65 fF a unit, sqrt(7.324) - 0.15 = 2.556 um
    result = sizing.size(spec.read(SPEC), extracted_array(tmp_path / "cdac.spice", 0.01))
    assert result.own_parasitic == pytest.approx(0.01)
    assert result.bounds["parasitic"] == pytest.approx(2.556, abs=1e-3)
    assert result.side == pytest.approx(2.6)
    assert result.cp_f == pytest.approx(150e-15 + 0.01 * result.cs_f)


def test_an_array_that_spends_the_whole_budget_fails(tmp_path):
    with pytest.raises(BrusarError, match="5.01 % of Cs, the whole budget of 5 %"):
        sizing.size(spec.read(SPEC), extracted_array(tmp_path / "cdac.spice", 0.0501))


def test_the_larger_own_parasitic_of_the_two_sides_counts(tmp_path):
    path = extracted_array(tmp_path / "cdac.spice", 0.01)
    for first, second in (("P", "N"), ("N", "P")):
        text = path.read_text().replace(f"C{first} TOP{first} VSS", f"C{first} TOP{first} VREFN")
        lopsided = tmp_path / f"lopsided_{first}.spice"
        lopsided.write_text(text + f"C{second}2 TOP{second} TOP{first} {0.01 * 256 * 2e-15 * 2.45 ** 2:.6e}\n")
        assert sizing.read_extracted(lopsided).parasitic[second] == pytest.approx(2 * 0.01 * 256 * 2e-15 * 2.45 ** 2)
        assert sizing.size(spec.read(SPEC), lopsided).own_parasitic == pytest.approx(0.02)


def test_coupling_is_read_per_side_and_bit(tmp_path):
    netlist = tmp_path / "cdac.spice"
    netlist.write_text("C1 TOPP BP7A 1e-15\nC2 BP7B TOPP 2f\nC3 TOPP BN7A 5f\nC4 TOPN BN0 0.5f\n"
                       "XC1 TOPP BP0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n")
    found = sizing.coupling(netlist)
    assert found["P"][7] == pytest.approx(3e-15)
    assert found["P"][0] == 0.0
    assert found["N"][0] == pytest.approx(0.5e-15)
    assert found["N"][7] == 0.0


@pytest.mark.parametrize("text, message", [
    ("C1 TOPP BP7A three\n", "line 1: 'three' is not a capacitance"),
    ("C1 TOPP\n", "line 1: a capacitor needs two nodes"),
    ("XC1 TOPP BP0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n", "no capacitor found"),
])
def test_a_garbled_extracted_netlist_fails(tmp_path, text, message):
    fails_to_read(tmp_path / "cdac.spice", text, sizing.coupling, message)


def test_a_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(BrusarError, match="extracted netlist not found"):
        sizing.coupling(tmp_path / "cdac.spice")


@pytest.mark.parametrize("old, new, message", [
    ("grid_um = 0.05", "grid_um = 0.05\nunit_um = 2", "cdac.unit_um is not a known key"),
    ("carry_units = 0.15", "carry_units = \"0.15\"", "cdac.carry_units = '0.15' is not a number"),
    ("parasitic_fraction = 0.05", "parasitic_fraction = -0.05", "cdac.parasitic_fraction = -0.05 must be"),
    ("ktc_noise_lsb = 0.05 ", "# ", "cdac.ktc_noise_lsb is missing"),
])
def test_bad_cdac_keys_are_named(tmp_path, old, new, message):
    path = changed_spec(tmp_path, old, new)
    with pytest.raises(BrusarError, match=message) as caught:
        spec.read(path)
    assert str(path) in str(caught.value)


def test_a_spec_without_cdac_inputs_cannot_size(tmp_path):
    text = SPEC.read_text()
    path = tmp_path / "chip.toml"
    path.write_text(text[:text.index("# CDAC DESIGN INPUTS")])
    with pytest.raises(BrusarError, match="the table cdac is missing"):
        sizing.size(spec.read(path))


def test_the_command_writes_the_table_and_netlist(tmp_path, monkeypatch, capsys):
    (tmp_path / "cells").mkdir()
    (tmp_path / "specs").mkdir()
    (tmp_path / "specs" / "sar8_1v2.toml").write_text(SPEC.read_text())
    monkeypatch.chdir(tmp_path)
    assert cli.main(["size", "cdac", "--spec", "specs/sar8_1v2.toml"]) == 0
    printed = capsys.readouterr().out
    for words in ("unit", "Cs per side", "DNL at 127/128", "reference charge", "carry, extracted not evaluated"):
        assert words in printed
    table = (tmp_path / "cells" / "cdac.sizes.toml").read_text()
    assert table.splitlines()[0] == "# written by `brusar size cdac --spec specs/sar8_1v2.toml`"
    assert cdac.read_sizes(tmp_path / "cells" / "cdac.sizes.toml") == {"w": 2.3, "l": 2.3}
    netlist = (tmp_path / "cells" / "cdac.spice").read_text()
    assert netlist.splitlines()[0].startswith("* written by `brusar size cdac --spec specs/sar8_1v2.toml`")
    assert netlist.count(" TOPP BP7A ") == 32
    assert netlist.count("sky130_fd_pr__cap_mim_m3_1 W=2.3 L=2.3") == 2 * (256 + 68)
    assert " m=" not in netlist.lower()


def test_the_table_names_the_extracted_netlist_it_read(tmp_path, monkeypatch, capsys):
    (tmp_path / "cells").mkdir()
    netlist = extracted_array(tmp_path / "cdac.spice", 0.0)
    netlist.write_text(netlist.read_text() + "C1 TOPP BP7A 0.5f\n")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["size", "cdac", "--spec", str(SPEC), "--extracted", "cdac.spice"]) == 0
    assert "carry, extracted P 0.0416 units, N 0.0000 units" in capsys.readouterr().out
    first = (tmp_path / "cells" / "cdac.sizes.toml").read_text().splitlines()[0]
    assert first == f"# written by `brusar size cdac --spec {SPEC} --extracted cdac.spice`"


def test_a_missing_spec_file_is_named(tmp_path, capsys):
    assert cli.main(["size", "cdac", "--spec", str(tmp_path / "chip.toml")]) == 2
    assert "chip.toml: spec file not found" in capsys.readouterr().err


def test_the_committed_netlist_is_the_table_rendered():
    table = ROOT / "cells" / "cdac.sizes.toml"
    assert netlist.render("cdac", table) == (ROOT / "cells" / "cdac.spice").read_text()


@pytest.mark.parametrize("text, message", [
    ("[unit]\nmodel = \"sky130_fd_pr__cap_mim_m3_1\"\nw = 0.5\nl = 2\n", "unit.w = 0.5 must be"),
    ("[unit]\nmodel = \"nokit_cap\"\nw = 2\nl = 2\n", "unit.model = 'nokit_cap'"),
    ("[unit]\nmodel = \"sky130_fd_pr__cap_mim_m3_1\"\nw = 2\n", "unit.l = None must be"),
    ("[unit]\nmodel = \"sky130_fd_pr__cap_mim_m3_1\"\nw = 2\nl = 2\npitch = 4\n", "unit.pitch is not a size key"),
    ("[units]\n", "units is not a size key"),
    ("[unit\n", "not valid TOML"),
])
def test_a_bad_size_table_is_named(tmp_path, text, message):
    fails_to_read(tmp_path / "cdac.sizes.toml", text, cdac.read_sizes, message)


def test_a_table_without_its_command_line_fails(tmp_path):
    path = tmp_path / "cdac.sizes.toml"
    path.write_text("[unit]\n")
    with pytest.raises(BrusarError, match="first line must name the command"):
        cdac.written_by(path)


def test_the_placement_holds_every_group():
    found = cdac.counts(cdac.placement())
    assert found == {**{group.name: group.units for group in cdac.GROUPS}, cdac.TERMINATION: 1}


def test_an_extracted_netlist_with_one_array_fails(tmp_path):
    netlist = extracted_array(tmp_path / "cdac.spice", 0.01)
    netlist.write_text("\n".join(line for line in netlist.read_text().splitlines() if "TOPN" not in line) + "\n")
    with pytest.raises(BrusarError, match="a top plate without MIM units"):
        sizing.size(spec.read(SPEC), netlist)


def test_a_mim_unit_without_its_size_fails(tmp_path):
    netlist = tmp_path / "cdac.spice"
    netlist.write_text("X1 TOPP BP0 sky130_fd_pr__cap_mim_m3_1 w=2.3\nC1 TOPP VSS 1f\n")
    with pytest.raises(BrusarError, match="line 1: a MIM unit without a w and l"):
        sizing.read_extracted(netlist)
