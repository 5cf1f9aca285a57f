import json
import math
import os
import zipfile
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from brusar.equations import BOLTZMANN, ZERO_C
from brusar.errors import BrusarError

FORMAT = "brusar-table-1"
AXES = ("l", "vgs", "vds", "vsb")
FIGURES = ("id", "gm", "gds", "gmb", "vth", "cgg", "cgs", "cgd", "cdd", "sid")
UNITS = {"l": "um", "vgs": "V", "vds": "V", "vsb": "V", "id": "A/um", "gm": "S/um", "gds": "S/um",
         "gmb": "S/um", "vth": "V", "cgg": "F/um", "cgs": "F/um", "cgd": "F/um", "cdd": "F/um", "sid": "A2/Hz/um"}
DERIVED = ("gm_id", "gm_gds", "ft", "gamma")
FINE_VGS = 0.001  # V, the step at which a gm/ID is searched along VGS
MAY_BE_MISSING = ("sid",)  # where the kit's noise model gives NaN, the table holds NaN and a query there fails


class TableError(BrusarError):
    pass


def save(path, meta, axes, figures):
    """Write one table; the file appears whole or not at all."""
    path = Path(path)
    Table(path, meta, {name: np.asarray(axes[name], float) for name in AXES},
          {name: np.asarray(figures[name], float) for name in FIGURES})
    path.parent.mkdir(parents=True, exist_ok=True)
    arrays = {name: np.asarray(axes[name], float) for name in AXES}
    arrays.update({name: np.asarray(figures[name], float) for name in FIGURES})
    arrays["meta"] = np.array(json.dumps(dict(meta, format=FORMAT, units=UNITS)))
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as handle:
        np.savez_compressed(handle, **arrays)
    os.replace(partial, path)
    return path


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: table not found; make it with brusar tables")
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {name: data[name] for name in data.files}
    except (zipfile.BadZipFile, EOFError, OSError, ValueError, KeyError) as error:
        raise TableError(f"{path}: not a readable table ({error})") from None
    missing = [name for name in ("meta", *AXES, *FIGURES) if name not in arrays]
    if missing:
        raise TableError(f"{path}: the table has no {missing[0]}")
    try:
        meta = json.loads(str(arrays["meta"]))
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: meta is not JSON ({error})") from None
    if meta.get("format") != FORMAT:
        raise TableError(f"{path}: format is {meta.get('format')!r}, not {FORMAT!r}")
    for key in ("kit", "device", "corner", "temp", "w", "grid"):
        if key not in meta:
            raise TableError(f"{path}: meta has no {key}")
    return Table(path, meta, {name: arrays[name] for name in AXES}, {name: arrays[name] for name in FIGURES})


