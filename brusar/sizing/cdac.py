import math
import re
from dataclasses import dataclass
from pathlib import Path

from brusar import cdac, equations, kit, netlist
from brusar.errors import BrusarError
from brusar.layout import cdac as drawing

COMMAND = "brusar size cdac --spec {spec}"
UNITS = 2 ** 8  # per side, the terminating unit included
SIZES = Path("cells/cdac.sizes.toml")
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


@dataclass
class Sizing:
    side: float            # um, w = l
    bounds: dict           # least side in um from each constraint
    unit_f: float
    cs_f: float
    sigma_unit: float
    sigma_dnl_lsb: float
    ktc_lsb: float
    attenuation: float
    charge_c: float        # from VREFP per conversion, both arrays
    carry_units: dict      # worst carry error per side from the extracted array, if read
    own_parasitic: float   # the extracted array's own top-plate parasitic against its Cs, if read
    cp_f: float            # the whole top-plate parasitic
    vref: float
    temp_c: float


def side_for(capacitance, mim):
    return math.sqrt(capacitance / mim.ca) - mim.dw


def has_capacitors(path):
    return any(line[:1] in ("C", "c") for line in Path(path).read_text().splitlines())


@dataclass
class Extracted:
    coupling: dict   # F from each bit's bottom nets to its own top plate, per side, bits 0 to 7
    parasitic: dict  # F from each top plate to every net that does not switch: VSS, VREFN, the other top plate
    cs: dict         # F of the MIM units on each top plate, at the kit's nominal capacitance


