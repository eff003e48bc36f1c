# ----------------------------------------------------------------------------
# trim.py  IIP2 trim code search and two-tone check
# ----------------------------------------------------------------------------

import argparse
import os
import sys

sys.path.insert(0, os.getcwd())

from analysis.search import choose_code, measure_imbalance, zero_crossing_code
from analysis.trimline import line_best_code, nearest_code
from analysis.twotone import format_figures, measure_twotone, read_record
from benches.model import band_figures, model_search, parameter_figures
from benches.runs import (CONTROL, DRAWS, BenchError, corner_shift, environment, fixture, printed,
                          require_same_draw, run_command, simulate, write_typical_header)

ROOT = os.getcwd()
UNTRIMMED_CODE = 16
SEARCH_CODES = (0, 31)

# Search stimulus
# Two tones 10 MHz apart, off the spectrum's grid of the reported figures so
# that a 0.1 us window is coherent. The differential IM2 at 10 MHz, signed
# against the common-mode IM2, is affine in the code and vanishes with the
# IM2 of the 904 and 905 MHz tones.
SEARCH_AMPLITUDE = "33m"
SEARCH_FREQ1 = 940e6
SEARCH_FREQ2 = 950e6
SEARCH_TONE = 10e6
SEARCH_SETTLE = 0.1e-6
SEARCH_WINDOW = 0.1e-6
STEP = "13.8888888889p"

# Two-tone figures
# In CI the floor bins are free of products up to the seventh order (36 to
# 40 MHz). The 2 us resolution record puts every product on a whole-MHz bin,
# so its floor is read in the half-MHz bins between them, clear of the skirts
# beside DC, the IF tones and the IM3 products.
TWOTONE = dict(flo=900e6, f1=904e6, f2=905e6, settle=0.25e-6, window=1e-6,
               floor_min=36e6, floor_max=40e6, floor_order=7)
RESOLUTION = dict(flo=900e6, f1=904e6, f2=905e6, settle=0.25e-6, window=2e-6,
                  floor_min=8.5e6, floor_max=20.5e6, floor_offgrid=1e6, floor_guard=2e6)
TWOTONE_STEPS_SETTLE = 18000

# At slow (ss, 1.62 V, -40 C) the bias nodes vbp and vcm still recover from
# the LO's start 0.25 us after it, with a time constant of about 0.1 us, and
# the outputs' drift across the window reads 9 to 18 uV. From 0.35 us it
# reads 0.2 to 1.9 uV on the five samples and the IM2 phasor moves by 0.3 uV
# or less for a window 0.1 us later on samples 2, 4 and 5 (design note 28),
# so the held record at slow opens there.
SLOW_SETTLE = 0.35e-6

# At fast (ff, 1.98 V, 85 C) the drift read rings from one start to the next
# (-3.5, 3.0 and -0.6 uV on sample 4 for starts of 0.25, 0.35 and 0.45 us),
# and its leak sets the floor that turns a trimmed IIP2 near 65 dBm into a
# bound. The held record at fast opens at 0.45 us, where the ring has decayed
# to under 1 uV (design note 28).
FAST_SETTLE = 0.45e-6
HELD_SETTLE = {"slow": SLOW_SETTLE, "fast": FAST_SETTLE}

# Settling record: one run long enough for the window to start up to 0.4 us
# after the CI window, read at each start below
SETTLING_STARTS = (0.25e-6, 0.35e-6, 0.45e-6, 0.55e-6, 0.65e-6)
SETTLING_SHIFT = 0.2e-6

# Extra LO time before each block session, for the timing record
BLOCK_LEAD = 0.4e-6


def search_deck(header, netlist, code):
    return f"""meilo-mixer trim search at code {code}
.include {header}
.include {netlist}
{fixture(netlist)}
.param code={code} rf_amp1={SEARCH_AMPLITUDE} rf_freq1={SEARCH_FREQ1:g}
.param rf_amp2={SEARCH_AMPLITUDE} rf_freq2={SEARCH_FREQ2:g}
.options reltol=1e-5 vntol=1e-9 abstol=1e-14 interp
.tran {STEP} {SEARCH_SETTLE + SEARCH_WINDOW:g} 0 {STEP}
{CONTROL}
save v(outp) v(outn)
run
wrdata search.dat v(outp) v(outn)
let delvto = 1000*@m.xmrs.msky130_fd_pr__nfet_01v8[delvto]
echo "mrs_delvto_mv = $&delvto"
.endc
.end
"""


