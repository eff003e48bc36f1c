# ----------------------------------------------------------------------------
# blocks.py  Block benches that supply the model's parameters
# ----------------------------------------------------------------------------

import os
import re
from dataclasses import dataclass
from typing import Callable

import numpy as np

from analysis.model_fit import fit_polynomial, load_conductance, load_parameters, pair_currents, tone_phasors
from analysis.twotone import read_record
from benches.runs import CONTROL, DRAW_ECHOES, DRAWS, BenchError, fixture, printed, simulate

# Load codes
# Codes 0 and 31 leave one load with no unit on. Each single bit, and each
# single bit cleared, then gives one unit group of each load.
LOAD_CODES = (0, 31, 1, 2, 4, 8, 16, 30, 29, 27, 23, 15)
BASE_CODE = 16

# Running LO: settling, then ten LO periods on a T_LO/80 grid. The code
# then moves to 31, and ten more periods follow the outputs' settling.
LO_SETTLE_PERIODS = 45
LO_WINDOW_PERIODS = 10
LO_STEPS = 80
SWITCH_CODE = 31
SWITCH_SETTLE_PERIODS = 36

# DC sweeps
GATE_SPAN = 0.05
GATE_STEP = 0.005
PAIR_SPAN = 0.3
PAIR_STEP = 0.01
PAIR_GATE_OFFSET = 0.04
DRAIN_STEP = 0.1

# Pair IM2: two tones of current into the tail, M1's gate held still, one
# run at each code. Their 10 MHz beat fits a 0.1 us coherent window.
PAIR_TONES = (40e6, 50e6)
PAIR_CODES = (0, 31)
PAIR_SETTLE = 0.05e-6
PAIR_WINDOW = 0.1e-6
GATE_AMPLITUDE = 18.2e-3

# Gate IM3: the same tones at M1's gate with the outputs held, so the IF
# tones fall at 40 and 50 MHz and the IM3 products at 30 and 60 MHz
GATE_TONES = PAIR_TONES
GATE_PRODUCTS = (2 * GATE_TONES[0] - GATE_TONES[1], 2 * GATE_TONES[1] - GATE_TONES[0])

FORCING = """
* Forcing sources, open until the control script closes them
Vgf gf 0 dc 0 ac 1
Rgf gf rf 1e12
Vgpf gpf 0 dc 0
Rgpf gpf gp 1e12
Vgnf gnf 0 dc 0
Rgnf gnf gn 1e12
Vxp xp 0 dc 0
Rxp xp outp 1e12
Vxn xn 0 dc 0
Rxn xn outn 1e12
Ixp outp 0 dc 0 ac 1
Ixn outn 0 dc 0 ac 1
"""

CLOSED = "1e-3"
OPEN = "1e12"


def exposed_fixture(netlist, steps=None):
    """The fixture with the mixer's tail and LO gates brought out as pins.

    Only the port lists change, so ngspice expands the same instances in the
    same order and draws the same mismatch as in the fixture itself. steps,
    a list of (time, code), turns the trim sources into steps of the code.
    """
    text = fixture(netlist)
    if steps:
        text = stepped_code(text, steps)
    text, subckts = re.subn(r"^(\.subckt mixer rf lop lon outp outn trim4 trim3 trim2 trim1 trim0 iref vdd vddl vddb vss)$",
                            r"\1 t gp gn", text, flags=re.M)
    text, instances = re.subn(r"^(XDUT rf lop lon outp outn t4 t3 t2 t1 t0 iref vdd vddl vddb 0) mixer$",
                              r"\1 t gp gn mixer", text, flags=re.M)
    if subckts != 1 or instances != 1:
        raise BenchError("the fixture's mixer line or XDUT line has changed")
    return text


@dataclass(frozen=True)
class Target:
    """The channel that the block sessions measure.

    fixture(netlist, steps) gives the fixture with the channel's tail and LO
    gates as the pins t, gp and gn, its outputs as outp and outn and its
    trim sources as Vt4 to Vt0.
    """
    fixture: Callable


MIXER = Target(exposed_fixture)


