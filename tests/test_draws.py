# ----------------------------------------------------------------------------
# test_draws.py  Mismatch-draw checks of the trim, model and I/Q trim benches
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
os.chdir(REPO)

from benches import iqtrim, model, trim  # noqa: E402
from benches import runs  # noqa: E402
from benches.runs import BenchError, require_same_draw  # noqa: E402

SESSIONS = {"mrs_delvto_mv": -2.41837065, "mrd_delvto_mv": 1.07212934}
OTHER = {"mrs_delvto_mv": 3.90551427, "mrd_delvto_mv": -0.52318802}


# Shared comparison

def test_equal_draws_pass():
    require_same_draw(SESSIONS, dict(SESSIONS), "run")


@pytest.mark.parametrize("sessions, run", [(SESSIONS, OTHER), (OTHER, SESSIONS)])
def test_unequal_draws_stop_in_both_orders(sessions, run):
    with pytest.raises(BenchError, match="drew mrs_delvto_mv"):
        require_same_draw(sessions, run, "run")


@pytest.mark.parametrize("name", ["mrs_delvto_mv", "mrd_delvto_mv"])
def test_one_device_drawn_otherwise_stops(name):
    run = dict(SESSIONS, **{name: SESSIONS[name] + 1e-3})
    with pytest.raises(BenchError, match=f"drew {name}"):
        require_same_draw(SESSIONS, run, "run")


def test_a_missing_draw_stops():
    with pytest.raises(BenchError, match="printed no mrd_delvto_mv"):
        require_same_draw(SESSIONS, {"mrs_delvto_mv": SESSIONS["mrs_delvto_mv"]}, "run")


def test_a_nan_draw_stops():
    with pytest.raises(BenchError, match="drew mrs_delvto_mv"):
        require_same_draw(SESSIONS, dict(SESSIONS, mrs_delvto_mv=float("nan")), "run")


# Each bench's own comparison

def test_trim_stops_on_a_two_tone_run_drawn_otherwise():
    fit = {"draws": SESSIONS}
    assert trim.check_draws(fit, dict(SESSIONS, iip2_dbm=55.0)) == 1
    with pytest.raises(BenchError, match="two-tone run"):
        trim.check_draws(fit, dict(OTHER, iip2_dbm=55.0))


def test_trim_record_stops_on_a_search_drawn_otherwise():
    fit = {"draws": SESSIONS}
    with pytest.raises(BenchError, match="against the search"):
        trim.check_draws(fit, dict(SESSIONS), search_draw=OTHER["mrs_delvto_mv"])


CONV_LOG = "gain_db = 16.5\nmrs_delvto_mv = {mrs_delvto_mv}\nmrd_delvto_mv = {mrd_delvto_mv}\n"


@pytest.mark.parametrize("sessions, run", [(SESSIONS, OTHER), (OTHER, SESSIONS)])
def test_model_stops_on_a_conv_run_drawn_otherwise(tmp_path, sessions, run):
    assert model.check_conv_draw({"draws": sessions}, CONV_LOG.format(**sessions), str(tmp_path)) == 1
    with pytest.raises(BenchError, match="transistor conv run"):
        model.check_conv_draw({"draws": sessions}, CONV_LOG.format(**run), str(tmp_path))


def test_model_conv_log_without_a_draw_stops(tmp_path):
    with pytest.raises(BenchError, match="no mrd_delvto_mv"):
        model.check_conv_draw({"draws": SESSIONS}, "mrs_delvto_mv = 1.0\n", str(tmp_path))


@pytest.mark.parametrize("typical, corner", [(-2.4, 3.9), (3.9, -2.4)])
def test_iqtrim_stops_on_a_corner_pass_drawn_otherwise(typical, corner):
    with pytest.raises(BenchError, match="corner's short pass"):
        iqtrim.check_draw({"draw": typical}, {"draw": corner})
    assert iqtrim.check_draw({"draw": typical}, {"draw": typical}) == 1


# Draws across a corner's threshold shift

SHIFT = {"mrs_delvto_mv": 19.8135, "mrd_delvto_mv": 21.8216}
SLOW = {"mrs_delvto_mv": 21.7626, "mrd_delvto_mv": 26.4348}
TYPICAL = {"mrs_delvto_mv": 1.9491, "mrd_delvto_mv": 4.61316}


def test_shifted_draws_pass_within_the_printed_digits():
    require_same_draw(TYPICAL, SLOW, "run", SHIFT)


@pytest.mark.parametrize("name", ["mrs_delvto_mv", "mrd_delvto_mv"])
def test_shifted_draws_stop_on_another_draw(name):
    run = dict(SLOW, **{name: SLOW[name] + 0.05})
    with pytest.raises(BenchError, match="the corner adds"):
        require_same_draw(TYPICAL, run, "run", SHIFT)


def test_unshifted_corner_draws_stop():
    with pytest.raises(BenchError, match="drew mrs_delvto_mv"):
        require_same_draw(TYPICAL, SLOW, "run")


HEADER = """* slow sample 1
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.include /kit/parameters_fet_ss.spice
.option seed=1 
.temp -40
"""


def test_without_mismatch_switches_only_the_mismatch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    quiet = runs.without_mismatch(str(header), str(tmp_path / "quiet.spice"))
    lines = runs.kit_lines(quiet)
    assert ".param MC_MM_SWITCH=0" in lines
    assert ".param MC_MM_SWITCH=1" not in lines
    assert lines[1:] == runs.kit_lines(str(header))[1:]


def test_without_mismatch_refuses_a_header_without_the_switch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".param MC_MM_SWITCH=1\n", ""))
    with pytest.raises(BenchError, match="holds 0 lines"):
        runs.without_mismatch(str(header), str(tmp_path / "quiet.spice"))


def test_headers_that_differ_in_comments_and_spacing_need_no_shift(tmp_path):
    first, second = tmp_path / "a.spice", tmp_path / "b.spice"
    first.write_text(HEADER)
    second.write_text(HEADER.replace("* slow sample 1", "* typical header").replace("seed=1 ", "seed=1"))
    assert runs.corner_shift(str(tmp_path / "shift"), str(first), str(second), "unused", "", ["mrs_delvto_mv"]) is None


def test_a_missing_header_stops(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        runs.kit_lines(str(tmp_path / "missing.spice"))
