import numpy as np
import pytest

from brusar.measure import linearity
from brusar.errors import BrusarError


def test_an_ideal_array_is_linear():
    found = linearity.figures(linearity.ideal_weights())
    assert found["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-9)


def test_a_bit_7_unit_missing_from_both_arrays():
    # code 127 is 1 + (127 - 128) units wide: DNL -1.0 LSB at 127/128
    found = linearity.figures(linearity.ideal_weights({"7A": 31}, {"7A": 31}))
    assert found["dnl_signed"] == pytest.approx(-1.0, abs=1e-6)
    assert found["dnl_code"] == 127


def test_a_bit_7_unit_missing_from_one_array():
    # the two arrays average: -0.5 LSB at 127/128, on the limit
    found = linearity.figures(linearity.ideal_weights({"7A": 31}))
    assert found["dnl_signed"] == pytest.approx(-0.5, abs=1e-3)
    assert found["dnl_code"] == 127


def test_dnl_just_past_half_an_lsb():
    # bit 7 short by 1.02 units in both arrays (of 256): code 127 is -0.51 LSB wide
    weights = linearity.ideal_weights({"7A": 32 - 0.51}, {"7A": 32 - 0.51})
    found = linearity.figures(weights)
    assert 0.5 < found["dnl_lsb"] < 0.52
    assert found["dnl_code"] == 127


def test_worst_picks_the_largest_magnitude_in_both_orders():
    assert linearity.worst([0.1, -0.3, 0.2]) == (-0.3, 1)
    assert linearity.worst([0.3, -0.1, 0.2]) == (0.3, 0)
    assert linearity.worst([-0.1, 0.1, 0.4]) == (0.4, 2)


def test_a_missing_code_gets_zero_width():
    steps = linearity.bit_weights(linearity.ideal_weights({"7A": 29}, {"7A": 29}))
    edges = linearity.transitions(steps)
    widths = np.diff(edges)
    assert widths[126] == 0.0  # code 127 never comes out
    assert np.all(widths >= 0)


def test_the_loop_converts_an_ideal_ramp_to_every_code():
    steps = linearity.bit_weights(linearity.ideal_weights())
    lsb = sum(steps) / 255
    centres = (np.arange(256) - 127.5) * lsb
    assert list(linearity.convert(steps, centres)) == list(range(256))


def test_inl_of_a_heavy_msb_is_half_its_excess():
    # bit 7 one unit heavy in both arrays: a step of +1 LSB at mid-scale, endpoint INL +0.5 after the fit
    found = linearity.figures(linearity.ideal_weights({"7A": 33}, {"7A": 33}))
    assert found["dnl_signed"] == pytest.approx(1.0, abs=0.01)
    assert found["inl_lsb"] == pytest.approx(0.5, abs=0.01)


# WEIGHT FILE
def test_weights_survive_the_file(tmp_path):
    weights = linearity.ideal_weights({"3": 8.2})
    path = tmp_path / "weights.csv"
    linearity.write_weights(path, weights)
    read = linearity.read_weights(path)
    assert read.keys() == weights.keys()
    for key, steps in weights.items():
        assert read[key] == pytest.approx(steps, rel=1e-9)


def test_a_missing_weight_file_fails(tmp_path):
    with pytest.raises(BrusarError, match="weight file not found"):
        linearity.read_weights(tmp_path / "weights.csv")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1] + lines[2:], "group P7A is missing"),
    (lambda lines: lines + [lines[1]], "appears twice"),
    (lambda lines: [lines[0]] + [lines[1].replace("e", "x", 1)] + lines[2:], "not a number"),
    (lambda lines: [lines[0]] + [lines[1] + ",1"] + lines[2:], "5 fields"),
    (lambda lines: ["side,group,top"] + lines[1:], "first line"),
    (lambda lines: lines + ["P,8,0.1,0.0"], "not a group"),
    (lambda lines: [lines[0]] + [lines[1].rsplit(",", 1)[0] + ",nan"] + lines[2:], "not finite"),
    (lambda lines: [], "first line"),
])
def test_a_garbled_weight_file_fails(tmp_path, change, message):
    path = tmp_path / "weights.csv"
    linearity.write_weights(path, linearity.ideal_weights())
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(BrusarError, match=message):
        linearity.read_weights(path)
