import json
import subprocess
import sys
from pathlib import Path

import pytest

from brusar import antenna
from brusar.antenna import AntennaError, Violation
from brusar.errors import BrusarError

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "antenna"
FIXTURES = REPOSITORY / "tests" / "fixtures" / "antenna"
CELL = "gate_on_wire"
FINISHED = f"antenna check of {CELL} finished"
OTHER = """Cell: gate_on_wire
Antenna violation detected at plane metal2
Effective antenna ratio {ratio} > limit {limit}
Gate rect (200 0) to (230 100)
Antenna rect (180 198) to (40000 210)
"""


def recorded(name=CELL):
    """Magic's standard output and errors from its check of our layout, as Magic wrote them."""
    errors = FIXTURES / f"{name}.err"
    return (FIXTURES / f"{name}.out").read_text(), errors.read_text() if errors.is_file() else ""


def with_other(ratio, limit, first):
    """The recorded violation and a second one on net OTHER, the second printed first or last."""
    out, err = recorded()
    out = out.replace(FINISHED, f"gate 200 0 230 100 net OTHER\n{FINISHED}")
    other = OTHER.format(ratio=ratio, limit=limit)
    return out, other + err if first else err + other


def layout(tmp_path, diode):
    out = tmp_path / ("diode.gds" if diode else "bare.gds")
    subprocess.run([sys.executable, str(CASES / "gate_on_wire.py"), str(out)] + ["--diode"] * diode, check=True)
    return out


def fake_magic(tmp_path, body):
    path = tmp_path / "bin" / "magic"
    path.parent.mkdir(exist_ok=True)
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return str(path)


def printing(tmp_path, out, err):
    """A Magic that prints the given output and errors and exits with 0."""
    (tmp_path / "given.out").write_text(out)
    (tmp_path / "given.err").write_text(err)
    return fake_magic(tmp_path, f"cat {tmp_path / 'given.out'}; cat {tmp_path / 'given.err'} >&2")


# MAGIC ON OUR LAYOUT
def test_a_gate_on_a_long_wire_fails_with_net_and_ratio(tmp_path):
    with pytest.raises(AntennaError, match=r"^gate_on_wire: 1 antenna violation: net GATE at metal1: "
                                           r"ratio 19\d\d(\.\d+)? > limit 400$"):
        antenna.check(CELL, layout(tmp_path, diode=False), tmp_path / "run")
    out, err = ((tmp_path / "run" / name).read_text() for name in ("magic.out", "magic.err"))
    found, _ = antenna.parse(out, err, CELL)
    assert [(violation.net, violation.plane, violation.limit) for violation in found] == [("GATE", "metal1", 400)]
    assert found[0].ratio == pytest.approx(1926, rel=0.01)  # as the layout script works it out


def test_a_diode_on_the_wire_passes(tmp_path):
    assert antenna.check(CELL, layout(tmp_path, diode=True), tmp_path / "run") == 0


def test_a_cell_missing_from_its_layout_fails(tmp_path):
    with pytest.raises(AntennaError, match=r"^nocell: Magic exited with status 1 \(antenna\.tcl: .*diode\.gds has "
                                           r"no cell nocell\)"):
        antenna.check("nocell", layout(tmp_path, diode=True), tmp_path / "run")


# FAILED RUNS
def test_a_missing_layout_fails_naming_the_cell(tmp_path):
    with pytest.raises(AntennaError, match=r"^comparator: the layout .*nothing\.gds does not exist"):
        antenna.check("comparator", tmp_path / "nothing.gds", tmp_path / "run")


def test_a_magic_that_exits_non_zero_fails_naming_the_cell(tmp_path):
    magic = fake_magic(tmp_path, "echo 'Segmentation fault' >&2; exit 139")
    with pytest.raises(AntennaError, match=r"^gate_on_wire: Magic exited with status 139 \(Segmentation fault\)"):
        antenna.check(CELL, layout(tmp_path, diode=True), tmp_path / "run", magic=magic)


