# ----------------------------------------------------------------------------
# twotone.py  Coherent two-tone mixer figures
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

# Largest relative departure of one time step from the record's mean step.
GRID_TOLERANCE = 1e-6
# Largest relative departure of settle or window, counted in grid steps,
# from a whole number of steps (the grid's own tolerance).
WHOLE_TOLERANCE = 1e-6
# Largest relative departure of f * window from a whole number of bins.
BIN_TOLERANCE = 1e-9
# A tone below 1 nV peak (about -170 dBm in 50 ohm) counts as absent.
ZERO_VOLTS = 1e-9
# A bin that is exactly zero is taken at this amplitude so that dB stay finite.
TINY_VOLTS = 1e-30
SOURCE_OHMS = 50.0
BOUND_MARGIN_DB = 20.0
FLOOR_MAX_HZ = 30e6
FLOOR_GUARD_HZ = 2e6
PRODUCT_ORDER = 3
# Averaging span at each end of the drift read across the window.
DRIFT_SPAN_SECONDS = 50e-9

DEFAULTS = {
    "flo": 900e6,
    "f1": 904e6,
    "f2": 905e6,
    "settle": 0.25e-6,
    "window": 1e-6,
}

_NUMBER = re.compile(
    r"[+-]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|nan|inf|infinity)",
    re.IGNORECASE,
)


class MeasurementError(ValueError):
    """A record or a request that cannot give a trustworthy figure."""


@dataclass
class Record:
    """Columns of a uniform-grid record, keyed by their short names."""

    path: str
    t0: float
    step: float
    columns: dict

    def __len__(self):
        return len(self.columns["time"])


def _is_number(token):
    return _NUMBER.fullmatch(token) is not None


def _column_index(path, header, name):
    wanted = {name} if name == "time" else {name, f"v({name})"}
    hits = [i for i, token in enumerate(header) if token.lower() in wanted]
    shown = " or ".join(sorted(wanted, reverse=True))
    if not hits:
        raise MeasurementError(
            f"{path}: no column named {shown} (header: {' '.join(header)})"
        )
    if len(hits) > 1:
        raise MeasurementError(f"{path}: more than one column named {shown}")
    return hits[0]


def _read_text(path):
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except OSError as err:
        raise MeasurementError(f"{path}: cannot read: {err.strerror}") from None
    try:
        return raw.decode("ascii")
    except UnicodeDecodeError as err:
        line = raw.count(b"\n", 0, err.start) + 1
        raise MeasurementError(f"{path}:{line}: non-ASCII byte") from None


def _locate_bad_field(path, numbered_rows):
    for line, fields in numbered_rows:
        for position, token in enumerate(fields, start=1):
            if not _is_number(token):
                raise MeasurementError(
                    f"{path}:{line}: field {position} ({token!r}) is not a number"
                )


def read_record(path, names):
    """Read a wrdata record and return the time column plus ``names``.

    Raises MeasurementError for a missing or garbled file, a missing column,
    a NaN or inf value in a used column, or a non-uniform time grid.
    """
    path = os.fspath(path)
    text = _read_text(path)
    lines = [(n, line) for n, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    header_line, header_text = lines[0]
    header = header_text.split()
    if all(_is_number(token) for token in header):
        raise MeasurementError(
            f"{path}:{header_line}: first line holds numbers, not column names "
            "(write the record with wr_vecnames set)"
        )
    wanted = ("time",) + tuple(names)
    index = {name: _column_index(path, header, name) for name in wanted}

    numbered_rows = []
    for line, body in lines[1:]:
        fields = body.split()
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{line}: {len(fields)} fields where the header names "
                f"{len(header)} (garbled or cut-off line)"
            )
        numbered_rows.append((line, fields))
    if len(numbered_rows) < 2:
        raise MeasurementError(f"{path}: fewer than two data lines")
    if "_" in text:
        _locate_bad_field(path, numbered_rows)
    try:
        data = np.array([fields for _, fields in numbered_rows], dtype=float)
    except ValueError:
        _locate_bad_field(path, numbered_rows)
        raise MeasurementError(f"{path}: a field is not a number") from None

    columns = {name: data[:, index[name]] for name in wanted}
    for name, values in columns.items():
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            line = numbered_rows[bad[0]][0]
            raise MeasurementError(
                f"{path}:{line}: column {header[index[name]]} holds "
                f"{values[bad[0]]} (NaN or inf)"
            )

    time = columns["time"]
    step = (time[-1] - time[0]) / (len(time) - 1)
    deltas = np.diff(time)
    if step <= 0 or np.any(deltas <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    departure = np.abs(deltas - step) / step
    worst = int(np.argmax(departure))
    if departure[worst] >= GRID_TOLERANCE:
        line = numbered_rows[worst + 1][0]
        raise MeasurementError(
            f"{path}:{line}: time step {deltas[worst]:.6e} s departs from the "
            f"mean step {step:.6e} s by {departure[worst]:.2e} (relative); "
            "the grid must be uniform"
        )
    return Record(path=path, t0=float(time[0]), step=float(step),
                  columns=columns)


def _require_positive(name, value):
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"{name} must be a positive number, not {value}")


