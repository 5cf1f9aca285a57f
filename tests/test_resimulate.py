import pytest

from brusar import resimulate
from brusar.errors import BrusarError
from brusar.resimulate import RecordError

FIGURES = {"decision_ns": 2.0, "noise_lsb": 0.05, "offset_mv": 4.0, "input_ff": 110.0, "energy_fj": 120.0,
           "t_int_ps": 900.0, "dv_v": 1.1}


def corners(**changes):
    """Figures at tt and ss, ss the worse by 10 % unless changed."""
    tt = dict(FIGURES)
    ss = {figure: value * (0.9 if resimulate.WORST_IS[figure] == "low" else 1.1) for figure, value in FIGURES.items()}
    for key, value in changes.items():
        corner, figure = key.split("__")
        {"tt": tt, "ss": ss}[corner][figure] = value
    return {"tt": tt, "ss": ss}


# WORST

@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_found_worst_of_a_high_and_a_low_figure_in_both_orders(order):
    by_corner = corners()
    found = resimulate.found_worst({corner: by_corner[corner] for corner in order})
    assert found["decision_ns"] == (pytest.approx(2.2), "ss")
    assert found["dv_v"] == (pytest.approx(0.99), "ss")


def test_found_worst_follows_the_values_not_the_corner_names():
    found = resimulate.found_worst(corners(tt__decision_ns=3.0, tt__dv_v=0.5))
    assert found["decision_ns"] == (3.0, "tt")
    assert found["dv_v"] == (0.5, "tt")


# JUDGE

def record_of(found, **changes):
    record = dict(found)
    for figure, value in changes.items():
        record[figure] = (value, "ff")
    return record


def test_a_record_equal_to_the_benches_passes():
    found = resimulate.found_worst(corners())
    assert resimulate.judge(dict(found), found) == []


def test_a_high_figure_recorded_just_past_the_scatter_is_rejected():
    found = resimulate.found_worst(corners())
    value = found["decision_ns"][0]
    scatter = resimulate.SCATTER["decision_ns"]
    assert resimulate.judge(record_of(found, decision_ns=value * (1 - scatter * 0.99)), found) == []
    rejected = resimulate.judge(record_of(found, decision_ns=value * (1 - scatter * 1.01)), found)
    assert len(rejected) == 1 and rejected[0].startswith("decision_ns: the sizing recorded a worst of")
    assert "at ff" in rejected[0] and "at ss" in rejected[0]


def test_a_low_figure_recorded_just_past_the_scatter_is_rejected():
    found = resimulate.found_worst(corners())
    value = found["dv_v"][0]
    scatter = resimulate.SCATTER["dv_v"]
    assert resimulate.judge(record_of(found, dv_v=value * (1 + scatter * 0.99)), found) == []
    rejected = resimulate.judge(record_of(found, dv_v=value * (1 + scatter * 1.01)), found)
    assert len(rejected) == 1 and rejected[0].startswith("dv_v:")


def test_a_record_worse_than_the_benches_passes():
    found = resimulate.found_worst(corners())
    record = record_of(found, decision_ns=found["decision_ns"][0] * 1.5, dv_v=found["dv_v"][0] * 0.5)
    assert resimulate.judge(record, found) == []


def test_a_best_corner_record_is_rejected_for_every_figure_that_differs():
    by_corner = corners()
    found = resimulate.found_worst(by_corner)
    best = {figure: (by_corner["tt"][figure], "tt") for figure in FIGURES}
    rejected = resimulate.judge(best, found)
    assert sorted(message.split(":")[0] for message in rejected) == sorted(FIGURES)


# RECORD FILE

def write_record(path, body):
    path.write_text(body)
    return path


def whole_record():
    lines = ["[worst]"]
    for figure, value in FIGURES.items():
        lines.append(f'{figure} = {{ value = {value}, corner = "ss", sense = "max" }}')
    return "\n".join(lines) + "\n"


def test_a_record_is_read(tmp_path):
    record = resimulate.read(write_record(tmp_path / "record.toml", whole_record()))
    assert record["input_ff"] == (110.0, "ss")


@pytest.mark.parametrize("old, new, message", [
    ("[worst]", "[best]", r"the table \[worst\] is missing"),
    ('dv_v = { value = 1.1, corner = "ss", sense = "max" }', "", "worst.dv_v is missing"),
    ("value = 4.0", 'value = "4.0"', "worst.offset_mv.value = '4.0' is not a finite number"),
    ("value = 4.0", "value = nan", "worst.offset_mv.value = nan is not a finite number"),
    ('value = 4.0, corner = "ss"', "value = 4.0, corner = 3", "worst.offset_mv.corner = 3 is not a corner name"),
])
def test_a_garbled_record_is_named(tmp_path, old, new, message):
    body = whole_record()
    assert old in body
    path = write_record(tmp_path / "record.toml", body.replace(old, new, 1))
    with pytest.raises(RecordError, match=message):
        resimulate.read(path)


def test_a_missing_or_truncated_record_fails(tmp_path):
    with pytest.raises(BrusarError, match="record.toml"):
        resimulate.read(tmp_path / "record.toml")
    path = write_record(tmp_path / "record.toml", whole_record()[:40])
    with pytest.raises(BrusarError, match="record.toml"):
        resimulate.read(path)
