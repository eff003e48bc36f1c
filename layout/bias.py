# ----------------------------------------------------------------------------
# bias.py  Bias block layout for sky130A, drawn with gdstk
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
NSDM    = (93, 44)
PSDM    = (94, 20)
NPC     = (95, 20)
LVTN    = (125, 44)
RPM     = (86, 20)

LABEL = {MET1: (68, 5, 16), MET2: (69, 5, 16)}

GRID = 0.005

cell = gdstk.Cell("bias")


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


def strap(x, y0, y1, width=0.26):
    rect(MET1, x - width / 2, y0, x + width / 2, y1)


def track(y, x0, x1):
    rect(MET2, x0 - 0.3, y - 0.25, x1 + 0.3, y + 0.25)


def drop(x, y_from, y_bus):
    """Vertical met1 from y_from to a met2 bus, with its via."""
    strap(x, min(y_from, y_bus - 0.16), max(y_from, y_bus + 0.16))
    via1(x, y_bus)


# ----------------------------------------------------------------------------
# Ports, labelled in the subcircuit's order
# ----------------------------------------------------------------------------
PORTS = ["iref", "vbp", "rf", "vbn", "vcm", "vdd", "vss"]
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


class Mos:
    """Multi-finger transistor with vertical poly, diffusion from x0 up from y0."""

    def __init__(self, x0, y0, w, l, nf, bare=()):
        self.x0, self.y0, self.w, self.l, self.nf = x0, y0, w, l, nf
        self.pitch = l + SD
        self.x1 = x0 + nf * self.pitch + SD
        self.y1 = y0 + w
        rect(DIFF, self.x0, y0, self.x1, self.y1)
        self.straps = []
        for r in range(nf + 1):
            self.straps.append(sd_column(self.region(r), y0, self.y1, r not in bare))

    def region(self, r):
        return self.x0 + SD / 2 + r * self.pitch

    def gate(self, f):
        g0 = self.x0 + SD + f * self.pitch
        return g0, g0 + self.l

    def finger(self, f, y0=None, y1=None):
        g0, g1 = self.gate(f)
        rect(POLY, g0, self.y0 - 0.13 if y0 is None else y0,
             g1, self.y1 + 0.13 if y1 is None else y1)


def gate_bar(x0, x1, y0, li_to=None):
    """Poly bar 0.33 tall from y0 with contacts, li and a met1 bar.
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
    mcons = row(cuts[0] - 0.085, cuts[-1] + 0.085, 0.17, 0.36)
    for x in mcons:
        square(MCON, x, yc, 0.17)
    rect(MET1, mcons[0] - 0.145, yc - 0.115, mcons[-1] + 0.145, yc + 0.115)
    return yc


def tap_strip(kind, x0, y0, x1, y1, metal=None):
    """Horizontal tap with contacts and li along it. Met1 and its contacts
    cover only the x spans in metal (default all), so wires can cross."""
    rect(TAP, x0, y0, x1, y1)
    rect(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    yc = (y0 + y1) / 2
    cuts = row(x0 + 0.12, x1 - 0.12, 0.17, 0.34)
    for x in cuts:
        square(LICON, x, yc, 0.17)
    rect(LI, cuts[0] - 0.165, yc - 0.085, cuts[-1] + 0.165, yc + 0.085)
    for m0, m1 in metal or [(x0, x1)]:
        for x in row(max(m0, cuts[0] - 0.085), min(m1, cuts[-1] + 0.085), 0.17, 0.36):
            square(MCON, x, yc, 0.17)
        rect(MET1, m0 - 0.05, y0 - 0.05, m1 + 0.05, y1 + 0.05)


def diode(device, r, yc):
    """Drain column r up to the gate bar's li."""
    x = device.region(r)
    rect(LI, x - 0.085, device.y1 - 0.3, x + 0.085, yc + 0.085)


# ----------------------------------------------------------------------------
# res_high_po
# ----------------------------------------------------------------------------
HEAD = 2.08


