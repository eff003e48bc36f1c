# ----------------------------------------------------------------------------
# model.py  Model parameters, then model and transistor conversion gain
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

from analysis.model_fit import model_parameters
from analysis.twotone import format_figures
from benches.blocks import MIXER, run_blocks
from benches.modelruns import conv_gain
from benches.runs import ROOT, BenchError, environment, fixture, printed, run_command, simulate


def conv_deck(header, netlist):
    body = open(os.path.join(ROOT, "benches/conv.sp")).read()
    body = body.split("\n", 1)[1].replace("$ROOT", ROOT)
    include = f".include {ROOT}/benches/fixture.spice"
    if include not in body:
        raise BenchError("benches/conv.sp no longer includes the fixture")
    body = body.replace(include, f".include {header}\n.include {netlist}\n{fixture(netlist)}")
    draw = ('let delvto = 1000*@m.xdut.xbias.xm1r.msky130_fd_pr__nfet_01v8[delvto]\n'
            'echo "m1r_delvto_mv = $&delvto"\n'
            'let delvto = 1000*@m.xdut.xlo.xmlp.msky130_fd_pr__nfet_01v8[delvto]\n'
            'echo "mlp_delvto_mv = $&delvto"\n.endc')
    return "meilo-mixer model bench, transistor conv\n" + body.replace(".endc", draw, 1)


def fitted(env, header, folder, lead=0.0, gate_tones=True, pair_tones=True, target=MIXER):
    measured = run_blocks(folder, header, env["SIGNOFF_NETLIST"], lead=lead, gate_tones=gate_tones,
                          pair_tones=pair_tones, target=target)
    fit = model_parameters(measured)
    fit["draws"] = measured["draws"]
    fit["vsupply"] = measured["levels"]["vsupply"]
    return fit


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
        "m1r_delvto_mv": fit["draws"]["m1r_delvto_mv"],
        "mlp_delvto_mv": fit["draws"]["mlp_delvto_mv"],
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
    same_draw = all(abs(printed(log, name, conv) - fit["draws"][name]) < 1e-6
                    for name in ("m1r_delvto_mv", "mlp_delvto_mv"))

    figures = parameter_figures(fit)
    figures.update({
        "same_draw": int(same_draw),
        "gain_model_db": model_gain,
        "gain_transistor_db": transistor_gain,
        "gain_error_db": abs(model_gain - transistor_gain),
    })
    print("\n".join(format_figures(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(run_command("model", main))
