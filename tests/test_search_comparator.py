import math
import re
import shutil
import tomllib
from pathlib import Path

import optuna
import pytest

from brusar import equations, ngspice, sizes, spec
from brusar.benches import comparator as benches
from brusar.benches import render
from brusar.sizing import comparator as sizing

REPOSITORY = Path(__file__).resolve().parents[1]
SPEC = REPOSITORY / "specs" / "sar8_1v2.toml"
TRIALS = 4


def tree(folder):
    """A copy of the cells and the spec file, with the built tables linked in."""
    shutil.copytree(REPOSITORY / "cells", folder / "cells")
    shutil.copytree(REPOSITORY / "specs", folder / "specs")
    (folder / "build").mkdir()
    (folder / "build" / "tables").symlink_to(REPOSITORY / "build" / "tables")
    return folder


def short_search(folder, monkeypatch, stop_after=None, trials=TRIALS):
    monkeypatch.chdir(folder)
    monkeypatch.setattr(sizing, "STARTUP_TRIALS", 2)
    chip = spec.read("specs/sar8_1v2.toml")
    result = sizing.search(chip, trials, 11, f"sqlite:///{folder}/study.db", folder / "runs", progress=False,
                           log=lambda line: None, stop_after=stop_after)
    return result


def written(folder, result):
    sizing.write(result, "specs/sar8_1v2.toml", folder)
    return [(folder / path).read_bytes() for path in (sizing.SIZES, sizing.RECORD, "cells/comparator.spice")]


# SEED

@pytest.mark.ngspice
def test_one_seed_gives_byte_identical_size_tables(tmp_path, monkeypatch):
    first = tree(tmp_path / "first")
    second = tree(tmp_path / "second")
    one = written(first, short_search(first, monkeypatch))
    two = written(second, short_search(second, monkeypatch))
    assert one == two


@pytest.mark.ngspice
def test_a_resumed_search_ends_where_a_straight_one_does(tmp_path, monkeypatch):
    straight = tree(tmp_path / "straight")
    expected = written(straight, short_search(straight, monkeypatch))

    # stop after one trial, then leave the next candidate running as a killed process would
    resumed = tree(tmp_path / "resumed")
    short_search(resumed, monkeypatch, stop_after=1)
    chip = spec.read("specs/sar8_1v2.toml")
    fixed = sizes.read(sizing.SIZES, sizing.SEARCHED)
    study = optuna.load_study(study_name=sizing.study_name(chip, fixed, 11), storage=f"sqlite:///{resumed}/study.db")
    study.sampler = sizing._sampler(11, 1)
    stale = study.ask()
    for name, values in sizing.SPACE.items():
        stale.suggest_int(name, 0, len(values) - 1)
    assert study.trials[-1].state == optuna.trial.TrialState.RUNNING

    result = short_search(resumed, monkeypatch)
    assert written(resumed, result) == expected
    states = [trial.state for trial in optuna.load_study(study_name=result.study,
                                                         storage=f"sqlite:///{resumed}/study.db").trials]
    assert states.count(optuna.trial.TrialState.FAIL) == 1


# SCORING AGAINST SECOND SIMULATIONS

@pytest.mark.ngspice
def test_energy_per_decision_agrees_with_the_supply_charge_that_ngspice_integrates(scored_tt, wired_netlist,
                                                                                    tmp_path):
    figures, corner, _ = scored_tt
    header = tmp_path / "header.spice"
    header.write_text(ngspice.header(corner))
    clock = benches.DECISION
    period = clock["evaluate"] + clock["reset"]
    deck = render("comparator_integration.sp", header=header, netlist=wired_netlist, load=benches.LOAD, setup=-benches.SETUP, vin=equations.lsb(corner.vdd) / 2, probes=(),
                  control=False, **clock)
    control = (".control\n"
               f"tran {clock['edge'] / 10:g} {2 * period:g}\n"
               f"meas tran charge integ i(vdd) from={period:g} to={2 * period:g}\n"
               "print charge\n.endc\n")
    deck = deck.replace("\n.end", "\n" + control + ".end")
    charge = ngspice.run(deck, tmp_path, "charge", "tt", expect=["charge"])["charge"]
    second = -1e15 * corner.vdd * charge
    print(f"energy per decision {figures['energy_fj']:.2f} fJ, from ngspice's integral {second:.2f} fJ")
    assert figures["energy_fj"] == pytest.approx(second, rel=0.02)


# HAND SIZING

@pytest.mark.ngspice
def test_hand_sizing_against_a_hand_calculation():
    chip = spec.read(SPEC)
    first = sizing.hand(chip, REPOSITORY / "build" / "tables")
    sizing.check_params(first.params)
    pelgrom = tomllib.loads((REPOSITORY / "build/tables/sky130/reduced/nfet_01v8_lvt/ss_110C.pelgrom.toml").read_text())
    text = "\n".join(first.lines)
    gm_id = float(re.search(r"gm/ID ([\d.]+) /V", text).group(1))
    sigma = float(re.search(r"chosen \d+ x [\d.]+ um: sigma ([\d.]+) mV", text).group(1))

    # AVT / sqrt(W L) and Abeta / (gm/ID sqrt(W L)), in quadrature
    area = first.params["pair_w"] * first.params["pair_fingers"] * first.params["pair_l"]
    threshold = pelgrom["avt_mv_um"] / math.sqrt(area)
    factor = 10 * pelgrom["abeta_pct_um"] / gm_id / math.sqrt(area)
    assert sigma == pytest.approx(math.hypot(threshold, factor), abs=1e-3)

    # T_int = C_int dV / ID of one side
    found = re.search(r"C_int ([\d.]+) fF with [\d.]+ fF of wiring, dV ([\d.]+) V, T_int (\d+) ps", text)
    c_int, dv, t_int = (float(value) for value in found.groups())
    current = float(re.search(r"tail: ([\d.]+) uA", text).group(1)) / 2
    assert t_int == pytest.approx(c_int * dv / current * 1e3, rel=0.01)
