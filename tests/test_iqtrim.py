# ----------------------------------------------------------------------------
# test_iqtrim.py  Fixture edits of the I/Q trim bench
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
os.chdir(REPO)

from benches import iqtrim  # noqa: E402
from benches.runs import BenchError  # noqa: E402


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* no cell supplied\n")
    return str(path)


def test_load_fixture_holds_the_q_switch_gates(netlist):
    text = iqtrim.load_fixture(netlist)
    assert "vbp vbn vcm vdd vss qgp qgn iq_channel" in text
    assert "vbp vbn vcm vdd vss igp ign iq_channel" in text
    assert "iref vdd 0 qgp qgn mixer_iq" in text
    assert text.rstrip().endswith("Vqgp qgp 0 0\nVqgn qgn 0 0")


def test_load_fixture_refuses_a_changed_fixture(netlist, monkeypatch):
    text = iqtrim.fixture(netlist, iqtrim.FIXTURE).replace("qgp", "x").replace(" iq_channel\n", " iqc\n")
    monkeypatch.setattr(iqtrim, "fixture", lambda *args: text)
    with pytest.raises(BenchError, match="matched 0 times"):
        iqtrim.load_fixture(netlist)


@pytest.mark.parametrize("first, second", [(8, 7), (8, 15), (8, 0)])
def test_stepped_gain_replaces_the_four_q_sources(netlist, first, second):
    text = iqtrim.stepped_gain(iqtrim.fixture(netlist, iqtrim.FIXTURE), first, second, 0.2e-6)
    lines = [line for line in text.splitlines() if line.startswith("Vqg")]
    assert len(lines) == 4
    for bit in range(4):
        before, after = (first >> bit) & 1, (second >> bit) & 1
        assert f"Vqg{bit} qg{bit} 0 pwl(0 {{vdd*{before}}} 2e-07 {{vdd*{before}}} 2.0002e-07 {{vdd*{after}}})" in lines


def test_stepped_gain_refuses_missing_sources():
    with pytest.raises(BenchError, match="holds 0 Q gain sources"):
        iqtrim.stepped_gain("* nothing\n", 8, 7, 0.2e-6)
