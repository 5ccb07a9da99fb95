# gmc_int2 layout

import os
import sys

pdk = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [pdk, os.path.join(pdk, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/gmc_int2.gds"

PORTS = ["v2p", "v2n", "v1p", "v1n", "v3p", "v3n", "vcm", "cmc_amp", "cmc",
         "vbn", "vbnc", "vbp", "vbpc", "vdd", "vss"]

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "m4text": (50, 25), "m4pin": (50, 2), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "tgo": (44, 0),
}

# routing grid
TRACK = 0.8
VIA = 0.19

# main capacitor unit side
# The 16 units of this side have the area of xc2 in cells/gmc_int2.spice (72.6u x 72.6u), so
# a new xc2 takes a new side here.
CAP_UNIT = 18.15

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("gmc_int2")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def um(value):
    return int(round(value * 1000))


def box(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))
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
    """A terminal that a Metal2 strap takes up or down to a channel track."""

    def __init__(self, net, x, y, up):
        self.net, self.x, self.y, self.up = net, x, y, up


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

    def draw(self, x, y):
        """Place at x (left edge of its footprint) with its active bottom at y; return its pins."""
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


class Resistors:
    """rppd segments in one row; chains lists, for each chain, its segment places and end nets."""

    PITCH = 1.6

    def __init__(self, count, length, chains, dummies):
        self.count, self.length, self.chains, self.dummies = count, length, chains, dummies
        self.width = count * self.PITCH + 1.0
        self.height = length + 4.2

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

    def __init__(self, name, ring, items, space=1.0):
        self.name, self.ring, self.items, self.space = name, ring, items, space
        self.body = max(item.height for item in items)
        self.width = sum(item.width for item in items) + space * (len(items) - 1)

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


# transconductor devices

