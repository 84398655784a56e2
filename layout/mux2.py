import os

import pya

GDS = os.environ.get("MUX2_GDS", "build/layout/mcml_mux2.gds")
PNG = os.environ.get("MUX2_PNG", "")

LAYER = {
    "active": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
    "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "psd": (14, 0), "extblock": (111, 0),
}
TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}
METALS = ["m1", "m2", "m3", "m4", "m5"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("mcml_mux2")
variants = {}


def dbu(value):
    return int(round(value * 1000))


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    top.shapes(layout.layer(*LAYER[layer])).insert(pya.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2)))


def hwire(layer, x1, x2, y, width):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def label(layer, x, y, text):
    top.shapes(layout.layer(*TEXT[layer])).insert(pya.Text(text, pya.Trans(pya.Point(dbu(x), dbu(y)))))


def place(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(name, "SG13_dev", dict(params))
    top.insert(pya.CellInstArray(variants[key].cell_index(), pya.Trans(pya.Point(dbu(x), dbu(y)))))


def via(level, x, y):
    """One via between metal level and level + 1, with 0.05 um of each metal around it."""
    lower, upper = METALS[level - 1], METALS[level]
    box("v%d" % level, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(lower, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(upper, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)
    for level in range(low + 1, high):
        box(METALS[level - 1], x - 0.27, y - 0.145, x + 0.27, y + 0.145)


# rows, in um from the cell's bottom edge
VSS_STRAP = (0.0, 2.0)
TAIL_Y, TAIL_W = 3.0, 4.0
TAIL_TRACK = 6.2
CLOCK_Y = 9.0
CLOCK_TRACKS = [9.5, 11.0, 12.5]
CLOCK_GATES = [13.9, 15.5]
DATA_Y = 16.0
DATA_TRACKS = [16.5, 17.5, 18.5, 19.5]
DATA_GATES = [21.0, 21.7, 22.4, 23.1]
LOW_LANES = [26.0, 25.3, 24.6, 23.9]
BAND_Y = 27.2
HIGH_LANES = [47.0, 47.7, 48.4, 49.1]
PMOS_Y = 50.0
PMOS_TRACKS = [50.5, 51.3, 52.1]
VDD_STRAP = (57.6, 59.6)
CAP_Y = 28.1
ISLAND_Y = 25.0

# global Metal4 lines
M4 = {"VBN": 4.0, "q1_p": 5.7, "m2_p": 5.7, "q2_p": 7.8, "ckp": 9.9, "ckn": 12.1, "q2_n": 14.2,
      "q1_n": 16.3, "m2_n": 16.3, "D1_P": 18.4, "D2_P": 18.4, "D1_N": 20.5, "D2_N": 20.5,
      "VSS": 36.0, "HALF": 56.8}

SUPPLIES = ("VDD", "VSS")


def gate_head(poly, y_top, length):
    half = max(0.15, length / 2)
    box("poly", poly - length / 2, y_top, poly + length / 2, y_top + 0.5)
    box("poly", poly - half, y_top + 0.2, poly + half, y_top + 0.5)
    box("cont", poly - 0.08, y_top + 0.27, poly + 0.08, y_top + 0.43)
    box("m1", poly - 0.13, y_top + 0.22, poly + 0.13, y_top + 0.48)


def mos(x, y0, width, length, fingers, pmos=False, join=True):
    """A multi-finger device with a contacted head on every finger, the heads joined in Metal1."""
    model = "sg13_lv_pmos" if pmos else "sg13_lv_nmos"
    place("pmos" if pmos else "nmos", x, y0, w="%gu" % (width * fingers), l="%gu" % length, ng=fingers, model=model)
    pitch = length + 0.38
    heads = [x + 0.34 + length / 2 + index * pitch for index in range(fingers)]
    for poly in heads:
        gate_head(poly, y0 + width, length)
    if join:
        hwire("m1", heads[0] - 0.13, heads[-1] + 0.13, y0 + width + 0.35, 0.26)
    return heads


class Block:
    def __init__(self, name, x0, flip=False):
        self.name, self.x0, self.flip = name, x0, flip
        self.points = {}    # net -> [(y, x_lo, x_hi, layer)] to reach from its riser
        self.riser = {}
        self.right = x0
        self.wide = set()
        self.low_lanes, self.high_lanes, self.margin = LOW_LANES, HIGH_LANES, 0.6

    def reach(self, net, y, x_lo, x_hi, layer="m2"):
        self.points.setdefault(net, []).append((y, x_lo, x_hi, layer))

    def mos_row(self, devices, y0, width, tracks, gates, pmos=False, gate_bar=False):
        """Multi-finger devices side by side: (source net, gate net, drain net, fingers), each finger width um wide."""
        width_all = sum(fingers * 0.51 + 0.30 for *_, fingers in devices) + 0.36 * (len(devices) - 1)
        if self.flip:
            devices = devices[::-1]
        x = start = snap(self.right - width_all) if self.flip else self.x0
        strips, pads = {}, {}
        for source, gate, drain, fingers in devices:
            heads = mos(x, y0, width, 0.13, fingers, pmos)
            for index in range(fingers + 1):
                strips.setdefault(drain if index % 2 else source, []).append(x + 0.15 + index * 0.51)
            pads.setdefault(gate, []).append(heads)
            end = x + fingers * 0.51 + 0.30
            self.right = max(self.right, end)
            x = end + 0.36
        for net, xs in strips.items():
            for sx in xs:
                via(1, sx, tracks[net])
            self.reach(net, tracks[net], min(xs), max(xs))
        y = y0 + width + 0.35
        for net, groups in pads.items():
            if gate_bar:
                self.reach(net, y, groups[0][0], groups[-1][-1], "m1")
                hwire("m1", groups[0][0] - 0.13, groups[-1][-1] + 0.13, y, 0.26)
                continue
            for heads in groups:
                middle = heads[len(heads) // 2]
                vwire("m1", middle, y - 0.13, gates[net] + 0.145, 0.29)
                via(1, middle, gates[net])
            self.reach(net, gates[net], groups[0][len(groups[0]) // 2], groups[-1][len(groups[-1]) // 2])
        if pmos:
            box("psd", start - 0.18, y0 - 0.3, x - 0.36 + 0.18, y0 + width + 0.6)

    def plan(self, columns, segments, tail_count):
        """The block's width, its riser columns and its resistor band, mirrored when the block is flipped."""
        band = sum(width + 0.3 for width, *_ in segments) - 0.3
        self.tail_count = tail_count
        self.right = self.x0 + max(band, len(columns) + 0.6, (tail_count + 2) * 0.88 + 0.3)
        place_at = (lambda offset: self.right - offset) if self.flip else (lambda offset: self.x0 + offset)
        for index, net in enumerate(columns):
            if net:
                self.riser[net] = snap(place_at(1.0 + index))
        offset = 0.0
        low, high = {}, {}
        for width, length, bottom, top_net in segments:
            x = snap(place_at(offset + width) if self.flip else place_at(offset))
            place("rsil", x, BAND_Y, w="%gu" % width, l="%gu" % snap(length))
            centre = x + width / 2
            low.setdefault(bottom, []).append((centre, BAND_Y, width))
            high.setdefault(top_net, []).append((centre, BAND_Y + snap(length), width))
            offset += width + 0.3
        left = self.right - band if self.flip else self.x0
        box("extblock", left - 0.18, BAND_Y - 0.53, left + band + 0.18, BAND_Y + 20.0)
        self.low_pins, self.high_pins = low, high

    def band_lanes(self):
        for pins, lanes, downward in ((self.low_pins, self.low_lanes, True), (self.high_pins, self.high_lanes, False)):
            taken = [[] for _ in lanes]
            for net, items in sorted(pins.items(), key=lambda item: self.span(item[0], item[1])[0]):
                lo, hi = self.span(net, items)
                lane = next(i for i, used in enumerate(taken)
                            if all(hi + self.margin < a or lo - self.margin > b for a, b in used))
                taken[lane].append((lo, hi))
                y = lanes[lane]
                for centre, head, width in items:
                    offsets = (-0.25, 0.25) if width >= 1.0 else (0.0,)
                    if downward:
                        vwire("m1", centre, y - 0.145, head - 0.07, 0.29 + 0.61 * (width >= 1.0))
                    else:
                        vwire("m1", centre, head + 0.07, y + 0.145, 0.29 + 0.61 * (width >= 1.0))
                    for dx in offsets:
                        via(1, centre + dx, y)
                if len(items) > 1 or net in self.riser:
                    wide = net in self.wide
                    hwire("m2", lo - 0.4 * wide, hi + 0.4 * wide, y, 0.6 if wide else 0.3)
                if net in self.riser:
                    self.reach(net, y, lo, hi)

    def span(self, net, items):
        xs = [item[0] for item in items]
        if net in self.riser:
            xs.append(self.riser[net])
        return min(xs), max(xs)

    def finish(self, extra):
        """Risers on Metal3 from every point of a net to its Metal4 line or the cell's edges."""
        for net, x in self.riser.items():
            supply, wide = net in SUPPLIES, net in SUPPLIES or net in self.wide
            spread = (-0.41, 0.0, 0.41) if supply else (-0.205, 0.205) if wide else (0.0,)
            reach = 0.6 if supply else 0.35 if wide else 0.0
            ys = []
            for y, lo, hi, layer in self.points.get(net, []):
                if layer == "m1":
                    hwire("m1", min(lo, x), max(hi, x), y, 0.26)
                    stack(x, y, 1, 3)
                else:
                    hwire("m2", min(lo, x - reach), max(hi, x + reach), y, 0.6 if wide else 0.3)
                    for dx in spread:
                        via(2, x + dx, y)
                ys.append(y)
            for y, level in extra.get(net, []):
                ys.append(y)
                if level == 4 and y == ISLAND_Y:
                    continue
                for dx in spread:
                    if level == 4:
                        via(3, x + dx, y)
                    elif level == 2:
                        via(2, x + dx, y)
            if len(ys) > 1:
                vwire("m3", x, min(ys) - 0.145, max(ys) + 0.145, 2 * reach if wide else 0.3)

    def cap(self, size, gate_net):
        centre = (self.x0 + self.right) / 2
        place("cmim", centre - size / 2, CAP_Y, w="%gu" % size, l="%gu" % size)
        x = self.riser[gate_net]
        assert abs(x - centre) < size / 2 - 1.0, (self.name, x, centre)
        box("tm1", x - 0.82, ISLAND_Y - 0.7, x + 0.82, CAP_Y + 1.0)
        box("tv1", x - 0.21, ISLAND_Y - 0.21, x + 0.21, ISLAND_Y + 0.21)
        box("m5", x - 0.4, ISLAND_Y - 0.4, x + 0.4, ISLAND_Y + 0.4)
        stack(x, ISLAND_Y, 3, 5)
        for step in range(-2, 3):
            via(4, snap(centre + step * size / 6), M4["VSS"])


def tail_row(blocks):
    """Each block's tail as one array under its centre, with a shorted dummy finger at both ends."""
    pitch = 0.88
    for block in blocks:
        fingers = block.tail_count + 2
        x = snap((block.x0 + block.right) / 2 - (fingers * pitch + 0.30) / 2)
        heads = mos(x, TAIL_Y, TAIL_W, 0.5, fingers, join=False)
        strips = [x + 0.15 + index * pitch for index in range(fingers + 1)]
        for index, sx in enumerate(strips):
            if index in (0, fingers) or index % 2:
                vwire("m1", sx, VSS_STRAP[1] - 0.1, TAIL_Y + 0.3, 0.16)
            else:
                via(1, sx, TAIL_TRACK)
        edge = TAIL_Y + TAIL_W
        box("m1", strips[0] - 0.08, edge - 0.3, heads[0] + 0.13, edge + 0.48)
        box("m1", heads[-1] - 0.13, edge - 0.3, strips[-1] + 0.08, edge + 0.48)
        hwire("m1", heads[1] - 0.13, heads[-2] + 0.13, edge + 0.35, 0.26)
        tail_net, gate_net = block.tail_nets
        block.reach(tail_net, TAIL_TRACK, strips[2], strips[-3])
        block.reach(gate_net, edge + 0.35, heads[1], heads[-2], "m1")
        for net in block.tail_nets:
            assert strips[1] < block.riser[net] < strips[-2], (block.name, net)


def common_centroid(a, b, fingers):
    """A matched pair as A B B A, each device in two halves (with an odd count the halves differ by one finger)."""
    big, small = (fingers + 1) // 2, fingers // 2
    return [a + (big,), b + (small,), b + (big,), a + (small,)]


def chain(nodes, length, width, start_low):
    """Series segments from nodes[0] to nodes[-1], turning at alternate ends."""
    segments = []
    low = start_low
    for a, b in zip(nodes, nodes[1:]):
        segments.append((width, length, a, b) if low else (width, length, b, a))
        low = not low
    return segments


def single(start, end, count, length, width, tag, start_low):
    nodes = [start] + ["%s%d" % (tag, i) for i in range(1, count)] + [end]
    return chain(nodes, length, width, start_low)


def matched(starts, ends, count, length, width, tag, start_low):
    """Two matched series resistors, their segments interleaved p, n, p, n."""
    sides = [single(start, end, count, length, width, tag + side, start_low)
             for side, start, end in zip("pn", starts, ends)]
    return [segment for pair in zip(*sides) for segment in pair]


def local(name, *nets):
    return [name + ":" + net for net in nets]


def latch(name, x0, d, ck, q, flip=False, outer=1):
    """mcml_latch at 8 units: d, ck and q are (p, n) net pairs of the cell; ck[outer] taps the spine's end."""
    block = Block(name, x0, flip)
    tt, sd, sh, gt, midp, midn = local(name, "tt", "sd", "sh", "gt", "midp", "midn")
    qp, qn = q
    segments = single("VBN", gt, 4, 73.0 / 4 + 1.337 / 4 - 1.337, 0.5, name + "g", True)
    segments += matched(("VDD", "VDD"), (midp, midn), 6, 109.737 / 6 - 1.337, 0.5, name + "s", False)
    segments += matched((midp, midn), (qp, qn), 5, 92.537 / 5 - 1.337, 0.5, name + "m", False)
    block.plan(["VSS", "VBN", ck[1 - outer], "VDD", sd, d[0], tt, gt, ck[outer], d[1], sh, midp, midn, qp, "HALF", qn], segments, 8)
    block.tail_nets = (tt, gt)
    block.mos_row(common_centroid((tt, ck[0], sd), (tt, ck[1], sh), 7),
                  CLOCK_Y, 4.0, {sd: CLOCK_TRACKS[0], tt: CLOCK_TRACKS[1], sh: CLOCK_TRACKS[2]},
                  {ck[0]: CLOCK_GATES[0], ck[1]: CLOCK_GATES[1]})
    block.mos_row([(sh, qp, qn, 1), (sh, qn, qp, 1)] + common_centroid((sd, d[0], qn), (sd, d[1], qp), 5) + [(sh, qn, qp, 1), (sh, qp, qn, 1)],
                  DATA_Y, 4.0, {qn: DATA_TRACKS[0], sd: DATA_TRACKS[1], sh: DATA_TRACKS[2], qp: DATA_TRACKS[3]},
                  {qp: DATA_GATES[0], d[0]: DATA_GATES[1], d[1]: DATA_GATES[2], qn: DATA_GATES[3]})
    block.mos_row(common_centroid(("VDD", "HALF", midp), ("VDD", "HALF", midn), 4),
                  PMOS_Y, 4.0, {"VDD": PMOS_TRACKS[0], midp: PMOS_TRACKS[1], midn: PMOS_TRACKS[2]}, {},
                  pmos=True, gate_bar=True)
    block.band_lanes()
    block.cap_size = 17.0
    return block


def selector(name, x0, flip=False):
    block = Block(name, x0, flip)
    gt, midp, midn, sa, sb = local(name, "gt", "midp", "midn", "sa", "sb")
    st = "st"
    segments = single("VBN", gt, 4, 73.0 / 4 + 1.337 / 4 - 1.337, 0.5, name + "g", True)
    segments += matched(("VDD", "VDD"), (midp, midn), 4, 74.537 / 4 - 1.337, 0.5, name + "s", False)
    segments += matched((midp, midn), ("Y_P", "Y_N"), 3, 61.637 / 3 - 1.337, 0.5, name + "m", False)
    block.plan(["VSS", "VBN", "q1_p", "VDD", "ckp", sa, st, gt, "q2_p", midp, "ckn", "q1_n", sb, "Y_P", midn, "Y_N", "q2_n", "HALF"],
               segments, 12)
    block.tail_nets = (st, gt)
    block.mos_row(common_centroid((st, "ckp", sa), (st, "ckn", sb), 10),
                  CLOCK_Y, 4.0, {sa: CLOCK_TRACKS[0], st: CLOCK_TRACKS[1], sb: CLOCK_TRACKS[2]},
                  {"ckp": CLOCK_GATES[0], "ckn": CLOCK_GATES[1]})
    block.mos_row(common_centroid((sa, "q1_p", "Y_N"), (sa, "q1_n", "Y_P"), 4) + common_centroid((sb, "q2_p", "Y_N"), (sb, "q2_n", "Y_P"), 4),
                  DATA_Y, 4.0, {"Y_N": DATA_TRACKS[0], sa: DATA_TRACKS[1], sb: DATA_TRACKS[2], "Y_P": DATA_TRACKS[3]},
                  {"q1_p": DATA_GATES[0], "q2_p": DATA_GATES[1], "q1_n": DATA_GATES[2], "q2_n": DATA_GATES[3]})
    block.mos_row(common_centroid(("VDD", "HALF", midp), ("VDD", "HALF", midn), 6),
                  PMOS_Y, 4.0, {"VDD": PMOS_TRACKS[0], midp: PMOS_TRACKS[1], midn: PMOS_TRACKS[2]}, {},
                  pmos=True, gate_bar=True)
    block.band_lanes()
    block.cap_size = 14.0
    return block


def clock_buffer(name, x0, units=16):
    block = Block(name, x0)
    st, gt, cmid, ctop, midp, midn = local(name, "st", "gt", "cmid", "ctop", "midp", "midn")
    k = 24 / units
    segments = single("VBN", gt, 4, 73.0 / 4 + 1.337 / 4 - 1.337, 0.5, name + "g", True)
    segments += single("VDD", cmid, 2, 17.937 * k / 2 - 1.337, 0.5, name + "c", False)
    segments += single(cmid, ctop, 2, 0.99 * (10.337 * k - 0.06 / (units * 50e-6 * 13.46)) - 1.30, 1.0, name + "t", False)
    segments += matched((ctop, ctop), (midp, midn), 2, 25.337 * k / 2 - 1.337, 0.5, name + "s", False)
    segments += matched((midp, midn), ("ckp", "ckn"), 3, 0.66 * 14.837 * k - 1.30, 1.0, name + "m", False)
    block.wide = {net for segment in segments for net in segment[2:] if not net.startswith(name + "g")} - {"VBN", gt} | {st}
    block.plan(["VSS", "VBN", "CK_P", "VDD", None, cmid, st, "ckp", gt, "ckn", midp, midn, ctop, "HALF", "CK_N"], segments, units)
    block.tail_nets = (st, gt)
    block.low_lanes, block.high_lanes, block.margin = [26.0, 25.0, 24.0, 23.0, 22.0], [45.9, 46.9, 47.9, 48.9], 1.2
    block.mos_row(common_centroid((st, "CK_P", "ckn"), (st, "CK_N", "ckp"), 3),
                  CLOCK_Y, 4.0, {"ckp": CLOCK_TRACKS[0], st: CLOCK_TRACKS[1], "ckn": CLOCK_TRACKS[2]},
                  {"CK_P": CLOCK_GATES[0], "CK_N": CLOCK_GATES[1]})
    block.mos_row([(ctop, "HALF", midp, 2), (ctop, "HALF", midn, 2), ("VDD", "HALF", cmid, 2),
                   ("VDD", "HALF", cmid, 2), (ctop, "HALF", midn, 2), (ctop, "HALF", midp, 2)],
                  PMOS_Y, 6.0, {"VDD": 50.5, cmid: 51.5, ctop: 52.5, midp: 53.5, midn: 54.5}, {},
                  pmos=True, gate_bar=True)
    block.band_lanes()
    block.cap_size = 14.0
    return block


def build():
    blocks = []
    l1 = latch("l1", 2.0, ("D1_P", "D1_N"), ("ckn", "ckp"), ("q1_p", "q1_n"), flip=True)
    blocks.append(l1)
    sel = selector("sel", l1.right + 2.5, flip=True)
    blocks.append(sel)
    ck = clock_buffer("ck", sel.right + 2.5)
    blocks.append(ck)
    l2s = latch("l2s", ck.right + 2.5, ("m2_p", "m2_n"), ("ckp", "ckn"), ("q2_p", "q2_n"))
    blocks.append(l2s)
    l2m = latch("l2m", l2s.right + 2.5, ("D2_P", "D2_N"), ("ckn", "ckp"), ("m2_p", "m2_n"), outer=0)
    blocks.append(l2m)
    width = l2m.right + 2.0

    # tails, supplies and ties
    tail_row(blocks)
    box("m1", 0.0, VSS_STRAP[0], width, VSS_STRAP[1])
    box("m2", 0.0, VSS_STRAP[0], width, VSS_STRAP[1])
    box("m4", 0.0, VSS_STRAP[0], width, VSS_STRAP[1])
    for layer in ("m1", "m2", "m3", "m4"):
        box(layer, 0.0, VDD_STRAP[0], width, VDD_STRAP[1])
    box("nwell", 0.0, PMOS_Y - 0.6, width, VDD_STRAP[1] + 0.1)
    tie = 1.0
    while tie + 1.0 < width - 0.5:
        place("ptap1", tie, 0.5, w="1u", l="1u")
        place("ntap1", tie, 58.1, w="1u", l="1u")
        tie += 3.2
    step = 0.6
    x = 0.4
    while x < width - 0.4:
        for y in (0.5, 1.5):
            via(1, x, y)
        for y in (58.1, 59.1):
            for level in (1, 2, 3):
                via(level, x, y)
        x += step

    # risers and the lines between blocks
    edge = {"CK_P": 0.3, "CK_N": 0.3, "Y_P": 0.3, "Y_N": 0.3}
    for block in blocks:
        extra = {}
        for net in block.riser:
            bare = net.split(":")[-1]
            if net in M4:
                extra.setdefault(net, []).append((M4[net], 4))
            if net == "VSS":
                extra[net] += [(1.0, 2), (1.0, 4)]
            if net == "VDD":
                extra.setdefault(net, []).append((58.6, 2))
            if net in edge:
                extra.setdefault(net, []).append((edge[net], 3))
            if bare == "gt":
                extra.setdefault(net, []).append((ISLAND_Y, 4))
        block.finish(extra)
        block.cap(block.cap_size, block.name + ":gt")
    reach = {}
    for block in blocks:
        for net, x in block.riser.items():
            if net in M4:
                reach.setdefault(net, []).append(x)
    for net in ("VBN", "HALF", "D1_P", "D1_N"):
        reach[net].append(0.2)
    for net in ("D2_P", "D2_N"):
        reach[net].append(width - 0.2)
    reach["VSS"] += [0.2, width - 0.2]
    for net, xs in reach.items():
        hwire("m4", min(xs) - 0.145, max(xs) + 0.145, M4[net], 0.5 if net == "VSS" else 0.3)

    # labels
    label("m2", 1.0, 1.0, "VSS")
    label("m2", 1.0, 58.6, "VDD")
    for net in ("VBN", "HALF", "D1_P", "D1_N"):
        label("m4", 0.3, M4[net], net)
    for net in ("D2_P", "D2_N"):
        label("m4", width - 0.3, M4[net], net)
    for net in ("CK_P", "CK_N"):
        label("m3", ck.riser[net], 0.4, net)
    for net in ("Y_P", "Y_N"):
        label("m3", sel.riser[net], 0.4, net)
    for net in ("ckp", "ckn", "q1_p", "q1_n", "q2_p", "q2_n", "m2_p", "m2_n"):
        label("m4", reach[net][0], M4[net], net)
    label("m2", sel.riser["st"], TAIL_TRACK, "st")
    return width


width = build()
os.makedirs(os.path.dirname(GDS) or ".", exist_ok=True)
layout.write(GDS)
bbox = top.dbbox()
print("mcml_mux2: %.2f x %.2f um, %.0f um2" % (bbox.width(), bbox.height(), bbox.width() * bbox.height()))

if PNG:
    # the pcells' own layers hide the wiring, so the picture shows the drawing layers that matter
    view = pya.LayoutView()
    view.load_layout(GDS, False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    shown = {LAYER[name] for name in ("active", "poly", "m1", "m2", "m3", "m4", "nwell")} | {(24, 0), (36, 0)}
    item = view.begin_layers()
    while not item.at_end():
        props = item.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        if (props.source_layer, props.source_datatype) == (36, 0):
            props.dither_pattern = 1
            props.width = 2
        view.set_layer_properties(item, props)
        item.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(PNG, 1400, 760)
