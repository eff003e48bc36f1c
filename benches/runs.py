# ----------------------------------------------------------------------------
# runs.py  Decks, headers and ngspice runs for the command benches
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

from analysis.model_fit import FitError
from analysis.twotone import MeasurementError

ROOT = os.getcwd()
KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
MODEL_OSDI = os.path.join(ROOT, "build/model/mixer.osdi")

# Start of every control block
CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12"""


class BenchError(RuntimeError):
    pass


def environment(names=("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_SEED")):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def typical_header(seed):
    """The kit's tt_mm section with this sample's seed, at 27 C and 1.8 V."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    library = os.path.join(pdk_root, KIT_LIBRARY)
    try:
        text = open(library).read()
    except OSError as err:
        raise BenchError(f"cannot read {library}: {err.strerror}") from None
    section = re.search(r"^\.lib tt_mm\n(.*?)^\.endl tt_mm", text, re.M | re.S)
    if not section:
        raise BenchError(f"no tt_mm section in {library}")

    lines = ["* typical header for the trim search"]
    base = os.path.dirname(library)
    for line in section.group(1).splitlines():
        if line.startswith(".include"):
            lines.append(".include " + os.path.join(base, line.split(None, 1)[1].strip()))
        elif line.startswith(".param"):
            lines.append(line)
    lines += [f".option seed={seed}", ".temp 27", ".param vdd=1.8"]
    return "\n".join(lines) + "\n"


def write_typical_header(env):
    path = os.path.join(env["SIGNOFF_DIR"], "typical_header.spice")
    with open(path, "w") as handle:
        handle.write(typical_header(env["SIGNOFF_SEED"]))
    return path


def expand(path):
    """The file with its .include lines replaced by the files they name."""
    lines = []
    folder = os.path.dirname(path)
    for line in open(path).read().replace("$ROOT", ROOT).splitlines():
        if line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            lines.append(expand(os.path.join(folder, name)))
        else:
            lines.append(line)
    return "\n".join(lines)


def supplied_cells(netlist):
    return set(re.findall(r"^\.subckt\s+(\S+)", open(netlist).read(), re.M | re.I))


def fixture(netlist, path="benches/fixture.spice"):
    """The bench fixture, less every cell that signoff's netlist supplies.

    A second definition of a supplied cell would replace the drawn one, so
    the schematic copies are cut out here.
    """
    supplied = supplied_cells(netlist)
    kept = []
    skipping = False
    for line in expand(os.path.join(ROOT, path)).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] in supplied:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


def simulate_timed(folder, deck, osdi=False):
    """ngspice on one deck in its own folder; returns its log and CPU seconds."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        if osdi:
            if not os.path.exists(MODEL_OSDI):
                raise BenchError(f"{MODEL_OSDI} is not built (make osdi)")
            handle.write(f"osdi {MODEL_OSDI}\n")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, "run.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = open(os.path.join(folder, "run.log")).read()
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.I)]
    if code != 0 or errors:
        raise BenchError(f"ngspice failed in {folder}: " + (errors[0] if errors else f"exit {code}"))
    return text, usage.ru_utime + usage.ru_stime


def simulate(folder, deck, osdi=False):
    return simulate_timed(folder, deck, osdi)[0]


def run_command(prog, main):
    """Exit code of a command bench, with its failures on one line of stderr."""
    try:
        return main()
    except (BenchError, FitError, MeasurementError) as err:
        print(f"{prog}: error: {err}", file=sys.stderr)
        return 1


def printed(log, name, folder):
    match = re.search(rf"^{name} = (\S+)", log, re.M)
    if not match:
        raise BenchError(f"no {name} in {folder}/run.log")
    return float(match.group(1))