def read_extracted(path, mim=None):
    """Coupling, parasitic and unit capacitance of each top plate in an extracted netlist."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BrusarError(f"{path}: extracted netlist not found") from None
    mim = mim or kit.mim()
    tops = {f"TOP{side}": side for side in cdac.SIDES}
    found = Extracted({side: [0.0] * 8 for side in cdac.SIDES}, dict.fromkeys(cdac.SIDES, 0.0),
                      dict.fromkeys(cdac.SIDES, 0.0))
    bit_of = {cdac.bottom_net(side, group.name): (side, group.bit) for side in cdac.SIDES for group in cdac.GROUPS}
    capacitors = 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Xx" and cdac.MODEL in words and words[1] in tops:
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            try:
                found.cs[tops[words[1]]] += mim.capacitance(float(sizes["w"]), float(sizes["l"]))
            except (KeyError, ValueError):
                raise BrusarError(f"{path}, line {number}: a MIM unit without a w and l in um") from None
        if words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise BrusarError(f"{path}, line {number}: a capacitor needs two nodes and a value")
        capacitors += 1
        value = _capacitance(words[3], path, number)
        for top, side in tops.items():
            if top not in words[1:3]:
                continue
            other = words[2] if words[1] == top else words[1]
            if other in bit_of and bit_of[other][0] == side:
                found.coupling[side][bit_of[other][1]] += value
            elif other not in bit_of:
                found.parasitic[side] += value
    if capacitors == 0:
        raise BrusarError(f"{path}: no capacitor found, so the coupling can't be read")
    return found


def coupling(path):
    """Bit-line-to-top-plate capacitance per side and bit, in F, from an extracted netlist."""
    return read_extracted(path).coupling


def _capacitance(text, path, number):
    match = re.fullmatch(r"(?:c=)?([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)F?", text, re.I)
    if not match:
        raise BrusarError(f"{path}, line {number}: {text!r} is not a capacitance")
    return float(match[1]) * SUFFIXES.get(match[2].lower(), 1.0)


def size(spec, extracted=None):
    """The unit side from kT/C, matching, the top-plate parasitic and, when read, the coupling."""
    inputs = spec.cdac
    if not inputs:
        raise BrusarError(f"{spec.path}: the table cdac is missing")
    mim = kit.mim(spec.kit)
    hottest = max(spec.corners, key=lambda corner: corner.temp)
    lowest = min(spec.corners, key=lambda corner: corner.vdd)
    bounds = {"capm.1": cdac.MINIMUM_SIDE, "layout": drawing.SHORTEST / 1000}

    # kT/C at the hottest corner against the smallest LSB
    noise = inputs["ktc_noise_lsb"] * spec.lsb(lowest.vdd)
    bounds["kT/C"] = side_for(equations.cs_for_ktc(noise, hottest.temp) / UNITS, mim)

    # matching at the major carry
    sigma_unit = 0.5 / inputs["dnl_sigmas"] / equations.dnl_sigma_carry(1.0, spec.bits)
    bounds["matching"] = mim.mismatch / sigma_unit - mim.dw

    # coupling and parasitic of the drawn array, as extracted
    carries, own = {}, 0.0
    if extracted is not None:
        drawn = read_extracted(extracted, mim)
        for side, bits in drawn.coupling.items():
            carries[side] = max(equations.carry_errors(bits))
        bounds["coupling"] = side_for(max(carries.values()) / inputs["carry_units"], mim)
        if not all(drawn.cs.values()):
            raise BrusarError(f"{extracted}: a top plate without MIM units")
        own = max(drawn.parasitic[side] / drawn.cs[side] for side in cdac.SIDES)

    # top-plate parasitic
    # The array's own share grows with the array, so only what is left of the budget holds the fixed part.
    fixed = inputs["fixed_parasitic_ff"] * 1e-15
    left = inputs["parasitic_fraction"] - own
    if left <= 0:
        raise BrusarError(f"{extracted}: the array's own top-plate parasitic is {100 * own:.2f} % of Cs, "
                          f"the whole budget of {100 * inputs['parasitic_fraction']:g} %")
    bounds["parasitic"] = side_for(equations.cs_for_parasitic(fixed, left) / UNITS, mim)

    grid = inputs["grid_um"]
    side = math.ceil(round(max(bounds.values()) / grid, 6)) * grid
    side = round(side, 6)
    unit = mim.capacitance(side, side)
    sigma = mim.sigma(side, side)
    cp = fixed + own * UNITS * unit
    units = [group_units(bit) for bit in range(spec.bits)]
    return Sizing(side=side, bounds=bounds, unit_f=unit, cs_f=UNITS * unit, sigma_unit=sigma,
                  sigma_dnl_lsb=equations.dnl_sigma_carry(sigma, spec.bits),
                  ktc_lsb=equations.ktc_noise(UNITS * unit, hottest.temp) / spec.lsb(lowest.vdd),
                  attenuation=equations.attenuation(UNITS * unit, cp),
                  charge_c=equations.reference_charge(units, unit, cp, spec.vdd, spec.bits),
                  carry_units={side_name: value / unit for side_name, value in carries.items()},
                  own_parasitic=own if extracted is not None else None, cp_f=cp, vref=spec.vdd, temp_c=hottest.temp)


def group_units(bit):
    return sum(group.units for group in cdac.GROUPS if group.bit == bit)


def report(sizing, rate_hz):
    lines = [f"unit              {sizing.side:.2f} x {sizing.side:.2f} um, {sizing.unit_f * 1e15:.3f} fF",
             f"Cs per side       {sizing.cs_f * 1e12:.3f} pF ({UNITS} units)",
             "least side        " + ", ".join(f"{name} {value:.3f} um" for name, value in sizing.bounds.items()),
             f"sigma of a unit   {100 * sizing.sigma_unit:.3f} %",
             f"DNL at 127/128    sigma {sizing.sigma_dnl_lsb:.4f} LSB",
             f"kT/C              {sizing.ktc_lsb:.4f} LSB rms at {sizing.temp_c:g} C",
             f"attenuation a     {sizing.attenuation:.4f} with Cp {sizing.cp_f * 1e15:.1f} fF",
             f"reference charge  {sizing.charge_c * 1e12:.3f} pC per conversion, "
             f"{sizing.charge_c * sizing.vref * 1e12:.3f} pJ, {sizing.charge_c * rate_hz * 1e6:.3f} uA at "
             f"{rate_hz / 1e6:g} MS/s"]
    if sizing.carry_units:
        lines.append("carry, extracted " + ", ".join(f"{side} {value:.4f} units"
                                                    for side, value in sizing.carry_units.items()))
        lines.append(f"Cp of the array   {100 * sizing.own_parasitic:.2f} % of Cs, extracted")
    else:
        lines.append("carry, extracted not evaluated: no extracted netlist was read")
        lines.append("Cp of the array   not evaluated: no extracted netlist was read")
    return "\n".join(lines) + "\n"


def write(sizing, spec_path, root=".", extracted=None):
    root = Path(root)
    command = COMMAND.format(spec=spec_path) + (f" --extracted {extracted}" if extracted else "")
    table = (f"# written by `{command}`\n"
             f"[unit]\nmodel = \"{cdac.MODEL}\"\nw = {sizing.side:g}\nl = {sizing.side:g}\n\n"
             f"[figures]\nunit_ff = {sizing.unit_f * 1e15:.4f}\ncs_pf = {sizing.cs_f * 1e12:.4f}\n"
             f"sigma_dnl_lsb = {sizing.sigma_dnl_lsb:.5f}\nktc_lsb = {sizing.ktc_lsb:.5f}\n"
             f"attenuation = {sizing.attenuation:.5f}\nreference_charge_pc = {sizing.charge_c * 1e12:.4f}\n")
    (root / SIZES).write_text(table)
    return root / SIZES, netlist.write("cdac", root)
