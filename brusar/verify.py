import csv
import importlib
import os
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, replace
from pathlib import Path

from brusar import logic, netlist, ngspice
from brusar.errors import BrusarError, load_toml
from brusar.spec import Bound

OFFSET_SAMPLES = 40
LINEARITY_SAMPLES = 40
FIRST_SEED = 1001
FFT_SAMPLES = 512  # the converter's FFT here; sign-off takes 64
TOP = "sar8"
# the converter's sign-off configuration, whose [[spec]] rows of our own are judged here beside the spec file's
CONFIG = Path("signoff/sar8.toml")
PARTS = ("comparator", "cdac", "bootswitch", "drivers")  # the top's cells with size tables; the logic has none


@dataclass(frozen=True)
class Bench:
    name: str
    function: str  # module:function, taking (header, netlist, vdd, folder)
    figures: tuple  # every figure that the bench must return
    samples: int = 0
    processes: int = 1  # the ngspice runs that the bench keeps going at once
    corner: bool = False  # the function takes the corner's name as corner=
    options: tuple = ()  # further keyword arguments of the function, as (name, value) pairs


BENCHES = {
    "comparator": [
        Bench("comparator_noise", "brusar.benches.comparator:noise", ("noise_lsb",)),
        Bench("comparator_timing", "brusar.benches.comparator:timing", ("decision_ns", "kickback_lsb")),
        Bench("comparator_offset", "brusar.benches.comparator:offset", ("offset_mv",), OFFSET_SAMPLES),
    ],
    "cdac": [
        Bench("linearity", "brusar.benches.linearity:linearity_bench", ("dnl_lsb", "inl_lsb"), LINEARITY_SAMPLES),
    ],
    # the FFT's fit, then its eight records of 64 samples side by side; the conversion bench's fit with
    # the logic as its RTL, then three runs with the logic at transistor level, whose flip-flops need the
    # register pace on the schematic (brusar/benches/conversion.py)
    TOP: [
        Bench("fft", "brusar.benches.fft:fft", ("sndr_db", "sfdr_db", "enob"), processes=8, corner=True,
              options=(("samples", FFT_SAMPLES),)),
        Bench("conversion", "brusar.benches.conversion:conversion",
              ("sample_rate_msps", "supply_current_ua", "reference_current_ua", "dnl_lsb_top", "inl_lsb_top",
               "carry_errors", "table1_errors"), processes=3, corner=True, options=(("register_pace", True),)),
    ],
}


@dataclass(frozen=True)
class Job:
    bench: Bench
    corner: ngspice.Corner
    seed: int | None
    netlist: Path
    folder: Path
    workers: int = 1  # the ngspice runs that a bench of several may keep going, as share() allots them


def _run(job):
    job.folder.mkdir(parents=True, exist_ok=True)
    header = job.folder / "header.spice"
    header.write_text(ngspice.header(job.corner, job.seed))
    module, function = job.bench.function.split(":")
    options = dict(job.bench.options)
    if job.bench.corner:
        options["corner"] = job.corner.name
    if job.bench.processes > 1:
        options["workers"] = job.workers
    figures = getattr(importlib.import_module(module), function)(header, job.netlist, job.corner.vdd, job.folder,
                                                                 **options)
    return rows(job, figures)


def rows(job, figures):
    """The bench's figures as rows of results.csv; a figure it owes and did not give is an error."""
    missing = [name for name in job.bench.figures if name not in figures]
    if missing:
        raise BrusarError(f"{job.bench.name} at {job.corner.name} gave no figure {missing[0]}; see {job.folder}")
    return [(job.bench.name, name, job.corner.name, job.seed or "", value) for name, value in figures.items()]


def _written(cell, root):
    """The cell's netlist in cells/, which must be the one that its template and size table give."""
    path = root / "cells" / f"{cell}.spice"
    sizes = None if cell == TOP else root / "cells" / f"{cell}.sizes.toml"
    if not path.is_file():
        raise BrusarError(f"{path} does not exist; run brusar netlist {cell}")
    if path.read_text() != netlist.render(cell, sizes):
        given = "its template" if sizes is None else "its size table"
        raise BrusarError(f"{path} is not the one that {given} gives; run brusar netlist {cell}")
    return path


