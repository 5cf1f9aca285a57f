import math
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from brusar import equations, netlist, ngspice, sizes
from brusar.measure import comparator as measure
from brusar.benches import comparator as benches
from brusar.benches import render
from brusar.errors import BrusarError, load_toml

RECORD = Path("cells/comparator.sizing.toml")
SAMPLES = 40
INPUT_FREQUENCY = 1e6

# WORST BY FIGURE
# Kept apart from brusar/corners.py, which the search uses, so that a fault there can't hide here.
# "high" means that the greatest value is the worst one.
WORST_IS = {"decision_ns": "high", "noise_lsb": "high", "offset_mv": "high", "input_ff": "high",
            "energy_fj": "high", "t_int_ps": "high", "dv_v": "low"}

# SCATTER
# Relative difference that the search's kept circuits and these batch benches may show on one
# candidate, because the benches draw every finger as its own instance where the search sets the
# inner device's m, and because ngspice places its time points differently in the two.
SCATTER = {"decision_ns": 0.02, "noise_lsb": 0.02, "offset_mv": 0.01, "input_ff": 0.01, "energy_fj": 0.02,
           "t_int_ps": 0.02, "dv_v": 0.02}


class RecordError(BrusarError):
    pass


def read(path):
    """The recorded worst of each figure: {figure: (value, corner)}."""
    path = Path(path)
    table = load_toml(path, "sizing record; write it with brusar size comparator")
    found = table.get("worst")
    if not isinstance(found, dict):
        raise RecordError(f"{path}: the table [worst] is missing")
    record = {}
    for figure in WORST_IS:
        entry = found.get(figure)
        if not isinstance(entry, dict):
            raise RecordError(f"{path}: worst.{figure} is missing")
        value, corner = entry.get("value"), entry.get("corner")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RecordError(f"{path}: worst.{figure}.value = {value!r} is not a finite number")
        if not isinstance(corner, str):
            raise RecordError(f"{path}: worst.{figure}.corner = {corner!r} is not a corner name")
        record[figure] = (float(value), corner)
    return record


def found_worst(by_corner):
    """{figure: (value, corner)}: the worst that the benches found, by WORST_IS."""
    result = {}
    for figure, side in WORST_IS.items():
        values = [(by_corner[corner][figure], corner) for corner in by_corner]
        values.sort(key=lambda pair: pair[0], reverse=side == "high")
        result[figure] = values[0]
    return result


def judge(record, found):
    """The figures whose recorded worst is better than the found worst by more than SCATTER."""
    rejected = []
    for figure, side in WORST_IS.items():
        recorded, recorded_corner = record[figure]
        value, corner = found[figure]
        margin = SCATTER[figure] * abs(value)
        better = recorded < value - margin if side == "high" else recorded > value + margin
        if better:
            rejected.append(f"{figure}: the sizing recorded a worst of {recorded:.4g} at {recorded_corner}, "
                            f"and the benches find {value:.4g} at {corner} "
                            f"(more than the {SCATTER[figure]:.0%} scatter apart)")
    return rejected