def stepped_code(text, steps):
    """Trim sources as piecewise-linear steps from one code to the next."""
    edge = 20e-12
    for bit in range(5):
        points = [f"0 {{vdd*{(steps[0][1] >> bit) & 1}}}"]
        for (time, code), (_, before) in zip(steps[1:], steps):
            points.append(f"{time:.9e} {{vdd*{(before >> bit) & 1}}}")
            points.append(f"{time + edge:.9e} {{vdd*{(code >> bit) & 1}}}")
        text, count = re.subn(rf"^Vt{bit} t{bit} 0 \{{.*\}}$", f"Vt{bit} t{bit} 0 pwl({' '.join(points)})",
                              text, flags=re.M)
        if count != 1:
            raise BenchError(f"the fixture's Vt{bit} line has changed")
    return text


def code_levels(code):
    return {f"vt{bit}": ((code >> bit) & 1) for bit in range(5)}


def set_code(code, vsupply):
    return "\n".join(f"alter {name} = {level * vsupply:.6g}" for name, level in code_levels(code).items())


def lo_periods(switched, lead=0):
    periods = lead + LO_SETTLE_PERIODS + LO_WINDOW_PERIODS
    return periods + (SWITCH_SETTLE_PERIODS + LO_WINDOW_PERIODS if switched else 0)


def lead_periods(lead, lo_freq):
    """Whole LO periods in a lead time of ``lead`` seconds."""
    return round(lead * lo_freq)


def lo_control(lo_freq, switched=False, lead=0.0):
    period = 1 / lo_freq
    step = period / LO_STEPS
    stop = lo_periods(switched, lead_periods(lead, lo_freq)) * period
    return f"""
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 interp
{CONTROL}

* Running LO at the gates, code {BASE_CODE}
save v(rf) v(gp) v(gn) v(outp) v(outn) v(t) v(vdd)
tran {step:.12g} {stop:.12g} 0 {step:.12g}
wrdata lo.dat v(rf) v(gp) v(gn) v(outp) v(outn) v(t)
let vsupply = mean(v(vdd))
echo "vsupply = $&vsupply"

* Mismatch draws
{DRAW_ECHOES}
.endc
.end
"""


def forced_control(levels, lo_freq):
    vsupply = levels["vsupply"]
    lines = [f"""
{CONTROL}
save v(outp) v(outn) v(t) i(vxp) i(vxn)

* Loads at the running outputs' levels, pair off
alter rgpf = {CLOSED}
alter rgnf = {CLOSED}
alter vxp = {levels["vop_p"]:.9g}
alter vxn = {levels["vop_n"]:.9g}
alter rxp = {CLOSED}
alter rxn = {CLOSED}"""]
    for code in LOAD_CODES:
        lines.append(f"""{set_code(code, vsupply)}
op
let load_p_{code} = i(vxp)/({vsupply:.9g} - v(outp))
let load_n_{code} = i(vxn)/({vsupply:.9g} - v(outn))
print load_p_{code} load_n_{code}""")
    lines.append(f"""{set_code(BASE_CODE, vsupply)}

* Output capacitance, outputs free
* Ixp and Ixn draw their AC current out of the outputs, hence the sign.
alter rxp = {OPEN}
alter rxn = {OPEN}
ac lin 3 1e6 30e6
let yp = 1/v(outp)
let yn = 1/v(outn)
let cload_p = -imag(yp[2])/(2*pi*30e6)
let cload_n = -imag(yn[2])/(2*pi*30e6)
print cload_p cload_n

* Outputs held at their running levels from here on
alter rxp = {CLOSED}
alter rxn = {CLOSED}
alter rgf = {CLOSED}

* Pair current against the gate, gp held high
alter vgpf = {levels["vhigh"]:.9g}
alter vgnf = {levels["vlow"]:.9g}
dc vgf {levels["vg0"] - GATE_SPAN:.9g} {levels["vg0"] + GATE_SPAN + GATE_STEP / 2:.9g} {GATE_STEP}
wrdata gate.dat i(vxp) i(vxn) v(t)

* The same at the LO crossing, where the tail dips
alter vgpf = {levels["vcross"]:.9g}
alter vgnf = {levels["vcross"]:.9g}
dc vgf {levels["vg0"] - GATE_SPAN:.9g} {levels["vg0"] + GATE_SPAN + GATE_STEP / 2:.9g} {GATE_STEP}
wrdata gate_cross.dat i(vxp) i(vxn) v(t)
alter vgpf = {levels["vhigh"]:.9g}
alter vgnf = {levels["vlow"]:.9g}

* Tail pole, from the gate with gp held high
alter vgf = {levels["vg0"]:.9g}
ac lin 3 1e6 {lo_freq + 4e6:.12g}
let hre = real(v(t))
let him = imag(v(t))
let tail_low_re = hre[0]
let tail_low_im = him[0]
let tail_rf_re = hre[2]
let tail_rf_im = him[2]
print tail_low_re tail_low_im tail_rf_re tail_rf_im

* Pair split against the gate difference, at two pair currents
alter vgnf = {levels["vcross"]:.9g}
dc vgpf {levels["vcross"] - PAIR_SPAN:.9g} {levels["vcross"] + PAIR_SPAN + PAIR_STEP / 2:.9g} {PAIR_STEP}
wrdata pair_0.dat i(vxp) i(vxn) v(t)
alter vgf = {levels["vg0"] + PAIR_GATE_OFFSET:.9g}
dc vgpf {levels["vcross"] - PAIR_SPAN:.9g} {levels["vcross"] + PAIR_SPAN + PAIR_STEP / 2:.9g} {PAIR_STEP}
wrdata pair_1.dat i(vxp) i(vxn) v(t)

* The same with the drains moved apart
alter vgf = {levels["vg0"]:.9g}
alter vxp = {levels["vop_p"] + DRAIN_STEP / 2:.9g}
alter vxn = {levels["vop_n"] - DRAIN_STEP / 2:.9g}
dc vgpf {levels["vcross"] - PAIR_SPAN:.9g} {levels["vcross"] + PAIR_SPAN + PAIR_STEP / 2:.9g} {PAIR_STEP}
wrdata pair_2.dat i(vxp) i(vxn) v(t)
alter vxp = {levels["vop_p"]:.9g}
alter vxn = {levels["vop_n"]:.9g}

* Mismatch draws
{DRAW_ECHOES}
.endc
.end
""")
    return "\n".join(lines)


