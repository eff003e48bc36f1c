# ----------------------------------------------------------------------------
# test_search.py  Trim-search imbalance and code choice
# ----------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from analysis import search, twotone  # noqa: E402
from analysis.twotone import MeasurementError  # noqa: E402
from records import BAD_INPUTS, assert_refused, write_wrdata  # noqa: E402

CASES = REPO / "tests" / "cases"
STEP = 1.0 / 72e9
TONE = 10e6
FLO = 900e6
SETTLE = 0.1e-6
WINDOW = 0.1e-6



def make_record(path, imbalance, cm_amplitude=0.02, quadrature=0.003,
                phase=0.7):
    """Outputs whose differential tone is imbalance * the common-mode tone.

    A quadrature differential part, LO feedthrough, its second harmonic in
    common mode, a DC offset and a first-order settling tail (decayed before
    the window) are added; none of them may move the figure.
    """
    t = np.arange(round((SETTLE + WINDOW) / STEP) + 3) * STEP
    arg = 2 * np.pi * TONE * t + phase
    vc = (1.4 + cm_amplitude * np.cos(arg)
          + 0.01 * np.cos(2 * np.pi * 2 * FLO * t)
          + 0.2 * np.exp(-t / 5e-9))
    vd = (imbalance * cm_amplitude * np.cos(arg)
          + quadrature * cm_amplitude * np.sin(arg)
          + 0.03 * np.cos(2 * np.pi * FLO * t + 0.4) + 1.5e-3)
    write_wrdata(path, {"time": t, "v(rf)": 0.8 + 0.01 * np.cos(arg),
                        "v(outp)": vc + vd / 2, "v(outn)": vc - vd / 2})
    return path


def measure(path):
    record = twotone.read_record(path, ("outp", "outn"))
    return search.measure_imbalance(record, TONE, SETTLE, WINDOW)


def run_cli(args):
    env = dict(os.environ, PYTHONPATH=str(REPO), OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "analysis.search", *args],
                          cwd=REPO, env=env, capture_output=True, text=True,
                          timeout=60)


@pytest.mark.parametrize("imbalance", [0.005, -0.005])
def test_known_imbalance(tmp_path, imbalance):
    got = measure(make_record(tmp_path / "s.dat", imbalance))
    assert list(got) == ["imbalance", "cm_mv"]
    assert got["imbalance"] == pytest.approx(imbalance, rel=1e-3)
    assert got["cm_mv"] == pytest.approx(20.0, rel=1e-6)


def test_quadrature_part_does_not_count(tmp_path):
    got = measure(make_record(tmp_path / "s.dat", 0.0, quadrature=0.05))
    assert abs(got["imbalance"]) < 1e-7


def test_zero_common_mode_tone_is_refused(tmp_path):
    path = make_record(tmp_path / "s.dat", 0.005, cm_amplitude=0.0)
    with pytest.raises(MeasurementError, match="no tone"):
        measure(path)


@pytest.mark.parametrize("imbalance, sign", [(0.005, 1), (-0.005, -1)])
def test_cli_prints_signed_imbalance(tmp_path, imbalance, sign):
    path = make_record(tmp_path / "s.dat", imbalance)
    done = run_cli([str(path), "--tone", "10e6", "--settle", "0.1e-6",
                    "--window", "0.1e-6"])
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["imbalance", "cm_mv"]
    value = float(lines[0].split(" = ")[1])
    assert np.sign(value) == sign
    assert abs(value) == pytest.approx(0.005, rel=1e-3)


@pytest.mark.parametrize("name, message", BAD_INPUTS)
def test_cli_refuses_bad_inputs(name, message):
    assert_refused(run_cli([str(CASES / name)]), "search", message)


def test_cli_refuses_flat_common_mode(tmp_path):
    path = make_record(tmp_path / "s.dat", 0.005, cm_amplitude=0.0)
    done = run_cli([str(path)])
    assert done.returncode != 0
    assert done.stdout == ""
    assert "no tone" in done.stderr


@pytest.mark.parametrize("imb_lo, imb_hi", [(0.01, -0.0055), (-0.01, 0.0055)])
def test_zero_crossing_both_orders(imb_lo, imb_hi):
    assert search.zero_crossing_code(imb_lo, imb_hi) == pytest.approx(20.0)
    assert search.choose_code(imb_lo, imb_hi) == 20


def test_zero_crossing_on_other_codes():
    assert search.zero_crossing_code(-3.0, 1.0, 8, 16) == pytest.approx(14.0)
    assert search.zero_crossing_code(1.0, -3.0, 8, 16) == pytest.approx(10.0)
    assert search.zero_crossing_code(2.0, 1.0, 8, 16) == pytest.approx(24.0)


@pytest.mark.parametrize("imb_lo, imb_hi, code", [
    (0.01, 0.002, 31),
    (0.002, 0.01, 0),
    (-0.002, -0.01, 0),
    (-0.01, -0.002, 31),
    (31.0, -31.0, 16),
    (25.0, -37.0, 13),
])
def test_choose_code_rounds_and_clips(imb_lo, imb_hi, code):
    assert search.choose_code(imb_lo, imb_hi) == code


def test_equal_imbalances_raise():
    with pytest.raises(ValueError, match="equal imbalance"):
        search.zero_crossing_code(0.004, 0.004)
    with pytest.raises(ValueError):
        search.choose_code(-0.002, -0.002)
