# ----------------------------------------------------------------------
# vco_divider.py    layout of the quadrature divider
# ----------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from kit import M1, M2, M3, METALS, VIAS, fill, pcell, shapes_of, snap, vias  # noqa: E402
from kit import pya  # noqa: E402

# ======================================================================
# Sizes, equal to circuit/vco_divider.sp
# ======================================================================
# The master and the slave are one drawn latch, so their devices share
# one entry each, and so do the two halves of every pair.
# role        model   W (um)  L (um)  fingers   instances

MOS = {
    "tail":   ("nmos",  8.0,    0.13,   2),     # XMmt XMst
    "data":   ("nmos",  4.0,    0.13,   2),     # XMmdp XMmdn XMsdp XMsdn
    "pulln":  ("nmos",  0.5,    0.13,   1),     # XMmnp XMmnn XMsnp XMsnn
    "pullp":  ("pmos",  1.75,   0.13,   1),     # XMmpp XMmpn XMspp XMspn
    "reset":  ("nmos",  1.5,    0.13,   1),     # XMmrst XMsrst
    "outn":   ("nmos",  2.5,    0.13,   1),     # XMoipn XMoinn XMoqpn XMoqnn
    "outp":   ("pmos",  1.0,    0.13,   1),     # XMoipp XMoinp XMoqpp XMoqnp
    "enn":    ("nmos",  0.5,    0.13,   1),     # XMenn
    "enp":    ("pmos",  1.0,    0.13,   1),     # XMenp
}

OUTPUT = "build/layout/vco_divider.gds"

# ======================================================================
# Layers
# ======================================================================

ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("vco_divider")
latch = layout.create_cell("vco_divider_latch")


def rect(cell, layer, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layout.layer(*layer)).insert(box)
    return box


def metal(cell, level, x1, y1, x2, y2):
    return rect(cell, METALS[level], x1, y1, x2, y2)


