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
EXTRACTED = Path("build/extracted/cdac.spice")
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
    vref: float
    temp_c: float


def side_for(capacitance, mim):
    return math.sqrt(capacitance / mim.ca) - mim.dw


def has_capacitors(path):
    return any(line[:1] in ("C", "c") for line in Path(path).read_text().splitlines())


def coupling(path):
    """Bit-line-to-top-plate capacitance per side and bit, in F, from an extracted netlist."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BrusarError(f"{path}: extracted netlist not found") from None
    found = {side: [0.0] * 8 for side in cdac.SIDES}
    bit_of = {cdac.bottom_net(side, group.name): (side, group.bit) for side in cdac.SIDES for group in cdac.GROUPS}
    capacitors = 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise BrusarError(f"{path}, line {number}: a capacitor needs two nodes and a value")
        capacitors += 1
        value = _capacitance(words[3], path, number)
        nodes = {words[1], words[2]}
        for side in cdac.SIDES:
            top = f"TOP{side}"
            if top in nodes:
                other = (nodes - {top}).pop() if len(nodes) == 2 else top
                if other in bit_of and bit_of[other][0] == side:
                    found[side][bit_of[other][1]] += value
    if capacitors == 0:
        raise BrusarError(f"{path}: no capacitor found, so the coupling can't be read")
    return found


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

    # top-plate parasitic
    cp = inputs["fixed_parasitic_ff"] * 1e-15
    bounds["parasitic"] = side_for(equations.cs_for_parasitic(cp, inputs["parasitic_fraction"]) / UNITS, mim)

    # coupling of the drawn array, as extracted
    carries = {}
    if extracted is not None:
        for side, bits in coupling(extracted).items():
            carries[side] = max(equations.carry_errors(bits))
        bounds["coupling"] = side_for(max(carries.values()) / inputs["carry_units"], mim)

    grid = inputs["grid_um"]
    side = math.ceil(round(max(bounds.values()) / grid, 6)) * grid
    side = round(side, 6)
    unit = mim.capacitance(side, side)
    sigma = mim.sigma(side, side)
    units = [group_units(bit) for bit in range(spec.bits)]
    return Sizing(side=side, bounds=bounds, unit_f=unit, cs_f=UNITS * unit, sigma_unit=sigma,
                  sigma_dnl_lsb=equations.dnl_sigma_carry(sigma, spec.bits),
                  ktc_lsb=equations.ktc_noise(UNITS * unit, hottest.temp) / spec.lsb(lowest.vdd),
                  attenuation=equations.attenuation(UNITS * unit, cp),
                  charge_c=equations.reference_charge(units, unit, cp, spec.vdd, spec.bits),
                  carry_units={side_name: value / unit for side_name, value in carries.items()},
                  vref=spec.vdd, temp_c=hottest.temp)


def group_units(bit):
    return sum(group.units for group in cdac.GROUPS if group.bit == bit)


def report(sizing, rate_hz):
    lines = [f"unit              {sizing.side:.2f} x {sizing.side:.2f} um, {sizing.unit_f * 1e15:.3f} fF",
             f"Cs per side       {sizing.cs_f * 1e12:.3f} pF ({UNITS} units)",
             "least side        " + ", ".join(f"{name} {value:.3f} um" for name, value in sizing.bounds.items()),
             f"sigma of a unit   {100 * sizing.sigma_unit:.3f} %",
             f"DNL at 127/128    sigma {sizing.sigma_dnl_lsb:.4f} LSB",
             f"kT/C              {sizing.ktc_lsb:.4f} LSB rms at {sizing.temp_c:g} C",
             f"attenuation a     {sizing.attenuation:.4f}",
             f"reference charge  {sizing.charge_c * 1e12:.3f} pC per conversion, "
             f"{sizing.charge_c * sizing.vref * 1e12:.3f} pJ, {sizing.charge_c * rate_hz * 1e6:.3f} uA at "
             f"{rate_hz / 1e6:g} MS/s"]
    if sizing.carry_units:
        lines.append("carry, extracted " + ", ".join(f"{side} {value:.4f} units"
                                                    for side, value in sizing.carry_units.items()))
    else:
        lines.append("carry, extracted not evaluated: no extracted netlist was read")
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
