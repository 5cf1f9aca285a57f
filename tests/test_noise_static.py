import math

import numpy as np
import pytest

from brusar import ngspice, sizes
from brusar.benches import comparator, read_columns, render

ROOT = comparator.SIZES.parents[1]
TT = ngspice.Corner("tt", "tt", 1.2, 27)


def trrandom_samples(folder, seed):
    deck = (ROOT / "tests" / "cases" / "trrandom_repeat.sp").read_text().replace(".option seed=5", f".option seed={seed}")
    ngspice.run(deck, folder, "trrandom_repeat")
    return read_columns(folder / "trrandom.txt", ["time", "v(n)"])["v(n)"]


@pytest.mark.ngspice
def test_trrandom_repeats_under_one_seed(tmp_path):
    first = trrandom_samples(tmp_path / "first", 5)
    second = trrandom_samples(tmp_path / "second", 5)
    other = trrandom_samples(tmp_path / "other", 6)
    assert np.count_nonzero(first) > 150
    assert np.array_equal(first, second)
    assert not np.allclose(first, other)


@pytest.mark.ngspice
def test_static_case_transient_variance_matches_noise(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(ngspice.header(TT))
    phase, _ = comparator.integration_phase(header, ROOT / "cells" / "comparator.spice", TT.vdd, tmp_path, "tt")
    static = comparator.static_case(header, TT.vdd, tmp_path, phase.t_int, "tt")

    # The differential drain current, 1 V per mA, through an RC at 100 MHz, far below 1/TS of
    # 10 GHz. The pole stays below 1 GHz because the gate-drain capacitance of the pair
    # lifts the gain above it; the record holds about 5000 time constants.
    ts = 100e-12
    rfilter, cfilter = 1e3, 1 / (2 * math.pi * 1e3 * 100e6)
    devices = sizes.read(comparator.SIZES, ["tail", "pair"])
    deck = render("comparator_static.sp", header=header.resolve(), tail=devices["tail"], pair=devices["pair"], ts=ts,
                  sigma=math.sqrt(static.density / (2 * ts)), rfilter=rfilter, cfilter=cfilter, transient=True,
                  start=20e-9, stop=8020e-9, low=1e5, high=1e11)
    figures = ngspice.run(deck, tmp_path, "static_transient", "tt", expect=["onoise_total"])
    output = read_columns(tmp_path / "static.txt", ["time", "v(outf)"])["v(outf)"]
    transient = float(np.var(output))
    small_signal = figures["onoise_total"] ** 2
    print(f"transient variance {transient:.4g} V^2, .noise variance {small_signal:.4g} V^2")
    assert transient == pytest.approx(small_signal, rel=0.10)

