# ----------------------------------------------------------------------------
# search.py  Differential imbalance for the IIP2 trim search
# ----------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

from analysis.twotone import (
    ZERO_VOLTS,
    MeasurementError,
    read_record,
    run_cli,
    spectrum,
    tone_bin,
    window_bounds,
)

TRIM_MIN = 0
TRIM_MAX = 31

DEFAULTS = {
    "tone": 10e6,
    "settle": 0.1e-6,
    "window": 0.1e-6,
}


def measure_imbalance(record, tone, settle, window):
    """Return ``imbalance`` and ``cm_mv`` of ``record`` at ``tone`` (Hz)."""
    start, count = window_bounds(record, settle, window)
    k = tone_bin("tone", tone, window, count)
    span = slice(start, start + count)
    outp = record.columns["outp"][span]
    outn = record.columns["outn"][span]
    d = spectrum(outp - outn)[k]
    c = spectrum((outp + outn) / 2.0)[k]
    if abs(c) < ZERO_VOLTS:
        raise MeasurementError(
            f"the common-mode output has no tone at {tone:.9g} Hz "
            f"({abs(c):.3e} V)"
        )
    return {
        "imbalance": float((d * np.conj(c)).real / abs(c) ** 2),
        "cm_mv": float(abs(c)) * 1e3,
    }


def zero_crossing_code(imb_lo, imb_hi, code_lo=TRIM_MIN, code_hi=TRIM_MAX):
    """Code where the line through (code_lo, imb_lo), (code_hi, imb_hi) is 0.

    The result is real-valued and may lie outside code_lo .. code_hi.
    Raises ValueError if imb_lo == imb_hi (the line never crosses zero) or
    code_lo == code_hi.
    """
    values = (imb_lo, imb_hi, code_lo, code_hi)
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"non-finite input: {values}")
    if imb_lo == imb_hi:
        raise ValueError(f"equal imbalance {imb_lo} at both codes: no crossing")
    if code_lo == code_hi:
        raise ValueError(f"the two codes are equal ({code_lo})")
    slope = (imb_hi - imb_lo) / (code_hi - code_lo)
    return code_lo - imb_lo / slope


def choose_code(imb_lo, imb_hi, code_lo=TRIM_MIN, code_hi=TRIM_MAX):
    """Nearest whole code to the zero crossing, clipped to 0 .. 31.

    Halves round up. An imbalance of equal sign at both ends of the range
    puts the crossing beyond the end nearer zero, so that end is chosen.
    """
    code = zero_crossing_code(imb_lo, imb_hi, code_lo, code_hi)
    return int(min(max(math.floor(code + 0.5), TRIM_MIN), TRIM_MAX))


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m analysis.search",
        description="Signed differential imbalance of the mixer outputs at a "
                    "low-frequency gate tone, from a wrdata record.",
    )
    parser.add_argument("file", help="record written by wrdata")
    for name, unit in (("tone", "Hz"), ("settle", "s"), ("window", "s")):
        parser.add_argument(
            f"--{name}", type=float, default=DEFAULTS[name],
            help=f"{name} in {unit} (default {DEFAULTS[name]:g})",
        )
    return parser


def _measure_from_args(args):
    record = read_record(args.file, ("outp", "outn"))
    return measure_imbalance(record, args.tone, args.settle, args.window)


def main(argv=None):
    args = _parser().parse_args(argv)
    return run_cli("search", lambda: _measure_from_args(args))


if __name__ == "__main__":
    sys.exit(main())
