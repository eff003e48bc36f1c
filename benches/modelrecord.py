# ----------------------------------------------------------------------------
# modelrecord.py  Model against transistors over codes and band
# ----------------------------------------------------------------------------

import argparse
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.getcwd())

from analysis.model_fit import harmonics
from analysis.trimline import fitted_slope
from analysis.twotone import format_figures, measure_twotone, read_record
from benches.blocks import run_lo
from benches.model import fitted
from benches.modelruns import best_code, model_deck, twotone_figures, IF_OFFSETS, TWOTONE_AMPLITUDE
from benches.runs import BenchError, environment, printed, run_command, simulate_timed
from benches.trim import STEP, TWOTONE, twotone_deck

CURVE_OFFSETS = (-3, -1, 0, 1, 3)
BAND_EDGES = (880e6, 940e6)
WORKERS = 3


def band_deck(env, code, lo_freq):
    """The two-tone deck with the LO and both tones moved, on a T_LO/80 grid."""
    deck = twotone_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], code, TWOTONE["window"])
    if lo_freq == 900e6:
        return deck
    step = 1 / lo_freq / 80
    first = round(TWOTONE["settle"] / step)
    last = first + round(TWOTONE["window"] / step) - 1
    stop = (last + 1) * step
    tran = re.search(r"^\.tran .*$", deck, re.M)
    if not tran:
        raise BenchError("the two-tone deck has no .tran line")
    moves = ((tran.group(0), f".tran {step:.12g} {stop:.12g} 0 {step:.12g}"),
             ("let first = 18000", f"let first = {first}"),
             (f"let last = {round(TWOTONE['window'] / float(STEP[:-1]) * 1e12) + 17999}", f"let last = {last}"),
             )
    for old, new in moves:
        if old not in deck:
            raise BenchError(f"the two-tone deck has no '{old}' to move")
        deck = deck.replace(old, new, 1)

    # After the fixture's own parameter line, so that these win
    place = deck.rfind(".param code=")
    moved = (f".param lo_freq={lo_freq:.12g} rf_freq1={lo_freq + IF_OFFSETS[0]:.12g} "
             f"rf_freq2={lo_freq + IF_OFFSETS[1]:.12g}\n")
    return deck[:place] + moved + deck[place:]


def transistor_twotone(env, code, lo_freq=900e6):
    folder = os.path.join(env["SIGNOFF_DIR"], f"twotone_{lo_freq / 1e6:.0f}_{code}")
    log, seconds = simulate_timed(folder, band_deck(env, code, lo_freq))
    record = read_record(os.path.join(folder, "twotone.dat"), ("rf", "outp", "outn"))
    settings = dict(TWOTONE, flo=lo_freq, f1=lo_freq + IF_OFFSETS[0], f2=lo_freq + IF_OFFSETS[1])
    figures = measure_twotone(record, **settings)
    figures["mrs_delvto_mv"] = printed(log, "mrs_delvto_mv", folder)
    figures["cpu_s"] = seconds
    return figures