def pair_im2_control(levels, lo_freq, gm, lead=0.0):
    step = 1 / lo_freq / LO_STEPS
    stop = lead + PAIR_SETTLE + PAIR_WINDOW
    amplitude = gm * GATE_AMPLITUDE
    runs = "\n".join(f"""{set_code(code, levels["vsupply"])}
tran {step:.12g} {stop:.12g} 0 {step:.12g}
wrdata pair_im2_{code}.dat v(outp) v(outn)""" for code in PAIR_CODES)
    return f"""
* Tail tones
Iinj1 0 t sin(0 {amplitude:.9g} {lo_freq + PAIR_TONES[0]:.12g} 0 0 0)
Iinj2 0 t sin(0 {amplitude:.9g} {lo_freq + PAIR_TONES[1]:.12g} 0 0 0)

.options reltol=1e-5 vntol=1e-9 abstol=1e-14 interp
{CONTROL}
save v(outp) v(outn)
alter vgf = {levels["vg0"]:.9g}
alter rgf = {CLOSED}
{runs}
.endc
.end
"""


def gate_im3_control(levels, lo_freq, lead=0.0):
    step = 1 / lo_freq / LO_STEPS
    stop = lead + PAIR_SETTLE + PAIR_WINDOW
    return f"""
* Gate tones around vg0
* Rgf stays open. The tones come from their own sources, because Vgf
* carries no transient function.
Vga ga 0 sin({levels["vg0"]:.9g} {GATE_AMPLITUDE:.9g} {lo_freq + GATE_TONES[0]:.12g} 0 0 0)
Vgb gb ga sin(0 {GATE_AMPLITUDE:.9g} {lo_freq + GATE_TONES[1]:.12g} 0 0 0)
Rga gb rf {CLOSED}

.options reltol=1e-5 vntol=1e-9 abstol=1e-14 interp
{CONTROL}
save v(rf) i(vxp) i(vxn)

* Outputs held at their running levels
alter vxp = {levels["vop_p"]:.9g}
alter vxn = {levels["vop_n"]:.9g}
alter rxp = {CLOSED}
alter rxn = {CLOSED}
{set_code(BASE_CODE, levels["vsupply"])}
tran {step:.12g} {stop:.12g} 0 {step:.12g}
let idiff = i(vxp) - i(vxn)
wrdata gate_im3.dat v(rf) idiff
.endc
.end
"""


