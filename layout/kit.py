# ----------------------------------------------------------------------
# kit.py    kit PCells and via placement for the block scripts
# ----------------------------------------------------------------------

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import pya                 # noqa: E402
import sg13g2_pycell_lib   # noqa: E402,F401

# ======================================================================
# Layers
# ======================================================================

METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
M1, M2, M3, M4, M5, TM1, TM2 = range(7)

# via layer, size, space, enclosure; from the metal below to the one above
# Every array keeps the larger space that big via arrays need (V1.b1).
VIAS = [((19, 0), 0.19, 0.29, 0.05),
        ((29, 0), 0.19, 0.29, 0.05),
        ((49, 0), 0.19, 0.29, 0.05),
        ((66, 0), 0.19, 0.29, 0.05),
        ((125, 0), 0.42, 0.42, 0.42),
        ((133, 0), 0.90, 1.06, 0.50)]

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# ======================================================================
# PCells
# ======================================================================

def pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}")
    return cell


def shapes_of(cell, layer):
    """Boxes of one layer in a cell and below it, in the cell's own coordinates."""
    index = cell.layout().layer(*layer)
    found = set()
    for item in cell.begin_shapes_rec(index).each():
        if not item.shape().is_text():
            found.add(item.shape().dbbox().transformed(item.dtrans()))
    return sorted(found, key=lambda box: (box.left, box.bottom))


# ======================================================================
# Vias
# ======================================================================

def fill(cell, layer, box, size, space, ex, ey=None):
    """An array of square cuts inside box, kept ex and ey from its edges."""
    ey = ex if ey is None else ey
    count = []
    for span, edge in ((box.width(), ex), (box.height(), ey)):
        count.append(max(0, int((span - 2 * edge + space) / (size + space) + 1e-6)))
    pitch = size + space
    # Only the origin is snapped: snapping both edges of each cut changes its size (V1.a).
    x0 = snap(box.center().x - (count[0] * pitch - space) / 2)
    y0 = snap(box.center().y - (count[1] * pitch - space) / 2)
    shapes = cell.shapes(cell.layout().layer(*layer))
    for i in range(count[0]):
        for j in range(count[1]):
            x, y = snap(x0 + i * pitch), snap(y0 + j * pitch)
            shapes.insert(pya.DBox(x, y, x + size, y + size))
    return count[0] * count[1]


def vias(cell, level, box, ex=None, ey=None):
    """Vias from metal level to the one above, filling box."""
    layer, size, space, enclosure = VIAS[level]
    return fill(cell, layer, box, size, space, enclosure if ex is None else ex, ey)


def stack(cell, box, low, high, ex=None, ey=None):
    """Metal on every level from low to high over box, with vias between."""
    for level in range(low, high + 1):
        cell.shapes(cell.layout().layer(*METALS[level])).insert(box)
    for level in range(low, high):
        if not vias(cell, level, box, ex, ey):
            raise ValueError(f"no via {level} fits in {box}")
    return box
