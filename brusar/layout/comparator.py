import klayout.db as db

from brusar import netlist, sizes
from brusar.layout.devices import (LAYERS, PAD, SLOT, TAP, TEXT, TRACK, VIA, VIA2, WELL, alternate, draw_island,
                                   draw_landings, draw_ring, insert_layers, Island, Row)
from brusar.layout.draw import Canvas, save

PORTS = ["CLK", "INP", "INN", "OUTP", "OUTN", "VDD", "VSS"]

# RULES, nm
ZONE_EDGE = 360    # zone edge to its first slot
COLUMN = 330
COLUMN_PITCH = 660
GAP = 600          # between islands, and across the centre line
RING_ROW = 100     # row band to guard ring
RING_ZONE = 1090   # p ring edge, well edge and n ring edge stacked between two rows
CROSS = 260        # half the spread of a crossing about the centre line


class Zone:
    def __init__(self, slots, crosses=(), rings=None):
        self.slots, self.crosses, self.rings = slots, crosses, rings
        self.y0 = 0
        self.landings = {net: [] for net in slots if net}
        self.central = {net: set() for net in slots if net}

    @property
    def height(self):
        tracks = len(self.slots) * SLOT + 2 * (ZONE_EDGE - SLOT // 2)
        return max(tracks, RING_ZONE) if self.rings else tracks

    def slot_y(self, net):
        return self.y0 + ZONE_EDGE + SLOT * self.slots.index(net)


# DEVICE GROUPS
def centred(device, fingers, centre, left, right, bar, routes):
    """A diffusion symmetric about the centre line, its middle strip shared by the two halves."""
    left_side = [centre] + alternate(left[0], centre, fingers)
    right_side = [centre] + alternate(right[0], centre, fingers)
    strips = left_side[::-1] + right_side[1:]
    gates = [left[1]] * fingers + [right[1]] * fingers
    routes = dict(routes, **{right[0]: routes[left[0]]})
    return Island(device, strips, gates, {left[1]: bar, right[1]: bar}, routes)


def plan(devices):
    tail, pair = devices["tail"], devices["pair"]
    quad = pair.fingers % 2 == 0
    half = pair.fingers // 2 if quad else pair.fingers

    rows = [Row("tail", [Island(tail, alternate("VSS", "tail", tail.fingers + 1), ["CLK"] * tail.fingers,
                                {"CLK": "top"}, {"VSS": "ring", "tail": "up"})], central=True)]
    zones = [Zone([], rings="p_bottom"), Zone(["CLK", "tail"])]
    rows.append(Row("pair", [centred(pair, half, "tail", ("xp", "INP"), ("xn", "INN"), "top",
                                     {"tail": "down", "xp": "up"})], central=True))
    if quad:
        # the empty slots carry the two crossings and keep their met3 apart
        zones.append(Zone(["xp", None, "xn", None, "INP", None, "INN"], crosses=[(0, 2, False), (4, 6, False)]))
        rows.append(Row("pair_cross", [centred(pair, half, "tail", ("xn", "INN"), ("xp", "INP"), "bottom",
                                               {"tail": "up", "xn": "down"})], central=True))
        zones.append(Zone(["tail", "xp"]))
    else:
        zones.append(Zone(["INP", "xp"]))

    latch_n, latch_p = devices["latch_n"], devices["latch_p"]
    rows.append(Row("latch_n", [Island(latch_n, alternate("xp", "op", latch_n.fingers + 1), ["on"] * latch_n.fingers,
                                       {"on": "top"}, {"xp": "down", "op": "up"})]))
    # on carries the met3 side of its crossing where xp does on the pair's, so that the two small
    # excesses of capacitance pull the threshold in opposite directions
    zones.append(Zone(["op", None, "on"], crosses=[(0, 2, True)], rings="p_to_n"))
    rows.append(Row("latch_p", [centred(latch_p, latch_p.fingers, "VDD", ("op", "on"), ("on", "op"), "bottom",
                                        {"VDD": "up", "op": "down"})], central=True))
    zones.append(Zone(["VDD", "xp", "op"]))

    reset = devices["reset"]
    count = reset.fingers
    strips = alternate("VDD", "xp", count + 1)[::-1] + alternate("VDD", "op", count + 1)[1:]
    rows.append(Row("reset", [Island(reset, strips, ["CLK"] * 2 * count, {"CLK": "top"},
                                     {"xp": "down", "op": "down", "VDD": "down"})]))
    zones.append(Zone(["CLK", "VDD", "tp"]))

    # inverter, NOR gate and output buffer, outside in
    # The NOR gate is drawn as two islands, one for each input, so that every gate bar but op's faces
    # the zone between the two rows and sp, qp and qn need no column.
    inverter_p, nor_p, buffer_p = devices["inverter_p"], devices["nor_p"], devices["buffer_p"]
    inverter_n, nor_n, buffer_n = devices["inverter_n"], devices["nor_n"], devices["buffer_n"]
    rows.append(Row("sr_p", [
        Island(inverter_p, alternate("VDD", "sp", inverter_p.fingers + 1), ["op"] * inverter_p.fingers,
               {"op": "top"}, {"VDD": "down", "sp": "up"}),
        Island(nor_p, alternate("VDD", "tp", nor_p.fingers + 1), ["sp"] * nor_p.fingers, {"sp": "top"},
               {"VDD": "down", "tp": "down"}),
        Island(nor_p, alternate("tp", "qn", nor_p.fingers + 1), ["qp"] * nor_p.fingers, {"qp": "top"},
               {"tp": "down", "qn": "up"}),
        Island(buffer_p, alternate("VDD", "OUTP", buffer_p.fingers + 1), ["qn"] * buffer_p.fingers, {"qn": "top"},
               {"VDD": "down", "OUTP": "up"}),
    ]))
    # a pad column that the two rows share must take the same net from above and below
    zones.append(Zone(["qp", None, "qn", "OUTP", "sp", "op"], crosses=[(0, 2, False)], rings="n_to_p"))
    rows.append(Row("sr_n", [
        Island(inverter_n, alternate("VSS", "sp", inverter_n.fingers + 1), ["op"] * inverter_n.fingers,
               {"op": "bottom"}, {"VSS": "up", "sp": "down"}),
        Island(nor_n, alternate("VSS", "qn", nor_n.fingers + 1), ["sp"] * nor_n.fingers, {"sp": "bottom"},
               {"VSS": "up", "qn": "down"}),
        Island(nor_n, alternate("VSS", "qn", nor_n.fingers + 1), ["qp"] * nor_n.fingers, {"qp": "bottom"},
               {"VSS": "up", "qn": "down"}),
        Island(buffer_n, alternate("VSS", "OUTP", buffer_n.fingers + 1), ["qn"] * buffer_n.fingers,
               {"qn": "bottom"}, {"VSS": "up", "OUTP": "down"}),
    ]))
    zones.append(Zone(["VSS"], rings="p_top"))
    return rows, zones


# PLACEMENT
def place(rows):
    named = {row.name: row for row in rows}
    for row in rows:
        if row.central:
            island = row.islands[0]
            island.x0 = -5 * ((island.width + 9) // 10)
            island.pad_x = {net: [island.x0 - PAD] for net in island.bars}
    tail = named["tail"].islands[0]
    tail.pad_x = {"CLK": [tail.x0 - PAD, tail.x0 + tail.width + PAD]}

    latch_n, latch_p = named["latch_n"].islands[0], named["latch_p"].islands[0]
    latch_n.x0 = -GAP // 2 - latch_n.width
    common = min(latch_n.x0, latch_p.x0) - PAD
    latch_n.pad_x = {"on": [common]}
    latch_p.pad_x = {"on": [common], "op": [-common]}

    reset = named["reset"].islands[0]
    reset.x0 = -GAP // 2 - reset.width
    reset.pad_x = {"CLK": [reset.x0 - PAD]}

    # the two SR rows share their pad columns
    groups = [named["sr_p"].islands, named["sr_n"].islands]
    edge = -GAP // 2
    for index in reversed(range(len(groups[0]))):
        for islands in groups:
            islands[index].x0 = edge - islands[index].width
        pad = min(islands[index].x0 for islands in groups) - PAD
        for islands in groups:
            islands[index].pad_x = {net: [pad] for net in islands[index].bars}
        edge = pad - PAD


def stack(rows, zones):
    y = 0
    for zone, row in zip(zones, rows + [None]):
        zone.y0 = y
        if zone.rings == "p_bottom":
            y += TAP + RING_ROW
        else:
            y += zone.height
        if row is not None:
            row.y0 = y + row.margin("bottom")
            y += row.height
    return y


def draw_cross(canvas, zone, first, second, flipped):
    """Swap two mirrored nets across the centre line: one crosses on met3, its twin on met2."""
    y1, y2 = zone.slot_y(zone.slots[first]), zone.slot_y(zone.slots[second])
    middle = (y1 + y2) // 2
    e = -CROSS if flipped else CROSS
    canvas.square("via2", -e, y1, VIA2)
    canvas.square("via2", e, y2, VIA2)
    half = COLUMN // 2
    canvas.box("met3", -e - half, y1 - half, -e + half, middle + half)
    canvas.box("met3", -e - half, middle - half, e + half, middle + half)
    canvas.box("met3", e - half, middle - half, e + half, y2 + half)
    half = TRACK // 2
    canvas.box("met2", e - half, y1 - half, e + half, middle + half)
    canvas.box("met2", -e - half, middle - half, e + half, middle + half)
    canvas.box("met2", -e - half, middle - half, -e + half, y2 + half)


# CELL
def build(devices):
    rows, zones = plan(devices)
    place(rows)
    top = stack(rows, zones)
    below = {id(row): zones[i] for i, row in enumerate(rows)}
    above = {id(row): zones[i + 1] for i, row in enumerate(rows)}

    left, centre = Canvas(LAYERS), Canvas(LAYERS)
    for row in rows:
        def route_y(direction, net, row=row):
            if net == "ring":
                return TAP // 2
            return (above if direction == "up" else below)[id(row)].slot_y(net)

        for island in row.islands:
            canvas = centre if row.name == "tail" else left
            for direction, net, x in draw_island(canvas, island, row.y0, route_y, row.name != "tail"):
                zone = (above if direction == "up" else below)[id(row)]
                zone.landings[net].append(x)
                if row.name == "tail":
                    zone.central[net].add(x)

    # extents of the device area
    extent = min(min(island.x0 for island in row.islands) for row in rows)
    extent = min([extent] + [min(min(xs) for xs in island.pad_x.values()) for row in rows for island in row.islands])
    channel = extent - 300

    # columns join the tracks of a net that lands in more than one zone
    zones_of = {}
    for zone in zones:
        for net in zone.landings:
            zones_of.setdefault(net, []).append(zone)
    # the innermost column is a VSS shield, so the met3 half of each crossing faces no switching net
    columns = {"VSS": channel - COLUMN // 2}
    for net, found in zones_of.items():
        if len(found) > 1 and net not in ("VDD", "VSS"):
            columns[net] = channel - COLUMN // 2 - COLUMN_PITCH * len(columns)
    ring_inner = channel - COLUMN_PITCH * len(columns) - 400
    ring_outer = ring_inner - TAP
    rail = ring_outer + TAP // 2

    # tracks
    crossing = {zone.slots[i] for zone in zones for cross in zone.crosses for i in cross[:2]}
    for zone in zones:
        for net, xs in zone.landings.items():
            y = zone.slot_y(net)
            xs = list(xs)
            if net in columns:
                xs.append(columns[net])
            if net in ("VDD", "VSS"):
                xs.append(rail)
            if net in crossing:
                xs.append(-CROSS)
            if zone.central[net]:
                xs += [-x for x in xs]
            right = 200 if net in ("tail", "VDD", "VSS") else max(xs) + 185
            left.box("met2", min(xs) - 185, y - TRACK // 2, right, y + TRACK // 2)

            # stubs that meet on one track are joined, and their vias kept apart; the tail row is
            # not mirrored, so a track that it lands on is drawn whole with the mirror images
            points, canvas = set(zone.landings[net]), left
            if zone.central[net]:
                points |= {-x for x in points - zone.central[net]}
                canvas = centre
            draw_landings(canvas, points, y)
            if net in columns:
                left.square("via2", columns[net], y, VIA2)
            if net in ("VDD", "VSS"):
                left.square("via", rail, y, VIA)
    for net, x in columns.items():
        ys = [zone.slot_y(net) for zone in zones_of[net]]
        if net == "VSS":
            ys.append(zones[1].slot_y(zones[1].slots[0]))
        left.box("met3", x - COLUMN // 2, min(ys) - COLUMN // 2, x + COLUMN // 2, max(ys) + COLUMN // 2)

    # guard rings and the well
    z4 = next(zone for zone in zones if zone.rings == "p_to_n")
    z7 = next(zone for zone in zones if zone.rings == "n_to_p")
    z8 = zones[-1]
    p_low = (0, z4.y0 + RING_ROW + TAP)
    n_span = (z4.y0 + z4.height - RING_ROW - TAP, z7.y0 + RING_ROW + TAP)
    p_high = (z7.y0 + z7.height - RING_ROW - TAP, z8.y0 + z8.height - RING_ROW)
    draw_ring(left, ring_outer, *p_low, "p")
    draw_ring(left, ring_outer, *n_span, "n")
    draw_ring(left, ring_outer, *p_high, "p")
    left.box("nwell", ring_outer - WELL, n_span[0] - WELL, 0, n_span[1] + WELL)

    # one VSS rail on met3 joins both p rings
    left.box("met3", rail - 200, p_low[0] + TAP, rail + 200, p_high[1] - TAP)
    joint = zones[1].y0 + zones[1].height // 2
    left.square("via", rail, joint, VIA)
    left.box("met2", rail - TRACK // 2, joint - TRACK // 2 - 85, rail + TRACK // 2, joint + TRACK // 2 + 85)
    for y in (joint, z8.slot_y("VSS")):
        left.square("via2", rail, y, VIA2)

    # mirror the left half
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("comparator")
    clip = db.Region(db.Box(ring_outer - 1000, -1000, 0, top + 1000))
    final = Canvas(LAYERS)
    for layer in LAYERS:
        half = left.regions[layer] & clip
        final.regions[layer] = half + half.transformed(db.Trans(db.Trans.M90)) + centre.regions[layer]
    for zone in zones:
        for first, second, flipped in zone.crosses:
            draw_cross(final, zone, first, second, flipped)

    insert_layers(layout, cell, final)

    # port labels
    def label(name, layer, x, y):
        cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(db.Point(x, y))))

    z2 = next(zone for zone in zones if "INP" in zone.slots)
    x_inp = min(z2.landings["INP"])
    label("INP", "met2", x_inp, z2.slot_y("INP"))
    label("INN", "met2", -x_inp, z2.slot_y("INP"))
    x_out = min(z7.landings["OUTP"])
    label("OUTP", "met2", x_out, z7.slot_y("OUTP"))
    label("OUTN", "met2", -x_out, z7.slot_y("OUTP"))
    clk_zones = zones_of["CLK"]
    label("CLK", "met3", columns["CLK"], clk_zones[0].slot_y("CLK"))
    label("VDD", "met1", rail, (n_span[0] + n_span[1]) // 2)
    label("VSS", "met3", rail, joint)
    return layout


def write(size_table, out):
    devices = sizes.read(size_table, netlist.CELLS["comparator"])
    return save(build(devices), out)