def twotone_deck(header, netlist, code, window, settle=TWOTONE["settle"]):
    body = open(os.path.join(ROOT, "benches/twotone.sp")).read()
    body = body.split("\n", 1)[1].replace("$ROOT", ROOT)
    body = body.replace(f".include {ROOT}/benches/fixture.spice",
                        f".include {header}\n.include {netlist}\n{fixture(netlist)}\n.param code={code}")

    # Longer window for the resolution record, later start for the slow corner
    first = round(settle / float(STEP[:-1]) * 1e12)
    steps = round(window / float(STEP[:-1]) * 1e12)
    stop = (first + steps) * float(STEP[:-1]) * 1e-12
    for old, new in ((" 1.25u ", f" {stop:.6g} "), (f"let first = {TWOTONE_STEPS_SETTLE}", f"let first = {first}"),
                     ("let last = 89999", f"let last = {first + steps - 1}")):
        if old not in body:
            raise BenchError(f"benches/twotone.sp has no '{old.strip()}' to set the window")
        body = body.replace(old, new)
    return f"meilo-mixer trim two-tone at code {code}\n" + body


def search(env, header):
    imbalance = {}
    draws = {}
    for code in SEARCH_CODES:
        folder = os.path.join(env["SIGNOFF_DIR"], f"search_{code}")
        log = simulate(folder, search_deck(header, env["SIGNOFF_NETLIST"], code))
        draws[code] = printed(log, "mrs_delvto_mv", folder)
        record = read_record(os.path.join(folder, "search.dat"), ("outp", "outn"))
        imbalance[code] = measure_imbalance(record, SEARCH_TONE, SEARCH_SETTLE, SEARCH_WINDOW)["imbalance"]
    low, high = SEARCH_CODES
    crossing = zero_crossing_code(imbalance[low], imbalance[high], low, high)
    return choose_code(imbalance[low], imbalance[high], low, high), crossing, imbalance, draws[low]


def held_settings(corner):
    """The two-tone window of the trim point at a corner."""
    return dict(TWOTONE, settle=HELD_SETTLE[corner]) if corner in HELD_SETTLE else TWOTONE


def twotone(env, code, settings):
    folder = os.path.join(env["SIGNOFF_DIR"], f"twotone_{code}")
    deck = twotone_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], code, settings["window"], settings["settle"])
    log = simulate(folder, deck)
    figures = measure_twotone(read_record(os.path.join(folder, "twotone.dat"), ("rf", "outp", "outn")),
                              **settings)
    figures["switch_share"] = printed(log, "switch_share", folder)
    for name in DRAWS:
        figures[name] = printed(log, name, folder)
    return figures


def trimmed_figures(run):
    return {
        "iip2_dbm": run["iip2_dbm"],
        "iip2_bound": run["iip2_bound"],
        "iip3_dbm": run["iip3_dbm"],
        "gain_db": run["gain_db"],
        "offset_after_mv": run["offset_mv"],
        "floor_dbc": run["floor_dbc"],
        "bin_floor_dbc": run["bin_floor_dbc"],
        "drift_uv": run["drift_uv"],
        "drift_leak_dbc": run["drift_leak_dbc"],
        "switch_share": run["switch_share"],
        "im2_inphase_uv": run["im2_inphase_uv"],
        "im2_quadrature_uv": run["im2_quadrature_uv"],
    }


def model_figures(model, code):
    return {
        "model_iip2_dbm": model[code]["iip2_model_dbm"],
        "model_offset_mv": model[code]["offset_mv"],
        "model_iip2_untrimmed_dbm": model[UNTRIMMED_CODE]["iip2_model_dbm"],
        "model_offset_untrimmed_mv": model[UNTRIMMED_CODE]["offset_mv"],
    }


def check_draws(fit, run, search_draw=None, shift=None):
    """Stop unless the two-tone run drew M1R and MLP as the blocks (and the search) did."""
    require_same_draw(fit["draws"], run, "the two-tone run", shift)
    if search_draw is not None:
        require_same_draw({"mrs_delvto_mv": search_draw}, run, "the two-tone run against the search")
    return 1