def transconductor(cell, inp, inn, outp, outn):
    p = cell + "_"
    return {
        "ta": Device("p", 4, 20, ["vdd", p + "ta"], "vbp"),
        "tb": Device("p", 4, 20, ["vdd", p + "tb"], "vbp"),
        "tca": Device("p", 6, 1, [p + "ta", p + "sa"], "vbpc"),
        "tcb": Device("p", 6, 1, [p + "tb", p + "sb"], "vbpc"),
        "oa": Device("p", 4, 20, ["vdd", p + "oa"], "cmc"),
        "ob": Device("p", 4, 20, ["vdd", p + "ob"], "cmc"),
        "coa": Device("p", 8, 1, [p + "oa", outp], "vbpc"),
        "cob": Device("p", 8, 1, [p + "ob", outn], "vbpc"),
        "ia": Device("p", 10, 2, [p + "sa", p + "da"], inp, well=True),
        "ib": Device("p", 10, 2, [p + "sb", p + "db"], inn, well=True),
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


def dummy(kind, w, l, well=False):
    net = "vdd" if kind == "p" else "vss"
    return Device(kind, w, l, [net, net], net, well=well)


cells = {"a": transconductor("a", "v1p", "v1n", "v2p", "v2n"),
         "b": transconductor("b", "v3p", "v3n", "v2n", "v2p")}


def both(order):
    return [cells[cell][name] for cell in "ab" for name in order[cell]]


# gm strip rows, top down
tails = Row("tails", "n", [dummy("p", 4, 20)] + both({
    "a": ["ta", "tb", "tb", "ta", "ta", "tb"], "b": ["tb", "ta", "ta", "tb", "tb", "ta"]}) + [dummy("p", 4, 20)])
tail_cascodes = Row("tail_cascodes", "n", [dummy("p", 6, 1)] + both({
    "a": ["tca", "tcb", "tcb", "tca"], "b": ["tcb", "tca", "tca", "tcb"]}) + [dummy("p", 6, 1)])
outputs = Row("outputs", "n", [dummy("p", 4, 20)] + both({
    "a": ["coa", "oa", "ob", "ob", "oa", "cob"], "b": ["coa", "oa", "ob", "ob", "oa", "cob"]}) + [dummy("p", 4, 20)])
inputs = Row("inputs", "p", [
    item for cell in "ab" for item in
    [dummy("p", 10, 2, True), cells[cell]["ia"], cells[cell]["ib"],
     Device("p", 10, 2, [cell + "_sb", cell + "_db"], "v1n" if cell == "a" else "v3n", well=True),
     Device("p", 10, 2, [cell + "_sa", cell + "_da"], "v1p" if cell == "a" else "v3p", well=True),
     dummy("p", 10, 2, True)]], space=2.0)
loads = Row("loads", "p", [dummy("n", 2, 20)] + both({
    "a": ["la", "fa", "ma", "mb", "fb", "lb"], "b": ["la", "fa", "ma", "mb", "fb", "lb"]}) + [dummy("n", 2, 20)])
cascodes = Row("cascodes", "p", [dummy("n", 4, 1)] + both({
    "a": ["fca", "mca", "mcb", "fcb"], "b": ["fca", "mca", "mcb", "fcb"]}) + [dummy("n", 4, 1)])

# degeneration: a and b segments alternate between dummies at both ends
places_a = [1 + 2 * k for k in range(8)]
places_b = [2 + 2 * k for k in range(8)]
resistors = Row("resistors", None, [Resistors(18, 148, [
    (places_a, "a_sa", "a_sb"), (places_b, "b_sa", "b_sb")], [0, 17])])

# common-mode amplifier rows
cmfb_p = Row("cmfb_p", "n", [
    dummy("p", 4, 20),
    Device("p", 4, 20, ["vdd", "c_sa"], "vbp"),
    Device("p", 4, 20, ["vdd", "c_pd"], "cmc_amp"),
    Device("p", 8, 1, ["c_pd", "cmc_amp"], "vbpc"),
    Device("p", 4, 20, ["vdd", "c_sb"], "vbp"),
    dummy("p", 4, 20)])
cmfb_in = Row("cmfb_in", "p", [
    dummy("p", 2, 20, True),
    Device("p", 2, 20, ["c_sa", "c_dout"], "v2p", well=True),
    Device("p", 2, 20, ["c_sb", "c_dout"], "v2n", well=True),
    Device("p", 2, 20, ["c_sb", "c_dref"], "vcm", well=True),
    Device("p", 2, 20, ["c_sa", "c_dref"], "vcm", well=True),
    dummy("p", 2, 20, True)], space=2.0)
cmfb_n = Row("cmfb_n", "p", [
    dummy("n", 2, 20),
    Device("n", 2, 20, ["vss", "c_dout"], "c_dout"),
    Device("n", 2, 20, ["vss", "c_nm"], "c_dout"),
    Device("n", 4, 1, ["c_nm", "cmc_amp"], "vbnc"),
    Device("n", 2, 20, ["vss", "c_dref"], "c_dref"),
    dummy("n", 2, 20)])

ROWS = [cmfb_n, cmfb_in, cmfb_p, resistors, cascodes, loads, inputs, outputs, tail_cascodes, tails]


# capacitor strip

class Capacitors:
    """Main capacitor as 4 x 4 units inside a ring of dummy units, and the two CMFB capacitors."""

    UNIT = CAP_UNIT
    GAP = 2.0
    CENTRE_GAP = 5.0

    def __init__(self):
        self.pins = []

    def grid(self, x, y):
        xs, cursor = [], x
        for column in range(6):
            xs.append(cursor)
            cursor += self.UNIT + (self.CENTRE_GAP if column == 2 else self.GAP)
        ys = [y + row * (self.UNIT + self.GAP) for row in range(6)]
        return xs, ys

    def draw(self, x, y, lines):
        """Draw the strip from (x, y) up; lines holds the y of each net's Metal3 line below it."""
        u = self.UNIT
        xs, ys = self.grid(x + 4.0, y)
        for column in range(6):
            for row in range(6):
                pcell("cmim", {"w": f"{u:g}u", "l": f"{u:g}u"}, xs[column], ys[row])
        inner = range(1, 5)
        ring = [(c, r) for c in range(6) for r in range(6) if c in (0, 5) or r in (0, 5)]

        # join neighbours of one kind: bottom plates on Metal5, top plates on TopMetal1
        def joins(members, skip=None):
            for column, row in members:
                for right, above in ((column + 1, row), (column, row + 1)):
                    if (right, above) not in members:
                        continue
                    if above == row:
                        y_mid = ys[row] + u / 2 - 3.0
                        if (column, row) != skip:
                            box("m5", xs[column] + u, y_mid - 1.0, xs[right], y_mid + 1.0)
                        box("tm1", xs[column] + u - 1.0, y_mid + 3.0 - 1.0, xs[right] + 1.0, y_mid + 3.0 + 1.0)
                    else:
                        x_mid = xs[column] + u / 2 - 3.0
                        box("m5", x_mid - 1.0, ys[row] + u, x_mid + 1.0, ys[above])
                        box("tm1", x_mid + 3.0 - 1.0, ys[row] + u - 1.0, x_mid + 3.0 + 1.0, ys[above] + 1.0)

        main = [(c, r) for c in inner for r in inner]
        joins(set(main), skip=(2, 1))
        joins(set(ring))

        # take the main top plates down in the wide centre gap, through an island level with row 1
        gap_x = xs[2] + u + self.CENTRE_GAP / 2
        box("tm1", gap_x - 1.0, ys[1] + u / 2 - 1.5, gap_x + 1.0, ys[4] + u / 2 + 1.0)
        island_y = ys[1] + u / 2
        box("m5", gap_x - 0.6, island_y - 1.6, gap_x + 0.6, island_y + 0.2)
        square("topvia1", gap_x, island_y - 0.55, 0.42)
        self.drop("v2p", gap_x, island_y - 1.2, lines)

        # take the main bottom plates down from row 1, which the island leaves unjoined across the centre
        self.drop("v2n", xs[4] + u / 2, ys[1] + 2.0, lines)

        # dummies: top plates to bottom plates at the lower left corner, then to vss
        corner_y = ys[0] + u / 2
        box("m5", xs[0] - 4.0, corner_y - 1.2, xs[0], corner_y + 1.2)
        box("tm1", xs[0] - 4.0, corner_y - 1.0, xs[0] + 1.0, corner_y + 1.0)
        square("topvia1", xs[0] - 3.0, corner_y, 0.42)
        self.drop("vss", xs[0] - 1.5, corner_y - 0.6, lines)

        # CMFB capacitors to the right of the array, bottom plates joined
        cx = xs[5] + u + 6.0
        cu = 18.3
        for number, net in enumerate(("v2p", "v2n")):
            cy = ys[1] + number * (cu + 8.0)
            pcell("cmim", {"w": f"{cu:g}u", "l": f"{cu:g}u"}, cx, cy)
            # top plate up to an island above the unit
            mid = cx + cu / 2
            box("tm1", mid - 1.0, cy + cu - 1.0, mid + 1.0, cy + cu + 3.7)
            box("m5", mid - 0.6, cy + cu + 2.4, mid + 0.6, cy + cu + 5.0)
            square("topvia1", mid, cy + cu + 3.0, 0.42)
            self.drop(net, mid, cy + cu + 4.5, lines, around=cx + cu + 2.0 + 2.0 * number)
        box("m5", cx + 2.0, ys[1] + cu, cx + 4.0, ys[1] + cu + 8.0)
        self.drop("cmc_amp", cx + 1.0, ys[1] + 2.0, lines)
        self.right = cx + cu + 6.0
        self.top = ys[5] + u
        return self.pins

    def drop(self, net, x, y_from, lines, around=None):
        """Via4 at (x, y_from), then Metal4 down to the net's Metal3 line."""
        square("via4", x, y_from, VIA)
        square("m5", x, y_from, 0.5)
        if around is not None:
            # leave the unit sideways before going down, to stay off the other drops
            box("m4", x - 0.15, y_from - 0.15, around + 0.15, y_from + 0.15)
            x = around
        line = lines[net]
        box("m4", x - 0.15, line - 0.15, x + 0.15, y_from + 0.15)
        square("via3", x, line, VIA)
        self.pins.append(Pin(net, x, line, None))


def build():
    # Metal3 lines under the capacitor strip, one a net
    cap_nets = ["v2p", "v2n", "vss", "cmc_amp"]
    lines = {net: 1.0 + TRACK * number for number, net in enumerate(cap_nets)}
    capacitors = Capacitors()
    cap_pins = capacitors.draw(0.0, lines[cap_nets[-1]] + 3.0, lines)

    # rows, bottom up, each with its channels
    channels = [("capacitors", cap_pins, lines)]
    rights = [capacitors.right]
    x, y = capacitors.right + 4.0, lines[cap_nets[-1]] + 2.0
    for row in ROWS:
        # the amplifier rows stand beside the capacitors, the transconductors above both
        if row is resistors:
            x, y = 0.0, max(y, capacitors.top + 4.0)

        below = sorted({pin.net for pin in row_pins_preview(row)[0]})
        tracks_below = {net: y + 1.0 + TRACK * number for number, net in enumerate(below)}
        y_row = y + 1.0 + TRACK * len(below) + 1.0
        pins = row.place(x, y_row)
        rights.append(row.right)
        down = [pin for pin in pins if not pin.up]
        up = [pin for pin in pins if pin.up]
        assert {pin.net for pin in down} == set(below), row.name
        above = sorted({pin.net for pin in up})
        tracks_above = {net: row.top + 2.0 + TRACK * number for number, net in enumerate(above)}
        channels.append((row.name + " below", down, tracks_below))
        channels.append((row.name + " above", up, tracks_above))
        y = row.top + 2.0 + TRACK * len(above) + 1.0

        # the transconductor rows stand beside the tall resistor array
        if row is resistors:
            x, y = row.right + 4.0, y_row - 2.0

    # straps from pins to their tracks
    for name, pins, tracks in channels:
        for pin in pins:
            if pin.up is None:
                continue
            track = tracks[pin.net]
            low, high = sorted((pin.y, track))
            box("m2", pin.x - 0.15, low - 0.15, pin.x + 0.15, high + 0.15)
            square("via2", pin.x, track, VIA)

    # one Metal4 spine a net for every net in two channels and every port
    count = {}
    for name, pins, tracks in channels:
        for net in tracks:
            count[net] = count.get(net, 0) + 1
    spined = sorted(net for net in count if count[net] > 1 or net in PORTS)
    missing = [net for net in PORTS if net not in count]
    assert not missing, missing
    x_spine = max(rights) + 3.0
    spines = {net: x_spine + TRACK * number for number, net in enumerate(spined)}
    reach = {net: [] for net in spined}

    # tracks from their leftmost pin to the spine
    for name, pins, tracks in channels:
        for net, track in tracks.items():
            xs = [pin.x for pin in pins if pin.net == net]
            if net in spines:
                xs.append(spines[net])
                square("via3", spines[net], track, VIA)
                reach[net].append(track)
            box("m3", min(xs) - 0.15, track - 0.15, max(xs) + 0.15, track + 0.15)
    for net, x in spines.items():
        low, high = min(reach[net]), max(max(reach[net]), min(reach[net]) + 1.0)
        box("m4", x - 0.15, low - 0.15, x + 0.15, high + 0.15)

    # port labels on the spines
    for net in PORTS:
        x, y_label = spines[net], max(reach[net])
        top.shapes(index["m4text"]).insert(db.Text(net, db.Trans(um(x), um(y_label))))
        box("m4pin", x - 0.15, y_label - 0.15, x + 0.15, y_label + 0.15)
        top.shapes(index["m4pin"]).insert(db.Text(net, db.Trans(um(x), um(y_label))))


def row_pins_preview(row):
    """Pins of a row drawn into a scratch layout, to size its lower channel first."""
    global top
    keep = top
    top = layout.create_cell("scratch")
    pins = row.place(0.0, 0.0)
    layout.delete_cell(top.cell_index())
    top = keep
    return [pin for pin in pins if not pin.up], [pin for pin in pins if pin.up]


build()
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.cleanup()
layout.write(OUT)
print(f"wrote {OUT}")
