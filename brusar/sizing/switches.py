import math
from dataclasses import dataclass, field
from pathlib import Path

from brusar import cdac, equations, kit, lookup, netlist, tables
from brusar.errors import BrusarError
from brusar.sizing.cdac import _capacitance

COMMAND = "brusar size switches --spec {spec}"
BOOTSWITCH = Path("cells/bootswitch.sizes.toml")
DRIVERS = Path("cells/drivers.sizes.toml")
CDAC = Path("cells/cdac.sizes.toml")
TABLES = Path("build/tables")
GRID = "reduced"
UNITS = 2 ** 8            # per side, the terminating unit included
SHORT = 0.15              # um, every switch and driver device
GRID_UM = 0.05            # widths are rounded up to this
WIDEST_FINGER = 4.0       # um, wider devices are drawn as repeated fingers
SENSE_V = 0.05            # V across a device whose on-resistance is read
INPUT_STEPS = 24          # points of the input range at which the switch's on-resistance is read

# DEVICES OF THE BOOTSTRAP CIRCUIT
# The devices other than the switch and the capacitor only move charge within the
# bootstrap circuit. Each is drawn at a small fixed width and checked below: the boost
# PMOS and the input device must bring the gate and the capacitor's bottom plate up well
# within the tracking budget, and the discharge path must pull the gate down before the
# input moves in hold. The bottom-plate device is four times the discharge path's width, so
# that in hold the capacitor's bottom plate reaches VSS before the gate has come down; the
# other order pulls the bottom plate below VSS and the cascode's drain to the full boosted gate.
# The boost PMOS is narrow on purpose: on a full-scale step its gate must not rise much faster
# than the loaded output can follow, or the switch's gate-drain voltage passes the stress bound
# (2.02 V at ff on the schematic with 2 um, 1.84 V with 0.5 um).
FIXED = {
    "inverter_n": ("nfet_01v8", 0.42), "inverter_p": ("pfet_01v8", 0.84),
    "charge": ("pfet_01v8", 1.0), "bottom": ("nfet_01v8", 4.0), "cascode": ("nfet_01v8", 1.0),
    "discharge": ("nfet_01v8", 0.42), "pull": ("pfet_01v8", 0.42), "boost": ("pfet_01v8", 0.5),
    "input": ("nfet_01v8", 1.0), "start": ("nfet_01v8", 0.42), "tie": ("nfet_01v8", 0.42),
}
GROUP_UNITS = (32, 16, 8, 4, 2, 1)


class SizingError(BrusarError):
    pass


@dataclass
class Sized:
    bootswitch: dict               # group: (model, w, fingers, l)
    drivers: dict
    lines: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)


def fingers_of(width):
    """Whole fingers no wider than WIDEST_FINGER, each rounded up to the grid."""
    count = max(1, math.ceil(width / WIDEST_FINGER - 1e-9))
    return count, round(max(0.42, GRID_UM * math.ceil(width / count / GRID_UM - 1e-9)), 3)


def _slow(spec):
    return max(spec.corners, key=lambda corner: (corner.temp, -corner.vdd))