def deck(header, netlist, lo_freq, control, steps=None, target=MIXER):
    return (f"meilo-mixer model block benches\n.include {header}\n.include {netlist}\n"
            f"{target.fixture(netlist, steps)}\n.param lo_freq={lo_freq:.12g}\n{FORCING}\n{control}")


def window(record, lo_freq, end_period=None):
    """LO_WINDOW_PERIODS periods of a running-LO record, ending at end_period or at its end."""
    count = LO_WINDOW_PERIODS * LO_STEPS
    end = len(record) if end_period is None else end_period * LO_STEPS + 1
    if end > len(record) or end < count + LO_STEPS:
        raise BenchError(f"{record.path} holds {len(record)} rows, too few for its window")
    return slice(end - count, end)


def read_sweep(path):
    rows = np.loadtxt(path, skiprows=1)
    if rows.ndim != 2 or rows.shape[1] != 4 or len(rows) < 5:
        raise BenchError(f"{path} is not a sweep of four columns")
    return {"x": rows[:, 0], "ixp": rows[:, 1], "ixn": rows[:, 2], "tail": rows[:, 3]}


def run_blocks(folder, header, netlist, lo_freq=900e6, lead=0.0, gate_tones=True, pair_tones=True,
               target=MIXER):
    """The block sessions at one LO frequency; returns what they measured.

    lead (s) runs the LO that much longer before each transient session's
    own settling, for records that check the sessions' timing. Without
    gate_tones the gate-tone session is left out, and the model's cubic term
    then comes from the DC sweep, for the record that checks what it costs.
    Without pair_tones the pair-IM2 session is left out as well, and the
    model carries no pair IM2. target names the channel that they measure.
    """
    period = 1 / lo_freq
    first = lead_periods(lead, lo_freq) + LO_SETTLE_PERIODS + LO_WINDOW_PERIODS
    switch = first * period
    log = simulate(os.path.join(folder, "lo"),
                   deck(header, netlist, lo_freq, lo_control(lo_freq, True, lead),
                        [(0, BASE_CODE), (switch, SWITCH_CODE)], target))
    record = read_record(os.path.join(folder, "lo", "lo.dat"), ("rf", "gp", "gn", "outp", "outn", "t"))
    span = window(record, lo_freq, first)
    switched = window(record, lo_freq)
    columns = {name: record.columns[name][span] for name in ("time", "rf", "gp", "gn", "outp", "outn", "t")}
    levels = {
        "vsupply": printed(log, "vsupply", folder),
        "vop_p": float(np.mean(columns["outp"])),
        "vop_n": float(np.mean(columns["outn"])),
        "vg0": float(np.mean(columns["rf"])),
        "vhigh": float(np.max(columns["gp"])),
        "vlow": float(np.min(columns["gp"])),
        "vcross": float(np.mean(columns["gp"] + columns["gn"]) / 2),
        "tail_mean": float(np.mean(columns["t"])),
        "switched_code": SWITCH_CODE,
        "vop_p_switched": float(np.mean(record.columns["outp"][switched])),
        "vop_n_switched": float(np.mean(record.columns["outn"][switched])),
    }
    draws = {name: printed(log, name, folder) for name in DRAWS}

    forced = os.path.join(folder, "forced")
    log = simulate(forced, deck(header, netlist, lo_freq, forced_control(levels, lo_freq),
                                target=target))
    for name in draws:
        if abs(printed(log, name, forced) - draws[name]) > 1e-9:
            raise BenchError(f"the two block sessions drew different {name}")
    loads = {}
    for side in ("p", "n"):
        loads[side] = {code: printed(log, f"load_{side}_{code}", forced) for code in LOAD_CODES}
    measured = {
        "lo_freq": lo_freq,
        "levels": levels,
        "draws": draws,
        "lo": {name: columns[name] for name in ("time", "gp", "gn")},
        "loads": loads,
        "cload": {side: printed(log, f"cload_{side}", forced) for side in ("p", "n")},
        "tail": {
            "low": complex(printed(log, "tail_low_re", forced), printed(log, "tail_low_im", forced)),
            "rf": complex(printed(log, "tail_rf_re", forced), printed(log, "tail_rf_im", forced)),
            "freq": lo_freq + 4e6,
        },
        "gate": read_sweep(os.path.join(forced, "gate.dat")),
        "gate_cross": read_sweep(os.path.join(forced, "gate_cross.dat")),
        "pair": [read_sweep(os.path.join(forced, f"pair_{k}.dat")) for k in (0, 1)],
        "pair_drain": read_sweep(os.path.join(forced, "pair_2.dat")),
        "drain_step": DRAIN_STEP,
    }

    # Pair IM2, driven at the transconductor's own RF current
    if not pair_tones:
        if gate_tones:
            measured["gate_im3"] = run_gate_im3(os.path.join(folder, "gate_im3"), header, netlist, levels,
                                                lo_freq, lead, target)
        return measured
    gm = transconductance(measured)
    tones = os.path.join(folder, "pair_im2")
    simulate(tones, deck(header, netlist, lo_freq, pair_im2_control(levels, lo_freq, gm, lead), target=target))
    measured["pair_im2"] = {
        "amplitude": gm * GATE_AMPLITUDE,
        "beat": PAIR_TONES[1] - PAIR_TONES[0],
        "phasors": {code: beat_phasors(os.path.join(tones, f"pair_im2_{code}.dat")) for code in PAIR_CODES},
    }
    if gate_tones:
        measured["gate_im3"] = run_gate_im3(os.path.join(folder, "gate_im3"), header, netlist, levels, lo_freq,
                                            lead, target)
    return measured