def phasor(run):
    return complex(run["im2_inphase_uv"], run["im2_quadrature_uv"])


# ----------------------------------------------------------------------------
# CI mode
# ----------------------------------------------------------------------------

def shift_of(env, header):
    """The corner's shift of the printed draws against the typical header's."""
    return corner_shift(os.path.join(env["SIGNOFF_DIR"], "draw_shift"), header, env["SIGNOFF_HEADER"],
                        env["SIGNOFF_NETLIST"], fixture(env["SIGNOFF_NETLIST"]), DRAWS)


def ci_figures(env, header):
    return ci_run(env, header)[0]


def ci_run(env, header):
    """The CI figures, and the block fit that chose the code."""
    code, fit, model = model_search(env, header)

    # The band's LO sessions at tt, with the code just chosen
    band = band_figures(env, fit, code, model) if env["SIGNOFF_CORNER"] == "tt" else {}

    trimmed = twotone(env, code, held_settings(env["SIGNOFF_CORNER"]))
    figures = {"code": code}
    figures.update(trimmed_figures(trimmed))
    figures.update(model_figures(model, code))
    figures["same_draw"] = check_draws(fit, trimmed, shift=shift_of(env, header))
    figures.update(band)
    return figures, fit


def searched_figures(env, header):
    """The CI figures at tt, then the transistor search at codes 0 and 31 beside them."""
    if env["SIGNOFF_CORNER"] != "tt":
        raise BenchError(f"the transistor search runs at tt only, not at {env['SIGNOFF_CORNER']}")
    figures, fit = ci_run(env, header)
    searched, crossing, _, draw_search = search(env, header)
    require_same_draw({"mrs_delvto_mv": fit["draws"]["mrs_delvto_mv"]}, {"mrs_delvto_mv": draw_search},
                      "the transistor search")
    figures.update({"code_search": searched, "code_crossing": crossing,
                    "code_difference": figures["code"] - searched})
    return figures


# ----------------------------------------------------------------------------
# Record mode
# ----------------------------------------------------------------------------

def record_figures(env, header, settings, line_run=True):
    # The search and the draw check hold on the typical header only
    if env["SIGNOFF_CORNER"] != "tt":
        raise BenchError(f"the trim record runs at tt only, not at {env['SIGNOFF_CORNER']}")

    code, fit, model = model_search(env, header)
    searched, crossing, imbalance, draw_search = search(env, header)

    runs = {}

    def run_at(run_code):
        if run_code not in runs:
            runs[run_code] = twotone(env, run_code, settings)
        return runs[run_code]

    trimmed = run_at(code)
    untrimmed = run_at(UNTRIMMED_CODE)

    # Trim line through code 16 and the model's code
    # At a model code of 16 the line takes code 17 as its second point.
    second = code if code != UNTRIMMED_CODE else UNTRIMMED_CODE + 1
    best = line_best_code(UNTRIMMED_CODE, phasor(untrimmed), second, phasor(run_at(second)))
    line_code = nearest_code(best)

    figures = {
        "code": code,
        "code_search": searched,
        "code_difference": code - searched,
        "code_crossing": crossing,
        "imbalance_code0": imbalance[SEARCH_CODES[0]],
        "imbalance_code31": imbalance[SEARCH_CODES[1]],
    }
    figures.update(trimmed_figures(trimmed))
    figures.update({
        "iip2_untrimmed_dbm": untrimmed["iip2_dbm"],
        "iip2_untrimmed_bound": untrimmed["iip2_bound"],
        "offset_before_mv": untrimmed["offset_mv"],
        "im2_untrimmed_inphase_uv": untrimmed["im2_inphase_uv"],
        "im2_untrimmed_quadrature_uv": untrimmed["im2_quadrature_uv"],
        "line_second_code": second,
        "line_best_code": best,
        "line_code": line_code,
    })

    # Slopes of the transistors' and the model's lines through the same two codes
    span = second - UNTRIMMED_CODE
    figures["line_slope_uv"] = abs(phasor(run_at(second)) - phasor(untrimmed)) / abs(span)
    figures["model_line_slope_uv"] = abs(phasor(model[second]) - phasor(model[UNTRIMMED_CODE])) / abs(span)
    figures["slope_ratio"] = figures["model_line_slope_uv"] / figures["line_slope_uv"]
    if line_run and line_code != code:
        figures["iip2_line_code_dbm"] = run_at(line_code)["iip2_dbm"]
        figures["iip2_line_code_bound"] = run_at(line_code)["iip2_bound"]
    figures.update(model_figures(model, code))
    figures["same_draw"] = check_draws(fit, trimmed, draw_search)
    return figures


