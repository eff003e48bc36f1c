# ----------------------------------------------------------------------------
# trim.py  IIP2 trim code search and two-tone check
# ----------------------------------------------------------------------------

import argparse
import os
import sys

sys.path.insert(0, os.getcwd())

from analysis.search import choose_code, measure_imbalance, zero_crossing_code
from analysis.twotone import format_figures, measure_twotone, read_record
from benches.model import fitted
from benches.modelruns import best_code, twotone_figures
from benches.runs import (CONTROL, BenchError, environment, fixture, printed, run_command, simulate,
                          write_typical_header)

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
let delvto = 1000*@m.xdut.xbias.xm1r.msky130_fd_pr__nfet_01v8[delvto]
echo "m1r_delvto_mv = $&delvto"
.endc
.end
"""


def twotone_deck(header, netlist, code, window):
    body = open(os.path.join(ROOT, "benches/twotone.sp")).read()
    body = body.split("\n", 1)[1].replace("$ROOT", ROOT)
    body = body.replace(f".include {ROOT}/benches/fixture.spice",
                        f".include {header}\n.include {netlist}\n{fixture(netlist)}\n.param code={code}")

    # Longer window for the resolution record
    steps = round(window / float(STEP[:-1]) * 1e12)
    stop = (TWOTONE_STEPS_SETTLE + steps) * float(STEP[:-1]) * 1e-12
    for old, new in ((" 1.25u ", f" {stop:.6g} "), ("let last = 89999", f"let last = {TWOTONE_STEPS_SETTLE + steps - 1}")):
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
        draws[code] = printed(log, "m1r_delvto_mv", folder)
        record = read_record(os.path.join(folder, "search.dat"), ("outp", "outn"))
        imbalance[code] = measure_imbalance(record, SEARCH_TONE, SEARCH_SETTLE, SEARCH_WINDOW)["imbalance"]
    low, high = SEARCH_CODES
    crossing = zero_crossing_code(imbalance[low], imbalance[high], low, high)
    return choose_code(imbalance[low], imbalance[high], low, high), crossing, imbalance, draws[low]


def model_search(env, header):
    """Code of least model IM2 on the judged stimulus, from the typical header's blocks."""
    fit = fitted(env, header, os.path.join(env["SIGNOFF_DIR"], "blocks"))
    figures = twotone_figures(os.path.join(env["SIGNOFF_DIR"], "model_search"), fit, fit["vsupply"],
                              list(range(32)))
    return best_code(figures), fit, figures


def twotone(env, code, settings):
    folder = os.path.join(env["SIGNOFF_DIR"], f"twotone_{code}")
    deck = twotone_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], code, settings["window"])
    log = simulate(folder, deck)
    figures = measure_twotone(read_record(os.path.join(folder, "twotone.dat"), ("rf", "outp", "outn")),
                              **settings)
    figures["switch_share"] = printed(log, "switch_share", folder)
    figures["m1r_delvto_mv"] = printed(log, "m1r_delvto_mv", folder)
    figures["mlp_delvto_mv"] = printed(log, "mlp_delvto_mv", folder)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trim.py")
    parser.add_argument("--resolution", action="store_true",
                        help="2 us two-tone records with the floor in half-MHz bins")
    settings = RESOLUTION if parser.parse_args(argv).resolution else TWOTONE
    env = environment()
    header = write_typical_header(env)

    # Model's code on the typical header
    code, fit, model = model_search(env, header)
    figures = {
        "code": code,
        "model_iip2_dbm": model[code]["iip2_model_dbm"],
        "model_iip2_untrimmed_dbm": model[UNTRIMMED_CODE]["iip2_model_dbm"],
        "model_offset_mv": model[code]["offset_mv"],
    }

    # Transistor search at codes 0 and 31, for comparison
    if env["SIGNOFF_CORNER"] == "tt":
        searched, crossing, imbalance, draw_search = search(env, header)
        figures.update({
            "code_search": searched,
            "code_difference": code - searched,
            "code_crossing": crossing,
            "imbalance_code0": imbalance[SEARCH_CODES[0]],
            "imbalance_code31": imbalance[SEARCH_CODES[1]],
        })

    # Two-tone figures at this corner
    trimmed = twotone(env, code, settings)
    if env["SIGNOFF_CORNER"] == "tt":
        untrimmed = trimmed if code == UNTRIMMED_CODE else twotone(env, UNTRIMMED_CODE, settings)
        figures["iip2_untrimmed_dbm"] = untrimmed["iip2_dbm"]
        figures["iip2_untrimmed_bound"] = untrimmed["iip2_bound"]
        figures["offset_before_mv"] = untrimmed["offset_mv"]
        figures["im2_untrimmed_inphase_uv"] = untrimmed["im2_inphase_uv"]
        figures["im2_untrimmed_quadrature_uv"] = untrimmed["im2_quadrature_uv"]

        # The blocks' and the search's typical header must give signoff's typical draw
        same = [abs(fit["draws"][name] - trimmed[name]) < 1e-6 for name in ("m1r_delvto_mv", "mlp_delvto_mv")]
        same.append(abs(draw_search - trimmed["m1r_delvto_mv"]) < 1e-6)
        figures["same_draw"] = int(all(same))
    figures["iip2_dbm"] = trimmed["iip2_dbm"]
    figures["iip2_bound"] = trimmed["iip2_bound"]
    figures["iip3_dbm"] = trimmed["iip3_dbm"]
    figures["gain_db"] = trimmed["gain_db"]
    figures["offset_after_mv"] = trimmed["offset_mv"]
    figures["floor_dbc"] = trimmed["floor_dbc"]
    figures["switch_share"] = trimmed["switch_share"]
    figures["im2_inphase_uv"] = trimmed["im2_inphase_uv"]
    figures["im2_quadrature_uv"] = trimmed["im2_quadrature_uv"]
    print("\n".join(format_figures(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(run_command("trim", main))
