import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.io
from tqdm import tqdm

from brusar import lookup, ngspice
from brusar.equations import ZERO_C
from brusar.errors import BrusarError

GRIDS = ("full", "reduced")
SIGNAL_HZ = 1e6            # AC and noise frequency; the thermal generator is read on its own, so flicker never enters
MISMATCH_SAMPLES = 40
MISMATCH_SEED = 2027
MISMATCH_VGS = 1.2         # V, strong inversion for the current factor
MISMATCH_VDS = 0.1         # V, linear region
NOMINAL_TEMP = 27.0
ACCURACY_LIMIT = 0.10
ACCURACY_OVERDRIVES = (-0.15, -0.05, 0.05, 0.2, 0.45)   # VGS - VT of the five points, weak to strong
BENCHMARK_SEED = 7


@dataclass(frozen=True)
class Device:
    kit: str
    name: str
    model: str
    path: str             # ngspice's name of the transistor, with {instance} to fill
    noise: str            # the thermal-noise generator's name
    polarity: int         # +1 for n, -1 for p
    w: float
    lengths: tuple
    vgs: tuple
    vds: tuple
    vsb: tuple
    mismatch: tuple
    grid: str
    bin_edges: tuple = ()
    bin_margin: float = 0.0

    def transistor(self, instance):
        return self.path.format(instance=instance.lower(), model=self.model)

    def points(self):
        return len(self.lengths) * len(self.vgs) * len(self.vds) * len(self.vsb)


@dataclass(frozen=True)
class Run:
    device: Device
    corner: str           # the library section
    temp: float

    @property
    def stem(self):
        return f"{self.corner}_{self.temp:g}C"

    def folder(self, out):
        return Path(out) / self.device.kit / self.device.grid / self.device.name

    def table(self, out):
        return self.folder(out) / f"{self.stem}.npz"


# KIT TABLE

def _numbers(value, key, where, count=None):
    if not isinstance(value, list) or not value or any(
            isinstance(item, bool) or not isinstance(item, (int, float)) for item in value):
        raise BrusarError(f"{where}: {key} must be a list of numbers")
    if count is not None and len(value) != count:
        raise BrusarError(f"{where}: {key} must hold {count} numbers")
    return tuple(float(item) for item in value)


def _axis(values, key, where):
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
        raise BrusarError(f"{where}: {key} must rise, with two or more values")
    return values


def devices(kit="sky130", grid="full"):
    """The kit's devices with their grids, by name."""
    if grid not in GRIDS:
        raise BrusarError(f"grid {grid!r} is not one of {list(GRIDS)}")
    path, table = ngspice.kit_table(kit)
    for key in ("prefix", "device_path", "thermal_noise", "devices"):
        if key not in table:
            raise BrusarError(f"{path}: {key} is missing")
    reduced = table.get("reduced", {})
    margin = _numbers([table.get("bin_margin", 0.0)], "bin_margin", str(path))[0]
    if grid == "reduced" and isinstance(reduced.get("vsb"), dict):
        stray = [name for name in reduced["vsb"] if name not in table["devices"]]
        if stray:
            raise BrusarError(f"{path}: reduced.vsb.{stray[0]} names no device of the kit table")
    found = {}
    for name, entry in table["devices"].items():
        where = f"{path}: devices.{name}"
        for key in ("polarity", "w", "lengths", "vgs", "vgs_step", "vds", "vsb", "mismatch"):
            if key not in entry:
                raise BrusarError(f"{where}.{key} is missing")
        if entry["polarity"] not in ("n", "p"):
            raise BrusarError(f"{where}.polarity = {entry['polarity']!r} is not 'n' or 'p'")
        low, high = _numbers(entry["vgs"], "vgs", where, 2)
        step = _numbers([entry["vgs_step"]], "vgs_step", where)[0]
        if not (0 < step <= 0.025 and high > low):
            raise BrusarError(f"{where}: vgs must rise and vgs_step must lie in (0, 0.025] V")
        lengths = _axis(_numbers(entry["lengths"], "lengths", where), "lengths", where)
        vds = _axis(_numbers(entry["vds"], "vds", where), "vds", where)
        vsb = _axis(_numbers(entry["vsb"], "vsb", where), "vsb", where)
        if grid == "reduced":
            lengths = _subset(reduced.get("lengths", {}).get(name), lengths, f"{path}: reduced.lengths.{name}")
            vds = _subset(reduced.get("vds"), vds, f"{path}: reduced.vds")
            values, key = _reduced_vsb(reduced.get("vsb"), name, path)
            vsb = _subset(values, vsb, key)
        count = int(round((high - low) / step)) + 1
        vgs = tuple(round(low + index * step, 6) for index in range(count))
        geometries = tuple(_numbers(pair, "mismatch", where, 2) for pair in entry["mismatch"])
        if len(geometries) < 2:
            raise BrusarError(f"{where}.mismatch needs two or more geometries")
        edges = _numbers(entry.get("bin_edges", [0.0]), "bin_edges", where) if entry.get("bin_edges") else ()
        for length in lengths + tuple(l for _, l in geometries):
            near = [edge for edge in edges if abs(length - edge) < margin - 1e-9]
            if near:
                raise BrusarError(f"{where}: L = {length:g} um lies within {margin:g} um of the bin edge {near[0]:g} um")
        found[name] = Device(kit, name, table["prefix"] + name, table["device_path"], table["thermal_noise"],
                             1 if entry["polarity"] == "n" else -1, float(entry["w"]), lengths, vgs, vds, vsb,
                             geometries, grid, edges, margin)
    return found


