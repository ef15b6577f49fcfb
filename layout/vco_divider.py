# ----------------------------------------------------------------------
# vco_divider.py    layout of the quadrature divider
# ----------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from kit import M1, M2, M3, M4, METALS, VIAS, fill, pcell, shapes_of, snap  # noqa: E402
from kit import pya  # noqa: E402

# ======================================================================
# Sizes, equal to circuit/vco_divider.sp
# ======================================================================
# The master and the slave are one drawn latch, so their devices share
# one entry each, and so do the two halves of every pair.
# role        model   W (um)  L (um)  fingers   instances

MOS = {
    "tail":   ("nmos",  9.2,    0.13,   2),     # XMmt XMst
    "data":   ("nmos",  3.75,   0.13,   2),     # XMmdp XMmdn XMsdp XMsdn
    "pulln":  ("nmos",  0.2,    0.13,   1),     # XMmnp XMmnn XMsnp XMsnn
    "pullp":  ("pmos",  2.0,    0.13,   2),     # XMmpp XMmpn XMspp XMspn
    "reset":  ("nmos",  1.0,    0.13,   2),     # XMmrst XMsrst
    "outn":   ("nmos",  1.5,    0.13,   1),     # XMoipn XMoinn XMoqpn XMoqnn
    "outp":   ("pmos",  0.86,   0.13,   1),     # XMoipp XMoinp XMoqpp XMoqnp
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


def landing(cell, x, y, low=M1, high=M2):
    """Metal pads and single vias at x, y from metal low up to metal high."""
    if low == M1:
        metal(cell, M1, x - 0.145, y - 0.15, x + 0.145, y + 0.15)
    # Metal2 and up are taller to reach their least area (M2.d)
    for level in range(max(low, M2), high + 1):
        metal(cell, level, x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    for level in range(low, high):
        via(cell, level, x, y)


def label(level, text, x, y):
    """A net label on the metal's text layer (x/25) with a small pin shape (x/2)."""
    number = METALS[level][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, snap(x), snap(y)))
    rect(top, (number, 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# ======================================================================
# Transistors
# ======================================================================

def device(role):
    kind, w, l, ng = MOS[role]
    return pcell(layout, kind, {"w": f"{w:.4g}u", "l": f"{l:.4g}u", "ng": ng})


class Mos:
    """One PCell transistor, placed by its drain stripe (the PCell's second) and the bottom of its Activ."""

    def __init__(self, cell, role, drain_x, y, mirror=False):
        cell_of = device(role)
        active = pya.DBox()
        for box in shapes_of(cell_of, ACTIV):
            active += box
        stripes = sorted(shapes_of(cell_of, METALS[M1]), key=lambda b: b.left)
        offset = stripes[1].center().x - active.left
        if mirror:
            # mirrored about a vertical line, so the drain stays at drain_x
            trans = pya.DCplxTrans(1, 180, True, drain_x + offset + active.left, y - active.bottom)
        else:
            trans = pya.DCplxTrans(1, 0, False, drain_x - offset - active.left, y - active.bottom)
        cell.insert(pya.DCellInstArray(cell_of.cell_index(), trans))
        self.cell = cell
        self.active = active.transformed(trans)
        self.stripes = sorted({box.transformed(trans) for box in stripes}, key=lambda b: b.left)
        self.gates = sorted({box.transformed(trans) for box in shapes_of(cell_of, POLY)}, key=lambda b: b.left)
        self.drain = drain_x

    def sources(self):
        return [box.center().x for box in self.stripes if abs(box.center().x - self.drain) > 0.01]


def gate_bar(dev, side, left=None, right=None):
    """Poly bar across every gate at one end, contacted to a Metal1 bar from left to right."""
    cell = dev.cell
    low, high = dev.gates[0].left, dev.gates[-1].right
    if high - low < 0.5:
        # a single short gate is too narrow for a contact row
        low, high = (low + high) / 2 - 0.25, (low + high) / 2 + 0.25
    edge = dev.active.top if side > 0 else dev.active.bottom
    # the bar starts where the gates end, which the small device's contact ends pass
    end = max(box.top for box in dev.gates) if side > 0 else min(box.bottom for box in dev.gates)
    rect(cell, POLY, low, end - side * 0.02, high, edge + side * 0.61)
    contacts = rect(cell, POLY, low, edge + side * 0.31, high, edge + side * 0.47)
    fill(cell, CONT, contacts, 0.16, 0.20, 0.08, 0)
    left = low if left is None else left
    right = high if right is None else right
    return metal(cell, M1, left, edge + side * 0.21, right, edge + side * 0.57)


def shared_gate(lower, upper, y):
    """Poly joining an NMOS's gates to the PMOS's above it, contacted at height y."""
    cell = lower.cell
    low = min(lower.gates[0].left, upper.gates[0].left)
    high = max(lower.gates[-1].right, upper.gates[-1].right)
    if high - low < 0.5:
        low, high = (low + high) / 2 - 0.25, (low + high) / 2 + 0.25
    rect(cell, POLY, low, max(box.top for box in lower.gates) - 0.02, high, min(box.bottom for box in upper.gates) + 0.02)
    rect(cell, POLY, low, y - 0.15, high, y + 0.15)
    fill(cell, CONT, pya.DBox(low, y - 0.08, high, y + 0.08), 0.16, 0.20, 0.08, 0)
    return low, high


def drain_vias(dev, margin=0.0):
    """Metal1 widened over the drain stripe and Via1 onto a Metal2 piece, margin in from the Activ's ends."""
    x, low, high = dev.drain, dev.active.bottom + margin, dev.active.top
    # a short drain is widened to Metal1's least area (M1.d)
    half = max(0.125, snap(0.0905 / dev.active.height() / 2 + 0.0025))
    box = metal(dev.cell, M1, x - half, dev.active.bottom, x + half, high)
    metal(dev.cell, M2, x - 0.125, low, x + 0.125, high)
    fill(dev.cell, VIAS[M1][0], pya.DBox(box.left, low, box.right, high), 0.19, 0.29, 0.03, 0.05)


def stub(cell, x, y1, y2, width=0.16):
    return metal(cell, M1, x - width / 2, y1, x + width / 2, y2)


# ======================================================================
# Floorplan
# ======================================================================
# The master latch lies above the cell's horizontal axis and the slave,
# the same latch cell mirrored, below it, with a substrate-tie strip on
# the axis. In each latch the tail sits on the vertical axis, and every
# drain of a latch node sits on one Metal2 column at x = -COLUMN (P: mp,
# sp) or +COLUMN (N: mn, sn), from the data device up to the cross PMOS.
# Each half's gates (cross NMOS and PMOS, output inverter) share one
# Metal1 bar between the NMOS and the PMOS rows, which reaches the other
# column on Metal3. Heights are the master's.

COLUMN = 1.6               # drain columns
OUTPUT_X = 2.79            # output inverter drains
EDGE_TIE = 3.95            # centres of the substrate ties at the sides

Y_DATA = 1.0               # data pair and tail, bottom
Y_RESET = 3.55
Y_PULLN = 5.25             # cross NMOS, top-aligned with the output NMOS
Y_BAR = 5.89               # gate bars between the rows
Y_PULLP = 6.23             # PMOS row, bottom
Y_NTAP = 7.8               # well-tie strip
NTAP_STRIP = 1.0           # narrower well ties break NBL.a
AXIS_TIE = 0.4             # substrate-tie strip on the axis, height
Y_OUT = {"N": 8.6, "P": 8.05}   # output tracks, Metal3
Y_TOP = 9.15

Y_TAIL_LINK = 3.2          # tail node on Metal2
Y_VSS_LINK = 4.9           # reset sources to the tail sources
CLOCK = 0.45               # clock tracks, Metal3
X_EN = -1.0                # enb from Metal4 to the reset gate

# Each node reaches the other latch's data gate: the P and N nodes on
# Metal3 tracks at these heights, then a Metal2 drop at +-DROP. The
# slave keeps the same tracks as spurs, so every node carries them.
Y_TRACK = {"P": 1.3, "N": 2.2}
DROP = 2.45
# Each gate bar reaches the other column on Metal3 at these heights.
Y_JUMPER = {"N": Y_BAR - 0.6, "P": Y_BAR + 0.6}
X_JUMPER = 1.0

X_RIGHT = 4.4
X_ENABLE = -5.2            # enb column
X_VDD = -5.9
X_LEFT = -6.25

# ======================================================================
# Latch, drawn once
# ======================================================================
# side -1 is the P half (drains on mp), +1 the N half (drains on mn).

tail = Mos(latch, "tail", 0, Y_DATA)
gate_bar(tail, -1, -0.13, 0.13)
halves = {}
for side in (-1, 1):
    mirror = side < 0
    x = side * COLUMN
    halves[side] = {"data": Mos(latch, "data", x, Y_DATA),
                    "pulln": Mos(latch, "pulln", x, Y_PULLN, mirror),
                    "pullp": Mos(latch, "pullp", x, Y_PULLP),
                    "outn": Mos(latch, "outn", side * OUTPUT_X, Y_PULLN + 0.3 - MOS["outn"][1], not mirror),
                    "outp": Mos(latch, "outp", side * OUTPUT_X, Y_PULLP, not mirror)}
reset = Mos(latch, "reset", -COLUMN, Y_RESET)

# data gates face the axis; the bars reach the drops on both sides
for side in (-1, 1):
    reach = side * (DROP + 0.145)
    gates = halves[side]["data"].gates
    gate_bar(halves[side]["data"], -1, min(reach, gates[0].left), max(reach, gates[-1].right))

# node columns
for side in (-1, 1):
    half = halves[side]
    x = side * COLUMN
    for role in ("data", "pulln", "pullp"):
        drain_vias(half[role])
    metal(latch, M2, x - 0.125, Y_DATA, x + 0.125, half["pullp"].active.top)
drain_vias(reset)

# tail node: data sources joined above the pair, then Metal2 to the tail drain
for side in (-1, 1):
    data = halves[side]["data"]
    inner, outer = sorted(data.sources(), key=abs)
    for x in (inner, outer):
        stub(latch, x, data.active.top, Y_TAIL_LINK + 0.1)
    metal(latch, M1, min(inner, outer) - 0.08, Y_TAIL_LINK - 0.1, max(inner, outer) + 0.08, Y_TAIL_LINK + 0.1)
    landing(latch, inner, Y_TAIL_LINK)
metal(latch, M2, -1.235, Y_TAIL_LINK - 0.15, 1.235, Y_TAIL_LINK + 0.15)
landing(latch, 0, Y_TAIL_LINK)

# gates of each half: one bar over the cross pair and the output inverter
for side in (-1, 1):
    half = halves[side]
    cross = shared_gate(half["pulln"], half["pullp"], Y_BAR)
    output = shared_gate(half["outn"], half["outp"], Y_BAR)
    ends = [side * (X_JUMPER - 0.145), *cross, *output]
    metal(latch, M1, min(ends), Y_BAR - 0.15, max(ends), Y_BAR + 0.15)

# each bar to the other column on Metal3, the N bar below the row, the P bar above
for side, node in ((-1, "N"), (1, "P")):
    x, y = side * X_JUMPER, Y_JUMPER[node]
    via(latch, M1, x, Y_BAR)
    metal(latch, M2, x - 0.145, min(y, Y_BAR) - 0.25, x + 0.145, max(y, Y_BAR) + 0.25)
    via(latch, M2, x, y)
    landing(latch, -side * COLUMN, y, M2, M3)
    metal(latch, M3, x + side * 0.145, y - 0.15, -side * (COLUMN + 0.145), y + 0.15)

# node tracks towards the other latch's data gates
for side, node in ((-1, "P"), (1, "N")):
    y = Y_TRACK[node]
    landing(latch, side * COLUMN, y, M2, M3)
    metal(latch, M3, side * (COLUMN + 0.145), y - 0.15, -side * (DROP + 0.145), y + 0.15)

# NMOS sources: the tail's down to the axis strip, the others to the tail's
for x in tail.sources():
    stub(latch, x, -0.1, tail.active.top)
inner, outer = sorted(reset.sources(), key=abs)
metal(latch, M1, inner - 0.08, Y_RESET + 0.05, -0.43, Y_RESET + 0.45)
stub(latch, outer, reset.active.top, Y_VSS_LINK + 0.1)
metal(latch, M1, outer - 0.08, Y_VSS_LINK - 0.1, -0.43, Y_VSS_LINK + 0.1)
for side in (-1, 1):
    half = halves[side]
    source = half["pulln"].sources()[0]
    metal(latch, M1, min(source, side * 0.51) - 0.08, Y_PULLN + 0.05, max(source, side * 0.51) + 0.08, Y_PULLN + 0.25)
    source = half["outn"].sources()[0]
    low = half["outn"].active.bottom
    metal(latch, M1, min(source, side * EDGE_TIE) - 0.08, low + 0.05, max(source, side * EDGE_TIE), low + 0.25)
    for dev in (half["pullp"], half["outp"]):
        for x in dev.sources():
            stub(latch, x, dev.active.top, Y_NTAP + 0.1)

# substrate ties at the sides, joined to the axis strip
for side in (-1, 1):
    low, high = AXIS_TIE / 2 + 0.45, Y_PULLP - 0.31 - 0.35
    tie = pcell(layout, "ptap1", {"w": "0.4u", "l": f"{snap(high - low):.4g}u"})
    latch.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(snap(side * EDGE_TIE - 0.2), snap(low))))
    metal(latch, M1, side * EDGE_TIE - 0.2, 0, side * EDGE_TIE + 0.2, high)

# reset gate, enb from Metal4; its bar's Metal1 covers the contact only,
# so the outer source passes beside it
bar = gate_bar(reset, 1, -COLUMN - 0.13, X_EN + 0.145)
landing(latch, X_EN, bar.center().y, M1, M4)

# one pSD over each half's PMOS, which stand closer than pSD.b allows
PSD = (14, 0)
for side in (-1, 1):
    half = halves[side]
    xs = [half["pullp"].active.left, half["pullp"].active.right, half["outp"].active.left, half["outp"].active.right]
    top_edge = max(half["pullp"].active.top, half["outp"].active.top)
    rect(latch, PSD, min(xs) - 0.18, Y_PULLP - 0.3, max(xs) + 0.18, top_edge + 0.3)

# output inverters: drains to the output tracks
for side, node in ((-1, "N"), (1, "P")):
    half = halves[side]
    x = side * OUTPUT_X
    drain_vias(half["outn"], 0.3)
    drain_vias(half["outp"])
    y = Y_OUT[node]
    metal(latch, M2, x - 0.125, half["outn"].active.bottom + 0.3, x + 0.125, y + 0.25)
    via(latch, M2, x, y)
    metal(latch, M3, x - 0.145, y - 0.15, X_RIGHT, y + 0.15)

# ======================================================================
# Master and slave
# ======================================================================

top.insert(pya.DCellInstArray(latch.cell_index(), pya.DTrans(0, False, 0, 0)))
top.insert(pya.DCellInstArray(latch.cell_index(), pya.DTrans(pya.DTrans.M0)))
BAR = Y_DATA - 0.39        # centre of the data and tail gate bars

tie = pcell(layout, "ptap1", {"w": f"{snap(X_RIGHT - X_LEFT - 0.6):.4g}u", "l": f"{AXIS_TIE:.4g}u"})
top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(snap(X_LEFT + 0.3), snap(-AXIS_TIE / 2))))
metal(top, M1, X_LEFT, -AXIS_TIE / 2, X_RIGHT, AXIS_TIE / 2)

