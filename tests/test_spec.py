import shutil
from pathlib import Path

import pytest

from brusar import spec
from brusar.errors import BrusarError

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "sar8_1v2.toml"
LOCKED = ROOT / "signoff" / "sar8.limits.toml"


def copy_with(tmp_path, path, old, new):
    text = path.read_text()
    assert old in text
    changed = tmp_path / path.name
    changed.write_text(text.replace(old, new, 1))
    return changed


def test_spec_equals_the_locked_limits():
    assert spec.differences(spec.read(SPEC), LOCKED) == []


def test_a_changed_limit_is_found(tmp_path):
    changed = copy_with(tmp_path, SPEC, "max = 0.3\n", "max = 0.35\n")
    found = spec.differences(spec.read(changed), LOCKED)
    assert found == [f"limit comparator_noise: max is 0.35 in {changed} and 0.3 in {LOCKED}"]


def test_a_changed_corner_is_found(tmp_path):
    changed = copy_with(tmp_path, LOCKED, "vdd = 1.14", "vdd = 1.15")
    found = spec.differences(spec.read(SPEC), changed)
    assert len(found) == 1 and found[0].startswith("corner ss: vdd is 1.14")


def test_a_missing_row_is_found(tmp_path):
    changed = copy_with(tmp_path, SPEC, "[limits.area]", "[targets.area]")
    assert any("limit area is in only one" in line for line in spec.differences(spec.read(changed), LOCKED))


def test_lsb_follows_the_corner_supply():
    assert spec.read(SPEC).lsb(1.14) == pytest.approx(8.906e-3, rel=1e-4)


@pytest.mark.parametrize("old, new, message", [
    ('chip = "sar8"\n', "", "chip is missing"),
    ("bits = 8", 'bits = "eight"', "bits = 'eight' is not a whole number"),
    ('process = "ss"', 'process = "nokit"', "corner[1].process = 'nokit' is not one of"),
    ("vdd = 1.26", 'vdd = "high"', "corner[2].vdd = 'high' is not a number"),
    ("[limits.area]\nfigure", "[limits.area]\nfigur", "limits.area.figur is not a known key"),
    ("max = 60000", "", "limits.area.min or limits.area.max is missing"),
    ("[targets.decision_time]", "[targets.decision_time]\nstretch = 1", "targets.decision_time.stretch = 1 is not true or false"),
])
def test_a_bad_key_is_named(tmp_path, old, new, message):
    with pytest.raises(BrusarError, match="sar8_1v2.toml: " + message.replace("[", r"\[").replace(".", r"\.")):
        spec.read(copy_with(tmp_path, SPEC, old, new))


def test_garbled_and_missing_files_fail(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("chip = \n")
    with pytest.raises(BrusarError, match="garbled.toml: not valid TOML"):
        spec.read(garbled)
    with pytest.raises(BrusarError, match="nothing.toml: spec file not found"):
        spec.read(tmp_path / "nothing.toml")
    with pytest.raises(BrusarError, match="nothing.toml: locked limits file not found"):
        spec.differences(spec.read(SPEC), tmp_path / "nothing.toml")


# COMPARATOR DESIGN INPUTS

def test_comparator_input_budget_is_read():
    assert spec.read(SPEC).comparator == {"input_ff": 120.0, "wiring_xp_ff": 14.6, "wiring_op_ff": 12.4,
                                          "wiring_tail_ff": 15.9, "wiring_input_ff": 10.8}


@pytest.mark.parametrize("old, new, message", [
    ("[comparator]\n", "[comparator]\nload_ff = 5\n", "comparator.load_ff is not a known key"),
    ("input_ff = 120", "input_ff = 0", "comparator.input_ff = 0.0 must be a finite number greater than zero"),
    ("input_ff = 120", "input_ff = -120", "comparator.input_ff = -120.0 must be a finite number greater than zero"),
    ("input_ff = 120", "input_ff = inf", "comparator.input_ff = inf must be a finite number greater than zero"),
    ("input_ff = 120", 'input_ff = "120"', "comparator.input_ff = '120' is not a number"),
])
def test_a_bad_comparator_input_is_named(tmp_path, old, new, message):
    with pytest.raises(BrusarError, match="sar8_1v2.toml: " + message.replace(".", r"\.")):
        spec.read(copy_with(tmp_path, SPEC, old, new))


def test_a_missing_comparator_section_reads_as_empty(tmp_path):
    text = SPEC.read_text()
    changed = tmp_path / SPEC.name
    changed.write_text(text[:text.index("[comparator]")])
    assert spec.read(changed).comparator == {}


def test_a_missing_wiring_allowance_is_named(tmp_path):
    changed = copy_with(tmp_path, SPEC, "wiring_tail_ff = 15.9", "")
    with pytest.raises(BrusarError, match="sar8_1v2.toml: comparator.wiring_tail_ff is missing"):
        spec.read(changed)