def _reduced_vsb(value, name, path):
    """reduced.vsb is one list for every device or a table of lists by device name; the list of this device."""
    if isinstance(value, dict):
        where = f"{path}: reduced.vsb.{name}"
        if name not in value:
            raise BrusarError(f"{where} is missing; a table of reduced.vsb names every device")
        return value[name], where
    return value, f"{path}: reduced.vsb"


def _subset(values, full, where):
    if values is None:
        raise BrusarError(f"{where} is missing")
    if not isinstance(values, list):
        raise BrusarError(f"{where} must be a list of numbers")
    values = _axis(_numbers(values, where.rsplit(".", 1)[-1], where), where, where)
    stray = [value for value in values if value not in full]
    if stray:
        raise BrusarError(f"{where}: {stray[0]:g} is not a line of the full grid")
    return values


def plan(spec, device_names=None, corner_names=None, temps=None, grid="full"):
    """The runs: each device at each corner, at the corner's own temperature or at each of temps."""
    known = devices(spec.kit, grid)
    names = device_names or list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        raise BrusarError(f"unknown device {unknown[0]!r}; the {spec.kit} kit table has {', '.join(known)}")
    library = ngspice.kit_library(spec.kit)
    _, table = ngspice.kit_table(spec.kit)
    runs = []
    for corner in corner_names or [corner.name for corner in spec.corners]:
        own = next((entry for entry in spec.corners if entry.name == corner), None)
        process = own.process if own else corner
        ngspice.section(library, process)
        ngspice.section(library, process + table.get("mismatch_suffix", "_mm"))
        for temp in temps or [own.temp if own else NOMINAL_TEMP]:
            runs.extend(Run(known[name], process, float(temp)) for name in names)
    return runs


# SWEEP DECK

def _value(number):
    text = f"{number:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _header(device, corner, temp, title, mismatch=False):
    library = ngspice.kit_library(device.kit)
    _, table = ngspice.kit_table(device.kit)
    section = corner + (table.get("mismatch_suffix", "_mm") if mismatch else "")
    cards = "\n".join(ngspice.section(library, section))
    return f"* {title}\n{cards}\n.temp {temp:g}\n"


def _probe(device, instance, figures=("id", "gm", "gds", "gmbs", "vth")):
    name = device.transistor(instance)
    return " ".join(f"$&@{name}[{figure}]" for figure in figures)