# ======================================================================
# Between the latches
# ======================================================================
# The slave's nodes rise straight to the master's data gates on their
# column lines. The master's nodes come down from their tracks at
# +-DROP to the slave's data gates, which the loop's inversion puts on
# the far side: mp drives the slave's N half and mn its P half.

for side in (-1, 1):
    x = side * COLUMN
    metal(top, M2, x - 0.125, -Y_DATA, x + 0.125, BAR + 0.145)
    via(top, M1, x, BAR)
for side, node in ((1, "P"), (-1, "N")):
    x, y = side * DROP, Y_TRACK[node]
    via(top, M2, x, y)
    metal(top, M2, x - 0.125, -BAR - 0.145, x + 0.125, y + 0.15)
    via(top, M1, x, -BAR)

# The master's drops are longer than the slave's straight runs, so each
# slave spur ends in a Metal2 stub of about the difference.
for side, node in ((1, "P"), (-1, "N")):
    x, y = side * DROP, Y_TRACK[node]
    length = max(0.5, y - Y_DATA + 0.15)
    via(top, M2, x, -y)
    metal(top, M2, x - 0.145, -y + 0.15 - length, x + 0.145, -y + 0.15)

# clocks from the left edge to the tail gates, master on clkp
clocks = {"clkp": CLOCK, "clkn": -CLOCK}
for net, y in clocks.items():
    metal(top, M3, X_LEFT, y - 0.15, 0.145, y + 0.15)
