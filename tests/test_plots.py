# ----------------------------------------------------------------------------
# test_plots.py  Datasheet plots from synthetic run outputs
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(REPO / "doc"))

import plots  # noqa: E402
from analysis import twotone  # noqa: E402
from records import assert_refused, write_wrdata  # noqa: E402

SCRIPT = REPO / "doc" / "plots.py"
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"
STEP = 1.0 / 720e6
SETTLE = 0.25e-6
WINDOW = 1e-6
HEADER = "code,model_iip2_dbm,transistor_iip2_dbm,transistor_bound\n"


def run_cli(*args):
    env = dict(os.environ)
    env["OMP_NUM_THREADS"] = "1"
    env["MPLBACKEND"] = "Agg"
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          cwd=REPO, env=env, capture_output=True, text=True,
                          timeout=120)


def assert_png(done, out):
    assert done.returncode == 0, done.stderr
    assert 0 < out.stat().st_size < 80_000
    assert out.read_bytes()[:8] == PNG_MAGIC


def assert_failed(done, out, message):
    assert_refused(done, "plots", message)
    assert len(done.stderr.strip().splitlines()) == 1
    assert not out.exists()


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def make_record(path, samples=900):
    """Two IF tones (4 MHz at 20 mV, 5 MHz at 40 mV) with IM2 at -60 dBc and
    IM3 at -70 and -75 dBc against the 5 MHz tone.

    A common-mode 1 MHz tone and a start-up burst before settle are added,
    so that a single-ended or unwindowed reading gives the wrong IM2.
    """
    t = np.arange(samples) * STEP
    carrier = 0.04

    def tone(freq, amplitude, phase):
        return amplitude * np.cos(2 * np.pi * freq * t + phase)

    vd = (tone(4e6, 0.02, 0.3) + tone(5e6, carrier, 1.1)
          + tone(1e6, carrier * 10 ** (-60 / 20), 2.0)
          + tone(3e6, carrier * 10 ** (-70 / 20), 0.7)
          + tone(6e6, carrier * 10 ** (-75 / 20), 2.9)
          + np.where(np.arange(samples) < SETTLE / STEP - 0.5,
                     tone(1e6, 0.01, 0.0), 0.0))
    cm = 1.4 + tone(1e6, 5e-3, 0.5)
    write_wrdata(path, {"time": t, "v(rf)": 0.8 + tone(904e6, 0.01, 0.0),
                        "v(outp)": cm + vd / 2, "v(outn)": cm - vd / 2})
    return path


def test_dbc_of_known_tones(tmp_path):
    record = twotone.read_record(make_record(tmp_path / "r.dat"),
                                 ("rf", "outp", "outn"))
    freqs, dbc = plots.spectrum_dbc(record, SETTLE, WINDOW)
    assert freqs[0] == pytest.approx(1e6)
    assert freqs[-1] == pytest.approx(40e6)
    assert len(freqs) == 40

    level = dict(zip(np.round(freqs / 1e6).astype(int), dbc))
    assert level[1] == pytest.approx(-60.0, abs=0.1)
    assert level[3] == pytest.approx(-70.0, abs=0.1)
    assert level[4] == pytest.approx(20 * math.log10(0.5), abs=0.1)
    assert level[5] == pytest.approx(0.0, abs=0.1)
    assert level[6] == pytest.approx(-75.0, abs=0.1)
    assert level[20] < -150


def test_carrier_off_the_bin_grid_is_refused(tmp_path):
    record = twotone.read_record(make_record(tmp_path / "r.dat", 1200),
                                 ("rf", "outp", "outn"))
    with pytest.raises(twotone.MeasurementError, match="not on a bin"):
        plots.spectrum_dbc(record, SETTLE, 0.4e-6)


def test_spectrum_png(tmp_path):
    out = tmp_path / "spectrum.png"
    done = run_cli("spectrum", make_record(tmp_path / "r.dat"), out)
    assert_png(done, out)


def test_spectrum_missing_column(tmp_path):
    path = tmp_path / "r.dat"
    t = np.arange(900) * STEP
    write_wrdata(path, {"time": t, "v(rf)": t * 0, "v(outp)": t * 0})
    out = tmp_path / "spectrum.png"
    assert_failed(run_cli("spectrum", path, out), out,
                  "no column named v(outn)")


def test_spectrum_short_record(tmp_path):
    out = tmp_path / "spectrum.png"
    done = run_cli("spectrum", make_record(tmp_path / "r.dat", 600), out)
    assert_failed(done, out, "truncated record")


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

def trim_rows(codes=range(32)):
    rows = []
    for code in codes:
        model = 70.0 - 1.5 * abs(code - 17)
        if code in (0, 31):
            rows.append(f"{code},{model:.2f},{model - 2:.2f},0")
        elif code == 17:
            rows.append(f"{code},{model:.2f},62.0,1")
        else:
            rows.append(f"{code},{model:.2f},,")
    return rows


def write_trim(path, rows, header=HEADER):
    path.write_text(header + "".join(row + "\n" for row in rows))
    return path