def model_timed(env, fit, code):
    folder = os.path.join(env["SIGNOFF_DIR"], "model_timed")
    tones = [(900e6 + offset, TWOTONE_AMPLITUDE) for offset in IF_OFFSETS]
    stop = TWOTONE["settle"] + TWOTONE["window"]
    _, seconds = simulate_timed(folder, model_deck(fit, fit["vsupply"], 900e6, tones, [code], 80, stop), osdi=True)
    return seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="modelrecord.py")
    parser.add_argument("record", choices=("curve", "band"))
    record = parser.parse_args(argv).record
    env = environment()
    folder = env["SIGNOFF_DIR"]
    fit = fitted(env, env["SIGNOFF_HEADER"], os.path.join(folder, "blocks"))
    model = twotone_figures(os.path.join(folder, "model_search"), fit, fit["vsupply"], list(range(32)))
    code = best_code(model)
    figures = {"code": code}

    if record == "curve":
        codes = sorted({16} | {min(max(code + offset, 0), 31) for offset in CURVE_OFFSETS})
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            timing = pool.submit(model_timed, env, fit, code)
            runs = dict(zip(codes, pool.map(lambda c: transistor_twotone(env, c), codes)))
        for run in runs.values():
            if abs(run["mrs_delvto_mv"] - fit["draws"]["mrs_delvto_mv"]) > 1e-6:
                raise BenchError("a transistor run drew another mismatch than the blocks")
        with open(os.path.join(folder, "curve.csv"), "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["code", "model_iip2_dbm", "transistor_iip2_dbm", "transistor_bound"])
            for each in range(32):
                run = runs.get(each)
                writer.writerow([each, f"{model[each]['iip2_model_dbm']:.3f}",
                                 "" if run is None else f"{run['iip2_dbm']:.3f}",
                                 "" if run is None else run["iip2_bound"]])
        for each, run in runs.items():
            figures[f"model_code{each}_dbm"] = model[each]["iip2_model_dbm"]
            figures[f"transistor_code{each}_dbm"] = run["iip2_dbm"]
            figures[f"transistor_code{each}_bound"] = run["iip2_bound"]
            figures[f"transistor_code{each}_im2_inphase_uv"] = run["im2_inphase_uv"]
            figures[f"transistor_code{each}_im2_quadrature_uv"] = run["im2_quadrature_uv"]
        for each in runs:
            figures[f"model_code{each}_im2_inphase_uv"] = model[each]["im2_inphase_uv"]
            figures[f"model_code{each}_im2_quadrature_uv"] = model[each]["im2_quadrature_uv"]
        figures["transistor_slope_uv"] = fitted_slope(
            {each: complex(run["im2_inphase_uv"], run["im2_quadrature_uv"]) for each, run in runs.items()})
        figures["model_slope_uv"] = fitted_slope(
            {each: complex(model[each]["im2_inphase_uv"], model[each]["im2_quadrature_uv"]) for each in runs})
        figures["slope_ratio"] = figures["model_slope_uv"] / figures["transistor_slope_uv"]
        figures["transistor_best_code"] = max(runs, key=lambda c: (runs[c]["iip2_dbm"], -abs(c - code)))
        figures["model_iip3_code16_dbm"] = model[16]["iip3_dbm"]
        figures["transistor_iip3_code16_dbm"] = runs[16]["iip3_dbm"]
        model_seconds = timing.result()
        transistor_seconds = runs[code]["cpu_s"]
        figures["model_cpu_s"] = model_seconds
        figures["transistor_cpu_s"] = transistor_seconds
        figures["cpu_ratio"] = transistor_seconds / model_seconds
    else:
        with ThreadPoolExecutor(max_workers=len(BAND_EDGES)) as pool:
            runs = dict(zip(BAND_EDGES, pool.map(lambda lo: transistor_twotone(env, code, lo), BAND_EDGES)))
        for lo_freq in BAND_EDGES:
            label = f"{lo_freq / 1e6:.0f}"
            running = run_lo(os.path.join(folder, f"lo_{label}"), env["SIGNOFF_HEADER"],
                             env["SIGNOFF_NETLIST"], lo_freq)
            shifted = dict(fit, lo={side: harmonics(running["lo"]["time"], running["lo"][f"g{side}"], lo_freq)
                                    for side in ("p", "n")})
            result = twotone_figures(os.path.join(folder, f"model_{label}"), shifted, fit["vsupply"],
                                     [code], lo_freq)
            figures[f"model_{label}_dbm"] = result[code]["iip2_model_dbm"]
            figures[f"transistor_{label}_dbm"] = runs[lo_freq]["iip2_dbm"]
            figures[f"transistor_{label}_bound"] = runs[lo_freq]["iip2_bound"]
        figures["model_900_dbm"] = model[code]["iip2_model_dbm"]
    print("\n".join(format_figures(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(run_command("modelrecord", main))