for net, y_bar in (("clkp", BAR), ("clkn", -BAR)):
    y = clocks[net]
    via(top, M2, 0, y)
    metal(top, M2, -0.125, min(y, y_bar) - 0.25, 0.125, max(y, y_bar) + 0.25)
    via(top, M1, 0, y_bar)

# ======================================================================
# Enable inverter, left of the master
# ======================================================================

Y_EN = bar.center().y
enn = Mos(top, "enn", X_ENABLE, 3.7, True)
enp = Mos(top, "enp", X_ENABLE, Y_PULLP, True)
for dev in (enn, enp):
    drain_vias(dev)
gate_x = enn.gates[0].center().x + 0.4
lower = gate_bar(enn, -1, enn.gates[0].center().x - 0.25, gate_x + 0.145)
upper = gate_bar(enp, -1, enp.gates[0].center().x - 0.25, gate_x + 0.145)
landing(top, gate_x, lower.center().y, M1, M3)
landing(top, gate_x, upper.center().y, M1, M3)
metal(top, M3, gate_x - 0.15, lower.center().y, gate_x + 0.15, upper.center().y)
metal(top, M3, X_LEFT, lower.center().y - 0.15, gate_x, lower.center().y + 0.15)
Y_EN_PIN = lower.center().y
source = enn.sources()[0]
metal(top, M1, source - 0.08, enn.active.bottom + 0.1, -EDGE_TIE, enn.active.top - 0.1)
stub(top, enp.sources()[0], enp.active.top, Y_NTAP + 0.1)

