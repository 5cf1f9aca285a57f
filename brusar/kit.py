import re
from dataclasses import dataclass

from brusar import ngspice
from brusar.errors import BrusarError

MIM_FILES = {"ca": "continuous/parameters_cap_{passive}.spice", "dw": "continuous/parameters_cap_{passive}.spice",
             "mismatch": "continuous/models_global.spice"}
MIM_PARAMETERS = {"ca": "sw_cap_mim_ca", "dw": "sw_cap_mim_dw", "mismatch": "sw_mm_cmim"}


@dataclass(frozen=True)
class Mim:
    ca: float        # F/um2
    dw: float        # um, added to w and l
    mismatch: float  # sigma of dC/C for 1 um2 of (w + dw)(l + dw)

    def capacitance(self, w, l):
        return self.ca * (w + self.dw) * (l + self.dw)

    def sigma(self, w, l):
        """Relative sigma of one unit: the kit scales its mismatch by 1 / sqrt(area)."""
        return self.mismatch / ((w + self.dw) * (l + self.dw)) ** 0.5


def _value(path, name):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BrusarError(f"the kit's model file {path} does not exist") from None
    match = re.search(rf"\b{name}\s*=\s*\{{?\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
    if not match:
        raise BrusarError(f"{path}: no value for {name}")
    return float(match[1])


def mim(kit="sky130", passive="nom"):
    """The nominal MIM parameters of cap_mim_m3_1 from the kit's own model files."""
    folder = ngspice.kit_library(kit).parent
    values = {key: _value(folder / MIM_FILES[key].format(passive=passive), name)
              for key, name in MIM_PARAMETERS.items()}
    return Mim(ca=values["ca"], dw=values["dw"] * 1e6, mismatch=values["mismatch"])
