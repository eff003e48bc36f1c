# ----------------------------------------------------------------------------
# trimsummary.py  Markdown summaries of trim run folders
# ----------------------------------------------------------------------------

import argparse
import math
import re
import statistics
import subprocess
import sys
from collections import Counter
from pathlib import Path

IIP2_MIN_DBM = 45.0
IIP2_AIM_DBM = 55.0
IIP2_TRIMMED_DBM = 60.0
LINE_AGREEMENT_DB = 1.0

# Figures every sample's log must hold
CI_FIGURES = ("code", "iip2_dbm", "iip2_bound", "iip3_dbm", "gain_db", "offset_after_mv", "floor_dbc",
              "switch_share", "im2_inphase_uv", "im2_quadrature_uv", "model_iip2_dbm", "model_offset_mv",
              "model_iip2_untrimmed_dbm", "model_offset_untrimmed_mv", "same_draw")
RECORD_FIGURES = ("code", "code_search", "iip2_dbm", "iip2_bound", "iip2_untrimmed_dbm",
                  "iip2_untrimmed_bound", "offset_before_mv", "offset_after_mv", "im2_inphase_uv",
                  "im2_quadrature_uv", "im2_untrimmed_inphase_uv", "im2_untrimmed_quadrature_uv",
                  "same_draw", "line_best_code", "line_code")
IQ_CHANNELS = ("i", "q")
IQ_STARTS = ("250ns", "450ns")
IQ_CHANNEL_FIGURES = ("code", "iip2_dbm", "iip2_bound", "iip3_dbm", "gain_db", "offset_mv", "drift_uv",
                      "model_iip2_dbm", "model_iip2_untrimmed_dbm", "same_draw") + tuple(
    f"{name}_{start}" for start in IQ_STARTS for name in ("iip2_dbm", "iip2_bound", "drift_uv"))
IQ_FIGURES = ("gain_code",) + tuple(f"{channel}_{name}" for channel in IQ_CHANNELS for name in IQ_CHANNEL_FIGURES)
IQ_FLAGS = ("iip2_bound", "same_draw") + tuple(f"iip2_bound_{start}" for start in IQ_STARTS)
INTEGERS = ("code", "code_search", "line_code", "iip2_bound", "iip2_untrimmed_bound", "iip2_line_code_bound",
            "same_draw", "gain_code") + tuple(f"{channel}_{name}" for channel in IQ_CHANNELS
                                              for name in ("code",) + IQ_FLAGS)
FLAGS = ("iip2_bound", "iip2_untrimmed_bound", "iip2_line_code_bound", "same_draw") + tuple(
    f"{channel}_{name}" for channel in IQ_CHANNELS for name in IQ_FLAGS)

FIGURE_LINE = re.compile(r"(\w+) = (\S+)")
SAMPLE_FOLDER = re.compile(r"(\w+)_sample_(\d+)")


class SummaryError(ValueError):
    """A run folder or a log that cannot give a complete summary."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_log(path, required):
    """Figures of one command.log; every line must be ``name = number``."""
    path = Path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except FileNotFoundError:
        raise SummaryError(f"{path}: no such file") from None
    except OSError as err:
        raise SummaryError(f"{path}: cannot read: {err.strerror}") from None

    figures = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        where = f"{path}:{number}"
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            raise SummaryError(f"{where}: unparsed line {line.strip()!r}")
        name, text = match.groups()
        if name in figures:
            raise SummaryError(f"{where}: {name} is printed twice")
        try:
            value = float(text)
        except ValueError:
            raise SummaryError(f"{where}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise SummaryError(f"{where}: {name} = {text!r} is not a finite number")
        if name in INTEGERS:
            if value != int(value):
                raise SummaryError(f"{where}: {name} = {text!r} is not a whole number")
            value = int(value)
        figures[name] = value

    missing = [name for name in required if name not in figures]
    if missing:
        raise SummaryError(f"{path}: no {', '.join(missing)}")
    for name in FLAGS:
        if name in figures and figures[name] not in (0, 1):
            raise SummaryError(f"{path}: {name} = {figures[name]} is not 0 or 1")
    return figures


def read_run(folder, bench="trim", required=CI_FIGURES):
    """{sample: figures} of every sample folder of one bench in a signoff run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SummaryError(f"{folder}: no such folder")
    bench_folder = folder / "spec" / bench
    if not bench_folder.is_dir():
        raise SummaryError(f"{folder}: no spec/{bench} folder")

    samples = {}
    for sample_folder in bench_folder.iterdir():
        match = SAMPLE_FOLDER.fullmatch(sample_folder.name)
        if not match or not sample_folder.is_dir():
            continue
        sample = int(match.group(2))
        if sample in samples:
            raise SummaryError(f"{bench_folder}: sample {sample} at more than one corner")
        samples[sample] = read_log(sample_folder / "command.log", required)
    if not samples:
        raise SummaryError(f"{bench_folder}: no sample folders")
    return dict(sorted(samples.items()))


