# ----------------------------------------------------------------------------
# plots.py  Datasheet plots from run outputs
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

import matplotlib  # noqa: E402

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MultipleLocator  # noqa: E402
import numpy as np  # noqa: E402

from analysis.trimsummary import SummaryError, read_run  # noqa: E402
from analysis.twotone import (  # noqa: E402
    MeasurementError, read_record, spectrum, tone_bin, window_bounds,
)

# Figure size
SIZE_INCHES  = (6.0, 3.5)
DPI          = 100

# Limits
IIP2_MIN_DBM = 45.0
GAIN_MIN_DB  = 10.0
IIP3_MIN_DBM = -5.0

# Trim table
CODES = 32
TRIM_COLUMNS = ("code", "model_iip2_dbm", "transistor_iip2_dbm",
                "transistor_bound")

# Two-tone spectrum
SETTLE  = 0.25e-6
WINDOW  = 1e-6
SPAN_HZ = (1e6, 40e6)
IF_HZ   = (4e6, 5e6)
MARKS = (
    (1e6, "IM2", "center"),
    (3e6, "IM3", "center"),
    (4e6, "IF",  "right"),
    (5e6, "IF",  "left"),
    (6e6, "IM3", "center"),
)
# An empty bin is drawn at this level instead of minus infinity.
FLOOR_DBC = -200.0

# Histogram
HIST_BIN_DB = 2.0

# Corners
CORNERS = ("tt", "slow", "fast")
FIGURES = ("gain_db", "iip3_dbm")


class PlotError(ValueError):
    """An input that cannot give a complete plot."""


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not a finite number")
    return value


def _figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=SIZE_INCHES, dpi=DPI)
    return figure, axes


def _save(figure, out):
    figure.tight_layout()
    try:
        figure.savefig(out, dpi=DPI)
    except OSError as err:
        raise PlotError(f"{out}: cannot write: {err.strerror}") from None
    finally:
        plt.close(figure)


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

def read_trim(path):
    """Return codes, model IIP2, transistor IIP2 (NaN where not run) and the
    lower-bound flags of a trim table, ordered by code."""
    path = os.fspath(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as err:
        raise PlotError(f"{path}: cannot read: {err}") from None

    rows = [(line, row) for line, row in enumerate(rows, start=1)
            if any(field.strip() for field in row)]
    if not rows:
        raise PlotError(f"{path}: empty file")
    header = [field.strip() for field in rows[0][1]]
    index = {}
    for name in TRIM_COLUMNS:
        if header.count(name) != 1:
            found = "no" if name not in header else "more than one"
            raise PlotError(f"{path}: {found} column named {name}")
        index[name] = header.index(name)
    if len(rows) == 1:
        raise PlotError(f"{path}: no data lines")

    table = {}
    for line, row in rows[1:]:
        where = f"{path}:{line}"
        if len(row) != len(header):
            raise PlotError(f"{where}: {len(row)} fields where the header "
                            f"names {len(header)}")
        fields = {name: row[index[name]].strip() for name in TRIM_COLUMNS}
        try:
            code = int(fields["code"])
        except ValueError:
            raise PlotError(f"{where}: code {fields['code']!r} is not an "
                            "integer") from None
        if not 0 <= code < CODES:
            raise PlotError(f"{where}: code {code} is outside 0 .. {CODES - 1}")
        if code in table:
            raise PlotError(f"{where}: code {code} appears twice")

        model = _number(fields["model_iip2_dbm"], f"{where}: model_iip2_dbm")
        transistor = math.nan
        bound = False
        if fields["transistor_iip2_dbm"]:
            transistor = _number(fields["transistor_iip2_dbm"],
                                 f"{where}: transistor_iip2_dbm")
            if fields["transistor_bound"] not in ("0", "1"):
                raise PlotError(f"{where}: transistor_bound "
                                f"{fields['transistor_bound']!r} is not 0 or 1")
            bound = fields["transistor_bound"] == "1"
        elif fields["transistor_bound"] not in ("", "0"):
            raise PlotError(f"{where}: transistor_bound is set but "
                            "transistor_iip2_dbm is empty")
        table[code] = (model, transistor, bound)

    missing = sorted(set(range(CODES)) - set(table))
    if missing:
        shown = ", ".join(str(code) for code in missing[:8])
        more = " ..." if len(missing) > 8 else ""
        raise PlotError(f"{path}: codes 0 .. {CODES - 1} are not all present "
                        f"(missing {shown}{more})")

    codes = np.arange(CODES)
    model = np.array([table[code][0] for code in codes])
    transistor = np.array([table[code][1] for code in codes])
    bound = np.array([table[code][2] for code in codes])
    return codes, model, transistor, bound


def plot_trim(path, out):
    codes, model, transistor, bound = read_trim(path)
    figure, axes = _figure()
    axes.plot(codes, model, "-", color="tab:blue", label="model")

    measured = np.isfinite(transistor) & ~bound
    lower = np.isfinite(transistor) & bound
    if measured.any():
        axes.plot(codes[measured], transistor[measured], "o",
                  color="tab:orange", label="transistors (extracted)")
    if lower.any():
        axes.plot(codes[lower], transistor[lower], "^", color="tab:red",
                  label="transistors, lower bound")
    axes.axhline(IIP2_MIN_DBM, color="black", linestyle="--", linewidth=1,
                 label="limit")

    axes.set_xlim(-0.5, CODES - 0.5)
    axes.set_xticks(range(0, CODES, 4))
    axes.set_xlabel("trim code")
    axes.set_ylabel("IIP2 (dBm)")
    axes.set_title("IIP2 against trim code", fontsize=10)
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8, loc="best")
    _save(figure, out)


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def spectrum_dbc(record, settle=SETTLE, window=WINDOW):
    """Frequencies (Hz) and dBc of the differential output from 1 to 40 MHz.

    The carrier is the larger of the 4 and 5 MHz bins.
    """
    start, count = window_bounds(record, settle, window)
    span = slice(start, start + count)
    differential = record.columns["outp"][span] - record.columns["outn"][span]
    magnitude = np.abs(spectrum(differential))

    carrier = max(magnitude[tone_bin("IF", freq, window, count)]
                  for freq in IF_HZ)
    if carrier == 0:
        raise PlotError(f"{record.path}: no output at 4 or 5 MHz")
    low = tone_bin("lowest bin", SPAN_HZ[0], window, count)
    high = tone_bin("highest bin", SPAN_HZ[1], window, count)

    bins = np.arange(low, high + 1)
    with np.errstate(divide="ignore"):
        dbc = 20.0 * np.log10(magnitude[bins] / carrier)
    return bins / window, np.maximum(dbc, FLOOR_DBC)


