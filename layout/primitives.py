# Layout primitives

import os
import sys

pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [pdk, os.path.join(pdk, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "m4text": (50, 25), "m4pin": (50, 2), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "tgo": (44, 0),
}

# routing grid, and the space between a channel and a row's ring
TRACK = 0.8
VIA = 0.19
CLEAR = 1.2

# net that shields every differential pair in a channel and among the spines
SHIELD = "vss"

layout = None
top = None
index = {}

# offset of the shapes being drawn, and whether they are turned by 90 degrees
frame = (0.0, 0.0, False)


def start(name):
    """Open a new layout whose top cell is name."""
    global layout, top, index
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(name)
    index = {key: layout.layer(*number) for key, number in LAYERS.items()}
    return top


def finish(path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.cleanup()
    layout.write(path)
    print(f"wrote {path}")


def um(value):
    return int(round(value * 1000))


def place(x, y):
    """A point of the current frame in the top cell's coordinates."""
    dx, dy, turned = frame
    return (dx - y, dy + x) if turned else (dx + x, dy + y)


def box(layer, x0, y0, x1, y1):
    (x0, y0), (x1, y1) = place(x0, y0), place(x1, y1)
    top.shapes(index[layer]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    x, y = place(x, y)
    rotation = db.Trans.R90 if frame[2] else db.Trans.R0
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, um(x), um(y))))
    return cell


def contacts(x0, y0, x1, y1):
    """Cont squares on a 0.36 pitch inside a box, 0.1 from its edges."""
    columns = max(1, int((x1 - x0 - 0.2 - 0.16) / 0.36) + 1)
    rows = max(1, int((y1 - y0 - 0.2 - 0.16) / 0.36) + 1)
    left = (x0 + x1) / 2 - (columns - 1) * 0.18
    bottom = (y0 + y1) / 2 - (rows - 1) * 0.18
    for column in range(columns):
        for row in range(rows):
            square("cont", left + column * 0.36, bottom + row * 0.36, 0.16)


class Pin:
    """A terminal that a Metal2 strap takes up or down to a channel track (up None: a Metal3 line pin)."""

    def __init__(self, net, x, y, up):
        self.net, self.x, self.y, self.up = net, x, y, up


# devices

class Device:
    """One kit MOS with its gate contacts; stripes lists the net of each source/drain stripe."""

    def __init__(self, kind, w, l, stripes, gate, well=None):
        self.kind, self.w, self.l, self.stripes, self.gate, self.well = kind, w, l, stripes, gate, well
        self.fingers = len(stripes) - 1
        self.pitch = l + 0.38
        self.active = self.fingers * self.pitch + 0.3
        self.finger_w = w / self.fingers
        margin = 0.62 if kind == "p" else 0.27
        tap = 2.5 if well else 0.0
        self.left = margin + tap
        self.width = self.left + self.active + margin
        self.height = self.finger_w + (2.6 if well else 0.8)

        # a long single-finger device stands turned by 90 degrees, its gate contact at the left
        self.turned = self.fingers == 1 and l > w
        if self.turned:
            self.pad = 0.5 if well else 0.1
            self.reach = 2.52 if well else 0.8
            self.width, self.height = self.pad + w + self.reach + 0.68 + self.pad, self.width

    def area(self):
        return self.w * self.l

    def draw(self, x, y):
        """Place at x (left edge of its footprint) with its active bottom at y; return its pins.

        A turned device is drawn in its own frame and takes y as the bottom of its footprint.
        Its source stripe then lands at the bottom and its drain stripe at the top, so the
        drain goes up to the channel above with the gate.
        """
        global frame
        if not self.turned:
            return self.draw_flat(x, y)
        frame = (x + self.pad + self.w + self.reach, y, True)
        pins = self.draw_flat(0.0, 0.0)
        frame = (0.0, 0.0, False)
        for number, pin in enumerate(pins):
            pin.x, pin.y = x + self.pad + self.w + self.reach - pin.y, y + pin.x
            pin.up = pin.up or number == 2
        return pins

    def draw_flat(self, x, y):
        origin = x + self.left
        name = "pmosHV" if self.kind == "p" else "nmosHV"
        pcell(name, {"w": f"{self.w:g}u", "l": f"{self.l:g}u", "ng": self.fingers}, origin, y)
        top_edge = y + self.finger_w
        pins = []

        # join the gates above the active
        first = origin + 0.34
        last = origin + 0.34 + (self.fingers - 1) * self.pitch + self.l
        for finger in range(self.fingers):
            x0 = origin + 0.34 + finger * self.pitch
            box("poly", x0, top_edge + 0.1, x0 + self.l, top_edge + 0.8)
        box("poly", first, top_edge + 0.36, last, top_edge + 0.8)
        centres = [origin + 0.34 + finger * self.pitch + self.l / 2 for finger in range(self.fingers)]
        for centre in centres:
            square("cont", centre, top_edge + 0.48, 0.16)
            square("m1", centre, top_edge + 0.48, 0.4)
        box("m1", centres[0] - 0.2, top_edge + 0.28, centres[-1] + 0.2, top_edge + 0.68)
        square("via1", centres[0], top_edge + 0.48, VIA)
        pins.append(Pin(self.gate, centres[0], top_edge + 0.48, True))

        # land every stripe below the active
        for stripe, net in enumerate(self.stripes):
            centre = origin + 0.15 + stripe * self.pitch
            box("m1", centre - 0.2, y - 0.68, centre + 0.2, y + 0.1)
            square("via1", centre, y - 0.43, VIA)
            pins.append(Pin(net, centre, y - 0.43, False))

        # tie the well to the source for a device with its own well
        if self.well:
            # The tap runs along the left end and the whole top, so that no part of a
            # 20 um channel lies more than 20 um from it (LU.a).
            tap0, tap1, right = origin - 1.6, origin - 0.9, origin + self.active
            bar0, bar1 = top_edge + 1.2, top_edge + 1.9
            box("activ", tap0, y, tap1, bar1)
            box("activ", tap0, bar0, right, bar1)
            contacts(tap0, y, tap1, bar0 - 0.1)
            contacts(tap1, bar0, right, bar1)
            box("m1", tap0 + 0.05, y, tap1 - 0.05, bar1 - 0.05)
            box("m1", tap0 + 0.05, bar0 + 0.05, right, bar1 - 0.05)
            box("m1", tap0 + 0.05, y + self.finger_w / 2 - 0.2, origin + 0.23, y + self.finger_w / 2 + 0.2)
            box("nwell", tap0 - 0.62, y - 0.62, right + 0.62, bar1 + 0.62)
        return pins