def read_record_run(folder):
    samples = read_run(folder, required=RECORD_FIGURES)
    for sample, figures in samples.items():
        if figures["line_code"] != figures["code"] and "iip2_line_code_dbm" not in figures:
            raise SummaryError(f"{folder}: sample {sample} has line_code {figures['line_code']} "
                               f"apart from code {figures['code']} but no iip2_line_code_dbm")
    return samples


def commit_state(root):
    """Short commit and whether the work tree was clean."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True,
                                text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as err:
        raise SummaryError(f"cannot read the commit with git: {err}") from None
    return head, "clean tree" if not status.strip() else "tree with uncommitted changes"


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------

def shown_iip2(value, bound):
    """IIP2 to 0.1 dB, a bound marked with a leading >=."""
    return f"{'≥ ' if bound else ''}{value:.1f}"


def preamble(title, command, folder, commit):
    head, state = commit
    return [
        f"# {title}",
        "",
        f"Generated by `{command}` from the run folder `{folder}` at commit {head} ({state}).",
        "Do not edit: rerun the command.",
        "",
    ]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(field) for field in row) + " |" for row in rows]
    return lines


def record_markdown(samples, command, folder, commit):
    lines = preamble("Trim record", command, folder, commit)
    lines += [
        "## 1. Samples",
        "",
        "Each sample was trimmed at tt with the model's code, then run at code 16, searched on transistors at "
        "codes 0 and 31, and fitted with a trim line through the IM2 phasors at code 16 and at the model's "
        "code (code 17 where the model chose 16). The table below gives one sample a row, IIP2 in dBm, "
        "offsets in mV and IM2 phasors in uV (in-phase, quadrature). A figure marked ≥ is a bound.",
        "",
    ]
    rows = []
    agreeing = 0
    compared = 0
    for sample, figures in samples.items():
        if figures["line_code"] == figures["code"]:
            line_iip2 = "same code"
            difference = ""
        else:
            line_iip2 = shown_iip2(figures["iip2_line_code_dbm"], figures.get("iip2_line_code_bound", 0))
            difference = f"{figures['iip2_dbm'] - figures['iip2_line_code_dbm']:+.1f}"
            compared += 1
            if abs(figures["iip2_dbm"] - figures["iip2_line_code_dbm"]) <= LINE_AGREEMENT_DB:
                agreeing += 1
        rows.append((
            sample, figures["code"], figures["code_search"],
            shown_iip2(figures["iip2_dbm"], figures["iip2_bound"]),
            shown_iip2(figures["iip2_untrimmed_dbm"], figures["iip2_untrimmed_bound"]),
            f"{figures['offset_before_mv']:.2f}", f"{figures['offset_after_mv']:.2f}",
            f"{figures['im2_untrimmed_inphase_uv']:.2f}, {figures['im2_untrimmed_quadrature_uv']:.2f}",
            f"{figures['im2_inphase_uv']:.2f}, {figures['im2_quadrature_uv']:.2f}",
            f"{figures['line_best_code']:.2f}", figures["line_code"], line_iip2, difference,
            figures["same_draw"],
        ))
    lines += table(("sample", "code", "code_search", "IIP2", "IIP2 at 16", "offset at 16", "offset after",
                    "IM2 at 16", "IM2 at code", "line_best_code", "line_code", "IIP2 at line_code",
                    "code against line_code (dB)", "same_draw"), rows)
    lines += [
        "",
        "## 2. Line code",
        "",
        f"The line's nearest code differs from the model's code on {compared} of {len(samples)} samples, "
        f"and on {agreeing} of those {compared} the two IIP2 figures lie within {LINE_AGREEMENT_DB:g} dB of each other. "
        "A figure marked ≥ makes its difference a bound as well.",
        "",
    ]
    slopes = ("line_slope_uv", "model_line_slope_uv", "slope_ratio")
    present = [sum(name in figures for name in slopes) for figures in samples.values()]
    if any(present) and not all(count == len(slopes) for count in present):
        raise SummaryError(f"{folder}: only some samples print the line slopes")
    if all(present):
        lines += [
            "## 3. Slopes",
            "",
            "The table below gives each line's slope in uV a code, taken through the same two codes on the "
            "transistors and in the model's search.",
            "",
        ]
        lines += table(("sample", "transistors", "model", "model / transistors"),
                       [(sample, f"{figures['line_slope_uv']:.2f}", f"{figures['model_line_slope_uv']:.2f}",
                         f"{figures['slope_ratio']:.3f}") for sample, figures in samples.items()])
        lines.append("")
    return "\n".join(lines)


def spread(values):
    return min(values), statistics.median(values), max(values)


def search_columns(samples):
    """Lines on the model's code against the transistor search's, where every sample has one."""
    searched = [sample for sample, figures in samples.items() if "code_search" in figures]
    if not searched:
        return []
    if len(searched) != len(samples):
        missing = ", ".join(str(sample) for sample in samples if sample not in searched)
        raise SummaryError(f"no code_search where the other samples have one, on sample {missing}")
    for sample, figures in samples.items():
        if "code_crossing" not in figures:
            raise SummaryError(f"sample {sample} has a code_search but no code_crossing")
    count = len(samples)
    differences = Counter(figures["code"] - figures["code_search"] for figures in samples.values())
    lines = [
        "The transistor search ran beside the model on every sample: codes 0 and 31 on the transistors, "
        "with the imbalance line's zero crossing rounded to a code. The model's code less the search's "
        "code is counted below.",
        "",
    ]
    lines += table(("model code less search code", "samples"), sorted(differences.items()))
    lines += ["", f"The model's code equals the search's on {differences.get(0, 0)} of {count} samples and is "
              f"within one code of it on {sum(n for d, n in differences.items() if abs(d) <= 1)} of {count}."]
    return lines


def samples_markdown(samples, command, folder, commit):
    iip2 = {sample: figures["iip2_dbm"] for sample, figures in samples.items()}
    bounds = [sample for sample, figures in samples.items() if figures["iip2_bound"]]
    misses = [sample for sample, value in iip2.items() if value < IIP2_MIN_DBM]
    offsets = [abs(figures["offset_after_mv"]) for figures in samples.values()]
    codes = Counter(figures["code"] for figures in samples.values())
    low, middle, high = spread(list(iip2.values()))
    off_low, off_middle, off_high = spread(offsets)
    count = len(samples)

    lines = preamble(f"Trim of {count} mismatch samples at tt", command, folder, commit)
    lines += [
        "## 1. IIP2",
        "",
        f"Each of the {count} fixed-seed mismatch samples was trimmed at tt with the model's code and run "
        "once on the two-tone bench at that code. A figure printed as a bound counts as its bound and is "
        f"marked ≥ ({len(bounds)} of {count}). The IIP2 figures are summarized below.",
        "",
    ]
    lines += table(("figure", "value"), (
        ("minimum IIP2 (dBm)", f"{low:.1f}"),
        ("median IIP2 (dBm)", f"{middle:.1f}"),
        ("maximum IIP2 (dBm)", f"{high:.1f}"),
        (f"samples at {IIP2_MIN_DBM:g} dBm or more", f"{count - len(misses)} of {count}"),
        (f"samples at {IIP2_AIM_DBM:g} dBm or more",
         f"{sum(value >= IIP2_AIM_DBM for value in iip2.values())} of {count}"),
        (f"samples at {IIP2_TRIMMED_DBM:g} dBm or more",
         f"{sum(value >= IIP2_TRIMMED_DBM for value in iip2.values())} of {count}"),
        ("minimum DC offset after trim (mV)", f"{off_low:.2f}"),
        ("median DC offset after trim (mV)", f"{off_middle:.2f}"),
        ("maximum DC offset after trim (mV)", f"{off_high:.2f}"),
    ))
    lines += ["", "The DC offset figures are magnitudes.", ""]
    if misses:
        listed = ", ".join(f"sample {sample} ({shown_iip2(iip2[sample], samples[sample]['iip2_bound'])} dBm)"
                           for sample in misses)
        lines += [f"Misses under {IIP2_MIN_DBM:g} dBm: {listed}.", ""]
    else:
        lines += [f"No sample falls under {IIP2_MIN_DBM:g} dBm.", ""]

    lines += ["## 2. Codes", "", "The model's codes are counted below.", ""]
    lines += table(("code", "samples"), sorted(codes.items()))
    searched = search_columns(samples)
    if searched:
        lines += ["", *searched]
    lines += ["", "## 3. Samples", "", "The table below gives one sample a row.", ""]
    rows = []
    for sample, figures in samples.items():
        note = "miss" if figures["iip2_dbm"] < IIP2_MIN_DBM else ""
        row = [sample, figures["code"]]
        if searched:
            row += [figures["code_search"], f"{figures['code_crossing']:.2f}"]
        row += [shown_iip2(figures["iip2_dbm"], figures["iip2_bound"]),
                f"{figures['model_iip2_dbm']:.1f}", f"{figures['offset_after_mv']:.2f}",
                f"{figures['gain_db']:.2f}", figures["same_draw"], note]
        rows.append(row)
    header = ["sample", "code"] + (["code_search", "crossing"] if searched else []) + [
        "IIP2 (dBm)", "model IIP2 (dBm)", "offset after (mV)", "gain (dB)", "same_draw", "note"]
    lines += table(header, rows)
    lines.append("")
    return "\n".join(lines)


def iq_markdown(samples, command, folder, commit):
    count = len(samples)
    lines = preamble(f"IIP2 trim of both I/Q channels, {count} mismatch samples at tt", command, folder, commit)
    lines += [
        "## 1. Samples",
        "",
        "Each channel of mixer_iq was trimmed with the model's code, from block sessions on that channel "
        "inside mixer_iq with the other channel's LO running, and both codes were then run together on one "
        "two-tone record at the Q gain code of the I/Q gain trim, read over 1 us from 0.65 us. The table "
        "below gives one sample and channel a row, IIP2 and IIP3 in dBm, gain in dB, the DC offset in mV "
        "and the drift read across the window in uV. A figure marked ≥ is a bound.",
        "",
    ]
    rows = []
    misses = []
    for sample, figures in samples.items():
        for channel in IQ_CHANNELS:
            def get(name):
                return figures[f"{channel}_{name}"]
            if get("iip2_dbm") < IIP2_MIN_DBM:
                misses.append(f"sample {sample} {channel.upper()} "
                              f"({shown_iip2(get('iip2_dbm'), get('iip2_bound'))} dBm)")
            rows.append((sample, channel.upper(), figures["gain_code"], get("code"),
                         shown_iip2(get("iip2_dbm"), get("iip2_bound")), f"{get('model_iip2_dbm'):.1f}",
                         f"{get('model_iip2_untrimmed_dbm'):.1f}", f"{get('iip3_dbm'):.2f}",
                         f"{get('gain_db'):.2f}", f"{get('offset_mv'):.2f}", f"{get('drift_uv'):.1f}",
                         get("same_draw")))
    lines += table(("sample", "channel", "Q gain code", "code", "IIP2", "model IIP2", "model IIP2 at 16", "IIP3",
                    "gain", "offset", "drift", "same_draw"), rows)
    values = [figures[f"{channel}_iip2_dbm"] for figures in samples.values() for channel in IQ_CHANNELS]
    low, middle, high = spread(values)
    lines += [
        "",
        "## 2. IIP2",
        "",
        f"Over both channels of the {count} samples the IIP2 runs from {low:.1f} to {high:.1f} dBm, "
        f"median {middle:.1f} dBm.",
        "",
    ]
    if misses:
        lines += [f"Misses under {IIP2_MIN_DBM:g} dBm: {', '.join(misses)}.", ""]
    else:
        lines += [f"No channel falls under {IIP2_MIN_DBM:g} dBm.", ""]
    lines += [
        "## 3. Window start",
        "",
        "The same record read over 1 us windows from 0.25 us (the single-channel bench's start), 0.45 us "
        "and 0.65 us: IIP2 in dBm and the drift across each window in uV.",
        "",
    ]
    rows = []
    for sample, figures in samples.items():
        for channel in IQ_CHANNELS:
            row = [sample, channel.upper()]
            for suffix in [f"_{start}" for start in IQ_STARTS] + [""]:
                row += [shown_iip2(figures[f"{channel}_iip2_dbm{suffix}"], figures[f"{channel}_iip2_bound{suffix}"]),
                        f"{figures[f'{channel}_drift_uv{suffix}']:.1f}"]
            rows.append(row)
    lines += table(("sample", "channel", "IIP2 from 0.25 us", "drift", "IIP2 from 0.45 us", "drift",
                    "IIP2 from 0.65 us", "drift"), rows)
    lines += [
        "",
        "## 4. Gain balance at the trimmed codes",
        "",
        "The Q channel's two-tone gain less the I channel's, with both IIP2 codes trimmed and the Q gain code "
        "of the I/Q gain trim, which was chosen with both IIP2 codes at 16. The tones sit 4 and 5 MHz above "
        "the LO, not at the gain trim's 10 MHz.",
        "",
    ]
    lines += table(("sample", "Q gain code", "I code", "Q code", "Q less I (dB)"),
                   [(sample, figures["gain_code"], figures["i_code"], figures["q_code"],
                     f"{figures['q_gain_db'] - figures['i_gain_db']:+.3f}") for sample, figures in samples.items()])
    lines.append("")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m analysis.trimsummary",
                                     description="Markdown summary of a trim run folder.")
    parser.add_argument("kind", choices=("record", "samples", "iq"),
                        help="record: the trim record's figures; samples: IIP2 over the samples; "
                             "iq: both channels of the I/Q mixer")
    parser.add_argument("folder", help="signoff run folder (--out of signoff sim)")
    parser.add_argument("out", help="Markdown file to write")
    parser.add_argument("--command", required=True, help="command named in the file's first lines")
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    root = Path(__file__).resolve().parents[1]
    try:
        if args.kind == "record":
            text = record_markdown(read_record_run(args.folder), args.command, args.folder, commit_state(root))
        elif args.kind == "iq":
            text = iq_markdown(read_run(args.folder, bench="iqiip2", required=IQ_FIGURES), args.command,
                               args.folder, commit_state(root))
        else:
            text = samples_markdown(read_run(args.folder), args.command, args.folder, commit_state(root))
        Path(args.out).write_text(text)
    except SummaryError as err:
        print(f"trimsummary: error: {err}", file=sys.stderr)
        return 1
    except OSError as err:
        print(f"trimsummary: error: {args.out}: cannot write: {err.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
