# ----------------------------------------------------------------------------
# iqtrim.py  I/Q gain-balance trim and its check at each corner
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys

sys.path.insert(0, os.getcwd())

from analysis.iq import gain_code, measure_iq, step_from_impedance
from analysis.twotone import format_figures, read_record
from benches.runs import (CONTROL, BenchError, corner_shift, environment, fixture, printed, require_same_draw,
                          run_command, simulate, write_typical_header)

FIXTURE = "benches/iqfixture.spice"
HELD_CODE = 8

# Short stimulus
# A 910 MHz tone puts the judged output at 10 MHz, so one output period
# fits a 0.1 us window.
LO_FREQ = 900e6
RF_FREQ = 910e6
RF_AMPLITUDE = "10.5m"
STEP = "27.7777777778p"
SETTLE = 0.1e-6
WINDOW = 0.1e-6

# Code step in the record's corner run
# The Q gain code moves from 8 to the held code after the first window.
# Only the outputs' DC levels move, through the output pole (about 6 ns),
# so 50 ns settles them.
STEP_SETTLE = 0.05e-6

# Output load
STEP_FREQ = 10e6
DC_FREQ = 1e3


def bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def stepped_gain(text, first, second, at):
    """The Q gain sources as steps from code first to code second at time at."""
    lines = []
    for bit, (before, after) in enumerate(zip(bits(first), bits(second))):
        lines.append(f"Vqg{bit} qg{bit} 0 pwl(0 {{vdd*{before}}} {at:.6g} {{vdd*{before}}} "
                     f"{at + 20e-12:.6g} {{vdd*{after}}})")
    text, count = re.subn(r"^Vqg[0-3] qg[0-3] 0 \{.*\}\n", "", text, flags=re.M)
    if count != 4:
        raise BenchError(f"{FIXTURE} holds {count} Q gain sources, not 4")
    return text + "\n".join(lines) + "\n"


def pass_deck(header, netlist, first, second=None):
    text = fixture(netlist, FIXTURE)
    stop = SETTLE + WINDOW
    if second is not None:
        text = stepped_gain(text, first, second, stop)
        stop += STEP_SETTLE + WINDOW
    return f"""meilo-mixer I/Q short pass
.include {header}
.include {netlist}
{text}
.param rf_amp1={RF_AMPLITUDE} rf_freq1={RF_FREQ:g} qgain={first}
.options interp
.tran {STEP} {stop:.6g}
{CONTROL}
save v(rf) v(outip) v(outin) v(outqp) v(outqn)
run
wrdata pass.dat v(rf) v(outip) v(outin) v(outqp) v(outqn)
let delvto = 1000*@m.xmrs.msky130_fd_pr__nfet_01v8[delvto]
echo "mrs_delvto_mv = $&delvto"
.endc
.end
"""


def exact(pattern, replace, text, what):
    text, count = re.subn(pattern, replace, text, flags=re.M)
    if count != 1:
        raise BenchError(f"{FIXTURE}: {what} matched {count} times, not once")
    return text


def brought_out(text, pins, i_pins, q_pins, top_ports, dut_pins):
    """The fixture with channel nodes brought out as pins.

    pins are iq_channel's new ports, i_pins and q_pins the nodes that the I
    and Q instances tie to them, top_ports mixer_iq's new ports and dut_pins
    the nodes that XDUT ties to those. Only port lists change, so ngspice
    draws the same mismatch as in the fixture itself.
    """
    text = exact(r"^(\.subckt iq_channel [^\n]*(?:\n\+[^\n]*)*? vdd vss)$", rf"\1 {pins}", text,
                 "the iq_channel port list")
    text = exact(r"^(\.subckt mixer_iq [^\n]*(?:\n\+[^\n]*)*? iref vdd vss)$", rf"\1 {top_ports}", text,
                 "the mixer_iq port list")
    text = exact(r"^(\+ igain3 igain2 igain1 igain0 vbp vbn vcm vdd vss) iq_channel$", rf"\1 {i_pins} iq_channel",
                 text, "the I channel instance")
    text = exact(r"^(\+ qgain3 qgain2 qgain1 qgain0 vbp vbn vcm vdd vss) iq_channel$", rf"\1 {q_pins} iq_channel",
                 text, "the Q channel instance")
    return exact(r"^(\+ [^\n]* iref vdd 0) mixer_iq$", rf"\1 {dut_pins} mixer_iq", text, "the XDUT instance")


def load_fixture(netlist):
    """The fixture with the Q channel's switch gates brought out and held at 0 V.

    With its switches off, the Q channel's outputs see only their load: R_L
    and C_L with the trim units, the gain load with its switches, the 0.5 pF
    next stage and the wiring.
    """
    text = brought_out(fixture(netlist, FIXTURE), "gp gn", "igp ign", "qgp qgn", "qgp qgn", "qgp qgn")
    return text + "Vqgp qgp 0 0\nVqgn qgn 0 0\n"


def load_deck(header, netlist):
    """The Q channel's differential output load impedance at gain codes 0 and 15."""
    runs = []
    for code in (0, 15):
        runs.append(f"alterparam qgain={code}\nreset")
        for tag, freq in (("_dc", DC_FREQ), ("", STEP_FREQ)):
            runs.append(f"""ac lin 1 {freq:g} {freq:g}
let zd = v(outqp) - v(outqn)
let zre = real(zd)
let zim = imag(zd)
echo "z{code}{tag}_re = $&zre"
echo "z{code}{tag}_im = $&zim\"""")
    run_lines = "\n".join(runs)
    return f"""meilo-mixer I/Q output load
.include {header}
.include {netlist}
{load_fixture(netlist)}
Iacp 0 outqp dc 0 ac 1
Iacn 0 outqn dc 0 ac 1 180
{CONTROL}
{run_lines}
.endc
.end
"""


