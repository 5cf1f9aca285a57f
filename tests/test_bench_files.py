import pytest

from brusar.benches import BenchError, comparator, read_columns, render

HEADER = " time              v(outp)           v(clk)\n"


def write(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    return path


def test_columns_by_name(tmp_path):
    path = write(tmp_path, HEADER + " 0.0e+00  1.2e+00  0.0e+00\n 1.0e-09  0.0e+00  1.2e+00\n")
    columns = read_columns(path, ["time", "v(clk)"])
    assert list(columns["v(clk)"]) == [0.0, 1.2]


def test_missing_file_or_column_names_it(tmp_path):
    with pytest.raises(BenchError, match="none.txt: waveform file not found"):
        read_columns(tmp_path / "none.txt", ["time"])
    path = write(tmp_path, HEADER + " 0 0 0\n 1 1 1\n")
    with pytest.raises(BenchError, match=r"noise.txt: no column v\(outn\)"):
        read_columns(path, ["time", "v(outn)"])
    with pytest.raises(BenchError, match="noise.txt: waveform file is empty"):
        read_columns(write(tmp_path, ""), ["time"])


def test_garbled_rows_name_the_line(tmp_path):
    with pytest.raises(BenchError, match="noise.txt, line 3: 2 fields for 3 columns"):
        read_columns(write(tmp_path, HEADER + " 0 0 0\n 1 1\n"), ["time"])
    with pytest.raises(BenchError, match="noise.txt, line 2: a field is not a number"):
        read_columns(write(tmp_path, HEADER + " 0 0 x\n 1 1 1\n"), ["time"])
    with pytest.raises(BenchError, match=r"column v\(outp\) holds a value that is not a number"):
        read_columns(write(tmp_path, HEADER + " 0 nan 0\n 1 1 1\n"), ["v(outp)"])
    with pytest.raises(BenchError, match="fewer than two rows"):
        read_columns(write(tmp_path, HEADER + " 0 0 0\n"), ["time"])


def test_a_missing_template_is_named():
    with pytest.raises(BenchError, match="comparator_gain.sp does not exist"):
        render("comparator_gain.sp")


def test_input_steps_move_in_the_middle_of_each_reset():
    clock = {"evaluate": 2e-9, "reset": 1e-9, "edge": 0.1e-9}
    steps = comparator._input_steps(clock, ["a", "b", "c"])
    assert [time for time, _ in steps] == pytest.approx([3.5e-9, 3.6e-9, 6.5e-9, 6.6e-9])
    assert [value for _, value in steps] == ["a", "b", "b", "c"]
