"""One dingo-bank column in gdstk: sense latch, write driver, 16 bitcells and the precharge."""
import math
import pathlib
import sys

import gdstk


LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

GRID = 0.005
WIDTH = 6.0
SOURCE_DRAIN = 0.29      # 0.06 diff enclosure, 0.17 licon, 0.06 to the gate
ENDCAP = 0.13
IMPLANT = 0.125

# met2 tracks, centre x
TRACK = {"vss": 0.5, "wbl": 1.5, "data": 2.25, "vdd": 3.0, "wblb": 4.5, "rbl": 5.5}
TRACK_WIDTH = 0.28
SWITCHED_LANE = 4.23     # vdd_switched on met2 from under the vref line into the write driver

# sense latch
LINE = 0.26              # met1 lines in the channels
LANE = 0.14              # met2 lanes between channels, widened only at their vias
# channel bands, measured from the diffusion edge that faces the channel
DRAIN_FIRST = 0.22
DRAIN_PITCH = 0.40
GATE_FIRST = {"n": 0.30, "p": 0.34}     # poly licon 0.19 from ndiff, 0.235 from pdiff
GATE_PITCH = 0.48
BAND_GAP = 0.22




def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def line(self, layer, y, width):
        """A horizontal line across the whole column"""
        self.rect(layer, 0, y - width / 2, WIDTH, y + width / 2)

    def track(self, name, y0, y1):
        x = TRACK[name]
        self.rect("met2", x - TRACK_WIDTH / 2, y0, x + TRACK_WIDTH / 2, y1)

    def pin(self, name, layer, x0, y0, x1, y1):
        """Pin shape and label on metal that is drawn already"""
        number, datatype = PIN[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=number, datatype=datatype))
        number, texttype = LABEL[layer]
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=number, texttype=texttype))

    # contacts, centred at x, y

    def licon(self, x, y):
        self.square("licon", x, y, 0.17)

    def poly_contact(self, x, y, along_x=True):
        """licon on a poly pad with its npc; the pad's long side takes the 0.08 enclosure"""
        self.licon(x, y)
        dx, dy = (0.165, 0.135) if along_x else (0.135, 0.165)
        self.rect("poly", x - dx, y - dy, x + dx, y + dy)
        self.rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.17)

    def via(self, x, y):
        self.square("via", x, y, 0.15)

    def strip(self, x, y, gates, low_only=()):
        """A diffusion strip of series devices with vertical gates, left to right.

        gates is a list of (width, length); each source/drain is as wide as its wider
        neighbour and gets its contacts and an li column, only the lowest contact for the
        indices in low_only. Returns the source/drain centres, the gate left edges and the
        contact rows of each source/drain.
        """
        centres, lefts, rows = [], [], []
        position = x
        for index in range(len(gates) + 1):
            widths = [gates[k][0] for k in (index - 1, index) if 0 <= k < len(gates)]
            height = max(widths)
            self.rect("diff", position, y, position + SOURCE_DRAIN, y + height)
            centre = position + SOURCE_DRAIN / 2
            if height < 0.62:
                levels = [snap(y + height / 2)]
            else:
                count = int((height - 0.29) / 0.34 + 1e-9) + 1
                step = (height - 0.29) / (count - 1)
                levels = [snap(y + 0.145 + k * step) for k in range(count)]
            if index in low_only:
                levels = levels[:1]
            for level in levels:
                self.licon(centre, level)
            self.rect("li", centre - 0.085, levels[0] - 0.165, centre + 0.085, levels[-1] + 0.165)
            centres.append(snap(centre))
            rows.append(levels)
            position += SOURCE_DRAIN
            if index < len(gates):
                width, length = gates[index]
                self.rect("diff", position, y, position + length, y + width)
                lefts.append(snap(position))
                position += length
        return centres, lefts, rows


def drain_band(count):
    return DRAIN_FIRST + DRAIN_PITCH * (count - 1) + LINE / 2


def gate_band(kind, count):
    return GATE_FIRST[kind] + GATE_PITCH * (count - 1) + 0.165


def drains(edge, count, side):
    """Lines of a source/drain band, side -1 below a row's bottom edge, +1 above its top"""
    return [snap(edge + side * (DRAIN_FIRST + DRAIN_PITCH * index)) for index in range(count)]


def gates(kind, edge, count, side):
    """Lines of a gate-contact band, side -1 below a row's bottom edge, +1 above its top"""
    return [snap(edge + side * (GATE_FIRST[kind] + GATE_PITCH * index)) for index in range(count)]


def next_row(top, below, above):
    """Bottom of the next row, over a band that reaches `below` above the last row's top and
    one that reaches `above` under the new row, rounded up to 10 nm"""
    return math.ceil((top + below + BAND_GAP + above) * 100 - 1e-6) / 100


class Strip:
    """Source/drain columns and gates of one diffusion strip"""

    def __init__(self, kind, x, y, width, columns, gates):
        self.kind, self.y0, self.y1 = kind, y, y + width
        self.columns, self.gates = [], []
        position = x
        for index, net in enumerate(columns):
            self.columns.append((snap(position + SOURCE_DRAIN / 2), net))
            position += SOURCE_DRAIN
            if index < len(gates):
                length, gate_net = gates[index]
                self.gates.append((snap(position), snap(position + length), gate_net))
                position += length
        self.x0, self.x1 = x, position


