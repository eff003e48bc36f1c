# ----------------------------------------------------------------------------
# test_held_window.py  The trim point's two-tone window at each corner
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from benches import modelrecord, trim  # noqa: E402


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* no cell supplied\n")
    return str(path)


def steps(seconds):
    return round(seconds / float(trim.STEP[:-1]) * 1e12)


def test_tt_keeps_the_window_at_a_quarter_microsecond():
    assert trim.held_settings("tt") == trim.TWOTONE
    assert trim.held_settings("tt")["settle"] == pytest.approx(0.25e-6)


@pytest.mark.parametrize("corner, settle", [("slow", 0.35e-6), ("fast", 0.45e-6)])
def test_slow_and_fast_open_their_windows_later_and_keep_the_rest(corner, settle):
    held = trim.held_settings(corner)
    assert held["settle"] == pytest.approx(settle)
    assert {key: value for key, value in held.items() if key != "settle"} == \
        {key: value for key, value in trim.TWOTONE.items() if key != "settle"}


def test_default_deck_is_the_bench_as_written(netlist):
    deck = trim.twotone_deck("header.spice", netlist, 21, trim.TWOTONE["window"])
    assert ".tran 13.8888888889p 1.25e-06 0 13.8888888889p" in deck
    assert "let first = 18000" in deck
    assert "let last = 89999" in deck


@pytest.mark.parametrize("corner, first, stop", [("slow", 25200, "1.35e-06"), ("fast", 32400, "1.45e-06")])
def test_held_deck_runs_longer_and_averages_over_its_own_window(netlist, corner, first, stop):
    settle = trim.held_settings(corner)["settle"]
    deck = trim.twotone_deck("header.spice", netlist, 21, trim.TWOTONE["window"], settle)
    assert steps(settle) == first
    assert f".tran 13.8888888889p {stop} 0 13.8888888889p" in deck
    assert f"let first = {first}" in deck
    assert f"let last = {first + steps(1e-6) - 1}" in deck
    assert "let first = 18000" not in deck


def test_model_record_still_finds_the_lines_it_rewrites(netlist):
    # modelrecord rewrites the default deck's window lines; they must still be there
    deck = trim.twotone_deck("header.spice", netlist, 21, trim.TWOTONE["window"])
    assert "let first = 18000" in deck
    assert f"let last = {steps(trim.TWOTONE['window']) + 17999}" in deck
    assert modelrecord.twotone_deck is trim.twotone_deck
