from dataclasses import dataclass

import klayout.db as db

from brusar import netlist, sizes
from brusar.errors import BrusarError
from brusar.layout.devices import (BAR, BAR_GAP, LAYERS, PAD, PLAIN_MARGIN, SLOT, TAP, TEXT, TRACK, TRACK_END, VIA2,
                                   VIA_END, WELL, alternate, draw_closed_ring, draw_island, draw_track, insert_layers,
                                   Island)
from brusar.layout.draw import Canvas, nm, save

PORTS = ["SAMPLE", "VIN", "VOUT", "VDD", "VSS"]
GROUND = "VSS"

# RULES, nm
RING_ROW = 100       # ring band to the row's bottom margin
BAND_CLEAR = 300     # gate bar to the ring's top band
INNER = 900          # ring's inner edge to the first island
ISLAND_GAP = 1000    # between islands, the next one's gate pad among it
END = 500            # last island to the ring's inner edge
RING_SPACE = {"p": 600, "n": 1700}  # a ring's outer edge to the next well's ring: tap to well, or well to well
ZONE_EDGE = 360      # ring band to the first slot of the channel
TRACK_SPACE = 300    # met2 between two nets that share a slot
PLATE = 140          # capm.3
CAPM_SPACE = 1000    # between units on one bottom plate
FAR_METAL3 = 1340    # capm to met3 of another net
VIA3 = 200
VIA3_TO_CAPM = 140
VIA3_PITCH = 800
METAL3_OVER = 90     # met3 past via2 and via3
STRAP = 400          # met3 and met4 up to the plates
STACK = 400          # via2 to via3 on the top plate's landing
CT_ROOM = 1200       # the top plate's landing beyond the plates


# SCHEMATIC
@dataclass
class Instance:
    name: str          # the device's name, without its finger
    nets: list         # d g s b, or top and bottom plate
    model: str
    w: float
    l: float
    fingers: int = 1