def plot_spectrum(path, out, settle, window):
    record = read_record(path, ("rf", "outp", "outn"))
    freqs, dbc = spectrum_dbc(record, settle, window)
    mhz = freqs / 1e6

    bottom = max(FLOOR_DBC, 20.0 * math.floor(dbc.min() / 20.0) - 10.0)
    figure, axes = _figure()
    axes.vlines(mhz, bottom, dbc, color="tab:blue", linewidth=1.5)
    axes.plot(mhz, dbc, ".", color="tab:blue", markersize=4)

    for freq, name, align in MARKS:
        nearest = int(np.argmin(np.abs(freqs - freq)))
        axes.annotate(name, (mhz[nearest], dbc[nearest]),
                      xytext=(0, 4), textcoords="offset points",
                      ha=align, va="bottom", fontsize=8)

    axes.set_xlim(0, SPAN_HZ[1] / 1e6 + 1)
    axes.set_ylim(bottom, 15)
    axes.yaxis.set_major_locator(MultipleLocator(20))
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential output (dBc)")
    axes.set_title("Two-tone output spectrum", fontsize=10)
    axes.grid(True, alpha=0.4)
    _save(figure, out)


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def read_log(path):
    """Return gain_db and iip3_dbm of one post.log, the last line counting."""
    path = os.fspath(path)
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    except OSError as err:
        raise PlotError(f"{path}: cannot read: {err.strerror}") from None

    found = {}
    for line, text in enumerate(lines, start=1):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", text)
        if match and match.group(1) in FIGURES:
            found[match.group(1)] = (line, match.group(2))

    values = {}
    for name in FIGURES:
        if name not in found:
            raise PlotError(f"{path}: no line {name} = <number>")
        line, text = found[name]
        values[name] = _number(text, f"{path}:{line}: {name}")
    return values