def _whole_steps(name, duration, step):
    steps = duration / step
    whole = round(steps)
    if abs(steps - whole) > WHOLE_TOLERANCE * max(1.0, abs(steps)):
        raise MeasurementError(
            f"{name} is not a whole number of grid steps "
            f"({steps:.6f} steps of {step:.6e} s)"
        )
    return whole


def window_bounds(record, settle, window):
    """Return (first sample index, sample count) of the analysis window."""
    _require_positive("window", window)
    if not math.isfinite(settle):
        raise MeasurementError(f"settle must be a number, not {settle}")
    if settle < record.t0:
        raise MeasurementError(
            f"settle = {settle} s lies before the record starts "
            f"(t = {record.t0} s)"
        )
    start = _whole_steps("settle", settle - record.t0, record.step)
    count = _whole_steps("window", window, record.step)
    if count < 2:
        raise MeasurementError("window holds fewer than two samples")
    if start + count > len(record):
        have_end = record.t0 + (len(record) - 1) * record.step
        need_end = record.t0 + (start + count - 1) * record.step
        raise MeasurementError(
            f"{record.path}: truncated record: the window needs samples up to "
            f"t = {need_end:.6e} s ({start + count} samples), the record ends "
            f"at t = {have_end:.6e} s ({len(record)} samples)"
        )
    return start, count


def tone_bin(name, freq, window, count):
    """Return the bin of ``freq`` for a coherent window of ``count`` samples."""
    _require_positive(name, freq)
    place = freq * window
    k = round(place)
    if abs(place - k) > BIN_TOLERANCE * max(1.0, place):
        raise MeasurementError(
            f"{name} = {freq:.9g} Hz is not on a bin of the 1/window spacing "
            f"({place:.6f} bins)"
        )
    if not 0 < k < count / 2:
        raise MeasurementError(
            f"{name} = {freq:.9g} Hz is at bin {k}, outside "
            f"1 .. {(count - 1) // 2}"
        )
    return k


def spectrum(values):
    """Peak-amplitude phasors of ``values`` at bins 0 .. N/2 (DC doubled)."""
    return np.fft.rfft(values) * (2.0 / len(values))


def db(amplitude):
    """20 log10 of a peak amplitude in volts."""
    return 20.0 * math.log10(max(amplitude, TINY_VOLTS))


def dbm(vpeak):
    """Power in dBm of a gate voltage of peak ``vpeak`` in 50 ohm."""
    watts = max(vpeak, TINY_VOLTS) ** 2 / (2.0 * SOURCE_OHMS)
    return 10.0 * math.log10(watts / 1e-3)


