import re
from dataclasses import dataclass
from pathlib import Path

from brusar.errors import BrusarError, load_toml

ROWS = COLUMNS = 16
MODEL = "sky130_fd_pr__cap_mim_m3_1"
TERMINATION = "T"
MINIMUM_SIDE = 1.0  # capm.1


@dataclass(frozen=True)
class Group:
    name: str  # 7A, 6B, 5, ... as in the bottom-plate net BP7A
    bit: int
    units: int


# GROUPS
# Bits 7 and 6 are split into groups of 32 units, each with its own bottom-plate net and driver.
GROUPS = (Group("7A", 7, 32), Group("7B", 7, 32), Group("7C", 7, 32), Group("7D", 7, 32),
          Group("6A", 6, 32), Group("6B", 6, 32), Group("5", 5, 32), Group("4", 4, 16),
          Group("3", 3, 8), Group("2", 2, 4), Group("1", 1, 2), Group("0", 0, 1))
SIDES = ("P", "N")


def bottom_net(side, group):
    """The bottom-plate net of a group, or VREFN for the terminating unit."""
    return "VREFN" if group == TERMINATION else f"B{side}{group}"


def ports():
    """The cdac cell's ports in schematic order."""
    names = ["TOPP", "TOPN"]
    for side in SIDES:
        names += [bottom_net(side, group.name) for group in GROUPS]
    return names + ["VREFN", "VSS"]


# PLACEMENT
# Whole columns for the 32-unit groups, each group on a column and its mirror about the
# centre, so that every centroid is the array's centre. The two centre columns hold bits
# 4 to 0 and the terminating unit: bit 1 on one diagonal of the four centre places, bit 0
# and the terminating unit on the other.
PAIRED_COLUMNS = {0: "7A", 1: "6A", 2: "7B", 3: "7C", 4: "6B", 5: "7D", 6: "5"}
CENTRE_COLUMN = {0: "4", 1: "4", 2: "4", 3: "4", 4: "3", 5: "3", 6: "2", 7: "1"}


def placement():
    """The group of every place, indexed [column][row] from the lower left corner."""
    grid = [[None] * ROWS for _ in range(COLUMNS)]
    for column, group in PAIRED_COLUMNS.items():
        for row in range(ROWS):
            grid[column][row] = grid[COLUMNS - 1 - column][row] = group
    left, right = COLUMNS // 2 - 1, COLUMNS // 2
    for row, group in CENTRE_COLUMN.items():
        for column, place in ((left, row), (right, row), (left, ROWS - 1 - row), (right, ROWS - 1 - row)):
            grid[column][place] = group
    middle = ROWS // 2
    grid[right][middle - 1] = "0"
    grid[left][middle] = TERMINATION
    return grid


def counts(grid):
    """Units of each group in a placement."""
    found = {}
    for column in grid:
        for group in column:
            found[group] = found.get(group, 0) + 1
    return found


# SIZE TABLE

def read_sizes(path):
    """The unit's w and l in um from the cdac size table; every bad key is named."""
    path = Path(path)
    table = load_toml(path, "size table")
    for key in table:
        if key not in ("unit", "figures"):
            raise BrusarError(f"{path}: {key} is not a size key")
    unit = table.get("unit")
    if not isinstance(unit, dict):
        raise BrusarError(f"{path}: the table unit is missing")
    for key in unit:
        if key not in ("model", "w", "l"):
            raise BrusarError(f"{path}: unit.{key} is not a size key")
    if unit.get("model") != MODEL:
        raise BrusarError(f"{path}: unit.model = {unit.get('model')!r} must be {MODEL!r}")
    sizes = {}
    for key in ("w", "l"):
        value = unit.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < MINIMUM_SIDE:
            raise BrusarError(f"{path}: unit.{key} = {value!r} must be a number of at least {MINIMUM_SIDE} um")
        sizes[key] = float(value)
    return sizes


def written_by(path):
    """The command named on the size table's first line, which the netlist repeats."""
    path = Path(path)
    first = path.read_text().splitlines()[:1] if path.is_file() else []
    match = re.fullmatch(r"# written by `([^`]+)`", first[0]) if first else None
    if not match:
        raise BrusarError(f"{path}: the first line must name the command that wrote it, as # written by `...`")
    return match[1]


def schematic(sizes, command):
    """What the cdac template takes: every unit its own instance, so that no m= is needed."""
    groups = [(group.name, group.units) for group in GROUPS] + [(TERMINATION, 1)]
    return dict(command=command, ports=ports(), sides=SIDES, groups=groups, bottom=bottom_net, model=MODEL,
                w=f"{sizes['w']:g}", l=f"{sizes['l']:g}", dummies=2 * (ROWS + COLUMNS) + 4)