class LatchDrawing(Drawing):
    """The latch's wiring style: metal 1 channels between device rows and metal 2 lanes"""

    def padded_via(self, x, y):
        self.square("via", x, y, 0.15)
        self.rect("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.rect("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y, narrow=False):
        """via2 with its pads; narrow takes the wider met2 enclosure in y, for a tight lane"""
        self.square("via2", x, y, 0.2)
        if narrow:
            self.rect("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        else:
            self.rect("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
        self.rect("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    # wiring

    def li(self, x, y0, y1):
        self.rect("li", x - 0.085, y0, x + 0.085, y1)

    def channel(self, y, mcons=(), vias=()):
        """A met1 line at y over its mcons and vias"""
        left = min([x - 0.145 for x in mcons] + [x - 0.16 for x in vias])
        right = max([x + 0.145 for x in mcons] + [x + 0.16 for x in vias])
        self.rect("met1", left, y - LINE / 2, right, y + LINE / 2)
        for x in mcons:
            self.mcon(x, y)
        for x in vias:
            self.padded_via(x, y)

    def lane(self, x, y0, y1):
        """A met2 lane from the via at y0 to the via at y1"""
        self.rect("met2", x - LANE / 2, min(y0, y1) - 0.16, x + LANE / 2, max(y0, y1) + 0.16)

    # devices

    def devices(self, kind, x, y, width, columns, gates):
        """Diffusion, contacts and gates of series or parallel devices with vertical gates"""
        strip = Strip(kind, x, y, width, columns, gates)
        self.rect("diff", strip.x0, y, strip.x1, y + width)
        # Contacts stop 0.2 short of the gate side, so that a gate contact beside the column
        # keeps its li spacing.
        count = max(1, int((width - 0.4) / 0.34 + 1e-9) + 1)
        first = y + width / 2 - (count - 1) * 0.34 / 2
        for centre, _ in strip.columns:
            for row in range(count):
                self.licon(centre, first + row * 0.34)
            self.li(centre, first - 0.165, first + (count - 1) * 0.34 + 0.165)
        for left, right, _ in strip.gates:
            self.rect("poly", left, y - ENDCAP, right, y + width + ENDCAP)
        strip.contacts = (first, first + (count - 1) * 0.34)
        return strip

    def drain(self, strip, index, y):
        """li from a source/drain column out to the line at y, with its mcon"""
        x = strip.columns[index][0]
        low, high = strip.contacts
        self.li(x, min(y - 0.085, low - 0.165), max(y + 0.085, high + 0.165))
        return x

    def gate(self, strip, index, y, at=None):
        """Gate poly out to a poly contact at y, at x = at or the gate centre, with its li pad"""
        left, right, _ = strip.gates[index]
        centre = (left + right) / 2
        edge = strip.y1 + ENDCAP if y > strip.y1 else strip.y0 - ENDCAP
        self.rect("poly", left, edge, right, y)
        half = max(0.135, (right - left) / 2)
        self.rect("poly", centre - half, y - 0.165, centre + half, y + 0.165)
        contact = centre if at is None else at
        self.licon(contact, y)
        self.rect("li", contact - 0.085, y - 0.165, contact + 0.085, y + 0.165)
        return snap(contact)

    def gate_bar(self, strip, first, last, y):
        """Poly joining the contacts of adjacent gates of one net"""
        left = (strip.gates[first][0] + strip.gates[first][1]) / 2
        right = (strip.gates[last][0] + strip.gates[last][1]) / 2
        self.rect("poly", left, y - 0.165, right, y + 0.165)

    def npc(self, x0, x1, y0, y1):
        """Nitride cut over the poly contacts between x0..x1 and y0..y1 (licon centres)"""
        self.rect("npc", x0 - 0.185, y0 - 0.185, x1 + 0.185, y1 + 0.185)

    def tap(self, kind, x0, y0, x1, y1):
        """Substrate (p) or well (n) tap with its contacts and li; returns the contact centres"""
        self.rect("tap", x0, y0, x1, y1)
        centres = []
        if x1 - x0 >= y1 - y0:
            count = max(1, int((x1 - x0 - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
            first = (x0 + x1) / 2 - (count - 1) * 0.34 / 2
            y = (y0 + y1) / 2
            centres = [(snap(first + index * 0.34), snap(y)) for index in range(count)]
            self.rect("li", first - 0.165, y - 0.085, first + (count - 1) * 0.34 + 0.165, y + 0.085)
        else:
            count = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
            first = (y0 + y1) / 2 - (count - 1) * 0.34 / 2
            x = (x0 + x1) / 2
            centres = [(snap(x), snap(first + index * 0.34)) for index in range(count)]
            self.li(x, first - 0.165, first + (count - 1) * 0.34 + 0.165)
        for x, y in centres:
            self.licon(x, y)
        return centres

    def gate_stub(self, strip, index, y):
        """Gate poly out to a bar at y, without a contact of its own"""
        left, right, _ = strip.gates[index]
        edge = strip.y1 + ENDCAP if y > strip.y1 else strip.y0 - ENDCAP
        far = y + 0.165 if y > strip.y1 else y - 0.165
        self.rect("poly", left, edge, right, far)


def sense_latch(library):
    """The latch region of one column, 6.0 wide, with its own taps and the column's met2 tracks"""
    cell = gdstk.Cell("sense_latch")
    draw = LatchDrawing(cell)
    vss, vdd, rbl = TRACK["vss"], TRACK["vdd"], TRACK["rbl"]

    # substrate tap along the bottom
    tap_y = 0.555
    contacts = draw.tap("p", 0.3, tap_y - 0.205, 5.7, tap_y + 0.205)
    draw.channel(tap_y, mcons=[x for x, _ in contacts[1::3]], vias=[vss])

    # SR latch and output inverter nfets
    row_a = 2.0
    reset_n = draw.devices("n", 0.4, row_a, 0.84, ["qb", "rs", "vss", "rs", "vss"],
                         [(0.15, "out_ref"), (0.15, "q"), (0.15, "q"), (0.15, "q")])
    set_n = draw.devices("n", 2.9, row_a, 0.84, ["q", "ss", "vss", "data_out"],
                       [(0.15, "out_rbl"), (0.15, "qb"), (0.15, "qb")])

    # their sources and drains below, the sources straight down to the tap
    a1, a2, a3 = drains(row_a, 3, -1)
    draw.channel(a1, mcons=[draw.drain(reset_n, 1, a1), draw.drain(reset_n, 3, a1)])
    draw.channel(a1, mcons=[draw.drain(set_n, 3, a1)], vias=[3.75])
    draw.channel(a2, mcons=[draw.drain(reset_n, 0, a2)], vias=[0.92])
    draw.channel(a3, mcons=[draw.drain(set_n, 0, a3)], vias=[1.32])
    for strip, index in ((reset_n, 2), (reset_n, 4), (set_n, 2)):
        draw.drain(strip, index, tap_y)

    # their gates above
    g1, g2, g3 = gates("n", row_a + 0.84, 3, +1)
    draw.channel(g1, mcons=[draw.gate(reset_n, 0, g1)], vias=[1.72])
    draw.channel(g1, mcons=[draw.gate(set_n, 0, g1)], vias=[4.28])
    draw.channel(g2, mcons=[draw.gate(reset_n, index, g2) for index in (1, 2, 3)], vias=[1.32])
    draw.gate_bar(reset_n, 1, 3, g2)
    draw.channel(g3, mcons=[draw.gate(set_n, index, g3) for index in (1, 2)], vias=[0.92])
    draw.gate_bar(set_n, 1, 2, g3)
    draw.npc(0.765, 4.145, g1, g3)

    # SR latch and output inverter pfets
    row_b = next_row(row_a + 0.84, gate_band("n", 3), drain_band(3))
    reset_p = draw.devices("p", 0.315, row_b, 0.84, ["vdd_switched", "qb", "vdd_switched", "qb"],
                         [(0.15, "out_ref"), (0.15, "out_ref"), (0.15, "q")])
    set_p = draw.devices("p", 2.195, row_b, 0.84, ["vdd_switched", "q", "vdd_switched", "q"],
                       [(0.15, "out_rbl"), (0.15, "out_rbl"), (0.15, "qb")])
    out_p = draw.devices("p", 4.075, row_b, 0.84,
                       ["vdd_switched", "data_out", "vdd_switched", "data_out"],
                       [(0.15, "qb"), (0.15, "qb"), (0.15, "qb")])

    # their sources and drains below
    b1, b2, b3 = drains(row_b, 3, -1)
    draw.channel(b1, mcons=[draw.drain(reset_p, index, b1) for index in (1, 3)], vias=[0.92])
    draw.channel(b1, mcons=[draw.drain(out_p, index, b1) for index in (1, 3)], vias=[3.75])
    draw.channel(b2, mcons=[draw.drain(set_p, index, b2) for index in (1, 3)], vias=[1.32])
    draw.channel(b3, mcons=[draw.drain(strip, index, b3) for strip in (reset_p, set_p, out_p)
                         for index in (0, 2)], vias=[vdd])

    # their gates above
    h1, h2, h3 = gates("p", row_b + 0.84, 3, +1)
    draw.channel(h1, mcons=[draw.gate(reset_p, index, h1) for index in (0, 1)], vias=[1.72])
    draw.gate_bar(reset_p, 0, 1, h1)
    draw.channel(h1, mcons=[draw.gate(set_p, index, h1) for index in (0, 1)], vias=[4.28])
    draw.gate_bar(set_p, 0, 1, h1)
    draw.channel(h2, mcons=[draw.gate(reset_p, 2, h2)], vias=[1.32])
    draw.channel(h3, mcons=[draw.gate(set_p, 2, h3)] + [draw.gate(out_p, index, h3)
                                                      for index in (0, 1, 2)], vias=[0.92])
    draw.gate_bar(out_p, 0, 2, h3)
    draw.npc(0.68, 5.32, h1, h3)

    # SR latch lanes: qb, q and data_out, which is also the output pin
    draw.lane(0.92, a2, h3)
    draw.lane(1.32, a3, h2)
    draw.rect("met2", 3.75 - LANE / 2, 0, 3.75 + LANE / 2, b1)
    draw.pin("data_out", "met2", 3.75 - 0.13, 0, 3.75 + 0.13, 0.5)
    draw.rect("met2", 3.75 - 0.13, 0, 3.75 + 0.13, 0.5)

    # reset pfets: mid_ref and out_ref on the left, mirrored on the right
    row_c = next_row(row_b + 0.84, gate_band("p", 3), drain_band(3))
    reset_ref = draw.devices("p", 1.105, row_c, 0.42, ["mid_ref", "vdd_switched", "out_ref"],
                           [(0.15, "sense_enable"), (0.15, "sense_enable")])
    reset_rbl = draw.devices("p", 3.725, row_c, 0.42, ["out_rbl", "vdd_switched", "mid_rbl"],
                           [(0.15, "sense_enable"), (0.15, "sense_enable")])
    well_tap = draw.tap("n", 2.795, row_c, 3.205, row_c + 0.42)[0]
    draw.mcon(*well_tap)
    draw.padded_via(*well_tap)

    # out nodes lowest, so that their lanes end below the mid lanes at the same x
    c1, c2, c3 = drains(row_c, 3, -1)
    draw.channel(c1, mcons=[draw.drain(reset_ref, 0, c1)], vias=[3.75])
    draw.channel(c1, mcons=[draw.drain(reset_rbl, 2, c1)], vias=[4.28])
    draw.channel(c2, mcons=[draw.drain(reset_ref, 1, c2), draw.drain(reset_rbl, 1, c2)],
              vias=[vdd, 4.96])
    draw.channel(c3, mcons=[draw.drain(reset_ref, 2, c3)], vias=[1.72])
    draw.channel(c3, mcons=[draw.drain(reset_rbl, 0, c3)], vias=[4.28])
    draw.lane(1.72, g1, c3)
    draw.lane(4.28, g1, c3)

    e1 = gates("p", row_c + 0.42, 1, +1)[0]
    draw.channel(e1, mcons=[draw.gate(reset_ref, 0, e1), draw.gate(reset_rbl, 1, e1)], vias=[0.92])
    draw.gate_stub(reset_ref, 1, e1)
    draw.gate_bar(reset_ref, 0, 1, e1)
    draw.gate_stub(reset_rbl, 0, e1)
    draw.gate_bar(reset_rbl, 0, 1, e1)
    draw.npc(1.47, 4.53, e1, e1)

    # regenerative pfets over the regenerative nfets, gates shared
    row_d = next_row(row_c + 0.42, gate_band("p", 1), drain_band(1))
    load_ref = draw.devices("p", 1.985, row_d, 1.0, ["out_ref", "vdd_switched"],
                          [(0.3, "out_rbl")])
    load_rbl = draw.devices("p", 3.135, row_d, 1.0, ["vdd_switched", "out_rbl"],
                          [(0.3, "out_ref")])

    # The vdd track carries vdd to the well tap here, so the load sources reach vdd_switched on
    # the shield instead. The line reaches as far past out_ref's li on the left as past
    # out_rbl's on the right, so that both sides of the latch see it alike.
    d1 = drains(row_d, 1, -1)[0]
    draw.channel(d1, mcons=[draw.drain(load_ref, 1, d1), draw.drain(load_rbl, 0, d1)],
              vias=[4.96])
    draw.rect("met1", 1.8, d1 - LINE / 2, 2.6, d1 + LINE / 2)

    # The two cross-coupling contacts sit 0.44 apart in the gap, the lower one 0.235 clear of
    # the pfets' diffusion and the upper one clear of the nfets' contacts by the li spacing.
    cross_rbl = row_d + 1.0 + 0.32
    cross_ref = cross_rbl + 0.44
    row_e = cross_ref + 0.28
    regen_ref = draw.devices("n", 1.985, row_e, 2.0, ["out_ref", "mid_ref"], [(0.3, "out_rbl")])
    regen_rbl = draw.devices("n", 3.135, row_e, 2.0, ["mid_rbl", "out_rbl"], [(0.3, "out_ref")])

    # out_ref and out_rbl in li from the reset pfets to the nfets
    for x in (2.13, 3.87):
        draw.li(x, c3 - 0.085, regen_ref.contacts[1] + 0.165)

    # cross-coupling in the gap: out_rbl to the left gates, out_ref to the right gates
    draw.rect("poly", 2.275, row_d + 1.0, 2.575, row_e)
    draw.rect("poly", 3.425, row_d + 1.0, 3.725, row_e)
    for x, y, reach in ((2.5, cross_rbl, 3.955), (3.5, cross_ref, 2.045)):
        draw.rect("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        draw.licon(x, y)
        draw.rect("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        draw.rect("li", x, y - 0.085, reach, y + 0.085)
    draw.npc(2.5, 3.5, cross_rbl, cross_ref)

    # input pair, one row of two strips, A B | B A
    f1, f2 = drains(row_e + 2.0, 2, +1)
    f3 = f2 + DRAIN_PITCH
    f4 = f3 + GATE_PITCH
    row_f = f4 + GATE_FIRST["n"]
    left = draw.devices("n", 0.995, row_f, 4.0, ["mid_rbl", "tail", "mid_ref"],
                      [(0.5, "rbl"), (0.5, "vref_local")])
    right = draw.devices("n", 3.135, row_f, 4.0, ["mid_ref", "tail", "mid_rbl"],
                       [(0.5, "vref_local"), (0.5, "rbl")])

    # The mid nodes of the nfets and of the pair share two lines, which the li of the two rows
    # reach from either side. Both input gates are contacted below the pair, so that the tail
    # leaves upwards past neither of them.
    draw.channel(f1, mcons=[draw.drain(regen_rbl, 0, f1), draw.drain(left, 0, f1),
                         draw.drain(right, 2, f1)], vias=[4.28])
    draw.drain(regen_ref, 1, f2)
    draw.channel(f2, mcons=[draw.drain(left, 2, f2), draw.drain(right, 0, f2)], vias=[3.75])
    draw.channel(f3, mcons=[draw.gate(left, 0, f3), draw.gate(right, 1, f3)], vias=[rbl])
    draw.channel(f4, mcons=[draw.gate(left, 1, f4), draw.gate(right, 0, f4)], vias=[3.85])
    draw.npc(1.535, 4.465, f3, f4)

    # Both mid lanes keep a static neighbour on their outer side: the vdd track for mid_ref and
    # a shield on vdd_switched for mid_rbl, which also screens rbl.
    draw.lane(3.75, c1, f2)
    draw.lane(4.28, c1, f1)
    draw.lane(4.96, c2, f2)

    # vref_local leaves upwards at x = 3.85, over its own right-hand gate

    # tail and the access replica
    row_h = row_f + 4.0 + 2 * DRAIN_FIRST + 2 * DRAIN_PITCH
    j1, j2, j3 = drains(row_h, 3, -1)
    tail = draw.devices("n", 2.415, row_h, 2.0, ["vss", "tail", "vss"],
                      [(0.15, "sense_enable"), (0.15, "sense_enable")])
    access = [draw.devices("n", x, row_h, 1.68, ["vref_local", "vref_local"], [(0.15, "vss")])
              for x in (0.4, 1.4, 3.87, 4.87)]
    for x in (1.93, 4.07):
        draw.li(x, left.contacts[1], j3 + 0.085)
    draw.channel(j3, mcons=[1.93, 4.07, draw.drain(tail, 1, j3)])
    draw.channel(j2, mcons=[draw.drain(tail, 0, j2), draw.drain(tail, 2, j2)], vias=[vss])
    draw.channel(j1, mcons=[draw.drain(strip, index, j1) for strip in access for index in (0, 1)],
              vias=[3.85])

    k1, k2 = gates("n", row_h + 2.0, 2, +1)
    draw.channel(k1, mcons=[draw.gate(tail, 0, k1), draw.gate(tail, 1, k1)], vias=[0.92])
    draw.gate_bar(tail, 0, 1, k1)
    draw.npc(0.765, 5.235, k1, k2)

    # substrate tap across the column, which takes the replica gates and the ballast sources
    tap_i = k2 + 0.165 + 0.19 + 0.205
    contacts = draw.tap("p", 0.3, tap_i - 0.205, 5.7, tap_i + 0.205)
    draw.channel(tap_i, mcons=[x for x, _ in contacts[1::3]], vias=[vss])
    for strip in access:
        draw.li(draw.gate(strip, 0, k2), k2, tap_i)

    # ballast and wire replica
    row_i = tap_i + 0.205 + 0.27
    wire = draw.devices("n", 0.98, row_i, 2.4, ["vss", "vss"], [(1.0, "vref_local")])
    ballast = draw.devices("n", 2.83, row_i, 2.4, ["vss", "vss", "vss"],
                         [(1.0, "vref_local"), (1.0, "rbl")])
    for strip in (wire, ballast):
        for index in range(len(strip.columns)):
            draw.drain(strip, index, tap_i)

    m1 = gates("n", row_i + 2.4, 1, +1)[0]
    draw.channel(m1, mcons=[draw.gate(wire, 0, m1), draw.gate(ballast, 0, m1, at=3.45)],
              vias=[3.85])
    draw.channel(m1, mcons=[draw.gate(ballast, 1, m1)], vias=[rbl])
    draw.npc(1.77, 4.91, m1, m1)

    # feed, precharge replica and feed dummy, in their own well
    row_j = next_row(row_i + 2.4, gate_band("n", 1), drain_band(2))
    n1, n2 = drains(row_j, 2, -1)
    feed = draw.devices("p", 1.795, row_j, 0.84, ["vref", "vref_local"], [(0.15, "sense_enable")])
    precharge = draw.devices("p", 2.795, row_j, 0.5, ["vref_local", "vref_local"], [(0.15, "vdd")])
    dummy = draw.devices("p", 4.475, row_j, 0.42, ["rbl", "rbl"], [(0.15, "sense_enable")])
    contacts = draw.tap("n", 3.795, row_j, 4.205, row_j + 0.84)
    draw.channel(contacts[0][1], mcons=[contacts[0][0]], vias=[vdd])
    draw.channel(n1, mcons=[draw.drain(feed, 0, n1)], vias=[1.72])
    draw.channel(n1, mcons=[draw.drain(dummy, 0, n1), draw.drain(dummy, 1, n1)], vias=[rbl])
    draw.channel(n2, mcons=[draw.drain(feed, 1, n2), draw.drain(precharge, 0, n2),
                         draw.drain(precharge, 1, n2)], vias=[3.85])
    draw.lane(3.85, f4, n2)

    p1, p2 = gates("p", row_j + 0.84, 2, +1)
    draw.channel(p1, mcons=[draw.gate(feed, 0, p1), draw.gate(dummy, 0, p1)], vias=[0.92])
    draw.channel(p2, mcons=[draw.gate(precharge, 0, p2)], vias=[vdd])
    draw.npc(2.16, 4.84, p1, p2)

    # sense_enable and vref on met3
    vref_y, enable_y = m1 - 0.12, row_j + 0.24
    draw.lane(0.92, e1, p1)
    draw.via2(0.925, enable_y, narrow=True)
    draw.lane(1.72, vref_y, n1)
    draw.via2(1.72, vref_y)
    for name, y in (("vref", vref_y), ("sense_enable", enable_y)):
        draw.rect("met3", 0, y - 0.2, WIDTH, y + 0.2)
        draw.pin(name, "met3", 0, y - 0.2, WIDTH, y + 0.2)

    # vdd_switched up to the write driver, on met3 over the vdd track, which screens it from the
    # latch, and on met2 across the vref and sense_enable lines
    riser_y, crossing_y = snap((b3 + c2) / 2), vref_y - 0.2 - 0.3 - 0.165
    draw.via2(vdd, riser_y, narrow=True)
    draw.rect("met3", vdd - 0.15, riser_y - 0.165, vdd + 0.15, crossing_y + 0.165)
    draw.rect("met3", vdd - 0.15, crossing_y - 0.165, SWITCHED_LANE + 0.165, crossing_y + 0.165)
    draw.via2(SWITCHED_LANE, crossing_y, narrow=True)

    height = snap(p2 + 0.4)

    # implants and wells, full width so that the columns abut; the lower well's edges sit in
    # the channels below the SR pfets and above the regenerative pfets
    well_low, well_high = 4.4, 12.25
    bands = [("psdm", 0.225, 0.885), ("nsdm", 0.885, well_low), ("psdm", well_low, well_high),
             ("nsdm", well_high, tap_i - 0.33), ("psdm", tap_i - 0.33, tap_i + 0.33),
             ("nsdm", tap_i + 0.33, row_j - 0.66), ("psdm", row_j - 0.66, row_j + 0.84 + IMPLANT)]
    islands = [("nsdm", 2.67, row_c - IMPLANT, 3.33, row_c + 0.42 + IMPLANT),
               ("nsdm", 3.67, row_j - IMPLANT, 4.33, row_j + 0.84 + IMPLANT)]
    cut = [gdstk.rectangle((x0, y0), (x1, y1)) for _, x0, y0, x1, y1 in islands]
    for layer, y0, y1 in bands:
        number, datatype = LAYER[layer]
        band = [gdstk.rectangle((0, y0), (WIDTH, y1))]
        for shape in gdstk.boolean(band, cut, "not", layer=number, datatype=datatype):
            cell.add(shape)
    for layer, x0, y0, x1, y1 in islands:
        draw.rect(layer, x0, y0, x1, y1)
    draw.rect("nwell", 0, well_low, WIDTH, well_high)
    draw.rect("nwell", 0, row_j - 0.66, WIDTH, row_j + 0.84 + 0.23)

    # the column's met2 tracks, data only passing through
    for name in ("vss", "data", "rbl"):
        draw.track(name, 0, height)

    # The vdd track's lower end is vdd_switched, which enters at the bottom edge, up to the reset
    # pfets' line. vdd comes down from the cells to the well tap.
    draw.track("vdd", 0, c2 + 0.16)
    draw.track("vdd", well_tap[1] - 0.16, height)
    draw.rect("met2", SWITCHED_LANE - LANE / 2, crossing_y - 0.185,
              SWITCHED_LANE + LANE / 2, height)
    for name in ("vss", "vdd", "rbl"):
        x = TRACK[name]
        draw.pin(name, "met2", x - TRACK_WIDTH / 2, height - 0.5, x + TRACK_WIDTH / 2, height)

    library.add(cell)
    return cell, height


def bitcell(library):
    """8T cell tile, 6.0 wide. Even rows are drawn as is, odd rows mirrored in y."""
    ACCESS = (0.84, 0.3)        # (w, l) of XAXL and XAXR
    PULL_DOWN = (0.84, 0.3)     # XPDL, XPDR
    PULL_UP = (0.84, 0.17)      # XPUL, XPUR
    READ = (1.68, 0.15)         # XRD, XRA
    # The access and pull-down devices share one strip, whose drains have no room for a step.
    assert ACCESS[0] == PULL_DOWN[0], "access and pull-down widths must be equal"

    cell = gdstk.Cell("bitcell")
    draw = Drawing(cell)
    sd = SOURCE_DRAIN

    # rows, bottom to top
    wwl_y = 0.32
    n_bottom = 0.6
    n_top = n_bottom + max(ACCESS[0], PULL_DOWN[0], READ[0])
    q_contact_y = n_top + 0.275
    qb_contact_y = q_contact_y + 0.44
    p_bottom = qb_contact_y + 0.36
    p_top = p_bottom + PULL_UP[0]
    vdd_y = (p_bottom + p_top) / 2
    rwl_y = vdd_y + 0.42
    height = snap(rwl_y + 0.32)

    # storage core and write access: wbl | AXL | q | PDL | vss | PDR | qb | AXR | wblb
    x0 = TRACK["wbl"] - sd / 2
    (wbl_x, q_x, vss_x, qb_x, wblb_x), (axl, pdl, pdr, axr), rows = draw.strip(
        x0, n_bottom, [ACCESS, PULL_DOWN, PULL_DOWN, ACCESS], low_only=(2,))
    low_row = rows[0][0]

    # read stack: vss | RD | rstack | RA | rbl
    read_x0 = TRACK["rbl"] - sd / 2 - READ[1] - sd - READ[1] - sd
    (read_vss_x, _, rbl_x), (rd, ra), read_rows = draw.strip(read_x0, n_bottom, [READ, READ])
    read_end = rbl_x + sd / 2

    # pull-ups: q | PUL | vdd | PUR | qb, gates in line with the pull-down gates
    pul = pdl + PULL_DOWN[1] - PULL_UP[1]
    pur = pdr
    (pq_x, pvdd_x, pqb_x), _, _ = draw.strip(pul - sd, p_bottom, [PULL_UP, PULL_UP])
    p_end = pur + PULL_UP[1] + sd

    # taps
    ptap_x = 0.85
    draw.rect("tap", ptap_x - 0.205, n_bottom, ptap_x + 0.205, n_top)
    for level in rows[0]:
        draw.licon(ptap_x, level)
    draw.rect("li", ptap_x - 0.085, low_row - 0.165, ptap_x + 0.085, rows[0][-1] + 0.165)
    ntap_x = p_end + 0.28 + 0.205
    draw.rect("tap", ntap_x - 0.205, p_bottom, ntap_x + 0.205, p_top)
    draw.licon(ntap_x, vdd_y)
    draw.rect("li", ntap_x - 0.085, vdd_y - 0.165, ntap_x + 0.085, vdd_y + 0.165)

    # implants and well
    implant_edge = x0 - IMPLANT
    draw.rect("psdm", ptap_x - 0.205 - IMPLANT, n_bottom - IMPLANT, implant_edge, n_top + IMPLANT)
    draw.rect("nsdm", implant_edge, n_bottom - IMPLANT, read_end + IMPLANT, n_top + IMPLANT)
    p_implant_edge = p_end + IMPLANT
    draw.rect("psdm", pul - sd - IMPLANT, p_bottom - IMPLANT, p_implant_edge, p_top + IMPLANT)
    draw.rect("nsdm", p_implant_edge, p_bottom - IMPLANT, ntap_x + 0.205 + IMPLANT,
              p_top + IMPLANT)
    draw.rect("nwell", 0, n_top + 0.56, WIDTH, height)

    # access gates down to wwl
    for left in (axl, axr):
        centre = left + ACCESS[1] / 2
        draw.rect("poly", left, wwl_y, left + ACCESS[1], n_top + ENDCAP)
        draw.poly_contact(centre, wwl_y)
        draw.rect("li", centre - 0.17, wwl_y - 0.085, centre + 0.17, wwl_y + 0.085)
        draw.mcon(centre, wwl_y)

    # cross-coupled gates: qb on PDL and PUL, q on PDR and PUR
    for left, link in ((pdl, pul), (pdr, pur)):
        draw.rect("poly", left, n_bottom - ENDCAP, left + PULL_DOWN[1], n_top + ENDCAP)
        draw.rect("poly", link, n_top, link + PULL_UP[1], p_top + ENDCAP)

    # The q and qb contacts sit in the gap between the strips, one above the other, and
    # the two nodes cross there in li as a Z: q runs low to the right, qb runs high.
    q_gate_x = pdr + 0.065
    qb_gate_x = q_x + 0.085 + 0.17 + 0.085
    draw.poly_contact(q_gate_x, q_contact_y, along_x=False)
    draw.poly_contact(qb_gate_x, qb_contact_y, along_x=False)
    draw.rect("npc", qb_gate_x - 0.185, q_contact_y - 0.185, q_gate_x + 0.185,
              qb_contact_y + 0.185)

    # q node: n drain, p drain and the q gate
    draw.rect("li", q_x - 0.085, rows[1][-1], q_x + 0.085, vdd_y + 0.165)
    draw.rect("li", q_x - 0.085, vdd_y - 0.165, pq_x + 0.085, vdd_y + 0.165)
    draw.rect("li", q_x - 0.085, q_contact_y - 0.085, q_gate_x + 0.085, q_contact_y + 0.085)
    draw.rect("li", q_gate_x - 0.085, q_contact_y - 0.165, q_gate_x + 0.085,
              q_contact_y + 0.165)

    # qb node: n drain, p drain, the qb gate and the read gate
    rd_x = rd + READ[1] / 2
    draw.rect("li", qb_x - 0.085, rows[3][-1], qb_x + 0.085, vdd_y + 0.165)
    draw.rect("li", pqb_x - 0.085, vdd_y - 0.165, qb_x + 0.085, vdd_y + 0.165)
    draw.rect("li", qb_gate_x - 0.085, qb_contact_y - 0.085, rd_x + 0.165,
              qb_contact_y + 0.085)
    draw.rect("li", qb_gate_x - 0.085, qb_contact_y - 0.165, qb_gate_x + 0.085,
              qb_contact_y + 0.165)

    # read gates: RD up to qb, RA up to rwl
    draw.rect("poly", rd, n_bottom - ENDCAP, rd + READ[1], qb_contact_y)
    draw.poly_contact(rd_x, qb_contact_y, along_x=False)
    ra_x = ra + READ[1] / 2
    draw.rect("poly", ra, n_bottom - ENDCAP, ra + READ[1], rwl_y)
    draw.poly_contact(ra_x, rwl_y)
    draw.rect("li", ra_x - 0.17, rwl_y - 0.085, ra_x + 0.17, rwl_y + 0.085)
    draw.mcon(ra_x, rwl_y)

    # rails and wordlines
    draw.line("met1", wwl_y, 0.26)
    draw.line("met1", low_row, 0.3)
    draw.line("met1", vdd_y, 0.3)
    draw.line("met1", rwl_y, 0.26)
    for x in (ptap_x, vss_x, read_vss_x):
        draw.mcon(x, low_row)
    for x in (pvdd_x, ntap_x):
        draw.mcon(x, vdd_y)
    draw.via(TRACK["vss"], low_row)
    draw.via(TRACK["vdd"], vdd_y)

    # bitline contacts
    for x, y, name in ((wbl_x, rows[0][-1], "wbl"), (wblb_x, rows[-1][-1], "wblb"),
                       (rbl_x, read_rows[-1][-1], "rbl")):
        draw.mcon(x, y)
        draw.via(TRACK[name], y)
        left, right = sorted((x, TRACK[name]))
        draw.rect("met1", left - 0.17, y - 0.14, right + 0.17, y + 0.14)

    for name in ("vss", "wbl", "vdd", "wblb", "rbl"):
        draw.track(name, 0, height)
    library.add(cell)
    return cell, height, {"wwl": wwl_y, "rwl": rwl_y}


def write_driver(library):
    """Input inverter and the two bitline drivers, with the gates run from n to p"""
    INPUT_N = (0.42, 0.15)      # XNIN
    INPUT_P = (0.84, 0.15)      # XPIN
    DRIVER_N = (1.0, 0.15)      # XNWBL, XNWBLB
    DRIVER_P = (2.0, 0.15)      # XPWBL, XPWBLB

    cell = gdstk.Cell("write_driver")
    draw = Drawing(cell)
    sd = SOURCE_DRAIN

    n_bottom = 0.35
    n_top = n_bottom + max(DRIVER_N[0], INPUT_N[0])
    gate_y = n_top + 0.275
    p_bottom = gate_y + 0.32
    p_top = p_bottom + max(DRIVER_P[0], INPUT_P[0])
    height = snap(p_top + 0.255)

    # wbl | datab | supply, datab | data | supply, supply | data | wblb
    wbl_x0 = TRACK["wbl"] - sd / 2
    input_x0 = wbl_x0 + 2 * sd + DRIVER_N[1] + 0.27
    wblb_x0 = TRACK["wblb"] + sd / 2 - 2 * sd - DRIVER_N[1]
    strips = {}
    for name, x0, n_device, p_device in (("wbl", wbl_x0, DRIVER_N, DRIVER_P),
                                         ("input", input_x0, INPUT_N, INPUT_P),
                                         ("wblb", wblb_x0, DRIVER_N, DRIVER_P)):
        x, (gate,), n_rows = draw.strip(x0, n_bottom, [n_device])
        _, _, p_rows = draw.strip(x0, p_bottom, [p_device])
        draw.rect("poly", gate, n_bottom - ENDCAP, gate + n_device[1],
                  p_bottom + p_device[0] + ENDCAP)
        strips[name] = x, gate + n_device[1] / 2, n_rows, p_rows
    end = wblb_x0 + 2 * sd + DRIVER_N[1]

    vss_y = n_bottom + 0.18
    _, _, _, p_rows = strips["wbl"]
    vdd_y = p_rows[1][-1]
    switched_y = p_rows[1][3]
    draw.line("met1", vss_y, 0.3)
    draw.line("met1", vdd_y, 0.3)
    draw.via(TRACK["vss"], vss_y)
    draw.via(TRACK["vdd"], vdd_y)

    # supplies: n sources on the vss rail, p sources on a vdd_switched line below the vdd rail,
    # which holds only the well tap
    for name, side in (("wbl", 1), ("input", 1), ("wblb", 0)):
        x, _, n_rows, p_rows = strips[name]
        draw.mcon(x[side], n_rows[side][0])
        draw.rect("li", x[side] - 0.085, p_rows[side][0], x[side] + 0.085, switched_y + 0.165)
        draw.mcon(x[side], switched_y)
    draw.rect("met1", strips["wbl"][0][1] - 0.145, switched_y - 0.13,
              strips["wblb"][0][0] + 0.145, switched_y + 0.13)

    # vdd_switched from the latch, stepping left off the wblb track before it starts
    lane_x, step_y = TRACK["vdd"] + 0.75, 0.6
    draw.via(lane_x, switched_y)
    draw.rect("met2", SWITCHED_LANE - LANE / 2, 0, SWITCHED_LANE + LANE / 2, step_y + 0.14)
    draw.rect("met2", lane_x - TRACK_WIDTH / 2, step_y - 0.14, SWITCHED_LANE + TRACK_WIDTH / 2,
              step_y + 0.14)
    draw.rect("met2", lane_x - TRACK_WIDTH / 2, step_y - 0.14, lane_x + TRACK_WIDTH / 2,
              switched_y + 0.16)

    # taps
    tap_x = 0.85
    for y in (vss_y, vdd_y):
        draw.rect("tap", tap_x - 0.205, y - 0.145, tap_x + 0.205, y + 0.145)
        draw.licon(tap_x, y)
        draw.rect("li", tap_x - 0.085, y - 0.165, tap_x + 0.085, y + 0.165)
        draw.mcon(tap_x, y)
    edge = wbl_x0 - IMPLANT
    draw.rect("psdm", tap_x - 0.33, vss_y - 0.27, edge, vss_y + 0.27)
    draw.rect("nsdm", tap_x - 0.33, vdd_y - 0.27, edge, vdd_y + 0.27)
    draw.rect("nsdm", edge, n_bottom - IMPLANT, end + IMPLANT, n_top + IMPLANT)
    draw.rect("psdm", edge, p_bottom - IMPLANT, end + IMPLANT, p_top + IMPLANT)
    draw.rect("nwell", 0, n_top + 0.34, WIDTH, height)

    # datab: input drain to the wbl driver gate
    x, _, n_rows, p_rows = strips["input"]
    _, gate_x, _, _ = strips["wbl"]
    draw.rect("li", x[0] - 0.085, n_rows[0][0], x[0] + 0.085, p_rows[0][0])
    draw.poly_contact(gate_x, gate_y)
    draw.rect("li", gate_x - 0.165, gate_y - 0.085, x[0] + 0.085, gate_y + 0.085)

    # data: a poly bridge joins the two data gates, fed from the data track
    (_, left, _, _), (_, right, _, _) = strips["input"], strips["wblb"]
    bridge_x = snap((left + right) / 2 + 0.1)
    draw.rect("poly", left - 0.075, gate_y - 0.075, right + 0.075, gate_y + 0.075)
    draw.poly_contact(bridge_x, gate_y)
    draw.rect("li", bridge_x - 0.17, gate_y - 0.085, bridge_x + 0.17, gate_y + 0.085)
    draw.mcon(bridge_x, gate_y)
    draw.via(TRACK["data"], gate_y)
    draw.rect("met1", TRACK["data"] - 0.16, gate_y - 0.14, bridge_x + 0.145, gate_y + 0.14)

    # bitline outputs, n and p drains strapped in met1
    for name, side in (("wbl", 0), ("wblb", 1)):
        x, _, n_rows, p_rows = strips[name]
        low, high = n_rows[side][-1], p_rows[side][0]
        draw.mcon(x[side], low)
        draw.mcon(x[side], high)
        draw.via(x[side], gate_y)
        draw.rect("met1", x[side] - 0.13, low - 0.145, x[side] + 0.13, high + 0.145)
        draw.track(name, gate_y - 0.16, height)

    draw.track("data", 0, gate_y + 0.16)
    for name in ("vss", "vdd", "rbl"):
        draw.track(name, 0, height)
    library.add(cell)
    return cell, height


def precharge(library):
    """rbl precharge pfet at the top of the column"""
    PRECHARGE = (1.0, 0.25)     # XPRE

    cell = gdstk.Cell("precharge")
    draw = Drawing(cell)
    sd = SOURCE_DRAIN

    gate_y = 0.32
    p_bottom = 0.64
    p_top = p_bottom + PRECHARGE[0]
    height = snap(p_top + 0.26)

    x0 = TRACK["rbl"] + sd / 2 - 2 * sd - PRECHARGE[1]
    (vdd_x, rbl_x), (gate,), rows = draw.strip(x0, p_bottom, [PRECHARGE])
    gate_x = gate + PRECHARGE[1] / 2
    draw.rect("poly", gate, gate_y, gate + PRECHARGE[1], p_top + ENDCAP)
    draw.poly_contact(gate_x, gate_y)
    draw.rect("li", gate_x - 0.17, gate_y - 0.085, gate_x + 0.17, gate_y + 0.085)
    draw.mcon(gate_x, gate_y)
    draw.line("met1", gate_y, 0.26)

    rbl_y = rows[1][0]
    draw.mcon(rbl_x, rbl_y)
    draw.via(rbl_x, rbl_y)
    draw.rect("met1", rbl_x - 0.17, rbl_y - 0.14, rbl_x + 0.17, rbl_y + 0.14)

    vdd_y = rows[0][-1]
    tap_x = x0 - 0.92
    draw.line("met1", vdd_y, 0.3)
    draw.mcon(vdd_x, vdd_y)
    draw.via(TRACK["vdd"], vdd_y)
    draw.rect("tap", tap_x - 0.205, vdd_y - 0.145, tap_x + 0.205, vdd_y + 0.145)
    draw.licon(tap_x, vdd_y)
    draw.rect("li", tap_x - 0.085, vdd_y - 0.165, tap_x + 0.085, vdd_y + 0.165)
    draw.mcon(tap_x, vdd_y)

    draw.rect("psdm", x0 - IMPLANT, p_bottom - IMPLANT, rbl_x + sd / 2 + IMPLANT, p_top + IMPLANT)
    draw.rect("nsdm", tap_x - 0.33, vdd_y - 0.27, tap_x + 0.33, vdd_y + 0.27)
    draw.rect("nwell", 0, 0, WIDTH, height)

    for name in ("vss", "vdd", "rbl"):
        draw.track(name, 0, height)
    library.add(cell)
    return cell, height


def column(library):
    """Latch, write driver, cells 0 to 15 and precharge, bottom to top, with the ports labelled"""
    cell = gdstk.Cell("column")
    draw = Drawing(cell)

    # sense latch, with its own ports labelled again here
    latch, y = sense_latch(library)
    cell.add(gdstk.Reference(latch))
    for label in latch.labels:
        if label.text in ("sense_enable", "vref", "data_out"):
            cell.add(label.copy())
            for polygon in latch.polygons:
                if polygon.datatype == 16 and polygon.layer == label.layer and \
                        polygon.contain(label.origin):
                    cell.add(polygon.copy())
    for name, x in (("data", TRACK["data"]), ("vdd_switched", TRACK["vdd"])):
        draw.pin(name, "met2", x - TRACK_WIDTH / 2, 0, x + TRACK_WIDTH / 2, 0.5)

    driver, height = write_driver(library)
    cell.add(gdstk.Reference(driver, (0, y)))
    y += height

    # cell i on wwl<i> and rwl<i>, odd rows mirrored so that pairs share their n-well
    tile, height, lines = bitcell(library)
    for index in range(16):
        if index % 2:
            cell.add(gdstk.Reference(tile, (0, y + height), x_reflection=True))
            place = {name: y + height - level for name, level in lines.items()}
        else:
            cell.add(gdstk.Reference(tile, (0, y)))
            place = {name: y + level for name, level in lines.items()}
        for name, level in place.items():
            draw.pin(f"{name}{index}", "met1", 0, level - 0.13, WIDTH, level + 0.13)
        y += height

    top, height = precharge(library)
    cell.add(gdstk.Reference(top, (0, y)))
    draw.pin("precharge_n", "met1", 0, y + 0.19, WIDTH, y + 0.45)
    y += height
    for name in ("vss", "vdd", "rbl"):
        x = TRACK[name]
        draw.pin(name, "met2", x - TRACK_WIDTH / 2, y - 0.5, x + TRACK_WIDTH / 2, y)

    library.add(cell)
    return cell


def main():
    output = pathlib.Path(sys.argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library()
    column(library)
    library.write_gds(output)


if __name__ == "__main__":
    main()