def dummy(kind, w, l, well=False):
    net = "vdd" if kind == "p" else "vss"
    return Device(kind, w, l, [net, net], net, well=well)


class Resistors:
    """rppd segments in one row; chains lists, for each chain, its segment places and end nets."""

    PITCH = 1.6

    def __init__(self, count, length, chains, dummies):
        self.count, self.length, self.chains, self.dummies = count, length, chains, dummies
        self.width = count * self.PITCH + 1.0
        self.height = length + 4.2

    def area(self):
        return self.count * 0.5 * self.length

    def draw(self, x, y):
        pins = []
        base = y + 2.2
        xs = [x + 0.5 + place * self.PITCH for place in range(self.count)]
        for place in range(self.count):
            pcell("rppd", {"w": "0.5u", "l": f"{self.length:g}u", "b": "0"}, xs[place], base)
        top_pad, bottom_pad = base + self.length + 0.28, base - 0.28
        for level, chain in enumerate(self.chains):
            # each chain joins on its own Metal2 level, alternately above and below
            rise = 0.5 + 0.8 * level
            places, first, last = chain
            for step in range(len(places) - 1):
                pad = top_pad if step % 2 == 0 else bottom_pad
                y_join = pad + rise if step % 2 == 0 else pad - rise
                left, right = xs[places[step]] + 0.25, xs[places[step + 1]] + 0.25
                for centre in (left, right):
                    box("m1", centre - 0.2, min(y_join, pad) - 0.2, centre + 0.2, max(y_join, pad) + 0.2)
                    square("via1", centre, y_join, VIA)
                box("m2", left - 0.15, y_join - 0.15, right + 0.15, y_join + 0.15)
            for place, net in ((places[0], first), (places[-1], last)):
                centre = xs[place] + 0.25
                y_pin = bottom_pad - rise
                box("m1", centre - 0.2, y_pin - 0.2, centre + 0.2, bottom_pad + 0.2)
                square("via1", centre, y_pin, VIA)
                pins.append(Pin(net, centre, y_pin, False))

        # short each dummy end to end
        for place in self.dummies:
            centre = xs[place] + 0.25
            for end in (top_pad, bottom_pad):
                square("m1", centre, end, 0.4)
                square("via1", centre, end, VIA)
            box("m2", centre - 0.15, bottom_pad - 0.15, centre + 0.15, top_pad + 0.15)
            pins.append(Pin("vss", centre, bottom_pad, False))
        return pins