def test_a_magic_that_hangs_fails_naming_the_cell(tmp_path):
    magic = fake_magic(tmp_path, "exec sleep 60")
    with pytest.raises(AntennaError, match=r"^gate_on_wire: Magic did not finish within 1 s"):
        antenna.check(CELL, layout(tmp_path, diode=True), tmp_path / "run", timeout=1, magic=magic)


def test_a_magic_that_does_not_start_fails_naming_the_cell(tmp_path):
    with pytest.raises(AntennaError, match=r"^gate_on_wire: Magic did not start"):
        antenna.check(CELL, layout(tmp_path, diode=True), tmp_path / "run", magic=str(tmp_path / "nothing"))


def test_a_missing_kit_fails_naming_the_cell(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(AntennaError, match=r"^gate_on_wire: the kit's Magic startup file .*nokit.* does not exist"):
        antenna.check(CELL, layout(tmp_path, diode=True), tmp_path / "run")


# RECORDED OUTPUT
def test_the_recorded_violation_names_net_ratio_and_limit():
    assert antenna.parse(*recorded(), CELL) == ([Violation("GATE", "metal1", 1926.15, 400)], 0)


def test_the_recorded_pass_has_no_violation():
    assert antenna.parse(*recorded("gate_on_wire_diode"), CELL) == ([], 0)


@pytest.mark.parametrize("first", [True, False])
def test_of_two_violations_the_larger_ratio_comes_first(first):
    found, _ = antenna.parse(*with_other(2500, 400, first), CELL)
    assert [violation.net for violation in found] == ["OTHER", "GATE"]


@pytest.mark.parametrize("first", [True, False])
def test_of_two_violations_the_larger_excess_over_its_limit_comes_first(first):
    found, _ = antenna.parse(*with_other(3000, 2600, first), CELL)
    assert [violation.net for violation in found] == ["GATE", "OTHER"]


def test_a_ratio_just_past_its_limit_fails_and_both_violations_are_named(tmp_path):
    magic = printing(tmp_path, *with_other(400.5, 400, first=True))
    with pytest.raises(AntennaError, match=r"^gate_on_wire: 2 antenna violations: net GATE at metal1: ratio 1926\.15 > "
                                           r"limit 400; net OTHER at metal2: ratio 400\.5 > limit 400$"):
        antenna.check(CELL, layout(tmp_path, diode=True), tmp_path / "run", magic=magic)


def test_a_violation_names_the_cell_use_that_holds_its_gate():
    out, err = recorded()
    found, _ = antenna.parse(out, err.replace("Cell: gate_on_wire", "Cell: comparator_0"), CELL)
    assert str(found[0]) == "net GATE in comparator_0 at metal1: ratio 1926.15 > limit 400"


def test_a_gate_that_no_net_was_printed_for_keeps_its_rectangle():
    out, err = recorded()
    found, _ = antenna.parse(out.replace("gate 0 0 30 100 net GATE\n", ""), err, CELL)
    assert found[0].net == "unnamed, gate at (0 0) to (30 100)"


def test_extraction_warnings_are_counted():
    out, err = recorded("gate_on_wire_diode")
    out = out.replace("Reading extract file.", "gate_on_wire: 4 warnings\nReading extract file.")
    assert antenna.parse(out, err + "Total of 4 warnings.\n", CELL) == ([], 4)


# GARBLED OUTPUT
def test_an_unknown_line_of_output_fails():
    out, err = recorded("gate_on_wire_diode")
    with pytest.raises(AntennaError, match=r"^gate_on_wire: Magic's output, line 29: can't read 'Error: no such net'"):
        antenna.parse(out.replace(FINISHED, f"Error: no such net\n{FINISHED}"), err, CELL)


def test_an_unknown_error_line_fails():
    out, err = recorded()
    with pytest.raises(AntennaError, match=r"^gate_on_wire: Magic's errors, line 6: can't read 'Out of memory'"):
        antenna.parse(out, err + "Out of memory\n", CELL)


@pytest.mark.parametrize("line", ["Effective antenna ratio 1926.15 > limit 400\n",
                                  "Gate rect (0 0) to (30 100)\n"])
def test_a_violation_without_its_ratio_or_gate_fails(line):
    out, err = recorded()
    with pytest.raises(AntennaError, match=r"^gate_on_wire: Magic's errors, line 2: the violation at metal1 lacks"):
        antenna.parse(out, err.replace(line, ""), CELL)


def test_a_garbled_ratio_fails():
    out, err = recorded()
    with pytest.raises(AntennaError, match=r"^gate_on_wire: Magic's errors, line 2: the violation at metal1 lacks"):
        antenna.parse(out, err.replace("1926.15", "19x26"), CELL)


def test_a_cell_line_without_a_violation_fails():
    out, err = recorded()
    with pytest.raises(AntennaError, match=r"^gate_on_wire: Magic's errors, line 1: no violation after"):
        antenna.parse(out, err.replace("Antenna violation detected at plane metal1\n", ""), CELL)


def test_a_gate_without_its_net_fails():
    out, err = recorded()
    with pytest.raises(AntennaError, match=r"^gate_on_wire: Magic's output, line \d+: a gate without its net"):
        antenna.parse(out.replace("net GATE", "net "), err, CELL)


def test_an_empty_output_fails():
    with pytest.raises(AntennaError, match=r"^gate_on_wire: Magic printed nothing"):
        antenna.parse("", "", CELL)


@pytest.mark.parametrize("line, message", [("antennacheck finished.", "the check did not run to its end"),
                                           (FINISHED, "the script stopped early")])
def test_an_output_without_a_finishing_line_fails(line, message):
    out, err = recorded("gate_on_wire_diode")
    with pytest.raises(AntennaError, match=rf"^gate_on_wire: Magic's output lacks '{line}', so {message}"):
        antenna.parse(out.replace(line + "\n", ""), err, CELL)


# COMMAND
def test_the_cells_come_from_the_configuration():
    listed = antenna.cells(REPOSITORY / "signoff" / "sar8.toml")
    assert listed[0] == ("comparator", Path("build/layout/comparator.gds"))
    assert [name for name, _ in listed] == ["comparator", "cdac", "bootswitch", "drivers", "sar_logic", "sar8"]


def test_a_missing_or_incomplete_configuration_fails(tmp_path):
    with pytest.raises(BrusarError, match=r"nothing\.toml: sign-off configuration not found"):
        antenna.cells(tmp_path / "nothing.toml")
    config = tmp_path / "nolayout.toml"
    config.write_text('[library]\ncells = ["comparator"]\n')
    with pytest.raises(AntennaError, match=r"nolayout\.toml: \[library\] layout is missing"):
        antenna.cells(config)


def chip(tmp_path, monkeypatch, cells):
    """A configuration of cells whose Magic prints the diode case's recorded output; only gate_on_wire has a GDS."""
    (tmp_path / "gate_on_wire.gds").write_bytes(b"")
    config = tmp_path / "chip.toml"
    config.write_text(f'[library]\ncells = {json.dumps(cells)}\nlayout = "{{cell}}.gds"\n')
    magic = printing(tmp_path, *recorded("gate_on_wire_diode"))
    monkeypatch.setenv("PATH", str(Path(magic).parent), prepend=":")
    monkeypatch.chdir(tmp_path)
    return config


def test_the_command_prints_a_line_a_cell_and_fails_on_any(tmp_path, monkeypatch, capsys):
    config = chip(tmp_path, monkeypatch, ["gate_on_wire", "comparator"])
    assert antenna.main([str(config)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "gate_on_wire: pass"
    assert lines[1].startswith("comparator: the layout ") and lines[1].endswith("comparator.gds does not exist")
    assert lines[2] == "antenna: 1 of 2 cells failed"
    assert (tmp_path / "build" / "antenna" / "gate_on_wire" / "magic.out").is_file()


def test_the_command_passes_when_every_cell_passes(tmp_path, monkeypatch, capsys):
    config = chip(tmp_path, monkeypatch, ["gate_on_wire"])
    assert antenna.main([str(config)]) == 0
    assert capsys.readouterr().out.splitlines() == ["gate_on_wire: pass", "antenna: every cell passed"]

