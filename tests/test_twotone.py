# ----------------------------------------------------------------------------
# test_twotone.py  Two-tone figures read back from synthetic records
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from analysis import twotone  # noqa: E402
from analysis.twotone import MeasurementError  # noqa: E402
from records import BAD_INPUTS, assert_refused, write_wrdata  # noqa: E402

CASES = REPO / "tests" / "cases"
STEP = 1.0 / 72e9
FLO = 900e6
SETTLE = 0.25e-6
WINDOW = 1e-6
COUNT = 72000
START = 18000
FIGURES = ["p_in_dbm", "gain_db", "iip2_dbm", "iip3_dbm", "iip2_bound",
           "iip3_bound", "im2_dbc", "im3_dbc", "floor_dbc", "bin_floor_dbc",
           "drift_uv", "drift_leak_dbc", "offset_mv", "cm_v",
           "im2_inphase_uv", "im2_quadrature_uv"]
# Geometric mean of the two IF tones of make_record at its default levels
REFERENCE = 0.01 * 10 ** (15.0 / 20)


def dbm(vpeak):
    return 10 * math.log10(vpeak ** 2 / 100 / 1e-3)


def make_record(path, f1=904e6, f2=905e6, a1=0.01, a2=0.01,
                gain1_db=15.0, gain2_db=15.0, im2_dbc=-80.0,
                im3_2f1_dbc=-70.0, im3_2f2_dbc=-70.0, floor_dbc=-130.0,
                offset=2e-3, cm=1.4, samples=START + COUNT, vd_extra=None,
                step=STEP, phase1=None, phase2=None, im2_phase=None):
    """Two-tone record with products placed relative to P_fund.

    vd holds the two downconverted tones (gain1 on f1, gain2 on f2), IM2 at
    |f2 - f1|, IM3 at |2 f1 - f2 - flo| and |2 f2 - f1 - flo|, a DC offset,
    LO and RF feedthrough, second-order junk at product bins below 30 MHz,
    junk at 45 MHz above the floor range, and junk at the product-free bins
    2, 7, 11 and 17 MHz whose largest is floor_dbc. Phases not given (rad at
    t = 0) are drawn at random, the same for every record.
    """
    t = np.arange(samples) * step
    rng = np.random.default_rng(7)

    def tone(freq, amplitude, phase=None):
        drawn = rng.uniform(0, 6.3)
        phase = drawn if phase is None else phase
        return amplitude * np.cos(2 * np.pi * freq * t + phase)

    rf = (0.8 + tone(f1, a1, phase1) + tone(f2, a2, phase2)
          + tone(2 * FLO, 0.02))
    o1 = a1 * 10 ** (gain1_db / 20)
    o2 = a2 * 10 ** (gain2_db / 20)
    ref = math.sqrt(o1 * o2)

    def level(dbc):
        return ref * 10 ** (dbc / 20)

    vd = (offset + tone(abs(f1 - FLO), o1) + tone(abs(f2 - FLO), o2)
          + tone(abs(f2 - f1), level(im2_dbc), im2_phase)
          + tone(abs(2 * f1 - f2 - FLO), level(im3_2f1_dbc))
          + tone(abs(2 * f2 - f1 - FLO), level(im3_2f2_dbc))
          + tone(FLO, 0.05) + tone(2 * FLO, 0.01) + tone(3 * FLO, 0.02)
          + tone(f1, 1e-3) + tone(f2, 1e-3)
          + tone(8e6, level(-45)) + tone(9e6, level(-40))
          + tone(10e6, level(-45)) + tone(45e6, level(-40))
          + tone(17e6, level(floor_dbc)) + tone(7e6, level(floor_dbc - 6))
          + tone(2e6, level(floor_dbc - 10))
          + tone(11e6, level(floor_dbc - 3)))
    if vd_extra is not None:
        vd = vd + vd_extra(t)
    vc = cm + tone(2 * FLO, 0.03)
    write_wrdata(path, {"time": t, "v(rf)": rf, "v(outp)": vc + vd / 2,
                        "v(outn)": vc - vd / 2})
    return path


def spurs(levels):
    """vd_extra of tones at ``levels`` (Hz -> dBc against REFERENCE)."""
    def extra(t):
        return sum(REFERENCE * 10 ** (dbc / 20)
                   * np.cos(2 * np.pi * freq * t + freq * 1e-6)
                   for freq, dbc in levels.items())
    return extra


def measure(path, f1=904e6, f2=905e6, settle=SETTLE, window=WINDOW):
    record = twotone.read_record(path, ("rf", "outp", "outn"))
    return twotone.measure_twotone(record, FLO, f1, f2, settle, window)


def run_cli(args, cwd=REPO, env_extra=None, drop_signoff=True):
    env = dict(os.environ)
    env["PYTHONPATH"] = str(REPO)
    env["OMP_NUM_THREADS"] = "1"
    if drop_signoff:
        env.pop("SIGNOFF_DIR", None)
    env.update(env_extra or {})
    return subprocess.run([sys.executable, "-m", "analysis.twotone", *args],
                          cwd=cwd, env=env, capture_output=True, text=True,
                          timeout=60)


@pytest.fixture(scope="module")
def base_record(tmp_path_factory):
    return make_record(tmp_path_factory.mktemp("base") / "twotone.dat")


def test_layout_matches_wrdata(base_record):
    lines = base_record.read_text().splitlines()
    assert lines[0] == (" time                v(rf)               "
                        "v(outp)             v(outn)            ")
    assert re.fullmatch(r"([ -]\d\.\d{12}e[+-]\d\d ){4}", lines[1])
    assert lines[1].startswith(" 0.000000000000e+00  ")


def test_reads_the_wrdata_layout(tmp_path):
    path = tmp_path / "head.dat"
    path.write_text(
        " time                v(rf)               v(outp)             v(outn)"
        "            \n"
        " 0.000000000000e+00  8.000000000000e-01  1.400000000000e+00  "
        "1.400000000000e+00 \n"
        " 1.388888900000e-11  8.007878302170e-01  1.400000059913e+00  "
        "1.400000059913e+00 \n")
    record = twotone.read_record(path, ("rf", "outp", "outn"))
    assert record.step == pytest.approx(1.3888889e-11, rel=1e-12)
    assert record.columns["rf"][1] == pytest.approx(0.800787830217)


