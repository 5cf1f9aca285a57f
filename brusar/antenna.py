import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from brusar.errors import BrusarError, load_toml

REPOSITORY = Path(__file__).resolve().parents[1]
SCRIPT = REPOSITORY / "scripts" / "antenna.tcl"
RUNS = Path("build/antenna")
PARALLEL = 4  # Magic processes at a time
# A time limit by count can't be given to Magic. The top cell takes seconds, so half an hour only
# stops a run that hangs.
TIMEOUT = 1800

# MAGIC'S CHATTER
# every line that Magic prints on its way to the check and that says nothing about the result
STDOUT_CHATTER = [re.compile(pattern) for pattern in (
    r"",
    r"Magic \d+\.\d+ revision \d+ - Compiled on .*",
    r"Starting magic under Tcl interpreter",
    r"Using the terminal as the console\.",
    r"WARNING: RLIMIT_NOFILE is above \d+ and Tcl_Version<\d+ this may cause runtime issues \[rlim_cur=\d+\]",
    r"Using NULL graphics device\.",
    r"Processing system \.magicrc file",
    r"Switching to (WIRING|NETLIST|PICK|BOX) tool\.",
    r"Sourcing design \.magicrc for technology sky130A \.\.\.",
    r"\d+ Magic internal units = \d+ Lambda",
    r"Input style sky130\(\): scaleFactor=\d+, multiplier=\d+",
    r"The following types are not handled by extraction and will be treated as non-electrical types:",
    r"\s+ubm\s*",
    r"Scaled tech values by \d+ / \d+ to match internal grid scaling",
    r"Loading sky130A Device Generator Menu \.\.\.",
    r'Loading ".*antenna\.tcl" from command line\.',
    r"Warning: Calma reading is not undoable!  I hope that's OK\.",
    r"Library written using GDS-II Release [\d.]+",
    r"Library name: \S+",
    r'Reading "[^"]+"\.',
    r"Extracting \S+ into \S+\.ext:",
    r"Reading extract file\.",
    r"Building flattened netlist\.",
    r"Running antenna checks\.",
    r"\s*\d+ gates analyzed\.",
    r"Feedback #\d+: Antenna error at plane \w+",
)]
STDERR_CHATTER = [re.compile(r"CIF file read warning: CIF style sky130\(\): units rescaled by factor of \d+ / \d+")]

# MAGIC'S REPORT
FINISHED = "antennacheck finished."
NUMBER = r"[-+]?(?:\d+\.?\d*(?:[eE][-+]?\d+)?|inf)"
RECT = r"\((-?\d+) (-?\d+)\) to \((-?\d+) (-?\d+)\)"
EXTRACT_WARNINGS = re.compile(r"(\S+): (\d+) warnings?")
TOTAL_WARNINGS = re.compile(r"Total of (\d+) warnings?\.")
INSTANCE = re.compile(r"Cell: (\S+)")
VIOLATION = re.compile(r"Antenna violation detected at plane (\w+(?: contact)?)")
RATIO = re.compile(rf"Effective antenna ratio ({NUMBER}) > limit ({NUMBER})")
GATE_RECT = re.compile(rf"Gate rect {RECT}")
ANTENNA_RECT = re.compile(rf"Antenna rect {RECT}")
# printed by scripts/antenna.tcl
GATE = re.compile(r"gate (-?\d+) (-?\d+) (-?\d+) (-?\d+) net (\S.*)")


class AntennaError(BrusarError):
    pass


@dataclass(frozen=True)
class Violation:
    net: str
    plane: str
    ratio: float
    limit: float
    instance: str = ""  # the cell use that holds the gate, as Magic names it

    def __str__(self):
        where = f" in {self.instance}" if self.instance else ""
        return f"net {self.net}{where} at {self.plane}: ratio {self.ratio:.6g} > limit {self.limit:.6g}"


def readable(line, chatter):
    return any(pattern.fullmatch(line) for pattern in chatter)


def gates(stdout, cell):
    """The net of every gate rectangle that the script printed, by rectangle."""
    nets = {}
    for number, line in enumerate(stdout.splitlines(), 1):
        if line.startswith("gate "):
            match = GATE.fullmatch(line.strip())
            if not match:
                raise AntennaError(f"{cell}: Magic's output, line {number}: a gate without its net: {line!r}")
            nets[tuple(int(value) for value in match.groups()[:4])] = match[5].strip()
    return nets


def violations(stderr, nets, cell):
    """The violations of Magic's report, the largest excess over its limit first."""
    found = []
    lines = stderr.splitlines()
    number = 0
    instance = ""
    while number < len(lines):
        line = lines[number].strip()
        number += 1
        if match := INSTANCE.fullmatch(line):
            instance = match[1]
            if number >= len(lines) or not VIOLATION.fullmatch(lines[number].strip()):
                raise AntennaError(f"{cell}: Magic's errors, line {number}: no violation after {line!r}")
            continue
        match = VIOLATION.fullmatch(line)
        if not match:
            if not (TOTAL_WARNINGS.fullmatch(line) or readable(line, STDERR_CHATTER)):
                raise AntennaError(f"{cell}: Magic's errors, line {number}: can't read {line[:200]!r}")
            continue
        plane = match[1]

        # the ratio, the gate and the wire follow
        block = [entry.strip() for entry in lines[number:number + 3]]
        ratio = RATIO.fullmatch(block[0]) if len(block) > 0 else None
        gate = GATE_RECT.fullmatch(block[1]) if len(block) > 1 else None
        wire = ANTENNA_RECT.fullmatch(block[2]) if len(block) > 2 else None
        if not (ratio and gate and wire):
            raise AntennaError(f"{cell}: Magic's errors, line {number}: the violation at {plane} lacks its ratio, "
                               f"gate or wire: {block!r}")
        number += 3
        rect = tuple(int(value) for value in gate.groups())
        net = nets.get(rect, "unnamed, gate at ({} {}) to ({} {})".format(*rect))
        found.append(Violation(net, plane, float(ratio[1]), float(ratio[2]), "" if instance == cell else instance))
        instance = ""
    # Magic scales the ratio and the limit it prints by the largest limit of any layer, so only
    # their quotient is the excess over the rule of the plane checked.
    return sorted(found, key=lambda violation: violation.ratio / violation.limit, reverse=True)


