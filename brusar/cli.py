import argparse
import sys

from brusar import netlist
from brusar.errors import BrusarError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="brusar")
    commands = parser.add_subparsers(dest="command", required=True)

    made = commands.add_parser("netlist", help="write cells/CELL.spice from its size table")
    made.add_argument("cell", choices=sorted(netlist.CELLS))

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist":
            print(netlist.write(arguments.cell))
    except BrusarError as error:
        print(f"brusar: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
