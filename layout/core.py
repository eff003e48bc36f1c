# ----------------------------------------------------------------------------
# core.py  Mixer core layout for sky130A, drawn with gdstk
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import gdstk

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
NWELL   = (64, 20)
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
LVTN    = (125, 44)
RPM     = (86, 20)
URPM    = (79, 20)

LABEL = {MET1: (68, 5, 16), MET2: (69, 5, 16)}

GRID = 0.005

cell = gdstk.Cell("mixer_core")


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


# ----------------------------------------------------------------------------
# Ports, labelled in the subcircuit's order
# ----------------------------------------------------------------------------
PORTS = ["rf", "t", "gp", "gn", "outp", "outn",
         "trim4", "trim3", "trim2", "trim1", "trim0", "vdd", "vss"]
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


def sd_column(x, y0, y1, mcon=True):
    """Contacts and li of one source or drain. Returns the y extent that its
    met1 strap must cover."""
    cuts = row(y0 + 0.12, y1 - 0.12, 0.17, 0.34)
    for y in cuts:
        square(LICON, x, y, 0.17)
    lo, hi = cuts[0] - 0.085, cuts[-1] + 0.085
    rect(LI, x - 0.085, lo - 0.08, x + 0.085, hi + 0.08)
    if mcon:
        for y in row(lo, hi, 0.17, 0.36):
            square(MCON, x, y, 0.17)
    return lo - 0.06, hi + 0.06


def strap(x, y0, y1, width=0.26):
    rect(MET1, x - width / 2, y0, x + width / 2, y1)


class Mos:
    """Multi-finger transistor with vertical poly, diffusion from x0 up from y0."""

    def __init__(self, x0, y0, w, l, nf, sd=SD, bare=()):
        self.x0, self.y0, self.w, self.l, self.nf, self.sd = x0, y0, w, l, nf, sd
        self.pitch = l + sd
        self.x1 = x0 + nf * self.pitch + sd
        self.y1 = y0 + w
        rect(DIFF, self.x0, y0, self.x1, self.y1)
        self.straps = []
        for r in range(nf + 1):
            self.straps.append(sd_column(self.region(r), y0, self.y1, r not in bare))

    def region(self, r):
        return self.x0 + self.sd / 2 + r * self.pitch

    def gate(self, f):
        g0 = self.x0 + self.sd + f * self.pitch
        return g0, g0 + self.l

    def finger(self, f, y0=None, y1=None):
        g0, g1 = self.gate(f)
        rect(POLY, g0, self.y0 - 0.13 if y0 is None else y0,
             g1, self.y1 + 0.13 if y1 is None else y1)

    def implant(self, layer, margin=0.125):
        rect(layer, self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)


def gate_bar(x0, x1, y0, li_to=None, metal=True):
    """Poly bar 0.33 tall from y0 with contacts, li and an optional met1 bar.
    li_to stretches the li bar to reach another x."""
    if x1 - x0 < 0.33:
        centre = (x0 + x1) / 2
        x0, x1 = centre - 0.165, centre + 0.165
    rect(POLY, x0, y0, x1, y0 + 0.33)
    yc = y0 + 0.165
    cuts = row(x0 + 0.08, x1 - 0.08, 0.17, 0.34)
    for x in cuts:
        square(LICON, x, yc, 0.17)
    rect(NPC, x0 - 0.02, y0 - 0.02, x1 + 0.02, y0 + 0.35)
    lo, hi = cuts[0] - 0.165, cuts[-1] + 0.165
    if li_to is not None:
        lo, hi = min(lo, li_to - 0.085), max(hi, li_to + 0.085)
    rect(LI, lo, yc - 0.085, hi, yc + 0.085)
    if metal:
        mcons = row(cuts[0] - 0.085, cuts[-1] + 0.085, 0.17, 0.36)
        for x in mcons:
            square(MCON, x, yc, 0.17)
        rect(MET1, mcons[0] - 0.145, yc - 0.115, mcons[-1] + 0.145, yc + 0.115)
    return yc


