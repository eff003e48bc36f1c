# ----------------------------------------------------------------------------
# modelruns.py  Decks and figures of the Verilog-A mixer model
# ----------------------------------------------------------------------------

import math
import os

import numpy as np

from analysis.twotone import measure_twotone, read_record
from benches.runs import CONTROL, BenchError, simulate

# Gate amplitudes, as the transistor benches' sources give at the gate
CONV_AMPLITUDE = 10e-3
TWOTONE_AMPLITUDE = 18.2e-3

# Record lengths, as in the transistor benches
CONV_STEPS_PER_LO = 40
CONV_SETTLE = 0.1e-6
CONV_WINDOW = 0.25e-6
TWOTONE_STEPS_PER_LO = 80
TWOTONE_SETTLE = 0.25e-6
TWOTONE_WINDOW = 1e-6
IF_OFFSETS = (4e6, 5e6)

# Solver settings
# The model's IM2 sits 80 dB or more under its IF tones, and Newton's
# residual at reltol 1e-5 spreads tens of microvolts over every low bin, so
# the tolerances are tight. The steps are then held on the T_LO grid, where
# the model's local error is far below that.
TRTOL = 1000


def model_card(params):
    fields = " ".join(f"{name}={value:.12g}" for name, value in params.items())
    return f".model mixmod mixer_model {fields}"


def lo_sources(series, lo_freq):
    """Each LO gate as its DC level and its harmonics in series."""
    lines = []
    for side in ("p", "n"):
        wave = series[side]
        count = len(wave["terms"])
        nodes = [f"g{side}"] + [f"g{side}_{k}" for k in range(2, count + 1)] + ["0"]
        for k, (amplitude, phase) in enumerate(wave["terms"], start=1):
            dc = wave["dc"] if k == 1 else 0
            lines.append(f"Vg{side}{k} {nodes[k - 1]} {nodes[k]} "
                         f"sin({dc:.9g} {amplitude:.9g} {k * lo_freq:.12g} 0 0 {phase:.6f})")
    return "\n".join(lines)


def code_lines(code, supply):
    return "\n".join(f"alter vt{bit} = {((code >> bit) & 1) * supply:.6g}" for bit in range(5))


def model_deck(fit, supply, lo_freq, tones, codes, steps_per_lo, stop):
    """One session that runs the model at each code and writes one record a code."""
    params = fit["params"]
    step = 1 / lo_freq / steps_per_lo
    sources = []
    node = "rf"
    for k, (freq, amplitude) in enumerate(tones):
        following = f"rf_{k + 1}" if k + 1 < len(tones) else "0"
        dc = params["vg0"] if k + 1 == len(tones) else 0
        sources.append(f"Vrf{k + 1} {node} {following} sin({dc:.9g} {amplitude:.9g} {freq:.12g} 0 0 0)")
        node = following
    runs = []
    for code in codes:
        runs.append(f"""{code_lines(code, supply)}
tran {step:.12g} {stop:.12g} 0 {step:.12g}
wrdata code_{code}.dat v(rf) v(outp) v(outn)
destroy all""")
    run_lines = "\n".join(runs)
    source_lines = "\n".join(sources)
    return f"""meilo-mixer model run
{model_card(params)}
Ndut rf gp gn outp outn t4 t3 t2 t1 t0 vdd 0 mixmod
Vdd vdd 0 {supply:.6g}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
{lo_sources(fit["lo"], lo_freq)}
{source_lines}
.options reltol=1e-8 vntol=1e-12 abstol=1e-15 trtol={TRTOL} interp
{CONTROL}
save v(rf) v(outp) v(outn)
{run_lines}
.endc
.end
"""


def single_bin(values, time, freq):
    return 2 * np.mean(values * np.exp(-2j * math.pi * freq * time))


def conv_gain(folder, fit, supply, lo_freq=900e6, code=16):
    """Model conversion gain, gate to differential output, as the conv bench takes it."""
    rf_freq = lo_freq + IF_OFFSETS[0]
    stop = CONV_SETTLE + CONV_WINDOW
    simulate(folder, model_deck(fit, supply, lo_freq, [(rf_freq, CONV_AMPLITUDE)], [code],
                                CONV_STEPS_PER_LO, stop), osdi=True)
    record = read_record(os.path.join(folder, f"code_{code}.dat"), ("rf", "outp", "outn"))
    count = round(CONV_WINDOW * lo_freq * CONV_STEPS_PER_LO)
    span = slice(len(record) - count - 1, len(record) - 1)
    time = record.columns["time"][span]
    vd = record.columns["outp"][span] - record.columns["outn"][span]
    gain = abs(single_bin(vd, time, IF_OFFSETS[0])) / abs(single_bin(record.columns["rf"][span], time, rf_freq))
    return 20 * math.log10(gain)


def twotone_figures(folder, fit, supply, codes, lo_freq=900e6):
    """Model two-tone figures at each code, on the transistor bench's record."""
    tones = [(lo_freq + offset, TWOTONE_AMPLITUDE) for offset in IF_OFFSETS]
    stop = TWOTONE_SETTLE + TWOTONE_WINDOW
    simulate(folder, model_deck(fit, supply, lo_freq, tones, codes, TWOTONE_STEPS_PER_LO, stop),
             osdi=True)
    figures = {}
    for code in codes:
        path = os.path.join(folder, f"code_{code}.dat")
        record = read_record(path, ("rf", "outp", "outn"))
        result = measure_twotone(record, flo=lo_freq, f1=tones[0][0], f2=tones[1][0],
                                 settle=TWOTONE_SETTLE, window=TWOTONE_WINDOW,
                                 floor_min=36e6, floor_max=40e6, floor_order=7)
        magnitude = math.hypot(result["im2_inphase_uv"], result["im2_quadrature_uv"])
        if magnitude <= 0:
            raise BenchError(f"model record at code {code} has no IM2 at all")
        # The IM2 bin itself, since the model's floor is far below any bound
        fundamental = result["gain_db"] + result["p_in_dbm"] - 10
        result["iip2_model_dbm"] = result["p_in_dbm"] + fundamental - 20 * math.log10(magnitude * 1e-6)
        result["im2_uv"] = magnitude
        figures[code] = result

        # Each record is 7 MB, so only code 16's is kept
        if code != 16:
            os.remove(path)
    return figures


def band_worst(iip2_by_lo):
    """Lowest IIP2 over the band, with its LO frequency."""
    if not iip2_by_lo:
        raise BenchError("no LO frequency in the band")
    lo_freq = min(iip2_by_lo, key=lambda freq: iip2_by_lo[freq])
    return lo_freq, iip2_by_lo[lo_freq]


def best_code(figures):
    """Code of least IM2 magnitude; ties go to the code nearer 16."""
    if not figures:
        raise BenchError("no model run to choose a code from")
    return min(figures, key=lambda code: (figures[code]["im2_uv"], abs(code - 16)))
