# ----------------------------------------------------------------------------
# iqiip2.py  IIP2 trim of each channel of the I/Q mixer, and its two-tone check
# ----------------------------------------------------------------------------

# Each channel of mixer_iq gets the single-channel mixer's trim: the block
# sessions run on that channel inside mixer_iq, with the other channel's LO
# running, the model is fitted to them, and the model's 32-code search picks
# the code. One two-tone run of mixer_iq at both codes then gives each
# channel's IIP2, IIP3 and gain. The Q gain code is the I/Q gain trim's,
# taken from the same typical pass as the iqtrim bench's.

import os
import sys

sys.path.insert(0, os.getcwd())

from analysis.iq import CHANNELS, GAIN_HELD
from analysis.twotone import Record, format_figures, measure_twotone, read_record
from benches.blocks import Target, stepped_code
from benches.iqtrim import FIXTURE, brought_out, typical_code
from benches.model import fitted
from benches.modelruns import best_code, twotone_figures
from benches.runs import (CONTROL, DRAW_ECHOES, DRAWS, BenchError, environment, fixture, printed, require_same_draw, run_command,
                          simulate, write_typical_header)
from benches.trim import STEP, TWOTONE, UNTRIMMED_CODE

SEARCH_CODES = list(range(32))

# About -25 dBm a tone at the gate, as on the single-channel two-tone bench
RF_AMPLITUDE = "18.7m"

# Window
# The two boosts load the bias's vbp filter together, so vbp recovers from
# the LO's start with a time constant of about 0.19 us against the single
# channel's 0.11 us, and the IF tones' settling leaks into the IM2 bin. The
# record therefore runs 0.4 us longer, its window starts at 0.65 us, and the
# same record is also read from the single-channel bench's 0.25 us and from
# 0.45 us.
SETTLE = 0.65e-6
EARLIER = (0.25e-6, 0.45e-6)
WINDOW = dict(TWOTONE, settle=SETTLE)
STOP = f"{SETTLE + TWOTONE['window']:.6g}"

# Nodes of the channel that is not measured
OTHER = {"t": "tx", "gp": "gpx", "gn": "gnx"}


def renamed(text, names):
    """Whole words of the fixture's top-level lines renamed, subcircuits left alone."""
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
        if not inside and words and not words[0].startswith("*") and any(word in names for word in words):
            line = " ".join(names.get(word, word) for word in words)
        if words and words[0].lower() == ".ends":
            inside = False
        lines.append(line)
    return "\n".join(lines) + "\n"


def channel_fixture(netlist, channel, steps=None, gain=GAIN_HELD):
    """The I/Q fixture with one channel's tail and LO gates brought out as t, gp and gn.

    That channel's outputs become outp and outn and its trim sources Vt4 to
    Vt0, as the block sessions expect; the other channel's pins are named
    tx, gpx and gnx and left free. Only port lists and names change, so
    ngspice draws the same mismatch as in the fixture itself. gain is the Q
    gain code.
    """
    if channel not in CHANNELS:
        raise BenchError(f"no channel {channel!r} in mixer_iq")
    judged = ["t", "gp", "gn"]
    other = [OTHER[name] for name in judged]
    added = " ".join(judged + other if channel == "i" else other + judged)
    text = brought_out(fixture(netlist, FIXTURE), "t gp gn", "ti gpi gni", "tq gpq gnq", "ti gpi gni tq gpq gnq",
                       added)

    names = {f"out{channel}p": "outp", f"out{channel}n": "outn"}
    for bit in range(5):
        names[f"{channel}t{bit}"] = f"t{bit}"
        names[f"V{channel}t{bit}"] = f"Vt{bit}"
    text = renamed(text, names)
    if steps:
        text = stepped_code(text, steps)
    return text + f".param qgain={gain}\n"


def target(channel, gain):
    return Target(lambda netlist, steps: channel_fixture(netlist, channel, steps, gain))