# ----------------------------------------------------------------------------
# Settling record
# ----------------------------------------------------------------------------

def settling_figures(env, header):
    """IM2 phasor at the model's code against the window's start."""
    code, fit, _ = model_search(env, header)
    first = TWOTONE["settle"]
    length = max(SETTLING_STARTS) - first + TWOTONE["window"]
    folder = os.path.join(env["SIGNOFF_DIR"], f"twotone_{code}")
    log = simulate(folder, twotone_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], code, length))
    record = read_record(os.path.join(folder, "twotone.dat"), ("rf", "outp", "outn"))

    figures = {"code": code}
    phasors = {}
    for start in SETTLING_STARTS:
        run = measure_twotone(record, **dict(TWOTONE, settle=start))
        tag = f"{round(start * 1e9)}ns"
        phasors[start] = phasor(run)
        figures[f"im2_inphase_uv_{tag}"] = run["im2_inphase_uv"]
        figures[f"im2_quadrature_uv_{tag}"] = run["im2_quadrature_uv"]
        figures[f"iip2_dbm_{tag}"] = run["iip2_dbm"]
        figures[f"iip2_bound_{tag}"] = run["iip2_bound"]
        figures[f"drift_uv_{tag}"] = run["drift_uv"]
        figures[f"floor_dbc_{tag}"] = run["floor_dbc"]

    # Phasor moves for a window started SETTLING_SHIFT later
    for start in SETTLING_STARTS:
        later = start + SETTLING_SHIFT
        match = [other for other in SETTLING_STARTS if abs(other - later) < 1e-12]
        if match:
            figures[f"im2_move_uv_{round(start * 1e9)}ns"] = abs(phasors[match[0]] - phasors[start])
    figures["same_draw"] = check_draws(fit, {name: printed(log, name, folder) for name in DRAWS},
                                       shift=shift_of(env, header))
    return figures


# ----------------------------------------------------------------------------
# Block-session timing record
# ----------------------------------------------------------------------------

def timing_figures(env, header):
    """The model's code and parameters from the CI blocks, with the LO run longer first, and without the gate tones."""
    figures = {}
    for lead, tag, gate_tones in ((0.0, "", True), (BLOCK_LEAD, "_lead", True), (0.0, "_nogate", False)):
        code, fit, model = model_search(env, header, lead, tag, gate_tones)
        figures[f"code{tag}"] = code
        figures[f"model_iip2_dbm{tag}"] = model[code]["iip2_model_dbm"]
        figures[f"model_im2_code16_uv{tag}"] = model[UNTRIMMED_CODE]["im2_uv"]
        for name, value in parameter_figures(fit).items():
            if name not in ("mrs_delvto_mv", "mrd_delvto_mv"):
                figures[f"{name}{tag}"] = value
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trim.py")
    parser.add_argument("--record", action="store_true",
                        help="add the transistor search, code 16 and the trim line, at tt")
    parser.add_argument("--search", action="store_true",
                        help="the CI figures with the transistor search at codes 0 and 31 beside them, at tt")
    parser.add_argument("--resolution", action="store_true",
                        help="the record on 2 us two-tone records with the floor in half-MHz bins")
    parser.add_argument("--timing", action="store_true",
                        help="the model's code and parameters with the block sessions' LO run 0.4 us longer first")
    parser.add_argument("--settling", action="store_true",
                        help="one long two-tone run at the model's code, read from several window starts")
    args = parser.parse_args(argv)
    env = environment()
    header = write_typical_header(env)

    # The 2 us record leaves out the run at the line's code to stay within its 40 minutes
    if args.timing:
        figures = timing_figures(env, header)
    elif args.settling:
        figures = settling_figures(env, header)
    elif args.resolution:
        figures = record_figures(env, header, RESOLUTION, line_run=False)
    elif args.record:
        figures = record_figures(env, header, TWOTONE)
    elif args.search:
        figures = searched_figures(env, header)
    else:
        figures = ci_figures(env, header)
    print("\n".join(format_figures(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(run_command("trim", main))
