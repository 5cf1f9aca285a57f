import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from brusar import cdac
from brusar.errors import BrusarError
from brusar.layout.draw import Canvas, save

CELLS = ("comparator", "cdac", "bootswitch", "drivers", "sar_logic")
LAYERS = {
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
LABELS = (5, 16)     # text datatypes of our cells and of the flow's pins

# RULES, nm
WIRE = {"met2": 300, "met3": 400, "met4": 400, "met5": 1600}
SPACE = 400          # between wires of one layer, past met3 and met4's rule for wide neighbours
PIN_WIRE = 280       # DP and DN leave the logic block as wide as their pins
NARROW_PIN = 140     # the block's other pins
STRAP_WIDTH = 330    # the drivers' outputs
VIA1, VIA2, VIA3, VIA4 = 150, 200, 200, 800
STRAP = 2000         # supply straps on met4 at the sides
STRAP_SPACE = 1600
SUPPLY = 1600        # met5 straps over the logic block, as wide as its stripes
EDGE_ROOM = 1000     # outer strap to the cell's edge

# FLOORPLAN, nm
BOTTOM = 2000        # pins below the logic block
LOGIC_GAP = 4000     # logic block to drivers: the DP and DN jogs, and four signals that turn to the sides
DRIVER_GAP = 1600    # drivers to arrays: the bottom-plate lines hop to met4 here
ARRAY_GAP = 5200     # arrays to the comparator's row: its supplies and the switches' top-plate branches
SWITCH_GAP = 3000    # comparator to each switch, room for the comparator's VDD
CHANNEL_CLEAR = 1800  # arrays' edge to the nearest side signal
TOP_ROOM = 900       # comparator's top to the first signal across the top


class LayoutError(BrusarError):
    pass


# CELLS
@dataclass
class Source:
    layout: db.Layout
    cell: db.Cell
    labels: dict     # name: [(layer name, x, y)], in the cell's own nm


def read(path, name):
    """A cell's GDS and its port labels; the file must hold that one top cell."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: the layout of {name} does not exist; draw it first")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != name:
        raise LayoutError(f"{path}: the top cell is {', '.join(c.name for c in tops) or 'missing'}, not {name}")
    if abs(layout.dbu - 0.001) > 1e-9:
        raise LayoutError(f"{path}: the database unit is {layout.dbu:g} um, not 0.001")
    labels = {}
    metals = {number: name for name, (number, _) in TEXT.items()}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in metals or info.datatype not in LABELS:
            continue
        for shape in tops[0].shapes(index).each():
            if shape.is_text():
                text = shape.text
                labels.setdefault(text.string, []).append((metals[info.layer], text.x, text.y))
    return Source(layout, tops[0], labels)


class Placed:
    """A cell's instance: where its own points land in the top cell."""

    def __init__(self, name, source, trans):
        self.name, self.source, self.trans = name, source, trans

    def at(self, x, y):
        point = self.trans * db.Point(x, y)
        return point.x, point.y

    def local(self, net, layer=None):
        found = [(x, y) for on, x, y in self.source.labels.get(net, []) if layer is None or on == layer]
        if not found:
            raise LayoutError(f"{self.name}: no label {net}{' on ' + layer if layer else ''}")
        return found[0]

    def label(self, net, layer=None):
        return self.at(*self.local(net, layer))

    @property
    def box(self):
        return self.source.cell.bbox().transformed(self.trans)

    def region(self, layer, local=None):
        """The cell's merged shapes on a layer in the top cell's coordinates, or only those touching a local box."""
        index = self.source.layout.find_layer(*LAYERS[layer])
        if index is None:
            return db.Region()
        region = db.Region(self.source.cell.begin_shapes_rec(index)).merged()
        if local is not None:
            region = region.interacting(db.Region(db.Box(*local)))
        return region.transformed(self.trans)

    def shape_at(self, layer, net):
        """The bounding box, in the top cell, of the shape under a port's label."""
        x, y = self.local(net, layer)
        found = self.region(layer, (x - 1, y - 1, x + 1, y + 1))
        if found.is_empty():
            raise LayoutError(f"{self.name}: no {layer} under the label {net}")
        return found.bbox()


# WIRES
def snap(value):
    """To the kit's 5 nm grid."""
    return 5 * round(value / 5)


class Wires:
    """Boxes on the top cell's layers, every corner and via centre on the 5 nm grid."""

    def __init__(self):
        self.canvas = Canvas(LAYERS)
        self.ports = []

    def box(self, layer, x1, y1, x2, y2):
        self.canvas.box(layer, snap(x1), snap(y1), snap(x2), snap(y2))

    def horizontal(self, layer, x1, x2, y, width=None):
        half = (width or WIRE[layer]) // 2
        self.box(layer, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)

    def vertical(self, layer, x, y1, y2, width=None):
        half = (width or WIRE[layer]) // 2
        self.box(layer, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)

    def via1(self, x, y):
        x, y = snap(x), snap(y)
        self.canvas.square("via", x, y, VIA1)
        self.box("met1", x - 130, y - 160, x + 130, y + 160)
        self.box("met2", x - 160, y - 130, x + 160, y + 130)

    def via2(self, x, y):
        x, y = snap(x), snap(y)
        self.canvas.square("via2", x, y, VIA2)
        self.box("met2", x - 185, y - 140, x + 185, y + 140)
        self.box("met3", x - 165, y - 165, x + 165, y + 165)

    def via3(self, x, y):
        x, y = snap(x), snap(y)
        self.canvas.square("via3", x, y, VIA3)
        self.box("met3", x - 200, y - 200, x + 200, y + 200)
        self.box("met4", x - 200, y - 200, x + 200, y + 200)

    def via23(self, x, y, toward):
        """via2 at (x, y) and via3 beside it on one met3 pad, to the side of toward's sign; no via on a via."""
        x, y = snap(x), snap(y)
        offset = 450 if toward > 0 else -450
        self.via2(x, y)
        self.via3(x + offset, y)
        self.box("met3", min(x, x + offset) - 165, y - 165, max(x, x + offset) + 165, y + 165)

    def via4(self, x, y):
        x, y = snap(x), snap(y)
        self.canvas.square("via4", x, y, VIA4)
        self.box("met4", x - 600, y - 600, x + 600, y + 600)
        self.box("met5", x - 800, y - 800, x + 800, y + 800)

    def port(self, name, layer, x, y):
        self.ports.append((name, layer, snap(x), snap(y)))


@dataclass
class Plan:
    """Where the cells sit and where the top cell's own wires run."""
    logic: Placed
    drivers: Placed
    array: Placed
    comparator: Placed
    switch_p: Placed
    switch_n: Placed
    signal_x: list       # the two side signals' distance from the centre line, inner first
    vdd_x: int           # the side straps' distance from the centre line
    vss_x: int
    edge: int            # the cell's half width
    low: int             # levels of the signals in the gap above the logic block
    high: int
    top_signals: list    # levels of the signals across the top
    top: int             # the cell's top edge

    @property
    def cells(self):
        return [self.logic, self.drivers, self.array, self.comparator, self.switch_p, self.switch_n]

    @property
    def switches(self):
        return (("P", -1, self.switch_p), ("N", 1, self.switch_n))


# FLOORPLAN
def plan(sources):
    def place(name, x, y, mirror=False):
        return Placed(name, sources[name], db.Trans(db.Trans.M90 if mirror else db.Trans.R0, x, y))

    def box(name):
        return sources[name].cell.bbox()

    # rows from the bottom up; the symmetric cells are centred on x = 0
    logic = place("sar_logic", -box("sar_logic").center().x, BOTTOM - box("sar_logic").bottom)
    drivers = place("drivers", 0, logic.box.top + LOGIC_GAP - box("drivers").bottom)
    array = place("cdac", 0, drivers.box.top + DRIVER_GAP - box("cdac").bottom)
    row_y = array.box.top + ARRAY_GAP
    comparator = place("comparator", 0, row_y - box("comparator").bottom)

    # the P switch is the mirror image of the N switch, so both have their output next to the comparator
    inner = comparator.box.right + SWITCH_GAP
    switch_n = place("bootswitch", inner - box("bootswitch").left, row_y - box("bootswitch").bottom)
    switch_p = place("bootswitch", -inner + box("bootswitch").left, row_y - box("bootswitch").bottom, mirror=True)

    # side channels: two signals beside the arrays, the supply straps outside them
    channel = array.box.right + CHANNEL_CLEAR
    signal_x = [channel + k * (WIRE["met3"] + SPACE) for k in range(2)]
    vdd_x = signal_x[-1] + WIRE["met3"] // 2 + SPACE + STRAP // 2 + 600
    vss_x = vdd_x + STRAP + STRAP_SPACE
    top_signals = [comparator.box.top + TOP_ROOM + k * (WIRE["met2"] + SPACE + 200) for k in range(3)]
    return Plan(logic, drivers, array, comparator, switch_p, switch_n, signal_x, vdd_x, vss_x,
                vss_x + STRAP // 2 + EDGE_ROOM, logic.box.top + 900, logic.box.top + 2100, top_signals,
                top_signals[-1] + 1200)


# DAC CODES
def codes(wires, p):
    """Each code leaves the block under its driver's input track, jogs onto the track's x in the gap and rises
    straight into the drivers."""
    jog = p.logic.box.top + 450
    for side in ("P", "N"):
        for bit in range(8):
            pin_x, _ = p.logic.label(f"D{side}[{bit}]")
            track_x, track_y = p.drivers.label(f"D{side}{bit}")
            wires.vertical("met2", pin_x, p.logic.box.top - 500, jog, PIN_WIRE)
            wires.horizontal("met2", pin_x, track_x, jog, PIN_WIRE)
            wires.vertical("met2", track_x, jog, track_y, PIN_WIRE)


# BOTTOM-PLATE LINES
def bottom_plates(wires, p):
    """The met3 buses lie stacked under the arrays, so each driver's met3 output hops onto met4 to reach its own
    bus. The buses of bits 1 and 0 end short of the centre line, where their drivers sit, so those buses are
    carried on to their lines on met3."""
    hop = p.drivers.box.top + DRIVER_GAP // 2
    for side in cdac.SIDES:
        for group in cdac.GROUPS:
            net = cdac.bottom_net(side, group.name)
            x, strap_top = p.drivers.label(net)
            _, bus_y = p.array.label(net)
            bus = p.array.shape_at("met3", net)
            wires.vertical("met3", x, strap_top - 300, hop, STRAP_WIDTH)
            wires.via3(x, hop)
            wires.vertical("met4", x, hop, bus_y)
            wires.via3(x, bus_y)
            if not bus.left + 200 <= x <= bus.right - 200:
                wires.box("met3", min(x - 200, bus.right), bus.bottom, max(x + 200, bus.left), bus.top)


# TOP PLATES AND INPUTS
def top_plates(wires, p):
    """Each spine rises into the comparator to its input track, and a branch under the row reaches the switch's
    output. The two sides are mirror images, so their wires are equal."""
    branch_y = p.comparator.box.bottom - 1600
    for side, _, switch in p.switches:
        spine_x, spine_top = p.array.label(f"TOP{side}")
        _, input_y = p.comparator.label(f"IN{side}")
        wires.vertical("met4", spine_x, spine_top - 400, input_y + 400)
        wires.via3(spine_x, input_y + 400)
        wires.box("met3", spine_x - 165, input_y - 165, spine_x + 165, input_y + 600)
        wires.via2(spine_x, input_y)

        # the output stub is one via wide, so it is lengthened upwards before it takes via2
        out_x, out_y = switch.label("VOUT")
        wires.box("met2", out_x - 185, out_y - 150, out_x + 185, out_y + 1250)
        wires.via2(out_x, out_y + 1000)
        wires.box("met3", out_x - 165, out_y + 835, out_x + 165, out_y + 1900)
        wires.via3(out_x, out_y + 1550)
        wires.horizontal("met4", spine_x, out_x, branch_y)
        wires.vertical("met4", out_x, branch_y, out_y + 1550)

        # the input leaves beside the output's stub, clear of its track's via1, straight up to the top edge
        _, y = switch.local("VIN")
        local_out, _ = switch.local("VOUT")
        x, y = switch.at(local_out + 1175, y)
        wires.via2(x, y)
        wires.vertical("met3", x, y, p.top - WIRE["met3"] // 2)
        wires.port(f"VIN{side}", "met3", x, p.top - 300)


# SIGNALS
def signals(wires, p):
    """SAMPLE and CMP_CLK turn left above the logic block, rise beside the arrays and cross the top to the
    switches and the comparator; CMP comes back down on the right."""
    left_inner, left_outer = -p.signal_x[0], -p.signal_x[1]
    right = p.signal_x[0]

    def rise(pin, y):
        x, pin_y = p.logic.label(pin)
        wires.vertical("met2", x, pin_y - 200, y, NARROW_PIN)
        wires.via2(x, y)
        return x

    # CMP_CLK onto the comparator's clock column, lengthened up to the top
    x = rise("CMP_CLK", p.low)
    wires.horizontal("met3", x, left_outer, p.low)
    wires.vertical("met3", left_outer, p.low, p.top_signals[0])
    wires.via2(left_outer, p.top_signals[0])
    clock_x, _ = p.comparator.label("CLK")
    column = p.comparator.shape_at("met3", "CLK")
    wires.box("met3", column.left, column.top - 400, column.right, p.top_signals[0] + 165)
    wires.via2(clock_x, p.top_signals[0])
    wires.horizontal("met2", left_outer, clock_x, p.top_signals[0])

    # SAMPLE down to both switches' tracks, past each track's first via1, which sits under its label
    x = rise("SAMPLE", p.high)
    wires.horizontal("met3", x, left_inner, p.high)
    wires.vertical("met3", left_inner, p.high, p.top_signals[1])
    wires.via2(left_inner, p.top_signals[1])
    drops = []
    for _, _, switch in p.switches:
        x, y = switch.local("SAMPLE")
        x, y = switch.at(x + 500, y)
        wires.via2(x, y)
        wires.vertical("met3", x, y, p.top_signals[1])
        wires.via2(x, p.top_signals[1])
        drops.append(x)
    wires.horizontal("met2", left_inner, max(drops), p.top_signals[1])

    # CMP from the comparator's OUTP stub, whose own met3 would crowd the latch's crossing, along the stub's
    # slot to the P spine's x
    out_x, out_y = p.comparator.label("OUTP")
    x, _ = p.array.label("TOPP")
    wires.box("met2", x - 185, out_y - 150, out_x, out_y + 150)
    wires.via2(x, out_y)
    wires.vertical("met3", x, out_y, p.top_signals[2])
    wires.via2(x, p.top_signals[2])
    wires.horizontal("met2", x, right, p.top_signals[2])
    wires.via2(right, p.top_signals[2])
    wires.vertical("met3", right, p.top_signals[2], p.high)
    x = rise("CMP", p.high)
    wires.horizontal("met3", x, right, p.high)

    # COMP and the pins below the block go straight to the bottom edge
    x = rise("COMP", p.low)
    comp_x = p.logic.box.right + 2000
    wires.horizontal("met3", x, comp_x, p.low)
    wires.vertical("met3", comp_x, p.low, WIRE["met3"] // 2)
    wires.port("COMP", "met3", comp_x, 300)
    for name in ["CLK", "RST_N", "EOC"] + [f"DOUT[{bit}]" for bit in range(8)]:
        x, y = p.logic.label(name)
        wires.box("met2", x - NARROW_PIN // 2, 0, x + NARROW_PIN // 2, y + 200)
        wires.port(name, "met2", x, 100)


# SUPPLIES
def supplies(wires, p):
    """VDD and VSS straps on met4 beside the channels, met5 straps over the logic block, met2 into the drivers'
    and the arrays' rings, and met4 under the comparator's row."""
    strap_top = p.top_signals[0] - 1000
    for sign in (-1, 1):
        for x in (p.vdd_x, p.vss_x):
            wires.box("met4", sign * x - STRAP // 2, p.logic.box.bottom, sign * x + STRAP // 2, strap_top)
    wires.port("VDD", "met4", -p.vdd_x, strap_top - 1000)
    wires.port("VSS", "met4", -p.vss_x, strap_top - 1000)

    # the logic block's stripes
    stripes = logic_stripes(p.logic)
    low = max(box.bottom for boxes in stripes.values() for box in boxes)
    high = min(box.top for boxes in stripes.values() for box in boxes)
    levels = [snap(low + (high - low) * k / 5) for k in range(1, 5)]
    for net, y in zip(("VSS", "VDD", "VSS", "VDD"), levels):
        x = p.vss_x if net == "VSS" else p.vdd_x
        wires.horizontal("met5", -x, x, y)
        for box in stripes[net]:
            wires.via4(box.center().x, y)
        for sign in (-1, 1):
            wires.via4(sign * x, y)

    # the drivers' VSS ring and the arrays' guard ring
    for sign in (-1, 1):
        for cell in (p.drivers, p.array):
            x, y = cell.label("VSS")
            x = sign * abs(x)
            wires.via1(x, y)
            wires.horizontal("met2", x, sign * p.vss_x, y)
            wires.via23(sign * p.vss_x, y, sign)

    # Under the comparator's row VDD and then VSS run on met4 from the side straps; VSS crosses the VDD strap
    # on a met5 bridge.
    vdd_y, vss_y = p.array.box.top + 1000, p.array.box.top + 2400
    for _, sign, switch in p.switches:
        rail_x, _ = p.comparator.label("VSS")
        rail_x = sign * abs(rail_x)
        wires.box("met3", rail_x - 200, vss_y, rail_x + 200, p.comparator.box.bottom + 600)
        wires.via3(rail_x, vss_y)
        ring_x, ring_y = p.comparator.label("VDD")
        ring_x = sign * abs(ring_x)
        drop_x = sign * (p.comparator.box.right + 1000)
        wires.via1(ring_x, ring_y)
        wires.horizontal("met2", ring_x, drop_x, ring_y)
        wires.via2(drop_x, ring_y)
        wires.vertical("met3", drop_x, ring_y, vdd_y)
        wires.via3(drop_x, vdd_y)

        # the switch's p ring and its VDD n ring, each at the foot of a side
        foot = switch.box.bottom + 530
        for net, y in (("VSS", vss_y), ("VDD", vdd_y)):
            x = ring_side(switch, net)
            wires.via1(x, foot)
            wires.vertical("met2", x, foot, y)
            wires.via23(x, y, -sign)
        wires.horizontal("met4", drop_x, sign * p.vdd_x, vdd_y, 800)
        bridge = sign * (p.vdd_x - STRAP // 2 - SPACE - 600)
        wires.horizontal("met4", rail_x, bridge, vss_y, 800)
        wires.via4(bridge, vss_y)
        wires.horizontal("met5", bridge, sign * p.vss_x, vss_y)
        wires.via4(sign * p.vss_x, vss_y)


def references(wires, p):
    """VREFN's rail under the drivers and the arrays' VREFN bus are joined beside the drivers on met3. The
    outermost code line rises through the rail's end, so the rail is taken inside that line and leaves over it
    on met3. Both references have a pin at each side."""
    join_x = snap((p.drivers.box.right + p.array.box.right) / 2)
    outer_code = max(abs(p.drivers.label(f"DP{bit}")[0]) for bit in range(8))
    _, bus_y = p.array.label("VREFN")
    for sign in (-1, 1):
        _, y = p.drivers.label("VREFN")
        inside, crossing = sign * (outer_code - 1000), sign * (outer_code - 500)
        outside = sign * (p.drivers.box.right + 1200)
        wires.via1(inside, y)
        wires.horizontal("met2", inside, crossing, y)
        wires.via2(crossing, y)
        wires.horizontal("met3", crossing, outside, y)
        wires.via2(outside, y)
        wires.horizontal("met2", outside, sign * p.edge, y)
        wires.via2(sign * join_x, y)
        wires.vertical("met3", sign * join_x, y, bus_y)
        wires.port("VREFN", "met2", sign * (p.edge - 300), y)

        x, y = p.drivers.label("VREFP")
        x = sign * (abs(x) - 300)
        wires.via1(x, y)
        wires.horizontal("met2", x, sign * p.edge, y)
        wires.port("VREFP", "met2", sign * (p.edge - 300), y)


def logic_stripes(logic):
    """The logic block's met4 supply stripes by net. The router runs signals on met4 too, some of them long, so
    a stripe is a wide rectangle across most of the block."""
    stripes = {"VDD": [], "VSS": []}
    for polygon in logic.region("met4").each():
        box = polygon.bbox()
        if polygon.is_box() and box.width() >= SUPPLY - 100 and box.height() > logic.box.height() // 2:
            stripes[stripe_net(logic, box)].append(box)
    for net, boxes in stripes.items():
        if not boxes:
            raise LayoutError(f"sar_logic: no met4 stripe of {net}")
    return stripes


def stripe_net(logic, box):
    """The supply of one stripe. The flow labels one stripe of each net, and the others alternate with them."""
    labelled = {}
    for net in ("VDD", "VSS"):
        for on, x, y in logic.source.labels.get(net, []):
            if on == "met4":
                labelled[net] = logic.at(x, y)[0]
    if len(labelled) != 2:
        raise LayoutError("sar_logic: its VDD and VSS stripes are not both labelled on met4")
    pitch = abs(labelled["VDD"] - labelled["VSS"])
    for net, x in labelled.items():
        if round(abs(box.center().x - x) / pitch) % 2 == 0:
            return net
    raise LayoutError(f"sar_logic: the stripe at x = {box.center().x} nm belongs to no supply")


def ring_side(switch, net):
    """x of the met1 side of one of the switch's guard rings: VSS's carries its label, VDD's rises to the VDD
    track."""
    if net == "VSS":
        return switch.shape_at("met1", "VSS").center().x
    x, y = switch.local("VDD")
    track = switch.region("met2", (x - 1, y - 1, x + 1, y + 1))
    vias = switch.region("via") & track
    sides = [polygon.bbox() for polygon in switch.region("met1").interacting(vias).each()]
    sides = [box for box in sides if box.bottom < switch.box.bottom + 500]
    if len(sides) != 1:
        raise LayoutError(f"bootswitch: {len(sides)} ring sides rise to the VDD track, not one")
    return sides[0].center().x


# TOP CELL
def build(folder):
    """The top cell from the cells' layouts in folder, and its plan."""
    folder = Path(folder)
    sources = {name: read(folder / f"{name}.gds", name) for name in CELLS}
    p = plan(sources)
    wires = Wires()
    for step in (codes, bottom_plates, top_plates, signals, supplies, references):
        step(wires, p)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sar8")
    for item in p.cells:
        if not layout.has_cell(item.name):
            layout.create_cell(item.name).copy_tree(item.source.cell)
        top.insert(db.CellInstArray(layout.cell(item.name).cell_index(), item.trans))
    for layer, (number, datatype) in LAYERS.items():
        top.shapes(layout.layer(number, datatype)).insert(wires.canvas.regions[layer].merged())
    for name, layer, x, y in wires.ports:
        top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(db.Point(x, y))))
    return layout, p


def write(folder, out):
    layout, _ = build(folder)
    return save(layout, out)


def draw(out, cells=True, folder=Path("build/layout")):
    """The top cell's GDS; with cells, first every cell from its size table and the logic block through its
    flow."""
    folder = Path(folder)
    if cells:
        from brusar import logic
        from brusar.layout import bootswitch, comparator, drivers
        from brusar.layout import cdac as array
        for name, generator in (("comparator", comparator), ("cdac", array), ("bootswitch", bootswitch),
                                ("drivers", drivers)):
            generator.write(f"cells/{name}.sizes.toml", folder / f"{name}.gds")
        logic.flow()
        logic.write()
        logic.with_pin_metal(out=folder / "sar_logic.gds")
    return write(folder, out)


def extract(config="signoff/sar8.toml"):
    """Every cell's extracted netlist, as signoff extracts it for the benches."""
    names = [*CELLS, "sar8"]
    run = subprocess.run(["signoff", "extract", str(config), *names], capture_output=True, text=True)
    if run.returncode != 0:
        raise LayoutError(f"signoff extract {config} stopped with {run.returncode}: "
                          f"{(run.stderr or run.stdout).strip()[-400:]}")
    paths = [Path("build/extracted") / f"{name}.spice" for name in names]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise LayoutError(f"signoff extract {config} wrote no {missing[0]}")
    return paths