# enb down to the slave's reset, over both on Metal4
metal(top, M2, X_ENABLE - 0.125, -Y_EN - 0.25, X_ENABLE + 0.125, enp.active.top)
for sign in (1, -1):
    y = sign * Y_EN
    landing(top, X_ENABLE, y, M2, M4)
    metal(top, M4, X_ENABLE - 0.145, y - 0.15, X_EN + 0.145, y + 0.15)

# ======================================================================
# Supplies: well ties and the rail that joins both halves
# ======================================================================

for sign in (1, -1):
    low = Y_NTAP if sign > 0 else -Y_NTAP - NTAP_STRIP
    tie = pcell(layout, "ntap1", {"w": f"{snap(X_RIGHT - X_LEFT - 0.6):.4g}u", "l": f"{NTAP_STRIP:.4g}u"})
    top.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(snap(X_LEFT + 0.3), snap(low))))
    metal(top, M1, X_LEFT, low, X_RIGHT, low + NTAP_STRIP)
    fill(top, VIAS[M1][0], pya.DBox(X_VDD - 0.2, low, X_VDD + 0.2, low + NTAP_STRIP), 0.19, 0.29, 0.05)
    rect(top, NWELL, X_LEFT, sign * (Y_PULLP - 0.31), X_RIGHT, sign * (Y_NTAP + NTAP_STRIP + 0.31))