def resistor(x, y, length, width, vertical):
    """Straight res_high_po from (x, y), the body's start, along +x or -y.
    Returns the centres of its two heads' met1."""
    def box(layer, a0, b0, a1, b1):
        # a runs along the body from its start, b across it
        if vertical:
            rect(layer, x + b0, y - a0, x + b1, y - a1)
        else:
            rect(layer, x + a0, y + b0, x + a1, y + b1)

    half = width / 2
    box(POLY, -HEAD, -half, length + HEAD, half)
    box(POLYRES, 0, -half, length, half)
    slots = [0.0] if width < 1 else row(-half + 0.3, half - 0.3, 0.19, 0.71)
    mcols = row(-half + 0.08, half - 0.08, 0.17, 0.36)
    heads = []
    for a0, a1 in ((-2.0, 0.0), (length, length + 2.0)):
        for b in slots:
            box(LICON, a0, b - 0.095, a1, b + 0.095)
        box(LI, a0 - 0.08, -half, a1 + 0.08, half)
        for a in row(a0, a1, 0.17, 0.36):
            for b in mcols:
                box(MCON, a - 0.085, b - 0.085, a + 0.085, b + 0.085)
        box(MET1, a0 - 0.055, -half + 0.05, a1 + 0.05, half - 0.05)
        mid = (a0 + a1) / 2
        heads.append((x, y - mid) if vertical else (x + mid, y))
    box(PSDM, -HEAD - 0.11, -half - 0.11, length + HEAD + 0.11, half + 0.11)
    box(NPC, -HEAD - 0.095, -half - 0.095, length + HEAD + 0.095, half + 0.095)
    rpm = max(half + 0.2, 0.635)
    box(RPM, -HEAD - 0.2, -rpm, length + HEAD + 0.2, rpm)
    return heads


# ----------------------------------------------------------------------------
# Mirror row
# ----------------------------------------------------------------------------
# Every finger is 8 um by 2 um on its own diffusion, so each one sees the
# same edges whatever its neighbours. MP0 is R, MP1 A, MP2 B, MP3 C and the
# end dummies x. MP3 sits symmetric about MP0. With sixteen fingers on one
# pitch the other fifteen can't all centre on MP0, so the half pitch left
# over is shared, and MP1's centre sits 0.6 and MP2's 0.67 of a pitch right
# of MP0's.
ORDER     = "xABAAAACRCABABAAAx"
FINGER_W  = 8.0
FINGER_L  = 2.0
SLOT      = 2.85
DRAIN_NET = {"R": "iref", "A": "top", "B": "vbn", "C": "vcm"}

# Buses under the row, nearest first
BUS_Y = {"vdd": -1.4, "iref": -2.3, "top": -3.2, "vbn": -4.1, "vcm": -5.0,
         "hicopy": -5.9}
ROW_X1  = (len(ORDER) - 1) * SLOT + 2 * SD + FINGER_L
LOW_BAR = -0.67
VBP_BAR = FINGER_W + 0.34
NTAP    = (9.0, 9.41)


def gate_x(slot):
    return slot * SLOT + SD + FINGER_L / 2


def mirror_row():
    count = {}
    for slot, name in enumerate(ORDER):
        # Alternate each device's source side, so its currents run both ways
        flip = count.get(name, 0) % 2 == 1
        count[name] = count.get(name, 0) + 1
        device = Mos(slot * SLOT, 0.0, FINGER_W, FINGER_L, 1)
        source, drain = (1, 0) if flip else (0, 1)
        net = {source: "vdd", drain: DRAIN_NET.get(name, "vdd")}
        for r in (0, 1):
            drop(device.region(r), device.straps[r][1], BUS_Y[net[r]])
        if name in "ABC":
            device.finger(0, y1=VBP_BAR + 0.33)
            continue

        # MP0 and the dummies take their gates down to a bar of their own
        device.finger(0, y0=LOW_BAR)
        yc = gate_bar(*device.gate(0), LOW_BAR)
        if name == "R":
            drop(gate_x(slot), yc, BUS_Y["iref"])
        else:
            rect(MET1, device.region(0) - 0.13, yc - 0.115, device.region(1) + 0.13, yc + 0.115)

    # vbp across every mirror finger, out to the right for XRF
    first, last = gate_x(1) - FINGER_L / 2, gate_x(len(ORDER) - 2) + FINGER_L / 2
    yc = gate_bar(first, last, VBP_BAR)
    rect(MET1, last - 1.0, yc - 0.115, XRF_X + 0.3, yc + 0.115)
    label(MET1, "vbp", ROW_X1 + 1.0, yc)

    # Implants, well and its tap
    rect(PSDM, -0.125, -0.125, ROW_X1 + 0.125, FINGER_W + 0.125)
    rect(LVTN, -0.18, -0.18, ROW_X1 + 0.18, FINGER_W + 0.18)
    tap_strip("n", -1.2, NTAP[0], ROW_X1 + 1.2, NTAP[1])
    rect(NWELL, -1.5, -0.6, ROW_X1 + 1.5, NTAP[1] + 0.4)
    drop(-0.9, NTAP[1], BUS_Y["vdd"])
    label(MET1, "vdd", ROW_X1 / 2, (NTAP[0] + NTAP[1]) / 2)


