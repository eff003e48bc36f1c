# ----------------------------------------------------------------------------
# crossings.py  Conv and supply at the corner crossings
# ----------------------------------------------------------------------------

import csv
import os
import re
import subprocess
import sys
import tomllib

CONFIG = "signoff/records/crossings.toml"
BENCHES = ("conv", "supply")
OUTPUT = "build/crossings"
CORES = 2

# Cases
# Each case is a corner of the configuration and a supply.
CASES = (
    ("slow_cold",          "slow",              1.62),
    ("fast_hot_low_vdd",   "fast",              1.62),
    ("ss_passive_low",     "slow_passive_low",  1.62),
    ("ss_passive_low",     "slow_passive_low",  1.98),
    ("ff_passive_high",    "fast_passive_high", 1.62),
    ("ff_passive_high",    "fast_passive_high", 1.98),
)

# Figures and the rows that carry them
# The supply current and function_tt rows bound the typical corner alone, so
# they are not judged here.
JUDGED = ("function", "tail_headroom", "switch_share", "iref_compliance")
FIGURES = (
    ("gain_db",      "function"),
    ("tail_min_v",   "tail_headroom"),
    ("switch_share", "switch_share"),
    ("iref_v",       "iref_compliance"),
    ("idd_ma",       "supply_current"),
)


class CrossingError(RuntimeError):
    pass


def corners(path):
    settings = tomllib.load(open(path, "rb"))
    found = {}
    if "include" in settings:
        found.update(corners(settings["include"]))
    for corner in settings.get("corner", []):
        found[corner["name"]] = corner
    return found


def run_case(corner, vdd, folder):
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "--at", f"vdd={vdd:g}",
               "-j", str(CORES), "--out", folder]
    print("$ " + " ".join(command), file=sys.stderr, flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    sys.stderr.write(done.stdout + done.stderr)

    # A run that failed prints its fault where the figures would be.
    summaries = [line for line in done.stdout.splitlines() if line.split(" ", 1)[0] in BENCHES]
    if len(summaries) != len(BENCHES):
        raise CrossingError(f"{corner} at {vdd:g} V: expected {len(BENCHES)} bench summaries, got {len(summaries)}")
    for line in summaries:
        figures = line.split(": ", 1)[1] if ": " in line else ""
        if not re.fullmatch(r"\w+=\S+(, \w+=\S+)*", figures):
            raise CrossingError(f"{corner} at {vdd:g} V: {line}")

    # signoff sim exits 1 for a missed row as well, so only a missed row may explain it
    statuses = re.findall(r"^row (\w+), ([^:]+):", done.stdout, re.M)
    missed = [name for name, status in statuses if not status.startswith("met")]
    if done.returncode != 0 and not missed:
        raise CrossingError(f"{corner} at {vdd:g} V: signoff sim exited {done.returncode}")
    return missed


def read_values(folder, label):
    path = os.path.join(folder, "spec", "values.csv")
    try:
        rows = list(csv.DictReader(open(path)))
    except OSError as err:
        raise CrossingError(f"{label}: cannot read {path}: {err.strerror}") from None
    values = {}
    for figure, row in FIGURES:
        found = [line["value"] for line in rows if line["row"] == row]
        if len(found) != 1:
            raise CrossingError(f"{label}: {len(found)} values of {row} in {path}")
        try:
            values[figure] = float(found[0])
        except ValueError:
            raise CrossingError(f"{label}: {row} = '{found[0]}' in {path}") from None
    return values


def main():
    known = corners(CONFIG)
    header = ["case", "process", "res/cap", "vdd (V)", "temp (C)", *(figure for figure, _ in FIGURES), "missed rows"]
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]

    for case, corner, vdd in CASES:
        if corner not in known:
            raise CrossingError(f"no corner {corner} in {CONFIG}")
        settings = known[corner]
        label = f"{case}_{vdd:g}".replace(".", "v")
        folder = os.path.join(OUTPUT, label)
        missed = run_case(corner, vdd, folder)
        values = read_values(folder, label)
        passives = f"{settings.get('res', 'nom')}/{settings.get('cap', 'nom')}"
        cells = [label, settings["process"], passives, f"{vdd:g}", f"{settings['temp']:g}",
                 f"{values['gain_db']:.2f}", f"{values['tail_min_v']:.3f}", f"{values['switch_share']:.3f}",
                 f"{values['iref_v']:.3f}", f"{values['idd_ma']:.3f}", ", ".join(name for name in missed if name in JUDGED) or "none"]
        lines.append("| " + " | ".join(cells) + " |")

    table = "\n".join(lines) + "\n"
    with open(os.path.join(OUTPUT, "table.md"), "w") as handle:
        handle.write(table)
    print(table, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as err:
        print(f"crossings: error: {err}", file=sys.stderr)
        sys.exit(1)
