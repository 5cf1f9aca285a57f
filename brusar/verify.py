import csv
import importlib
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from brusar import netlist, ngspice
from brusar.errors import BrusarError

OFFSET_SAMPLES = 40
LINEARITY_SAMPLES = 40
FIRST_SEED = 1001


@dataclass(frozen=True)
class Bench:
    name: str
    function: str  # module:function, taking (header, netlist, vdd, folder)
    figures: tuple  # every figure that the bench must return
    samples: int = 0


BENCHES = {
    "comparator": [
        Bench("comparator_noise", "brusar.benches.comparator:noise", ("noise_lsb",)),
        Bench("comparator_timing", "brusar.benches.comparator:timing", ("decision_ns", "kickback_lsb")),
        Bench("comparator_offset", "brusar.benches.comparator:offset", ("offset_mv",), OFFSET_SAMPLES),
    ],
    "cdac": [
        Bench("linearity", "brusar.benches.linearity:linearity_bench", ("dnl_lsb", "inl_lsb"), LINEARITY_SAMPLES),
    ],
}


@dataclass(frozen=True)
class Job:
    bench: Bench
    corner: ngspice.Corner
    seed: int | None
    netlist: Path
    folder: Path


def _run(job):
    job.folder.mkdir(parents=True, exist_ok=True)
    header = job.folder / "header.spice"
    header.write_text(ngspice.header(job.corner, job.seed))
    module, function = job.bench.function.split(":")
    figures = getattr(importlib.import_module(module), function)(header, job.netlist, job.corner.vdd, job.folder)
    return rows(job, figures)


def rows(job, figures):
    """The bench's figures as rows of results.csv; a figure it owes and did not give is an error."""
    missing = [name for name in job.bench.figures if name not in figures]
    if missing:
        raise BrusarError(f"{job.bench.name} at {job.corner.name} gave no figure {missing[0]}; see {job.folder}")
    return [(job.bench.name, name, job.corner.name, job.seed or "", value) for name, value in figures.items()]


def jobs(cell, spec, root, out):
    if cell not in BENCHES:
        raise BrusarError(f"no benches for cell {cell!r}; known cells are {sorted(BENCHES)}")
    schematic = root / "cells" / f"{cell}.spice"
    if schematic.read_text() != netlist.render(cell, root / "cells" / f"{cell}.sizes.toml"):
        raise BrusarError(f"{schematic} is not the one that its size table gives; run brusar netlist {cell}")
    found = []
    for bench in BENCHES[cell]:
        for corner in spec.corners:
            seeds = [FIRST_SEED + sample for sample in range(bench.samples)] or [None]
            for seed in seeds:
                folder = out / bench.name / corner.name / (f"seed{seed}" if seed else "nominal")
                found.append(Job(bench, corner, seed, schematic, folder))
    return found


def judge(rows, spec):
    """Each row against its limit and target, one by one."""
    judged = []
    for bench, name, corner, seed, value in rows:
        figure = f"{bench}.{name}"
        limit = next((bound for bound in spec.limits.values() if bound.figure == figure), None)
        target = next((bound for bound in spec.targets.values() if bound.figure == figure), None)
        if limit is None:
            verdict = "no limit"
        elif limit.met(value):
            verdict = "met"
        else:
            verdict = "unmet (stretch)" if limit.stretch else "MISSED"
        if target is not None and not target.met(value):
            verdict += ", off target"
        judged.append((bench, name, corner, seed, value, verdict))
    return judged


def summary(judged):
    """The largest and smallest value of each figure at each corner, and the verdicts seen."""
    table = {}
    for bench, name, corner, seed, value, verdict in judged:
        key = (f"{bench}.{name}", corner)
        table.setdefault(key, []).append((verdict, value, seed))
    lines = ["| figure | corner | runs | largest | smallest | verdicts |", "|---|---|---|---|---|---|"]
    for (figure, corner), entries in table.items():
        values = [value for _, value, _ in entries]
        verdicts = sorted({verdict for verdict, _, _ in entries})
        lines.append(f"| {figure} | {corner} | {len(entries)} | {max(values):.4g} | {min(values):.4g} | {'; '.join(verdicts)} |")
    return "\n".join(lines) + "\n"


def verify(cell, spec, root=".", jobs_count=None):
    root = Path(root)
    out = root / "build" / "verify" / cell
    todo = jobs(cell, spec, root, out)
    with ProcessPoolExecutor(max_workers=jobs_count or os.cpu_count()) as pool:
        rows = [row for found in pool.map(_run, todo) for row in found]

    judged = judge(rows, spec)
    with open(out / "results.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "figure", "corner", "seed", "value", "verdict"])
        writer.writerows(judged)
    (out / "summary.md").write_text(summary(judged))
    missed = [row for row in judged if row[5].startswith("MISSED")]
    return out, missed
