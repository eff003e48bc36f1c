# ----------------------------------------------------------------------------
# tempco.py  Held-code IIP2 with the res_xhigh_po coefficient
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys

sys.path.insert(0, os.getcwd())

from benches.runs import BenchError, environment, printed, simulate, typical_header
from benches.trim import TWOTONE, search, twotone
from analysis.twotone import MeasurementError, format_figures

# Kit coefficient of the res_xhigh_po body
# ngspice drops the body's tc1 and tc2, because the body is a behavioural
# resistor, so the simulated body keeps its 25 C value at every temperature.
# The units are scaled here from their 27 C value to the corner's.
UNIT_MODEL = "sky130_fd_pr__res_xhigh_po"
UNIT_COUNT = 13
UNIT_WIDTH = 1.41
UNIT_LENGTH = 49.87
TC1_BASE = -1.47e-3
TC1_PER_RS = -5e-7
TC2 = 2.7e-6
TNOM = 25.0
REFERENCE_TEMP = 27.0
LENGTH_OFFSET = 0.0592
UNIT_TOLERANCE = 1e-3

# Load span check
OUTPUT_DROP = 0.52


def body_factor(tc1, temp):
    delta = temp - TNOM
    return 1 + tc1 * delta + TC2 * delta ** 2


def scale_factor(rs, temp):
    tc1 = TC1_BASE + TC1_PER_RS * rs
    return body_factor(tc1, temp) / body_factor(tc1, REFERENCE_TEMP), tc1


def scaled_unit(length, scale):
    """Length and mult that scale a unit's body by scale.

    The body goes with the effective length (l - 0.0592). mult enters the
    kit's model only in its mismatch terms, so l * mult is held to keep the
    unit's mismatch draw and its relative sigma as they were.
    """
    scaled = LENGTH_OFFSET + scale * (length - LENGTH_OFFSET)
    return scaled, length / scaled


def scale_netlist(source, target, scale):
    lines = open(source).read().split("\n")
    inside = False
    count = 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1] == "trim_load"
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and UNIT_MODEL in words:
            found = re.search(r"\bl=(\S+)", line)
            if not found or re.search(r"\bmult=", line):
                raise BenchError(f"trim unit without a plain l in {source}: {line.strip()}")
            length, mult = scaled_unit(float(found.group(1)), scale)
            lines[index] = line[:found.start()] + f"l={length:.6f} mult={mult:.8f}" + line[found.end():]
            count += 1
    if count != UNIT_COUNT:
        raise BenchError(f"{count} res_xhigh_po units in trim_load of {source}, not {UNIT_COUNT}")
    with open(target, "w") as handle:
        handle.write("\n".join(lines))


# ----------------------------------------------------------------------------
# Unit check
# ----------------------------------------------------------------------------

def unit_deck(header, length, mult):
    return f"""meilo-mixer trim unit at l = {length}
.include {header}
Vrs rsnode 0 1
Rrs rsnode 0 {{sw_sky130_fd_pr__res_xhigh_po_rs}}
Vunit unit 0 {OUTPUT_DROP}
XU unit 0 0 {UNIT_MODEL} w={UNIT_WIDTH} l={length} mult={mult}
.control
set num_threads=1
op
let rs = -1/i(vrs)
let runit = -{OUTPUT_DROP}/i(vunit)
echo "rs = $&rs"
echo "runit = $&runit"
.endc
.end
"""


def unit_resistance(folder, header, length, mult):
    log = simulate(folder, unit_deck(header, length, mult))
    return [printed(log, name, folder) for name in ("rs", "runit")]


