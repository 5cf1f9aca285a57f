import os
import sys

from brusar.benches import comparator, conversion, fft, linearity, logic, switches
from brusar.errors import BrusarError

BENCHES = dict(comparator.BENCHES) | conversion.BENCHES | fft.BENCHES | linearity.BENCHES | logic.BENCHES | switches.BENCHES


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m brusar.benches {{{','.join(sorted(BENCHES))}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        print(f"{bench}: {missing[0]} is not set", file=sys.stderr)
        return 2
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        print(f"{bench}: SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a number", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[bench](os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd,
                                 os.environ["SIGNOFF_DIR"], corner=os.environ.get("SIGNOFF_CORNER", ""))
    except BrusarError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
