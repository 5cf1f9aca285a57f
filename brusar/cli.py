import argparse
import sys

from brusar import netlist, spec, verify
from brusar.errors import BrusarError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="brusar")
    commands = parser.add_subparsers(dest="command", required=True)

    made = commands.add_parser("netlist", help="write cells/CELL.spice from its size table, or the SAR logic's "
                                               "netlist from its routed database")
    made.add_argument("cell", choices=sorted([*netlist.CELLS, "sar8", "sar_logic"]))
    made.add_argument("--odb", help="sar_logic: the routed database (default the flow's under build/sar_logic)")
    made.add_argument("--out", help="sar_logic: the netlist to write (default build/sar_logic/sar_logic.spice)")

    drawn = commands.add_parser("layout", help="draw a cell's layout from its size table")
    drawn.add_argument("cell", choices=["bootswitch", "cdac", "comparator", "drivers", "sar_logic", "sar8"],
                       help="sar_logic: the flow's routed GDS with its pin shapes drawn as metal; sar8: every "
                            "cell, the logic block through its flow, and the top cell")
    drawn.add_argument("out", nargs="?", help="GDS file to write (default build/layout/CELL.gds)")
    drawn.add_argument("--sizes", help="size table (default cells/CELL.sizes.toml)")
    drawn.add_argument("--top", action="store_true",
                       help="sar8: only the top cell, from the cells' layouts already in build/layout")

    extracted = commands.add_parser("extract", help="the extracted netlists of a chip's cells, by signoff extract")
    extracted.add_argument("chip", choices=["sar8"])
    extracted.add_argument("--config", default="signoff/sar8.toml")

    sized = commands.add_parser("size", help="size a cell and write its size table and netlist")
    sized.add_argument("cell", choices=["cdac", "comparator", "switches"])
    sized.add_argument("--spec", default="specs/sar8_1v2.toml")
    sized.add_argument("--extracted", help="cdac: extracted netlist whose bit-line coupling bounds the unit; switches: the extracted cdac, whose bit lines load the drivers")
    sized.add_argument("--trials", type=int, default=150, help="comparator: finished trials of the study")
    sized.add_argument("--seed", type=int, default=11, help="comparator: the TPE sampler's seed")
    sized.add_argument("--storage", default="sqlite:///build/sizing/comparator.db",
                       help="comparator: Optuna RDB storage URL of the study")

    tabled = commands.add_parser("tables", help="gm/ID tables and Pelgrom coefficients of the kit's devices")
    tabled.add_argument("action", nargs="?", default="build", choices=["build", "accuracy", "benchmark", "offset"],
                        help="build the tables (default), compare them with ngspice, time them, "
                             "or predict the comparator pair's offset")
    tabled.add_argument("--spec", default="specs/sar8_1v2.toml")
    tabled.add_argument("--devices", help="comma-separated devices (default every device of the kit table)")
    tabled.add_argument("--corners", help="comma-separated corners (default the spec file's)")
    tabled.add_argument("--temps", help="comma-separated temperatures in C (default each corner's own)")
    tabled.add_argument("--grid", default="full", choices=["full", "reduced"])
    tabled.add_argument("--out", default="build/tables")
    tabled.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs, one thread each")
    tabled.add_argument("--samples", type=int, default=20, help="benchmark: bias points run one process each")
    tabled.add_argument("--results", default="build/verify/comparator/results.csv",
                        help="offset: the results of brusar verify comparator")

    checked = commands.add_parser("verify", help="run a cell's benches over the spec's corners on its schematic")
    checked.add_argument("cell", choices=sorted(verify.BENCHES))
    checked.add_argument("--spec", default="specs/sar8_1v2.toml")
    checked.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs, one thread each")
    checked.add_argument("--record", action="store_true",
                         help="comparator: only simulate the sizing record's worst figures again")
    checked.add_argument("--extracted", help="comparator: simulate the record's figures on this extracted netlist "
                                             "and print them beside the search's")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist" and arguments.cell == "sar_logic":
            from brusar import logic
            print(logic.write(arguments.odb or logic.ODB, arguments.out or logic.SPICE))
        elif arguments.command == "netlist":
            print(netlist.write(arguments.cell))
        elif arguments.command == "layout" and arguments.cell == "sar8":
            from brusar.layout import sar8
            print(sar8.draw(arguments.out or "build/layout/sar8.gds", cells=not arguments.top))
        elif arguments.command == "extract":
            from brusar.layout import sar8
            for path in sar8.extract(arguments.config):
                print(path)
        elif arguments.command == "layout" and arguments.cell == "sar_logic":
            from brusar import logic
            print(logic.with_pin_metal(out=arguments.out or logic.LAYOUT))
        elif arguments.command == "layout":
            from brusar.layout import bootswitch, cdac, comparator, drivers
            generator = {"bootswitch": bootswitch, "cdac": cdac, "comparator": comparator,
                         "drivers": drivers}[arguments.cell]
            print(generator.write(arguments.sizes or f"cells/{arguments.cell}.sizes.toml",
                                  arguments.out or f"build/layout/{arguments.cell}.gds"))
        elif arguments.command == "size" and arguments.cell == "comparator":
            from brusar.sizing import comparator as sizing
            chip = spec.read(arguments.spec)
            result = sizing.search(chip, arguments.trials, arguments.seed, arguments.storage)
            print(sizing.report(result), end="")
            for path in sizing.write(result, arguments.spec):
                print(f"wrote {path}")
        elif arguments.command == "size" and arguments.cell == "switches":
            from brusar.sizing import switches as sizing
            chip = spec.read(arguments.spec)
            sized = sizing.hand(chip, extracted=arguments.extracted)
            print("\n".join(sized.lines))
            for path in sizing.write(sized, arguments.spec, extracted=arguments.extracted):
                print(f"wrote {path}")
        elif arguments.command == "size":
            from brusar.sizing import cdac as sizing
            chip = spec.read(arguments.spec)
            result = sizing.size(chip, arguments.extracted)
            print(sizing.report(result, chip.sample_rate_hz), end="")
            for path in sizing.write(result, arguments.spec, extracted=arguments.extracted):
                print(f"wrote {path}")
        elif arguments.command == "tables":
            from brusar import tablecheck
            return tablecheck.main(arguments)
        elif arguments.command == "verify":
            chip = spec.read(arguments.spec)
            if arguments.cell == "comparator" and arguments.extracted:
                from brusar import resimulate
                print(resimulate.extracted(chip, arguments.extracted, jobs_count=arguments.jobs), end="")
                return 0
            if arguments.cell == "comparator":
                from brusar import resimulate
                record, found, _, rejected = resimulate.check(chip, jobs_count=arguments.jobs)
                print(f"sizing record {resimulate.RECORD} simulated again:")
                print(resimulate.table(record, found), end="")
                for message in rejected:
                    print(f"brusar: sizing rejected, {message}", file=sys.stderr)
                if rejected:
                    return 1
                if arguments.record:
                    return 0
            out, missed = verify.verify(arguments.cell, chip, jobs_count=arguments.jobs)
            print((out / "summary.md").read_text(), end="")
            print(f"results in {out / 'results.csv'}")
            for bench, name, corner, seed, value, verdict in missed:
                at = " ".join(str(part) for part in (corner, seed) if part not in ("", None))
                print(f"brusar: {bench}.{name} = {value:.4g} at {at} misses its limit", file=sys.stderr)
            return 1 if missed else 0
    except BrusarError as error:
        print(f"brusar: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
