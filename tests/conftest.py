import dataclasses
from pathlib import Path

import pytest

from brusar import netlist, sizes, spec
from brusar.benches import __main__ as registry
from brusar.sizing import comparator as sizing

REPOSITORY = Path(__file__).resolve().parents[1]
SPEC = REPOSITORY / "specs" / "sar8_1v2.toml"


@pytest.fixture(scope="session")
def scored_tt(tmp_path_factory):
    """The present sizing scored by the search's kept circuits at tt alone."""
    folder = tmp_path_factory.mktemp("scored_tt")
    chip = spec.read(SPEC)
    tt = dataclasses.replace(chip, corners=tuple(c for c in chip.corners if c.name == "tt"))
    fixed = sizes.read(REPOSITORY / "cells" / "comparator.sizes.toml")
    pelgrom = sizing.pelgrom_coefficients(tt, REPOSITORY / "build" / "tables")
    with sizing.Scorer(tt, fixed, pelgrom, folder) as scorer:
        found, failure = scorer.score(fixed)
    assert failure is None
    return found["tt"], tt.corners[0], folder


@pytest.fixture(scope="session")
def wired_netlist(tmp_path_factory):
    """cells/comparator.spice with the spec file's wiring allowance, as the search simulates it."""
    path = tmp_path_factory.mktemp("wired") / "comparator.spice"
    text = (REPOSITORY / "cells" / "comparator.spice").read_text()
    path.write_text(netlist.with_wiring(text, sizing.wiring(spec.read(SPEC))))
    return path


@pytest.fixture
def without_netlist(tmp_path, monkeypatch, capsys):
    """Runs a bench through its registry, as signoff does, with a netlist that does not exist."""
    def run(bench, header_text):
        header = tmp_path / "header.spice"
        header.write_text(header_text)
        for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", tmp_path / "missing.spice"),
                            ("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_CORNER", "tt")):
            monkeypatch.setenv(name, str(value))
        return registry.main([bench]), capsys.readouterr().err
    return run
