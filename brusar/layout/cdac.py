from dataclasses import dataclass

import klayout.db as db

from brusar import cdac
from brusar.errors import BrusarError
from brusar.layout.draw import Canvas, nm, save

LAYERS = {
    "tap": (65, 44), "psdm": (94, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "capm": (89, 44),
    "met4": (71, 20),
}
TEXT = {"met1": (68, 5), "met3": (70, 5), "met4": (71, 5)}
PLACES = cdac.COLUMNS + 2   # the dummy ring included

# RULES, nm
PLATE = 140          # capm.3
FAR_METAL3 = 1340    # capm to the met3 of another plate or of a bus: Magic's capm.11, KLayout's capm.2b
CUT = 200            # via2 and via3
VIA3_TO_CAPM = 140   # capm.4 and capm.5
VIA3_METAL3 = 90
VIA2_METAL3 = 65
VIA2_METAL2 = 40
VIA_ADJACENT = 85    # enclosure of a via on its long side, past the minimum on the other
VIA3_PITCH = 400
METAL4_OVER = 100    # met4 past a via3 on capm
TRACK = 280
TRACK_PITCH = 420
METAL2_SPACE = 140
SHIELD_OVER = 140    # the shield past the outer tracks of a column
SHIELD_RAIL = 140    # the shield beside a landing's hole
STRIP = 400
SPINE = 400
SPINE_SPACE = 4000   # TOPP's spine to TOPN's, far enough to keep their coupling near 1 fF
METAL4_SPACE = 400   # met4.5b, taken everywhere
SPINE_RISE = 1000    # past the top dummies' capm
BUS = 500
BUS_PITCH = 800
TAP = 290
CONTACT = 170        # licon and mcon
VIA1 = 150
RING_METAL1 = 260
RING_PITCH = 500
RING_CLEAR = 200     # licon to the end of its tap band
RING_INSET = 95      # dummy capm to the inner edge of the ring's tap
IMPLANT = 125
STACK_OFFSET = 400   # a dummy's via2 to the ring, beside its shorting via3

# Magic measures via2 to capm from a via2 drawn 0.04 larger than its cut, so that its 0.1 um is
# 0.14 um from the cut.
VIA2_TO_CAPM = 140

BOTTOM_MARGIN = VIA2_TO_CAPM + CUT + VIA2_METAL3   # a plate's via2 margin, below its capm
OUTER_MARGIN = VIA3_TO_CAPM + CUT + VIA3_METAL3    # a dummy's plate beyond its capm, away from the array
OUTER_VIA = VIA3_TO_CAPM + CUT // 2                # capm edge to the vias of the outer margin
TRACK_END = CUT // 2 + VIA_ADJACENT
SPINE_OFFSET = OUTER_VIA + STRIP // 2 + METAL4_SPACE   # inner dummies' capm to the spine, clear of their stubs
CENTRE_GAP = 2 * (SPINE_OFFSET + SPINE) + SPINE_SPACE  # between the two arrays' dummy capm
SHORTEST = 2 * (OUTER_VIA + STRIP + METAL4_SPACE)      # capm length for a strip to pass a lifted dummy via


def snap(value):
    return 5 * round(value / 5)


# GRID
@dataclass
class Frame:
    """The P array with its dummy ring, left of the centre line; places are [i][j] with the dummies at 0 and 17."""
    w: int
    l: int
    side: int         # plate margin left and right of capm
    gap: int          # capm to capm
    x0: int
    y0: int
    strips: int       # via3 on a capm, in a row

    @property
    def pitch(self):
        return self.w + self.gap, self.l + self.gap

    def capm(self, i, j):
        x, y = self.x0 + i * self.pitch[0], self.y0 + j * self.pitch[1]
        return x, y, x + self.w, y + self.l

    def centre(self, i, j):
        x1, y1, _, _ = self.capm(i, j)
        return x1 + snap(self.w / 2), y1 + snap(self.l / 2)

    def via_row(self, i, j):
        """x of the via3 on a capm, centred, and the capm's centre y."""
        x, y = self.centre(i, j)
        first = x - (self.strips - 1) * VIA3_PITCH // 2
        return [first + k * VIA3_PITCH for k in range(self.strips)], y

    @property
    def bounds(self):
        """Outer capm edges of the dummy ring: left, bottom, right, top."""
        x1, y1, _, _ = self.capm(0, 0)
        _, _, x2, y2 = self.capm(PLACES - 1, PLACES - 1)
        return x1, y1, x2, y2


def column_nets(grid):
    """Bottom-plate nets of each column of the P array, in port order, the terminating unit last."""
    order = cdac.ports()
    return [sorted({cdac.bottom_net("P", group) for group in column}, key=order.index) for column in grid]


def frame_for(sizes, grid):
    w, l = nm(sizes["w"]), nm(sizes["l"])
    most = max(len(nets) for nets in column_nets(grid))
    reach = (most - 1) * TRACK_PITCH // 2 + CUT // 2 + VIA_ADJACENT
    side = max(PLATE, -(-(2 * reach - w) // 10) * 5)
    gap = FAR_METAL3 + max(side, BOTTOM_MARGIN)
    strips = max(1, (w - 2 * VIA3_TO_CAPM - CUT) // VIA3_PITCH + 1)
    buses = len(cdac.GROUPS) + 1
    y0 = FAR_METAL3 + (buses - 1) * BUS_PITCH + BUS
    x0 = -CENTRE_GAP // 2 - (PLACES - 1) * (w + gap) - w
    return Frame(w, l, side, gap, x0, y0, strips)


def track_plan(frame, grid):
    """x of each net's track under each active column, and the row of its topmost unit."""
    tracks, tops = [], []
    for column, nets in enumerate(column_nets(grid)):
        x, _ = frame.centre(column + 1, 1)
        first = x - (len(nets) - 1) * TRACK_PITCH // 2
        tracks.append({net: first + k * TRACK_PITCH for k, net in enumerate(nets)})
        tops.append({net: max(row for row, group in enumerate(grid[column]) if cdac.bottom_net("P", group) == net)
                     for net in nets})
    return tracks, tops


# UNITS
def draw_capacitor(canvas, frame, i, j, margins, y=None):
    """capm, its bottom plate with margins (left, bottom, right, top) and the via3 row on capm, at the capm's centre
    unless y is given."""
    x1, y1, x2, y2 = frame.capm(i, j)
    canvas.box("capm", x1, y1, x2, y2)
    left, bottom, right, top = margins
    canvas.box("met3", x1 - left, y1 - bottom, x2 + right, y2 + top)
    xs, centre = frame.via_row(i, j)
    y = centre if y is None else y
    for x in xs:
        canvas.square("via3", x, y, CUT)
    return xs, y


def draw_landing(canvas, x, y):
    """via2 on via, in one met2 pad."""
    canvas.square("via2", x, y, CUT)
    canvas.square("via", x, y, VIA1)
    canvas.box("met2", x - CUT // 2 - VIA_ADJACENT, y - CUT // 2 - VIA2_METAL2,
               x + CUT // 2 + VIA_ADJACENT, y + CUT // 2 + VIA2_METAL2)


def draw_unit(canvas, frame, i, j, track_x):
    """An active unit: a landing in the margin below capm takes its bottom plate down to its own track."""
    draw_capacitor(canvas, frame, i, j, (frame.side, BOTTOM_MARGIN, frame.side, PLATE))
    _, y1, _, _ = frame.capm(i, j)
    draw_landing(canvas, track_x, y1 - VIA2_TO_CAPM - CUT // 2)


def outward(i, j):
    """Sides of the ring that a place lies on, as unit vectors."""
    sides = []
    if i == 0:
        sides.append((-1, 0))
    if i == PLACES - 1:
        sides.append((1, 0))
    if j == 0:
        sides.append((0, -1))
    if j == PLACES - 1:
        sides.append((0, 1))
    return sides


def draw_dummy(canvas, frame, i, j):
    """Both plates on VSS: a via3 on capm and one on the outer margin under one met4 piece, a via2 down to the ring.
    On the inner dummies that the top-plate strips cross, the vias move to the top of capm, clear of the strip."""
    sides = outward(i, j)
    crossed = i == PLACES - 1 and 0 < j < PLACES - 1
    inner = (frame.side, BOTTOM_MARGIN, frame.side, PLATE)
    margins = [OUTER_MARGIN if side in sides else margin
               for side, margin in zip(((-1, 0), (0, -1), (1, 0), (0, 1)), inner)]
    x1, y1, x2, y2 = frame.capm(i, j)
    xs, cy = draw_capacitor(canvas, frame, i, j, margins, y2 - OUTER_VIA if crossed else None)
    half = STRIP // 2
    canvas.box("met4", xs[0] - CUT // 2 - METAL4_OVER, cy - half, xs[-1] + CUT // 2 + METAL4_OVER, cy + half)

    cx, _ = frame.centre(i, j)
    for k, (dx, dy) in enumerate(sides):
        if dx:
            x, y = (x1 - OUTER_VIA if dx < 0 else x2 + OUTER_VIA), cy
        else:
            x, y = cx, (y1 - OUTER_VIA if dy < 0 else y2 + OUTER_VIA)
        canvas.square("via3", x, y, CUT)

        # A corner joins the ring on one side only: a second stub would close a hole in met4 and a second
        # stack would crowd the first on a small unit. The bottom side leaves met2 to the bit lines.
        if k:
            continue
        if dx:
            canvas.box("met4", cx, cy - half, x + dx * half, cy + half)
        else:
            canvas.box("met4", cx - half, cy, cx + half, y + dy * half)
        if dy < 0:
            continue
        if dx:
            y += -STACK_OFFSET if crossed else STACK_OFFSET
        else:
            x += STACK_OFFSET
        canvas.square("via2", x, y, CUT)
        canvas.square("via", x, y, VIA1)
        across, along = CUT // 2 + VIA2_METAL2, CUT // 2 + VIA_ADJACENT
        if dx:
            canvas.box("met2", x - across, y - along, x + across, y + along)
        else:
            canvas.box("met2", x - along, y - across, x + along, y + across)


# TOP PLATE
def draw_top(canvas, frame):
    """met4 strips over the unit rows, across the inner dummies to a spine beyond them, which rises past the top
    dummies."""
    x = frame.capm(PLACES - 1, 0)[2] + SPINE_OFFSET
    for j in range(1, PLACES - 1):
        # Start halfway across the gap before the edge column, where an interior unit's share of a strip ends,
        # so that the edge units couple to their strip as interior ones do.
        x1, _, _, _ = frame.capm(1, j)
        _, y = frame.via_row(1, j)
        canvas.box("met4", x1 - snap(frame.gap / 2), y - STRIP // 2, x, y + STRIP // 2)
    _, y = frame.via_row(1, 1)
    top = frame.bounds[3] + SPINE_RISE
    canvas.box("met4", x, y - STRIP // 2, x + SPINE, top)
    return x + SPINE // 2, top


def draw_dummy_ring(canvas, frame):
    """met4 along the dummies' outer margins, left, top and bottom; the strips leave on the right."""
    left, bottom, right, top = frame.bounds
    near, far = OUTER_VIA - STRIP // 2, OUTER_VIA + STRIP // 2
    canvas.box("met4", left - far, bottom - far, left - near, top + far)
    canvas.box("met4", left - far, bottom - far, right + far, bottom - near)
    canvas.box("met4", left - far, top + near, right + far, top + far)


# BIT LINES
def draw_tracks(canvas, frame, tracks, tops, buses):
    """met1 tracks under the plates of their column; under the bottom dummy each hops to met2, which crosses the
    guard ring to its own bus."""
    for column, nets in enumerate(tracks):
        _, hop = frame.centre(column + 1, 0)
        for net, x in nets.items():
            _, y1, _, _ = frame.capm(column + 1, tops[column][net] + 1)
            high = y1 - VIA2_TO_CAPM - CUT // 2 + TRACK_END
            canvas.box("met1", x - TRACK // 2, hop - TRACK_END, x + TRACK // 2, high)
            canvas.square("via", x, hop, VIA1)
            canvas.box("met2", x - TRACK // 2, buses[net] - TRACK_END, x + TRACK // 2, hop + TRACK_END)
            canvas.square("via2", x, buses[net], CUT)


def draw_shield(canvas, frame, tracks):
    """met2 on VSS over each column's tracks, from under the bottom dummy's plate to the top dummy's margin, where
    via2 tie it to that plate; holes clear the landings."""
    clear = canvas.regions["met2"].sized(METAL2_SPACE)
    for column, nets in enumerate(tracks):
        x, _ = frame.centre(column + 1, 0)
        reach = max(max(abs(track - x) for track in nets.values()) + TRACK // 2 + SHIELD_OVER,
                    CUT // 2 + VIA_ADJACENT + METAL2_SPACE + SHIELD_RAIL)
        _, _, _, low = frame.capm(column + 1, 0)
        _, high, _, _ = frame.capm(column + 1, PLACES - 1)
        y = high - VIA2_TO_CAPM - CUT // 2
        sheet = db.Region(db.Box(x - reach, low - PLATE, x + reach, y + CUT // 2 + VIA2_METAL2))
        canvas.regions["met2"].insert(sheet - clear)
        for track in nets.values():
            canvas.square("via2", track, y, CUT)


def draw_buses(canvas, frame):
    """One met3 bus per bottom net below the array, VREFN last and across the centre line."""
    left, bottom, right, _ = frame.bounds
    nets = [cdac.bottom_net("P", group.name) for group in cdac.GROUPS] + ["VREFN"]
    buses = {}
    for k, net in enumerate(nets):
        y = bottom - FAR_METAL3 - BUS // 2 - k * BUS_PITCH
        canvas.box("met3", left, y - BUS // 2, 0 if net == "VREFN" else right, y + BUS // 2)
        buses[net] = y
    return buses


# GUARD RING
def draw_guard_ring(canvas, frame):
    """Closed round the dummy ring, under the dummies' outer margins; its top and bottom run on to the
    centre line, where they meet the N array's."""
    left, bottom, right, top = frame.bounds
    u = RING_INSET + TAP // 2
    xl, yb, xr, yt = left - u, bottom - u, right + u, top + u
    for layer, width in (("tap", TAP), ("psdm", TAP + 2 * IMPLANT), ("li1", CONTACT), ("met1", RING_METAL1)):
        h = width // 2
        canvas.box(layer, xl - h, yb - h, 0, yb + h)
        canvas.box(layer, xl - h, yt - h, 0, yt + h)
        canvas.box(layer, xl - h, yb - h, xl + h, yt + h)
        canvas.box(layer, xr - h, yb - h, xr + h, yt + h)

    # contacts, kept clear of the corners
    for y in (yb, yt):
        x = -RING_PITCH // 2
        while x - RING_PITCH // 2 - CONTACT // 2 >= xl - TAP // 2 + RING_CLEAR:
            canvas.square("licon", x, y, CONTACT)
            canvas.square("mcon", x - RING_PITCH // 2, y, CONTACT)
            x -= RING_PITCH
    for x in (xl, xr):
        y = yb + TAP // 2 + RING_CLEAR + CONTACT // 2
        while y + RING_PITCH // 2 + CONTACT // 2 <= yt - TAP // 2 - RING_CLEAR:
            canvas.square("licon", x, y, CONTACT)
            canvas.square("mcon", x, y + RING_PITCH // 2, CONTACT)
            y += RING_PITCH
    return xl, (yb + yt) // 2


# CELL
def build(sizes):
    grid = cdac.placement()
    frame = frame_for(sizes, grid)
    tracks, tops = track_plan(frame, grid)
    half = Canvas(LAYERS)

    # units
    for column, groups in enumerate(grid):
        for row, group in enumerate(groups):
            draw_unit(half, frame, column + 1, row + 1, tracks[column][cdac.bottom_net("P", group)])
    for i in range(PLACES):
        for j in range(PLACES):
            if outward(i, j):
                draw_dummy(half, frame, i, j)

    # wiring
    spine_x, spine_top = draw_top(half, frame)
    draw_dummy_ring(half, frame)
    draw_shield(half, frame, tracks)
    buses = draw_buses(half, frame)
    draw_tracks(half, frame, tracks, tops, buses)
    ground = draw_guard_ring(half, frame)

    # mirror into the N array
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cdac")
    for layer, (number, datatype) in LAYERS.items():
        region = half.regions[layer]
        region = (region + region.transformed(db.Trans(db.Trans.M90))).merged()
        cell.shapes(layout.layer(number, datatype)).insert(region)

    # port labels
    def label(name, layer, x, y):
        cell.shapes(layout.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(db.Point(x, y))))

    label("TOPP", "met4", spine_x, spine_top - SPINE // 2)
    label("TOPN", "met4", -spine_x, spine_top - SPINE // 2)
    edge = frame.bounds[0] + BUS // 2
    for side, sign in (("P", 1), ("N", -1)):
        for group in cdac.GROUPS:
            label(cdac.bottom_net(side, group.name), "met3", sign * edge, buses[cdac.bottom_net("P", group.name)])
    label("VREFN", "met3", edge, buses["VREFN"])
    label("VSS", "met1", *ground)
    return layout


def write(size_table, out):
    sizes = cdac.read_sizes(size_table)
    if nm(sizes["l"]) < SHORTEST:
        raise BrusarError(f"{size_table}: unit.l = {sizes['l']:g} is under {SHORTEST / 1000:g} um, too short for a "
                          f"top-plate strip to pass the vias of the inner dummies")
    return save(build(sizes), out)

