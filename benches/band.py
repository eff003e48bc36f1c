# ----------------------------------------------------------------------------
# band.py  Model IIP2 after trim from 880 to 940 MHz
# ----------------------------------------------------------------------------

import copy
import os
import sys

sys.path.insert(0, os.getcwd())

from analysis.model_fit import harmonics
from analysis.twotone import format_figures
from benches.blocks import run_lo
from benches.modelruns import band_worst, twotone_figures
from benches.runs import BenchError, environment, run_command, write_typical_header
from benches.typicalfit import model_search

TRIM_LO = 900e6
BAND = (880e6, 900e6, 920e6, 940e6)


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]

    # Trim at 900 MHz, as the trim bench does: at tt the typical header is
    # this point's own, so the fit and search are the trim bench's
    header = write_typical_header(env) if env["SIGNOFF_CORNER"] == "tt" else env["SIGNOFF_HEADER"]
    code, fit, search = model_search(env, header)
    figures = {"code": code}

    # The held code across the band, with each LO frequency's own gate drive
    band = {}
    for lo_freq in BAND:
        label = f"{lo_freq / 1e6:.0f}"
        if lo_freq == TRIM_LO:
            iip2 = search[code]["iip2_model_dbm"]
        else:
            running = run_lo(os.path.join(folder, f"lo_{label}"), env["SIGNOFF_HEADER"],
                             env["SIGNOFF_NETLIST"], lo_freq)
            if running["draws"] != fit["draws"]:
                raise BenchError(f"the LO run at {label} MHz drew another mismatch")
            shifted = copy.deepcopy(fit)
            shifted["lo"] = {side: harmonics(running["lo"]["time"], running["lo"][f"g{side}"], lo_freq)
                             for side in ("p", "n")}
            result = twotone_figures(os.path.join(folder, f"model_{label}"), shifted, fit["vsupply"],
                                     [code], lo_freq)
            iip2 = result[code]["iip2_model_dbm"]
        figures[f"iip2_{label}_dbm"] = iip2
        band[lo_freq] = iip2
    worst_lo, figures["iip2_min_dbm"] = band_worst(band)
    figures["worst_lo_mhz"] = worst_lo / 1e6
    print("\n".join(format_figures(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(run_command("band", main))
