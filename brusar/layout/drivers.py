import klayout.db as db

from brusar import cdac, netlist, sizes
from brusar.layout.devices import (BAR, BAR_GAP, LAYERS, PAD, SLOT, TAP, TEXT, TRACK, TRACK_END, VIA2, WELL, alternate,
                                   draw_island, draw_ring, draw_track, insert_layers, Island)
from brusar.layout.draw import Canvas, save

BITS = range(7, -1, -1)
PORTS = ([f"D{side}{bit}" for side in cdac.SIDES for bit in BITS]
         + [cdac.bottom_net(side, group.name) for side in cdac.SIDES for group in cdac.GROUPS]
         + ["VREFP", "VREFN", "VSS"])

# RULES, nm
FOOT = 1000        # diffusion edge to the ring band beyond its rail
RAIL = 400         # met1 of VREFN and VREFP
BAND_CLEAR = 300   # gate bar to the ring band
RING_GAP = 400     # p ring to n ring, the well's edge between them
ZONE_EDGE = 360    # ring band edge to the first slot
LEFT = 600         # island edge to its column's left edge, past the gate pad
RIGHT = 600        # island edge to its column's right edge, past the output strap
STRAP_OFFSET = 400  # island edge to its output strap
STRAP = 330        # met3 of an output
CENTRE = 300       # half the gap across the centre line
RING_SPACE = 300   # guard ring to the first column
RAIL_SPACE = 300   # VREFN's rail to the side of the VSS ring


class Column:
    """One driver: its NMOS below the input tracks and its PMOS above, left-aligned."""

    def __init__(self, group, devices):
        self.output, self.input = cdac.bottom_net("P", group.name), f"DP{group.bit}"
        n, p = devices[f"n{group.units}"], devices[f"p{group.units}"]
        self.n = Island(n, alternate("VREFN", self.output, n.fingers + 1), [self.input] * n.fingers,
                        {self.input: "top"}, {"VREFN": "down", self.output: "up"})
        self.p = Island(p, alternate("VREFP", self.output, p.fingers + 1), [self.input] * p.fingers,
                        {self.input: "bottom"}, {"VREFP": "up", self.output: "down"})

    @property
    def width(self):
        return max(self.n.width, self.p.width)

    def place(self, x0):
        for island in (self.n, self.p):
            island.x0 = x0
            island.pad_x = {self.input: [x0 - PAD]}

    @property
    def strap_x(self):
        return self.n.x0 + self.width + STRAP_OFFSET


# CELL
def build(devices):
    columns = [Column(group, devices) for group in cdac.GROUPS]

    # columns from the centre line outwards, bit 0 innermost
    edge = -CENTRE
    for column in reversed(columns):
        x0 = edge - RIGHT - column.width
        column.place(x0)
        edge = x0 - LEFT
    ring_outer = edge - RING_SPACE - TAP

    # rows, tracks and rings from the bottom up
    n_y0 = TAP + FOOT
    n_top = n_y0 + max(column.n.w for column in columns)
    low = n_top + BAR_GAP + BAR + BAND_CLEAR
    # The groups of a bit sit side by side, so the inputs share one slot.
    slot_y = {"B": low + ZONE_EDGE, "D": low + ZONE_EDGE + SLOT}
    high = max(slot_y["D"] + ZONE_EDGE, low + 2 * TAP + RING_GAP)
    p_y0 = high + BAND_CLEAR + BAR + BAR_GAP
    p_top = p_y0 + max(column.p.w for column in columns)
    rails = {"VREFN": n_y0 - FOOT // 2, "VREFP": p_top + FOOT // 2}
    top = p_top + FOOT + TAP + WELL

    def route_y(direction, net):
        if net in rails:
            return rails[net]
        return slot_y[net[0]]

    half = Canvas(LAYERS)
    inputs = {}
    for column in columns:
        outputs = []
        for island, y0 in ((column.n, n_y0), (column.p, p_y0)):
            for _, net, x in draw_island(half, island, y0, route_y, False):
                if net == column.output:
                    outputs.append(x)
                elif net == column.input:
                    inputs.setdefault(net, []).append(x)

        # the output rises on met3 to the top edge, beside its column
        y = slot_y["B"]
        draw_track(half, outputs, y)
        half.box("met2", max(outputs), y - TRACK // 2, column.strap_x + TRACK_END, y + TRACK // 2)
        half.square("via2", column.strap_x, y, VIA2)
        half.box("met3", column.strap_x - STRAP // 2, y - STRAP // 2, column.strap_x + STRAP // 2, top)
    for net, xs in inputs.items():
        draw_track(half, xs, route_y("up", net))

    # VSS ring round the NMOS, VREFP ring and well round the PMOS
    draw_ring(half, ring_outer, 0, low + TAP, "p")
    draw_ring(half, ring_outer, high - TAP, p_top + FOOT + TAP, "n")
    half.box("nwell", ring_outer - WELL, high - TAP - WELL, 0, top)
    ring_side = ring_outer + TAP // 2
    half.box("met1", ring_outer + TAP + RAIL_SPACE, rails["VREFN"] - RAIL // 2, 0, rails["VREFN"] + RAIL // 2)
    half.box("met1", ring_side, rails["VREFP"] - RAIL // 2, 0, rails["VREFP"] + RAIL // 2)

    # mirror into the N side
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("drivers")
    insert_layers(layout, cell, half, mirror=True)

    # port labels
    def label(name, layer, x, y):
        cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(db.Point(x, y))))

    for net, xs in inputs.items():
        for side, sign in zip(cdac.SIDES, (1, -1)):
            label(f"D{side}{net[-1]}", "met2", sign * min(xs), route_y("up", net))
    for column in columns:
        for side, sign in zip(cdac.SIDES, (1, -1)):
            label(f"B{side}{column.output[2:]}", "met3", sign * column.strap_x, top - STRAP // 2)
    label("VREFN", "met1", ring_outer + TAP + RAIL_SPACE + RAIL // 2, rails["VREFN"])
    label("VREFP", "met1", ring_side + RAIL // 2, rails["VREFP"])
    label("VSS", "met1", ring_side, (TAP + low) // 2)
    return layout


def write(size_table, out):
    devices = sizes.read(size_table, netlist.CELLS["drivers"])
    return save(build(devices), out)
