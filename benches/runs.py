# ----------------------------------------------------------------------------
# runs.py  Decks, headers and ngspice runs for the command benches
# ----------------------------------------------------------------------------

import os
import re
import subprocess

ROOT = os.getcwd()
KIT_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
MODEL_OSDI = os.path.join(ROOT, "build/model/mixer.osdi")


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


def fixture(netlist):
    """The bench fixture, less every cell that signoff's netlist supplies.

    A second definition of a supplied cell would replace the drawn one, so
    the schematic copies are cut out here.
    """
    supplied = supplied_cells(netlist)
    kept = []
    skipping = False
    for line in expand(os.path.join(ROOT, "benches/fixture.spice")).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] in supplied:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


def simulate(folder, deck, osdi=False):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        if osdi:
            if not os.path.exists(MODEL_OSDI):
                raise BenchError(f"{MODEL_OSDI} is not built (make model)")
            handle.write(f"osdi {MODEL_OSDI}\n")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    text = open(os.path.join(folder, "run.log")).read()
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.I)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {folder}: " + (errors[0] if errors else f"exit {done.returncode}"))
    return text


def printed(log, name, folder):
    match = re.search(rf"^{name} = (\S+)", log, re.M)
    if not match:
        raise BenchError(f"no {name} in {folder}/run.log")
    return float(match.group(1))
