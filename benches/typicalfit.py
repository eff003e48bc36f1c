# ----------------------------------------------------------------------------
# typicalfit.py  The typical-corner block fit and model search of one sample
# ----------------------------------------------------------------------------
#
# A sample's trim code is chosen once, on the typical header, and held at the
# other corners. The trim points at tt, slow and fast and the band point at
# tt each need that code, and each ran the same block sessions and the same
# 32-code model search on the same typical header and netlist. The first
# point to get here now runs them and stores the result under a key made of
# everything they read; the others wait for it and read it back.
#
# The key is the SHA-256 of the typical header and the netlist (less their
# comment lines), the compiled model, every source (.py, .sp, .spice, .va)
# under benches/, analysis/, cells/ and model/, and the session settings,
# so a changed input can never hit an old result. A lock per key lets one point run the sessions while
# the others sleep; a point that fails releases the lock and the next one
# runs them itself.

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


def model_search(env, header, lead=0.0, tag="", gate_tones=True):
    """Code of least model IM2 on the judged stimulus, from the typical header's blocks.

    Returns the code, the fitted parameters and the model's figures at every
    code. A note in the point's folder says where they were computed.
    """
    folder = env["SIGNOFF_DIR"]
    settings = {"lead": lead, "gate_tones": gate_tones, "codes": SEARCH_CODES}
    name = key(header, env["SIGNOFF_NETLIST"], settings)
    os.makedirs(STORE, exist_ok=True)
    stored = os.path.join(STORE, name + ".pickle")
    note = os.path.join(folder, f"typical_fit{tag}.txt")
    start = time.time()
    with open(os.path.join(STORE, name + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        waited = time.time() - start
        if os.path.exists(stored):
            with open(stored, "rb") as handle:
                result = pickle.load(handle)
            with open(note, "w") as handle:
                handle.write(f"blocks and model search read from {stored}\n"
                             f"computed in {result['folder']}\n"
                             f"waited {waited:.0f} s for it\n")
            return result["code"], result["fit"], result["figures"]
        code, fit, figures = compute(env, header, folder, tag, lead, gate_tones)
        partial = stored + f".{os.getpid()}"
        with open(partial, "wb") as handle:
            pickle.dump({"code": code, "fit": fit, "figures": figures, "folder": folder}, handle)
        os.replace(partial, stored)
        with open(note, "w") as handle:
            handle.write(f"blocks and model search run here and stored in {stored}\n")
        return code, fit, figures