def twotone_deck(header, netlist, codes, gain):
    return f"""meilo-mixer I/Q two-tone at I code {codes['i']} and Q code {codes['q']}
.include {header}
.include {netlist}
{fixture(netlist, FIXTURE)}
.param icode={codes['i']} qcode={codes['q']} qgain={gain}
.param rf_amp1={RF_AMPLITUDE} rf_amp2={RF_AMPLITUDE} rf_freq1={TWOTONE['f1']:g} rf_freq2={TWOTONE['f2']:g}

* The single-channel two-tone bench's tolerances and T_LO/80 grid, 0.4 us longer
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 interp
.tran {STEP} {STOP} 0 {STEP}
{CONTROL}
save v(rf) v(outip) v(outin) v(outqp) v(outqn)
run
wrdata twotone.dat v(rf) v(outip) v(outin) v(outqp) v(outqn)
{DRAW_ECHOES}
.endc
.end
"""


def channel_record(record, channel):
    """One channel's columns under the names that measure_twotone reads."""
    positive, negative = CHANNELS[channel]
    columns = {"time": record.columns["time"], "rf": record.columns["rf"],
               "outp": record.columns[positive], "outn": record.columns[negative]}
    return Record(path=f"{record.path} ({channel} channel)", t0=record.t0, step=record.step, columns=columns)


def channel_search(env, header, channel, gain):
    """The model's code for one channel, from block sessions on that channel in mixer_iq."""
    folder = os.path.join(env["SIGNOFF_DIR"], f"channel_{channel}")
    fit = fitted(env, header, os.path.join(folder, "blocks"), target=target(channel, gain))
    model = twotone_figures(os.path.join(folder, "model_search"), fit, fit["vsupply"], SEARCH_CODES)
    return best_code(model), fit, model


def main():
    env = environment()
    if env["SIGNOFF_CORNER"] != "tt":
        raise BenchError(f"the I/Q IIP2 trim runs at tt only, not at {env['SIGNOFF_CORNER']}")
    header = write_typical_header(env)
    gain = typical_code(env, header)["code"]

    codes, fits, models = {}, {}, {}
    for channel in CHANNELS:
        codes[channel], fits[channel], models[channel] = channel_search(env, header, channel, gain)

    folder = os.path.join(env["SIGNOFF_DIR"], "twotone")
    log = simulate(folder, twotone_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], codes, gain))
    record = read_record(os.path.join(folder, "twotone.dat"), ("rf",) + tuple(
        name for channel in CHANNELS for name in CHANNELS[channel]))
    draws = {name: printed(log, name, folder) for name in DRAWS}

    figures = {"gain_code": gain}
    for channel in CHANNELS:
        run = measure_twotone(channel_record(record, channel), **WINDOW)
        model = models[channel]
        code = codes[channel]
        require_same_draw(fits[channel]["draws"], draws,
                          f"the two-tone run's {channel} channel")
        figures.update({
            f"{channel}_code": code,
            f"{channel}_iip2_dbm": run["iip2_dbm"],
            f"{channel}_iip2_bound": run["iip2_bound"],
            f"{channel}_iip3_dbm": run["iip3_dbm"],
            f"{channel}_gain_db": run["gain_db"],
            f"{channel}_offset_mv": run["offset_mv"],
            f"{channel}_im2_inphase_uv": run["im2_inphase_uv"],
            f"{channel}_im2_quadrature_uv": run["im2_quadrature_uv"],
            f"{channel}_drift_uv": run["drift_uv"],
            f"{channel}_model_iip2_dbm": model[code]["iip2_model_dbm"],
            f"{channel}_model_iip2_untrimmed_dbm": model[UNTRIMMED_CODE]["iip2_model_dbm"],
            f"{channel}_same_draw": 1,
        })
        for start in EARLIER:
            early = measure_twotone(channel_record(record, channel), **dict(TWOTONE, settle=start))
            tag = f"{round(start * 1e9)}ns"
            figures.update({
                f"{channel}_iip2_dbm_{tag}": early["iip2_dbm"],
                f"{channel}_iip2_bound_{tag}": early["iip2_bound"],
                f"{channel}_im2_inphase_uv_{tag}": early["im2_inphase_uv"],
                f"{channel}_im2_quadrature_uv_{tag}": early["im2_quadrature_uv"],
                f"{channel}_drift_uv_{tag}": early["drift_uv"],
            })
    print("\n".join(format_figures(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(run_command("iqiip2", main))