# ----------------------------------------------------------------------------
# Replica stacks
# ----------------------------------------------------------------------------
# The nfets sit under the buses, each gate bar under a mirror gate, so the
# gate risers pass clear of the mirror's drain straps.
N_TOP  = -7.8
LOW_Y  = {"top": -13.6, "hicopy": -14.4, "rep": -15.2, "scr": -16.0, "vss": -16.8}
PTAP   = (-6.7, -6.29)
VSS_X  = -1.5
TOP_X  = gate_x(4)
HIC_X  = gate_x(2)


def nfet(centre, w, l, nf, bare=()):
    width = nf * (l + SD) + SD
    device = Mos(centre - width / 2, N_TOP - w, w, l, nf, bare=bare)
    for f in range(nf):
        device.finger(f, y1=N_TOP + 0.155)
    return device


def down(device, r, net):
    drop(device.region(r), device.straps[r][1], LOW_Y[net])


def replicas():
    # MHC beside MLTR, the mirror that it copies, sources in the middle
    centre = gate_x(1)
    mhc = Mos(centre - 1.215, N_TOP - 4.0, 4.0, 0.5, 1)
    mltr = Mos(centre + 0.135, N_TOP - 4.0, 4.0, 0.5, 1, bare=(1,))
    for device in (mhc, mltr):
        device.finger(0, y1=N_TOP + 0.155)
    yc = gate_bar(mhc.gate(0)[0], mltr.gate(0)[1], N_TOP + 0.155, li_to=mltr.region(1))
    diode(mltr, 1, yc)
    drop(centre, yc, BUS_Y["vbn"])
    down(mhc, 0, "hicopy")
    down(mhc, 1, "vss")
    down(mltr, 0, "vss")
    rect(NSDM, mhc.x0 - 0.125, mhc.y0 - 0.125, mltr.x1 + 0.125, N_TOP + 0.125)

    # MSR beside M1R, the M1 gate replica stack
    msr = nfet(gate_x(3), 4.0, 0.15, 2)
    yc = gate_bar(msr.gate(0)[0], msr.gate(1)[1], N_TOP + 0.155)
    drop(gate_x(3), yc, BUS_Y["hicopy"])
    down(msr, 0, "rep")
    down(msr, 1, "top")
    down(msr, 2, "rep")
    rect(NSDM, msr.x0 - 0.125, msr.y0 - 0.125, msr.x1 + 0.125, N_TOP + 0.125)
    rect(LVTN, msr.x0 - 0.18, msr.y0 - 0.18, msr.x1 + 0.18, N_TOP + 0.18)

    m1r = nfet(gate_x(5), 5.0, 0.25, 1)
    yc = gate_bar(*m1r.gate(0), N_TOP + 0.155)
    drop(gate_x(5), yc, BUS_Y["top"])
    down(m1r, 0, "rep")
    down(m1r, 1, "vss")
    rect(NSDM, m1r.x0 - 0.125, m1r.y0 - 0.125, m1r.x1 + 0.125, N_TOP + 0.125)

    # MCR, the LO pair replica
    mcr = nfet(gate_x(7), 1.5, 0.15, 1, bare=(0,))
    yc = gate_bar(*mcr.gate(0), N_TOP + 0.155, li_to=mcr.region(0))
    diode(mcr, 0, yc)
    drop(gate_x(7), yc, BUS_Y["vcm"])
    down(mcr, 1, "scr")
    rect(NSDM, mcr.x0 - 0.125, mcr.y0 - 0.125, mcr.x1 + 0.125, N_TOP + 0.125)

    # top and hicopy from the buses down to the lower tracks
    drop(TOP_X, BUS_Y["top"], LOW_Y["top"])
    via1(TOP_X, BUS_Y["top"])
    drop(HIC_X, BUS_Y["hicopy"], LOW_Y["hicopy"])
    via1(HIC_X, BUS_Y["hicopy"])
    track(BUS_Y["hicopy"], HIC_X, gate_x(3))

    return {"mhc": mhc, "mltr": mltr, "msr": msr, "m1r": m1r, "mcr": mcr}


# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
XRF_X  = ROW_X1 + 3.5
XRHC_X = -4.5
XRB_Y  = -18.6
XRSR   = (22.5 + HEAD, -10.0)


def resistors(devices):
    # XRF from the vbp bar down to the iref bus
    top, bottom = resistor(XRF_X, VBP_BAR + 0.165 - 1.0, 10.0, 0.69, True)
    drop(XRF_X, bottom[1], BUS_Y["iref"])

    # XRHC from the vdd bus down to the lower hicopy track
    top, bottom = resistor(XRHC_X, -0.3 - HEAD, 9.2, 2.0, True)
    drop(XRHC_X, top[1], BUS_Y["vdd"])
    drop(XRHC_X, bottom[1], LOW_Y["hicopy"])

    # XRB from the lower top track to rf
    rb, rf = resistor(HEAD, XRB_Y, 40.0, 0.69, False)
    drop(rb[0], rb[1], LOW_Y["top"])
    label(MET1, "rf", rf[0], rf[1])

    # XRSR beside MCR, from scr up to the substrate tap
    ground, scr = resistor(*XRSR, 15.0, 0.69, False)
    drop(scr[0], scr[1], LOW_Y["scr"])
    strap(ground[0], ground[1], PTAP[1], 0.4)

    # Substrate tap over the stacks, tied at both ends
    ends = [(VSS_X - 0.2, VSS_X + 0.2), (ground[0] - 0.2, ground[0] + 0.2)]
    tap_strip("p", VSS_X - 0.5, PTAP[0], ground[0] + 0.5, PTAP[1], metal=ends)
    strap(VSS_X, LOW_Y["vss"] - 0.16, PTAP[1], 0.4)
    via1(VSS_X, LOW_Y["vss"])
    label(MET1, "vss", VSS_X, (PTAP[0] + PTAP[1]) / 2)

    # Lower tracks
    taps = {net: [] for net in LOW_Y}
    for net, x in (("top", rb[0]), ("top", TOP_X), ("hicopy", XRHC_X), ("hicopy", HIC_X),
                   ("scr", scr[0]), ("vss", VSS_X)):
        taps[net].append(x)
    for name, r, net in (("mhc", 0, "hicopy"), ("mhc", 1, "vss"), ("mltr", 0, "vss"),
                         ("msr", 0, "rep"), ("msr", 1, "top"), ("msr", 2, "rep"),
                         ("m1r", 0, "rep"), ("m1r", 1, "vss"), ("mcr", 1, "scr")):
        taps[net].append(devices[name].region(r))
    for net, xs in taps.items():
        track(LOW_Y[net], min(xs), max(xs))


# ----------------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------------
def main(path):
    mirror_row()
    devices = replicas()
    resistors(devices)

    # Buses
    track(BUS_Y["vdd"], XRHC_X, ROW_X1)
    track(BUS_Y["iref"], 0.0, XRF_X)
    for net in ("top", "vbn", "vcm"):
        track(BUS_Y[net], 0.0, ROW_X1)
    label(MET2, "iref", ROW_X1 + 1.5, BUS_Y["iref"])
    label(MET2, "vbn", ROW_X1 - 1.0, BUS_Y["vbn"])
    label(MET2, "vcm", ROW_X1 - 1.0, BUS_Y["vcm"])

    write_labels()
    lib = gdstk.Library("bias", unit=1e-6, precision=1e-9)
    lib.add(cell)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias.gds")