def sweep_deck(device, corner, temp, lengths=None, vgs=None, vds=None, vsb=None):
    """One process: L by alterparam and reset, then every VSB, VDS and VGS, each with noise and AC."""
    sign = device.polarity
    lengths, vgs = lengths or device.lengths, vgs or device.vgs
    vds, vsb = vds or device.vds, vsb or device.vsb
    model, w = device.model, _value(device.w)
    noise = f"onoise.{device.transistor('xa')}.{device.noise}"
    lines = [_header(device, corner, temp, f"brusar tables: {device.name} at {corner}, {temp:g} C"),
             f".param lch={_value(lengths[0])}",
             "* A: noise, gate capacitance and the operating point",
             "vg g 0 0 ac 1", "vd d 0 0", "vb b 0 0",
             f"Xa da g 0 b {model} W={w} L={{lch}}",
             "vsense d da 0", "hsense out 0 vsense 1",
             "* B: drain driven, for cgd and cdd",
             "vgb gb 0 0", "vdb db 0 0 ac 1", "vbb bb 0 0",
             f"Xb db gb 0 bb {model} W={w} L={{lch}}",
             "* C: source driven, for cgs",
             "vgc gc 0 0", "vdc dc 0 0", "vsc sc 0 0 ac 1", "vbc bc 0 0",
             f"Xc dc gc sc bc {model} W={w} L={{lch}}",
             ".control",
             f"let omega = {2 * math.pi * SIGNAL_HZ!r}",
             f"foreach l {' '.join(_value(value) for value in lengths)}",
             "  alterparam lch = $l",
             "  reset",
             f"  foreach vb {' '.join(_value(-sign * value) for value in vsb)}",
             "    alter vb dc = $vb", "    alter vbb dc = $vb", "    alter vbc dc = $vb",
             f"    foreach vd {' '.join(_value(sign * value) for value in vds)}",
             "      alter vd dc = $vd", "      alter vdb dc = $vd", "      alter vdc dc = $vd",
             f"      foreach vg {' '.join(_value(sign * value) for value in vgs)}",
             "        alter vg dc = $vg", "        alter vgb dc = $vg", "        alter vgc dc = $vg",
             f"        noise v(out) vg lin 1 {SIGNAL_HZ:g} {SIGNAL_HZ:g} 1",
             f"        echo op $l $vb $vd $vg {_probe(device, 'xa')} $&{noise}",
             f"        ac lin 1 {SIGNAL_HZ:g} {SIGNAL_HZ:g}",
             "        let cgg = -imag(vg#branch) / const.omega",
             "        let cgs = imag(vgc#branch) / const.omega",
             "        let cgd = imag(vgb#branch) / const.omega",
             "        let cdd = -imag(vdb#branch) / const.omega",
             "        echo ac $l $vb $vd $vg $&cgg $&cgs $&cgd $&cdd",
             "        destroy all",
             "      end", "    end", "  end", "end",
             ".endc", ".end", ""]
    return "\n".join(lines)


def parse_sweep(text, device, where, lengths=None, vgs=None, vds=None, vsb=None):
    """The figures per um of width on the grid, from the deck's op and ac lines; every point exactly once."""
    sign = device.polarity
    axes = {"l": lengths or device.lengths, "vgs": vgs or device.vgs, "vds": vds or device.vds,
            "vsb": vsb or device.vsb}
    keys = [{_value(value): index for index, value in enumerate(axes["l"])},
            {_value(-sign * value): index for index, value in enumerate(axes["vsb"])},
            {_value(sign * value): index for index, value in enumerate(axes["vds"])},
            {_value(sign * value): index for index, value in enumerate(axes["vgs"])}]
    shape = tuple(len(axes[name]) for name in lookup.AXES)
    raw = {"op": np.full(shape + (6,), np.nan), "ac": np.full(shape + (4,), np.nan)}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in raw:
            continue
        kind = words[0]
        if len(words) != 5 + raw[kind].shape[-1]:
            raise BrusarError(f"{where}, line {number}: unparsed {kind} line: {line.strip()[:120]!r}")
        try:
            il, ib, id_, ig = (table[word] for table, word in zip(keys, words[1:5]))
            values = [float(word) for word in words[5:]]
            # the kit's noise model can return NaN (the last op value); nothing else may be other than finite
            if any(math.isinf(value) for value in values) or \
                    not all(math.isfinite(value) for value in values[:5 if kind == "op" else 4]):
                raise ValueError
        except (KeyError, ValueError):
            raise BrusarError(f"{where}, line {number}: unparsed {kind} line: {line.strip()[:120]!r}") from None
        index = (il, ig, id_, ib)
        if not np.all(np.isnan(raw[kind][index])):
            raise BrusarError(f"{where}, line {number}: the point is printed twice")
        raw[kind][index] = values
    for kind, values in raw.items():
        missing = np.argwhere(np.isnan(values[..., 0]))
        if len(missing):
            il, ig, id_, ib = missing[0]
            raise BrusarError(f"{where}: no {kind} line for L = {axes['l'][il]:g}, VGS = {axes['vgs'][ig]:g}, "
                              f"VDS = {axes['vds'][id_]:g}, VSB = {axes['vsb'][ib]:g} ({len(missing)} missing)")
    op, ac = raw["op"], raw["ac"]
    w = device.w
    figures = {"id": np.abs(op[..., 0]) / w, "gm": op[..., 1] / w, "gds": op[..., 2] / w, "gmb": op[..., 3] / w,
               "vth": op[..., 4], "sid": op[..., 5] ** 2 / w,
               "cgg": ac[..., 0] / w, "cgs": ac[..., 1] / w, "cgd": ac[..., 2] / w, "cdd": ac[..., 3] / w}
    return {name: np.asarray(axes[name], float) for name in lookup.AXES}, figures


