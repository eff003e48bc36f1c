# ----------------------------------------------------------------------------
# test_typicalfit.py  The typical fit's key and its store, shared by points
# ----------------------------------------------------------------------------
import sys
import threading
import time
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from benches import typicalfit  # noqa: E402
from benches.runs import BenchError  # noqa: E402

SETTINGS = {"lead": 0.0, "gate_tones": True, "codes": list(range(32))}
HEADER = "* typical header for the trim search\n.option seed=1\n.temp 27\n.param vdd=1.8\n"
NETLIST = "* The cells of bench trim\n.subckt core a b\nR1 a b 1k\n.ends\n"


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root with one source in each folder that the key reads, and a model binary."""
    root = tmp_path / "root"
    for folder, name in (("benches", "a.py"), ("analysis", "b.py"), ("cells", "c.spice"), ("model", "d.va")):
        (root / folder).mkdir(parents=True)
        (root / folder / name).write_text(f"{name}\n")
    osdi = root / "build" / "model" / "mixer.osdi"
    osdi.parent.mkdir(parents=True)
    osdi.write_bytes(b"\x7fELF model")
    monkeypatch.setattr(typicalfit, "ROOT", str(root))
    monkeypatch.setattr(typicalfit, "MODEL_OSDI", str(osdi))
    monkeypatch.setattr(typicalfit, "STORE", str(root / "build" / "typical_fit"))
    header = tmp_path / "typical_header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(HEADER)
    netlist.write_text(NETLIST)
    return root, str(header), str(netlist)


def test_key_ignores_comment_lines(project, tmp_path):
    _, header, netlist = project
    other = tmp_path / "other.spice"
    other.write_text(NETLIST.replace("bench trim", "bench band"))
    assert typicalfit.key(header, netlist, SETTINGS) == typicalfit.key(header, str(other), SETTINGS)


@pytest.mark.parametrize("change", ["netlist", "header", "settings", "source", "model"])
def test_key_follows_every_input(project, change):
    root, header, netlist = project
    before = typicalfit.key(header, netlist, SETTINGS)
    settings = dict(SETTINGS)
    if change == "netlist":
        Path(netlist).write_text(NETLIST.replace("1k", "1.01k"))
    elif change == "header":
        Path(header).write_text(HEADER.replace("seed=1", "seed=2"))
    elif change == "settings":
        settings["gate_tones"] = False
    elif change == "source":
        (root / "cells" / "c.spice").write_text("changed\n")
    else:
        (root / "build" / "model" / "mixer.osdi").write_bytes(b"\x7fELF other")
    assert typicalfit.key(header, netlist, settings) != before


def test_key_skips_compiled_python(project):
    root, header, netlist = project
    before = typicalfit.key(header, netlist, SETTINGS)
    cache = root / "benches" / "__pycache__"
    cache.mkdir()
    (cache / "a.cpython-311.pyc").write_bytes(b"compiled")
    assert typicalfit.key(header, netlist, SETTINGS) == before


def test_key_refuses_a_missing_file(project, tmp_path):
    _, header, _ = project
    with pytest.raises(BenchError, match="cannot read"):
        typicalfit.key(header, str(tmp_path / "missing.spice"), SETTINGS)


def counted_compute(monkeypatch, calls, delay=0.0, fail=False):
    def compute(env, header, folder, tag, lead, gate_tones):
        calls.append(folder)
        time.sleep(delay)
        if fail:
            raise BenchError("ngspice failed in blocks")
        return 21, {"params": {"gm": 0.012}}, {21: {"im2_uv": 1.0}}
    monkeypatch.setattr(typicalfit, "compute", compute)


def point(tmp_path, name, header, netlist):
    folder = tmp_path / name
    folder.mkdir()
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_NETLIST": netlist}


def test_second_point_reads_the_first_points_fit(project, tmp_path, monkeypatch):
    _, header, netlist = project
    calls = []
    counted_compute(monkeypatch, calls)
    first = point(tmp_path, "tt_sample_1", header, netlist)
    second = point(tmp_path, "slow_sample_1", header, netlist)
    assert typicalfit.model_search(first, header) == typicalfit.model_search(second, header)
    assert calls == [first["SIGNOFF_DIR"]]
    assert "computed here" in (Path(first["SIGNOFF_DIR"]) / "typical_fit.txt").read_text()
    note = (Path(second["SIGNOFF_DIR"]) / "typical_fit.txt").read_text()
    assert f"computed in {first['SIGNOFF_DIR']}" in note


def test_points_side_by_side_run_the_sessions_once(project, tmp_path, monkeypatch):
    _, header, netlist = project
    calls = []
    counted_compute(monkeypatch, calls, delay=0.5)
    envs = [point(tmp_path, f"point_{k}", header, netlist) for k in range(3)]
    results = [None] * 3

    def run(k):
        results[k] = typicalfit.model_search(envs[k], header)
    threads = [threading.Thread(target=run, args=(k,)) for k in range(3)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(timeout=30)
    assert len(calls) == 1
    assert results[0] == results[1] == results[2]


def test_a_failed_fit_is_not_stored(project, tmp_path, monkeypatch):
    _, header, netlist = project
    calls = []
    counted_compute(monkeypatch, calls, fail=True)
    first = point(tmp_path, "tt_sample_1", header, netlist)
    with pytest.raises(BenchError):
        typicalfit.model_search(first, header)
    calls.clear()
    counted_compute(monkeypatch, calls)
    second = point(tmp_path, "slow_sample_1", header, netlist)
    assert typicalfit.model_search(second, header)[0] == 21
    assert calls == [second["SIGNOFF_DIR"]]


def test_kinds_do_not_share_a_result(project, tmp_path):
    _, header, netlist = project
    env = point(tmp_path, "tt_sample_1", header, netlist)
    assert typicalfit.stored("iq_gain_code", env, header, lambda: {"code": 9}) == {"code": 9}
    assert typicalfit.stored("other", env, header, lambda: {"code": 3}) == {"code": 3}
    assert typicalfit.stored("iq_gain_code", env, header, lambda: {"code": 1}) == {"code": 9}
