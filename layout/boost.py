# ----------------------------------------------------------------------------
# boost.py  Boost current source layout for sky130A, drawn with gdstk
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import gdstk

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
NWELL = (64, 20)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
LVTN  = (125, 44)

LABEL = {MET1: (68, 5, 16), MET2: (69, 5, 16)}

GRID = 0.005

cell = gdstk.Cell("boost")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def row(lo, hi, size, pitch):
    """Centres of as many cuts of this size as fit in [lo, hi] at this pitch."""
    count = int((hi - lo - size) / pitch + 1e-6) + 1
    span = (count - 1) * pitch
    start = (lo + hi) / 2 - span / 2
    return [start + i * pitch for i in range(count)]


# ----------------------------------------------------------------------------
# Ports, labelled in the subcircuit's order
# ----------------------------------------------------------------------------
PORTS = ["t", "vbp", "vdd"]
labels = {}


def label(layer, name, x, y):
    labels[name] = (layer, x, y)


def write_labels():
    for name in PORTS:
        layer, x, y = labels[name]
        text, pin = LABEL[layer][1], LABEL[layer][2]
        rect((layer[0], pin), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=layer[0], texttype=text))


# ----------------------------------------------------------------------------
# Device pieces
# ----------------------------------------------------------------------------
SD = 0.29


def sd_column(x, y0, y1):
    """Contacts, li and met1 strap of one source or drain."""
    cuts = row(y0 + 0.12, y1 - 0.12, 0.17, 0.34)
    for y in cuts:
        square(LICON, x, y, 0.17)
    lo, hi = cuts[0] - 0.085, cuts[-1] + 0.085
    rect(LI, x - 0.085, lo - 0.08, x + 0.085, hi + 0.08)
    for y in row(lo, hi, 0.17, 0.36):
        square(MCON, x, y, 0.17)
    return lo - 0.06, hi + 0.06


def strap(x, y0, y1, width=0.26):
    rect(MET1, x - width / 2, y0, x + width / 2, y1)


# ----------------------------------------------------------------------------
# MPB
# ----------------------------------------------------------------------------
# Eight 45 um fingers between two dummies on one diffusion. The outer
# regions are sources, so each dummy sits wholly on vdd and LVS drops it.
NF      = 8
W       = 45.0
L       = 2.0
PITCH   = L + SD
GATES   = NF + 2
X1      = GATES * PITCH + SD
BAR_Y   = W + 0.2
T_BUS   = (W - 3.2, W - 1.4)
DUMMY_Y = -0.35

# Guard ring inner edges
RING_X = (-0.9, X1 + 0.9)
RING_Y = (-1.3, W + 1.3)
RING_W = 0.41


def region(r):
    return SD / 2 + r * PITCH


def gate(g):
    g0 = SD + g * PITCH
    return g0, g0 + L


def device():
    rect(DIFF, 0, 0, X1, W)
    straps = [sd_column(region(r), 0, W) for r in range(GATES + 1)]

    # Gates, tied by a poly bar above the diffusion
    for g in range(1, NF + 1):
        g0, g1 = gate(g)
        rect(POLY, g0, -0.13, g1, BAR_Y)
    x0, x1 = gate(1)[0], gate(NF)[1]
    rect(POLY, x0, BAR_Y, x1, BAR_Y + 0.33)
    yc = BAR_Y + 0.165
    cuts = row(x0 + 0.08, x1 - 0.08, 0.17, 0.34)
    for x in cuts:
        square(LICON, x, yc, 0.17)
    rect(NPC, x0 - 0.02, BAR_Y - 0.02, x1 + 0.02, BAR_Y + 0.35)
    rect(LI, cuts[0] - 0.165, yc - 0.085, cuts[-1] + 0.165, yc + 0.085)
    mcons = row(cuts[0] - 0.085, cuts[-1] + 0.085, 0.17, 0.36)
    for x in mcons:
        square(MCON, x, yc, 0.17)
    rect(MET1, mcons[0] - 0.145, yc - 0.115, mcons[-1] + 0.145, yc + 0.115)
    label(MET1, "vbp", (x0 + x1) / 2, yc)

    # Dummy gates, contacted below the diffusion and strapped to vdd
    for g, (ra, rb) in ((0, (0, 1)), (GATES - 1, (GATES - 1, GATES))):
        g0, g1 = gate(g)
        xg = (g0 + g1) / 2
        rect(POLY, g0, DUMMY_Y - 0.165, g1, W + 0.13)
        square(LICON, xg, DUMMY_Y, 0.17)
        rect(NPC, xg - 0.185, DUMMY_Y - 0.185, xg + 0.185, DUMMY_Y + 0.185)
        rect(LI, xg - 0.165, DUMMY_Y - 0.085, xg + 0.165, DUMMY_Y + 0.085)
        square(MCON, xg, DUMMY_Y, 0.17)
        rect(MET1, region(ra) - 0.13, DUMMY_Y - 0.15, region(rb) + 0.13, DUMMY_Y + 0.15)

    # Sources down to the ring, drains to the t bus in met2
    for r in range(GATES + 1):
        x = region(r)
        lo, hi = straps[r]
        if r in range(2, GATES - 1, 2):
            strap(x, lo, hi)
            for y in row(T_BUS[0] + 0.1, T_BUS[1] - 0.1, 0.15, 0.32):
                square(VIA1, x, y, 0.15)
        else:
            strap(x, RING_Y[0] - RING_W / 2, hi)
    rect(MET2, region(2) - 0.2, T_BUS[0], region(GATES - 2) + 0.2, T_BUS[1])
    label(MET2, "t", X1 / 2, sum(T_BUS) / 2)

    rect(PSDM, -0.125, -0.125, X1 + 0.125, W + 0.125)
    rect(LVTN, -0.18, -0.18, X1 + 0.18, W + 0.18)


# ----------------------------------------------------------------------------
# Guard ring and well
# ----------------------------------------------------------------------------
def guard_ring():
    (xa, xb), (ya, yb) = RING_X, RING_Y
    left, bottom, right, top = xa - RING_W, ya - RING_W, xb + RING_W, yb + RING_W
    half = RING_W / 2

    # Sides overlap at the corners, so their li bands run corner to corner
    for x0, y0, x1, y1 in ((left, bottom, right, ya), (left, yb, right, top),
                           (left, bottom, xa, top), (xb, bottom, right, top)):
        rect(TAP, x0, y0, x1, y1)
        rect(NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        rect(MET1, x0 - 0.05, y0 - 0.05, x1 + 0.05, y1 + 0.05)
    for y in (ya - half, yb + half):
        rect(LI, left + 0.04, y - 0.085, right - 0.04, y + 0.085)
        for x in row(left + 0.12, right - 0.12, 0.17, 0.34):
            square(LICON, x, y, 0.17)
        for x in row(left + 0.12, right - 0.12, 0.17, 0.36):
            square(MCON, x, y, 0.17)
    for x in (xa - half, xb + half):
        rect(LI, x - 0.085, bottom + 0.04, x + 0.085, top - 0.04)
        for y in row(ya + 0.17, yb - 0.17, 0.17, 0.34):
            square(LICON, x, y, 0.17)
        for y in row(ya + 0.17, yb - 0.17, 0.17, 0.36):
            square(MCON, x, y, 0.17)

    rect(NWELL, left - 0.4, bottom - 0.4, right + 0.4, top + 0.4)
    label(MET1, "vdd", X1 / 2, ya - half)


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------
def main(path):
    device()
    guard_ring()
    write_labels()
    lib = gdstk.Library("boost", unit=1e-6, precision=1e-9)
    lib.add(cell)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/boost.gds")
