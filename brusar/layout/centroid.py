import argparse
import math
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from brusar.errors import BrusarError

LAYERS = {
    "tap": (65, 44), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "capm": (89, 44), "met4": (71, 20),
}
TEXT = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
STACK = ("tap", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3")
SIDES = {"TOPP": "P", "TOPN": "N"}
GROUND = "VSS"
TERMINATION = "VREFN"
BIT_LINE = re.compile(r"B([PN])([0-7])[A-Z]?")
GDS_HEADER = b"\x00\x06\x00\x02"
DIRECTIONS = {"left": (-1, 0), "right": (1, 0), "below": (0, -1), "above": (0, 1)}

# LIMITS, pitches
BIT_LIMIT = 0.1
PAIR_LIMIT = 0.1
SINGLE_LIMIT = 0.71
ROUNDING = 0.001   # um allowed past a limit
GRID_SLACK = 0.25  # farthest a unit may sit from its place before the grid is not regular


@dataclass
class Unit:
    box: db.Box
    top: str
    bottoms: list = field(default_factory=list)
    group: str = None  # "7" to "0", or "T" for the terminating unit

    @property
    def doubled(self):
        """The centre in half database units, so that it stays an integer."""
        return (self.box.left + self.box.right, self.box.bottom + self.box.top)


@dataclass
class Array:
    name: str          # the top-plate net
    pitch: float       # um
    centre: tuple      # um
    units: int         # active units
    counts: dict       # units by bit, "7" to "0" and "T"
    offsets: dict      # centroid to the array centre in pitches: "7" to "0", "T" and the pair "0+T"
    neighbours: int    # fewest of any active unit
    dummies: int
    ring: bool

    def lines(self):
        offsets = " ".join(f"{key} {value:.4f}" for key, value in self.offsets.items())
        ring = "closed" if self.ring else "open"
        return [f"{self.name}: pitch {self.pitch:.3f} um, {self.units} units, {self.dummies} dummies, "
                f"fewest neighbours {self.neighbours}, guard ring {ring}",
                f"{self.name}: centroid offsets in pitches: {offsets}"]


@dataclass
class Result:
    path: Path
    cell: str
    arrays: dict = field(default_factory=dict)
    findings: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.findings

    def lines(self):
        figures = [line for array in self.arrays.values() for line in array.lines()]
        return figures + self.findings + [f"centroid: {'pass' if self.passed else 'fail'}"]


def where(unit, dbu):
    x, y = unit.doubled
    return f"({x * dbu / 2:.3f}, {y * dbu / 2:.3f})"


# READING

def read(path, name):
    """The named cell of a GDS, flattened, or an error that names the file."""
    if not path.is_file():
        raise BrusarError(f"{path}: GDS not found")
    with path.open("rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if not head:
        raise BrusarError(f"{path}: empty file")
    if head != GDS_HEADER:
        raise BrusarError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BrusarError(f"{path}: not a readable GDS: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        tops = ", ".join(sorted(each.name for each in layout.top_cells())) or "none"
        raise BrusarError(f"{path}: no cell {name} (top cells: {tops})")
    cell.flatten(True)
    return layout, cell


def units_of(layout, cell):
    """Every capm shape with the names of its top-plate net and of the met3 nets under it."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    drawn = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}
    labels = {name: l2n.make_text_layer(layout.layer(*spec), f"{name}_text") for name, spec in TEXT.items()}

    # via3 lands on the top plate inside capm and on met3 elsewhere
    plate_via = drawn["via3"] & drawn["capm"]
    metal_via = drawn["via3"] - drawn["capm"]
    l2n.register(plate_via, "via3_capm")
    l2n.register(metal_via, "via3_met3")

    for name in STACK + ("capm", "met4"):
        l2n.connect(drawn[name])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(drawn[lower], drawn[upper])
    for via, lower in ((plate_via, "capm"), (metal_via, "met3")):
        l2n.connect(drawn[lower], via)
        l2n.connect(via, drawn["met4"])
    for name, text in labels.items():
        l2n.connect(drawn[name], text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell.name)
    units = {}
    for net in circuit.each_net() if circuit else ():
        for polygon in l2n.shapes_of_net(net, drawn["capm"], True).each_merged():
            units[polygon.bbox()] = Unit(polygon.bbox(), net.expanded_name())
    plates = db.Region([unit.box for unit in units.values()])
    plates.merged_semantics = False
    for net in circuit.each_net() if circuit else ():
        metal = l2n.shapes_of_net(net, drawn["met3"], True)
        if not metal.is_empty():
            for polygon in plates.overlapping(metal).each():
                units[polygon.bbox()].bottoms.append(net.expanded_name())
    return list(units.values())


def sort_units(units, dbu):
    """Active units by array, and findings for units that belong nowhere."""
    arrays = {name: [] for name in SIDES}
    strays = {}
    for unit in units:
        if unit.top == GROUND:
            continue
        if unit.top not in SIDES:
            net = "an unnamed net" if unit.top.startswith("$") else f"net {unit.top}"
            strays.setdefault(f"top plate on {net}, neither {', '.join(SIDES)} nor {GROUND}", []).append(unit)
            continue
        arrays[unit.top].append(unit)
        if len(unit.bottoms) != 1:
            what = ", ".join(unit.bottoms) if unit.bottoms else "none"
            strays.setdefault(f"{unit.top}: bottom plate not on one met3 net (nets: {what})", []).append(unit)
            continue
        bottom = unit.bottoms[0]
        bit = BIT_LINE.fullmatch(bottom)
        if bottom == TERMINATION:
            unit.group = "T"
        elif bit and bit.group(1) == SIDES[unit.top]:
            unit.group = bit.group(2)
        else:
            strays.setdefault(f"{unit.top}: bottom plate on net {bottom}, not a bit line of this array "
                              f"or {TERMINATION}", []).append(unit)
    findings = [f"{what}: {len(found)} unit{'s' if len(found) > 1 else ''}, first at {where(found[0], dbu)}"
                for what, found in strays.items()]
    return {name: found for name, found in arrays.items() if found}, findings


# GRID

def grid(name, units, dbu):
    """The pitch and origin, in half database units, of a regular square grid that holds the units."""
    pitches = []
    for axis in (0, 1):
        across = 1 - axis
        spacings = Counter()
        for unit in units:
            size = unit.box.width() if across == 0 else unit.box.height()
            ahead = [other.doubled[axis] - unit.doubled[axis] for other in units
                     if other.doubled[axis] > unit.doubled[axis]
                     and abs(other.doubled[across] - unit.doubled[across]) < size]
            if ahead:
                spacings[min(ahead)] += 1
        if not spacings:
            raise BrusarError(f"{name}: no two units side by side {'across' if axis == 0 else 'up'}, so no pitch")
        pitches.append(spacings.most_common(1)[0][0])
    if abs(pitches[0] - pitches[1]) * dbu / 2 > ROUNDING:
        raise BrusarError(f"{name}: units are not on a square grid: pitch {pitches[0] * dbu / 2:.3f} um across, "
                          f"{pitches[1] * dbu / 2:.3f} um up")
    pitch = pitches[0]
    origin = tuple(Counter(unit.doubled[axis] % pitch for unit in units).most_common(1)[0][0] for axis in (0, 1))
    return pitch, origin


def place(unit, pitch, origin):
    """The grid place of a unit and its distance from it in pitches along the worse axis."""
    indices = tuple(round((unit.doubled[axis] - origin[axis]) / pitch) for axis in (0, 1))
    off = max(abs(unit.doubled[axis] - origin[axis] - indices[axis] * pitch) for axis in (0, 1)) / pitch
    return indices, off


def ring_closed(tap, members):
    """Whether a hole of the merged tap region holds every member."""
    for polygon in tap.each_merged():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (members - inside).is_empty():
                return True
    return False


# RULES

def judge(name, active, others, tap, dbu):
    pitch, origin = grid(name, active, dbu)
    pitch_um = pitch * dbu / 2
    findings = []

    # places of the array
    places = {}
    for unit in active:
        indices, off = place(unit, pitch, origin)
        if off > GRID_SLACK:
            raise BrusarError(f"{name}: the unit at {where(unit, dbu)} um is {off:.2f} pitch off the grid "
                              f"of pitch {pitch_um:.3f} um")
        places[id(unit)] = indices
    columns = [indices[0] for indices in places.values()]
    rows = [indices[1] for indices in places.values()]
    occupied = set(places.values())
    members = db.Region([unit.box for unit in active])
    dummies = 0
    for unit, dummy in others:
        indices, off = place(unit, pitch, origin)
        if (off <= GRID_SLACK and min(columns) - 1 <= indices[0] <= max(columns) + 1
                and min(rows) - 1 <= indices[1] <= max(rows) + 1 and indices not in occupied):
            occupied.add(indices)
            members.insert(unit.box)
            dummies += dummy

    # centroids
    box = db.Box()
    for unit in active:
        box += unit.box
    centre = (box.left + box.right, box.bottom + box.top)
    members_of = {}
    for unit in active:
        if unit.group:
            members_of.setdefault(unit.group, []).append(unit)
    if "0" in members_of and "T" in members_of:
        members_of["0+T"] = members_of["0"] + members_of["T"]

    def offset(found):
        x = sum(unit.doubled[0] for unit in found) / len(found) - centre[0]
        y = sum(unit.doubled[1] for unit in found) / len(found) - centre[1]
        return math.hypot(x, y) * dbu / 2

    offsets = {}
    limits = {str(bit): BIT_LIMIT for bit in range(7, 0, -1)}
    limits |= {"0": SINGLE_LIMIT, "T": SINGLE_LIMIT, "0+T": PAIR_LIMIT}
    for key, limit in limits.items():
        what = {"T": "the terminating unit", "0+T": "bit 0 with the terminating unit"}.get(key, f"bit {key}")
        found = members_of.get(key)
        if not found:
            if key != "0+T":
                findings.append(f"{name}: no unit of bit {key}" if key != "T" else f"{name}: no terminating unit")
            continue
        distance = offset(found)
        offsets[key] = distance / pitch_um
        if distance > limit * pitch_um + ROUNDING:
            findings.append(f"{name}: {what} lies {distance:.3f} um ({offsets[key]:.4f} pitch) from the centre, "
                            f"over {limit} pitch")

    # neighbours
    fewest = 4
    for unit in active:
        column, row = places[id(unit)]
        missing = [side for side, (dx, dy) in DIRECTIONS.items() if (column + dx, row + dy) not in occupied]
        fewest = min(fewest, 4 - len(missing))
        if missing:
            findings.append(f"{name}: the unit at {where(unit, dbu)} has {4 - len(missing)} neighbours, "
                            f"none {' or '.join(missing)}")

    # guard ring
    ring = ring_closed(tap, members)
    if not ring:
        findings.append(f"{name}: no closed guard ring of tap encloses the array's units and dummies")

    counts = {key: len(members_of[key]) for key in limits if key != "0+T" and key in members_of}
    array = Array(name, pitch_um, (centre[0] * dbu / 2, centre[1] * dbu / 2), len(active), counts, offsets, fewest,
                  dummies, ring)
    return array, findings


def check(path, cell="cdac"):
    """Checks every capacitor array in a cell of a GDS; any input that cannot be checked is an error."""
    path = Path(path)
    layout, top = read(path, cell)
    units = units_of(layout, top)
    arrays, findings = sort_units(units, layout.dbu)
    if not arrays:
        raise BrusarError(f"{path}: cell {cell} holds no capacitor array "
                          f"({len(units)} capm units, none with its top plate on {' or '.join(SIDES)})")
    result = Result(path, cell, findings=findings)
    result.findings += [f"{name}: no array has its top plate on {name}" for name in SIDES if name not in arrays]
    tap = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["tap"])))
    tap.min_coherence = True
    for name, active in arrays.items():
        others = [(unit, unit.top == GROUND) for unit in units if unit.top != name]
        try:
            array, found = judge(name, active, others, tap, layout.dbu)
        except BrusarError as error:
            raise BrusarError(f"{path}: {error}") from None
        result.arrays[name] = array
        result.findings += found
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m brusar.layout.centroid",
                                     description="check the common-centroid capacitor arrays of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="cdac")
    arguments = parser.parse_args(argv)
    try:
        result = check(arguments.gds, arguments.cell)
    except BrusarError as error:
        print(f"centroid: error: {error}", file=sys.stderr)
        return 2
    for line in result.lines():
        print(line)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