def parse(stdout, stderr, cell):
    """Magic's violations for one cell and the number of warnings of its extraction.

    Any line that is not Magic's known chatter or report is an error, and so is an output
    without the lines that end the check and the script.
    """
    if not stdout.strip() and not stderr.strip():
        raise AntennaError(f"{cell}: Magic printed nothing")
    finished = f"antenna check of {cell} finished"
    warnings = 0
    for number, line in enumerate(stdout.splitlines(), 1):
        if line in (FINISHED, finished) or line.startswith("gate "):
            continue
        if match := EXTRACT_WARNINGS.fullmatch(line):
            warnings += int(match[2])
            continue
        if not readable(line, STDOUT_CHATTER):
            raise AntennaError(f"{cell}: Magic's output, line {number}: can't read {line[:200]!r}")
    lines = stdout.splitlines()
    if FINISHED not in lines:
        raise AntennaError(f"{cell}: Magic's output lacks {FINISHED!r}, so the check did not run to its end")
    if finished not in lines:
        raise AntennaError(f"{cell}: Magic's output lacks {finished!r}, so the script stopped early")
    return violations(stderr, gates(stdout, cell), cell), warnings


def executable(cell):
    found = shutil.which("magic")
    if not found:
        raise AntennaError(f"{cell}: magic is not on PATH")
    return found


def startup(cell):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AntennaError(f"{cell}: PDK_ROOT is not set, so the kit's Magic startup file can't be found")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise AntennaError(f"{cell}: the kit's Magic startup file {path} does not exist")
    return path


def run(cell, gds, folder, timeout=TIMEOUT, magic=None):
    """Magic's standard output and errors for the antenna check of one cell, run in FOLDER."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise AntennaError(f"{cell}: the layout {gds} does not exist")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Magic prints the script's path, so a relative one keeps machine paths out of its output.
    script = os.path.relpath(SCRIPT, folder.resolve())
    command = [magic or executable(cell), "-dnull", "-noconsole", "-rcfile", str(startup(cell)), script]
    environment = dict(os.environ, ANTENNA_GDS=str(gds), ANTENNA_CELL=cell)
    try:
        done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise AntennaError(f"{cell}: Magic did not finish within {timeout} s; see {folder}") from None
    except OSError as error:
        raise AntennaError(f"{cell}: Magic did not start: {error}") from None
    (folder / "magic.out").write_text(done.stdout)
    (folder / "magic.err").write_text(done.stderr)
    if done.returncode != 0:
        last = (done.stderr.strip().splitlines() or ["no message"])[-1]
        raise AntennaError(f"{cell}: Magic exited with status {done.returncode} ({last[:200]}); "
                           f"see {folder / 'magic.err'}")
    return done.stdout, done.stderr


def check(cell, gds, folder, timeout=TIMEOUT, magic=None):
    """The extraction warnings of a cell that passes; an error naming every violation otherwise."""
    found, warnings = parse(*run(cell, gds, folder, timeout, magic), cell)
    if found:
        listed = "; ".join(str(violation) for violation in found)
        raise AntennaError(f"{cell}: {len(found)} antenna violation{'s' * (len(found) > 1)}: {listed}")
    return warnings


def cells(config):
    """(cell, layout) for every cell of a sign-off configuration."""
    table = load_toml(config, "sign-off configuration")
    library = table.get("library", {})
    names, pattern = library.get("cells"), library.get("layout")
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise AntennaError(f"{config}: [library] cells is missing or not a list of names")
    if not isinstance(pattern, str) or "{cell}" not in pattern:
        raise AntennaError(f"{config}: [library] layout is missing or has no {{cell}}")
    return [(name, Path(pattern.format(cell=name))) for name in names]


def outcome(cell, gds, timeout):
    try:
        warnings = check(cell, gds, RUNS / cell, timeout)
    except BrusarError as error:
        return False, str(error)
    note = f" (Magic's extraction gave {warnings} warning{'s' * (warnings != 1)})" if warnings else ""
    return True, f"{cell}: pass{note}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m brusar.antenna",
                                     description="Magic's antenna check with the kit's rules on every cell")
    parser.add_argument("config", help="sign-off configuration, e.g. signoff/sar8.toml")
    args = parser.parse_args(argv)
    try:
        listed = cells(args.config)
    except BrusarError as error:
        print(f"antenna: {error}", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(PARALLEL) as pool:
        results = list(pool.map(lambda entry: outcome(*entry, TIMEOUT), listed))
    for passed, line in results:
        print(line)
    failed = sum(not passed for passed, _ in results)
    if failed:
        print(f"antenna: {failed} of {len(results)} cells failed")
        return 1
    print("antenna: every cell passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
