# ----------------------------------------------------------------------------
# trimline.py  Least-IM2 code on a line through two phasors
# ----------------------------------------------------------------------------

import math
import numbers

from analysis.twotone import MeasurementError

TRIM_MIN = 0
TRIM_MAX = 31


def line_best_code(code_a, phasor_a, code_b, phasor_b):
    """Real code where the IM2 phasor, taken as affine in the code through
    (code_a, phasor_a) and (code_b, phasor_b), has its least magnitude.

    The phasors are complex (in-phase + j quadrature). The result is not
    clipped, so it may lie outside 0 .. 31.
    """
    for name, code in (("first", code_a), ("second", code_b)):
        if isinstance(code, bool) or not isinstance(code, numbers.Real):
            raise MeasurementError(f"the {name} code of the trim line is {code!r}")
        if not math.isfinite(code):
            raise MeasurementError(f"the {name} code of the trim line is {code!r}")
    for name, phasor in (("first", phasor_a), ("second", phasor_b)):
        if phasor is None or not (math.isfinite(complex(phasor).real) and math.isfinite(complex(phasor).imag)):
            raise MeasurementError(f"the {name} IM2 phasor of the trim line is {phasor!r}")
    if code_a == code_b:
        raise MeasurementError(f"the trim line needs two codes, both are {code_a}")

    slope = (complex(phasor_b) - complex(phasor_a)) / (code_b - code_a)
    if abs(slope) == 0:
        raise MeasurementError(f"equal IM2 phasors at codes {code_a} and {code_b}: the line has no least point")
    return code_a - (complex(phasor_a) * slope.conjugate()).real / abs(slope) ** 2


def fitted_slope(phasors):
    """Magnitude of the least-squares slope of complex IM2 phasors against the code.

    phasors maps each code to its phasor. Three or more distinct codes are
    needed, so that the fit is not just the line through two points.
    """
    if len(phasors) < 3:
        raise MeasurementError(f"a fitted trim line needs three codes or more, not {len(phasors)}")
    codes = list(phasors)
    values = [complex(phasors[code]) for code in codes]
    for code, value in zip(codes, values):
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise MeasurementError(f"the IM2 phasor at code {code} is {value!r}")
    mean_code = sum(codes) / len(codes)
    mean_value = sum(values) / len(values)
    spread = sum((code - mean_code) ** 2 for code in codes)
    return abs(sum((code - mean_code) * (value - mean_value) for code, value in zip(codes, values)) / spread)


def nearest_code(code):
    """Nearest whole code, halves up, clipped to 0 .. 31."""
    return int(min(max(math.floor(code + 0.5), TRIM_MIN), TRIM_MAX))