def test_short_names_and_extra_columns(tmp_path):
    path = tmp_path / "short.dat"
    t = np.arange(4) * STEP
    write_wrdata(path, {"time": t, "i(vdd)": t * 0 + 1e-3, "outn": t * 0,
                        "rf": t * 0 + 0.8, "outp": t * 0 + 1.0})
    record = twotone.read_record(path, ("rf", "outp", "outn"))
    assert record.columns["outp"][0] == 1.0
    assert record.columns["rf"][3] == 0.8


def test_step_printed_to_eight_digits(tmp_path):
    """A grid of 13.888889 ps, as a rounded tstep gives, is accepted."""
    path = make_record(tmp_path / "r.dat", step=1.3888889e-11)
    got = measure(path)
    assert got["gain_db"] == pytest.approx(15.0, abs=0.1)
    assert got["iip2_dbm"] == pytest.approx(dbm(0.01) + 80.0, abs=0.1)
    assert got["iip3_dbm"] == pytest.approx(dbm(0.01) + 35.0, abs=0.1)


def test_known_tones(base_record):
    got = measure(base_record)
    p_in = dbm(0.01)
    assert list(got) == FIGURES
    assert got["p_in_dbm"] == pytest.approx(p_in, abs=1e-3)
    assert got["gain_db"] == pytest.approx(15.0, abs=0.1)
    assert got["iip2_dbm"] == pytest.approx(p_in + 80.0, abs=0.1)
    assert got["iip3_dbm"] == pytest.approx(p_in + 35.0, abs=0.1)
    assert got["im2_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert got["im3_dbc"] == pytest.approx(-70.0, abs=0.1)
    assert got["floor_dbc"] == pytest.approx(-130.0, abs=0.1)
    assert (got["iip2_bound"], got["iip3_bound"]) == (0, 0)
    assert got["offset_mv"] == pytest.approx(2.0, abs=1e-6)
    assert got["cm_v"] == pytest.approx(1.4, abs=1e-9)


def test_unequal_tones_pair_each_input_with_its_own_output(tmp_path):
    path = make_record(tmp_path / "r.dat", a1=0.02, a2=0.005,
                       gain1_db=12.0, gain2_db=18.0)
    got = measure(path)
    assert got["p_in_dbm"] == pytest.approx((dbm(0.02) + dbm(0.005)) / 2,
                                            abs=1e-3)
    assert got["gain_db"] == pytest.approx(15.0, abs=0.1)
    assert got["iip2_dbm"] == pytest.approx(got["p_in_dbm"] + 80.0, abs=0.1)
    assert got["iip3_dbm"] == pytest.approx(got["p_in_dbm"] + 35.0, abs=0.1)


@pytest.mark.parametrize("f1, f2", [(904e6, 905e6), (905e6, 904e6)])
@pytest.mark.parametrize("im3_2f1, im3_2f2", [(-60.0, -72.0), (-72.0, -60.0)])
def test_worst_im3_in_either_order(tmp_path, f1, f2, im3_2f1, im3_2f2):
    path = make_record(tmp_path / "r.dat", f1=f1, f2=f2,
                       im3_2f1_dbc=im3_2f1, im3_2f2_dbc=im3_2f2)
    got = measure(path, f1=f1, f2=f2)
    p_in = dbm(0.01)
    assert got["im3_dbc"] == pytest.approx(-60.0, abs=0.1)
    assert got["iip3_dbm"] == pytest.approx(p_in + 30.0, abs=0.1)
    assert got["iip2_dbm"] == pytest.approx(p_in + 80.0, abs=0.1)
    assert got["gain_db"] == pytest.approx(15.0, abs=0.1)


def test_product_85_db_down_is_measured(tmp_path):
    path = make_record(tmp_path / "r.dat", im2_dbc=-85.0, im3_2f1_dbc=-85.0,
                       im3_2f2_dbc=-90.0, floor_dbc=-130.0)
    got = measure(path)
    p_in = dbm(0.01)
    assert (got["iip2_bound"], got["iip3_bound"]) == (0, 0)
    assert got["im2_dbc"] == pytest.approx(-85.0, abs=0.1)
    assert got["iip2_dbm"] == pytest.approx(p_in + 85.0, abs=0.1)
    assert got["iip3_dbm"] == pytest.approx(p_in + 42.5, abs=0.1)


def test_im2_below_floor_gives_bound(tmp_path):
    path = make_record(tmp_path / "r.dat", im2_dbc=-100.0, floor_dbc=-90.0,
                       im3_2f1_dbc=-60.0, im3_2f2_dbc=-66.0)
    got = measure(path)
    p_in = dbm(0.01)
    assert got["floor_dbc"] == pytest.approx(-90.0, abs=0.1)
    assert got["iip2_bound"] == 1
    assert got["im2_dbc"] == pytest.approx(-70.0, abs=0.1)
    assert got["iip2_dbm"] == pytest.approx(p_in + 70.0, abs=0.1)
    assert got["iip3_bound"] == 0
    assert got["iip3_dbm"] == pytest.approx(p_in + 30.0, abs=0.1)
    assert got["gain_db"] == pytest.approx(15.0, abs=0.1)


def test_products_less_than_20_db_over_floor_give_bounds(tmp_path):
    path = make_record(tmp_path / "r.dat", im2_dbc=-75.0, floor_dbc=-90.0,
                       im3_2f1_dbc=-71.0, im3_2f2_dbc=-80.0)
    got = measure(path)
    p_in = dbm(0.01)
    assert (got["iip2_bound"], got["iip3_bound"]) == (1, 1)
    assert got["im2_dbc"] == pytest.approx(-70.0, abs=0.1)
    assert got["im3_dbc"] == pytest.approx(-70.0, abs=0.1)
    assert got["iip2_dbm"] == pytest.approx(p_in + 70.0, abs=0.1)
    assert got["iip3_dbm"] == pytest.approx(p_in + 35.0, abs=0.1)


def test_floor_bins_for_the_default_tones():
    quiet = twotone.floor_bins(904, 905, 900, 30)
    assert quiet[:5] == [2, 7, 11, 16, 17]
    assert quiet == [2, 7, 11] + list(range(16, 31))
    assert twotone.floor_bins(905, 904, 900, 30) == quiet


def test_floor_bins_free_of_fifth_order():
    quiet = twotone.floor_bins(904, 905, 900, 40, order=5)
    assert quiet == list(range(26, 41))
    assert twotone.floor_bins(905, 904, 900, 40, order=5) == quiet


def test_fifth_order_products_do_not_set_the_floor(tmp_path):
    """Real 4th and 5th-order products at 2, 7, 11 and 22 MHz are not noise."""
    def extra(t):
        return sum(3e-5 * np.cos(2 * np.pi * f * t) for f in (2e6, 7e6, 11e6, 22e6))

    path = make_record(tmp_path / "r.dat", im2_dbc=-80.0, floor_dbc=-130.0,
                       vd_extra=extra)
    record = twotone.read_record(path, ("rf", "outp", "outn"))
    third = twotone.measure_twotone(record, FLO, 904e6, 905e6, SETTLE, WINDOW)
    fifth = twotone.measure_twotone(record, FLO, 904e6, 905e6, SETTLE, WINDOW,
                                    floor_max=40e6, floor_order=5)
    assert third["iip2_bound"] == 1
    assert fifth["iip2_bound"] == 0
    assert fifth["im2_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert fifth["floor_dbc"] < -120.0


def test_floor_order_below_three_is_refused(tmp_path):
    path = make_record(tmp_path / "r.dat")
    record = twotone.read_record(path, ("rf", "outp", "outn"))
    with pytest.raises(twotone.MeasurementError, match="floor order"):
        twotone.measure_twotone(record, FLO, 904e6, 905e6, SETTLE, WINDOW,
                                floor_order=2)


def test_floor_bins_from_floor_min():
    ci_band = [36, 37, 38, 39, 40]
    assert twotone.floor_bins(904, 905, 900, 40, order=7) == ci_band
    assert twotone.floor_bins(904, 905, 900, 40, order=7, kmin=36) == ci_band
    assert twotone.floor_bins(905, 904, 900, 40, order=7, kmin=36) == ci_band
    assert (twotone.floor_bins(904, 905, 900, 39, order=7, kmin=37)
            == [37, 38, 39])
    assert (twotone.floor_bins(904, 905, 900, 40, order=5, kmin=30)
            == list(range(30, 41)))


def test_floor_bins_off_the_grid():
    clear = [0, 8, 10, 2, 6, 12]
    odd = list(range(1, 42, 2))
    assert twotone.offgrid_bins(1, 42, 2.0, clear, 4.0) == odd[8:]
    assert twotone.offgrid_bins(1, 42, 2.0, clear, 3.0) == odd[7:]
    assert twotone.offgrid_bins(17, 41, 2.0, [], 0.0) == odd[8:]
    assert (twotone.offgrid_bins(1, 12, 3.0, [], 0.0)
            == [1, 2, 4, 5, 7, 8, 10, 11])
    assert twotone.offgrid_bins(1, 12, 1.0, [], 0.0) == []


# The fault seen in the typical record: a sixth-order product at 28 MHz and
# fifth and sixth-order ones at 21 to 24 MHz above an IM2 at -86 dBc.
HIGH_ORDER = {21e6: -100.0, 22e6: -97.0, 23e6: -99.0, 24e6: -96.0,
              28e6: -94.0, 36e6: -112.0, 38e6: -108.0, 40e6: -115.0}


@pytest.fixture(scope="module")
def high_order_record(tmp_path_factory):
    return make_record(tmp_path_factory.mktemp("order") / "twotone.dat",
                       im2_dbc=-86.0, im3_2f1_dbc=-70.0, im3_2f2_dbc=-72.0,
                       vd_extra=spurs(HIGH_ORDER))


def test_high_order_products_do_not_set_the_ci_floor(high_order_record):
    record = twotone.read_record(high_order_record, ("rf", "outp", "outn"))
    p_in = dbm(0.01)
    fifth = twotone.measure_twotone(record, FLO, 904e6, 905e6, SETTLE, WINDOW,
                                    floor_max=40e6, floor_order=5)
    assert fifth["floor_dbc"] == pytest.approx(-94.0, abs=0.1)
    assert fifth["iip2_bound"] == 1

    seventh = twotone.measure_twotone(record, FLO, 904e6, 905e6, SETTLE,
                                      WINDOW, floor_min=36e6, floor_max=40e6,
                                      floor_order=7)
    assert seventh["floor_dbc"] == pytest.approx(-108.0, abs=0.1)
    assert (seventh["iip2_bound"], seventh["iip3_bound"]) == (0, 0)
    assert seventh["im2_dbc"] == pytest.approx(-86.0, abs=0.1)
    assert seventh["iip2_dbm"] == pytest.approx(p_in + 86.0, abs=0.1)
    assert seventh["iip3_dbm"] == pytest.approx(p_in + 35.0, abs=0.1)


# Spurs at each edge of the 36 to 40 MHz band and just outside it
EDGE_SPURS = {35e6: -90.0, 36e6: -100.0, 37e6: -115.0, 38e6: -108.0,
              40e6: -103.0, 41e6: -92.0}


@pytest.fixture(scope="module")
def edge_record(tmp_path_factory):
    return make_record(tmp_path_factory.mktemp("edge") / "twotone.dat",
                       vd_extra=spurs(EDGE_SPURS))


@pytest.mark.parametrize("floor_min, floor_max, order, floor", [
    (36e6, 40e6, 7, -100.0),
    (None, 40e6, 7, -100.0),
    (37e6, 40e6, 7, -103.0),
    (36.5e6, 40e6, 7, -103.0),
    (37e6, 39e6, 7, -108.0),
    (37e6, 40.9e6, 7, -103.0),
    (37e6, 41e6, 7, -92.0),
    (35e6, 40e6, 7, -100.0),
    (35e6, 40e6, 6, -90.0),
])
def test_floor_band_edges(edge_record, floor_min, floor_max, order, floor):
    record = twotone.read_record(edge_record, ("rf", "outp", "outn"))
    got = twotone.measure_twotone(record, FLO, 904e6, 905e6, SETTLE, WINDOW,
                                  floor_min=floor_min, floor_max=floor_max,
                                  floor_order=order)
    assert got["floor_dbc"] == pytest.approx(floor, abs=0.1)


@pytest.mark.parametrize("options, message", [
    ({"floor_min": 40e6, "floor_max": 36e6},
     "floor_min = 4e[+]07 Hz is above"),
    ({"floor_min": 30e6, "floor_max": 35e6},
     "no bin free of products of order 7 or less between 3e[+]07 Hz"),
    ({"floor_min": 36.2e6, "floor_max": 36.8e6}, "no bin free of products"),
    ({"floor_min": 0.0, "floor_max": 40e6}, "floor_min must be a positive"),
    ({"floor_min": -1e6, "floor_max": 40e6}, "floor_min must be a positive"),
    ({"floor_min": 36e6, "floor_max": 40e6, "floor_guard": 2e6},
     "floor_guard applies only"),
])
def test_floor_band_refusals(base_record, options, message):
    record = twotone.read_record(base_record, ("rf", "outp", "outn"))
    with pytest.raises(MeasurementError, match=message):
        twotone.measure_twotone(record, FLO, 904e6, 905e6, SETTLE, WINDOW,
                                floor_order=7, **options)


# Resolution record: a 2 us window, a skirt of -87 dBc in the half-MHz bins
# beside the IF tones and known spurs in other half-MHz bins. The on-grid
# junk of make_record (-95 dBc at 17 MHz) lies above the off-grid floor.
LONG_WINDOW = 2e-6
SKIRT = {3.5e6: -87.0, 4.5e6: -87.0, 5.5e6: -87.0, 6.5e6: -87.0}
OFFGRID_SPURS = {0.5e6: -90.0, 7.5e6: -100.0, 8.5e6: -125.0, 12.5e6: -120.0,
                 20.5e6: -123.0, 21.5e6: -105.0}


@pytest.fixture(scope="module")
def long_record(tmp_path_factory):
    return make_record(tmp_path_factory.mktemp("long") / "twotone.dat",
                       samples=START + 2 * COUNT, im2_dbc=-86.0,
                       floor_dbc=-95.0,
                       vd_extra=spurs({**SKIRT, **OFFGRID_SPURS}))


@pytest.fixture(scope="module")
def long_data(long_record):
    return twotone.read_record(long_record, ("rf", "outp", "outn"))


def measure_long(record, **options):
    return twotone.measure_twotone(record, FLO, options.pop("f1", 904e6),
                                   options.pop("f2", 905e6), SETTLE,
                                   LONG_WINDOW, **options)


def test_skirt_does_not_set_the_resolution_floor(long_data):
    p_in = dbm(0.01)
    got = measure_long(long_data, floor_offgrid=1e6, floor_guard=2e6,
                       floor_max=21e6)
    assert got["floor_dbc"] == pytest.approx(-120.0, abs=0.1)
    assert (got["iip2_bound"], got["iip3_bound"]) == (0, 0)
    assert got["im2_dbc"] == pytest.approx(-86.0, abs=0.1)
    assert got["iip2_dbm"] == pytest.approx(p_in + 86.0, abs=0.1)
    assert got["iip3_dbm"] == pytest.approx(p_in + 35.0, abs=0.1)
    assert got["gain_db"] == pytest.approx(15.0, abs=0.1)

    bare = measure_long(long_data, floor_offgrid=1e6, floor_guard=0.0,
                        floor_max=21e6)
    assert bare["floor_dbc"] == pytest.approx(-87.0, abs=0.1)
    assert bare["iip2_bound"] == 1


@pytest.mark.parametrize("floor_min, floor_max, guard, floor", [
    (None, 21e6, 2e6, -120.0),
    (None, 21e6, None, -120.0),
    (None, 21.5e6, 2e6, -105.0),
    (13e6, 21e6, 2e6, -123.0),
    (20.5e6, 21e6, 2e6, -123.0),
    (8.5e6, 8.5e6, 2e6, -125.0),
    (None, 21e6, 1.5e6, -100.0),
    (None, 21e6, 1.6e6, -120.0),
    (None, 21e6, 0.0, -87.0),
])
def test_resolution_floor_band(long_data, floor_min, floor_max, guard, floor):
    got = measure_long(long_data, floor_offgrid=1e6, floor_guard=guard,
                       floor_min=floor_min, floor_max=floor_max)
    assert got["floor_dbc"] == pytest.approx(floor, abs=0.1)


@pytest.mark.parametrize("guard, floor", [(2e6, -120.0), (1.4e6, -90.0)])
def test_resolution_floor_keeps_clear_of_dc(tmp_path, guard, floor):
    """With tones 4 MHz apart the 1.5 MHz bin is near DC alone."""
    step = 1.0 / 9e9
    path = make_record(tmp_path / "r.dat", f1=910e6, f2=914e6, step=step,
                       samples=round((SETTLE + LONG_WINDOW) / step),
                       vd_extra=spurs({1.5e6: -90.0, 24.5e6: -120.0}))
    record = twotone.read_record(path, ("rf", "outp", "outn"))
    got = twotone.measure_twotone(record, FLO, 910e6, 914e6, SETTLE,
                                  LONG_WINDOW, floor_offgrid=1e6,
                                  floor_guard=guard)
    assert got["floor_dbc"] == pytest.approx(floor, abs=0.1)


def test_resolution_floor_in_either_tone_order(long_data):
    got = measure_long(long_data, f1=905e6, f2=904e6, floor_offgrid=1e6,
                       floor_max=21e6)
    assert got["floor_dbc"] == pytest.approx(-120.0, abs=0.1)
    assert got["im2_dbc"] == pytest.approx(-86.0, abs=0.1)


def test_product_floor_of_the_long_record_sees_the_skirt(long_data):
    got = measure_long(long_data, floor_max=21e6)
    assert got["floor_dbc"] == pytest.approx(-87.0, abs=0.1)
    assert got["iip2_bound"] == 1


@pytest.mark.parametrize("tones, message", [
    ({"flo": 900.5e6}, "flo = 900500000 Hz is not a whole multiple of the "
                       "1e[+]06 Hz floor grid"),
    ({"f1": 904.5e6}, "f1 = 904500000 Hz is not a whole multiple"),
    ({"f2": 905.5e6}, "f2 = 905500000 Hz is not a whole multiple"),
])
def test_resolution_floor_refuses_tones_off_the_grid(long_data, tones,
                                                     message):
    flo = tones.get("flo", FLO)
    with pytest.raises(MeasurementError, match=message):
        twotone.measure_twotone(long_data, flo, tones.get("f1", 904e6),
                                tones.get("f2", 905e6), SETTLE, LONG_WINDOW,
                                floor_offgrid=1e6)


def test_resolution_floor_refuses_a_window_on_the_grid(base_record, long_data):
    record = twotone.read_record(base_record, ("rf", "outp", "outn"))
    with pytest.raises(MeasurementError,
                       match="puts every bin on the 1e[+]06"):
        twotone.measure_twotone(record, FLO, 904e6, 905e6, SETTLE, WINDOW,
                                floor_offgrid=1e6)
    with pytest.raises(MeasurementError, match="puts every bin on the 500000"):
        measure_long(long_data, floor_offgrid=0.5e6)


@pytest.mark.parametrize("options, message", [
    ({"floor_min": 9e6, "floor_max": 9.4e6}, "no bin off the 1e[+]06 Hz grid"),
    ({"floor_max": 21e6, "floor_guard": 15e6},
     "no bin off the 1e[+]06 Hz grid"),
    ({"floor_guard": -1e6}, "floor_guard must be zero or a positive"),
    ({"floor_offgrid": 0.0}, "floor_offgrid must be a positive"),
    ({"floor_offgrid": math.nan}, "floor_offgrid must be a positive"),
])
def test_resolution_floor_refusals(long_data, options, message):
    options = {"floor_offgrid": 1e6, **options}
    with pytest.raises(MeasurementError, match=message):
        measure_long(long_data, **options)


# IM2 phasor: IM2 of amplitude at -80 dBc, referred to the rf beat
IM2_VOLTS = REFERENCE * 10 ** (-80.0 / 20)


def expected_phasor(phases, im2_phase):
    """Phasor in uV of an IM2 at ``im2_phase`` for f1 < f2 at ``phases``."""
    turn = np.exp(1j * (im2_phase - (phases[1] - phases[0])))
    return IM2_VOLTS * 1e6 * turn.real, IM2_VOLTS * 1e6 * turn.imag


@pytest.mark.parametrize("f1, f2, phases, lead", [
    (904e6, 905e6, (0.3, 1.1), math.radians(60)),
    (904e6, 905e6, (0.3, 1.1), math.radians(-120)),
    (904e6, 905e6, (2.3, 3.1), math.radians(60)),
    (905e6, 904e6, (1.1, 0.3), math.radians(60)),
    (905e6, 904e6, (4.0, -2.0), math.radians(-120)),
])
def test_im2_phasor_against_the_beat(tmp_path, f1, f2, phases, lead):
    """An IM2 leading the beat by ``lead`` gives A cos(lead), A sin(lead)."""
    high, low = (phases[1], phases[0]) if f2 > f1 else phases
    path = make_record(tmp_path / "r.dat", f1=f1, f2=f2, phase1=phases[0],
                       phase2=phases[1], im2_phase=high - low + lead)
    got = measure(path, f1=f1, f2=f2)
    amplitude = IM2_VOLTS * 1e6
    assert got["im2_inphase_uv"] == pytest.approx(amplitude * math.cos(lead),
                                                  abs=1e-3)
    assert got["im2_quadrature_uv"] == pytest.approx(
        amplitude * math.sin(lead), abs=1e-3)

    swapped = measure(path, f1=f2, f2=f1)
    assert swapped["im2_inphase_uv"] == pytest.approx(got["im2_inphase_uv"],
                                                      abs=1e-9)
    assert swapped["im2_quadrature_uv"] == pytest.approx(
        got["im2_quadrature_uv"], abs=1e-9)


@pytest.fixture(scope="module")
def phase_records(tmp_path_factory):
    """IM2 fixed at 1.6 rad, tones at three pairs of phases."""
    folder = tmp_path_factory.mktemp("phase")
    pairs = {"start": (0.3, 1.1), "common": (0.3 + 2.0, 1.1 + 2.0),
             "turned": (0.3, 1.1 + math.pi / 2)}
    return {name: measure(make_record(folder / f"{name}.dat", phase1=p1,
                                      phase2=p2, im2_phase=1.6))
            for name, (p1, p2) in pairs.items()}


def test_im2_phasor_ignores_a_common_phase_shift(phase_records):
    start = phase_records["start"]
    common = phase_records["common"]
    inphase, quadrature = expected_phasor((0.3, 1.1), 1.6)
    assert start["im2_inphase_uv"] == pytest.approx(inphase, abs=1e-3)
    assert start["im2_quadrature_uv"] == pytest.approx(quadrature, abs=1e-3)
    assert common["im2_inphase_uv"] == pytest.approx(inphase, abs=1e-3)
    assert common["im2_quadrature_uv"] == pytest.approx(quadrature, abs=1e-3)


def test_im2_phasor_turns_against_the_beat(phase_records):
    """The beat advanced by 90 degrees turns a fixed IM2 back by 90 degrees."""
    start = phase_records["start"]
    turned = phase_records["turned"]
    assert turned["im2_inphase_uv"] == pytest.approx(
        start["im2_quadrature_uv"], abs=1e-3)
    assert turned["im2_quadrature_uv"] == pytest.approx(
        -start["im2_inphase_uv"], abs=1e-3)
    assert abs(start["im2_inphase_uv"]) > 1.0
    assert abs(start["im2_quadrature_uv"]) > 1.0


@pytest.mark.parametrize("f1, f2", [(904e6, 905e6), (905e6, 904e6)])
@pytest.mark.parametrize("curvature", [0.05, -0.05])
def test_square_law_im2_is_in_phase(tmp_path, f1, f2, curvature):
    """vd = c vg^2 puts c a1 a2 on the in-phase axis, with the sign of c."""
    p1, p2 = 0.9, 2.6

    def square(t):
        gate = (0.01 * np.cos(2 * np.pi * f1 * t + p1)
                + 0.01 * np.cos(2 * np.pi * f2 * t + p2))
        return curvature * gate ** 2

    path = make_record(tmp_path / "r.dat", f1=f1, f2=f2, phase1=p1,
                       phase2=p2, im2_dbc=-300.0, vd_extra=square)
    got = measure(path, f1=f1, f2=f2)
    assert got["im2_inphase_uv"] == pytest.approx(curvature * 1e-4 * 1e6,
                                                  abs=1e-3)
    assert got["im2_quadrature_uv"] == pytest.approx(0.0, abs=1e-3)


def test_im2_phasor_is_the_bin_under_a_bound(tmp_path):
    path = make_record(tmp_path / "r.dat", im2_dbc=-100.0, floor_dbc=-90.0,
                       phase1=0.3, phase2=1.1, im2_phase=0.8 + math.pi)
    got = measure(path)
    amplitude = REFERENCE * 10 ** (-100.0 / 20) * 1e6
    assert got["iip2_bound"] == 1
    assert got["im2_inphase_uv"] == pytest.approx(-amplitude, abs=1e-4)
    assert got["im2_quadrature_uv"] == pytest.approx(0.0, abs=1e-4)


# Output drift across the window
DRIFT_SPAN = 50e-9
CI_FLOOR = {"floor_min": 36e6, "floor_max": 40e6, "floor_order": 7}
TAU = 150e-9


def ramp(change, window=WINDOW):
    """vd_extra that changes by ``change`` (V) over every ``window``."""
    return lambda t: change * t / window


def decay(amplitude, tau=TAU):
    """vd_extra of amplitude exp(-t / tau), from the record's start."""
    return lambda t: amplitude * np.exp(-t / tau)


def decay_drift(amplitude, tau=TAU, span=DRIFT_SPAN):
    """Mean of a decay over the window's last span less that over the span
    before the window, in the continuous limit."""
    def mean(begin):
        return (amplitude * tau / span
                * (math.exp(-begin / tau) - math.exp(-(begin + span) / tau)))
    return mean(SETTLE + WINDOW - span) - mean(SETTLE - span)


def leak_dbc(drift, k=1):
    """Share of a ramp changing by ``drift`` in bin k, in dBc."""
    return 20 * math.log10(abs(drift) / (math.pi * k) / REFERENCE)


@pytest.fixture(scope="module")
def ramp_record(tmp_path_factory):
    """Falls 3 uV per microsecond, no IM2 and a floor far down."""
    return make_record(tmp_path_factory.mktemp("ramp") / "twotone.dat",
                       im2_dbc=-300.0, floor_dbc=-150.0,
                       vd_extra=ramp(-3e-6))


def test_constant_offset_has_no_drift(base_record, long_data):
    got = measure(base_record)
    assert got["drift_uv"] == pytest.approx(0.0, abs=1e-6)
    assert got["drift_leak_dbc"] < -200.0
    assert got["floor_dbc"] == got["bin_floor_dbc"]
    assert got["floor_dbc"] == pytest.approx(-130.0, abs=0.1)

    long = measure_long(long_data, floor_offgrid=1e6, floor_max=21e6)
    assert long["drift_uv"] == pytest.approx(0.0, abs=1e-6)
    assert long["floor_dbc"] == long["bin_floor_dbc"]


def test_ramp_reads_its_change_and_its_own_bin(ramp_record):
    got = measure(ramp_record)
    assert got["drift_uv"] == pytest.approx(-3.0, abs=1e-5)
    assert got["drift_leak_dbc"] == pytest.approx(leak_dbc(3e-6), abs=0.01)
    assert math.hypot(got["im2_inphase_uv"], got["im2_quadrature_uv"]) == (
        pytest.approx(3.0 / math.pi, rel=1e-4))
    assert got["bin_floor_dbc"] == pytest.approx(leak_dbc(3e-6, k=2),
                                                 abs=0.01)
    assert got["floor_dbc"] == got["drift_leak_dbc"]
    assert got["iip2_bound"] == 1
    assert got["im2_dbc"] == pytest.approx(leak_dbc(3e-6) + 20.0, abs=0.01)


@pytest.mark.parametrize("span", [STEP, 100e-9, SETTLE])
def test_ramp_drift_does_not_depend_on_the_span(ramp_record, span):
    record = twotone.read_record(ramp_record, ("rf", "outp", "outn"))
    got = twotone.measure_twotone(record, FLO, 904e6, 905e6, SETTLE, WINDOW,
                                  drift_span=span)
    assert got["drift_uv"] == pytest.approx(-3.0, abs=1e-4)


def test_ramp_leak_in_a_2_us_window_is_at_bin_2(tmp_path):
    path = make_record(tmp_path / "r.dat", samples=START + 2 * COUNT,
                       im2_dbc=-300.0, floor_dbc=-150.0,
                       vd_extra=ramp(4e-6, LONG_WINDOW))
    record = twotone.read_record(path, ("rf", "outp", "outn"))
    got = measure_long(record, floor_offgrid=1e6, floor_max=21e6)
    assert got["drift_uv"] == pytest.approx(4.0, abs=1e-5)
    assert got["drift_leak_dbc"] == pytest.approx(leak_dbc(4e-6, k=2),
                                                  abs=0.01)
    assert math.hypot(got["im2_inphase_uv"], got["im2_quadrature_uv"]) == (
        pytest.approx(4.0 / (2 * math.pi), rel=1e-4))


def test_decay_far_under_the_im2_leaves_it_measured(tmp_path):
    path = make_record(tmp_path / "r.dat", im2_dbc=-80.0, im3_2f1_dbc=-60.0,
                       im3_2f2_dbc=-62.0, vd_extra=decay(1e-6))
    record = twotone.read_record(path, ("rf", "outp", "outn"))
    got = twotone.measure_twotone(record, FLO, 904e6, 905e6, SETTLE, WINDOW,
                                  **CI_FLOOR)
    drift = decay_drift(1e-6)
    p_in = dbm(0.01)
    assert got["drift_uv"] == pytest.approx(drift * 1e6, rel=1e-3)
    assert got["drift_uv"] < 0
    assert got["drift_leak_dbc"] == pytest.approx(leak_dbc(drift), abs=0.01)
    assert got["drift_leak_dbc"] < -100.0
    assert got["floor_dbc"] == got["drift_leak_dbc"]
    assert got["bin_floor_dbc"] < got["drift_leak_dbc"] - 20.0
    assert (got["iip2_bound"], got["iip3_bound"]) == (0, 0)
    assert got["im2_dbc"] == pytest.approx(-80.0, abs=0.1)
    assert got["iip2_dbm"] == pytest.approx(p_in + 80.0, abs=0.1)


@pytest.mark.parametrize("im2_dbc", [-80.0, -95.0])
def test_decay_near_the_im2_gives_a_bound(tmp_path, im2_dbc):
    """A 25 uV decay with a 150 ns time constant leaks about -90 dBc."""
    path = make_record(tmp_path / "r.dat", im2_dbc=im2_dbc,
                       im3_2f1_dbc=-60.0, im3_2f2_dbc=-62.0,
                       vd_extra=decay(25e-6))
    record = twotone.read_record(path, ("rf", "outp", "outn"))
    got = twotone.measure_twotone(record, FLO, 904e6, 905e6, SETTLE, WINDOW,
                                  **CI_FLOOR)
    drift = decay_drift(25e-6)
    leak = leak_dbc(drift)
    p_in = dbm(0.01)
    assert leak == pytest.approx(-90.0, abs=0.1)
    assert got["drift_uv"] == pytest.approx(drift * 1e6, rel=1e-3)
    assert got["drift_leak_dbc"] == pytest.approx(leak, abs=0.01)
    assert got["floor_dbc"] == pytest.approx(leak, abs=0.01)
    assert got["bin_floor_dbc"] + 20.0 < im2_dbc
    assert got["iip2_bound"] == 1
    assert got["im2_dbc"] == pytest.approx(leak + 20.0, abs=0.1)
    assert got["iip2_dbm"] == pytest.approx(p_in - leak - 20.0, abs=0.1)
    assert got["iip3_bound"] == 0
    assert got["iip3_dbm"] == pytest.approx(p_in + 30.0, abs=0.1)


def test_im3_meets_the_leak_at_its_own_bin(tmp_path):
    """IM3 at 3 MHz sits between the drift's leak there and at 1 MHz, each
    plus the 20 dB margin, so only the IM2 rule would call it a bound."""
    drift = decay_drift(400e-6)
    im3 = leak_dbc(drift, k=3) + 25.0
    assert im3 < leak_dbc(drift) + 20.0
    path = make_record(tmp_path / "r.dat", im2_dbc=-60.0,
                       im3_2f1_dbc=im3, im3_2f2_dbc=im3 - 6.0,
                       vd_extra=decay(400e-6))
    record = twotone.read_record(path, ("rf", "outp", "outn"))
    got = twotone.measure_twotone(record, FLO, 904e6, 905e6, SETTLE, WINDOW,
                                  **CI_FLOOR)
    # The decay's own bin-3 content, 25 dB down, moves the reading by 0.5 dB at most
    assert got["iip3_bound"] == 0
    assert got["im3_dbc"] == pytest.approx(im3, abs=0.6)
    assert got["iip2_bound"] == 1


@pytest.mark.parametrize("span, message", [
    (DRIFT_SPAN + STEP / 2, "drift_span is not a whole number of grid steps"),
    (SETTLE + STEP, "drift_span = 2.50014e-07 s does not fit before the "
                    "window"),
    (0.0, "drift_span must be a positive number"),
    (-DRIFT_SPAN, "drift_span must be a positive number"),
    (math.nan, "drift_span must be a positive number"),
    (1e-20, "shorter than one grid step"),
    (2 * WINDOW, "longer than the window"),
])
def test_bad_drift_span_is_refused(base_record, span, message):
    record = twotone.read_record(base_record, ("rf", "outp", "outn"))
    with pytest.raises(MeasurementError, match=message):
        twotone.measure_twotone(record, FLO, 904e6, 905e6, SETTLE, WINDOW,
                                drift_span=span)


def test_window_edges_are_exact(tmp_path):
    """Steps outside the window are excluded; its first and last are in."""
    def extra(t):
        index = np.arange(len(t))
        step = np.where(index < START, 0.5, 0.0)
        step += np.where(index >= START + COUNT, -0.5, 0.0)
        step[START] += 1.0
        step[START + COUNT - 1] += 1.0
        return step

    path = make_record(tmp_path / "r.dat", samples=START + COUNT + 5,
                       vd_extra=extra)
    got = measure(path)
    assert got["offset_mv"] == pytest.approx(2.0 + 2000.0 / COUNT, abs=1e-5)


def test_step_before_settle_is_excluded(tmp_path):
    """The step stays out of the window's bins, but the drift read sees it."""
    def extra(t):
        return np.where(t < SETTLE - STEP / 2, 0.5, 0.0)

    path = make_record(tmp_path / "r.dat", vd_extra=extra)
    got = measure(path)
    assert got["offset_mv"] == pytest.approx(2.0, abs=1e-5)
    assert got["bin_floor_dbc"] == pytest.approx(-130.0, abs=0.1)
    assert math.hypot(got["im2_inphase_uv"], got["im2_quadrature_uv"]) == (
        pytest.approx(IM2_VOLTS * 1e6, rel=1e-3))
    assert got["drift_uv"] == pytest.approx(-0.5e6, abs=1e-3)
    assert got["floor_dbc"] == pytest.approx(leak_dbc(-0.5), abs=0.01)
    assert got["iip2_bound"] == 1


def test_record_one_sample_short_is_truncated(tmp_path):
    path = make_record(tmp_path / "r.dat", samples=START + COUNT - 1)
    with pytest.raises(MeasurementError, match="truncated"):
        measure(path)


def test_zero_input_tone_is_refused(tmp_path):
    path = make_record(tmp_path / "r.dat", a2=0.0, gain2_db=15.0)
    with pytest.raises(MeasurementError, match="zero amplitude"):
        measure(path)


def test_settle_off_the_grid_is_refused(base_record):
    with pytest.raises(MeasurementError, match="settle is not a whole"):
        measure(base_record, settle=SETTLE + STEP / 2)


def test_tone_off_a_bin_is_refused(base_record):
    with pytest.raises(MeasurementError, match="not on a bin"):
        measure(base_record, f1=904.5e6)


@pytest.mark.parametrize("name, message", [
    ("garbled_line.dat", r":4: field 3 \('1.4238782O8608e\+00'\) is not a"),
    ("cut_line.dat", r":6: 2 fields where the header names 4"),
    ("missing_column.dat", r"no column named v\(outn\) or outn"),
    ("nonuniform.dat", r":5: time step .* the grid must be uniform"),
    ("nan_value.dat", r":3: column v\(outp\) holds nan"),
    ("no_header.dat", r"not column names"),
    ("absent.dat", r"no such file"),
])
def test_bad_inputs_are_refused(name, message):
    with pytest.raises(MeasurementError, match=message):
        measure(CASES / name)


def test_truncated_case_reads_but_is_too_short():
    twotone.read_record(CASES / "truncated.dat", ("rf", "outp", "outn"))
    with pytest.raises(MeasurementError, match="truncated record"):
        measure(CASES / "truncated.dat")


def test_committed_cases_are_small():
    for path in CASES.iterdir():
        assert path.stat().st_size < 20_000, path.name


def test_cli_prints_only_figures(base_record):
    done = run_cli([str(base_record), "--flo", "900e6", "--f1", "904e6",
                    "--f2", "905e6", "--settle", "0.25e-6", "--window",
                    "1e-6"])
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIGURES
    values = {}
    for line in lines:
        assert re.fullmatch(r"[a-z0-9_]+ = \S+", line)
        name, value = line.split(" = ")
        values[name] = float(value)
    assert values["gain_db"] == pytest.approx(15.0, abs=0.1)
    assert values["iip2_bound"] == 0


def test_cli_defaults_to_signoff_dir(base_record, tmp_path):
    done = run_cli([], env_extra={"SIGNOFF_DIR": str(base_record.parent)})
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("p_in_dbm = ")
    done = run_cli([])
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
    assert done.stdout == ""


def test_cli_relative_file_is_from_current_directory(base_record):
    done = run_cli(["twotone.dat"], cwd=base_record.parent)
    assert done.returncode == 0, done.stderr
    done = run_cli(["twotone.dat"], cwd=CASES)
    assert done.returncode != 0
    assert "no such file" in done.stderr


@pytest.mark.parametrize("name, message", BAD_INPUTS)
def test_cli_refuses_bad_inputs(name, message):
    assert_refused(run_cli([str(CASES / name)]), "twotone", message)


def cli_values(done):
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIGURES
    return {name: float(value)
            for name, value in (line.split(" = ") for line in lines)}


def test_cli_ci_floor(high_order_record):
    values = cli_values(run_cli([
        str(high_order_record), "--flo", "900e6", "--f1", "904e6", "--f2",
        "905e6", "--settle", "0.25e-6", "--window", "1e-6", "--floor-order",
        "7", "--floor-min", "36e6", "--floor-max", "40e6"]))
    assert values["floor_dbc"] == pytest.approx(-108.0, abs=0.1)
    assert values["iip2_bound"] == 0
    assert values["im2_dbc"] == pytest.approx(-86.0, abs=0.1)


def test_cli_resolution_floor(long_record):
    values = cli_values(run_cli([
        str(long_record), "--window", "2e-6", "--floor-offgrid", "1e6",
        "--floor-guard", "2e6", "--floor-max", "21e6"]))
    assert values["floor_dbc"] == pytest.approx(-120.0, abs=0.1)
    assert values["iip2_bound"] == 0


def test_cli_drift_span(ramp_record):
    for options in ([], ["--drift-span", "100e-9"]):
        values = cli_values(run_cli([str(ramp_record), *options]))
        assert values["drift_uv"] == pytest.approx(-3.0, abs=1e-4)
        assert values["drift_leak_dbc"] == pytest.approx(leak_dbc(3e-6),
                                                         abs=0.01)
        assert values["floor_dbc"] == values["drift_leak_dbc"]
        assert values["iip2_bound"] == 1


@pytest.mark.parametrize("options, message", [
    (["--drift-span", "0.3e-6"], "does not fit before the window"),
    (["--drift-span", "0"], "drift_span must be a positive number"),
    (["--drift-span", "50.007e-9"], "not a whole number of grid steps"),
    (["--floor-guard", "2e6"], "floor_guard applies only"),
    (["--floor-offgrid", "1e6"], "puts every bin on the 1e+06 Hz floor grid"),
    (["--floor-min", "41e6", "--floor-max", "40e6"], "is above floor_max"),
])
def test_cli_refuses_bad_floor_options(base_record, options, message):
    assert_refused(run_cli([str(base_record), *options]), "twotone", message)
