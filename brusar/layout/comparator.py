import klayout.db as db

from brusar import netlist, sizes
from brusar.layout.draw import Canvas, nm, save

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PORTS = ["CLK", "INP", "INN", "OUTP", "OUTN", "VDD", "VSS"]

# RULES, nm
STRIP = round(1000 * sizes.STRIP)  # source or drain: a licon and 60 to the gate or the diffusion edge on each side
CUT = 170          # licon and mcon
LICON_PITCH = 340
MCON_PITCH = 360
LICON_END = 65     # licon to the end of its strip
LI_END = 85
ENDCAP = 130
BAR_GAP = 350      # diffusion edge to a gate bar, 0.21 past the other gates' end caps
BAR = 330
BAR_MARGIN = 750
PLAIN_MARGIN = 350
STUB = 260
VIA = 150
VIA_END = 160      # half a via1 and its 0.085 end enclosure
VIA2 = 200
TRACK = 300
SLOT = 480
ZONE_EDGE = 360    # zone edge to its first slot
COLUMN = 330
COLUMN_PITCH = 660
PAD = 300          # island edge to the contact of its gate bar
GAP = 600          # between islands, and across the centre line
TAP = 290
IMPLANT = 125
LVT = 180
WELL = 180
RING_ROW = 100     # row band to guard ring
RING_ZONE = 1090   # p ring edge, well edge and n ring edge stacked between two rows
RING_PITCH = 500
CROSS = 260        # half the spread of a crossing about the centre line


def alternate(first, second, count):
    return [first if i % 2 == 0 else second for i in range(count)]


class Island:
    """One diffusion of abutting fingers: strips are the source and drain nets, gates sit between them."""

    def __init__(self, device, strips, gates, bars, routes):
        self.model, self.w, self.l = device.model, nm(device.w), nm(device.l)
        self.strips, self.gates, self.bars, self.routes = strips, gates, bars, routes
        self.x0 = 0
        self.pad_x = {}

    @property
    def width(self):
        return len(self.strips) * STRIP + len(self.gates) * self.l

    def strip_x(self, i):
        return self.x0 + i * (STRIP + self.l) + STRIP // 2

    def gate_x(self, j):
        return self.x0 + STRIP + j * (STRIP + self.l)


class Row:
    def __init__(self, name, islands, central=False):
        self.name, self.islands, self.central = name, islands, central
        self.y0 = 0

    def margin(self, side):
        return BAR_MARGIN if any(side in island.bars.values() for island in self.islands) else PLAIN_MARGIN

    @property
    def height(self):
        return self.margin("bottom") + max(island.w for island in self.islands) + self.margin("top")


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