# MISMATCH

def mismatch_deck(device, corner, temp, seed=MISMATCH_SEED):
    sign = device.polarity
    lines = [_header(device, corner, temp, f"brusar mismatch: {device.name} at {corner}, {temp:g} C", mismatch=True),
             f".option seed={seed}",
             f"vg g 0 {_value(sign * MISMATCH_VGS)}", f"vd d 0 {_value(sign * MISMATCH_VDS)}"]
    probes = []
    for geometry, (w, l) in enumerate(device.mismatch):
        for sample in range(MISMATCH_SAMPLES):
            instance = f"X{geometry}_{sample}"
            lines.append(f"{instance} d g 0 0 {device.model} W={_value(w)} L={_value(l)}")
            probes.append(f"echo mm {geometry} {sample} {_probe(device, instance, ('vth', 'id', 'gm'))}")
    lines += [".control", "op", *probes, ".endc", ".end", ""]
    return "\n".join(lines)


def parse_mismatch(text, device, where):
    shape = (len(device.mismatch), MISMATCH_SAMPLES, 3)
    values = np.full(shape, np.nan)
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "mm":
            continue
        try:
            geometry, sample = int(words[1]), int(words[2])
            values[geometry, sample] = [float(word) for word in words[3:6]]
            if len(words) != 6:
                raise ValueError
        except (IndexError, ValueError):
            raise BrusarError(f"{where}, line {number}: unparsed mm line: {line.strip()[:120]!r}") from None
    if np.any(np.isnan(values)):
        geometry, sample, _ = np.argwhere(np.isnan(values))[0]
        raise BrusarError(f"{where}: no mm line for geometry {geometry}, sample {sample}")
    return values


def pelgrom(device, values):
    """Pelgrom coefficients of a pair from single-device samples: sigma(pair) = sqrt(2) sigma(one)."""
    geometries = []
    for (w, l), samples in zip(device.mismatch, values):
        vth, current, gm = samples[:, 0], np.abs(samples[:, 1]), samples[:, 2]
        dvt = vth - vth.mean()
        # linearised at the nominal device, which the means stand for
        dbeta = (current - current.mean()) / current.mean() + gm.mean() / current.mean() * dvt
        geometries.append({"w": w, "l": l, "sigma_dvt_mv": 1e3 * math.sqrt(2) * float(np.std(dvt, ddof=1)),
                           "sigma_dbeta_pct": 1e2 * math.sqrt(2) * float(np.std(dbeta, ddof=1))})
    return fit(geometries)


def fit(geometries):
    """Least squares through the origin of sigma against 1/sqrt(WL), and the worst relative residual."""
    if len(geometries) < 2:
        raise BrusarError("a Pelgrom fit needs two or more geometries")
    x = np.array([1 / math.sqrt(entry["w"] * entry["l"]) for entry in geometries])
    result = {"samples": MISMATCH_SAMPLES, "geometries": geometries}
    for key, name in (("sigma_dvt_mv", "avt_mv_um"), ("sigma_dbeta_pct", "abeta_pct_um")):
        sigma = np.array([entry[key] for entry in geometries])
        coefficient = float(x @ sigma / (x @ x))
        result[name] = coefficient
        scale = max(float(np.max(sigma)), 1e-30)
        result[name.replace("_um", "_residual")] = float(np.max(np.abs(coefficient * x - sigma)) / scale)
    return result


