import math
import shutil
import subprocess

import numpy as np
import pytest

from brusar import cdac, kit, ngspice
from brusar.measure import linearity
from brusar.benches import BenchError
from brusar.benches import linearity as bench
from brusar.layout import cdac as cdac_layout

ROOT = bench.SIZES.parents[1]
SCHEMATIC = ROOT / "cells" / "cdac.spice"
TT = ngspice.Corner("tt", "tt", 1.2, 27)
SIDE = 2.65  # the unit of cells/cdac.sizes.toml, which the hand figures below assume


def write_header(folder, seed=None):
    header = folder / "header.spice"
    header.write_text(ngspice.header(TT, seed))
    return header


def with_top_plate_load(folder, farads):
    """The schematic with a known capacitance from TOPP to VSS, standing in for the comparator and wire."""
    text = SCHEMATIC.read_text().replace(".ends cdac", f"Cload TOPP VSS {farads}\n.ends cdac")
    path = folder / "cdac.spice"
    path.write_text(text)
    return path


def test_the_hand_figures_assume_the_committed_unit():
    assert cdac.read_sizes(bench.SIZES) == {"w": SIDE, "l": SIDE}


@pytest.mark.ngspice
def test_a_group_weight_matches_the_hand_calculation(tmp_path):
    # bit 5, 32 units of (2.65 + 0.15)^2 um2 at 2 fF/um2 against 256 of them and 150 fF:
    # 501.76 / (4014.08 + 150) = 0.120497 on TOPP, nothing on TOPN
    netlist = with_top_plate_load(tmp_path, 150e-15)
    bench.linearity_bench(write_header(tmp_path), netlist, 1.2, tmp_path / "run", "tt")
    weights = linearity.read_weights(tmp_path / "run" / "weights.csv")
    unit = kit.mim().capacitance(SIDE, SIDE)
    hand = 32 * unit / (256 * unit + 150e-15)
    assert hand == pytest.approx(0.120497, abs=1e-6)
    assert weights[("P", "5")][0] == pytest.approx(hand, rel=1e-4)
    assert weights[("P", "5")][1] == pytest.approx(0.0, abs=1e-9)
    assert weights[("N", "5")][1] == pytest.approx(32 * unit / (256 * unit), rel=1e-4)


@pytest.mark.ngspice
def test_the_nominal_schematic_is_linear(tmp_path):
    found = bench.linearity_bench(write_header(tmp_path), SCHEMATIC, 1.2, tmp_path / "run", "tt")
    assert found["dnl_lsb"] < 1e-3 and found["inl_lsb"] < 1e-3
    assert found["gain"] == pytest.approx(255 / 256, abs=1e-6)  # the terminating unit takes no step
    assert "carry_units" not in found


@pytest.mark.ngspice
def test_a_mismatch_sample_repeats_under_its_seed(tmp_path):
    header = write_header(tmp_path, seed=1003)
    first = bench.linearity_bench(header, SCHEMATIC, 1.2, tmp_path / "first", "tt")
    second = bench.linearity_bench(header, SCHEMATIC, 1.2, tmp_path / "second", "tt")
    other = bench.linearity_bench(write_header(tmp_path / "..", seed=1004), SCHEMATIC, 1.2, tmp_path / "other", "tt")
    assert first["dnl_lsb"] > 1e-3
    assert first == second
    assert other["dnl_lsb"] != first["dnl_lsb"]


def test_the_bench_names_a_missing_netlist(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    with pytest.raises(BenchError, match="the netlist .* does not exist"):
        bench.linearity_bench(header, tmp_path / "cdac.spice", 1.2, tmp_path / "run")


def test_weights_come_from_the_measured_levels():
    figures = {}
    for net, _ in bench.steps():
        figures[f"p_{net.lower()}_before"], figures[f"n_{net.lower()}_before"] = 0.6, 0.6
        figures[f"p_{net.lower()}_after"], figures[f"n_{net.lower()}_after"] = 0.6, 0.6
    figures["p_bp5_after"] = 0.6 + 0.12 * 1.2
    figures["n_bp5_after"] = 0.6 + 0.001 * 1.2
    weights = bench.weights(figures, 1.2)
    assert weights[("P", "5")] == pytest.approx((0.12, 0.001))
    assert weights[("N", "5")] == (0.0, 0.0)


def test_every_net_steps_once_at_its_own_time():
    plan = bench.steps()
    nets = [net for net, _ in plan]
    times = [at for _, at in plan]
    assert len(set(nets)) == len(nets) == 24
    assert all(later - earlier == pytest.approx(bench.SPACING) for earlier, later in zip(times, times[1:]))
    assert bench.SETTLE + bench.EDGE < bench.SPACING - bench.SETTLE


@pytest.mark.ngspice
def test_the_spread_at_the_major_carry_matches_the_prediction(tmp_path):
    # 40 samples of the schematic at tt against sqrt(255 / 2) x 0.47 % / 2.8 = 0.0190 LSB; the
    # spread of 40 samples is itself uncertain by about 11 %, so 30 % still catches a factor of sqrt(2)
    carries = []
    for seed in range(1001, 1041):
        header = write_header(tmp_path, seed=seed)
        found = bench.linearity_bench(header, SCHEMATIC, 1.2, tmp_path / f"run{seed}", "tt")
        carries.append(found["dnl_carry_lsb"])
    predicted = math.sqrt(255 / 2) * kit.mim().sigma(SIDE, SIDE)
    assert predicted == pytest.approx(0.0190, abs=1e-4)
    spread = float(np.std(carries, ddof=1))
    print(f"sigma of DNL at 127/128 over 40 samples {spread:.4f} LSB, predicted {predicted:.4f} LSB")
    assert spread == pytest.approx(predicted, rel=0.3)


@pytest.mark.ngspice
def test_an_extracted_group_weight_matches_the_hand_calculation(tmp_path):
    # the cell drawn and extracted in a copy; by hand, group 5 holds 32 units and its bit lines'
    # coupling, against 256 units and everything else that TOPP carries
    for folder in ("signoff", "cells"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    cdac_layout.write(tmp_path / "cells" / "cdac.sizes.toml", tmp_path / "build" / "layout" / "cdac.gds")
    subprocess.run(["signoff", "extract", "signoff/sar8.toml", "cdac"], cwd=tmp_path, check=True,
                   capture_output=True)
    extracted = tmp_path / "build" / "extracted" / "cdac.spice"

    unit = kit.mim().capacitance(SIDE, SIDE)
    units, others, group = 0, 0.0, 0.0
    for line in extracted.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and words[1] == "TOPP":
            units += 1
        elif words and words[0][0] in "Cc" and "TOPP" in words[1:3]:
            others += float(words[3])
            group += float(words[3]) if "BP5" in words[1:3] else 0.0
    assert units == 256 and 0 < group < others
    hand = (32 * unit + group) / (256 * unit + others)

    bench.linearity_bench(write_header(tmp_path), extracted, 1.2, tmp_path / "run", "tt")
    weights = linearity.read_weights(tmp_path / "run" / "weights.csv")
    print(f"group 5 on TOPP: {weights[('P', '5')][0]:.7f} from the bench, {hand:.7f} by hand")
    assert weights[("P", "5")][0] == pytest.approx(hand, rel=1e-4)
