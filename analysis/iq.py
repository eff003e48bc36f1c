# ----------------------------------------------------------------------------
# iq.py  Gain, phase and image rejection of the I/Q pair
# ----------------------------------------------------------------------------

import argparse
import math
import numbers
import sys

import numpy as np

from analysis.twotone import (
    BIN_TOLERANCE,
    ZERO_VOLTS,
    MeasurementError,
    read_record,
    record_path,
    run_cli,
    window_bounds,
)

QUADRATURE_DEG = 90.0
# A departure this close above 180 degrees reads as 180, so rounding in the
# phasors cannot flip a lagging Q to -180.
SEAM_DEG = 1e-9
# Image rejection is held inside +/- this figure and flagged as a bound there,
# because a perfect pair has no finite figure. It lies far above the 40 dB
# row and above what the phasors of a simulation resolve.
IRR_CAP_DB = 100.0

GAIN_HELD = 8
GAIN_LOW = 0
GAIN_HIGH = 15
GAIN_CODES = 15

CHANNELS = {"i": ("outip", "outin"), "q": ("outqp", "outqn")}
COLUMNS = ("rf", "outip", "outin", "outqp", "outqn")

DEFAULTS = {
    "rf": 904e6,
    "lo": 900e6,
    "settle": 0.25e-6,
    "window": 0.25e-6,
}


def _is_real(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool)


def _shown(value):
    return str(float(value)) if _is_real(value) else repr(value)


def _finite(name, value):
    if not (_is_real(value) and math.isfinite(value)):
        raise MeasurementError(f"{name} must be a number, not {_shown(value)}")


def _positive(name, value):
    if not (_is_real(value) and math.isfinite(value) and value > 0):
        raise MeasurementError(
            f"{name} must be a positive number, not {_shown(value)}")


# ----------------------------------------------------------------------------
# Phase and image rejection
# ----------------------------------------------------------------------------