def via(cell, level, x, y):
    """One via centred at x, y, from metal level to the one above."""
    layer, size, _, _ = VIAS[level]
    return rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def landing(cell, x, y, high=M2):
    """Metal pads and single vias at x, y from Metal1 up to metal high."""
    metal(cell, M1, x - 0.145, y - 0.15, x + 0.145, y + 0.15)
    # Metal2 is taller to reach its least area (M2.d)
    for level in range(M2, high + 1):
        metal(cell, level, x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    for level in range(M1, high):
        via(cell, level, x, y)


def label(level, text, x, y):
    """A net label on the metal's text layer (x/25) with a small pin shape (x/2)."""
    number = METALS[level][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, snap(x), snap(y)))
    rect(top, (number, 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# ======================================================================
# Transistors
# ======================================================================

class Mos:
    """One PCell transistor in a cell, placed by the lower left of its Activ."""

    def __init__(self, cell, role, x, y, mirror=False):
        kind, w, l, ng = MOS[role]
        device = pcell(layout, kind, {"w": f"{w:.4g}u", "l": f"{l:.4g}u", "ng": ng})
        active = pya.DBox()
        for box in shapes_of(device, ACTIV):
            active += box
        shift = x + active.right if mirror else x - active.left
        trans = pya.DCplxTrans(1, 180 if mirror else 0, mirror, shift, y - active.bottom)
        cell.insert(pya.DCellInstArray(device.cell_index(), trans))
        move = lambda box: box.transformed(trans)
        self.cell = cell
        self.active = move(active)
        self.stripes = sorted({move(box) for box in shapes_of(device, METALS[M1])}, key=lambda b: b.left)
        self.gates = sorted({move(box) for box in shapes_of(device, POLY)}, key=lambda b: b.left)
        self.mirror = mirror

    def centre(self, index):
        """Centre of a source or drain stripe, counted from the PCell's source side."""
        stripes = self.stripes[::-1] if self.mirror else self.stripes
        return stripes[index].center().x


def finger(role):
    kind, w, l, ng = MOS[role]
    return w / ng


def width_of(role):
    kind, w, l, ng = MOS[role]
    active = pya.DBox()
    for box in shapes_of(pcell(layout, kind, {"w": f"{w:.4g}u", "l": f"{l:.4g}u", "ng": ng}), ACTIV):
        active += box
    return active.width()


def drain_offset(role):
    """Distance from the Activ's left edge to the centre of the first drain stripe."""
    kind, w, l, ng = MOS[role]
    device = pcell(layout, kind, {"w": f"{w:.4g}u", "l": f"{l:.4g}u", "ng": ng})
    stripes = sorted(shapes_of(device, METALS[M1]), key=lambda b: b.left)
    return stripes[1].center().x - min(b.left for b in shapes_of(device, ACTIV))


def gate_bar(dev, side):
    """Poly bar across every gate at one end, contacted to a Metal1 bus."""
    cell = dev.cell
    left, right = dev.gates[0].left, dev.gates[-1].right
    if right - left < 0.5:
        # a single short gate is too narrow for a contact row
        left, right = (left + right) / 2 - 0.25, (left + right) / 2 + 0.25
    edge = dev.active.top if side > 0 else dev.active.bottom
    rect(cell, POLY, left, edge + side * 0.15, right, edge + side * 0.61)
    contacts = rect(cell, POLY, left, edge + side * 0.31, right, edge + side * 0.47)
    fill(cell, CONT, contacts, 0.16, 0.20, 0.08, 0)
    return metal(cell, M1, left, edge + side * 0.21, right, edge + side * 0.57)


def drain_column(dev, index):
    """Metal1 widened over one stripe across the channel, with a column of Via1 onto Metal2."""
    xc = dev.centre(index)
    box = metal(dev.cell, M1, xc - 0.125, dev.active.bottom, xc + 0.125, dev.active.top)
    metal(dev.cell, M2, xc - 0.125, dev.active.bottom, xc + 0.125, dev.active.top)
    vias(dev.cell, M1, box, 0.03, 0.05)
    return xc


def stub(dev, index, y):
    """Metal1 from a stripe's nearer end straight on to height y."""
    xc = dev.centre(index)
    edge = dev.active.top if y > dev.active.top else dev.active.bottom
    return metal(dev.cell, M1, xc - 0.08, edge, xc + 0.08, y)


# ======================================================================
# Floorplan
# ======================================================================
# The master latch lies above the cell's horizontal axis and the slave,
# the same latch mirrored, below it. The latch nodes that cross between
# the two run along the axis with a vss line on it, the clocks just
# outside. Heights below are the master's; the slave's are their
# negatives.

PITCH = 0.6                # Metal3 tracks along the axis
TRACK_W = 0.3
SHIELDS = [0]              # vss line between master and slave nodes
OUTER, INNER = 3 * PITCH, PITCH         # P nodes (mp, sp) outside, N nodes inside
CLOCK = 5 * PITCH

STRIP = 1.0                # height of the tie strips
GATE_GAP = 2.0             # pull-down Activ to pull-up Activ
BUS_REACH = 2.25           # data gate buses beyond the pair, for the gate vias
VIA_MASTER, VIA_SLAVE = 2.0, 1.0   # data gate runs outside the pair's drains
SHIELD_RUNS = [0.5, 1.5, 2.5]      # vss runs beside the drains and between the gate runs
TAP = 0.9                  # output inverter's gate landing, left of its drain
INVERTER_STEP = 1.5        # drain to drain of the two output inverters

row1 = max(finger("tail"), finger("data"), finger("reset"))
row2 = max(finger("pulln"), finger("outn"), finger("enn"))
row3 = max(finger("pullp"), finger("outp"), finger("enp"))

Y1 = CLOCK + 0.9                           # bottom of tail, data pair and reset
Y_TAIL = Y1 + row1 + 0.45                  # Metal3 tail track
Y_PTAP = Y1 + row1 + 0.95                  # substrate-tie strip
Y2 = Y_PTAP + STRIP + 0.4                  # pull-down row, devices top-aligned
Y2T = Y2 + row2
Y3 = Y2T + GATE_GAP                        # pull-up row, devices bottom-aligned
Y_NTAP = Y3 + row3 + 0.6                   # well-tie strip
Y_TOP = Y_NTAP + STRIP + 0.24

CROSS_A = Y2T + 0.6                        # N line: left pull-up gates, ip or qp inverter
CROSS_B = Y3 - 0.6                         # P line: right pull-up gates, in or qn inverter
Y_OUT_N = Y2 + row2 / 2                    # output of the inverter on N
Y_OUT_P = Y3 + row3 / 2                    # output of the inverter on P
BUS_Y = Y1 - 0.39                          # centre of the row's gate buses

for role in ("data", "pulln", "pullp", "outn", "outp"):
    if MOS[role][3] > 2:
        raise ValueError(f"{role}: the drain column takes one drain stripe, so at most two fingers")

w_tail, w_data = width_of("tail"), width_of("data")
pair = w_tail / 2 + 0.3 + w_data / 2      # |x| of the drain columns
pulls = max(drain_offset(role) for role in ("pulln", "pullp"))
outer = pair + pulls + 0.45                # |x| of the pull-up gate landings
X_INVERTER_N = outer + 0.25 + 0.3 + TAP + 0.2
X_INVERTER_P = X_INVERTER_N + INVERTER_STEP
X_RIGHT = X_INVERTER_P + 0.6
LATCH_LEFT = max(outer + 0.25, pair + BUS_REACH, pair + SHIELD_RUNS[-1] + 0.1)


def place(cell, role, drain_x, y, mirror=False):
    """A transistor whose first drain stripe lies at drain_x."""
    if mirror:
        return Mos(cell, role, drain_x + drain_offset(role) - width_of(role), y, True)
    return Mos(cell, role, drain_x - drain_offset(role), y)


# ======================================================================
# Latch, drawn once
# ======================================================================
# The left half drives P (mp in the master, sp in the slave), the right
# half N (mn, sn). Every drain of a half lies on one column at x = -pair
# or +pair, so its Metal2 runs straight through the three rows.

tail = Mos(latch, "tail", -w_tail / 2, Y1)
halves = {}
for side in (-1, 1):
    halves[side] = [place(latch, "data", side * pair, Y1, side > 0),
                    place(latch, "pulln", side * pair, Y2T - finger("pulln"), side > 0),
                    place(latch, "pullp", side * pair, Y3, side > 0)]

# tail and data gates face the axis
gate_bar(tail, -1)
for side in (-1, 1):
    bar = gate_bar(halves[side][0], -1)
    reach = side * (pair + BUS_REACH)
    metal(latch, M1, min(bar.left, reach), bar.bottom, max(bar.right, reach), bar.top)

# tail node on Metal3
landings = [(tail, index) for index in range(1, len(tail.stripes), 2)]
for side in (-1, 1):
    data = halves[side][0]
    landings += [(data, index) for index in range(0, len(data.stripes), 2)]
for dev, index in landings:
    stub(dev, index, Y_TAIL)
    landing(latch, dev.centre(index), Y_TAIL, M3)
xs = [dev.centre(index) for dev, index in landings]
metal(latch, M3, min(xs) - 0.145, Y_TAIL - 0.15, max(xs) + 0.145, Y_TAIL + 0.15)

# sources to the tie strips
for index in range(0, len(tail.stripes), 2):
    stub(tail, index, Y_PTAP + 0.1)
for side in (-1, 1):
    data, pulln, pullp = halves[side]
    for index in range(0, len(pulln.stripes), 2):
        stub(pulln, index, Y_PTAP + STRIP - 0.1)
    for index in range(0, len(pullp.stripes), 2):
        stub(pullp, index, Y_NTAP + 0.1)

# drain columns, down to the node tracks on the axis
for side, low in ((-1, OUTER), (1, INNER)):
    x = side * pair
    for dev in halves[side]:
        drain_column(dev, 1)
    metal(latch, M2, x - 0.125, low - 0.15, x + 0.125, halves[side][2].active.top)
    via(latch, M2, x, low)

# output inverters at the right end, the one on N first
inverters = {}
for net, x in (("N", X_INVERTER_N), ("P", X_INVERTER_P)):
    lower = place(latch, "outn", x, Y2T - finger("outn"))
    upper = place(latch, "outp", x, Y3)
    stub(lower, 0, Y_PTAP + STRIP - 0.1)
    stub(upper, 0, Y_NTAP + 0.1)
    for dev in (lower, upper):
        drain_column(dev, 1)
    metal(latch, M2, x - 0.125, lower.active.bottom, x + 0.125, upper.active.top)
    inverters[net] = (lower, upper, x - TAP)

# gates of each half and of its inverter on one Metal3 line: N on
# CROSS_A, P on CROSS_B
for side, net, height in ((-1, "N", CROSS_A), (1, "P", CROSS_B)):
    data, pulln, pullp = halves[side]
    lower, upper = gate_bar(pulln, 1), gate_bar(pullp, -1)
    far = max(lower.right, upper.right) if side < 0 else min(lower.left, upper.left)
    metal(latch, M1, side * (outer + 0.25), lower.bottom, far, upper.top)
    landing(latch, side * outer, height, M3)

    low, high, tap = inverters[net]
    lower, upper = gate_bar(low, 1), gate_bar(high, -1)
    metal(latch, M1, tap - 0.2, lower.bottom, max(lower.right, upper.right), upper.top)
    landing(latch, tap, height, M3)

    # the other half's drain column lands on the line
    via(latch, M2, -side * pair, height)
    start = min(side * outer, -side * pair)
    metal(latch, M3, start - 0.15, height - 0.15, tap + 0.15, height + 0.15)

# outputs to the right edge, both lines as long as each other
x_out = X_INVERTER_N - 0.15
for net, height in (("N", Y_OUT_N), ("P", Y_OUT_P)):
    x = X_INVERTER_N if net == "N" else X_INVERTER_P
    metal(latch, M3, x_out, height - 0.15, X_RIGHT, height + 0.15)
    for level in (M2, M3):
        metal(latch, level, x - 0.145, height - 0.25, x + 0.145, height + 0.25)
    via(latch, M2, x, height)

# ======================================================================
# Master and slave
# ======================================================================

top.insert(pya.DCellInstArray(latch.cell_index(), pya.DTrans(0, False, 0, 0)))
top.insert(pya.DCellInstArray(latch.cell_index(), pya.DTrans(pya.DTrans.M0)))

# ======================================================================
# Reset, enable inverter and supply straps, left of the latches
# ======================================================================

X_RESET = -(LATCH_LEFT + 0.4) - drain_offset("reset")   # Activ left of the reset devices
X_ENABLE = X_RESET - 0.6                    # enb column on Metal2
X_EN_STACK = X_ENABLE - 1.0
X_VSS = X_EN_STACK - 0.8
X_VDD = X_VSS - 0.7
X_LEFT = X_VDD - 0.45

resets = {}
for sign in (1, -1):
    w = finger("reset")
    y = Y1 if sign > 0 else -Y1 - w
    dev = Mos(top, "reset", X_RESET, y)
    bar = gate_bar(dev, -sign)
    metal(top, M1, X_ENABLE - 0.2, bar.bottom, bar.right, bar.top)
    via(top, M1, X_ENABLE, sign * BUS_Y)
    stub(dev, 0, sign * (Y_PTAP + 0.1))
    x = drain_column(dev, 1)
    near = dev.active.bottom if sign > 0 else dev.active.top
    metal(top, M2, x - 0.125, sign * OUTER, x + 0.125, near + sign * 0.05)
    metal(top, M2, x - 0.125, sign * OUTER - 0.15, x + 0.125, sign * OUTER + 0.15)
    via(top, M2, x, sign * OUTER)
    resets[sign] = x

enn = place(top, "enn", X_ENABLE, Y2T - finger("enn"))
enp = place(top, "enp", X_ENABLE, Y3)
stub(enn, 0, Y_PTAP + STRIP - 0.1)
stub(enp, 0, Y_NTAP + 0.1)
for dev in (enn, enp):
    drain_column(dev, 1)
metal(top, M2, X_ENABLE - 0.125, -BUS_Y - 0.15, X_ENABLE + 0.125, enp.active.top)
lower, upper = gate_bar(enn, 1), gate_bar(enp, -1)
Y_EN = (lower.top + upper.bottom) / 2
metal(top, M1, X_EN_STACK - 0.25, lower.bottom, max(lower.right, upper.right), upper.top)
landing(top, X_EN_STACK, Y_EN, M3)
metal(top, M3, X_LEFT, Y_EN - 0.15, X_EN_STACK + 0.15, Y_EN + 0.15)

# ======================================================================
# Tracks along the axis
# ======================================================================
# The four node tracks have the same length, and a vss line on the axis
# parts the master's from the slave's. A latch's own two nodes get no
# line between them, because it would add about 2 fF to each node and
# their coupling is the same in both latches.
# Each node reaches the other latch's data gate through a Metal2
# run from its track, and those runs cross the axis, so the master's
# runs stand farther out than the slave's to keep them apart.

x_start = min(resets.values()) - 0.2
x_end = pair + SHIELD_RUNS[-1] + 0.3
nodes = {"mp": OUTER, "mn": INNER, "sn": -INNER, "sp": -OUTER}
for y in nodes.values():
    metal(top, M3, x_start, y - TRACK_W / 2, x_end, y + TRACK_W / 2)
shield_lines = sorted({sign * height for sign in (1, -1) for height in SHIELDS})
for y in shield_lines:
    metal(top, M3, X_VSS - 0.2, y - TRACK_W / 2, x_end, y + TRACK_W / 2)
    via(top, M2, X_VSS, y)

# The data gate runs of the master and the slave would couple master
# nodes to slave nodes unevenly, so vss runs on Metal2 part them from
# each other and from the drain columns.
for side in (-1, 1):
    for offset in SHIELD_RUNS:
        x = side * (pair + offset)
        metal(top, M2, x - 0.1, -BUS_Y - 0.2, x + 0.1, BUS_Y + 0.2)
        for y in shield_lines:
            via(top, M2, x, y)

# data gates: master from the slave's nodes, slave from the master's
gates = [(-1, 1, "sp"), (1, 1, "sn"), (-1, -1, "mn"), (1, -1, "mp")]
for side, sign, net in gates:
    x = side * (pair + (VIA_MASTER if sign > 0 else VIA_SLAVE))
    y_bus, y_track = sign * BUS_Y, nodes[net]
    via(top, M1, x, y_bus)
    metal(top, M2, x - 0.125, min(y_bus, y_track) - 0.15, x + 0.125, max(y_bus, y_track) + 0.15)
    via(top, M2, x, y_track)

# clocks from the left edge to the tail gates, master on clkp
clocks = {"clkp": CLOCK, "clkn": -CLOCK}
for net, y in clocks.items():
    metal(top, M3, X_LEFT, y - TRACK_W / 2, 0.15, y + TRACK_W / 2)
for net, y_bus in (("clkp", BUS_Y), ("clkn", -BUS_Y)):
    y = clocks[net]
    via(top, M2, 0, y)
    metal(top, M2, -0.125, min(y, y_bus) - 0.15, 0.125, max(y, y_bus) + 0.15)
    via(top, M1, 0, y_bus)

# ======================================================================
# Supplies: tie strips, wells and the straps that join both halves
# ======================================================================

for sign in (1, -1):
    y_ptap = Y_PTAP if sign > 0 else -Y_PTAP - STRIP
    y_ntap = Y_NTAP if sign > 0 else -Y_NTAP - STRIP
    tie = pcell(layout, "ptap1", {"w": f"{snap(X_RIGHT - X_LEFT - 0.6):.4g}u", "l": f"{STRIP:.4g}u"})
    top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(snap(X_LEFT + 0.3), snap(y_ptap))))
    metal(top, M1, X_LEFT, y_ptap, X_RIGHT, y_ptap + STRIP)
    tie = pcell(layout, "ntap1", {"w": f"{snap(X_RIGHT - X_LEFT - 0.6):.4g}u", "l": f"{STRIP:.4g}u"})
    top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(snap(X_LEFT + 0.3), snap(y_ntap))))
    metal(top, M1, X_LEFT, y_ntap, X_RIGHT, y_ntap + STRIP)
    rect(top, NWELL, X_LEFT, sign * (Y3 - 0.6), X_RIGHT, sign * Y_TOP)
    vias(top, M1, pya.DBox(X_VSS - 0.2, y_ptap, X_VSS + 0.2, y_ptap + STRIP))
    vias(top, M1, pya.DBox(X_VDD - 0.2, y_ntap, X_VDD + 0.2, y_ntap + STRIP))