def load_steps(folder, header, netlist):
    log = simulate(folder, load_deck(header, netlist))
    z = {}
    for code in (0, 15):
        for tag in ("dc", "ac"):
            suffix = "_dc" if tag == "dc" else ""
            z[code, tag] = complex(printed(log, f"z{code}{suffix}_re", folder),
                                   printed(log, f"z{code}{suffix}_im", folder))
    return {
        "step_db": step_from_impedance(z[0, "ac"], z[15, "ac"]),
        "step_dc_db": step_from_impedance(z[0, "dc"], z[15, "dc"]),
    }


def short_pass(folder, header, netlist, first, second=None):
    log = simulate(folder, pass_deck(header, netlist, first, second))
    record = read_record(os.path.join(folder, "pass.dat"), ("rf", "outip", "outin", "outqp", "outqn"))
    result = {"before": measure_iq(record, RF_FREQ, LO_FREQ, SETTLE, WINDOW),
              "draw": printed(log, "mrs_delvto_mv", folder)}
    if second is not None:
        start = SETTLE + WINDOW + STEP_SETTLE
        result["after"] = measure_iq(record, RF_FREQ, LO_FREQ, start, WINDOW)
    return result


def typical_code(env, header):
    """The Q gain code from this point's own short pass and output load on the typical header."""
    folder = env["SIGNOFF_DIR"]
    typical = short_pass(os.path.join(folder, "typical_pass"), header, env["SIGNOFF_NETLIST"], HELD_CODE)
    steps = load_steps(os.path.join(folder, "typical_load"), header, env["SIGNOFF_NETLIST"])
    error = typical["before"]["gain_error_signed_db"]
    return {"code": gain_code(error, steps["step_db"]), "error_db": error, "before": typical["before"],
            "draw": typical["draw"], "step_db": steps["step_db"], "step_dc_db": steps["step_dc_db"]}


def check_draw(chosen, corner, shift=None):
    """Stop unless the corner's pass drew M1R as the typical pass that chose its code did."""
    require_same_draw({"mrs_delvto_mv": chosen["draw"]}, {"mrs_delvto_mv": corner["draw"]},
                      "the corner's short pass", shift)
    return 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="iqtrim.py")
    parser.add_argument("--before", action="store_true",
                        help="at slow and fast, also read the errors at code 8 before the step to the held code")
    before_record = parser.parse_args(argv).before
    env = environment()
    folder = env["SIGNOFF_DIR"]
    header = write_typical_header(env)
    chosen = typical_code(env, header)
    code = chosen["code"]

    # At tt the typical pass was this corner's pass at code 8, and a code of
    # 8 needs no second pass. Elsewhere the record mode adds a window at code
    # 8 before the step to the held code.
    if env["SIGNOFF_CORNER"] == "tt":
        if code == HELD_CODE:
            corner = {"before": chosen["before"], "draw": chosen["draw"]}
        else:
            corner = short_pass(os.path.join(folder, "corner_pass"), env["SIGNOFF_HEADER"],
                                env["SIGNOFF_NETLIST"], code)
        before, after = chosen["before"], corner["before"]
        steps = chosen
    else:
        if before_record:
            corner = short_pass(os.path.join(folder, "corner_pass"), env["SIGNOFF_HEADER"],
                                env["SIGNOFF_NETLIST"], HELD_CODE, code)
            before, after = corner["before"], corner["after"]
        else:
            corner = short_pass(os.path.join(folder, "corner_pass"), env["SIGNOFF_HEADER"],
                                env["SIGNOFF_NETLIST"], code)
            before, after = None, corner["before"]
        steps = load_steps(os.path.join(folder, "corner_load"), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])

    figures = {
        "gain_code": code,
        "typical_error_db": chosen["error_db"],
        "typical_step_db": chosen["step_db"],
        "step_db": steps["step_db"],
        "step_dc_db": steps["step_dc_db"],
        "gain_i_db": after["gain_i_db"],
        "gain_q_db": after["gain_q_db"],
    }
    if before is not None:
        figures.update({
            "gain_error_before_db": before["gain_error_signed_db"],
            "phase_error_before_deg": before["phase_departure_deg"],
            "irr_before_db": before["irr_db"],
        })
    figures.update({
        "gain_error_signed_db": after["gain_error_signed_db"],
        "gain_error_db": after["gain_error_db"],
        "phase_departure_deg": after["phase_departure_deg"],
        "phase_error_deg": after["phase_error_deg"],
        "irr_db": after["irr_db"],
        "irr_bound": after["irr_bound"],
    })
    shift = corner_shift(os.path.join(folder, "draw_shift"), header, env["SIGNOFF_HEADER"],
                         env["SIGNOFF_NETLIST"], fixture(env["SIGNOFF_NETLIST"], FIXTURE), ["mrs_delvto_mv"])
    figures["same_draw"] = check_draw(chosen, corner, shift)
    print("\n".join(format_figures(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(run_command("iqtrim", main))