def schematic(devices):
    """The devices of the cell's schematic, rendered from the size table, with their fingers gathered."""
    values = dict(devices, table=dict(devices))
    text = netlist.environment().get_template("bootswitch.spice.j2").render(**values)
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        model = next(i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        parameters = dict(word.split("=", 1) for word in words[model + 1:])
        name = words[0][1:].rsplit("_", 1)[0]
        if name in found:
            found[name].fingers += 1
        else:
            found[name] = Instance(name, words[1:model], words[model].removeprefix("sky130_fd_pr__"),
                                   float(parameters["W"]), float(parameters["L"]))
    return list(found.values())


def regions(instances):
    """Guard rings, each on its own net with its islands: the NMOS in a ring to VSS, the PMOS of each n-well in a
    ring on the well's net; islands left to right, each beside the one it shares most nets with."""
    found = {}
    for device in instances:
        if device.model.startswith("cap"):
            continue
        body = device.nets[3]
        kind = "p" if device.model.startswith("nfet") else "n"
        if kind == "p" and body != GROUND:
            raise BrusarError(f"bootswitch: {device.name} has its body on {body}, not on the guard ring's {GROUND}")
        found.setdefault((kind, body), []).append(device)

    drawn = []
    for (kind, ring), members in sorted(found.items(), key=lambda item: item[0][0] == "n"):
        def shared(device, last):
            return len((set(device.nets[:3]) & set(last.nets[:3])) - {ring})

        ports = [sum(net in PORTS and net != ring for net in device.nets[:3]) for device in members]
        order = [members[ports.index(max(ports))]]
        rest = [device for device in members if device is not order[0]]
        while rest:
            best = max(rest, key=lambda device: shared(device, order[-1]))
            order.append(best)
            rest.remove(best)

        islands = []
        for device in order:
            drain, gate, source, _ = device.nets
            outer, inner = (drain, source) if drain == ring else (source, drain)
            routes = {net: "ring" if net == ring else "up" for net in (outer, inner)}
            size = sizes.Device(device.model, device.w, device.l, device.fingers)
            islands.append(Island(size, alternate(outer, inner, device.fingers + 1), [gate] * device.fingers,
                                  {gate: "top"}, routes))
        drawn.append((kind, ring, islands))
    return drawn


# CHANNEL
def assign_slots(spans):
    """Slots of the channel for nets by their x span, lowest first; nets whose spans keep apart share a slot."""
    slots, ends = {}, []
    for net, (low, high) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for k, end in enumerate(ends):
            if end + TRACK_SPACE <= low:
                break
        else:
            k = len(ends)
            ends.append(0)
        slots[net] = k
        ends[k] = high
    return slots, len(ends)


def via3_row(low, high):
    """Centres of via3 across a capm, centred, at least one."""
    count = max(0, high - low - 2 * VIA3_TO_CAPM - VIA3) // VIA3_PITCH + 1
    first = (low + high) // 2 - (count - 1) * VIA3_PITCH // 2
    return [first + k * VIA3_PITCH for k in range(count)]


def snap10(value):
    return 10 * -(-value // 10)


# CELL
def build(devices):
    instances = schematic(devices)
    drawn = regions(instances)
    capacitor = next(device for device in instances if device.model.startswith("cap"))
    top_net, bottom_net = capacitor.nets

    # islands left to right, each region in its ring
    x = 0
    rings = []
    for kind, net, islands in drawn:
        x0 = x + TAP + INNER
        for island in islands:
            island.x0 = x0
            island.pad_x = {gate: [x0 - PAD] for gate in island.bars}
            x0 += island.width + ISLAND_GAP
        x_high = x + snap10(x0 - ISLAND_GAP + END + TAP - x)
        rings.append((kind, net, x, x_high))
        x = x_high + RING_SPACE[kind]
    row_right = rings[-1][3]

    y0 = TAP + RING_ROW + PLAIN_MARGIN
    tallest = max(island.w for _, _, islands in drawn for island in islands)
    ring_top = y0 + tallest + BAR_GAP + BAR + BAND_CLEAR + TAP

    # capacitor plates over the channel: the bottom plate comes up on met3 at their left, the top on met4 beyond
    # their right
    w, l, count = nm(capacitor.w), nm(capacitor.l), capacitor.fingers
    columns = 1
    while columns * columns < count:
        columns += 1
    plate_width = columns * w + (columns - 1) * CAPM_SPACE + 2 * PLATE
    plate_x1 = max(0, row_right - CT_ROOM - plate_width)
    plate_x2 = plate_x1 + plate_width
    ends = {bottom_net: plate_x1 + STRAP // 2, top_net: plate_x2 + CT_ROOM // 2}

    # landings of every net on the channel, found with the islands drawn once aside; a ring joins its net's track
    # on the side nearer the net's other landings
    landings = {}
    scratch = Canvas(LAYERS)
    for _, _, islands in drawn:
        for island in islands:
            for _, net, x in draw_island(scratch, island, y0, lambda direction, net: 0, False):
                landings.setdefault(net, []).append(x)
    sides = {}
    for kind, net, x1, x2 in rings:
        left, right = draw_closed_ring(scratch, x1, 0, x2, ring_top, kind)
        others = landings.get(net, []) + ([ends[net]] if net in ends else [])
        if others:
            middle = sum(others) / len(others)
            sides[net] = left if abs(middle - left) <= abs(middle - right) else right
            landings.setdefault(net, []).append(sides[net])
    for net, x in ends.items():
        if net not in landings:
            raise BrusarError(f"bootswitch: the capacitor's plate net {net} reaches no device")
    spans = {net: (min(xs + [ends.get(net, xs[0])]) - TRACK_END, max(xs + [ends.get(net, xs[0])]) + TRACK_END)
             for net, xs in landings.items()}
    slots, count_slots = assign_slots(spans)
    slot_y = {net: ring_top + ZONE_EDGE + k * SLOT for net, k in slots.items()}
    channel_top = ring_top + 2 * ZONE_EDGE + (count_slots - 1) * SLOT

    def route_y(direction, net):
        return TAP // 2 if net == "ring" else slot_y[net]

    # devices, rings and wells
    canvas = Canvas(LAYERS)
    for _, _, islands in drawn:
        for island in islands:
            draw_island(canvas, island, y0, route_y, False)
    for kind, net, x1, x2 in rings:
        draw_closed_ring(canvas, x1, 0, x2, ring_top, kind)
        if kind == "n":
            canvas.box("nwell", x1 - WELL, -WELL, x2 + WELL, ring_top + WELL)
        if net in sides:
            side = sides[net]
            canvas.box("met1", side - TRACK // 2 + 20, ring_top - TAP, side + TRACK // 2 - 20, slot_y[net] + VIA_END)

    # tracks
    for net, xs in landings.items():
        draw_track(canvas, xs, slot_y[net])
        if net in ends:
            low, high = spans[net]
            canvas.box("met2", low, slot_y[net] - TRACK // 2, high, slot_y[net] + TRACK // 2)

    # capacitor units on one bottom plate, in rows as long as the columns
    capm_x1, capm_y1 = plate_x1 + PLATE, channel_top + FAR_METAL3 + PLATE
    rows = -(-count // columns)
    capm_y2 = capm_y1 + rows * l + (rows - 1) * CAPM_SPACE
    x_top = ends[top_net] + STACK

    # The bottom plate is one rectangle: the rules take any other edge of met3 near a capm for another plate's.
    canvas.box("met3", plate_x1, capm_y1 - PLATE, plate_x2, capm_y2 + PLATE)
    for k in range(count):
        x1 = capm_x1 + k % columns * (w + CAPM_SPACE)
        y1 = capm_y1 + k // columns * (l + CAPM_SPACE)
        canvas.box("capm", x1, y1, x1 + w, y1 + l)
        for vx in via3_row(x1, x1 + w):
            for vy in via3_row(y1, y1 + l):
                canvas.square("via3", vx, vy, VIA3)

        # met4 over the bottom row, on to the strap, and up each column as far as its units go
        canvas.box("met4", x1, capm_y1, x1 + w, y1 + l)
    canvas.box("met4", capm_x1, capm_y1, x_top + STRAP // 2, capm_y1 + l)

    # the bottom plate down to its track on met3
    x, y = ends[bottom_net], slot_y[bottom_net]
    canvas.square("via2", x, y, VIA2)
    canvas.box("met3", x - STRAP // 2, y - VIA2 // 2 - METAL3_OVER, x + STRAP // 2, capm_y1)

    # the top plate down on met4 to a met3 landing, via2 and via3 side by side
    x, y = ends[top_net], slot_y[top_net]
    half = VIA2 // 2 + METAL3_OVER
    canvas.square("via2", x, y, VIA2)
    canvas.square("via3", x_top, y, VIA3)
    canvas.box("met3", x - half, y - half, x_top + half, y + half)
    canvas.box("met4", x_top - STRAP // 2, y - STRAP // 2, x_top + STRAP // 2, capm_y1 + l)

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bootswitch")
    insert_layers(layout, cell, canvas)

    # port labels: on its track, or on its ring's met1
    def label(name, layer, x, y):
        cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(db.Point(x, y))))

    for net in PORTS:
        if net in landings:
            label(net, "met2", min(landings[net]), slot_y[net])
        elif net in (ring[1] for ring in rings):
            x1 = next(ring[2] for ring in rings if ring[1] == net)
            label(net, "met1", x1 + TAP // 2, ring_top // 2)
        else:
            raise BrusarError(f"bootswitch: the port {net} reaches no device")
    return layout


def write(size_table, out):
    devices = sizes.read(size_table, netlist.CELLS["bootswitch"])
    return save(build(devices), out)
