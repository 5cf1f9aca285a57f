from pathlib import Path

from brusar import cdac, equations, kit, ngspice
from brusar.measure import linearity
from brusar.benches import BenchError, render
from brusar.sizing import cdac as sizing

SIZES = Path(__file__).resolve().parents[2] / "cells" / "cdac.sizes.toml"
SPACING = 10e-9
EDGE = 0.5e-9
SETTLE = 4e-9


def steps():
    """Every bottom-plate net and the time of its step, P groups first."""
    nets = [cdac.bottom_net(side, group.name) for side in cdac.SIDES for group in cdac.GROUPS]
    return [(net, (index + 1) * SPACING) for index, net in enumerate(nets)]


def weights(figures, vdd):
    """Top-plate steps per volt of each group, from the measured levels."""
    found = {}
    for side in cdac.SIDES:
        for group in cdac.GROUPS:
            net = cdac.bottom_net(side, group.name).lower()
            found[(side, group.name)] = tuple(
                (figures[f"{top}_{net}_after"] - figures[f"{top}_{net}_before"]) / vdd for top in ("p", "n"))
    return found


def linearity_bench(header_path, netlist_path, vdd, folder, corner=""):
    header, netlist = Path(header_path).resolve(), Path(netlist_path).resolve()
    for name, path in (("header", header), ("netlist", netlist)):
        if not path.is_file():
            raise BenchError(f"the {name} {path} does not exist")
    folder = Path(folder)
    plan = steps()
    deck = render("linearity.sp", header=header, netlist=netlist, vdd=vdd, step=vdd, steps=plan,
                  ports=cdac.ports(), edge=EDGE, settle=SETTLE, stop=plan[-1][1] + SPACING)
    names = [f"{top}_{net.lower()}_{when}" for net, _ in plan for top in ("p", "n") for when in ("before", "after")]
    measured = weights(ngspice.run(deck, folder, "linearity", corner, expect=names), vdd)
    linearity.write_weights(folder / "weights.csv", measured)
    found = linearity.figures(linearity.read_weights(folder / "weights.csv"))

    figures = {"dnl_lsb": found["dnl_lsb"], "inl_lsb": found["inl_lsb"], "dnl_code": found["dnl_code"],
               "inl_code": found["inl_code"], "dnl_carry_lsb": found["dnl_carry_lsb"],
               "gain": sum(linearity.bit_weights(measured)) / 2}

    # carries from the extracted bit-line coupling; a schematic has none to read
    if sizing.has_capacitors(netlist):
        sizes = cdac.read_sizes(SIZES)
        unit = kit.mim().capacitance(sizes["w"], sizes["l"])
        carry = max(max(equations.carry_errors(bits)) for bits in sizing.coupling(netlist).values())
        figures["carry_units"] = carry / unit
    return figures


BENCHES = {"linearity": linearity_bench}
