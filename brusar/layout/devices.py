import klayout.db as db

from brusar import sizes
from brusar.layout.draw import Canvas, nm

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "capm": (89, 44), "met4": (71, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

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
TRACK_END = 185    # met2 past the last via1 of a track
SLOT = 480
PAD = 300          # island edge to the contact of its gate bar
TAP = 290
IMPLANT = 125
LVT = 180
WELL = 180
RING_PITCH = 500


# ISLANDS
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


# TAPS AND GUARD RINGS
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


def draw_closed_ring(canvas, x_outer, y_low, x_high, y_high, kind):
    """A whole tap ring between the outer edges x_outer and x_high, drawn as a half and its mirror image, so that
    it has met1 on both sides. Return the x of the two sides' met1."""
    half = (x_high - x_outer) // 2
    centre = x_outer + half
    part = Canvas(LAYERS)
    draw_ring(part, -half, y_low, y_high, kind)
    for layer, region in part.regions.items():
        canvas.regions[layer].insert((region + region.transformed(db.Trans(db.Trans.M90))).moved(centre, 0))
    return centre - half + TAP // 2, centre + half - TAP // 2


# TRACKS
def draw_landings(canvas, xs, y):
    """via1 from met1 stubs onto a met2 track at y: stubs that meet are joined, and their vias kept apart."""
    previous = last_via = None
    for x in sorted(xs):
        if previous is not None and x - previous < STUB + 140:
            canvas.box("met1", previous - STUB // 2, y - VIA_END, x + STUB // 2, y + VIA_END)
        if last_via is None or x - last_via >= VIA + 170:
            canvas.square("via", x, y, VIA)
            last_via = x
        previous = x


def draw_track(canvas, xs, y):
    """A met2 track across the stubs of one net that land at y, with their vias."""
    canvas.box("met2", min(xs) - TRACK_END, y - TRACK // 2, max(xs) + TRACK_END, y + TRACK // 2)
    draw_landings(canvas, xs, y)


# IMPLANTS
# nsdm, psdm, lvtn and npc are closed over gaps narrower than their spacing rules
CLOSING = {"nsdm": 190, "psdm": 190, "lvtn": 190, "npc": 135}


def insert_layers(layout, cell, canvas, mirror=False):
    """Every layer of the canvas, merged, into the cell; with mirror, its image about x = 0 too."""
    for layer, (number, datatype) in LAYERS.items():
        region = canvas.regions[layer]
        if mirror:
            region = region + region.transformed(db.Trans(db.Trans.M90))
        region = region.merged()
        if layer in CLOSING:
            region = region.sized(CLOSING[layer]).sized(-CLOSING[layer])
        cell.shapes(layout.layer(number, datatype)).insert(region)