def unit_scale(env, temp):
    """The corner's scale, checked on one unit with the header's own draw.

    The same header and seed give both runs the same single draw, so the
    ratio of the two units shows the body scale and the held mismatch.
    """
    folder = env["SIGNOFF_DIR"]
    rs, plain = unit_resistance(os.path.join(folder, "unit_plain"), env["SIGNOFF_HEADER"], UNIT_LENGTH, 1)
    scale, tc1 = scale_factor(rs, temp)
    length, mult = scaled_unit(UNIT_LENGTH, scale)
    _, scaled = unit_resistance(os.path.join(folder, "unit_scaled"), env["SIGNOFF_HEADER"], f"{length:.6f}", f"{mult:.8f}")
    ratio = scaled / plain
    if abs(ratio / scale - 1) > UNIT_TOLERANCE:
        raise BenchError(f"scaled unit gives {ratio:.6f} of the plain one, not {scale:.6f}")
    return dict(xhigh_rs=rs, xhigh_tc1=tc1, xhigh_scale=scale, unit_ratio=ratio, unit_plain_ohm=plain)


# ----------------------------------------------------------------------------
# Load span
# ----------------------------------------------------------------------------

def span_deck(header, netlist):
    return f"""meilo-mixer trim load span
.include {header}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vhigh high 0 {{vdd}}
Voff offout 0 {{vdd-{OUTPUT_DROP}}}
Von onout 0 {{vdd-{OUTPUT_DROP}}}
XOFF offout 0 0 0 0 0 offb4 offb3 offb2 offb1 offb0 vdd 0 trim_load
XON onout high high high high high onb4 onb3 onb2 onb1 onb0 vdd 0 trim_load
.control
set num_threads=1
op
let goff = i(voff)/{OUTPUT_DROP}
let gon = i(von)/{OUTPUT_DROP}
let span = 200*(goff - gon)/(goff + gon)
echo "goff = $&goff"
echo "gon = $&gon"
echo "span = $&span"
.endc
.end
"""


def load_span(env, netlist, name):
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    log = simulate(folder, span_deck(env["SIGNOFF_HEADER"], netlist))
    values = {key: printed(log, key, folder) for key in ("goff", "gon", "span")}
    if not values["goff"] > 0 or not values["gon"] > values["goff"]:
        raise BenchError(f"load conductances out of order in {folder}: {values}")
    return values["span"]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="tempco.py")
    parser.add_argument("--span", action="store_true",
                        help="load span at codes 0 and 31 only, with and without the coefficient")
    span_only = parser.parse_args(argv).span
    env = environment() if not span_only else environment_for_span()
    temp = corner_temperature()
    netlist = os.path.join(env["SIGNOFF_DIR"], "cells_tempco.spice")

    figures = unit_scale(env, temp)
    scale_netlist(env["SIGNOFF_NETLIST"], netlist, figures["xhigh_scale"])

    # Code 0 puts load_p at its lowest conductance, and code 31 mirrors it.
    if span_only:
        plain = load_span(env, env["SIGNOFF_NETLIST"], "span_plain")
        scaled = load_span(env, netlist, "span_scaled")
        figures.update(span_code0_pct=scaled, span_code31_pct=-scaled,
                       span_plain_code0_pct=plain, span_plain_code31_pct=-plain)
        print("\n".join(format_figures(figures)))
        return 0

    # Code from the typical search on the unscaled netlist
    header = os.path.join(env["SIGNOFF_DIR"], "typical_header.spice")
    with open(header, "w") as handle:
        handle.write(typical_header(env["SIGNOFF_SEED"]))
    code, crossing, _, _ = search(env, header)

    # Two-tone at the corner on the scaled copy
    held = twotone(dict(env, SIGNOFF_NETLIST=netlist), code, TWOTONE)
    figures = dict(code=code, code_crossing=crossing, **figures)
    for name in ("iip2_dbm", "iip2_bound", "iip3_dbm", "gain_db", "offset_mv", "floor_dbc", "switch_share",
                 "im2_inphase_uv", "im2_quadrature_uv"):
        figures[name] = held[name]
    print("\n".join(format_figures(figures)))
    return 0


def corner_temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP is not set to a temperature") from None


def environment_for_span():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasurementError, ValueError, OSError) as err:
        print(f"tempco: error: {err}", file=sys.stderr)
        sys.exit(1)
