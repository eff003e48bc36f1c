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
           "iip3_bound", "im2_dbc", "im3_dbc", "floor_dbc", "offset_mv",
           "cm_v"]



def dbm(vpeak):
    return 10 * math.log10(vpeak ** 2 / 100 / 1e-3)


def make_record(path, f1=904e6, f2=905e6, a1=0.01, a2=0.01,
                gain1_db=15.0, gain2_db=15.0, im2_dbc=-80.0,
                im3_2f1_dbc=-70.0, im3_2f2_dbc=-70.0, floor_dbc=-130.0,
                offset=2e-3, cm=1.4, samples=START + COUNT, vd_extra=None,
                step=STEP):
    """Two-tone record with products placed relative to P_fund.

    vd holds the two downconverted tones (gain1 on f1, gain2 on f2), IM2 at
    |f2 - f1|, IM3 at |2 f1 - f2 - flo| and |2 f2 - f1 - flo|, a DC offset,
    LO and RF feedthrough, second-order junk at product bins below 30 MHz,
    junk at 45 MHz above the floor range, and junk at the product-free bins
    2, 7, 11 and 17 MHz whose largest is floor_dbc.
    """
    t = np.arange(samples) * step
    rng = np.random.default_rng(7)

    def tone(freq, amplitude):
        return amplitude * np.cos(2 * np.pi * freq * t + rng.uniform(0, 6.3))

    rf = 0.8 + tone(f1, a1) + tone(f2, a2) + tone(2 * FLO, 0.02)
    o1 = a1 * 10 ** (gain1_db / 20)
    o2 = a2 * 10 ** (gain2_db / 20)
    ref = math.sqrt(o1 * o2)

    def level(dbc):
        return ref * 10 ** (dbc / 20)

    vd = (offset + tone(abs(f1 - FLO), o1) + tone(abs(f2 - FLO), o2)
          + tone(abs(f2 - f1), level(im2_dbc))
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
    def extra(t):
        return np.where(t < SETTLE - STEP / 2, 0.5, 0.0)

    path = make_record(tmp_path / "r.dat", vd_extra=extra)
    got = measure(path)
    assert got["offset_mv"] == pytest.approx(2.0, abs=1e-5)
    assert got["floor_dbc"] == pytest.approx(-130.0, abs=0.1)
    assert got["iip2_dbm"] == pytest.approx(dbm(0.01) + 80.0, abs=0.1)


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