metal(top, M2, X_VSS - 0.2, -Y_PTAP - STRIP, X_VSS + 0.2, Y_PTAP + STRIP)
metal(top, M2, X_VDD - 0.2, -Y_NTAP - STRIP, X_VDD + 0.2, Y_NTAP + STRIP)

# ======================================================================
# Pins
# ======================================================================
# Clocks and en on the left edge, the outputs on the right, I above the
# axis and Q below it.

pins = [("clkp", M3, X_LEFT + 0.2, CLOCK), ("clkn", M3, X_LEFT + 0.2, -CLOCK), ("en", M3, X_LEFT + 0.2, Y_EN),
        ("ip", M3, X_RIGHT - 0.2, Y_OUT_N), ("in", M3, X_RIGHT - 0.2, Y_OUT_P),
        ("qp", M3, X_RIGHT - 0.2, -Y_OUT_N), ("qn", M3, X_RIGHT - 0.2, -Y_OUT_P),
        ("vdd", M1, X_RIGHT - 0.5, Y_NTAP + STRIP / 2), ("vss", M1, X_RIGHT - 0.5, Y_PTAP + STRIP / 2)]
for net, level, x, y in pins:
    label(level, net, x, y)

# ======================================================================
# Output
# ======================================================================

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
width, height = X_RIGHT - X_LEFT, 2 * Y_TOP
print(f"{OUTPUT}: {width:.2f} x {height:.2f} um, {width * height:.1f} um2")
