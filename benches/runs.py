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


# Devices whose mismatch draws every session prints, in mV of delvto
# They are the bench's own iref mirror (XMRS, XMRD), which the fixture
# expands after the mixer, so their draws move whenever the mixer's devices
# or their order do. No device inside a drawn block can be probed.
DRAWS = ("mrs_delvto_mv", "mrd_delvto_mv")
DRAW_TOLERANCE = 1e-6

# Draws compared across a corner's shift are each printed to six digits
SHIFTED_DRAW_TOLERANCE = 1e-3

# Devices whose draws are printed, by the path of their model instance
DRAW_PROBES = {"mrs_delvto_mv": "@m.xmrs", "mrd_delvto_mv": "@m.xmrd"}


# Control lines that print every draw
DRAW_ECHOES = "\n".join(f"let delvto = 1000*{DRAW_PROBES[name]}.msky130_fd_pr__nfet_01v8[delvto]\n"
                        f'echo "{name} = $&delvto"' for name in DRAWS)


class BenchError(RuntimeError):
    pass


def require_same_draw(sessions, run, what, shift=None):
    """Stop unless run drew each device as the sessions that feed it did.

    The model's code is chosen from block sessions on the typical header and
    held at every corner, which holds only while each sample keeps one draw.
    shift, from corner_shift(), is what the run's corner adds to each
    printed delvto when the sessions ran on another corner.
    """
    tolerance = SHIFTED_DRAW_TOLERANCE if shift else DRAW_TOLERANCE
    for name, value in sessions.items():
        if name not in run:
            raise BenchError(f"{what} printed no {name}")
        expected = value + (shift[name] if shift else 0.0)
        if not abs(run[name] - expected) < tolerance:
            raise BenchError(f"{what} drew {name} = {run[name]:.9g} where the sessions that feed it "
                             f"drew {value:.9g}" + (f" and the corner adds {shift[name]:.9g}" if shift else ""))


def kit_lines(header):
    """A header's lines less comments and spacing."""
    try:
        text = open(header).read()
    except OSError as err:
        raise BenchError(f"cannot read {header}: {err.strerror}") from None
    return [" ".join(line.split()) for line in text.splitlines() if line.strip() and not line.startswith("*")]


def without_mismatch(header, path):
    """A copy of header with the kit's mismatch switched off."""
    lines = kit_lines(header)
    switched = [k for k, line in enumerate(lines) if line.upper() == ".PARAM MC_MM_SWITCH=1"]
    if len(switched) != 1:
        raise BenchError(f"{header} holds {len(switched)} lines '.param MC_MM_SWITCH=1', not one")
    lines[switched[0]] = ".param MC_MM_SWITCH=0"
    with open(path, "w") as handle:
        handle.write("* header without mismatch, for the corner's shift of the printed draws\n")
        handle.write("\n".join(lines) + "\n")
    return path


def corner_shift(folder, typical, corner, netlist, fixture_text, names):
    """What the corner header adds to each printed delvto, or None when both headers are one kit.

    delvto carries the corner's threshold shift as well as the mismatch draw,
    so a held corner's run prints other values than the typical sessions for
    the same draw. The difference, read with mismatch off, must be the shift.
    """
    if kit_lines(typical) == kit_lines(corner):
        return None
    values = {}
    for tag, header in (("typical", typical), ("corner", corner)):
        run = os.path.join(folder, tag)
        os.makedirs(run, exist_ok=True)
        quiet = without_mismatch(header, os.path.join(run, "header.spice"))
        probes = "\n".join(f"let delvto = 1000*{DRAW_PROBES[name]}.msky130_fd_pr__nfet_01v8[delvto]\n"
                           f'echo "{name} = $&delvto"' for name in names)
        log = simulate(run, f"""meilo-mixer draws with mismatch off
.include {quiet}
.include {netlist}
{fixture_text}
{CONTROL}
op
{probes}
.endc
.end
""")
        values[tag] = {name: printed(log, name, run) for name in names}
    return {name: values["corner"][name] - values["typical"][name] for name in names}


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
    cpu = usage.ru_utime + usage.ru_stime
    with open(os.path.join(folder, "cpu_seconds"), "w") as handle:
        handle.write(f"{cpu:.2f}\n")
    text = open(os.path.join(folder, "run.log")).read()
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.I)]
    if code != 0 or errors:
        raise BenchError(f"ngspice failed in {folder}: " + (errors[0] if errors else f"exit {code}"))
    return text, cpu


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