def corner_figures(corner, source, sizes_path, pelgrom, allowance, folder):
    """Every recorded figure of the sized comparator at one corner, from the batch benches.

    The benches run the cell's netlist with the search's allowance for the layout's wiring.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / "comparator.spice"
    netlist_path.write_text(netlist.with_wiring(Path(source).read_text(), allowance))
    header = folder / "header.spice"
    header.write_text(ngspice.header(corner))
    vdd, lsb = corner.vdd, equations.lsb(corner.vdd)

    # integration and supply charge
    phase, wave = benches.integration_phase(header, netlist_path, vdd, folder / "integration", corner.name,
                                            probes=("i(vdd)",), clock=benches.DECISION)
    period = benches.DECISION["evaluate"] + benches.DECISION["reset"]
    energy = measure.supply_energy(wave["time"], wave["i(vdd)"], vdd, period, 2 * period, where=str(folder))

    # decision at 0.5 LSB on floating top plates
    decision = benches.timing(header, netlist_path, vdd, folder / "timing", corner.name)["decision_ns"]

    # predicted noise, and the offset from the pair's gm/ID
    static = benches.static_case(header, vdd, folder / "static", phase.t_int, corner.name, sizes_path)
    devices = sizes.read(sizes_path, ["pair", "latch_n"])
    pair, latch = devices["pair"], devices["latch_n"]
    sigma = equations.comparator_offset(pelgrom["avt_mv_um"], pelgrom["abeta_pct_um"], pair.w * pair.fingers,
                                        pair.l, static.gm_over_id, latch.w * latch.fingers, latch.l, phase.dv)

    # input capacitance with CLK high
    deck = render("comparator_input.sp", header=header.resolve(), netlist=Path(netlist_path).resolve(),
                  load=benches.LOAD, vin=lsb / 2, frequency=INPUT_FREQUENCY)
    input_ff = ngspice.run(deck, folder / "input", "comparator_input", corner.name, expect=["input_ff"])["input_ff"]

    return {"decision_ns": decision, "noise_lsb": math.sqrt(static.density / (2 * phase.t_int)) / lsb,
            "offset_mv": equations.expected_largest(SAMPLES) * sigma, "input_ff": input_ff,
            "energy_fj": 1e15 * energy, "t_int_ps": 1e12 * phase.t_int, "dv_v": phase.dv}


def _corner(arguments):
    return arguments[0].name, corner_figures(*arguments)


def recorded_corners(path):
    """The record's figures at each corner: {corner: {figure: value}}."""
    path = Path(path)
    table = load_toml(path, "sizing record; write it with brusar size comparator").get("corner")
    if not isinstance(table, dict) or not table:
        raise RecordError(f"{path}: the tables [corner.NAME] are missing")
    for corner, figures in table.items():
        for figure in WORST_IS:
            value = figures.get(figure) if isinstance(figures, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise RecordError(f"{path}: corner.{corner}.{figure} = {value!r} is not a finite number")
    return table


def extracted(spec, extracted_path, root=".", jobs_count=None):
    """The record's figures simulated again on an extracted netlist, with no wiring allowance.

    This shows how far the search's circuits are from the layout; it judges nothing.
    """
    from brusar.sizing.comparator import pelgrom_coefficients

    root = Path(root)
    source = Path(extracted_path).resolve()
    if not source.is_file():
        raise RecordError(f"the extracted netlist {source} does not exist; make it with signoff extract")
    recorded = recorded_corners(root / RECORD)
    pelgrom = pelgrom_coefficients(spec, root / "build" / "tables")
    sizes_path = (root / "cells" / "comparator.sizes.toml").resolve()
    out = (root / "build" / "verify" / "comparator" / "extracted").resolve()
    work = [(corner, source, sizes_path, pelgrom[corner.name], {}, out / corner.name) for corner in spec.corners]
    with ProcessPoolExecutor(max_workers=min(len(work), jobs_count or os.cpu_count())) as pool:
        by_corner = dict(pool.map(_corner, work))
    lines = ["| figure | corner | search | extracted | ratio |", "|---|---|---|---|---|"]
    for figure in WORST_IS:
        for corner, figures in by_corner.items():
            if corner not in recorded:
                raise RecordError(f"{root / RECORD}: no figures at corner {corner}")
            before, after = recorded[corner][figure], figures[figure]
            lines.append(f"| {figure} | {corner} | {before:.4g} | {after:.4g} | {after / before:.3f} |")
    return "\n".join(lines) + "\n"


def check(spec, root=".", jobs_count=None):
    """Simulate the sizing record's figures again; the found worst and the rejected figures."""
    from brusar.sizing.comparator import pelgrom_coefficients, wiring

    root = Path(root)
    record = read(root / RECORD)
    for figure, (_, corner) in record.items():
        if corner not in {c.name for c in spec.corners}:
            raise RecordError(f"{root / RECORD}: worst.{figure}.corner = {corner!r} is not a corner of {spec.path}")
    pelgrom = pelgrom_coefficients(spec, root / "build" / "tables")
    allowance = wiring(spec)
    source = (root / "cells" / "comparator.spice").resolve()
    sizes_path = (root / "cells" / "comparator.sizes.toml").resolve()
    out = (root / "build" / "verify" / "comparator" / "record").resolve()
    work = [(corner, source, sizes_path, pelgrom[corner.name], allowance, out / corner.name) for corner in spec.corners]
    with ProcessPoolExecutor(max_workers=min(len(work), jobs_count or os.cpu_count())) as pool:
        by_corner = dict(pool.map(_corner, work))
    found = found_worst(by_corner)
    return record, found, by_corner, judge(record, found)


def table(record, found):
    lines = ["| figure | recorded worst | found worst |", "|---|---|---|"]
    for figure in WORST_IS:
        (recorded, recorded_corner), (value, corner) = record[figure], found[figure]
        lines.append(f"| {figure} | {recorded:.4g} at {recorded_corner} | {value:.4g} at {corner} |")
    return "\n".join(lines) + "\n"
