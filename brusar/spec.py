import math
from dataclasses import dataclass
from pathlib import Path

from brusar import equations
from brusar.errors import BrusarError, load_toml
from brusar.ngspice import Corner

PROCESSES = {"tt", "ss", "ff", "sf", "fs"}
PASSIVES = {"typ", "low", "high"}


@dataclass(frozen=True)
class Bound:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    samples: int = 0
    stretch: bool = False

    def met(self, value):
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)


@dataclass(frozen=True)
class Spec:
    path: Path
    chip: str
    kit: str
    bits: int
    vdd: float
    sample_rate_hz: float
    corners: tuple
    limits: dict
    targets: dict
    cdac: dict
    comparator: dict
    switches: dict

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise BrusarError(f"{self.path}: no corner named {name!r}")

    def lsb(self, vdd):
        """One LSB in volts: the differential full scale is plus and minus VREF, and VREFP follows VDD."""
        return equations.lsb(vdd, self.bits)


def _get(table, key, kind, where, path):
    if key not in table:
        raise BrusarError(f"{path}: {where}{key} is missing")
    value = table[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BrusarError(f"{path}: {where}{key} = {value!r} is not a number")
        return float(value)
    if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
        raise BrusarError(f"{path}: {where}{key} = {value!r} is not a whole number")
    if kind is str and not isinstance(value, str):
        raise BrusarError(f"{path}: {where}{key} = {value!r} is not a string")
    return value


def _known(table, keys, where, path):
    for key in table:
        if key not in keys:
            raise BrusarError(f"{path}: {where}{key} is not a known key")


def _bounds(table, section, path):
    if not isinstance(table, dict):
        raise BrusarError(f"{path}: [{section}] must be a table of tables")
    bounds = {}
    for name, entry in table.items():
        where = f"{section}.{name}."
        if not isinstance(entry, dict):
            raise BrusarError(f"{path}: {section}.{name} must be a table")
        _known(entry, {"figure", "min", "max", "samples", "stretch"}, where, path)
        low = _get(entry, "min", float, where, path) if "min" in entry else None
        high = _get(entry, "max", float, where, path) if "max" in entry else None
        if low is None and high is None:
            raise BrusarError(f"{path}: {where}min or {where}max is missing")
        samples = _get(entry, "samples", int, where, path) if "samples" in entry else 0
        stretch = entry.get("stretch", False)
        if not isinstance(stretch, bool):
            raise BrusarError(f"{path}: {where}stretch = {stretch!r} is not true or false")
        bounds[name] = Bound(name, _get(entry, "figure", str, where, path), low, high, samples, stretch)
    return bounds


def read(path):
    path = Path(path)
    table = load_toml(path, "spec file")

    _known(table, {"chip", "kit", "bits", "vdd", "sample_rate_msps", "corner", "limits", "targets", "cdac",
                   "comparator", "switches"}, "", path)
    corners = []
    for index, entry in enumerate(_get(table, "corner", list, "", path)):
        where = f"corner[{index}]."
        _known(entry, {"name", "process", "vdd", "temp", "res", "cap"}, where, path)
        process = _get(entry, "process", str, where, path)
        if process not in PROCESSES:
            raise BrusarError(f"{path}: {where}process = {process!r} is not one of {sorted(PROCESSES)}")
        res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
        for key, value in (("res", res), ("cap", cap)):
            if value not in PASSIVES:
                raise BrusarError(f"{path}: {where}{key} = {value!r} is not one of {sorted(PASSIVES)}")
        corners.append(Corner(_get(entry, "name", str, where, path), process, _get(entry, "vdd", float, where, path),
                              _get(entry, "temp", float, where, path), res, cap))

    return Spec(path, _get(table, "chip", str, "", path), _get(table, "kit", str, "", path),
                _get(table, "bits", int, "", path), _get(table, "vdd", float, "", path),
                1e6 * _get(table, "sample_rate_msps", float, "", path), tuple(corners),
                _bounds(_get(table, "limits", dict, "", path), "limits", path),
                _bounds(_get(table, "targets", dict, "", path), "targets", path),
                _inputs(table.get("cdac", {}), "cdac", CDAC_KEYS, path),
                _inputs(table.get("comparator", {}), "comparator", COMPARATOR_KEYS, path),
                _inputs(table.get("switches", {}), "switches", SWITCHES_KEYS, path))


CDAC_KEYS = ("ktc_noise_lsb", "dnl_sigmas", "carry_units", "parasitic_fraction", "fixed_parasitic_ff", "grid_um")
COMPARATOR_KEYS = ("input_ff", "wiring_xp_ff", "wiring_op_ff", "wiring_tail_ff", "wiring_input_ff")
SWITCHES_KEYS = ("tracking_lsb", "track_ns", "boost_fraction", "settle_lsb", "settle_ns", "boot_unit_um",
                 "wiring_gate_ff", "wiring_ct_ff")


def _inputs(table, section, keys, path):
    """A block's design inputs; every one must be a positive number."""
    if not isinstance(table, dict):
        raise BrusarError(f"{path}: [{section}] must be a table")
    _known(table, keys, f"{section}.", path)
    inputs = {}
    for key in keys if table else ():
        value = _get(table, key, float, f"{section}.", path)
        if not 0 < value < math.inf:
            raise BrusarError(f"{path}: {section}.{key} = {value!r} must be a finite number greater than zero")
        inputs[key] = value
    return inputs


def differences(spec, limits_path):
    """Where the spec file's corners and limits differ from the locked limits file."""
    limits_path = Path(limits_path)
    locked = load_toml(limits_path, "locked limits file")

    found = []
    ours = {corner.name: corner for corner in spec.corners}
    theirs = {entry.get("name"): entry for entry in locked.get("corner", [])}
    for name in sorted(set(ours) | set(theirs)):
        if name not in ours or name not in theirs:
            found.append(f"corner {name} is in only one of {spec.path} and {limits_path}")
            continue
        entry, corner = theirs[name], ours[name]
        for key in ("process", "vdd", "temp", "res", "cap"):
            if entry.get(key, "typ") != getattr(corner, key):
                found.append(f"corner {name}: {key} is {getattr(corner, key)!r} in {spec.path} "
                             f"and {entry.get(key, 'typ')!r} in {limits_path}")

    rows = {entry.get("name"): entry for entry in locked.get("spec", [])}
    for name in sorted(set(spec.limits) | set(rows)):
        if name not in spec.limits or name not in rows:
            found.append(f"limit {name} is in only one of {spec.path} and {limits_path}")
            continue
        row, bound = rows[name], spec.limits[name]
        for key in ("figure", "min", "max", "samples", "stretch"):
            if row.get(key, {"samples": 0, "stretch": False}.get(key)) != getattr(bound, key):
                found.append(f"limit {name}: {key} is {getattr(bound, key)!r} in {spec.path} "
                             f"and {row.get(key)!r} in {limits_path}")
    return found
