# ----------------------------------------------------------------------------
# typicalfit.py  The typical-corner block fit and model search of one sample
# ----------------------------------------------------------------------------

# The trim points of a sample at tt, slow and fast and its band point all
# need the same block sessions and 32-code model search on the typical
# header, and the I/Q trim points the same typical gain code. The first
# point to get here runs them and stores the result under the SHA-256 of the
# project's inputs to them (the kit's files only by path). The others wait on
# that key's lock and read it back. A failed run is never stored, so the next
# point reruns it.

import fcntl
import glob
import hashlib
import os
import pickle
import time

from benches.model import fitted
from benches.modelruns import best_code, twotone_figures
from benches.runs import MODEL_OSDI, ROOT, BenchError

STORE = os.path.join(ROOT, "build/typical_fit")
SOURCES = ("benches", "analysis", "cells", "model")
SUFFIXES = (".py", ".sp", ".spice", ".va")
SEARCH_CODES = list(range(32))


def key(header, netlist, settings):
    digest = hashlib.sha256()
    paths = [header, netlist, MODEL_OSDI]
    for folder in SOURCES:
        paths += sorted(path for path in glob.glob(os.path.join(ROOT, folder, "**", "*"), recursive=True)
                        if path.endswith(SUFFIXES) and "__pycache__" not in path)
    for path in paths:
        try:
            content = open(path, "rb").read()
        except OSError as err:
            raise BenchError(f"cannot read {path} for the fit's key: {err.strerror}") from None
        name = os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else os.path.basename(path)
        if path in (header, netlist):
            # Comment lines change no simulation, and signoff's first line
            # names the bench that the netlist was written for
            name = "header" if path == header else "netlist"
            content = b"\n".join(line for line in content.splitlines() if not line.startswith(b"*"))
        digest.update(f"{name}\0{len(content)}\0".encode())
        digest.update(content)
    digest.update(repr(sorted(settings.items())).encode())
    return digest.hexdigest()


def compute(env, header, folder, tag, lead, gate_tones):
    fit = fitted(env, header, os.path.join(folder, "blocks" + tag), lead, gate_tones)
    figures = twotone_figures(os.path.join(folder, "model_search" + tag), fit, fit["vsupply"], SEARCH_CODES)
    return best_code(figures), fit, figures


def stored(kind, env, header, compute, settings=None):
    """compute()'s result for this sample, run by the first point that asks.

    kind names the computation and its note in the point's folder.
    """
    folder = env["SIGNOFF_DIR"]
    name = key(header, env["SIGNOFF_NETLIST"], dict(settings or {}, kind=kind))
    os.makedirs(STORE, exist_ok=True)
    path = os.path.join(STORE, name + ".pickle")
    note = os.path.join(folder, kind + ".txt")
    start = time.time()
    with open(os.path.join(STORE, name + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        waited = time.time() - start
        if os.path.exists(path):
            with open(path, "rb") as handle:
                saved = pickle.load(handle)
            with open(note, "w") as handle:
                handle.write(f"read from {path}\n"
                             f"computed in {saved['folder']}\n"
                             f"waited {waited:.0f} s for it\n")
            return saved["result"]
        result = compute()
        partial = path + f".{os.getpid()}"
        with open(partial, "wb") as handle:
            pickle.dump({"result": result, "folder": folder}, handle)
        os.replace(partial, path)
        with open(note, "w") as handle:
            handle.write(f"computed here and stored in {path}\n")
        return result


def model_search(env, header, lead=0.0, tag="", gate_tones=True):
    """Code of least model IM2 on the judged stimulus, from the typical header's blocks.

    Returns the code, the fitted parameters and the model's figures at every
    code.
    """
    settings = {"lead": lead, "gate_tones": gate_tones, "codes": SEARCH_CODES}
    return stored("typical_fit" + tag, env, header,
                  lambda: compute(env, header, env["SIGNOFF_DIR"], tag, lead, gate_tones), settings)