def run_gate_im3(folder, header, netlist, levels, lo_freq, lead=0.0, target=MIXER):
    """Held-output current at the IF tones and IM3 products of two gate tones."""
    simulate(folder, deck(header, netlist, lo_freq, gate_im3_control(levels, lo_freq, lead), target=target))
    record = read_record(os.path.join(folder, "gate_im3.dat"), ("rf", "idiff"))
    count = round(PAIR_WINDOW / record.step)
    span = slice(len(record) - count - 1, len(record) - 1)
    time = record.columns["time"][span]
    return {
        "amplitude": GATE_AMPLITUDE,
        "tones": GATE_TONES,
        "gate": tone_phasors(time, record.columns["rf"][span], [lo_freq + tone for tone in GATE_TONES]),
        "current": tone_phasors(time, record.columns["idiff"][span], GATE_TONES + GATE_PRODUCTS),
    }


def transconductance(measured):
    params = load_parameters(measured["loads"])
    levels = measured["levels"]
    currents = {side: load_conductance(params, side, BASE_CODE) * (levels["vsupply"] - levels[f"vop_{side}"])
                for side in ("p", "n")}
    ip, in_ = pair_currents(measured["gate"], currents)
    return fit_polynomial(measured["gate"]["x"] - levels["vg0"], ip + in_)["gm"]


def beat_phasors(path):
    """Each output at the tail tones' beat, against absolute time."""
    record = read_record(path, ("outp", "outn"))
    count = round(PAIR_WINDOW / record.step)
    span = slice(len(record) - count - 1, len(record) - 1)
    time = record.columns["time"][span]
    beat = PAIR_TONES[1] - PAIR_TONES[0]
    return {side: complex(2 * np.mean(record.columns[f"out{side}"][span] * np.exp(-2j * np.pi * beat * time)))
            for side in ("p", "n")}


def run_lo(folder, header, netlist, lo_freq, target=MIXER):
    """The running-LO session alone, for another LO frequency."""
    log = simulate(folder, deck(header, netlist, lo_freq, lo_control(lo_freq), target=target))
    record = read_record(os.path.join(folder, "lo.dat"), ("rf", "gp", "gn", "outp", "outn", "t"))
    span = window(record, lo_freq)
    return {
        "lo_freq": lo_freq,
        "draws": {name: printed(log, name, folder) for name in DRAWS},
        "lo": {name: record.columns[name][span] for name in ("time", "gp", "gn")},
    }
