import csv
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from brusar import equations, lookup, ngspice, sizes, spec, tables
from brusar.errors import BrusarError, load_toml

CHECKED = ("id", "gm", "sid")
# points that missed on an earlier grid; they stay in the check after the grid was refined
KEPT = {("nfet_01v8_lvt", "ff"): [(0.1643, 0.4875, 0.25, 0.1)],
        ("nfet_03v3_nvt", "tt"): [(0.5454, -0.1375, 0.375, 0.3)],
        ("nfet_03v3_nvt", "ff"): [(0.5454, -0.1125, 0.375, 0.3)],
        ("pfet_01v8", "ff"): [(0.1994, 1.0125, 0.525, 1.35)]}


def _list(text, option, kind=str):
    if text is None:
        return None
    items = [item.strip() for item in text.split(",")]
    if not all(items):
        raise BrusarError(f"{option} {text!r} has an empty entry")
    try:
        return [kind(item) for item in items]
    except ValueError:
        raise BrusarError(f"{option} {text!r} is not a list of numbers") from None


# ACCURACY

def _midpoint(values, index):
    index = min(max(index, 0), len(values) - 2)
    return index, 0.5 * (values[index] + values[index + 1])


def accuracy_points(table, count=5):
    """Points off the grid on every axis, from weak to strong inversion, spread over L and VDS."""
    if not 1 <= count <= len(tables.ACCURACY_OVERDRIVES):
        raise BrusarError(f"the accuracy check takes 1 to {len(tables.ACCURACY_OVERDRIVES)} points, not {count}")
    lengths, vgs, vds, vsb = (table.axes[name] for name in lookup.AXES)
    points = []
    edges = table.meta.get("bin_edges", [])
    # intervals that straddle a bin edge hold no repeatable length
    inside = [i for i in range(len(lengths) - 1) if not any(lengths[i] < edge < lengths[i + 1] for edge in edges)]
    if not inside:
        raise BrusarError(f"{table.path}: every interval of L straddles a bin edge")
    for k, overdrive in enumerate(tables.ACCURACY_OVERDRIVES[:count]):
        i = inside[round(k * (len(inside) - 1) / 4)]
        length = math.sqrt(lengths[i] * lengths[i + 1])
        _, drain = _midpoint(vds, round((k + 1) * (len(vds) - 1) / 6))
        _, bulk = _midpoint(vsb, k % (len(vsb) - 1))
        threshold = table.at("vth", length, vgs[len(vgs) // 2], drain, bulk)
        step = vgs[1] - vgs[0]
        _, gate = _midpoint(vgs, int(math.floor((threshold + overdrive - vgs[0]) / step)))
        points.append((float(length), float(gate), float(drain), float(bulk)))
    return points


def point_deck(device, corner, temp, points):
    """The exact device at each point, each in its own circuit, with an operating point and noise."""
    sign = device.polarity
    lines = [tables._header(device, corner, temp, f"brusar tables accuracy: {device.name} at {corner}, {temp:g} C")]
    control = [".control"]
    for k, point in enumerate(points):
        length, gate, drain, bulk = (float(value) for value in point)
        lines += [f"vg{k} g{k} 0 {sign * gate!r} ac 1", f"vd{k} d{k} 0 {sign * drain!r}",
                  f"vb{k} b{k} 0 {-sign * bulk!r}",
                  f"X{k} da{k} g{k} 0 b{k} {device.model} W={device.w!r} L={length!r}",
                  f"vs{k} d{k} da{k} 0", f"h{k} out{k} 0 vs{k} 1"]
        transistor = device.transistor(f"x{k}")
        control += [f"noise v(out{k}) vg{k} lin 1 {tables.SIGNAL_HZ:g} {tables.SIGNAL_HZ:g} 1",
                    f"echo check {k} $&@{transistor}[id] $&@{transistor}[gm] "
                    f"$&onoise.{transistor}.{device.noise}",
                    "destroy all"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def parse_points(text, count, device, where):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "check":
            continue
        try:
            if len(words) != 5:
                raise ValueError
            k = int(words[1])
            current, gm, noise = (float(word) for word in words[2:])
        except ValueError:
            raise BrusarError(f"{where}, line {number}: unparsed check line: {line.strip()[:120]!r}") from None
        found[k] = {"id": abs(current) / device.w, "gm": gm / device.w, "sid": noise ** 2 / device.w}
    missing = [k for k in range(count) if k not in found]
    if missing:
        raise BrusarError(f"{where}: no check line for point {missing[0]}")
    return [found[k] for k in range(count)]


def compare(table, points, simulated):
    """Rows of (point, lookup, simulated, error) for each checked figure."""
    rows = []
    for point, sim in zip(points, simulated):
        for figure in CHECKED:
            predicted = table.at(figure, *point)
            rows.append((point, figure, predicted, sim[figure], predicted / sim[figure] - 1))
    return rows


def worst(rows):
    """The row with the largest error by magnitude."""
    if not rows:
        raise BrusarError("no accuracy rows to judge")
    return max(rows, key=lambda row: abs(row[4]))


def kept_points(table, device, corner):
    """The earlier misses of this device and corner that lie inside the table's grid."""
    inside = []
    for point in KEPT.get((device, corner), []):
        try:
            table.check(**dict(zip(lookup.AXES, point)))
        except lookup.TableError:
            continue
        inside.append(point)
    return inside


def check_run(run, out, count=5):
    table = lookup.load(run.table(out))
    points = accuracy_points(table, count) + kept_points(table, run.device.name, run.corner)
    folder = Path(out) / "runs" / "accuracy" / run.device.grid / run.device.name / run.stem
    ngspice.run(point_deck(run.device, run.corner, run.temp, points), folder, "points", run.corner)
    where = f"{folder / 'points.sp'} at corner {run.corner}"
    simulated = parse_points((folder / "points.out").read_text(), len(points), run.device, where)
    return compare(table, points, simulated)


def accuracy(runs, out, jobs=None, count=5):
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        results = list(pool.map(lambda run: check_run(run, out, count), runs))
    lines = ["| device | corner | temp (C) | L (um) | VGS (V) | VDS (V) | VSB (V) | ID error | gm error | noise error |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    summary = ["| device | corner | worst error | figure | at (L, VGS, VDS, VSB) |", "|---|---|---|---|---|"]
    misses = []
    for run, rows in zip(runs, results):
        for k in range(0, len(rows), len(CHECKED)):
            point = rows[k][0]
            errors = {row[1]: row[4] for row in rows[k:k + len(CHECKED)]}
            lines.append(f"| {run.device.name} | {run.corner} | {run.temp:g} | {point[0]:.4g} | {point[1]:.4f} | "
                         f"{point[2]:.3f} | {point[3]:.2f} | {errors['id']:+.2%} | {errors['gm']:+.2%} | "
                         f"{errors['sid']:+.2%} |")
        point, figure, _, _, error = worst(rows)
        summary.append(f"| {run.device.name} | {run.corner} | {error:+.2%} | {figure} | "
                       f"{point[0]:.4g}, {point[1]:.4f}, {point[2]:.3f}, {point[3]:.2f} |")
        misses += [(run, row) for row in rows if abs(row[4]) > tables.ACCURACY_LIMIT]
    return "\n".join(lines) + "\n", "\n".join(summary) + "\n", misses


# BENCHMARK

def benchmark(run, out, samples=20):
    """The table run against one ngspice process a bias point, extrapolated to the whole grid."""
    folder = Path(out) / "runs" / "benchmark" / run.device.name / run.stem
    started = time.perf_counter()
    ngspice.run(tables.sweep_deck(run.device, run.corner, run.temp), folder / "table", "sweep", run.corner)
    tables.parse_sweep((folder / "table" / "sweep.out").read_text(), run.device, str(folder / "table"))
    table_seconds = time.perf_counter() - started

    device = run.device
    rng = np.random.default_rng(tables.BENCHMARK_SEED)
    picks = [(float(rng.choice(device.lengths)), float(rng.choice(device.vgs)), float(rng.choice(device.vds)),
              float(rng.choice(device.vsb))) for _ in range(samples)]
    started = time.perf_counter()
    for k, (length, gate, drain, bulk) in enumerate(picks):
        axes = {"lengths": (length,), "vgs": (gate,), "vds": (drain,), "vsb": (bulk,)}
        point = folder / f"point{k}"
        ngspice.run(tables.sweep_deck(device, run.corner, run.temp, **axes), point, "sweep", run.corner)
        tables.parse_sweep((point / "sweep.out").read_text(), device, str(point), **axes)
    point_seconds = (time.perf_counter() - started) / samples
    return {"points": device.points(), "table_s": table_seconds, "point_s": point_seconds,
            "ratio": point_seconds * device.points() / table_seconds}


# OFFSET

def pelgrom_file(path):
    table = load_toml(path, "Pelgrom file; make it with brusar tables")
    for key in ("avt_mv_um", "abeta_pct_um"):
        if isinstance(table.get(key), bool) or not isinstance(table.get(key), (int, float)):
            raise BrusarError(f"{path}: {key} is missing or not a number")
    return table


def offset_samples(path, corner="tt"):
    """The comparator_offset figures of one corner from a results.csv of brusar verify."""
    path = Path(path)
    if not path.is_file():
        raise BrusarError(f"{path}: not found; run brusar verify comparator first")
    values = []
    with open(path, newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), 2):
            if row.get("bench") == "comparator_offset" and row.get("figure") == "offset_mv" \
                    and row.get("corner") == corner:
                try:
                    values.append(float(row["value"]))
                except (TypeError, ValueError):
                    raise BrusarError(f"{path}, line {number}: value {row.get('value')!r} is not a number") from None
    if not values:
        raise BrusarError(f"{path}: no comparator_offset.offset_mv rows at {corner}")
    return values


def bin_sides(table, length):
    """A length, or the two drawable lengths beside it where it sits on a model bin edge."""
    margin = float(table.meta.get("bin_margin", 0.0))
    if any(abs(length - edge) < margin - 1e-9 for edge in table.meta.get("bin_edges", [])):
        return [length - margin, length + margin]
    return [length]


def least(values):
    if not values:
        raise BrusarError("no values to take the least of")
    return min(values)


def offset(chip, arguments):
    pair = sizes.read("cells/comparator.sizes.toml", ["pair"])["pair"]
    corner = chip.corner("tt")
    device = tables.devices(chip.kit, arguments.grid)[pair.model]
    run = tables.Run(device, corner.process, corner.temp)
    coefficients = pelgrom_file(run.folder(arguments.out) / f"{run.stem}.pelgrom.toml")
    table = lookup.load(run.table(arguments.out))
    # as integration starts the gates sit at VDD/2, the drains at VDD and the tail at ground;
    # gm/ID is then at its least, so the current-factor term is at its largest
    lengths = bin_sides(table, pair.l)
    gm_id = least([table.at("gm_id", length, chip.vdd / 2, chip.vdd, 0.0) for length in lengths])
    width = pair.w * pair.fingers
    predicted = equations.pair_offset(coefficients["avt_mv_um"], coefficients["abeta_pct_um"], width, pair.l, gm_id)
    measured = offset_samples(arguments.results, "tt")
    rms = math.sqrt(sum(value * value for value in measured) / len(measured))
    share = (predicted / rms) ** 2
    rest = math.sqrt(max(rms * rms - predicted * predicted, 0.0))
    return "\n".join([
        f"pair: {pair.fingers} x {pair.w:g} um / {pair.l:g} um {pair.model}, gm/ID {gm_id:.2f} /V as integration starts"
        + (f" (the lesser at L = {' and '.join(f'{length:g}' for length in lengths)} um, because {pair.l:g} um is a "
           f"model bin edge)" if len(lengths) > 1 else ""),
        f"Pelgrom at {run.corner}, {run.temp:g} C: AVT {coefficients['avt_mv_um']:.3f} mV um, Abeta {coefficients['abeta_pct_um']:.3f} % um",
        f"predicted sigma of the pair's offset: {predicted:.3f} mV",
        f"measured rms of {len(measured)} offset samples at tt ({arguments.results}): {rms:.3f} mV",
        f"the pair explains {share:.0%} of the variance; the rest, {rest:.3f} mV rms, comes from the latch and the other devices",
    ]) + "\n"


# COMMAND

def main(arguments):
    chip = spec.read(arguments.spec)
    devices = _list(arguments.devices, "--devices")
    corners = _list(arguments.corners, "--corners")
    temps = _list(arguments.temps, "--temps", float)
    if arguments.action == "offset":
        print(offset(chip, arguments), end="")
        return 0
    runs = tables.plan(chip, devices, corners, temps, arguments.grid)
    if arguments.action == "build":
        started = time.perf_counter()
        cpu = os.times()
        written = tables.build(runs, arguments.out, arguments.jobs)
        used = os.times()
        core = (used.children_user + used.children_system) - (cpu.children_user + cpu.children_system)
        for path in written:
            print(f"wrote {path}")
        for run in runs:
            fit = pelgrom_file(run.folder(arguments.out) / f"{run.stem}.pelgrom.toml")
            print(f"{run.device.name} {run.stem}: {run.device.points()} points, AVT {fit['avt_mv_um']:.3f} mV um, "
                  f"Abeta {fit['abeta_pct_um']:.3f} % um")
        print(f"{len(runs)} tables in {time.perf_counter() - started:.1f} s wall, {core:.1f} s of ngspice core time")
        return 0
    if arguments.action == "accuracy":
        table, summary, misses = accuracy(runs, arguments.out, arguments.jobs)
        print(table + "\n" + summary, end="")
        for run, (point, figure, predicted, simulated, error) in misses:
            print(f"brusar: {run.device.name} at {run.stem}: {figure} off by {error:+.2%} at {point}")
        return 1 if misses else 0
    if arguments.action == "benchmark":
        run = runs[0]
        result = benchmark(run, arguments.out, arguments.samples)
        print(f"{run.device.name} at {run.stem}: the table run took {result['table_s']:.1f} s for {result['points']} "
              f"points ({1e3 * result['table_s'] / result['points']:.2f} ms a point); one process a point took "
              f"{result['point_s']:.2f} s (mean of {arguments.samples}); ratio over the whole grid {result['ratio']:.0f}")
        return 0
    raise BrusarError(f"unknown action {arguments.action!r}")