def read_corners(folder):
    """Return {corner: {gain_db, iip3_dbm}} in the order tt, slow, fast.

    The twotone bench's figures are printed by its post script, into post.log.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder")
    values = {}
    for corner in CORNERS:
        if not (folder / corner).is_dir():
            raise PlotError(f"{folder}: no folder for corner {corner}")
        values[corner] = read_log(folder / corner / "post.log")
    return values


def plot_corners(folder, out):
    values = read_corners(folder)
    places = np.arange(len(CORNERS))
    panels = (
        ("gain_db", "gain (dB)", GAIN_MIN_DB, "Conversion gain"),
        ("iip3_dbm", "IIP3 (dBm)", IIP3_MIN_DBM, "IIP3"),
    )

    figure, axes = _figure(columns=2)
    for panel, (name, label, limit, title) in zip(axes, panels):
        figures = [values[corner][name] for corner in CORNERS]
        panel.plot(places, figures, "o", color="tab:blue", markersize=7)
        panel.axhline(limit, color="black", linestyle="--", linewidth=1,
                      label="limit")

        spread = max(max(figures), limit) - min(min(figures), limit)
        margin = max(1.0, 0.2 * spread)
        panel.set_ylim(min(min(figures), limit) - margin,
                       max(max(figures), limit) + margin)
        panel.set_xlim(-0.5, len(CORNERS) - 0.5)
        panel.set_xticks(places, CORNERS)
        panel.set_xlabel("corner")
        panel.set_ylabel(label)
        panel.set_title(title, fontsize=10)
        panel.grid(True, alpha=0.4)
        panel.legend(fontsize=8, loc="best")
    _save(figure, out)


# ----------------------------------------------------------------------------
# Histogram
# ----------------------------------------------------------------------------

def read_hist(folder):
    """Return the trimmed IIP2 of every sample of a trim run and its bound flags."""
    samples = read_run(folder)
    iip2 = np.array([figures["iip2_dbm"] for figures in samples.values()])
    bound = np.array([figures["iip2_bound"] == 1 for figures in samples.values()])
    return iip2, bound


def plot_hist(folder, out):
    iip2, bound = read_hist(folder)
    low = HIST_BIN_DB * math.floor(min(iip2.min(), IIP2_MIN_DBM) / HIST_BIN_DB) - HIST_BIN_DB
    high = HIST_BIN_DB * math.ceil(iip2.max() / HIST_BIN_DB) + HIST_BIN_DB
    edges = np.arange(low, high + HIST_BIN_DB / 2, HIST_BIN_DB)

    figure, axes = _figure()
    if bound.any():
        axes.hist([iip2[~bound], iip2[bound]], bins=edges, stacked=True,
                  color=["tab:blue", "tab:red"],
                  label=["measured", "lower bound"])
    else:
        axes.hist(iip2, bins=edges, color="tab:blue", label="measured")
    axes.axvline(IIP2_MIN_DBM, color="black", linestyle="--", linewidth=1,
                 label="limit")

    axes.yaxis.set_major_locator(MultipleLocator(1))
    axes.set_xlabel("IIP2 after trim (dBm)")
    axes.set_ylabel("samples")
    axes.set_title(f"Trimmed IIP2 of {len(iip2)} mismatch samples at tt",
                   fontsize=10)
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8, loc="best")
    _save(figure, out)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 doc/plots.py",
        description="Datasheet plots from the outputs of simulation runs.",
    )
    commands = parser.add_subparsers(dest="command", required=True)

    trim = commands.add_parser("trim", help="IIP2 against trim code")
    trim.add_argument("csv", help="trim table of one mismatch sample")
    trim.add_argument("out", help="PNG to write")

    tones = commands.add_parser("spectrum",
                                help="differential output spectrum")
    tones.add_argument("record", help="two-tone record written by wrdata")
    tones.add_argument("out", help="PNG to write")
    tones.add_argument("--settle", type=float, default=SETTLE,
                       help=f"start of the window in s (default {SETTLE:g})")
    tones.add_argument("--window", type=float, default=WINDOW,
                       help=f"window length in s (default {WINDOW:g})")

    corners = commands.add_parser("corners", help="gain and IIP3 by corner")
    corners.add_argument("folder", help="signoff run folder of the twotone "
                                        "bench")
    corners.add_argument("out", help="PNG to write")

    hist = commands.add_parser("hist", help="histogram of trimmed IIP2")
    hist.add_argument("folder", help="signoff run folder of the trim bench "
                                     "(--out of signoff sim)")
    hist.add_argument("out", help="PNG to write")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        if args.command == "trim":
            plot_trim(args.csv, args.out)
        elif args.command == "spectrum":
            plot_spectrum(args.record, args.out, args.settle, args.window)
        elif args.command == "hist":
            plot_hist(args.folder, args.out)
        else:
            plot_corners(args.folder, args.out)
    except (PlotError, MeasurementError, SummaryError) as err:
        message = " ".join(str(err).split())
        print(f"plots: error: {message}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
