# ----------------------------------------------------------------------------
# lo_buffer.py  LO buffer layout for sky130A, drawn with gdstk
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import gdstk

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
DIFF    = (65, 20)
TAP     = (65, 44)
POLY    = (66, 20)
POLYRES = (66, 13)
LICON   = (66, 44)
LI      = (67, 20)
MCON    = (67, 44)
MET1    = (68, 20)
VIA1    = (68, 44)
MET2    = (69, 20)
VIA2    = (69, 44)
MET3    = (70, 20)
VIA3    = (70, 44)
MET4    = (71, 20)
CAPM    = (89, 44)
NSDM    = (93, 44)
PSDM    = (94, 20)
NPC     = (95, 20)
RPM     = (86, 20)

LABEL = {MET1: (68, 5, 16), MET2: (69, 5, 16)}

GRID = 0.005

cell = gdstk.Cell("lo_buffer")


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


def via1(x, y):
    square(VIA1, x, y, 0.15)
    rect(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(MET2, x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(x, y):
    square(VIA2, x, y, 0.2)
    rect(MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via3(x, y):
    square(VIA3, x, y, 0.2)
    rect(MET3, x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    rect(MET4, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


# ----------------------------------------------------------------------------
# Ports, labelled in the subcircuit's order
# ----------------------------------------------------------------------------
PORTS = ["lop", "lon", "gp", "gn", "vbn", "vcm", "vdd", "vss"]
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
    """Contacts and li of one vertical source or drain. Returns the y extent
    that its met1 strap must cover."""
    cuts = row(y0 + 0.12, y1 - 0.12, 0.17, 0.34)
    for y in cuts:
        square(LICON, x, y, 0.17)
    lo, hi = cuts[0] - 0.085, cuts[-1] + 0.085
    rect(LI, x - 0.085, lo - 0.08, x + 0.085, hi + 0.08)
    for y in row(lo, hi, 0.17, 0.36):
        square(MCON, x, y, 0.17)
    return lo - 0.06, hi + 0.06


def sd_row(y, x0, x1):
    """The same for a horizontal source or drain, with its met1."""
    cuts = row(x0 + 0.12, x1 - 0.12, 0.17, 0.34)
    for x in cuts:
        square(LICON, x, y, 0.17)
    lo, hi = cuts[0] - 0.085, cuts[-1] + 0.085
    rect(LI, lo - 0.08, y - 0.085, hi + 0.08, y + 0.085)
    for x in row(lo, hi, 0.17, 0.36):
        square(MCON, x, y, 0.17)
    rect(MET1, lo - 0.06, y - 0.13, hi + 0.06, y + 0.13)


def strap(x, y0, y1, width=0.26):
    rect(MET1, x - width / 2, y0, x + width / 2, y1)


class Mos:
    """Multi-finger transistor with vertical poly, diffusion from x0 up from y0."""

    def __init__(self, x0, y0, w, l, nf, sd=SD):
        self.x0, self.y0, self.w, self.l, self.nf, self.sd = x0, y0, w, l, nf, sd
        self.pitch = l + sd
        self.x1 = x0 + nf * self.pitch + sd
        self.y1 = y0 + w
        rect(DIFF, self.x0, y0, self.x1, self.y1)
        self.straps = [sd_column(self.region(r), y0, self.y1) for r in range(nf + 1)]

    def region(self, r):
        return self.x0 + self.sd / 2 + r * self.pitch

    def gate(self, f):
        g0 = self.x0 + self.sd + f * self.pitch
        return g0, g0 + self.l

    def finger(self, f, y0=None, y1=None):
        g0, g1 = self.gate(f)
        rect(POLY, g0, self.y0 - 0.13 if y0 is None else y0,
             g1, self.y1 + 0.13 if y1 is None else y1)


def gate_bar(x0, x1, y0):
    """Poly bar 0.33 tall from y0 with contacts, li and a met1 bar."""
    rect(POLY, x0, y0, x1, y0 + 0.33)
    yc = y0 + 0.165
    cuts = row(x0 + 0.08, x1 - 0.08, 0.17, 0.34)
    for x in cuts:
        square(LICON, x, yc, 0.17)
    rect(NPC, x0 - 0.02, y0 - 0.02, x1 + 0.02, y0 + 0.35)
    rect(LI, cuts[0] - 0.165, yc - 0.085, cuts[-1] + 0.165, yc + 0.085)
    mcons = row(cuts[0] - 0.085, cuts[-1] + 0.085, 0.17, 0.36)
    for x in mcons:
        square(MCON, x, yc, 0.17)
    rect(MET1, mcons[0] - 0.145, yc - 0.115, mcons[-1] + 0.145, yc + 0.115)
    return yc, mcons


def poly_contact(x, y):
    """One poly contact up to met1, on a 0.33 um poly pad."""
    rect(POLY, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    square(LICON, x, y, 0.17)
    rect(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    square(MCON, x, y, 0.17)
    rect(MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def tap_strip(x0, y0, x1, y1):
    """Horizontal p-tap with contacts, li and met1."""
    rect(TAP, x0, y0, x1, y1)
    rect(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    yc = (y0 + y1) / 2
    cuts = row(x0 + 0.12, x1 - 0.12, 0.17, 0.34)
    for x in cuts:
        square(LICON, x, yc, 0.17)
    rect(LI, cuts[0] - 0.165, yc - 0.085, cuts[-1] + 0.165, yc + 0.085)
    for x in row(cuts[0] - 0.085, cuts[-1] + 0.085, 0.17, 0.36):
        square(MCON, x, yc, 0.17)
    rect(MET1, x0 - 0.05, y0 - 0.05, x1 + 0.05, y1 + 0.05)


def resistor(x, base, w, l):
    """Vertical res_high_po body from base up, with a 2 um contact head at
    each end. Returns the centre y of the lower and the upper head."""
    half = w / 2
    top = base + l
    rect(POLY, x - half, base - 2.08, x + half, top + 2.08)
    rect(POLYRES, x - half, base, x + half, top)
    for y0, y1 in ((base - 2.0, base), (top, top + 2.0)):
        for xs in row(x - half + 0.25, x + half - 0.25, 0.19, 0.71):
            rect(LICON, xs - 0.095, y0, xs + 0.095, y1)
        rect(LI, x - half, y0 - 0.08, x + half, y1 + 0.08)
        for xs in row(x - half + 0.08, x + half - 0.08, 0.17, 0.36):
            for ys in row(y0, y1, 0.17, 0.36):
                square(MCON, xs, ys, 0.17)
        rect(MET1, x - half + 0.05, y0 - 0.05, x + half - 0.05, y1 + 0.05)
    return base - 1.0, top + 1.0


def resistor_marks(x0, y0, x1, y1):
    """RPM, PSDM and NPC over the poly of one or more resistors."""
    if x1 - x0 < 0.87:
        centre = (x0 + x1) / 2
        rect(RPM, centre - 0.635, y0 - 0.2, centre + 0.635, y1 + 0.2)
    else:
        rect(RPM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    rect(NPC, x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Bottom to top: the tail across the whole width, the vss tap, the pair on
# the axis x = 0, the load row, and the two couplers. R_B of each side runs
# up the outer edge beside its coupler.
TAIL_W   = 40.0
TAIL_L   = 0.5
TAP_Y    = (1.48, 1.89)
TAP_HALF = 12.0
PAIR_Y0  = 3.0
PAIR_W   = 5.0
ISLAND   = 0.3
BUS      = {"tail": 3.8, "gn": 5.3, "gp": 6.8}
RISER_X  = 0.665
RD_W     = 2.0
RD_L     = 4.0
RD_X     = 1.4
RD_BASE  = 12.48
RCM_W    = 12.0
RCM_L    = 5.0
RCM_X    = -9.2
RB_W     = 0.69
RB_L     = 20.0
RB_X     = 19.0
RB_BASE  = 4.58
FEED_X   = 17.9
VCM_Y    = 3.6
CAP      = 16.0
CAP_X0   = 1.0
CAP_Y0   = 20.5


# ----------------------------------------------------------------------------
# Tail
# ----------------------------------------------------------------------------
def tail_device():
    """MLT as one horizontal finger: drain (tail) row below, source row on
    top, gate contacted at the left end."""
    x0, x1 = -TAIL_W / 2, TAIL_W / 2
    rect(DIFF, x0, 0.0, x1, 2 * SD + TAIL_L)
    rect(NSDM, x0 - 0.125, -0.125, x1 + 0.125, 2 * SD + TAIL_L + 0.125)
    rect(POLY, x0 - 1.0, SD, x1 + 0.13, SD + TAIL_L)
    sd_row(SD / 2, x0, x1)
    sd_row(1.5 * SD + TAIL_L, x0, x1)
    gate_y = SD + TAIL_L / 2
    poly_contact(x0 - 0.7, gate_y)
    label(MET1, "vbn", x0 - 0.7, gate_y)

    # Source row to the tap
    tap_strip(-TAP_HALF, TAP_Y[0], TAP_HALF, TAP_Y[1])
    rect(MET1, -TAP_HALF, 1.5 * SD + TAIL_L - 0.13, TAP_HALF, TAP_Y[1])
    label(MET1, "vss", 0.0, sum(TAP_Y) / 2)
    return SD / 2


# ----------------------------------------------------------------------------
# Differential pair
# ----------------------------------------------------------------------------
# ABBA on two diffusions, A (MLP) outside and B (MLN) inside. Each diffusion
# is one A and one B finger on a shared tail, so both devices have two end
# drains of the same size and the gn and gp capacitances match.
def pair(tail_y):
    width = 2 * 0.15 + 3 * SD
    left = Mos(-ISLAND - width, PAIR_Y0, PAIR_W, 0.15, 2)
    right = Mos(ISLAND, PAIR_Y0, PAIR_W, 0.15, 2)
    top = PAIR_Y0 + PAIR_W
    a = [(left, 0), (right, 1)]
    b = [(left, 1), (right, 0)]
    for device, f in a:
        device.finger(f, y1=top + 0.67)
    for device, f in b:
        device.finger(f, y0=PAIR_Y0 - 0.67)

    # Gate bars, each clear of the other device's end caps
    ya, cuts_a = gate_bar(left.gate(0)[0], right.gate(1)[1], top + 0.34)
    yb, cuts_b = gate_bar(left.gate(1)[0], right.gate(0)[1], PAIR_Y0 - 0.67)

    # Drains and tails to met2 buses over the fingers
    nets = {left: ["gn", "tail", "gp"], right: ["gp", "tail", "gn"]}
    for device in (left, right):
        for r, net in enumerate(nets[device]):
            x = device.region(r)
            strap(x, *device.straps[r])
            via1(x, BUS[net])
    rect(MET2, left.region(1) - 0.3, BUS["tail"] - 0.5, right.region(1) + 0.3, BUS["tail"] + 0.5)
    rect(MET2, left.region(0) - 0.2, BUS["gn"] - 0.25, right.region(2) + 0.2, BUS["gn"] + 0.25)
    rect(MET2, -RISER_X - 0.205, BUS["gp"] - 0.25, right.region(0) + 0.2, BUS["gp"] + 0.25)
    label(MET2, "gn", 0.0, BUS["gn"])
    label(MET2, "gp", 0.0, BUS["gp"])

    # Tail riser from MLT's drain row
    via1(-0.3, tail_y)
    rect(MET2, -0.5, tail_y - 0.13, -0.1, BUS["tail"])

    # End dummies
    # Each dummy has its own diffusion, so all its terminals sit on vss
    # and LVS drops it.
    dummy_w = 0.15 + 2 * SD
    edges = {-1: left.x0 - 0.4 - dummy_w, 1: right.x1 + 0.4}
    for side, dx0 in edges.items():
        dummy = Mos(dx0, PAIR_Y0, PAIR_W, 0.15, 1)
        dummy.finger(0, y1=top + 0.485)
        g0, g1 = dummy.gate(0)
        xg = (g0 + g1) / 2
        rect(POLY, xg - 0.165, top + 0.155, xg + 0.165, top + 0.485)
        square(LICON, xg, top + 0.32, 0.17)
        rect(NPC, xg - 0.185, top + 0.135, xg + 0.185, top + 0.505)
        rect(LI, dummy.region(0) - 0.085, top + 0.235, dummy.region(1) + 0.085, top + 0.405)
        square(MCON, xg, top + 0.32, 0.17)
        rect(MET1, dummy.region(0) - 0.13, top + 0.19, dummy.region(1) + 0.13, top + 0.45)
        for r in (0, 1):
            strap(dummy.region(r), TAP_Y[0], top + 0.45)
    xl = edges[-1]
    rect(NSDM, xl - 0.125, PAIR_Y0 - 0.125, -xl + 0.125, top + 0.125)
    return (cuts_a[0], ya), (cuts_b[-1], yb)


# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------
# R_DP and R_DN side by side about the axis, R_CM beside them on the left.
# All three carry current upwards to a common cm head row.
def loads():
    rcm_base = RD_BASE - (RCM_L - RD_L)
    low_cm, high_cm = resistor(RCM_X, rcm_base, RCM_W, RCM_L)
    label(MET1, "vdd", RCM_X, low_cm)
    for side, net in ((-1, "gp"), (1, "gn")):
        x = side * RD_X
        low, high = resistor(x, RD_BASE, RD_W, RD_L)

        # Drain riser in met3, via2 on its bus
        xr = side * RISER_X
        via2(xr, BUS[net])
        rect(MET3, xr - 0.2, BUS[net], xr + 0.2, low + 0.5)
        rect(MET3, min(x, xr) - 0.2, low + 0.1, max(x, xr) + 0.2, low + 0.5)
        via2(x, low + 0.3)
        via1(x, low - 0.3)
        rect(MET2, x - 0.185, low - 0.43, x + 0.185, low + 0.485)
    rect(MET1, RCM_X, high - 0.3, RD_X, high + 0.3)
    resistor_marks(RCM_X - RCM_W / 2, rcm_base - 2.08, RD_X + RD_W / 2, RD_BASE + RD_L + 2.08)


# ----------------------------------------------------------------------------
# Couplers and input bias
# ----------------------------------------------------------------------------
def coupler(side, port):
    """MIM with its bottom plate on the LO input and its top plate led out
    in met4 to the outer edge. Returns the top plate's landing in met2."""
    xa, xb = sorted((side * CAP_X0, side * (CAP_X0 + CAP)))
    y0, y1 = CAP_Y0, CAP_Y0 + CAP
    rect(CAPM, xa, y0, xb, y1)

    # Bottom plate, with its via2 row above the capacitor
    rect(MET3, xa - 0.2, y0 - 0.2, xb + 0.2, y1 + 1.3)
    yv = y1 + 0.8
    for x in row(xa + 1.0, xb - 1.0, 0.2, 2.0):
        via2(x, yv)
    rect(MET2, xa + 0.5, yv - 0.25, xb - 0.5, yv + 0.25)
    label(MET2, port, (xa + xb) / 2, yv)

    # Top plate fingers and bar
    fingers = row(xa + 0.6, xb - 0.6, 0.8, 5.0)
    for x in fingers:
        rect(MET4, x - 0.4, y0 + 0.5, x + 0.4, y1 - 0.5)
        for y in row(y0 + 0.6, y1 - 1.6, 0.2, 1.0):
            square(VIA3, x, y, 0.2)
    rect(MET4, fingers[0] - 0.4, y1 - 1.3, fingers[-1] + 0.4, y1 - 0.5)

    # Top plate lead, down to met2 at R_B's upper head
    # The met3 landing keeps 1.34 um from the capacitor, so it reads as
    # unrelated metal3 and not as part of the bottom plate.
    x_outer = fingers[0] if side < 0 else fingers[-1]
    xp = side * RB_X
    y_lead = RB_BASE + RB_L + 1.6
    rect(MET4, min(xp, x_outer) - 0.3, y_lead - 0.3, max(xp, x_outer) + 0.3, y_lead + 0.3)
    via3(xp, y_lead)
    via2(xp, y_lead - 0.6)
    rect(MET3, xp - 0.3, y_lead - 0.95, xp + 0.3, y_lead + 0.3)
    return xp, y_lead - 0.6


def input_bias(side, landing):
    """R_B from vcm at its lower head to the gate node at its upper head,
    and the gate node's met2 feed down the outer edge. Returns the feed x."""
    x = side * RB_X
    low, high = resistor(x, RB_BASE, RB_W, RB_L)
    resistor_marks(x - RB_W / 2, RB_BASE - 2.08, x + RB_W / 2, RB_BASE + RB_L + 2.08)

    # Upper head to the top plate landing
    xp, yp = landing
    via1(x, high - 0.6)
    rect(MET2, x - 0.185, high - 0.76, x + 0.185, yp + 0.185)
    feed = side * FEED_X
    rect(MET2, min(x, feed) - 0.2, high - 0.8, max(x, feed) + 0.2, high - 0.4)

    # Lower head to the vcm bar
    via1(x, low - 0.5)
    via2(x, VCM_Y)
    rect(MET2, x - 0.185, low - 0.66, x + 0.185, VCM_Y + 0.185)
    return feed, high - 0.4


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------
def main(path):
    tail_y = tail_device()
    (xa, ya), (xb, yb) = pair(tail_y)
    loads()

    feeds = {}
    for side, port in ((-1, "lop"), (1, "lon")):
        landing = coupler(side, port)
        feeds[side] = input_bias(side, landing)

    # Gate feeds: ap onto the A bar from the left, an onto the B bar from
    # the right
    for side, (xg, yg) in ((-1, (xa, ya)), (1, (xb, yb))):
        feed, y_top = feeds[side]
        via1(xg, yg)
        rect(MET2, feed - 0.2, yg - 0.2, feed + 0.2, y_top)
        rect(MET2, min(xg, feed) - 0.2, yg - 0.2, max(xg, feed) + 0.2, yg + 0.2)

    # vcm bar under the pair
    rect(MET3, -RB_X - 0.2, VCM_Y - 0.2, RB_X + 0.2, VCM_Y + 0.2)
    label(MET2, "vcm", RB_X, VCM_Y - 0.55)

    write_labels()
    lib = gdstk.Library("lo_buffer", unit=1e-6, precision=1e-9)
    lib.add(cell)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/lo_buffer.gds")
