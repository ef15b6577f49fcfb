# ----------------------------------------------------------------------
# vco_core.py    layout of the drawn VCO core
# ----------------------------------------------------------------------

import os

from kit import M1, M2, M3, M4, M5, METALS, TM1, TM2, VIAS, pya, snap

# ======================================================================
# Sizes, equal to circuit/vco_core.sp
# ======================================================================
# XM stands for XM1 and XM2, XVAR for both varactors, and the bank's
# small devices for those of every bit.
# name        model   W (um)  L (um)  fingers

MOS = {
    "XM":     ("nmos",  240,    0.13,   24),
    "XMfix":  ("nmos",   52,    0.25,    8),
    "XMfixl": ("nmos",   13,    1.0,     2),
    "XMfix2": ("nmos",   12,    0.25,    2),
    "XMfixl2": ("nmos",   3,    1.0,     1),
    "XMen2":  ("nmos",   12,    0.13,    2),
    "XMfix1": ("nmos",    4,    0.25,    1),
    "XMfixl1": ("nmos",   2,    2.0,     1),
    "XMen1":  ("nmos",    4,    0.13,    1),
    "XMfix0": ("nmos",    4,    0.25,    1),
    "XMfixl0": ("nmos",   2,    2.0,     1),
    "XMen0":  ("nmos",    4,    0.13,    1),
    "XMreg":  ("nmos",   60,    2.0,     6),
    "XVAR":   ("nmos",  200,    0.2,    40),
    "XSW0":   ("nmos",   28,    0.13,    4),
    "XSW1":   ("nmos",   56,    0.13,    8),
    "XSW2":   ("nmos",  112,    0.13,   16),
    "XINVN":  ("nmos",    1,    0.13,    1),
    "XINVP":  ("pmos",    0.6,  0.13,    1),
    "XDOWN":  ("nmos",    0.3,  0.13,    1),
    "XUP":    ("pmos",    0.15, 1.5,     1),
}

# name        W (um)  L (um)  units a side
MIM = {
    "XCAP0":  (8.05,  8.05,   1),
    "XCAP1":  (8.05,  8.05,   2),
    "XCAP2":  (8.05,  8.05,   4),
    "XCM":    (16.43, 16.43,  1),
}

# common-mode damping resistor, rsil
RCM = (2.0, 10.0)          # W, L (um)

PAIR_PARTS = 4          # instances per pair device, ABBA in two rows
OUTPUT = "build/layout/vco_core.gds"

# ======================================================================
# Layers and rules
# ======================================================================

ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("vco_core")


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(box)
    return box


def metal(level, x1, y1, x2, y2):
    return rect(METALS[level], x1, y1, x2, y2)


def fill(layer, box, size, space, ex, ey=None):
    """An array of square cuts inside box, kept ex and ey from its edges."""
    ey = ex if ey is None else ey
    count = []
    for span, edge in ((box.width(), ex), (box.height(), ey)):
        count.append(max(0, int((span - 2 * edge + space) / (size + space) + 1e-6)))
    pitch = size + space
    x0 = box.center().x - (count[0] * pitch - space) / 2
    y0 = box.center().y - (count[1] * pitch - space) / 2
    # Only the origin is snapped: snapping both edges of each cut changed its size (V1.a).
    x0, y0 = snap(x0), snap(y0)
    for i in range(count[0]):
        for j in range(count[1]):
            x, y = snap(x0 + i * pitch), snap(y0 + j * pitch)
            top.shapes(layout.layer(*layer)).insert(pya.DBox(x, y, x + size, y + size))
    return count[0] * count[1]


def vias(level, box, ex=None, ey=None):
    layer, size, space, enclosure = VIAS[level]
    return fill(layer, box, size, space, enclosure if ex is None else ex, ey)


def stack(box, low, high, ex=None, ey=None):
    """Metal on every level from low to high over box, with vias between."""
    for level in range(low, high + 1):
        metal(level, box.left, box.bottom, box.right, box.top)
    for level in range(low, high):
        if not vias(level, box, ex, ey):
            raise ValueError(f"no via {level} fits in {box}")
    return box