def test_trim_with_partly_empty_transistor_columns(tmp_path):
    rows = trim_rows()
    path = write_trim(tmp_path / "trim.csv", rows[::-1])
    codes, model, transistor, bound = plots.read_trim(path)
    assert list(codes) == list(range(32))
    assert model[17] == 70.0 and model[0] == 44.5
    assert np.flatnonzero(np.isfinite(transistor)).tolist() == [0, 17, 31]
    assert transistor[31] == pytest.approx(47.0)
    assert np.flatnonzero(bound).tolist() == [17]

    out = tmp_path / "trim.png"
    assert_png(run_cli("trim", path, out), out)


def test_trim_missing_column(tmp_path):
    header = "code,model_iip2_dbm,transistor_iip2_dbm\n"
    rows = [row.rsplit(",", 1)[0] for row in trim_rows()]
    path = write_trim(tmp_path / "trim.csv", rows, header)
    out = tmp_path / "trim.png"
    assert_failed(run_cli("trim", path, out), out,
                  "no column named transistor_bound")


@pytest.mark.parametrize("rows, message", [
    ([], "no data lines"),
    (trim_rows(range(1, 32)), "missing 0"),
    (trim_rows(range(1, 33)), "outside 0 .. 31"),
    (trim_rows() + trim_rows([5]), "code 5 appears twice"),
    (trim_rows()[:9] + ["9,6O.5,,"] + trim_rows()[10:], "is not a number"),
    (trim_rows()[:9] + ["9,,,"] + trim_rows()[10:], "is not a number"),
    (trim_rows()[:9] + ["9,60.5,,1"] + trim_rows()[10:],
     "transistor_iip2_dbm is empty"),
])
def test_trim_refused(tmp_path, rows, message):
    path = write_trim(tmp_path / "trim.csv", rows)
    out = tmp_path / "trim.png"
    assert_failed(run_cli("trim", path, out), out, message)


def test_trim_empty_file(tmp_path):
    path = tmp_path / "trim.csv"
    path.write_text("")
    out = tmp_path / "trim.png"
    assert_failed(run_cli("trim", path, out), out, "empty file")


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def write_corners(folder, figures):
    for corner, lines in figures.items():
        (folder / corner).mkdir(parents=True)
        (folder / corner / "post.log").write_text(
            "Circuit: twotone\n" + "".join(line + "\n" for line in lines))
    return folder


GOOD = {
    "fast": ["iip3_dbm = 2.0", "gain_db = 13.1"],
    "slow": ["gain_db = 9.0", "iip3_dbm = -1.2", "gain_db = 11.0"],
    "tt":   ["iip3_dbm = 4.5", "gain_db = 15.2"],
}


def test_corners_in_any_order(tmp_path):
    folder = write_corners(tmp_path / "twotone", GOOD)
    values = plots.read_corners(folder)
    assert list(values) == ["tt", "slow", "fast"]
    assert values["tt"] == {"gain_db": 15.2, "iip3_dbm": 4.5}
    assert values["slow"] == {"gain_db": 11.0, "iip3_dbm": -1.2}
    assert values["fast"] == {"gain_db": 13.1, "iip3_dbm": 2.0}

    out = tmp_path / "corners.png"
    assert_png(run_cli("corners", folder, out), out)


@pytest.mark.parametrize("change, message", [
    ({"slow": None}, "no folder for corner slow"),
    ({"tt": ["gain_db = 15.2"]}, "no line iip3_dbm"),
    ({"fast": ["iip3_dbm = 2.0", "gain_db = 1e.1"]}, "is not a number"),
    ({"fast": ["iip3_dbm = 2.0", "gain_db = 13.1", "gain_db = nan"]},
     "not a finite number"),
])
def test_corners_refused(tmp_path, change, message):
    figures = dict(GOOD, **change)
    figures = {corner: lines for corner, lines in figures.items() if lines}
    folder = write_corners(tmp_path / "twotone", figures)
    out = tmp_path / "corners.png"
    assert_failed(run_cli("corners", folder, out), out, message)


# ----------------------------------------------------------------------------
# Histogram
# ----------------------------------------------------------------------------

TRIM_RUN = REPO / "tests" / "cases" / "trim_samples"
TRIM_LOGS = REPO / "tests" / "cases" / "trim_logs"


def test_hist_of_known_samples(tmp_path):
    iip2, bound = plots.read_hist(TRIM_RUN)
    assert iip2.tolist() == [61.2, 42.3, 58.0]
    assert bound.tolist() == [False, False, True]

    out = tmp_path / "hist.png"
    assert_png(run_cli("hist", TRIM_RUN, out), out)


@pytest.mark.parametrize("name, message", [
    ("missing_figure.log", "no offset_after_mv"),
    ("unparsed_value.log", "is not a number"),
])
def test_hist_refused(tmp_path, name, message):
    folder = tmp_path / "run" / "spec" / "trim"
    (folder / "tt_sample_1").mkdir(parents=True)
    (folder / "tt_sample_2").mkdir()
    (folder / "tt_sample_1" / "command.log").write_text(
        (TRIM_RUN / "spec/trim/tt_sample_1/command.log").read_text())
    (folder / "tt_sample_2" / "command.log").write_text(
        (TRIM_LOGS / name).read_text())
    out = tmp_path / "hist.png"
    assert_failed(run_cli("hist", tmp_path / "run", out), out, message)


@pytest.mark.parametrize("command", ["trim", "spectrum", "corners", "hist"])
def test_missing_input(tmp_path, command):
    out = tmp_path / "plot.png"
    assert_failed(run_cli(command, tmp_path / "absent", out), out, "no such")
