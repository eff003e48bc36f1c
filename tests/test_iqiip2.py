# ----------------------------------------------------------------------------
# test_iqiip2.py  Fixture edits of the I/Q IIP2 trim bench
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
os.chdir(REPO)

from analysis.twotone import Record  # noqa: E402
from benches import blocks, iqiip2  # noqa: E402
from benches.runs import BenchError  # noqa: E402


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* no cell supplied\n")
    return str(path)


def top_level(text):
    """The fixture's lines outside subcircuits."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
        if not inside:
            lines.append(line)
        if words and words[0].lower() == ".ends":
            inside = False
    return lines


def xdut(text):
    lines = top_level(text)
    first = next(k for k, line in enumerate(lines) if line.startswith("XDUT "))
    end = next(k for k in range(first + 1, len(lines)) if not lines[k].startswith("+"))
    return " ".join(" ".join(lines[first:end]).replace("+", " ").split())


@pytest.mark.parametrize("channel, ports", [
    ("i", "rf lop lon loqp loqn outp outn outqp outqn t4 t3 t2 t1 t0 qt4 qt3 qt2 qt1 qt0 "
          "ig3 ig2 ig1 ig0 qg3 qg2 qg1 qg0 iref vdd 0 t gp gn tx gpx gnx mixer_iq"),
    ("q", "rf lop lon loqp loqn outip outin outp outn it4 it3 it2 it1 it0 t4 t3 t2 t1 t0 "
          "ig3 ig2 ig1 ig0 qg3 qg2 qg1 qg0 iref vdd 0 tx gpx gnx t gp gn mixer_iq"),
])
def test_channel_fixture_names_the_judged_channel_as_the_blocks_expect(netlist, channel, ports):
    text = iqiip2.channel_fixture(netlist, channel)
    assert xdut(text) == "XDUT " + ports
    lines = top_level(text)
    for bit in range(5):
        assert sum(line.startswith(f"Vt{bit} t{bit} 0 {{vdd*") for line in lines) == 1
    assert f"Cout{channel}p outp 0 0.5p" in lines
    assert f"Cout{channel}n outn 0 0.5p" in lines
    # The ports come in the same order on the instances and the subcircuits
    assert "+ igain3 igain2 igain1 igain0 vbp vbn vcm vdd vss ti gpi gni iq_channel" in text
    assert "+ qgain3 qgain2 qgain1 qgain0 vbp vbn vcm vdd vss tq gpq gnq iq_channel" in text
    assert "+ gain3 gain2 gain1 gain0 vbp vbn vcm vdd vss t gp gn" in text


def test_channel_fixture_leaves_subcircuits_and_comments_alone(netlist):
    plain = iqiip2.fixture(netlist, iqiip2.FIXTURE)
    text = iqiip2.channel_fixture(netlist, "i")
    comments = [line for line in plain.splitlines() if line.startswith("*")]
    assert comments == [line for line in text.splitlines() if line.startswith("*")]
    # Inside mixer_iq the I outputs keep their port names
    assert ".subckt mixer_iq rf lop lon loqp loqn outip outin outqp outqn" in text


def test_channel_fixture_sets_the_q_gain_code_last(netlist):
    text = iqiip2.channel_fixture(netlist, "q", gain=9)
    assert text.rstrip().splitlines()[-1] == ".param qgain=9"


def test_channel_fixture_steps_the_judged_code_only(netlist):
    text = iqiip2.channel_fixture(netlist, "q", [(0, 16), (5e-8, 31)])
    lines = top_level(text)
    assert sum(line.startswith("Vt4 t4 0 pwl(") for line in lines) == 1
    assert "Vit4 it4 0 {vdd*floor(icode/16)}" in lines


def test_channel_fixture_refuses_an_unknown_channel(netlist):
    with pytest.raises(BenchError, match="no channel 'x'"):
        iqiip2.channel_fixture(netlist, "x")


def test_channel_fixture_refuses_a_changed_fixture(netlist, monkeypatch):
    text = iqiip2.fixture(netlist, iqiip2.FIXTURE).replace(" mixer_iq\n", " mixer_iq2\n")
    monkeypatch.setattr(iqiip2, "fixture", lambda *args: text)
    with pytest.raises(BenchError, match="XDUT instance matched 0 times"):
        iqiip2.channel_fixture(netlist, "i")


@pytest.mark.parametrize("channel", ["i", "q"])
def test_block_decks_print_the_mirror_expanded_after_the_mixer(netlist, channel):
    target = iqiip2.target(channel, 8)
    control = blocks.lo_control(900e6)
    for device in ("xmrs", "xmrd"):
        assert f"1000*@m.{device}.msky130_fd_pr__nfet_01v8[delvto]" in control
    deck = blocks.deck("header.spice", netlist, 900e6, control, target=target)
    assert deck.index("XDUT rf lop lon loqp loqn") < deck.index("XMRD irefd") < deck.index("XMRS iref irefd")


def test_single_mixer_blocks_print_the_mirror_expanded_after_the_mixer(netlist):
    deck = blocks.deck("header.spice", netlist, 900e6, blocks.lo_control(900e6))
    assert deck.index("XDUT rf lop lon outp outn") < deck.index("XMRD irefd") < deck.index("XMRS iref irefd")
    assert 'echo "mrd_delvto_mv = $&delvto"' in deck


def test_channel_record_maps_each_channels_outputs():
    time = np.arange(4) * 1e-9
    columns = {"time": time, "rf": time + 1, "outip": time + 2, "outin": time + 3, "outqp": time + 4,
               "outqn": time + 5}
    record = Record(path="twotone.dat", t0=0.0, step=1e-9, columns=columns)
    q = iqiip2.channel_record(record, "q")
    assert np.array_equal(q.columns["outp"], columns["outqp"])
    assert np.array_equal(q.columns["outn"], columns["outqn"])
    assert np.array_equal(q.columns["rf"], columns["rf"])
    assert q.path == "twotone.dat (q channel)"


def test_twotone_deck_sets_both_codes_and_the_gain_code(netlist):
    deck = iqiip2.twotone_deck("header.spice", netlist, {"i": 21, "q": 10}, 7)
    assert ".param icode=21 qcode=10 qgain=7" in deck
    assert 'echo "mrd_delvto_mv = $&delvto"' in deck
    assert "wrdata twotone.dat v(rf) v(outip) v(outin) v(outqp) v(outqn)" in deck
