# ----------------------------------------------------------------------------
# band.py  Model IIP2 after trim from 880 to 940 MHz
# ----------------------------------------------------------------------------

# The trim bench runs the same sessions inside its point at tt, where the
# iip2_band row reads them. This bench runs them alone, for the records.

import os
import sys

sys.path.insert(0, os.getcwd())

from analysis.twotone import format_figures
from benches.model import band_figures, model_search
from benches.runs import BenchError, environment, run_command, write_typical_header


def main():
    env = environment()
    if env["SIGNOFF_CORNER"] != "tt":
        raise BenchError(f"the band runs at tt only, not at {env['SIGNOFF_CORNER']}")
    code, fit, search = model_search(env, write_typical_header(env))
    figures = {"code": code}
    figures.update(band_figures(env, fit, code, search))
    print("\n".join(format_figures(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(run_command("band", main))