class Row:
    """Devices side by side in a guard ring, with a channel of tracks below and above."""

    def __init__(self, name, ring, items, space=0.5):
        self.name, self.ring, self.items, self.space = name, ring, items, space
        self.body = max(item.height for item in items)
        self.width = sum(item.width for item in items) + space * (len(items) - 1)
        inner = 1.5 if ring else 0.0
        frame = 0.6 if ring else 0.0
        self.outer_width = self.width + 2 * (inner + frame)
        self.outer_height = self.body + 0.8 + 2 * (inner + frame)

    def area(self):
        return sum(item.area() for item in self.items)

    def place(self, x, y):
        """Draw the row with its ring's outer corner at (x, y); return its pins."""
        inner = 1.5 if self.ring else 0.0
        ring = 0.6 if self.ring else 0.0
        x0, y0 = x + ring + inner, y + ring + inner + 0.8
        pins = []
        cursor = x0
        for item in self.items:
            pins += item.draw(cursor, y0)
            cursor += item.width + self.space
        right = x0 + self.width + inner
        top_edge = y0 + self.body + inner
        if self.ring:
            pins += self.draw_ring(x, y, right + ring, top_edge + ring)
            self.right, self.top = right + ring, top_edge + ring
        else:
            self.right, self.top = right, top_edge

        # one oxide and, for PMOS, one well over the whole ring
        if self.ring:
            box("tgo", x - 0.8, y - 0.8, self.right + 0.8, self.top + 0.8)
        if self.ring == "n":
            box("nwell", x - 0.8, y - 0.8, self.right + 0.8, self.top + 0.8)
        return pins

    def draw_ring(self, x0, y0, x1, y1):
        # an n ring is an nwell tap to vdd, a p ring a substrate tap to vss
        sides = [(x0, y0, x1, y0 + 0.6), (x0, y1 - 0.6, x1, y1), (x0, y0, x0 + 0.6, y1), (x1 - 0.6, y0, x1, y1)]
        for side in sides:
            box("activ", *side)
            box("m1", *side)
        for side in sides[:2]:
            contacts(side[0] + 0.6, side[1], side[2] - 0.6, side[3])
        for side in sides[2:]:
            contacts(side[0], side[1], side[2], side[3])
        if self.ring == "p":
            box("psd", x0 - 0.2, y0 - 0.2, x1 + 0.2, y0 + 0.8)
            box("psd", x0 - 0.2, y1 - 0.8, x1 + 0.2, y1 + 0.2)
            box("psd", x0 - 0.2, y0 - 0.2, x0 + 0.8, y1 + 0.2)
            box("psd", x1 - 0.8, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        square("via1", x0 + 0.3, y0 + 0.3, VIA)
        return [Pin("vdd" if self.ring == "n" else "vss", x0 + 0.3, y0 + 0.3, False)]

    def pins_preview(self):
        """Pins of the row drawn into a scratch cell, to size its lower channel first."""
        global top
        keep = top
        top = layout.create_cell("scratch")
        pins = self.place(0.0, 0.0)
        layout.delete_cell(top.cell_index())
        top = keep
        return pins


# capacitors

def drop(net, x, y_from, line, pins):
    """Via4 at (x, y_from), then Metal4 down to the net's Metal3 line at y line."""
    square("via4", x, y_from, VIA)
    square("m5", x, y_from, 0.5)
    box("m4", x - 0.15, line - 0.15, x + 0.15, y_from + 0.15)
    square("via3", x, line, VIA)
    pins.append(Pin(net, x, line, None))


def island(x, y):
    """TopMetal1 down to a Metal5 island through one TopVia1; returns the island's lower end."""
    box("m5", x - 0.6, y - 1.6, x + 0.6, y + 0.2)
    square("topvia1", x, y - 0.55, 0.42)
    return y - 1.2


class CapacitorArray:
    """A floating capacitor between nets p and n as count x count cap_cmim units in a ring of dummy strips.

    The unit rows alternate in orientation (top plate on p, then on n, mirrored about the
    centre), so that each side of the node carries half the top plates and half the bottom
    plates. Row straps leave the rows whose top plate is p to a TopMetal1 bus on the left and
    those whose top plate is n to one on the right; the bottom plates go the other way.
    """

    GAP = 2.0
    BUS_GAP = 6.0
    STRIP = 4.0

    def __init__(self, p, n, unit, count=4):
        self.p, self.n, self.unit, self.count = p, n, unit, count
        self.classes = ["p" if min(row, count - 1 - row) % 2 == 0 else "n" for row in range(count)]
        span = count * unit + (count - 1) * self.GAP
        self.width = span + 2 * (self.BUS_GAP + self.STRIP + self.GAP)
        self.height = span + 2 * (self.STRIP + self.GAP)

    def area(self):
        span = self.count * self.unit + (self.count - 1) * self.GAP
        side = span + 2 * self.BUS_GAP
        return self.count ** 2 * self.unit ** 2 + 2 * (side + span) * self.STRIP

    def draw(self, x, y, line_of):
        """Draw with the outer corner at (x, y); line_of(net) gives the y of a Metal3 line below."""
        u, g, count = self.unit, self.GAP, self.count
        pins = []
        x0 = x + self.STRIP + self.GAP + self.BUS_GAP
        y0 = y + self.STRIP + self.GAP
        xs = [x0 + column * (u + g) for column in range(count)]
        ys = [y0 + row * (u + g) for row in range(count)]
        right = xs[-1] + u
        bus_left, bus_right = x0 - self.BUS_GAP / 2, right + self.BUS_GAP / 2

        # main units, each row strapped along its top and bottom plates
        for row in range(count):
            for column in range(count):
                pcell("cmim", {"w": f"{u:g}u", "l": f"{u:g}u"}, xs[column], ys[row])
            y_top, y_bottom = ys[row] + u / 2 + 3.0, ys[row] + u / 2 - 3.0
            top_on_p = self.classes[row] == "p"
            top_reach = bus_left if top_on_p else bus_right
            bottom_reach = bus_right if top_on_p else bus_left
            box("tm1", min(x0, top_reach), y_top - 1.0, max(right, top_reach), y_top + 1.0)
            # the Metal5 strap runs 0.31 um past the bus's TopVia1 centre: half the 0.42 um via
            # plus the kit's 0.10 um Metal5 enclosure of TopVia1
            box("m5", min(x0, bottom_reach - 0.31), y_bottom - 1.0, max(right, bottom_reach + 0.31), y_bottom + 1.0)
            square("topvia1", bottom_reach, y_bottom, 0.42)

        # the two buses, each taken down to its line
        for net, bus in ((self.p, bus_left), (self.n, bus_right)):
            low = ys[0] + u / 2 - 4.6
            box("tm1", bus - 1.0, low - 1.3, bus + 1.0, ys[-1] + u / 2 + 4.0)
            end = island(bus, low)
            drop(net, bus, end, line_of(net), pins)

        # dummy strips around the array, plates shorted and tied to vss
        outer_right = x + self.width
        outer_top = y + self.height
        s = self.STRIP
        strips = [(x, y, outer_right - x, s), (x, outer_top - s, outer_right - x, s),
                  (x, y + s + g, s, outer_top - y - 2 * (s + g)),
                  (outer_right - s, y + s + g, s, outer_top - y - 2 * (s + g))]
        for sx, sy, w, l in strips:
            pcell("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}, sx, sy)
        for sx in (x + s / 2, outer_right - s / 2):
            box("m5", sx - 1.0, y + s - 0.5, sx + 1.0, outer_top - s + 0.5)
            box("tm1", sx - 1.0, y + s - 1.0, sx + 1.0, outer_top - s + 1.0)
        tie_x = x - 2.0
        box("tm1", tie_x - 1.0, y + 1.0, x + 1.0, y + 3.0)
        box("m5", tie_x - 0.6, y + 0.4, x, y + 3.0)
        square("topvia1", tie_x, y + 2.0, 0.42)
        drop(SHIELD, tie_x, y + 1.0, line_of(SHIELD), pins)
        self.right, self.top = outer_right, outer_top
        return pins


class CapacitorPair:
    """Two equal cap_cmim units side by side, top plates on p and n, bottom plates joined to common."""

    GAP = 3.0

    def __init__(self, p, n, common, unit):
        self.p, self.n, self.common, self.unit = p, n, common, unit
        self.width = 2 * unit + self.GAP
        self.height = unit + 5.0

    def area(self):
        return 2 * self.unit ** 2

    def draw(self, x, y, line_of):
        """Draw with the units' lower left corner at (x, y + 5)."""
        u = self.unit
        pins = []
        base = y + 5.0
        for number, net in enumerate((self.p, self.n)):
            cx = x + number * (u + self.GAP)
            pcell("cmim", {"w": f"{u:g}u", "l": f"{u:g}u"}, cx, base)

            # top plate down to an island below the unit, at the outer edge
            edge = cx + 1.0 if number == 0 else cx + u - 1.0
            box("tm1", edge - 1.0, base - 3.8, edge + 1.0, base + u / 2)
            end = island(edge, base - 2.4)
            drop(net, edge, end, line_of(net), pins)

        # bottom plates joined in the middle
        middle = x + u + self.GAP / 2
        box("m5", middle - 2.0, base + u / 2 - 1.0, middle + 2.0, base + u / 2 + 1.0)
        box("m5", middle - 0.6, base - 2.0, middle + 0.6, base + u / 2)
        drop(self.common, middle, base - 1.5, line_of(self.common), pins)
        self.right, self.top = x + self.width, base + u
        return pins


# routing

def apart(p, n):
    """A pair of nets inside a cell, routed with a shield between its halves as well.

    The halves of a cell's inner nets carry opposite signals, so a coupling between them
    would count twice on each, and on the loop node it would slow the cell's local loop."""
    return (p, n, "apart")


def pair_order(pair):
    """Tracks or spines of one pair and the shields that follow it."""
    if len(pair) > 2:
        return [pair[0], SHIELD, pair[1], SHIELD]
    return [pair[0], pair[1], SHIELD]


def plan_tracks(nets, pairs, base):
    """Tracks of one channel from y base up: (net, y) in order, and the channel's top.

    The nets of no pair come first. Every pair that has a pin here gets both its tracks
    side by side, and a shield track on each side, so that both halves of a pair see the
    same neighbours.
    """
    here = [pair for pair in pairs if pair[0] in nets or pair[1] in nets]
    paired = {net for pair in here for net in pair[:2]}
    plain = sorted(net for net in nets if net not in paired and not (here and net == SHIELD))
    order = list(plain)
    if here:
        order.append(SHIELD)
        for pair in here:
            order += pair_order(pair)
    tracks = [(net, base + TRACK * number) for number, net in enumerate(order)]
    return tracks, base + TRACK * max(len(order) - 1, 0)


class Router:
    """Channels of Metal3 tracks reached by Metal2 straps, and Metal4 spines at the right."""

    def __init__(self, ports, pairs):
        self.ports, self.pairs = ports, pairs
        self.channels = []

    def channel(self, name, pins, tracks):
        self.channels.append((name, pins, tracks))

    def route(self, x_spine, label_at=None):
        paired = {net for pair in self.pairs for net in pair[:2]}

        # straps from pins to the nearest track of their net
        for name, pins, tracks in self.channels:
            for pin in pins:
                if pin.up is None:
                    continue
                choices = [y for net, y in tracks if net == pin.net]
                assert choices, (name, pin.net)
                track = min(choices, key=lambda y: abs(y - pin.y))
                low, high = sorted((pin.y, track))
                box("m2", pin.x - 0.15, low - 0.15, pin.x + 0.15, high + 0.15)
                square("via2", pin.x, track, VIA)

        # spine order: single nets, then each pair between shields
        count = {}
        for name, pins, tracks in self.channels:
            for net in {net for net, y in tracks}:
                count[net] = count.get(net, 0) + 1
        # a port that no device uses still gets its spine and label
        spined = sorted(net for net in set(count) | set(self.ports)
                        if (count.get(net, 0) > 1 or net in self.ports) and net not in paired)
        present = [pair for pair in self.pairs if pair[0] in count or pair[1] in count]
        used_pairs = [pair for pair in present if set(pair[:2]) & set(self.ports)]
        inner_pairs = [pair for pair in present if pair not in used_pairs
                       and max(count.get(pair[0], 0), count.get(pair[1], 0)) > 1]
        order = [net for net in spined if net != SHIELD and net in self.ports]
        if present:
            order.append(SHIELD)
            for pair in used_pairs:
                order += pair_order(pair)
        elif SHIELD in spined:
            order.append(SHIELD)

        # inner nets share columns where their spans do not meet
        span = {}
        for name, pins, tracks in self.channels:
            for net, y in tracks:
                low, high = span.get(net, (y, y))
                span[net] = (min(low, y), max(high, y))
        for pair in present:
            both = [span[net] for net in pair[:2] if net in span]
            for net in pair[:2]:
                span[net] = (min(low for low, high in both), max(high for low, high in both))
        columns = []
        inner = [net for net in spined if net != SHIELD and net not in self.ports]
        for net in sorted(inner, key=lambda net: span[net]):
            for column in columns:
                if span[column[-1]][1] + 1.0 < span[net][0]:
                    column.append(net)
                    break
            else:
                columns.append([net])

        # inner pairs share groups of columns (a half, a shield, the other half, a shield)
        # behind one more shield, so that both halves have shields beside them
        groups = []
        for pair in sorted(inner_pairs, key=lambda pair: span[pair[0]]):
            for group in groups:
                if span[group[-1][0]][1] + 1.0 < span[pair[0]][0]:
                    group.append(pair)
                    break
            else:
                groups.append([pair])
        if groups:
            columns.append([SHIELD])
        for group in groups:
            columns += [[pair[0] for pair in group], [SHIELD], [pair[1] for pair in group], [SHIELD]]
        spines = [(net, x_spine + TRACK * number) for number, column in enumerate(columns) for net in column]
        spines += [(net, x_spine + TRACK * (len(columns) + number)) for number, net in enumerate(order)]
        x_of = {}
        for net, x in spines:
            x_of.setdefault(net, []).append(x)
        partner = {}
        for pair in present:
            partner[pair[0]], partner[pair[1]] = pair[1], pair[0]

        # tracks to their spines, the two tracks of a pair over the same span
        reach = []
        for name, pins, tracks in self.channels:
            pair_left = {}
            for net, y in tracks:
                if net in partner:
                    xs = [pin.x for pin in pins if pin.net in (net, partner[net])]
                    xs += x_of.get(net, [])[:1] + x_of.get(partner[net], [])[:1]
                    pair_left[net] = (min(xs), max(xs)) if xs else None
            group_left = [span_x[0] for span_x in pair_left.values() if span_x is not None]
            for net, y in tracks:
                xs = [pin.x for pin in pins if pin.net == net]
                if net in partner:
                    left, end = pair_left[net] if pair_left[net] is not None else (min(group_left), min(group_left))
                    box("m3", left - 0.15, y - 0.15, end + 0.15, y + 0.15)
                    if net in x_of:
                        square("via3", x_of[net][0], y, VIA)
                elif net == SHIELD and partner:
                    left = min(xs + group_left) if (xs or group_left) else x_spine
                    end = max(x for name_, x in spines)
                    box("m3", left - 0.15, y - 0.15, end + 0.15, y + 0.15)
                    for x in x_of[SHIELD]:
                        square("via3", x, y, VIA)
                elif net in x_of:
                    box("m3", min(xs + [x_of[net][0]]) - 0.15, y - 0.15, x_of[net][0] + 0.15, y + 0.15)
                    square("via3", x_of[net][0], y, VIA)
                else:
                    box("m3", min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)
                reach.append(y)

        # port, shield and pair spines over the whole height, so the two spines of a pair are
        # equal, and every inner spine over its own span
        low, high = min(reach), max(reach)
        for net, x in spines:
            if net in self.ports or net == SHIELD or (net in partner and set((net, partner[net])) & set(self.ports)):
                box("m4", x - 0.15, low - 0.15, x + 0.15, high + 0.15)
            else:
                box("m4", x - 0.15, span[net][0] - 0.15, x + 0.15, span[net][1] + 0.15)

        # port labels at the top of the spines
        for net in self.ports:
            x = x_of[net][0]
            top.shapes(index["m4text"]).insert(db.Text(net, db.Trans(um(x), um(high))))
            box("m4pin", x - 0.15, high - 0.15, x + 0.15, high + 0.15)
            top.shapes(index["m4pin"]).insert(db.Text(net, db.Trans(um(x), um(high))))
        self.right = spines[-1][1] + 1.0
        return self.right


def plan_shared(lower, upper, pairs, base):
    """Tracks of one channel between two bands, as plan_tracks gives them.

    Nets of the band below alone come first and nets of the band above alone last, so that
    straps from the two sides meet only where the shared nets and the pairs run.
    """
    nets = set(lower) | set(upper)
    here = [pair for pair in pairs if pair[0] in nets or pair[1] in nets]
    paired = {net for pair in here for net in pair[:2]}
    plain = [net for net in nets if net not in paired and not (here and net == SHIELD)]
    order = sorted(net for net in plain if net not in upper)
    order += sorted(net for net in plain if net in upper and net in lower)
    if here:
        order.append(SHIELD)
        for pair in here:
            order += pair_order(pair)
    order += sorted(net for net in plain if net not in lower)
    tracks = [(net, base + TRACK * number) for number, net in enumerate(order)]
    return tracks, base + TRACK * max(len(order) - 1, 0)


def straps_cross(lower, upper, tracks):
    """Whether a strap up from the band below would pass a strap down from the band above."""
    def reach(pin, pick):
        return pick(y for net, y in tracks if net == pin.net)

    for low in lower:
        top_y = reach(low, min)
        for high in upper:
            if abs(high.x - low.x) >= 0.8:
                continue
            if high.net != low.net and reach(high, max) <= top_y:
                return True

            # two straps of one net must land on the same spot or clear each other
            if high.net == low.net and abs(high.x - low.x) > 0.001:
                return True
    return False


def stack(router, bands, x, y, pairs, gap=2.5):
    """Place bands of rows bottom up from (x, y) and return the top.

    A band is a row or a list of rows side by side. The rows of a band share one channel
    below and one above, and two bands share the channel between them unless a strap up
    from the lower band would pass a strap down from the upper one.
    """
    pending, pending_name, pending_base = None, "", 0.0
    for band in bands:
        rows = band if isinstance(band, list) else [band]
        name = "+".join(row.name for row in rows)

        # down pins at their places, from a preview of each row
        previews = [[pin for pin in row.pins_preview() if not pin.up] for row in rows]

        def down_pins(shift):
            pins = []
            cursor = x + shift
            for row, row_pins in zip(rows, previews):
                pins += [Pin(pin.net, pin.x + cursor, pin.y, pin.up) for pin in row_pins]
                cursor += row.outer_width + gap
            return pins

        below = sorted({pin.net for row_pins in previews for pin in row_pins})

        # share the channel with the band below where the straps allow, moving the band
        # a little to the right if that clears them
        shared = None
        shift = 0.0
        if pending is not None:
            above = sorted({pin.net for pin in pending})
            tracks, channel_top = plan_shared(above, below, pairs, pending_base)
            for step in range(16):
                if not straps_cross(pending, down_pins(0.4 * step), tracks):
                    shared, shift = tracks, 0.4 * step
                    break
            if shared is None:
                tracks_above, channel_top = plan_tracks(above, pairs, pending_base)
                router.channel(pending_name + " above", pending, tracks_above)
                y = channel_top + 1.0
        if shared is None:
            tracks, channel_top = plan_tracks(below, pairs, y + 1.0)
        y_row = channel_top + CLEAR

        pins = []
        cursor = x + shift
        for row in rows:
            pins += row.place(cursor, y_row)
            row.y_row = y_row
            cursor = row.right + gap
        down = [pin for pin in pins if not pin.up]
        assert {pin.net for pin in down} == set(below), name
        if shared is None:
            router.channel(name + " below", down, tracks)
        else:
            router.channel(pending_name + " and " + name, pending + down, tracks)
        pending = [pin for pin in pins if pin.up]
        pending_name, pending_base = name, max(row.top for row in rows) + CLEAR

    # the top band's own channel above
    tracks_above, channel_top = plan_tracks(sorted({pin.net for pin in pending}), pairs, pending_base)
    router.channel(pending_name + " above", pending, tracks_above)
    return channel_top + 1.0


def area_report(name, drawn, width, height):
    """Print the block's area against the summed area of its drawn devices and capacitors."""
    area = width * height
    print(f"{name}: {width:.1f} x {height:.1f} um = {area:.0f} um2, devices and capacitors "
          f"{drawn:.0f} um2 drawn, ratio {area / drawn:.2f}")


# device groups of the library cells

def transconductor(cell, inp, inn, outp, outn, cmc="cmc"):
    """Devices of one gmc_gm, nets inside it prefixed with cell."""
    p = cell + "_"
    return {
        "ta": Device("p", 4, 20, ["vdd", p + "ta"], "vbp"),
        "tb": Device("p", 4, 20, ["vdd", p + "tb"], "vbp"),
        "tca": Device("p", 6, 1, [p + "ta", p + "sa"], "vbpc"),
        "tcb": Device("p", 6, 1, [p + "tb", p + "sb"], "vbpc"),
        "oa": Device("p", 4, 20, ["vdd", p + "oa"], cmc),
        "ob": Device("p", 4, 20, ["vdd", p + "ob"], cmc),
        "coa": Device("p", 8, 1, [p + "oa", outp], "vbpc"),
        "cob": Device("p", 8, 1, [p + "ob", outn], "vbpc"),
        "ia": Device("p", 10, 2, [p + "sa", p + "da"], inp, well=True),
        "ib": Device("p", 10, 2, [p + "sb", p + "db"], inn, well=True),
        "ia2": Device("p", 10, 2, [p + "sa", p + "da"], inp, well=True),
        "ib2": Device("p", 10, 2, [p + "sb", p + "db"], inn, well=True),
        "la": Device("n", 2, 20, ["vss", p + "da"], "vbn"),
        "lb": Device("n", 2, 20, ["vss", p + "db"], "vbn"),
        "fa": Device("n", 4, 12, ["vss", p + "fa"], p + "da"),
        "fb": Device("n", 4, 12, ["vss", p + "fb"], p + "db"),
        "ma": Device("n", 4, 12, ["vss", p + "ma"], p + "da"),
        "mb": Device("n", 4, 12, ["vss", p + "mb"], p + "db"),
        "fca": Device("n", 4, 1, [p + "fa", p + "sa"], "vbnc"),
        "fcb": Device("n", 4, 1, [p + "fb", p + "sb"], "vbnc"),
        "mca": Device("n", 4, 1, [p + "ma", outp], "vbnc"),
        "mcb": Device("n", 4, 1, [p + "mb", outn], "vbnc"),
    }


def common_mode_amplifier(outp, outn, cmc):
    """Rows of one gmc_cmfb sensing outp and outn, its output on cmc."""
    top_row = Row("cmfb_p", "n", [
        dummy("p", 4, 20),
        Device("p", 4, 20, ["vdd", "c_sa"], "vbp"),
        Device("p", 4, 20, ["vdd", "c_pd"], cmc),
        Device("p", 8, 1, ["c_pd", cmc], "vbpc"),
        Device("p", 4, 20, ["vdd", "c_sb"], "vbp"),
        dummy("p", 4, 20)])
    inputs = Row("cmfb_in", "p", [
        dummy("p", 2, 20, True),
        Device("p", 2, 20, ["c_sa", "c_dout"], outp, well=True),
        Device("p", 2, 20, ["c_sb", "c_dout"], outn, well=True),
        Device("p", 2, 20, ["c_sb", "c_dref"], "vcm", well=True),
        Device("p", 2, 20, ["c_sa", "c_dref"], "vcm", well=True),
        dummy("p", 2, 20, True)], space=1.1)
    bottom_row = Row("cmfb_n", "p", [
        dummy("n", 2, 20),
        Device("n", 2, 20, ["vss", "c_dout"], "c_dout"),
        Device("n", 2, 20, ["vss", "c_nm"], "c_dout"),
        Device("n", 4, 1, ["c_nm", cmc], "vbnc"),
        Device("n", 2, 20, ["vss", "c_dref"], "c_dref"),
        dummy("n", 2, 20)])
    return [bottom_row, inputs, top_row]


def transconductor_rows(cells, first, second):
    """Rows of two gmc_gm, each row holding both cells' units of one kind."""

    def both(order):
        return [cells[cell][name] for cell in (first, second) for name in order[cell]]

    tails = Row("tails", "n", [dummy("p", 4, 20)] + both({
        first: ["ta", "tb", "tb", "ta", "ta", "tb"], second: ["tb", "ta", "ta", "tb", "tb", "ta"]}) + [dummy("p", 4, 20)])
    tail_cascodes = Row("tail_cascodes", "n", [dummy("p", 6, 1)] + both({
        first: ["tca", "tcb", "tcb", "tca"], second: ["tcb", "tca", "tca", "tcb"]}) + [dummy("p", 6, 1)])
    outputs = Row("outputs", "n", [dummy("p", 4, 20)] + both({
        first: ["coa", "oa", "ob", "ob", "oa", "cob"], second: ["coa", "oa", "ob", "ob", "oa", "cob"]}) + [dummy("p", 4, 20)])
    inputs = Row("inputs", "p", [
        item for cell in (first, second) for item in
        [dummy("p", 10, 2, True), cells[cell]["ia"], cells[cell]["ib"], cells[cell]["ib2"], cells[cell]["ia2"],
         dummy("p", 10, 2, True)]], space=1.1)
    loads = Row("loads", "p", [dummy("n", 2, 20)] + both({
        first: ["la", "fa", "ma", "mb", "fb", "lb"], second: ["la", "fa", "ma", "mb", "fb", "lb"]}) + [dummy("n", 2, 20)])
    cascodes = Row("cascodes", "p", [dummy("n", 4, 1)] + both({
        first: ["fca", "mca", "mcb", "fcb"], second: ["fca", "mca", "mcb", "fcb"]}) + [dummy("n", 4, 1)])
    return [cascodes, loads, inputs, outputs, tail_cascodes, tails]


def transconductor_pairs(cell):
    """The two halves of every net inside one gmc_gm, routed as pairs like the ports."""
    p = cell + "_"
    return [apart(p + name + "a", p + name + "b") for name in ("s", "d", "t", "f", "m", "o")]


# the two halves inside gmc_cmfb
AMPLIFIER_PAIRS = [apart("c_sa", "c_sb")]