class Table:
    """One device at one corner and temperature; every figure per um of width."""

    def __init__(self, path, meta, axes, figures):
        self.path = Path(path)
        self.meta = meta
        self.axes = axes
        self.figures = figures
        shape = tuple(len(axes[name]) for name in AXES)
        for name in AXES:
            values = axes[name]
            if values.ndim != 1 or len(values) < 2 or not np.all(np.diff(values) > 0):
                raise TableError(f"{self.path}: axis {name} must rise with two or more values")
        for name in FIGURES:
            if figures[name].shape != shape:
                raise TableError(f"{self.path}: {name} has shape {figures[name].shape}, the axes give {shape}")
            values = figures[name]
            bad = np.isinf(values) if name in MAY_BE_MISSING else ~np.isfinite(values)
            if np.any(bad):
                raise TableError(f"{self.path}: {name} holds a value that is not finite")
            if np.all(np.isnan(values)):
                raise TableError(f"{self.path}: {name} holds no value")
        # positive figures are interpolated in log, over log L
        self.logged = {name: bool(np.all(values[~np.isnan(values)] > 0)) for name, values in figures.items()}
        points = (np.log(axes["l"]), axes["vgs"], axes["vds"], axes["vsb"])
        with np.errstate(invalid="ignore"):
            self._interpolants = {
                name: RegularGridInterpolator(points, np.log(values) if self.logged[name] else values)
                for name, values in figures.items()}

    @property
    def device(self):
        return self.meta["device"]

    @property
    def temp(self):
        return float(self.meta["temp"])

    def check(self, **where):
        for name, value in where.items():
            values = self.axes[name]
            if not (values[0] - 1e-12 <= value <= values[-1] + 1e-12):
                raise TableError(f"{self.path}: {name} = {value:g} {UNITS[name]} is outside the table's "
                                 f"{values[0]:g} to {values[-1]:g} {UNITS[name]}")
        if "l" in where:
            margin = float(self.meta.get("bin_margin", 0.0))
            for edge in self.meta.get("bin_edges", []):
                if abs(where["l"] - edge) < margin - 1e-9:
                    raise TableError(f"{self.path}: L = {where['l']:g} um lies within {margin:g} um of the model "
                                     f"bin edge {edge:g} um, where ngspice's choice of bin is not repeatable")

    def _raw(self, name, l, vgs, vds, vsb):
        vgs = np.atleast_1d(np.asarray(vgs, float))
        points = np.column_stack([np.full(vgs.shape, math.log(l)), vgs, np.full(vgs.shape, vds),
                                  np.full(vgs.shape, vsb)])
        values = self._interpolants[name](points)
        return np.exp(values) if self.logged[name] else values

    def curve(self, figure, l, vgs, vds, vsb=0.0):
        """A figure along VGS: a table figure or one of gm_id, gm_gds, ft and gamma."""
        self.check(l=l, vds=vds, vsb=vsb)
        for value in np.atleast_1d(vgs):
            self.check(vgs=float(value))
        if figure in FIGURES:
            return self._raw(figure, l, vgs, vds, vsb)
        gm = self._raw("gm", l, vgs, vds, vsb)
        if figure == "gm_id":
            return gm / self._raw("id", l, vgs, vds, vsb)
        if figure == "gm_gds":
            return gm / self._raw("gds", l, vgs, vds, vsb)
        if figure == "ft":
            return gm / (2 * math.pi * self._raw("cgg", l, vgs, vds, vsb))
        if figure == "gamma":
            return self._raw("sid", l, vgs, vds, vsb) / (4 * BOLTZMANN * (self.temp + ZERO_C) * gm)
        raise TableError(f"{self.path}: no figure {figure!r}; the table has {', '.join(FIGURES + DERIVED)}")

    def at(self, figure, l, vgs, vds, vsb=0.0):
        """One figure at one bias point."""
        value = float(self.curve(figure, l, vgs, vds, vsb)[0])
        if math.isnan(value):
            raise TableError(f"{self.path}: {figure} has no value at L = {l:g} um, VGS = {vgs:g} V, VDS = {vds:g} V, "
                             f"VSB = {vsb:g} V, where the kit's noise model returned NaN")
        return value

    def vgs_for(self, gm_id, l, vds, vsb=0.0):
        """The VGS at which gm/ID takes the given value, on the strong-inversion side of its peak."""
        self.check(l=l, vds=vds, vsb=vsb)
        low, high = self.axes["vgs"][0], self.axes["vgs"][-1]
        vgs = np.linspace(low, high, int(round((high - low) / FINE_VGS)) + 1)
        curve = self.curve("gm_id", l, vgs, vds, vsb)
        peak = int(np.argmax(curve))
        if gm_id > curve[peak]:
            raise TableError(f"{self.path}: gm/ID = {gm_id:g} /V is above the largest, {curve[peak]:.4g} /V "
                             f"at VGS = {vgs[peak]:.3f} V (L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V)")
        side, along = curve[peak:][::-1], vgs[peak:][::-1]
        if gm_id < side[0]:
            raise TableError(f"{self.path}: gm/ID = {gm_id:g} /V is below the least, {side[0]:.4g} /V "
                             f"at VGS = {along[0]:.3f} V (L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V)")
        # the strong side falls with VGS; reversed it rises, as np.interp needs
        rising = np.maximum.accumulate(side)
        return float(np.interp(gm_id, rising, along))

    def at_gm_id(self, figure, gm_id, l, vds, vsb=0.0):
        """A figure (id for ID/W, gm_gds, ft, gamma, sid, ...) at a given gm/ID."""
        if figure == "vgs":
            return self.vgs_for(gm_id, l, vds, vsb)
        return self.at(figure, l, self.vgs_for(gm_id, l, vds, vsb), vds, vsb)