metal(top, M2, X_VDD - 0.2, -Y_NTAP - NTAP_STRIP, X_VDD + 0.2, Y_NTAP + NTAP_STRIP)

# ======================================================================
# Pins
# ======================================================================
# Clocks and en on the left edge, the outputs on the right, I above the
# axis and Q below it.

pins = [("clkp", M3, X_LEFT + 0.2, CLOCK), ("clkn", M3, X_LEFT + 0.2, -CLOCK), ("en", M3, X_LEFT + 0.2, Y_EN_PIN),
        ("ip", M3, X_RIGHT - 0.2, Y_OUT["N"]), ("in", M3, X_RIGHT - 0.2, Y_OUT["P"]),
        ("qp", M3, X_RIGHT - 0.2, -Y_OUT["N"]), ("qn", M3, X_RIGHT - 0.2, -Y_OUT["P"]),
        ("vdd", M1, X_RIGHT - 0.5, Y_NTAP + NTAP_STRIP / 2), ("vss", M1, X_RIGHT - 0.5, 0)]
for net, level, x, y in pins:
    label(level, net, x, y)

# ======================================================================
# Output
# ======================================================================

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
width, height = X_RIGHT - X_LEFT, 2 * Y_TOP
print(f"{OUTPUT}: {width:.2f} x {height:.2f} um, {width * height:.1f} um2")