def schematic(cell, root, out):
    """The netlist that the cell's benches simulate.

    For the converter it is a file in OUT that includes its cells' netlists, the kit's cell netlists
    and the logic's netlist of kit cells, and holds .subckt sar8 itself, where the benches that
    replace the logic by its RTL look for it.
    """
    if cell != TOP:
        return _written(cell, root)
    parts = [_written(part, root) for part in PARTS]
    top = _written(TOP, root)
    logic_netlist = root / logic.SPICE
    if not logic_netlist.is_file():
        raise BrusarError(f"{logic_netlist} does not exist; make logic writes the logic's netlist of kit cells")
    kit = logic.kit_spice()
    if not kit.is_file():
        raise BrusarError(f"{kit}: the kit's cell netlists are missing")
    lines = [f"* the converter's schematic for brusar verify, written by brusar/verify.py from {TOP}.spice "
             "and its cells", f'.include "{kit}"']
    lines += [f'.include "{path.resolve()}"' for path in [*parts, logic_netlist]]
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{TOP}.schematic.spice"
    path.write_text("\n".join(lines) + "\n\n" + top.read_text())
    return path


def jobs(cell, spec, root, out):
    if cell not in BENCHES:
        raise BrusarError(f"no benches for cell {cell!r}; known cells are {sorted(BENCHES)}")
    simulated = schematic(cell, root, out)
    found = []
    for bench in BENCHES[cell]:
        for corner in spec.corners:
            seeds = [FIRST_SEED + sample for sample in range(bench.samples)] or [None]
            for seed in seeds:
                folder = out / bench.name / corner.name / (f"seed{seed}" if seed else "nominal")
                found.append(Job(bench, corner, seed, simulated, folder))
    return found


def own_rows(path):
    """The rows of our own in a sign-off configuration: each [[spec]] entry, as a bound on its figure."""
    table = load_toml(path, "the sign-off configuration")
    bounds = []
    for number, entry in enumerate(table.get("spec", []), 1):
        where = f"{path}: [[spec]] {entry.get('name', number)}"
        figure = entry.get("figure")
        if not isinstance(figure, str) or "." not in figure:
            raise BrusarError(f"{where}: figure = {figure!r} is not BENCH.NAME")
        for key in ("min", "max"):
            value = entry.get(key)
            if value is not None and (not isinstance(value, (int, float)) or isinstance(value, bool)):
                raise BrusarError(f"{where}: {key} = {value!r} is not a number")
        if entry.get("min") is None and entry.get("max") is None:
            raise BrusarError(f"{where}: neither min nor max is given")
        bounds.append(Bound(entry.get("name", figure), figure, entry.get("min"), entry.get("max")))
    return bounds


def judge(rows, spec, own=()):
    """Each row against its limit and target, one by one; a row of our own stands where the spec has no limit."""
    judged = []
    for bench, name, corner, seed, value in rows:
        figure = f"{bench}.{name}"
        limit = next((bound for bound in [*spec.limits.values(), *own] if bound.figure == figure), None)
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


def share(todo, cores, run=_run):
    """Run the jobs in their order, each once its ngspice processes fit beside the ones running.

    A job that would keep more processes going than there are cores waits for all of them and is
    given as many as there are. After an error no job starts, the running ones finish, and the error
    is raised.
    """
    if cores < 1:
        raise BrusarError(f"{cores} cores leave no room for a ngspice run")
    results, waiting, running, free, failure = [None] * len(todo), list(enumerate(todo)), {}, cores, None
    with ProcessPoolExecutor(max_workers=cores) as pool:
        while running or (waiting and failure is None):
            while waiting and failure is None and min(waiting[0][1].bench.processes, cores) <= free:
                index, job = waiting.pop(0)
                taken = min(job.bench.processes, cores)
                running[pool.submit(run, replace(job, workers=taken))] = (index, taken)
                free -= taken
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                index, taken = running.pop(future)
                free += taken
                try:
                    results[index] = future.result()
                except BrusarError as error:
                    failure = failure or error
    if failure is not None:
        raise failure
    return results


def verify(cell, spec, root=".", jobs_count=None):
    root = Path(root)
    out = root / "build" / "verify" / cell
    # ngspice runs in each job's folder, so the decks name every file by its whole path
    todo = jobs(cell, spec, root.resolve(), out.resolve())
    own = own_rows(root / CONFIG)
    rows = [row for found in share(todo, jobs_count or os.cpu_count()) for row in found]

    judged = judge(rows, spec, own)
    with open(out / "results.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "figure", "corner", "seed", "value", "verdict"])
        writer.writerows(judged)
    (out / "summary.md").write_text(summary(judged))
    missed = [row for row in judged if row[5].startswith("MISSED")]
    return out, missed