def bottom_parasitics(path):
    """Each bottom-plate net's capacitance to fixed nets and to the other bit lines, in F, from an extracted cdac.

    The top plates are left out: the group's own units and the array's top-plate parasitic
    are counted apart.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SizingError(f"{path}: extracted netlist not found") from None
    nets = {cdac.bottom_net(side, group.name) for side in cdac.SIDES for group in cdac.GROUPS}
    found = {net: [0.0, 0.0] for net in sorted(nets)}
    capacitors = 0
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise SizingError(f"{path}, line {number}: a capacitor needs two nodes and a value")
        capacitors += 1
        value = _capacitance(words[3], path, number)
        for net, other in ((words[1], words[2]), (words[2], words[1])):
            if net in found and not other.startswith("TOP"):
                found[net][1 if other in nets else 0] += value
    if capacitors == 0:
        raise SizingError(f"{path}: no capacitor found, so the bit lines' parasitics can't be read")
    return {net: tuple(values) for net, values in found.items()}


def hand(spec, cdac_sizes=CDAC, tables_out=TABLES, grid=GRID, extracted=None):
    """The switch, its bootstrap capacitor and the drivers from the hand equations, at the slowest corner."""
    inputs = spec.switches
    if not inputs:
        raise SizingError(f"{spec.path}: the table switches is missing")
    if not spec.cdac or "fixed_parasitic_ff" not in spec.cdac:
        raise SizingError(f"{spec.path}: cdac.fixed_parasitic_ff is missing")
    slow = _slow(spec)
    devices = tables.devices(spec.kit, grid)
    for name in ("nfet_01v8", "pfet_01v8"):
        if name not in devices:
            raise SizingError(f"the kit table has no {name}, whose on-resistance sizes the switch and the drivers")

    def table(name):
        run = tables.Run(devices[name], slow.process, slow.temp)
        return lookup.load(run.table(tables_out))

    nfet, pfet = table("nfet_01v8"), table("pfet_01v8")
    mim = kit.mim(spec.kit)
    vdd, lsb = slow.vdd, spec.lsb(slow.vdd)
    unit = cdac.read_sizes(cdac_sizes)
    cu = mim.capacitance(unit["w"], unit["l"])
    lines, figures = [], {}

    # switch: tracks a full-scale step within the budget, at its highest on-resistance
    boosted = inputs["boost_fraction"] * vdd
    c_load = UNITS * cu + spec.cdac["fixed_parasitic_ff"] * 1e-15
    ron = []
    for step in range(INPUT_STEPS + 1):
        vin = vdd * step / INPUT_STEPS
        ron.append((SENSE_V / nfet.at("id", SHORT, boosted, SENSE_V, vin), vin))
    ron_worst, vin_worst = max(ron)
    ron_best = min(ron)[0]
    taus = equations.settling_taus(2 * vdd, inputs["tracking_lsb"] * lsb)
    track = inputs["track_ns"] * 1e-9
    width = equations.settling_width(ron_worst, c_load, taus, track)
    switch_fingers, switch_w = fingers_of(width)
    lines += [
        f"switch at {slow.name}: gate {boosted:.3f} V over its source, on-resistance {ron_best:.0f} to "
        f"{ron_worst:.0f} ohm um over 0 to {vdd:g} V, the highest at {vin_worst:.3f} V",
        f"  load {1e12 * c_load:.3f} pF ({UNITS} units of {1e15 * cu:.2f} fF and "
        f"{spec.cdac['fixed_parasitic_ff']:g} fF fixed), {taus:.2f} time constants for "
        f"{inputs['tracking_lsb']:g} LSB within {inputs['track_ns']:g} ns",
        f"  width {width:.2f} um, chosen {switch_fingers} x {switch_w:g} um "
        f"({ron_worst / (switch_fingers * switch_w):.0f} ohm at worst)",
    ]
    figures["switch_width_um"] = width

    # bootstrap capacitor: the gate node's own capacitance takes a share of the boost
    w_in, w_tie = FIXED["input"][1], FIXED["tie"][1]
    w_boost, w_charge, w_cascode = FIXED["boost"][1], FIXED["charge"][1], FIXED["cascode"][1]
    c_gate = (nfet.at("cgg", SHORT, boosted, SENSE_V, 0.0) * (switch_fingers * switch_w + w_in + w_tie)
              + pfet.at("cgg", SHORT, 0.0, SENSE_V, 0.0) * w_charge
              + pfet.at("cdd", SHORT, vdd, SENSE_V, 0.0) * w_boost
              + nfet.at("cdd", SHORT, vdd, vdd, 0.0) * w_cascode
              + (inputs["wiring_gate_ff"] + inputs["wiring_ct_ff"]) * 1e-15)
    c_boot = equations.boot_capacitance(c_gate, inputs["boost_fraction"])
    side = inputs["boot_unit_um"]
    units = max(1, math.ceil(c_boot / mim.capacitance(side, side) - 1e-9))
    drawn = units * mim.capacitance(side, side)
    fraction = equations.boosted_fraction(drawn, c_gate)
    lines += [
        f"bootstrap capacitor: gate and ct nodes {1e15 * c_gate:.2f} fF with {inputs['wiring_gate_ff']:g} and "
        f"{inputs['wiring_ct_ff']:g} fF of layout, {1e15 * c_boot:.1f} fF for "
        f"{inputs['boost_fraction']:g} of VDD, chosen {units} MIM units of {side:g} x {side:g} um "
        f"({1e15 * drawn:.1f} fF, {fraction:.3f} of VDD)",
    ]
    figures.update(gate_ff=1e15 * c_gate, boot_ff=1e15 * drawn, boosted_fraction=fraction)

    # charge movers of the bootstrap circuit against the tracking budget
    ron_boost = SENSE_V / pfet.at("id", SHORT, boosted, SENSE_V, 0.0) / w_boost
    ron_input = SENSE_V / nfet.at("id", SHORT, boosted, SENSE_V, vin_worst) / w_in
    tau_gate = ron_boost * c_gate
    tau_bottom = ron_input * drawn * c_gate / (drawn + c_gate)
    lines.append(f"gate rise through the boost PMOS: tau {1e12 * tau_gate:.0f} ps; bottom plate to VIN through "
                 f"the input device: tau {1e12 * tau_bottom:.0f} ps; both against {inputs['track_ns']:g} ns")
    figures.update(tau_gate_ps=1e12 * tau_gate, tau_bottom_ps=1e12 * tau_bottom)

    bootswitch = {name: (model, w, 1, SHORT) for name, (model, w) in FIXED.items()}
    bootswitch["switch"] = ("nfet_01v8", switch_w, switch_fingers, SHORT)
    bootswitch["capacitor"] = ("cap_mim_m3_1", side, units, side)

    # drivers: each group's bottom plates in series with the rest of the array
    ron_n = SENSE_V / nfet.at("id", SHORT, vdd, SENSE_V, 0.0)
    ron_p = SENSE_V / pfet.at("id", SHORT, vdd, SENSE_V, 0.0)
    isat_n, isat_p = nfet.at("id", SHORT, vdd, vdd, 0.0), pfet.at("id", SHORT, vdd, vdd, 0.0)
    band = inputs["settle_lsb"] * lsb
    settle = inputs["settle_ns"] * 1e-9
    lines.append(f"drivers at {slow.name}: nfet_01v8 {1e6 * isat_n:.0f} uA/um, then {ron_n:.0f} ohm um; pfet_01v8 "
                 f"{1e6 * isat_p:.0f} uA/um, then {ron_p:.0f} ohm um; half the swing at the saturation current, "
                 f"then to {inputs['settle_lsb']:g} LSB through the on-resistance, within {inputs['settle_ns']:g} ns")
    parasitics = bottom_parasitics(extracted) if extracted else None
    if parasitics is None:
        lines.append("  the bit lines' own parasitics are left out: no extracted cdac netlist was read")
    drivers = {}
    for units_in_group in GROUP_UNITS:
        # the worst bit of those whose groups have this many units
        load = max(equations.group_load(units_in_group, group_units(group.bit), group_units(group.bit + 1), cu, UNITS)
                   for group in cdac.GROUPS if group.units == units_in_group)
        # a neighbouring bit line can move the other way, so its coupling counts twice
        wire = 0.0
        if parasitics:
            wire = max(fixed + 2 * lines for net, (fixed, lines) in parasitics.items()
                       if net[2:] in {group.name for group in cdac.GROUPS if group.units == units_in_group})
            load += wire
        row = []
        for polarity, model, resistance, isat in (("n", "nfet_01v8", ron_n, isat_n), ("p", "pfet_01v8", ron_p, isat_p)):
            width = equations.driver_width(load, vdd, isat, resistance, band, settle)
            count, w = fingers_of(width)
            drivers[f"{polarity}{units_in_group}"] = (model, w, count, SHORT)
            row.append(f"{model} {width:.2f} um, chosen {count} x {w:g} um")
        lines.append(f"  {units_in_group:2d} units: load {1e15 * load:.1f} fF with {1e15 * wire:.1f} fF of bit line, "
                     + "; ".join(row))
    return Sized(bootswitch, drivers, lines, figures)


def group_units(bit):
    return sum(group.units for group in cdac.GROUPS if group.bit == bit)


def _table(devices, heading):
    parts = [heading]
    for name, (model, w, fingers, l) in devices.items():
        parts.append(f"[{name}]\nmodel = \"{model}\"\nw = {w:g}\nl = {l:g}\nfingers = {fingers}\n")
    return "\n".join(parts)


def write(sized, spec_path, root=".", extracted=None):
    root = Path(root)
    command = COMMAND.format(spec=spec_path) + (f" --extracted {extracted}" if extracted else "")
    (root / BOOTSWITCH).write_text(_table(
        sized.bootswitch, f"# Written by `{command}`.\n# Device sizes of the bootstrapped sampling switch, in um; "
                          f"the capacitor's fingers are MIM units in parallel.\n"))
    (root / DRIVERS).write_text(_table(
        sized.drivers, f"# Written by `{command}`.\n# Device sizes of the bottom-plate drivers, in um, by the "
                       f"unit count of the group that each inverter drives.\n"))
    return [root / BOOTSWITCH, root / DRIVERS, netlist.write("bootswitch", root), netlist.write("drivers", root)]
