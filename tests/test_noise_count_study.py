import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "noise_count_study.py"


def study():
    loaded = importlib.util.spec_from_file_location("noise_count_study", SCRIPT)
    module = importlib.util.module_from_spec(loaded)
    loaded.loader.exec_module(module)
    return module


def test_a_count_of_zero_is_refused(capsys):
    with pytest.raises(SystemExit) as stopped:
        study().main(["netlist.spice", "tt", "0", "zero"])
    assert stopped.value.code != 0
    assert "per_level 0 must be at least 1" in capsys.readouterr().err


def test_an_unknown_corner_fails_and_names_it(tmp_path, monkeypatch, capsys):
    repository = SCRIPT.parents[1]
    monkeypatch.chdir(tmp_path)
    code = study().main(["netlist.spice", "nocorner", "1", "unknown", "--spec", str(repository / "specs" / "sar8_1v2.toml")])
    assert code == 1
    error = capsys.readouterr().err
    assert "FAILED" in error and "nocorner" in error