def write_pelgrom(path, device, run, result):
    lines = [f"# written by `brusar tables` ({device.kit} kit, mismatch models of {run.corner}, {run.temp:g} C)",
             f"device = \"{device.name}\"", f"corner = \"{run.corner}\"", f"temp = {run.temp:g}",
             f"samples = {result['samples']}", f"seed = {MISMATCH_SEED}",
             f"avt_mv_um = {result['avt_mv_um']:.6g}", f"abeta_pct_um = {result['abeta_pct_um']:.6g}",
             f"avt_mv_residual = {result['avt_mv_residual']:.4g}",
             f"abeta_pct_residual = {result['abeta_pct_residual']:.4g}"]
    for entry in result["geometries"]:
        lines += ["", "[[geometry]]", f"w = {entry['w']:g}", f"l = {entry['l']:g}",
                  f"sigma_dvt_mv = {entry['sigma_dvt_mv']:.6g}", f"sigma_dbeta_pct = {entry['sigma_dbeta_pct']:.6g}"]
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, path)
    return path


# EXPORT

def export_mat(path, table):
    """The table in the gm/ID starter kit's layout (a struct of arrays over L, VGS, VDS, VSB, for width W)."""
    w = float(table.meta["w"])
    fields = {"INFO": f"brusar tables, {table.meta['kit']} {table.device}, {table.meta['grid']} grid",
              "CORNER": table.meta["corner"], "TEMP": table.temp + ZERO_C, "NFING": 1.0, "W": w,
              "L": table.axes["l"], "VGS": table.axes["vgs"], "VDS": table.axes["vds"], "VSB": table.axes["vsb"]}
    for name, field in (("id", "ID"), ("gm", "GM"), ("gds", "GDS"), ("gmb", "GMB"), ("cgg", "CGG"),
                        ("cgs", "CGS"), ("cgd", "CGD"), ("cdd", "CDD"), ("sid", "STH")):
        fields[field] = table.figures[name] * w
    fields["VT"] = table.figures["vth"]
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as handle:
        scipy.io.savemat(handle, {table.device: fields})
    os.replace(partial, path)
    return path


# RUNS

def _sweep(run, out, runs_folder):
    folder = Path(runs_folder) / run.device.grid / run.device.name / run.stem
    deck = sweep_deck(run.device, run.corner, run.temp)
    ngspice.run(deck, folder, "sweep", run.corner)
    where = f"{folder / 'sweep.sp'} at corner {run.corner}"
    axes, figures = parse_sweep((folder / "sweep.out").read_text(), run.device, where)
    meta = {"kit": run.device.kit, "device": run.device.name, "model": run.device.model, "corner": run.corner,
            "temp": run.temp, "w": run.device.w, "grid": run.device.grid, "signal_hz": SIGNAL_HZ,
            "bin_edges": list(run.device.bin_edges), "bin_margin": run.device.bin_margin}
    path = lookup.save(run.table(out), meta, axes, figures)
    export_mat(path.with_suffix(".mat"), lookup.load(path))
    return [path, path.with_suffix(".mat")]


def _mismatch(run, out, runs_folder):
    folder = Path(runs_folder) / run.device.grid / run.device.name / f"{run.stem}_mismatch"
    ngspice.run(mismatch_deck(run.device, run.corner, run.temp), folder, "mismatch", run.corner)
    where = f"{folder / 'mismatch.sp'} at corner {run.corner}"
    values = parse_mismatch((folder / "mismatch.out").read_text(), run.device, where)
    path = run.folder(out) / f"{run.stem}.pelgrom.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    return [write_pelgrom(path, run.device, run, pelgrom(run.device, values))]


def build(runs, out="build/tables", jobs=None, progress=True):
    """Every sweep and mismatch run, in parallel with one thread each; a failed run loses no other table."""
    out = Path(out)
    runs_folder = out / "runs"
    tasks = [(_sweep, run) for run in runs] + [(_mismatch, run) for run in runs]
    written, errors = [], []
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count()) as pool:
        futures = [pool.submit(task, run, out, runs_folder) for task, run in tasks]
        for future in tqdm(as_completed(futures), total=len(futures), desc="brusar tables", unit="run",
                           file=sys.stderr, disable=not progress):
            try:
                written.extend(future.result())
            except BrusarError as error:
                errors.append(str(error))
    if errors:
        raise BrusarError(f"{len(errors)} of {len(tasks)} runs failed: " + "; ".join(errors))
    return written