def phasor(time, values, freq):
    """Peak phasor of ``values`` at ``freq`` against absolute time.

    It is exact only over whole periods of ``freq`` on a uniform grid.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    return complex(2.0 * np.mean(values * np.exp(-2j * np.pi * freq * time)))


def departure_deg(phase_i_deg, phase_q_deg):
    """Signed quadrature departure, phase_q - phase_i - 90, in (-180, 180].

    A Q output that leads the I output by 90 degrees reads 0, one that lags
    it by 90 degrees reads 180.
    """
    _finite("phase_i_deg", phase_i_deg)
    _finite("phase_q_deg", phase_q_deg)
    wrapped = (phase_q_deg - phase_i_deg - QUADRATURE_DEG) % 360.0
    if wrapped > 180.0:
        wrapped = 180.0 if wrapped - 180.0 <= SEAM_DEG else wrapped - 360.0
    return float(wrapped)


def irr_db(gain_ratio, departure_deg):
    """Image rejection in dB from the Q to I amplitude ratio and the departure.

    The result is held inside +/- IRR_CAP_DB, so a perfect pair reads
    IRR_CAP_DB and a perfect pair with Q on the wrong side -IRR_CAP_DB.
    """
    _positive("gain_ratio", gain_ratio)
    _finite("departure_deg", departure_deg)
    g = gain_ratio

    # 1 - cos p taken as 2 sin^2 (p/2) to keep its digits near p = 0
    skew = 4.0 * g * math.sin(math.radians(departure_deg) / 2.0) ** 2
    wanted = (1.0 + g) ** 2 - skew
    image = (1.0 - g) ** 2 + skew
    cap = 10.0 ** (IRR_CAP_DB / 10.0)
    if wanted >= cap * image:
        return IRR_CAP_DB
    if image >= cap * wanted:
        return -IRR_CAP_DB
    return 10.0 * math.log10(wanted / image)


# ----------------------------------------------------------------------------
# Gain trim
# ----------------------------------------------------------------------------

def gain_code(error_db, step_db, held=GAIN_HELD, low=GAIN_LOW, high=GAIN_HIGH):
    """Q gain code that nulls ``error_db`` (Q less I) when one code up
    lowers the Q gain by ``step_db``.

    Halves round up, and the code is clipped into low .. high.
    """
    _finite("error_db", error_db)
    _positive("step_db", step_db)
    if not low <= held <= high:
        raise MeasurementError(
            f"held code {held} lies outside {low} .. {high}")
    code = held + math.floor(error_db / step_db + 0.5)
    return int(min(max(code, low), high))


def step_from_impedance(z_code0, z_code15, codes=GAIN_CODES):
    """Gain step in dB a code from the output load's impedance at codes 0
    and 15, taken at the frequency that the trim judges."""
    loads = {}
    for name, z in (("z_code0", z_code0), ("z_code15", z_code15)):
        if not isinstance(z, numbers.Complex) or isinstance(z, bool):
            raise MeasurementError(f"{name} must be an impedance, not {z!r}")
        z = complex(z)
        if not (math.isfinite(z.real) and math.isfinite(z.imag) and abs(z) > 0):
            raise MeasurementError(
                f"{name} must be a finite, non-zero impedance, not {z}")
        loads[name] = abs(z)
    _positive("codes", codes)

    step = 20.0 * math.log10(loads["z_code0"] / loads["z_code15"]) / codes
    if not step > 0:
        raise MeasurementError(
            f"the load's impedance does not fall from code 0 to code {codes} "
            f"(|z| {loads['z_code0']:.6g} to {loads['z_code15']:.6g} ohm), "
            f"so the step is {step:.6g} dB")
    return step


# ----------------------------------------------------------------------------
# Conversion record
# ----------------------------------------------------------------------------

def _whole_periods(name, freq, window, count):
    periods = freq * window
    whole = round(periods)
    if abs(periods - whole) > BIN_TOLERANCE * max(1.0, periods):
        raise MeasurementError(
            f"the {window:.6g} s window holds {periods:.6f} periods of the "
            f"{name} at {freq:.9g} Hz, not a whole number")
    if whole < 1:
        raise MeasurementError(
            f"the {window:.6g} s window is shorter than one period of the "
            f"{name} at {freq:.9g} Hz")
    if whole >= count / 2:
        raise MeasurementError(
            f"the {name} at {freq:.9g} Hz is above Nyquist for the record's "
            f"grid ({count} samples in the window)")


def measure_iq(record, rf, lo, settle, window):
    """Gains, phases and image rejection of both channels as an ordered dict.

    The tone must lie above the LO, where a Q channel whose LO lags by 90
    degrees leads the I channel at the IF.
    """
    _positive("rf", rf)
    _positive("lo", lo)
    if not rf > lo:
        raise MeasurementError(
            f"rf = {rf:.9g} Hz is not above lo = {lo:.9g} Hz, and the "
            "departure's sign is defined for a tone above the LO")
    intermediate = rf - lo
    start, count = window_bounds(record, settle, window)
    _whole_periods("IF", intermediate, window, count)
    _whole_periods("RF", rf, window, count)

    span = slice(start, start + count)
    time = record.columns["time"][span]
    source = phasor(time, record.columns["rf"][span], rf)
    if abs(source) < ZERO_VOLTS:
        raise MeasurementError(
            f"the input tone at {rf:.9g} Hz has zero amplitude "
            f"({abs(source):.3e} V in v(rf))")

    # Channel phasors at the IF
    outputs = {}
    for channel, (positive, negative) in CHANNELS.items():
        vd = record.columns[positive][span] - record.columns[negative][span]
        outputs[channel] = phasor(time, vd, intermediate)
        if abs(outputs[channel]) < ZERO_VOLTS:
            raise MeasurementError(
                f"no IF tone at {intermediate:.9g} Hz in v({positive}) - "
                f"v({negative}) ({abs(outputs[channel]):.3e} V)")

    gain_i = 20.0 * math.log10(abs(outputs["i"]) / abs(source))
    gain_q = 20.0 * math.log10(abs(outputs["q"]) / abs(source))
    phase_i = math.degrees(np.angle(outputs["i"]))
    phase_q = math.degrees(np.angle(outputs["q"]))
    departure = departure_deg(phase_i, phase_q)
    rejection = irr_db(abs(outputs["q"]) / abs(outputs["i"]), departure)

    return {
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "gain_min_db": min(gain_i, gain_q),
        "gain_error_signed_db": gain_q - gain_i,
        "gain_error_db": abs(gain_q - gain_i),
        "phase_i_deg": phase_i,
        "phase_q_deg": phase_q,
        "phase_departure_deg": departure,
        "phase_error_deg": abs(departure),
        "irr_db": rejection,
        "irr_bound": int(abs(rejection) >= IRR_CAP_DB),
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m analysis.iq",
        description="Figures of the I/Q pair from a wrdata record.",
    )
    commands = parser.add_subparsers(dest="command", required=True)
    conv = commands.add_parser(
        "conv",
        help="gain, phase and image rejection of both channels at one tone",
        description="Gain of each channel, gain and phase error, and image "
                    "rejection from a one-tone record.",
    )
    conv.add_argument(
        "file", nargs="?",
        help="record written by wrdata (default: $SIGNOFF_DIR/iqconv.dat)",
    )
    for name, unit in (("rf", "Hz"), ("lo", "Hz"), ("settle", "s"),
                       ("window", "s")):
        conv.add_argument(
            f"--{name}", type=float, default=DEFAULTS[name],
            help=f"{name} in {unit} (default {DEFAULTS[name]:g})",
        )
    return parser


def _measure_from_args(args):
    record = read_record(record_path(args.file, "iqconv.dat"), COLUMNS)
    return measure_iq(record, args.rf, args.lo, args.settle, args.window)


def main(argv=None):
    args = _parser().parse_args(argv)
    return run_cli("iq", lambda: _measure_from_args(args))


if __name__ == "__main__":
    sys.exit(main())
