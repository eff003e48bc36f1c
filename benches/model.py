# ----------------------------------------------------------------------------
# model.py  Model parameters, then model and transistor conversion gain
# ----------------------------------------------------------------------------

import copy
import os
import sys

sys.path.insert(0, os.getcwd())

from analysis.model_fit import harmonics, model_parameters
from analysis.twotone import format_figures
from benches.blocks import MIXER, run_blocks, run_lo
from benches.modelruns import band_worst, best_code, conv_gain, twotone_figures
from benches.runs import (DRAW_ECHOES, DRAWS, ROOT, BenchError, environment, fixture, printed, require_same_draw, run_command,
                          simulate)

SEARCH_CODES = list(range(32))

# Band of the IIP2 stretch row, the trim made at TRIM_LO
TRIM_LO = 900e6
BAND = (880e6, 900e6, 920e6, 940e6)


def conv_deck(header, netlist):
    body = open(os.path.join(ROOT, "benches/conv.sp")).read()
    body = body.split("\n", 1)[1].replace("$ROOT", ROOT)
    include = f".include {ROOT}/benches/fixture.spice"
    if include not in body:
        raise BenchError("benches/conv.sp no longer includes the fixture")
    body = body.replace(include, f".include {header}\n.include {netlist}\n{fixture(netlist)}")
    return "meilo-mixer model bench, transistor conv\n" + body.replace(".endc", DRAW_ECHOES + "\n.endc", 1)


def fitted(env, header, folder, lead=0.0, gate_tones=True, pair_tones=True, target=MIXER):
    measured = run_blocks(folder, header, env["SIGNOFF_NETLIST"], lead=lead, gate_tones=gate_tones,
                          pair_tones=pair_tones, target=target)
    fit = model_parameters(measured)
    fit["draws"] = measured["draws"]
    fit["vsupply"] = measured["levels"]["vsupply"]
    return fit


def model_search(env, header, lead=0.0, tag="", gate_tones=True):
    """Code of least model IM2 on the judged stimulus, from this point's own block sessions.

    Returns the code, the fitted parameters and the model's figures at every
    code.
    """
    folder = env["SIGNOFF_DIR"]
    fit = fitted(env, header, os.path.join(folder, "blocks" + tag), lead, gate_tones)
    figures = twotone_figures(os.path.join(folder, "model_search" + tag), fit, fit["vsupply"], SEARCH_CODES)
    return best_code(figures), fit, figures


def band_figures(env, fit, code, search):
    """Model IIP2 at the held code across the band, each LO frequency with its own gate drive."""
    folder = env["SIGNOFF_DIR"]
    figures = {}
    band = {}
    for lo_freq in BAND:
        label = f"{lo_freq / 1e6:.0f}"
        if lo_freq == TRIM_LO:
            iip2 = search[code]["iip2_model_dbm"]
        else:
            running = run_lo(os.path.join(folder, f"lo_{label}"), env["SIGNOFF_HEADER"],
                             env["SIGNOFF_NETLIST"], lo_freq)
            require_same_draw(fit["draws"], running["draws"], f"the LO session at {label} MHz")
            shifted = copy.deepcopy(fit)
            shifted["lo"] = {side: harmonics(running["lo"]["time"], running["lo"][f"g{side}"], lo_freq)
                             for side in ("p", "n")}
            result = twotone_figures(os.path.join(folder, f"model_{label}"), shifted, fit["vsupply"],
                                     [code], lo_freq)
            iip2 = result[code]["iip2_model_dbm"]
        figures[f"iip2_band_{label}_dbm"] = iip2
        band[lo_freq] = iip2
    worst_lo, figures["iip2_band_min_dbm"] = band_worst(band)
    figures["band_worst_lo_mhz"] = worst_lo / 1e6
    return figures


def check_conv_draw(fit, log, folder):
    """Stop unless the transistor conv run drew M1R and MLP as the block sessions did."""
    draws = {name: printed(log, name, folder) for name in DRAWS}
    require_same_draw(fit["draws"], draws, "the transistor conv run")
    return 1


def parameter_figures(fit):
    params = fit["params"]
    figures = {
        "gm_ms": params["gm"] * 1e3,
        "gm_dip_pct": params["gdip"] * 100,
        "a2_ma_per_v2": params["a2"] * 1e3,
        "a3_ma_per_v3": params["a3"] * 1e3,
    }
    if "gate_im3_dbc" in fit["checks"]:
        figures["gate_im3_dbc"] = fit["checks"]["gate_im3_dbc"]
        figures["gate_im3_phase_deg"] = fit["checks"]["gate_im3_phase_deg"]
    figures.update({
        "ipair_ma": params["ipair0"] * 1e3,
        "vsw_mv": params["vsw"] * 1e3,
        "vos_mv": params["vos"] * 1e3,
        "duty_error_pct": fit["checks"]["duty_error_pct"],
        "kdrain_static_mv_per_v": fit["checks"]["kdrain_static_mv_per_v"],
        "kdrain_mv_per_v": params["kdrain"] * 1e3,
        "tau_tail_ps": params["tau_tail"] * 1e12,
        "rload_p_ohm": 1 / (params["gload_p"] + params["gbit4_p"]),
        "rload_n_ohm": 1 / (params["gload_n"] + sum(params[f"gbit{bit}_n"] for bit in range(4))),
        "cload_pf": (params["cload_p"] + params["cload_n"]) / 2 * 1e12,
        "mrs_delvto_mv": fit["draws"]["mrs_delvto_mv"],
        "mrd_delvto_mv": fit["draws"]["mrd_delvto_mv"],
    })
    if any(name.startswith("kpair_code") for name in fit["checks"]):
        figures["kpair_per_a"] = params["kpair"]
        figures["kpair_g_per_a_s"] = params["kpair_g"]
    return figures


def main():
    env = environment(("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    folder = env["SIGNOFF_DIR"]
    # The pair's IM2 never enters the gain, so its tail-tone session is left out
    fit = fitted(env, env["SIGNOFF_HEADER"], os.path.join(folder, "blocks"), pair_tones=False)
    model_gain = conv_gain(os.path.join(folder, "model_conv"), fit, fit["vsupply"])

    conv = os.path.join(folder, "conv")
    log = simulate(conv, conv_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]))
    transistor_gain = printed(log, "gain_db", conv)
    same_draw = check_conv_draw(fit, log, conv)

    figures = parameter_figures(fit)
    figures.update({
        "same_draw": same_draw,
        "gain_model_db": model_gain,
        "gain_transistor_db": transistor_gain,
        "gain_error_db": abs(model_gain - transistor_gain),
    })
    print("\n".join(format_figures(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(run_command("model", main))
