#!/usr/bin/env python3
import argparse
import sys
import time
from pathlib import Path

from brusar import ngspice, spec
from brusar.benches import comparator
from brusar.errors import BrusarError


def main(argv=None):
    parser = argparse.ArgumentParser(description="The comparator's noise bench on one netlist at one corner, "
                                                 "with a chosen number of decisions per level.")
    parser.add_argument("netlist")
    parser.add_argument("corner", help="a corner of the spec file, such as tt")
    parser.add_argument("per_level", type=int, help="counted decisions at each input level")
    parser.add_argument("folder", help="run folder, placed under build/noise_study/")
    parser.add_argument("--spec", default="specs/sar8_1v2.toml")
    arguments = parser.parse_args(argv)
    if arguments.per_level < 1:
        parser.error(f"per_level {arguments.per_level} must be at least 1")

    folder = Path("build") / "noise_study" / arguments.folder
    start = time.monotonic()
    try:
        corner = spec.read(arguments.spec).corner(arguments.corner)
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(ngspice.header(corner))
        figures = comparator.noise(header, arguments.netlist, corner.vdd, folder, corner.name,
                                   per_level=arguments.per_level)
    except BrusarError as error:
        print(f"{folder}: FAILED after {time.monotonic() - start:.0f} s: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start

    # ratio to the prediction
    predicted = figures["noise_predicted_lsb"]
    print(f"folder = {folder}")
    print(f"netlist = {Path(arguments.netlist).resolve()}")
    print(f"corner = {corner.name} ({corner.process}, {corner.vdd} V, {corner.temp} C)")
    print(f"per_level = {arguments.per_level}")
    for name in ("noise_lsb", "noise_se_lsb", "noise_predicted_lsb", "t_int_ps", "density_nv", "trip_after_low_mv"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"ratio = {figures['noise_lsb'] / predicted:.6g}")
    print(f"ratio_se = {figures['noise_se_lsb'] / predicted:.6g}")
    print(f"wall_s = {wall:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