# DEVICES
def draw_island(canvas, island, y0, route_y, left_only):
    """Draw the island and the met1 stubs of its strips and gate bars; return where the stubs land."""
    x0, w, l = island.x0, island.w, island.l
    top = y0 + w
    landings = []
    canvas.box("diff", x0, y0, x0 + island.width, top)
    implant = "psdm" if island.model.startswith("pfet") else "nsdm"
    canvas.box(implant, x0 - IMPLANT, y0 - IMPLANT, x0 + island.width + IMPLANT, top + IMPLANT)
    if island.model.endswith("_lvt"):
        canvas.box("lvtn", x0 - LVT, y0 - LVT, x0 + island.width + LVT, top + LVT)

    # strips
    count = max(1, (w - 2 * LICON_END + CUT) // LICON_PITCH)
    span = count * LICON_PITCH - CUT
    first = y0 + 5 * ((w - span) // 10)
    li_low, li_high = first - LI_END, first + span + LI_END
    mcons = (li_high - li_low - CUT) // MCON_PITCH + 1
    mcon_span = (mcons - 1) * MCON_PITCH + CUT
    mcon_first = li_low + 5 * ((li_high - li_low - mcon_span) // 10)
    for i, net in enumerate(island.strips):
        x = island.strip_x(i)
        for k in range(count):
            canvas.box("licon", x - CUT // 2, first + k * LICON_PITCH, x + CUT // 2, first + k * LICON_PITCH + CUT)
        route = island.routes[net]
        if route == "ring":
            canvas.box("li1", x - CUT // 2, route_y("down", "ring"), x + CUT // 2, li_high)
            continue
        canvas.box("li1", x - CUT // 2, li_low, x + CUT // 2, li_high)
        for k in range(mcons):
            y = mcon_first + k * MCON_PITCH
            canvas.box("mcon", x - CUT // 2, y, x + CUT // 2, y + CUT)
        if left_only and x > 0:
            continue
        y = route_y(route, net)
        low, high = mcon_first - 60, mcon_first + mcon_span + 60
        if route == "up":
            canvas.box("met1", x - STUB // 2, low, x + STUB // 2, y + VIA_END)
        else:
            canvas.box("met1", x - STUB // 2, y - VIA_END, x + STUB // 2, high)
        landings.append((route, net, x))

    # gates
    for j, net in enumerate(island.gates):
        x = island.gate_x(j)
        side = island.bars[net]
        low = y0 - (BAR_GAP if side == "bottom" else ENDCAP)
        high = top + (BAR_GAP if side == "top" else ENDCAP)
        canvas.box("poly", x, low, x + l, high)

    # gate bars, contacted along their length and joined on li1 to a pad beyond the island
    for net, side in island.bars.items():
        own = [island.gate_x(j) for j, gate in enumerate(island.gates) if gate == net]
        if left_only and own[0] > 0:
            continue
        pads = island.pad_x[net]
        bottom = top + BAR_GAP if side == "top" else y0 - BAR_GAP - BAR
        centre = bottom + BAR // 2
        start = pads[0] + LICON_PITCH
        end = pads[1] - LICON_PITCH if len(pads) == 2 else own[-1] + l - CUT // 2 - 50
        contacts = list(range(start, end + 1, LICON_PITCH))
        canvas.box("poly", min(own[0], contacts[0] - CUT // 2 - 50), bottom,
                   max(own[-1] + l, contacts[-1] + CUT // 2 + 50), bottom + BAR)
        for x in contacts:
            canvas.square("licon", x, centre, CUT)
        canvas.box("npc", contacts[0] - CUT // 2 - 100, centre - CUT // 2 - 100,
                   contacts[-1] + CUT // 2 + 100, centre + CUT // 2 + 100)
        canvas.box("li1", min(pads) - CUT // 2 - 80, centre - CUT // 2,
                   max(pads + [contacts[-1]]) + CUT // 2 + 80, centre + CUT // 2)
        route = "up" if side == "top" else "down"
        for x in pads:
            canvas.square("mcon", x, centre, CUT)
            y = route_y(route, net)
            if route == "up":
                canvas.box("met1", x - STUB // 2, centre - CUT // 2 - 60, x + STUB // 2, y + VIA_END)
            else:
                canvas.box("met1", x - STUB // 2, y - VIA_END, x + STUB // 2, centre + CUT // 2 + 60)
            landings.append((route, net, x))
    return landings


def draw_ring(canvas, x_outer, y_low, y_high, kind):
    """The left half of a tap ring: tap, implant, li1, and met1 on its side."""
    implant = "psdm" if kind == "p" else "nsdm"
    for layer, grow in (("tap", 0), (implant, IMPLANT)):
        outer, width = x_outer - grow, TAP + 2 * grow
        canvas.box(layer, outer, y_low - grow, 0, y_low - grow + width)
        canvas.box(layer, outer, y_high + grow - width, 0, y_high + grow)
        canvas.box(layer, outer, y_low - grow, outer + width, y_high + grow)
    inset = (TAP - CUT) // 2
    canvas.box("li1", x_outer + inset, y_low + inset, 0, y_low + TAP - inset)
    canvas.box("li1", x_outer + inset, y_high - TAP + inset, 0, y_high - inset)
    canvas.box("li1", x_outer + inset, y_low + inset, x_outer + TAP - inset, y_high - inset)
    side = x_outer + TAP // 2
    x = -RING_PITCH // 2
    while x - CUT // 2 >= x_outer + TAP + 200:
        canvas.square("licon", x, y_low + TAP // 2, CUT)
        canvas.square("licon", x, y_high - TAP // 2, CUT)
        x -= RING_PITCH
    canvas.box("met1", side - STUB // 2, y_low + inset, side + STUB // 2, y_high - inset)
    y = y_low + TAP + 200
    while y + CUT <= y_high - TAP - 200:
        canvas.box("licon", side - CUT // 2, y, side + CUT // 2, y + CUT)
        canvas.box("mcon", side - CUT // 2, y + RING_PITCH // 2, side + CUT // 2, y + RING_PITCH // 2 + CUT)
        y += RING_PITCH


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
            previous = last_via = None
            for x in sorted(points):
                if previous is not None and x - previous < STUB + 140:
                    canvas.box("met1", previous - STUB // 2, y - VIA_END, x + STUB // 2, y + VIA_END)
                if last_via is None or x - last_via >= VIA + 170:
                    canvas.square("via", x, y, VIA)
                    last_via = x
                previous = x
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

    closing = {"nsdm": 190, "psdm": 190, "lvtn": 190, "npc": 135}
    for layer, (number, datatype) in LAYERS.items():
        region = final.regions[layer].merged()
        if layer in closing:
            region = region.sized(closing[layer]).sized(-closing[layer])
        cell.shapes(layout.layer(number, datatype)).insert(region)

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