def tap_strip(kind, x0, y0, x1, y1):
    """Tap diffusion with contacts, li and met1 over it (horizontal or vertical)."""
    rect(TAP, x0, y0, x1, y1)
    rect(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if x1 - x0 >= y1 - y0:
        yc = (y0 + y1) / 2
        cuts = row(x0 + 0.12, x1 - 0.12, 0.17, 0.34)
        for x in cuts:
            square(LICON, x, yc, 0.17)
        rect(LI, cuts[0] - 0.165, yc - 0.085, cuts[-1] + 0.165, yc + 0.085)
        for x in row(cuts[0] - 0.085, cuts[-1] + 0.085, 0.17, 0.36):
            square(MCON, x, yc, 0.17)
    else:
        xc = (x0 + x1) / 2
        cuts = row(y0 + 0.12, y1 - 0.12, 0.17, 0.34)
        for y in cuts:
            square(LICON, xc, y, 0.17)
        rect(LI, xc - 0.085, cuts[0] - 0.165, xc + 0.085, cuts[-1] + 0.165)
        for y in row(cuts[0] - 0.085, cuts[-1] + 0.085, 0.17, 0.36):
            square(MCON, xc, y, 0.17)
    rect(MET1, x0 - 0.05, y0 - 0.05, x1 + 0.05, y1 + 0.05)


# ----------------------------------------------------------------------------
# Resistor array
# ----------------------------------------------------------------------------
UNIT_L    = 49.87
UNIT_W    = 1.41
HEAD      = 2.08
RL_W      = 4.0
RL_HALF   = 4.85
RL_UPPER  = 10.5
PITCH     = 2.06
URPM_EDGE = 0.46
RL_CENTRE = 6.235
MID_X     = 2.0
FIRST     = 11.44

# Half row, axis outwards, mirrored on the other side
# Bit 2's single unit of each load sits on the axis. Each series pair of
# bit 0 is adjacent, so its bottom joint stays in li.
HALF_ROW = [("p", 4), ("n", 4), ("p", 3), ("n", 3), ("p", 0), ("p", 0),
            ("n", 0), ("n", 0), ("p", 1), ("n", 1), ("p", 4), ("n", 4)]
AXIS     = [(-PITCH / 2, "p", 2), (PITCH / 2, "n", 2)]

# Top buses, nearest the array first
# Bits 0 and 1 are even series chains, so they start on an s bus and end
# at the top as well: on a top output bus, tied down to the output bus.
TOP_ORDER = [("out", "p"), ("out", "n"), ("j0", "p"), ("j0", "n")] + [
    (load, bit) for bit in (4, 3, 2, 1, 0) for load in ("p", "n")]
TOP_Y = {key: UNIT_L + 3.75 + i * 1.0 for i, key in enumerate(TOP_ORDER)}

# Bottom buses: bit 1's joint across the axis, then the outputs
J1_Y  = {"p": -2.6, "n": -3.3}
OUT_Y = {"p": -5.6, "n": -4.2}

VSS_BAR = (-7.2, -6.7)
SPINE   = 40.4


def unit_head(x, y0, y1):
    for xs in (x - 0.355, x + 0.355):
        rect(LICON, xs - 0.095, y0, xs + 0.095, y1)
    rect(LI, x - UNIT_W / 2, y0 - 0.08, x + UNIT_W / 2, y1 + 0.08)
    for xs in (x - 0.54, x - 0.18, x + 0.18, x + 0.54):
        for y in row(y0, y1, 0.17, 0.36):
            square(MCON, xs, y, 0.17)


def xres(x):
    rect(POLY, x - UNIT_W / 2, -HEAD, x + UNIT_W / 2, UNIT_L + HEAD)
    rect(POLYRES, x - UNIT_W / 2, 0, x + UNIT_W / 2, UNIT_L)
    unit_head(x, -2.0, 0.0)
    unit_head(x, UNIT_L, UNIT_L + 2.0)
    rect(MET1, x - 0.655, -2.05, x + 0.655, 0.055)
    rect(MET1, x - 0.655, UNIT_L - 0.055, x + 0.655, UNIT_L + 2.05)


def up(x, key, taps):
    """Top head to a top bus."""
    y = TOP_Y[key]
    strap(x, UNIT_L + 0.5, y + 0.16, 0.32)
    via1(x, y)
    taps[key].append(x)


def down(x, y, taps, key):
    """Bottom head to a bottom bus."""
    strap(x, y - 0.16, -0.5, 0.32)
    via1(x, y)
    taps[key].append(x)


def li_joint(xa, xb):
    """Bottom heads of two adjacent units joined in li."""
    rect(LI, min(xa, xb), -1.6, max(xa, xb), -0.4)


def rl(x, base):
    half = RL_W / 2
    top = base + RL_HALF
    rect(POLY, x - half, base - HEAD, x + half, top + HEAD)
    rect(POLYRES, x - half, base, x + half, top)
    for y0, y1 in ((base - 2.0, base), (top, top + 2.0)):
        for xs in row(x - half + 0.3, x + half - 0.3, 0.19, 0.71):
            rect(LICON, xs - 0.095, y0, xs + 0.095, y1)
        rect(LI, x - half, y0 - 0.08, x + half, y1 + 0.08)
        for xs in row(x - half + 0.1, x + half - 0.1, 0.17, 0.36):
            for ys in row(y0, y1, 0.17, 0.36):
                square(MCON, xs, ys, 0.17)
        rect(MET1, x - half + 0.02, y0 - 0.05, x + half - 0.02, y1 + 0.05)


def resistor_array():
    taps = {key: [] for key in TOP_ORDER}
    taps.update({("j1", load): [] for load in ("p", "n")})
    taps.update({("bottom", load): [] for load in ("p", "n")})

    # Units
    # Bits 2 to 4 run from their s bus to the output. Bit 1 runs from the
    # left unit's s bus through the bottom joint to the right unit, which
    # ends on the top output bus. Bit 0 runs left inner, left outer, across
    # the top joint, right outer, right inner.
    placements = list(AXIS)
    for side in (-1, 1):
        for i, (load, bit) in enumerate(HALF_ROW):
            placements.append((side * (FIRST + i * PITCH), load, bit))
    for x, load, bit in placements:
        xres(x)
        if bit >= 2:
            up(x, (load, bit), taps)
            yo = OUT_Y[load]
            down(x, yo, taps, ("bottom", load))
        elif bit == 1:
            up(x, (load, 1) if x < 0 else ("out", load), taps)
            down(x, J1_Y[load], taps, ("j1", load))
    for load in ("p", "n"):
        inner = FIRST + HALF_ROW.index((load, 0)) * PITCH
        outer = inner + PITCH
        up(-inner, (load, 0), taps)
        up(-outer, ("j0", load), taps)
        up(outer, ("j0", load), taps)
        up(inner, ("out", load), taps)
        li_joint(-inner, -outer)
        li_joint(inner, outer)

    # Dummies, both heads to the vss spine
    count = len(HALF_ROW)
    for side in (-1, 1):
        for d in (0, 1):
            xres(side * (FIRST + (count + d) * PITCH))
        inner = side * (FIRST + count * PITCH - 0.655)
        rect(MET1, inner, -2.05, side * SPINE, 0.055)
        rect(MET1, inner, UNIT_L - 0.055, side * SPINE, UNIT_L + 2.05)

    # Load resistors
    # Each R_L is two series halves on a cross-quad about the array centre,
    # load_p upper left and lower right, so that gradients in both
    # directions cancel. vdd enters at the upper halves, the outputs leave
    # from the lower ones, and the two midpoints cross in met2 and met3.
    for side in (-1, 1):
        x = side * RL_CENTRE
        rl(x, 0.0)
        rl(x, RL_UPPER)
        rect(RPM, x - RL_W / 2 - 0.2, -HEAD - 0.2, x + RL_W / 2 + 0.2, RL_UPPER + RL_HALF + HEAD + 0.2)
        strap(x, RL_UPPER + RL_HALF + 0.5, NTAP[0] + 0.2, 1.0)
        load = "n" if side < 0 else "p"
        yo = OUT_Y[load]
        strap(x, yo - 0.16, -0.5, 1.0)
        for xv in (x - 0.35, x, x + 0.35):
            square(VIA1, xv, yo, 0.15)
        rect(MET2, x - 0.5, yo - 0.13, x + 0.5, yo + 0.13)
        taps[("bottom", load)].append(x)

    # Midpoints, upper bottom head to the lower top head across the axis
    upper, lower = RL_UPPER - 1.0, RL_HALF + 1.0
    for side in (-1, 1):
        for y in (upper, lower):
            for xv in (side * RL_CENTRE - 0.35, side * RL_CENTRE + 0.35):
                via1(xv, y)
    rect(MET2, -RL_CENTRE - 0.6, upper - 0.3, MID_X + 0.3, upper + 0.3)
    rect(MET2, MID_X - 0.3, lower - 0.3, MID_X + 0.3, upper + 0.3)
    rect(MET2, MID_X - 0.3, lower - 0.3, RL_CENTRE + 0.6, lower + 0.3)
    for xv in (RL_CENTRE - 0.35, RL_CENTRE + 0.35):
        via2(xv, upper)
    for xv in (-RL_CENTRE - 0.35, -RL_CENTRE + 0.35):
        via2(xv, lower)
    rect(MET3, -MID_X - 0.3, upper - 0.3, RL_CENTRE + 0.6, upper + 0.3)
    rect(MET3, -MID_X - 0.3, lower - 0.3, -MID_X + 0.3, upper + 0.3)
    rect(MET3, -RL_CENTRE - 0.6, lower - 0.3, -MID_X + 0.3, lower + 0.3)

    # Implants and resistor markers
    last = FIRST + (count + 1) * PITCH + UNIT_W / 2
    axis = PITCH / 2 + UNIT_W / 2
    rect(PSDM, -last - 0.175, -HEAD - 0.11, last + 0.175, UNIT_L + HEAD + 0.11)
    rect(NPC, -last - 0.175, -HEAD - 0.095, last + 0.175, UNIT_L + HEAD + 0.095)
    rect(URPM, -axis - URPM_EDGE, -HEAD - 0.2, axis + URPM_EDGE, UNIT_L + HEAD + 0.2)
    for side in (-1, 1):
        rect(URPM, side * (FIRST - UNIT_W / 2 - URPM_EDGE), -HEAD - 0.2,
             side * (last + URPM_EDGE), UNIT_L + HEAD + 0.2)
    return taps


def top_output_risers(taps):
    """Top output buses down to the output buses, in met3 over the units."""
    # Each riser sits in the gap beyond the bus's last unit, so that no
    # via2 lands on a unit's via1.
    for load in ("p", "n"):
        x = max(taps[("out", load)]) + PITCH / 2
        taps[("out", load)].append(x)
        via2(x, TOP_Y[("out", load)])
        rect(MET3, x - 0.2, OUT_Y[load] - 0.165, x + 0.2, TOP_Y[("out", load)] + 0.165)
        via2(x, OUT_Y[load])
        taps[("bottom", load)].append(x)


# ----------------------------------------------------------------------------
# Supply-end switches and bit inverters
# ----------------------------------------------------------------------------
# Bit k is 2^k unit widths of 3 um in fingers of at most 12 um, tops
# aligned under the gate bars.
SW_FINGERS = {0: (1, 3.0), 1: (1, 6.0), 2: (1, 12.0), 3: (2, 12.0), 4: (4, 12.0)}
SW_TALL   = 12.0
NTAP      = (TOP_Y[TOP_ORDER[-1]] + 1.45, TOP_Y[TOP_ORDER[-1]] + 1.86)
SW_TOP    = NTAP[1] + 0.59 + SW_TALL
INV_RAIL  = (SW_TOP + 0.7, SW_TOP + 1.0)
PINV_Y0   = SW_TOP + 1.4
NINV_Y0   = SW_TOP + 2.94
GAP_Y     = SW_TOP + 2.59
NWELL_TOP = SW_TOP + 2.49
VSS_RAIL  = (SW_TOP + 3.76, SW_TOP + 4.17)
CHANNEL_Y = {bit: SW_TOP + 4.75 + 0.6 * bit for bit in range(5)}
DRAIN_BAR = (SW_TOP - 1.5, SW_TOP - 0.6)
INV_W     = 1.35
COL_GAP   = 1.2


def inverter(xi, bit, load, trim_label):
    """Bit inverter with its source column at xi. Returns the output x and
    the x where it meets the trimb channel."""
    pfet = Mos(xi - 0.3, PINV_Y0, 0.84, 0.15, 1, sd=0.6, bare=(1,))
    pfet.implant(PSDM)
    nfet = Mos(xi - 0.3, NINV_Y0, 0.42, 0.15, 1, sd=0.6, bare=() if load == "p" else (1,))
    nfet.implant(NSDM)
    g0, g1 = pfet.gate(0)
    rect(POLY, g0, PINV_Y0 - 0.13, g1, NINV_Y0 + 0.42 + 0.13)

    # Sources to the rails
    strap(xi, INV_RAIL[0], pfet.straps[0][1])
    strap(xi, nfet.straps[0][0], VSS_RAIL[1])

    # Input contact in the gap
    rect(POLY, xi - 0.165, GAP_Y - 0.165, g1, GAP_Y + 0.165)
    square(LICON, xi, GAP_Y, 0.17)
    rect(NPC, xi - 0.185, GAP_Y - 0.185, xi + 0.185, GAP_Y + 0.185)
    rect(LI, xi - 0.2, GAP_Y - 0.085, xi + 0.2, GAP_Y + 0.085)
    square(MCON, xi, GAP_Y, 0.17)
    rect(MET1, xi - 0.2, GAP_Y - 0.13, xi + 0.2, GAP_Y + 0.13)

    # Output down to the switch gate in li
    xo = pfet.region(1)
    rect(LI, xo - 0.085, SW_TOP + 0.235, xo + 0.085, NINV_Y0 + 0.42 - 0.04)

    if load == "p":
        label(MET1, trim_label, xi, GAP_Y)
        # trimb goes up to the channel for load_n
        yc = NINV_Y0 + 0.21
        rect(MET1, xo - 0.13, yc - 0.2, xo + 0.13, yc + 0.2)
        square(VIA1, xo, yc, 0.15)
        rect(MET2, xo - 0.13, yc - 0.085 - 0.075, xo + 0.13, CHANNEL_Y[bit] + 0.16)
        via1(xo, CHANNEL_Y[bit])
        return xo, xo
    # load_n reads trimb from the channel
    square(VIA1, xi, GAP_Y, 0.15)
    rect(MET2, xi - 0.13, GAP_Y - 0.16, xi + 0.13, CHANNEL_Y[bit] + 0.16)
    via1(xi, CHANNEL_Y[bit])
    return xo, xi


def switch(x0, nf, width):
    """Supply-end pfet: sources down to the n-tap bar, drains to a met2 bar
    and a via2 for the riser. Returns the device and the riser x."""
    device = Mos(x0, SW_TOP - width, width, 0.15, nf)
    device.implant(PSDM)
    for f in range(nf):
        device.finger(f, y1=SW_TOP + 0.155)
    drains = []
    for r in range(nf + 1):
        x = device.region(r)
        lo, hi = device.straps[r]
        if r % 2 == 0:
            strap(x, NTAP[0] + 0.2, hi)
        else:
            strap(x, lo, hi)
            square(VIA1, x, SW_TOP - 0.85, 0.15)
            drains.append(x)
    rect(MET2, drains[0] - 0.2, DRAIN_BAR[0], drains[-1] + 0.2, DRAIN_BAR[1])
    riser = (drains[0] + drains[-1]) / 2
    square(VIA2, riser, SW_TOP - 1.25, 0.2)
    return device, riser


def switch_row():
    nf = {bit: SW_FINGERS[bit][0] for bit in range(5)}
    width = {bit: max(nf[bit] * 0.44 + SD, INV_W) for bit in range(5)}
    columns = []
    x = -COL_GAP / 2
    for bit in range(5):
        x -= width[bit]
        columns.append(("p", bit, x))
        x -= COL_GAP
    left = x + COL_GAP
    x = COL_GAP / 2
    for bit in range(5):
        columns.append(("n", bit, x))
        x += width[bit] + COL_GAP
    right = x - COL_GAP

    channel = {bit: [] for bit in range(5)}
    risers = {}
    for load, bit, x0 in columns:
        device, risers[(load, bit)] = switch(x0, *SW_FINGERS[bit])
        xo, xc = inverter(x0 + 0.3, bit, load, "trim%d" % bit)
        channel[bit].append(xc)
        g0 = device.gate(0)[0]
        g1 = device.gate(nf[bit] - 1)[1]
        gate_bar(g0, g1, SW_TOP + 0.155, li_to=xo, metal=False)

    # trimb channel in met1
    for bit, xs in channel.items():
        y = CHANNEL_Y[bit]
        rect(MET1, min(xs) - 0.2, y - 0.15, max(xs) + 0.2, y + 0.15)

    # Risers from the drain bars to the s buses
    for key, x in risers.items():
        ys = TOP_Y[key]
        rect(MET3, x - 0.2, ys - 0.2, x + 0.2, SW_TOP - 1.05)
        via2(x, ys)

    # Rails, well and taps
    edge = 1.0
    xl, xr = left - edge, right + edge
    tap_strip("n", xl, NTAP[0], xr, NTAP[1])
    rect(MET1, xl, INV_RAIL[0], xr, INV_RAIL[1])
    for xv in (xl, xr):
        rect(MET1, xv - 0.25, NTAP[0] - 0.05, xv + 0.25, INV_RAIL[1])
    rect(NWELL, xl - 0.4, NTAP[0] - 0.3, xr + 0.4, NWELL_TOP)

    # Upper n-tap under the inverter rail
    # The 12 um switches put the inverters' pfets beyond latch-up reach of
    # the lower tap. This strip is contacted only in the gaps between the
    # columns, because the inverter outputs cross it in li.
    y0, y1 = INV_RAIL[0] - 0.05, INV_RAIL[1] + 0.06
    yc = (INV_RAIL[0] + INV_RAIL[1]) / 2
    rect(TAP, xl, y0, xr, y1)
    rect(NSDM, xl - 0.125, y0 - 0.125, xr + 0.125, y1 + 0.125)
    edges = sorted(x0 for _, _, x0 in columns)
    ends = sorted(x0 + width[bit] for _, bit, x0 in columns)
    gaps = [(a + b) / 2 for a, b in zip(ends[:-1], edges[1:])]
    for x in [xl + 0.3, xr - 0.3] + gaps:
        square(LICON, x, yc, 0.17)
        rect(LI, x - 0.085, yc - 0.165, x + 0.085, yc + 0.165)
        square(MCON, x, yc, 0.17)
    tap_strip("p", -SPINE - 0.2, VSS_RAIL[0], SPINE + 0.2, VSS_RAIL[1])
    label(MET1, "vdd", 0.0, (NTAP[0] + NTAP[1]) / 2)
    return risers


# ----------------------------------------------------------------------------
# Switching pair and transconductor
# ----------------------------------------------------------------------------
PAIR_Y0 = -12.5
PAIR_W  = 4.0
GM_Y0   = -20.0
GM_W    = 5.0
RING_X  = 5.4
RING_Y  = -21.15

# Two fingers share each drain, so the pattern is set per finger pair
ABBA    = "abbaabba"


def switching_pair():
    nf = 16
    x0 = -(nf * 0.44 + SD) / 2
    pair = Mos(x0, PAIR_Y0, PAIR_W, 0.15, nf)
    top = PAIR_Y0 + PAIR_W
    for f in range(nf):
        if ABBA[f // 2] == "a":
            pair.finger(f, y1=top + 0.67)
        else:
            pair.finger(f, y0=PAIR_Y0 - 0.67)
    a = [f for f in range(nf) if ABBA[f // 2] == "a"]
    b = [f for f in range(nf) if ABBA[f // 2] == "b"]

    # Each gate bar clears the other device's end caps by the 0.21 poly space
    yp = gate_bar(pair.gate(a[0])[0], pair.gate(a[-1])[1], top + 0.34)
    yn = gate_bar(pair.gate(b[0])[0], pair.gate(b[-1])[1], PAIR_Y0 - 0.67)
    label(MET1, "gp", 0.0, yp)
    label(MET1, "gn", 0.0, yn)

    # Drains to outp and outn, sources to t, all in met2 over the fingers
    bus = {"a": -9.05, "b": -10.05, "t": -11.4}
    for r in range(nf + 1):
        x = pair.region(r)
        strap(x, *pair.straps[r])
        square(VIA1, x, bus["t"] if r % 2 == 0 else bus[ABBA[r // 2]], 0.15)
    rect(MET2, pair.x0, bus["a"] - 0.25, pair.x1, bus["a"] + 0.25)
    rect(MET2, pair.x0, bus["b"] - 0.25, pair.x1, bus["b"] + 0.25)
    rect(MET2, pair.x0, bus["t"] - 0.5, pair.x1, bus["t"] + 0.5)
    label(MET2, "t", 2.0, bus["t"])

    # Risers to the output buses
    for x, y, load in ((-1.0, bus["a"], "p"), (1.0, bus["b"], "n")):
        via2(x, y)
        rect(MET3, x - 0.2, y - 0.165, x + 0.2, OUT_Y[load] + 0.165)
        via2(x, OUT_Y[load])

    # End dummies
    # Each dummy has its own diffusion, so all its terminals can sit on vss
    # and LVS drops it.
    for side in (-1, 1):
        dx0 = pair.x1 + 0.4 if side > 0 else pair.x0 - 0.4 - (0.15 + 2 * SD)
        dummy = Mos(dx0, PAIR_Y0, PAIR_W, 0.15, 1)
        dummy.finger(0, y1=top + 0.485)
        g0, g1 = dummy.gate(0)
        xg = (g0 + g1) / 2
        rect(POLY, xg - 0.165, top + 0.155, xg + 0.165, top + 0.485)
        square(LICON, xg, top + 0.32, 0.17)
        rect(NPC, xg - 0.185, top + 0.135, xg + 0.185, top + 0.505)
        rect(LI, dummy.region(0) - 0.085, top + 0.235, dummy.region(1) + 0.085, top + 0.405)
        square(MCON, xg, top + 0.32, 0.17)
        for r in (0, 1):
            strap(dummy.region(r), dummy.straps[r][0], VSS_BAR[0] + 0.1)
        rect(MET1, dummy.region(0), top + 0.19, dummy.region(1), top + 0.45)

    xl = pair.x0 - 0.4 - (0.15 + 2 * SD)
    rect(NSDM, xl - 0.125, PAIR_Y0 - 0.125, -xl + 0.125, top + 0.125)
    rect(LVTN, xl - 0.18, PAIR_Y0 - 0.18, -xl + 0.18, top + 0.18)
    return bus


def transconductor(t_bus):
    nf = 10
    x0 = -(nf * 0.54 + SD) / 2
    gm = Mos(x0, GM_Y0, GM_W, 0.25, nf)
    gm.implant(NSDM)
    top = GM_Y0 + GM_W
    for f in range(nf):
        gm.finger(f, y1=top + 0.155)
    y = gate_bar(gm.gate(0)[0], gm.gate(nf - 1)[1], top + 0.155)
    label(MET1, "rf", 0.0, y)

    yt = -16.5
    for r in range(nf + 1):
        x = gm.region(r)
        if r % 2 == 0:
            strap(x, RING_Y + 0.2, gm.straps[r][1])
        else:
            strap(x, *gm.straps[r])
            square(VIA1, x, yt, 0.15)
    rect(MET2, gm.x0, yt - 0.5, gm.x1, yt + 0.5)
    rect(MET2, -1.0, yt, 1.0, t_bus)

    # p-tap ring, its top side is the vss bar under the array
    tap_strip("p", -RING_X - 0.41, RING_Y, RING_X + 0.41, RING_Y + 0.41)
    for side in (-1, 1):
        xa = side * RING_X
        xb = side * (RING_X + 0.41)
        tap_strip("p", min(xa, xb), RING_Y + 0.41, max(xa, xb), VSS_BAR[0] + 0.05)
    label(MET1, "vss", 0.0, RING_Y + 0.205)


# ----------------------------------------------------------------------------
# Load capacitors
# ----------------------------------------------------------------------------
CAP    = 52.0
CAP_X0 = 8.0
CAP_Y1 = -9.0


def mim(side, load):
    x0 = side * CAP_X0
    x1 = side * (CAP_X0 + CAP)
    xa, xb = min(x0, x1), max(x0, x1)
    y0, y1 = CAP_Y1 - CAP, CAP_Y1
    rect(CAPM, xa, y0, xb, y1)

    # Bottom plate, reaching in over the ring for vss
    if side > 0:
        rect(MET3, RING_X - 0.05, y0 - 0.2, xb + 0.2, y1 + 0.2)
    else:
        rect(MET3, xa - 0.2, y0 - 0.2, -RING_X + 0.05, y1 + 0.2)
    xv = side * (RING_X + 0.205)
    for y in (-19.0, -17.0, -15.0, -13.0, -11.0):
        rect(MET2, xv - 0.2, y - 0.5, xv + 0.2, y + 0.5)
        square(VIA1, xv, y - 0.25, 0.15)
        square(VIA2, xv, y + 0.25, 0.2)

    # Top plate contacts
    # The top plate is reached by a few met4 fingers, not a full sheet. Magic
    # counts met4-to-met3 area and fringe capacitance over the MIM device as
    # wiring, which a sheet would make about 0.2 pF on each output.
    fingers = row(xa + 0.6, xb - 0.6, 0.8, 25.0)
    for x in fingers:
        rect(MET4, x - 0.4, y0 + 0.5, x + 0.4, y1 - 0.5)
        for y in row(y0 + 0.6, y1 - 1.6, 0.2, 1.0):
            square(VIA3, x, y, 0.2)
    rect(MET4, fingers[0] - 0.4, y1 - 1.3, fingers[-1] + 0.4, y1 - 0.5)

    # Top plate up to its output bus
    xc = side * 34.0
    yo = OUT_Y[load]
    rect(MET4, xc - 1.0, y1 - 1.3, xc + 1.0, yo + 0.2)
    rect(MET3, xc - 0.6, yo - 0.35, xc + 0.6, yo + 0.35)
    square(VIA3, xc - 0.3, yo, 0.2)
    square(VIA2, xc + 0.3, yo, 0.2)
    return xc


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------
def main(path):
    taps = resistor_array()
    risers = switch_row()
    bus = switching_pair()
    transconductor(bus["t"] - 0.5)
    caps = {"p": mim(-1, "p"), "n": mim(1, "n")}
    top_output_risers(taps)

    # Top buses
    for key, y in TOP_Y.items():
        xs = taps[key] + ([risers[key]] if key in risers else [])
        rect(MET2, min(xs) - 0.3, y - 0.25, max(xs) + 0.3, y + 0.25)

    # Bit 1 joints
    for load, y in J1_Y.items():
        xs = taps[("j1", load)]
        rect(MET2, min(xs) - 0.3, y - 0.25, max(xs) + 0.3, y + 0.25)

    # Output buses
    for load, y in OUT_Y.items():
        xs = taps[("bottom", load)] + [caps[load], -1.0 if load == "p" else 1.0]
        rect(MET2, min(xs) - 0.7, y - 0.4, max(xs) + 0.7, y + 0.4)
    label(MET2, "outp", -20.0, OUT_Y["p"])
    label(MET2, "outn", 20.0, OUT_Y["n"])

    # vss spine and bar
    for side in (-1, 1):
        xa, xb = side * SPINE, side * (SPINE + 0.41)
        tap_strip("p", min(xa, xb), -2.5, max(xa, xb), UNIT_L + 2.5)
        rect(MET1, min(xa, xb) - 0.05, VSS_BAR[0], max(xa, xb) + 0.05, VSS_RAIL[1] + 0.05)
    tap_strip("p", -SPINE, VSS_BAR[0] + 0.05, SPINE, VSS_BAR[1] - 0.05)

    write_labels()
    lib = gdstk.Library("mixer_core", unit=1e-6, precision=1e-9)
    lib.add(cell)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mixer_core.gds")