def product_bins(k1, k2, klo, kmax, order=PRODUCT_ORDER):
    """Bins |m k1 + n k2 - k klo| <= kmax with |m| + |n| <= order, any k."""
    found = set()
    for m in range(-order, order + 1):
        for n in range(-order, order + 1):
            if abs(m) + abs(n) > order:
                continue
            base = m * k1 + n * k2
            for k in range((base - kmax) // klo, (base + kmax) // klo + 2):
                place = abs(base - k * klo)
                if place <= kmax:
                    found.add(place)
    return found


def floor_bins(k1, k2, klo, kmax, order=PRODUCT_ORDER, kmin=1):
    """Bins kmin .. kmax that hold no product of ``order`` or less."""
    products = product_bins(k1, k2, klo, kmax, order)
    return [k for k in range(kmin, kmax + 1) if k not in products]


def _on_grid(place):
    return abs(place - round(place)) <= BIN_TOLERANCE * max(1.0, abs(place))


def offgrid_bins(kmin, kmax, per_grid, clear, guard):
    """Bins kmin .. kmax off a grid of ``per_grid`` bins and at least
    ``guard`` bins from every bin in ``clear``."""
    reach = guard * (1 - BIN_TOLERANCE)
    return [k for k in range(kmin, kmax + 1)
            if not _on_grid(k / per_grid)
            and all(abs(k - other) >= reach for other in clear)]


def _floor_band(window, count, floor_min, floor_max):
    _require_positive("floor_max", floor_max)
    kmax = math.floor(floor_max * window * (1 + BIN_TOLERANCE))
    if kmax >= count / 2:
        raise MeasurementError(
            f"floor_max = {floor_max:.6g} Hz is above Nyquist")
    if floor_min is None:
        return 1, kmax
    _require_positive("floor_min", floor_min)
    if floor_min > floor_max:
        raise MeasurementError(
            f"floor_min = {floor_min:.6g} Hz is above "
            f"floor_max = {floor_max:.6g} Hz"
        )
    return math.ceil(floor_min * window * (1 - BIN_TOLERANCE)), kmax


def _offgrid_floor(window, tones, clear, kmin, kmax, grid, guard, band):
    _require_positive("floor_offgrid", grid)
    if guard is None:
        guard = FLOOR_GUARD_HZ
    if not (math.isfinite(guard) and guard >= 0):
        raise MeasurementError(
            f"floor_guard must be zero or a positive number, not {guard}")
    for name, freq in tones.items():
        if not _on_grid(freq / grid):
            raise MeasurementError(
                f"{name} = {freq:.9g} Hz is not a whole multiple of the "
                f"{grid:.6g} Hz floor grid, so its products can fall off "
                "the grid and into the floor bins"
            )

    # A bin spacing that is a whole multiple of the grid leaves no bin off it.
    per_grid = grid * window
    if _on_grid(1 / per_grid):
        raise MeasurementError(
            f"a {window:.6g} s window puts every bin on the {grid:.6g} Hz "
            f"floor grid (bins every {1 / window:.6g} Hz), so no bin is "
            "off the grid"
        )
    quiet = offgrid_bins(kmin, kmax, per_grid, clear, guard * window)
    if not quiet:
        raise MeasurementError(
            f"no bin off the {grid:.6g} Hz grid between {band} lies at "
            f"least {guard:.6g} Hz from DC and the measured products"
        )
    return quiet


def window_drift(record, start, count, span):
    """Change of vd across the window, averaged over ``span`` at each end.

    It is the mean over the window's last span less the mean over the span
    just before the window, in which a part of vd periodic in the window
    cancels exactly.
    """
    _require_positive("drift_span", span)
    steps = _whole_steps("drift_span", span, record.step)
    if steps < 1:
        raise MeasurementError(
            f"drift_span = {span:.6g} s is shorter than one grid step "
            f"({record.step:.6e} s)"
        )
    if steps > count:
        raise MeasurementError(
            f"drift_span = {span:.6g} s is longer than the window "
            f"({count} steps)"
        )
    if steps > start:
        raise MeasurementError(
            f"drift_span = {span:.6g} s does not fit before the window: the "
            f"record holds {start * record.step:.6g} s ({start} steps) "
            "between its start and settle"
        )

    def mean_vd(first):
        part = slice(first, first + steps)
        return float(np.mean(record.columns["outp"][part]
                             - record.columns["outn"][part]))

    return mean_vd(start + count - steps) - mean_vd(start - steps)


def measure_twotone(record, flo, f1, f2, settle, window,
                    floor_max=FLOOR_MAX_HZ, margin_db=BOUND_MARGIN_DB,
                    floor_order=PRODUCT_ORDER, floor_min=None,
                    floor_offgrid=None, floor_guard=None,
                    drift_span=DRIFT_SPAN_SECONDS):
    """Return the two-tone figures of ``record`` as an ordered dict.

    The bin floor is the largest bin from floor_min to floor_max that holds
    no product of floor_order or less. With floor_offgrid (Hz) it is instead
    the largest bin in that band off the floor_offgrid grid and at least
    floor_guard from DC and every measured product.

    The floor that decides the bounds is the larger of the bin floor and the
    leak of the output's drift into the IM2 bin. The drift is read over
    drift_span (s) at the window's end and just before its start, so the
    record must hold drift_span before settle.

    The IM2 phasor is referred to the beat of the rf tones, the phase of the
    higher tone less that of the lower, so swapping f1 and f2 leaves it
    unchanged.
    """
    start, count = window_bounds(record, settle, window)
    drift = window_drift(record, start, count, drift_span)
    span = slice(start, start + count)
    rf = record.columns["rf"][span]
    outp = record.columns["outp"][span]
    outn = record.columns["outn"][span]
    vd = outp - outn

    klo = tone_bin("flo", flo, window, count)
    k1 = tone_bin("f1", f1, window, count)
    k2 = tone_bin("f2", f2, window, count)
    if k1 == k2:
        raise MeasurementError("f1 and f2 fall in the same bin")
    wanted = {
        "IF of f1": abs(k1 - klo),
        "IF of f2": abs(k2 - klo),
        "IM2": abs(k2 - k1),
        "IM3 at 2f1-f2": abs(2 * k1 - k2 - klo),
        "IM3 at 2f2-f1": abs(2 * k2 - k1 - klo),
    }
    for name, k in wanted.items():
        if not 0 < k < count / 2:
            raise MeasurementError(f"{name} falls at bin {k}, not measurable")
    if len(set(wanted.values())) < len(wanted):
        raise MeasurementError(
            "two of the measured products fall in the same bin: "
            + ", ".join(f"{name} at bin {k}" for name, k in wanted.items())
        )

    # Floor bins
    kmin, kmax = _floor_band(window, count, floor_min, floor_max)
    lowest = "1/window" if floor_min is None else f"{floor_min:.6g} Hz"
    band = f"{lowest} and {floor_max:.6g} Hz"
    if floor_order < PRODUCT_ORDER:
        raise MeasurementError(
            f"floor order {floor_order} is below {PRODUCT_ORDER}, so measured "
            "products could set the floor"
        )
    if floor_offgrid is not None:
        quiet = _offgrid_floor(window, {"flo": flo, "f1": f1, "f2": f2},
                               [0, *wanted.values()], kmin, kmax,
                               floor_offgrid, floor_guard, band)
    elif floor_guard is not None:
        raise MeasurementError(
            "floor_guard applies only to a floor read off the grid "
            "(floor_offgrid)"
        )
    else:
        quiet = floor_bins(k1, k2, klo, kmax, floor_order, kmin)
        if not quiet:
            raise MeasurementError(
                f"no bin free of products of order {floor_order} or less "
                f"between {band}"
            )

    rf_phasors = spectrum(rf)
    vd_phasors = spectrum(vd)
    rf_bins = np.abs(rf_phasors)
    vd_bins = np.abs(vd_phasors)
    tones = ((f1, rf_bins[k1], vd_bins[wanted["IF of f1"]]),
             (f2, rf_bins[k2], vd_bins[wanted["IF of f2"]]))
    for freq, vin, vout in tones:
        if vin < ZERO_VOLTS:
            raise MeasurementError(
                f"the input tone at {freq:.9g} Hz has zero amplitude "
                f"({vin:.3e} V in v(rf))"
            )
        if vout < ZERO_VOLTS:
            raise MeasurementError(
                f"no downconverted tone from {freq:.9g} Hz in v(outp) - v(outn) "
                f"({vout:.3e} V)"
            )

    p_in = float(np.mean([dbm(vin) for _, vin, _ in tones]))
    gain = float(np.mean([db(vout / vin) for _, vin, vout in tones]))
    p_fund = float(np.mean([db(vout) for _, _, vout in tones]))
    p_bin_floor = max(db(vd_bins[k]) for k in quiet)

    # A ramp that changes by D across the window puts |D|/(pi k) in bin k
    # and a decay with the same change puts less, so this bounds what the
    # output's settling adds to the IM2 bin.
    p_leak = db(abs(drift) / (math.pi * wanted["IM2"]))
    p_floor = max(p_bin_floor, p_leak)
    least = p_floor + margin_db

    # The IM3 bins sit higher, so each meets the drift's smaller leak there
    lowest_im3 = min(wanted["IM3 at 2f1-f2"], wanted["IM3 at 2f2-f1"])
    least_im3 = max(p_bin_floor, db(abs(drift) / (math.pi * lowest_im3))) + margin_db

    # IM2 against the beat
    low_tone, high_tone = sorted((k1, k2))
    beat = np.angle(rf_phasors[high_tone]) - np.angle(rf_phasors[low_tone])
    im2 = vd_phasors[wanted["IM2"]] * np.exp(-1j * beat) * 1e6

    p_im2 = db(vd_bins[wanted["IM2"]])
    p_im3 = max(db(vd_bins[wanted["IM3 at 2f1-f2"]]),
                db(vd_bins[wanted["IM3 at 2f2-f1"]]))
    iip2_bound = int(p_im2 < least)
    iip3_bound = int(p_im3 < least_im3)
    p_im2 = max(p_im2, least)
    p_im3 = max(p_im3, least_im3)

    return {
        "p_in_dbm": p_in,
        "gain_db": gain,
        "iip2_dbm": p_in + p_fund - p_im2,
        "iip3_dbm": p_in + (p_fund - p_im3) / 2.0,
        "iip2_bound": iip2_bound,
        "iip3_bound": iip3_bound,
        "im2_dbc": p_im2 - p_fund,
        "im3_dbc": p_im3 - p_fund,
        "floor_dbc": p_floor - p_fund,
        "bin_floor_dbc": p_bin_floor - p_fund,
        "drift_uv": drift * 1e6,
        "drift_leak_dbc": p_leak - p_fund,
        "offset_mv": float(np.mean(vd)) * 1e3,
        "cm_v": float(np.mean((outp + outn) / 2.0)),
        "im2_inphase_uv": float(im2.real),
        "im2_quadrature_uv": float(im2.imag),
    }


def format_figures(figures):
    """Lines ``name = value``: integers as such, floats to 7 digits."""
    lines = []
    for name, value in figures.items():
        shown = str(value) if isinstance(value, int) else format(value, ".7g")
        lines.append(f"{name} = {shown}")
    return lines


def run_cli(prog, measure):
    """Print the figures of ``measure()``, or an error on stderr; exit status."""
    try:
        figures = measure()
    except MeasurementError as err:
        print(f"{prog}: error: {err}", file=sys.stderr)
        return 1
    print("\n".join(format_figures(figures)))
    return 0


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m analysis.twotone",
        description="Coherent two-tone figures (gain, IIP2, IIP3) of the "
                    "mixer from a wrdata record.",
    )
    parser.add_argument(
        "file", nargs="?",
        help="record written by wrdata (default: $SIGNOFF_DIR/twotone.dat)",
    )
    for name, unit in (("flo", "Hz"), ("f1", "Hz"), ("f2", "Hz"),
                       ("settle", "s"), ("window", "s")):
        parser.add_argument(
            f"--{name}", type=float, default=DEFAULTS[name],
            help=f"{name} in {unit} (default {DEFAULTS[name]:g})",
        )
    parser.add_argument(
        "--floor-max", type=float, default=FLOOR_MAX_HZ,
        help=f"highest floor bin in Hz (default {FLOOR_MAX_HZ:g})",
    )
    parser.add_argument(
        "--floor-min", type=float, default=None,
        help="lowest floor bin in Hz (default 1/window)",
    )
    parser.add_argument(
        "--floor-order", type=int, default=PRODUCT_ORDER,
        help="floor bins hold no product of this order or less "
             f"(default {PRODUCT_ORDER})",
    )
    parser.add_argument(
        "--floor-offgrid", type=float, default=None, metavar="GRID",
        help="read the floor only in bins off this grid in Hz, which must "
             "hold flo, f1 and f2 (default: off)",
    )
    parser.add_argument(
        "--floor-guard", type=float, default=None,
        help="with --floor-offgrid, least distance in Hz of a floor bin "
             f"from DC and the measured products (default {FLOOR_GUARD_HZ:g})",
    )
    parser.add_argument(
        "--drift-span", type=float, default=DRIFT_SPAN_SECONDS,
        help="span in s averaged at the end of the window and just before "
             "its start to read the output's drift "
             f"(default {DRIFT_SPAN_SECONDS:g})",
    )
    return parser


def record_path(path, name):
    """path, or the record called name in $SIGNOFF_DIR when path is empty."""
    if path:
        return path
    signoff = os.environ.get("SIGNOFF_DIR")
    if not signoff:
        raise MeasurementError("no FILE given and SIGNOFF_DIR is not set")
    return os.path.join(signoff, name)


def _measure_from_args(args):
    record = read_record(record_path(args.file, "twotone.dat"), ("rf", "outp", "outn"))
    return measure_twotone(record, args.flo, args.f1, args.f2, args.settle,
                           args.window, floor_max=args.floor_max,
                           floor_order=args.floor_order,
                           floor_min=args.floor_min,
                           floor_offgrid=args.floor_offgrid,
                           floor_guard=args.floor_guard,
                           drift_span=args.drift_span)


def main(argv=None):
    args = _parser().parse_args(argv)
    return run_cli("twotone", lambda: _measure_from_args(args))


if __name__ == "__main__":
    sys.exit(main())