def label(level, text, x, y):
    """A net label on the metal's text layer (x/25) with a small pin shape (x/2)."""
    number = METALS[level][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, snap(x), snap(y)))
    rect((number, 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# ======================================================================
# Kit cells
# ======================================================================

def kit_cell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def shapes_of(cell, layer):
    index = layout.layer(*layer)
    found = set()
    for item in cell.begin_shapes_rec(index).each():
        if not item.shape().is_text():
            found.add(item.shape().dbbox().transformed(item.dtrans()))
    return sorted(found, key=lambda box: (box.left, box.bottom))


class Mos:
    """One PCell transistor, placed by the lower left of its Activ."""

    def __init__(self, kind, w, l, ng, x, y, mirror=False):
        cell = kit_cell(kind, {"w": f"{w:.4g}u", "l": f"{l:.4g}u", "ng": ng})
        active = pya.DBox()
        for box in shapes_of(cell, ACTIV):
            active += box
        shift = x + active.right if mirror else x - active.left
        trans = pya.DCplxTrans(1, 180 if mirror else 0, mirror, shift, y - active.bottom)
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        move = lambda box: box.transformed(trans)
        self.active = move(active)
        self.stripes = sorted({move(box) for box in shapes_of(cell, METALS[M1])}, key=lambda b: b.left)
        self.gates = sorted({move(box) for box in shapes_of(cell, POLY)}, key=lambda b: b.left)
        self.channel = pya.DBox(self.active.left, self.gates[0].bottom + 0.18, self.active.right, self.gates[0].top - 0.18)
        self.mirror = mirror
        self.kind = kind

    def stripe(self, index):
        """Stripe index counted from the PCell's source side."""
        return self.stripes[len(self.stripes) - 1 - index] if self.mirror else self.stripes[index]

    def centre(self, index):
        return self.stripe(index).center().x


def gate_bar(dev, side):
    """Poly bar across every gate at one end, contacted to a Metal1 bus."""
    left, right = dev.gates[0].left, dev.gates[-1].right
    if right - left < 0.5:
        # a single short gate is too narrow for a contact row
        left, right = (left + right) / 2 - 0.25, (left + right) / 2 + 0.25
    edge = dev.channel.top if side > 0 else dev.channel.bottom
    near, far = edge + side * 0.15, edge + side * 0.61
    rect(POLY, left, near, right, far)
    contacts = rect(POLY, left, edge + side * 0.31, right, edge + side * 0.47)
    fill(CONT, contacts, 0.16, 0.20, 0.08, 0)
    return metal(M1, left, edge + side * 0.21, right, edge + side * 0.57)


def gate_pad(dev, gate, y, via=True):
    """Poly from a single gate to a contacted pad centred at y, with Metal1 and Via1 on it."""
    g = dev.gates[gate]
    xc = g.center().x
    edge = g.top if y > g.top else g.bottom
    rect(POLY, g.left, edge, g.right, y)
    rect(POLY, xc - 0.16, y - 0.16, xc + 0.16, y + 0.16)
    rect(CONT, xc - 0.08, y - 0.08, xc + 0.08, y + 0.08)
    metal(M1, xc - 0.16, y - 0.16, xc + 0.16, y + 0.16)
    if via:
        rect(VIAS[0][0], xc - 0.095, y - 0.095, xc + 0.095, y + 0.095)
    return xc


def stripes_up(dev, indices, span=None):
    """Metal2 over source and drain stripes (whole, or over span only), through a column of Via1."""
    bottom, top_ = span if span else (dev.channel.bottom, dev.channel.top)
    for index in indices:
        xc = dev.centre(index)
        metal(M1, xc - 0.125, bottom, xc + 0.125, top_)
        strip = metal(M2, xc - 0.125, bottom + 0.05, xc + 0.125, top_ - 0.05)
        vias(0, strip, 0.03, 0.05)


def taps(dev, indices, box):
    """Via2 from the chosen Metal2 stripes onto a Metal3 bar."""
    for index in indices:
        xc = dev.centre(index)
        vias(1, pya.DBox(xc - 0.125, box.bottom, xc + 0.125, box.top), 0.03, 0.05)


def stub(dev, index, y):
    """Metal1 from a stripe down to a Metal2 track centred at y, with Via1."""
    xc = dev.centre(index)
    s = dev.stripe(index)
    metal(M1, xc - 0.08, y, xc + 0.08, s.top)
    metal(M1, xc - 0.145, y - 0.15, xc + 0.145, y + 0.15)
    rect(VIAS[0][0], xc - 0.095, y - 0.095, xc + 0.095, y + 0.095)
    return xc


def ptap(x1, y1, x2, y2):
    cell = kit_cell("ptap1", {"w": f"{snap(x2 - x1):.4g}u", "l": f"{snap(y2 - y1):.4g}u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x1), snap(y1))))
    return metal(M1, x1, y1, x2, y2)


def ntap(x, y):
    cell = kit_cell("ntap1", {"w": "1u", "l": "1u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))
    return pya.DBox(x, y, x + 1, y + 1)


def cmim(w, l, x, y):
    """A MIM placed by the lower left of its MIM layer; returns its top plate."""
    cell = kit_cell("cmim", {"w": f"{w:.4g}u", "l": f"{l:.4g}u"})
    trans = pya.DTrans(snap(x), snap(y))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return shapes_of(cell, METALS[TM1])[0].transformed(trans)


def width_of(kind, w, l, ng):
    active = pya.DBox()
    for box in shapes_of(kit_cell(kind, {"w": f"{w:.4g}u", "l": f"{l:.4g}u", "ng": ng}), ACTIV):
        active += box
    return active.width()


def split(name, parts=1):
    """Finger width and count of one of parts equal instances of a device."""
    kind, w, l, ng = MOS[name]
    if ng % parts:
        raise ValueError(f"{name}: {ng} fingers do not split into {parts}")
    return kind, w / parts, l, ng // parts


def bands(y0, height, count, space=0.3, margin=0.1):
    """Equal Metal3 bands across a channel, from the bottom up."""
    size = (height - 2 * margin - (count - 1) * space) / count
    return [(snap(y0 + margin + i * (size + space)), snap(y0 + margin + i * (size + space) + size)) for i in range(count)]


# ======================================================================
# Floorplan
# ======================================================================
# Every x is measured from the core's vertical axis: tankp on the left,
# tankn on the right.

TRUNK = (7.0, 13.0)        # |x| of the TopMetal2 trunks
TAIL_X = 13.6              # |x| of the Metal4 tail straps
LEG_X = 15.0               # |x| of the tail legs' inner edges
STRIP = 1.0                # height of the substrate-tie strips
CLEAR = 1.0                # strip to the nearest gate bar
ROW_GAP = 1.8              # channel to channel between device rows
GAP = 0.6                  # Activ to Activ between pair instances

nets = {}                  # label positions: net -> (level, x, y)
strips = []                # y ranges of the substrate-tie strips

# ======================================================================
# Cross-coupled pair, dummies and tail legs
# ======================================================================

kind, w_part, l_pair, ng_part = split("XM", PAIR_PARTS)
w_dummy = w_part / ng_part
part_width = width_of(kind, w_part, l_pair, ng_part)
dummy_width = width_of(kind, w_dummy, l_pair, 1)
row_width = 2 * dummy_width + PAIR_PARTS * part_width + (PAIR_PARTS + 1) * GAP

strips.append(0.0)
y_pair = STRIP + CLEAR
rows = [(y_pair, "BAAB", ("tail", "tankp", "tankn")),
        (y_pair + w_dummy + ROW_GAP, "ABBA", ("tail", "tankn", "tankp"))]
drain = {"A": "tankp", "B": "tankn"}
gate = {"A": "tankn", "B": "tankp"}
band_of = {}

for y0, order, names in rows:
    levels = dict(zip(names, bands(y0, w_dummy, 3)))
    x = -row_width / 2
    dummies = []
    for letter in "D" + order + "D":
        if letter == "D":
            dev = Mos(kind, w_dummy, l_pair, 1, x, y0)
            dummies.append(dev)
            x += dummy_width + GAP
            continue
        dev = Mos(kind, w_part, l_pair, ng_part, x, y0)
        x += part_width + GAP
        # Metal2 only under each stripe's own band, to keep the drain to tail coupling low
        count = len(dev.stripes)
        d = levels[drain[letter]]
        stripes_up(dev, range(0, count, 2), (levels["tail"][0] - 0.05, levels["tail"][1] + 0.05))
        stripes_up(dev, range(1, count, 2), (d[0] - 0.05, d[1] + 0.05))
        taps(dev, range(0, count, 2), pya.DBox(dev.active.left, levels["tail"][0], dev.active.right, levels["tail"][1]))
        taps(dev, range(1, count, 2), pya.DBox(dev.active.left, d[0], dev.active.right, d[1]))

        # gate strap, both gate bars to the other side's drain band
        xs = dev.active.center().x
        buses = [gate_bar(dev, side) for side in (1, -1)]
        for bar in buses:
            stack(pya.DBox(xs - 0.3, bar.bottom, xs + 0.3, bar.top), M1, M4)
        strap = metal(M4, xs - 0.3, buses[1].bottom, xs + 0.3, buses[0].top)
        g = levels[gate[letter]]
        vias(2, pya.DBox(strap.left, g[0], strap.right, g[1]))

    # dummies: gate, drain and source to vss on an outer Metal1 strap
    for dev, side in ((dummies[0], -1), (dummies[1], 1)):
        ch = dev.channel
        for stripe in dev.stripes:
            metal(M1, stripe.left, ch.bottom - 0.6, stripe.right, ch.bottom)
        xc = gate_pad(dev, 0, ch.top + 0.46, via=False)
        outer = dev.active.right + 0.5 if side > 0 else dev.active.left - 0.5
        far = dev.stripes[-1].right if side < 0 else dev.stripes[0].left
        metal(M1, outer, ch.bottom - 0.6, far, ch.bottom - 0.3)
        metal(M1, outer, ch.top + 0.30, xc, ch.top + 0.62)
        metal(M1, outer, 0.0, outer + 0.3 * side, ch.top + 0.62)

    # drain bands to the trunks, tail bands to the tail straps
    for net, side in (("tankp", -1), ("tankn", 1)):
        y1, y2 = levels[net]
        metal(M3, side * (TRUNK[1] - 0.5), y1, -side * row_width / 2, y2)
        stack(pya.DBox(side * (TRUNK[1] - 0.5), y1, side * (TRUNK[0] + 0.5), y2), M3, TM2)
    y1, y2 = levels["tail"]
    metal(M3, -TAIL_X - 0.6, y1, TAIL_X + 0.6, y2)
    band_of[y0] = levels

nets["tail"] = (M3, 0.0, rows[0][0] + 0.1 + 0.5)
pair_top = rows[1][0] + w_dummy

# fixed leg, a self-cascode: XMfix over XMfixl
kind, w_fl, l_fl, ng_fl = split("XMfixl")
kind, w_fx, l_fx, ng_fx = split("XMfix")
lower = Mos(kind, w_fl, l_fl, ng_fl, -LEG_X - width_of(kind, w_fl, l_fl, ng_fl), y_pair)
upper = Mos(kind, w_fx, l_fx, ng_fx, -LEG_X - width_of(kind, w_fx, l_fx, ng_fx), y_pair + w_fl / ng_fl + ROW_GAP)
outer = min(lower.active.left, upper.active.left) - 0.9

for dev, names in ((upper, ("fixmid", "tail")), (lower, ("vss", "fixmid"))):
    count = len(dev.stripes)
    stripes_up(dev, range(count))
    low, high = bands(dev.channel.bottom, dev.channel.height(), 2)
    source = metal(M3, outer if names[0] == "fixmid" else dev.active.left, low[0], dev.active.right, low[1])
    taps(dev, range(0, count, 2), source)
    right = -TAIL_X + 0.6 if names[1] == "tail" else dev.active.right
    left = outer if names[1] == "fixmid" else dev.active.left
    taps(dev, range(1, count, 2), metal(M3, left, high[0], right, high[1]))
    for side in (1, -1):
        bar = gate_bar(dev, side)
        metal(M1, bar.left, bar.bottom, -LEG_X + 0.6, bar.top)
    if names[0] == "vss":
        xc = dev.active.center().x
        metal(M3, xc - 0.5, 0.0, xc + 0.5, low[1])
        stack(pya.DBox(xc - 0.5, 0.0, xc + 0.5, STRIP), M1, M3)

metal(M1, -LEG_X + 0.3, lower.channel.bottom - 0.57, -LEG_X + 0.6, upper.channel.top + 0.57)
nets["biasn"] = (M1, -LEG_X + 0.45, upper.channel.center().y)
fix_low = bands(lower.channel.bottom, lower.channel.height(), 2)[1]
fix_high = bands(upper.channel.bottom, upper.channel.height(), 2)[0]
metal(M3, outer, fix_low[0], outer + 0.6, fix_high[1])
tail_high = bands(upper.channel.bottom, upper.channel.height(), 2)[1]

# switched units of the fixed leg, one column a bank bit: switch, lower and
# upper from the bottom up, left of the fixed leg
COLUMN_GAP = 1.2
BIAS_BUS = pair_top - 1.8  # bottom of the Metal4 biasn bus over the columns

switched = {}              # bit -> gate stack of its switch, for the band route
tail_bars = []
edge = outer - COLUMN_GAP
for bit in (2, 1, 0):
    parts = {}
    for name in ("XMen", "XMfixl", "XMfix"):
        parts[name] = split(f"{name}{bit}")
    right = edge - 1.0
    y0 = y_pair
    devices = {}
    for name in ("XMen", "XMfixl", "XMfix"):
        kind, w, l, ng = parts[name]
        devices[name] = Mos(kind, w, l, ng, right - width_of(kind, w, l, ng), y0)
        y0 += w / ng + ROW_GAP
    sw, low_dev, up_dev = devices["XMen"], devices["XMfixl"], devices["XMfix"]
    left = min(dev.active.left for dev in devices.values())
    band = {}
    for name, dev in devices.items():
        count = len(dev.stripes)
        stripes_up(dev, range(count))
        band[name] = bands(dev.channel.bottom, dev.channel.height(), 2)

    # source and drain bands, joined beside the column
    (sw_low, sw_high), (lo_low, lo_high), (up_low, up_high) = band["XMen"], band["XMfixl"], band["XMfix"]
    join_left, join_right = left - 0.9, right + 0.4
    taps(sw, range(0, len(sw.stripes), 2), metal(M3, sw.active.left, sw_low[0], sw.active.right, sw_low[1]))
    taps(sw, range(1, len(sw.stripes), 2), metal(M3, join_left, sw_high[0], sw.active.right, sw_high[1]))
    taps(low_dev, range(0, len(low_dev.stripes), 2), metal(M3, join_left, lo_low[0], low_dev.active.right, lo_low[1]))
    taps(low_dev, range(1, len(low_dev.stripes), 2), metal(M3, low_dev.active.left, lo_high[0], join_right + 0.6, lo_high[1]))
    taps(up_dev, range(0, len(up_dev.stripes), 2), metal(M3, up_dev.active.left, up_low[0], join_right + 0.6, up_low[1]))
    tail = metal(M3, up_dev.active.left, up_high[0], up_dev.active.right, up_high[1])
    taps(up_dev, range(1, len(up_dev.stripes), 2), tail)
    metal(M3, join_left, sw_high[0], join_left + 0.6, lo_low[1])
    metal(M3, join_right, lo_high[0], join_right + 0.6, up_low[1])

    # switch source to the strip below
    xc = sw.active.center().x
    metal(M3, xc - 0.5, 0.0, xc + 0.5, sw_low[1])
    stack(pya.DBox(xc - 0.5, 0.0, xc + 0.5, STRIP), M1, M3)

    # upper drain onto a Metal4 bar to the tail strap
    vias(2, tail)
    tail_bars.append(metal(M4, tail.left, tail.bottom, -TAIL_X - 0.6, tail.top))

    # gates of the unit on a biasn bar, up to the bus
    bias_x = left - 1.6
    for dev in (low_dev, up_dev):
        for side in (1, -1):
            bar = gate_bar(dev, side)
            metal(M1, bias_x, bar.bottom, bar.right, bar.top)
    metal(M1, bias_x, low_dev.channel.bottom - 0.57, bias_x + 0.3, BIAS_BUS + 0.6)
    stack(pya.DBox(bias_x, BIAS_BUS, bias_x + 0.6, BIAS_BUS + 0.6), M1, M4)

    # switch gate, one bar, to the stack that the band route lands on
    bar = gate_bar(sw, -1)
    route_x = left - 2.7
    metal(M1, route_x - 0.3, bar.bottom, bar.right, bar.top)
    switched[bit] = pya.DBox(route_x - 0.3, bar.bottom, route_x + 0.3, bar.top)
    stack(switched[bit], M1, M5)
    edge = route_x - 0.3 - COLUMN_GAP

# biasn bus from the fixed leg's gate bar
metal(M1, -LEG_X + 0.3, upper.channel.top, -LEG_X + 0.6, BIAS_BUS + 0.6)
stack(pya.DBox(-LEG_X - 0.3, BIAS_BUS, -LEG_X + 0.3, BIAS_BUS + 0.6), M1, M4)
metal(M4, edge + COLUMN_GAP, BIAS_BUS, -LEG_X + 0.3, BIAS_BUS + 0.6)
columns_left = edge

# regulated leg
kind, w_rg, l_rg, ng_rg = split("XMreg")
reg = Mos(kind, w_rg, l_rg, ng_rg, LEG_X, y_pair)
count = len(reg.stripes)
stripes_up(reg, range(count))
low, high = bands(reg.channel.bottom, reg.channel.height(), 2)
taps(reg, range(0, count, 2), metal(M3, reg.active.left, low[0], reg.active.right, low[1]))
taps(reg, range(1, count, 2), metal(M3, TAIL_X - 0.6, high[0], reg.active.right, high[1]))
xc = reg.active.center().x
metal(M3, xc - 0.5, 0.0, xc + 0.5, low[1])
stack(pya.DBox(xc - 0.5, 0.0, xc + 0.5, STRIP), M1, M3)
for side in (1, -1):
    bar = gate_bar(reg, side)
    metal(M1, bar.left, bar.bottom, reg.active.right + 0.6, bar.top)
metal(M1, reg.active.right + 0.3, reg.channel.bottom - 0.57, reg.active.right + 0.6, reg.channel.top + 0.57)
nets["ctrl"] = (M1, reg.active.right + 0.45, reg.channel.center().y)

# tail straps on Metal4
tail_bands = [band_of[y0]["tail"] for y0, _, _ in rows]
for side, extra in ((-1, tail_high), (1, high)):
    spans = sorted(tail_bands + [extra])
    reach = max([s[1] for s in spans] + ([bar.top for bar in tail_bars] if side < 0 else []))
    strap = metal(M4, side * TAIL_X, spans[0][0], side * (TAIL_X + 0.6), reach)
    merged = [list(spans[0])]
    for y1, y2 in spans[1:]:
        if y1 <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], y2)
        else:
            merged.append([y1, y2])
    for y1, y2 in merged:
        vias(2, pya.DBox(strap.left, y1, strap.right, y2))

block_top = max(upper.channel.top, reg.channel.top, pair_top) + 0.61 + CLEAR
strips.append(block_top)

# ======================================================================
# Varactors, mirrored about the axis
# ======================================================================

kind, w_var, l_var, ng_var = split("XVAR")
var_width = width_of(kind, w_var, l_var, ng_var)
y_var = block_top + STRIP + CLEAR + 2.3
for net, side in (("tankp", -1), ("tankn", 1)):
    x = -1.5 - var_width if side < 0 else 1.5
    dev = Mos(kind, w_var, l_var, ng_var, x, y_var, mirror=side > 0)
    count = len(dev.stripes)
    stripes_up(dev, range(count))
    ch = dev.channel
    band = metal(M3, x if side < 0 else -1.5, ch.bottom + 0.5, -1.5 if side < 0 else x + var_width, ch.top - 0.5)
    taps(dev, range(count), band)
    for direction in (1, -1):
        bar = gate_bar(dev, direction)
        stack(bar, M1, M3, 0.05, 0.035)
        edge = bar.top if direction > 0 else bar.bottom
        pad = pya.DBox(side * (TRUNK[1] - 0.5), edge, side * (TRUNK[0] + 0.5), edge + direction * 2.0)
        stack(pad, M1, TM2)
nets["vtune"] = (M3, 0.0, y_var + w_var / ng_var / 2)
block_top = y_var + w_var / ng_var + 2.6 + CLEAR
strips.append(block_top)

# ======================================================================
# Bank bits: switch on the axis, plate bias and inverter beside it
# ======================================================================
# Row-local heights of the Metal2 tracks under and over the small devices.

TRACK = {"bandb": 0.45, "inner": 1.05, "vss": 1.65, "vdd": 2.25}
GATE_TRACK = {"vdd": 5.15, "band": 5.75, "vss": 6.35}
SMALL_Y = 3.2              # Activ bottom of the small devices
ROUTE = (2.6, 3.2)         # Metal4 route from a bit's plates to its switch

kind, w_sw2, l_sw2, ng_sw2 = split("XSW2")
widest = width_of(kind, w_sw2, l_sw2, ng_sw2) / 2
u_jog = widest + 0.9
u_bandb = u_jog + 0.8
u_small = u_bandb + 1.1
vdd_rails = {}


def track(level, y, points):
    return metal(level, min(points) - 0.2, y - 0.15, max(points) + 0.2, y + 0.15)


def cluster(y0, side, devices, band_strap):
    """Plate bias devices (and the code inverter) on one side of a switch."""
    mirror = side < 0
    u = u_small
    taps_at = {net: [] for net in list(TRACK) + ["g_" + n for n in GATE_TRACK]}
    nwell = None
    placed = []
    for name, net_s, net_d, net_g in devices:
        kind, w, l, ng = MOS[name]
        width = width_of(kind, w, l, ng)
        if kind == "pmos" and nwell is None:
            u += 0.4
            nwell = u - 0.31
        x = -(u + width) if mirror else u
        dev = Mos(kind, w, l, ng, x, y0 + SMALL_Y, mirror)
        for index, net in ((0, net_s), (1, net_d)):
            taps_at[net].append(stub(dev, index, y0 + TRACK[net]) * side)
        taps_at["g_" + net_g].append(gate_pad(dev, 0, y0 + GATE_TRACK[net_g]) * side)
        placed.append(dev)
        u += width + 0.6

    # one p+ implant over both PMOS, which stand closer than pSD.b allows
    pmos = [dev for dev in placed if dev.kind == "pmos"]
    if len(pmos) > 1:
        rect((14, 0), min(d.active.left for d in pmos) - 0.18, y0 + SMALL_Y - 0.3,
             max(d.active.right for d in pmos) + 0.18, y0 + SMALL_Y + 0.9)

    # n-well tie and its well
    tie = ntap(-(u + 1.0) if mirror else u, y0 + SMALL_Y)
    u_tie = u
    u += 1.0
    rect(NWELL, side * (nwell), y0 + SMALL_Y - 0.31, side * (u + 0.24), y0 + SMALL_Y + 1.24)

    # outer verticals: vdd, then vss down to the strip below
    u_vdd, u_vss = u + 0.5, u + 1.3
    vdd_levels = [GATE_TRACK["vdd"]] + ([TRACK["vdd"]] if taps_at["vdd"] else [])
    low = min(vdd_levels + [SMALL_Y + 0.3])
    metal(M1, side * u_vdd, y0 + low - 0.15, side * (u_vdd + 0.3), y0 + max(vdd_levels) + 0.15)
    metal(M1, side * (u_tie + 0.5), y0 + SMALL_Y + 0.3, side * (u_vdd + 0.3), y0 + SMALL_Y + 0.7)
    for level in vdd_levels:
        rect(VIAS[0][0], side * (u_vdd + 0.15) - 0.095, y0 + level - 0.095, side * (u_vdd + 0.15) + 0.095, y0 + level + 0.095)
    vdd_rails.setdefault(side, (u_vdd, []))[1].append(y0 + GATE_TRACK["vdd"])
    vss_levels = [GATE_TRACK["vss"]] + ([TRACK["vss"]] if taps_at["vss"] else [])
    metal(M1, side * u_vss, y0 - 0.61 - CLEAR, side * (u_vss + 0.3), y0 + max(vss_levels) + 0.15)
    for level in vss_levels:
        rect(VIAS[0][0], side * (u_vss + 0.15) - 0.095, y0 + level - 0.095, side * (u_vss + 0.15) + 0.095, y0 + level + 0.095)

    # tracks
    taps_at["bandb"] += [u_bandb, u_bandb + 0.5]
    taps_at["inner"] += [u_jog, u_jog + 0.4]
    taps_at["vdd"] += [u_vdd + 0.3] if taps_at["vdd"] else []
    taps_at["vss"] += [u_vss + 0.3] if taps_at["vss"] else []
    taps_at["g_vdd"] += [u_vdd + 0.3]
    taps_at["g_vss"] += [u_vss + 0.3]
    taps_at["g_band"] += [band_strap] if taps_at["g_band"] else []
    for net, points in taps_at.items():
        if not points:
            continue
        y = GATE_TRACK[net[2:]] if net.startswith("g_") else TRACK[net]
        track(M2, y0 + y, [side * p for p in points])


small = {"XDOWN": ("bandb", "inner", "vdd"), "XINVN": ("vss", "bandb", "band"),
         "XINVP": ("vdd", "bandb", "band"), "XUP": ("bandb", "inner", "vss")}
left_devices = [(name, *small[name]) for name in ("XDOWN", "XINVN", "XINVP", "XUP")]
right_devices = [(name, *small[name]) for name in ("XDOWN", "XUP")]

y_bit = block_top + STRIP + CLEAR + 0.61
bit_rows = {}
half_of = {}
for bit in (0, 1, 2):
    kind, w_sw, l_sw, ng_sw = split(f"XSW{bit}")
    half = width_of(kind, w_sw, l_sw, ng_sw) / 2
    sw = Mos(kind, w_sw, l_sw, ng_sw, -half, y_bit)
    count = len(sw.stripes)
    stripes_up(sw, range(count))
    low, high = bands(y_bit, sw.channel.height(), 2)
    taps(sw, range(1, count, 2), metal(M3, -(u_jog + 0.4), high[0], sw.active.right, high[1]))
    taps(sw, range(0, count, 2), metal(M3, sw.active.left, low[0], u_jog + 0.4, low[1]))
    for side in (1, -1):
        bar = gate_bar(sw, side)
        metal(M1, -(half + 0.55), bar.bottom, half + 0.55, bar.top)
    for side in (1, -1):
        metal(M1, side * (half + 0.25), sw.channel.bottom - 0.57, side * (half + 0.55), sw.channel.top + 0.57)

    # plate bias beside the switch, inner jogs and the inverted code across it
    for side, devices, band_high in ((-1, left_devices, high), (1, right_devices, low)):
        cluster(y_bit, side, devices, half + 0.45)
        jog = metal(M3, side * u_jog, y_bit + TRACK["inner"] - 0.15, side * (u_jog + 0.4), band_high[1])
        vias(1, pya.DBox(jog.left, y_bit + TRACK["inner"] - 0.15, jog.right, y_bit + TRACK["inner"] + 0.15), 0.05, 0.055)
        vias(2, pya.DBox(jog.left, y_bit + ROUTE[0], jog.right, y_bit + ROUTE[1]))
        stack(pya.DBox(side * u_bandb, y_bit + TRACK["bandb"] - 0.15, side * (u_bandb + 0.5), y_bit + TRACK["bandb"] + 0.15), M2, M4, 0.05, 0.055)
    rect(VIAS[0][0], -(half + 0.4) - 0.095, y_bit + GATE_TRACK["band"] - 0.095, -(half + 0.4) + 0.095, y_bit + GATE_TRACK["band"] + 0.095)
    metal(M4, -(u_bandb + 0.5), y_bit + TRACK["bandb"] - 0.15, u_bandb + 0.5, y_bit + TRACK["bandb"] + 0.15)
    nets[f"band{bit}"] = (M2, -(half + 0.4), y_bit + GATE_TRACK["band"])
    half_of[bit] = half
    bit_rows[bit] = y_bit
    y_bit += sw.channel.height() + 2 * (0.61 + CLEAR) + STRIP
    strips.append(y_bit - 0.61 - CLEAR - STRIP)

# vdd rails on Metal3, joined across the axis over the top row
bank_top = y_bit - 0.61 - CLEAR
for side, (u_vdd, levels) in vdd_rails.items():
    x = side * (u_vdd + 0.15)
    metal(M3, x - 0.25, min(levels) - 0.15, x + 0.25, bank_top + 1.2)
    for y in levels:
        rect(VIAS[1][0], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
metal(M3, -(vdd_rails[-1][0] + 0.4), bank_top + 0.5, vdd_rails[1][0] + 0.4, bank_top + 1.2)
nets["vdd"] = (M3, 0.0, bank_top + 0.85)

# band routes down to the fixed leg's switches, on Metal5 left of the rows
for bit, landing in switched.items():
    x = landing.center().x
    rail = vdd_rails[-1][0] + 0.4
    if -x - 0.3 < rail + 0.6:
        raise ValueError(f"band{bit} route at {x:.2f} um runs into the bank's vdd rail")
    y = bit_rows[bit] + GATE_TRACK["band"]
    metal(M2, x - 0.3, y - 0.15, -(half_of[bit] + 0.45), y + 0.15)
    stack(pya.DBox(x - 0.3, y - 0.2, x + 0.3, y + 0.2), M2, M5)
    metal(M5, x - 0.3, landing.bottom, x + 0.3, y + 0.2)

# ======================================================================
# Bank and common-mode MIMs, mirrored, with the tank plates on Metal5
# ======================================================================
# The bottom plates of one side share one Metal5 plate on that side's
# tank node. Each bit's top plates leave the plate through a TopMetal1
# tab onto a Metal5 island, and a Metal4 route takes them to the switch.
# The common-mode pair's top plates meet over the axis on TopMetal1 and
# reach vss through the rsil above the row.

GROUP_GAP = 2.0            # MIM to MIM between groups and units
AXIS_GAP = 7.6             # between the two common-mode MIMs
w_fixed, l_fixed, _ = MIM["XCM"]
y_cap = bank_top + 1.2 + 5.0
cap_top = y_cap + max(l for _, l, _ in MIM.values())
tab_x = {}
cm_plates = {}

for side in (-1, 1):
    u = AXIS_GAP / 2
    cm_plates[side] = cmim(w_fixed, l_fixed, -(u + w_fixed) if side < 0 else u, y_cap)
    u += w_fixed + GROUP_GAP
    for bit in (2, 1, 0):
        w_unit, l_unit, units = MIM[f"XCAP{bit}"]
        first = u
        plates = pya.DBox()
        for _ in range(units):
            plates += cmim(w_unit, l_unit, -(u + w_unit) if side < 0 else u, y_cap)
            u += w_unit + GROUP_GAP
        if units > 1:
            metal(TM1, plates.left, y_cap + 2.5, plates.right, y_cap + 5.5)
        centre = side * (first + w_unit / 2)
        tab_x[bit, side] = centre
        metal(TM1, centre - 1.5, y_cap - 3.2, centre + 1.5, y_cap + 1.0)
        island = pya.DBox(centre - 1.5, y_cap - 3.2, centre + 1.5, y_cap - 1.2)
        stack(island, M4, M5)
        vias(4, island)
    plate_outer = u - GROUP_GAP + 0.6
    metal(M5, side * 0.3, y_cap - 0.6, side * plate_outer, cap_top + 0.6)

    # trunk landing under the plate
    metal(M5, side * (TRUNK[0] + 0.5), y_cap - 3.7, side * (TRUNK[1] - 0.5), y_cap - 0.6)
    stack(pya.DBox(side * (TRUNK[0] + 0.5), y_cap - 3.7, side * (TRUNK[1] - 0.5), y_cap - 1.7), M5, TM2)


# common-mode midpoint: top plates joined, then the rsil to vss
joint = metal(TM1, cm_plates[-1].right - 0.5, cm_plates[-1].top - 3.0, cm_plates[1].left + 0.5, cm_plates[-1].top)
y_res = cap_top + 1.2
w_res, l_res = RCM
res = kit_cell("rsil", {"w": f"{w_res:.4g}u", "l": f"{l_res:.4g}u"})
top.insert(pya.DCellInstArray(res.cell_index(), pya.DCplxTrans(1, 90, False, snap(l_res / 2), snap(y_res))))
drop = pya.DBox(-l_res / 2 - 2.8, y_res - 0.2, -l_res / 2 - 0.8, y_res + w_res + 0.2)
stack(drop, M1, TM1)
metal(TM1, drop.left, cm_plates[-1].top - 1.0, drop.right, drop.top)
metal(M1, drop.right - 0.1, y_res + 0.02, -l_res / 2 - 0.07, y_res + w_res - 0.02)
res_top = y_res + w_res + 0.2

core_half = plate_outer + 1.0
nets["tankp"] = (TM2, -(TRUNK[0] + TRUNK[1]) / 2, y_cap - 2.7)
nets["tankn"] = (TM2, (TRUNK[0] + TRUNK[1]) / 2, y_cap - 2.7)

# trunks
trunk_bottom = y_pair
for side in (-1, 1):
    metal(TM2, side * TRUNK[0], trunk_bottom, side * TRUNK[1], y_cap - 1.7)

# routes from the bank's islands to the switches
for bit in (0, 1, 2):
    for side in (-1, 1):
        x = tab_x[bit, side]
        y = bit_rows[bit]
        metal(M4, x - 0.3, y + ROUTE[0], x + 0.3, y_cap - 1.2)
        metal(M4, side * u_jog, y + ROUTE[0], x, y + ROUTE[1])

# ======================================================================
# Substrate ties: ring and strips between the device rows
# ======================================================================

ring_top = res_top + CLEAR
# resistor's vss end up to the ring
metal(M1, l_res / 2 + 0.07, y_res + 0.02, l_res / 2 + 0.33, ring_top + 0.5)
# The strips' diffusion stops short of the ring's sides, whose contact rows
# they would otherwise crowd (Cnt.b); Metal1 still joins them.
for y in strips + [ring_top]:
    ptap(-core_half + 0.6, y, core_half - 0.6, y + STRIP)
    metal(M1, -core_half, y, core_half, y + STRIP)
for side in (-1, 1):
    x = -core_half - STRIP if side < 0 else core_half
    ptap(x, 0.0, x + STRIP, ring_top + STRIP)
nets["vss"] = (M1, 0.0, STRIP / 2)

# ======================================================================
# Port labels and output
# ======================================================================

for net, (level, x, y) in nets.items():
    label(level, net, x, y)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"{OUTPUT}: {2 * core_half + 2 * STRIP:.1f} x {ring_top + STRIP:.1f} um")
