# ----------------------------------------------------------------------------
# test_iq.py  I/Q pair figures read back from synthetic records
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

from analysis import iq  # noqa: E402
from analysis.iq import IRR_CAP_DB, MeasurementError  # noqa: E402
from records import assert_refused, write_wrdata  # noqa: E402

CASES = REPO / "tests" / "cases" / "iq"
COLUMNS = ("rf", "outip", "outin", "outqp", "outqn")
STEP = 1.0 / 8e9
RF = 904e6
LO = 900e6
SETTLE = 0.25e-6
WINDOW = 0.25e-6
SAMPLES = 4000
RF_VOLTS = 0.01
GAIN_I_DB = 15.0
FIGURES = ["gain_i_db", "gain_q_db", "gain_min_db", "gain_error_signed_db",
           "gain_error_db", "phase_i_deg", "phase_q_deg",
           "phase_departure_deg", "phase_error_deg", "irr_db", "irr_bound"]

# Output load of one channel at gain code 8, pole at 27 MHz
LOAD_SIEMENS = 1e-3
UNIT_SIEMENS = 0.0069 * LOAD_SIEMENS
LOAD_FARADS = LOAD_SIEMENS / (2 * math.pi * 27e6)


def make_record(path, gain_error_db=0.0, departure=0.0, rf=RF, lo=LO,
                samples=SAMPLES, q_volts=None):
    """One-tone record whose Q output sits ``departure`` degrees past a
    90 degree lead on the I output and ``gain_error_db`` above it.

    Both outputs carry an offset, a common mode and LO and RF feedthrough,
    and everything before SETTLE carries extra junk.
    """
    t = np.arange(samples) * STEP
    early = t < SETTLE - STEP / 2
    rf_phase = 0.4
    lo_phase = -1.1
    intermediate = rf - lo

    def tone(freq, amplitude, phase):
        return amplitude * np.cos(2 * np.pi * freq * t + phase)

    v_rf = (0.8 + tone(rf, RF_VOLTS, rf_phase) + tone(2 * lo, 0.02, 0.3)
            + np.where(early, 0.1 + tone(37e6, 0.05, 0.0), 0.0))
    i_volts = RF_VOLTS * 10 ** (GAIN_I_DB / 20)
    if q_volts is None:
        q_volts = i_volts * 10 ** (gain_error_db / 20)
    i_phase = rf_phase - lo_phase
    q_phase = i_phase + math.radians(90.0 + departure)
    feedthrough = (tone(lo, 0.05, 0.2) + tone(2 * lo, 0.01, 1.3)
                   + tone(3 * lo, 0.02, 2.9) + tone(rf, 1e-3, 0.7))
    junk = np.where(early, 0.2 + tone(13e6, 0.1, 0.5), 0.0)
    vd_i = 2e-3 + tone(intermediate, i_volts, i_phase) + feedthrough + junk
    vd_q = -1e-3 + tone(intermediate, q_volts, q_phase) + feedthrough - junk
    cm = 1.4 + tone(2 * lo, 0.03, 0.1)
    write_wrdata(path, {
        "time": t, "v(rf)": v_rf,
        "v(outip)": cm + vd_i / 2, "v(outin)": cm - vd_i / 2,
        "v(outqp)": cm + vd_q / 2, "v(outqn)": cm - vd_q / 2,
    })
    return path


def measure(path, rf=RF, lo=LO, settle=SETTLE, window=WINDOW):
    record = iq.read_record(path, COLUMNS)
    return iq.measure_iq(record, rf, lo, settle, window)


def reference_irr(gain_ratio, departure):
    cosine = math.cos(math.radians(departure))
    g = gain_ratio
    return 10 * math.log10((1 + 2 * g * cosine + g * g)
                           / (1 - 2 * g * cosine + g * g))


def load_impedance(code, freq):
    conductance = LOAD_SIEMENS + (code - 8) * UNIT_SIEMENS
    return 1 / (conductance + 2j * math.pi * freq * LOAD_FARADS)


def run_cli(args, cwd=REPO, env_extra=None):
    env = dict(os.environ)
    env["PYTHONPATH"] = str(REPO)
    env["OMP_NUM_THREADS"] = "1"
    env.pop("SIGNOFF_DIR", None)
    env.update(env_extra or {})
    return subprocess.run([sys.executable, "-m", "analysis.iq", *args],
                          cwd=cwd, env=env, capture_output=True, text=True,
                          timeout=60)


def cli_values(done):
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIGURES
    return {name: float(value)
            for name, value in (line.split(" = ") for line in lines)}


@pytest.fixture(scope="module")
def leading_record(tmp_path_factory):
    return make_record(tmp_path_factory.mktemp("leading") / "iqconv.dat")


@pytest.fixture(scope="module")
def lagging_record(tmp_path_factory):
    return make_record(tmp_path_factory.mktemp("lagging") / "iqconv.dat",
                       departure=180.0)


# ----------------------------------------------------------------------------
# Phasor and departure
# ----------------------------------------------------------------------------

def test_phasor_of_a_cosine_over_whole_periods():
    t = np.arange(2000) * STEP
    values = (0.3 + 0.02 * np.cos(2 * np.pi * 4e6 * t + 1.2)
              + 0.5 * np.cos(2 * np.pi * LO * t))
    got = iq.phasor(t, values, 4e6)
    assert abs(got - 0.02 * np.exp(1.2j)) < 1e-12


def test_leading_q_reads_zero(leading_record):
    got = measure(leading_record)
    assert list(got) == FIGURES
    assert got["phase_departure_deg"] == pytest.approx(0.0, abs=1e-6)
    assert got["phase_error_deg"] == pytest.approx(0.0, abs=1e-6)
    assert got["phase_q_deg"] - got["phase_i_deg"] == pytest.approx(
        90.0, abs=1e-6)
    assert got["gain_i_db"] == pytest.approx(GAIN_I_DB, abs=1e-6)
    assert got["gain_q_db"] == pytest.approx(GAIN_I_DB, abs=1e-6)
    assert got["gain_error_db"] == pytest.approx(0.0, abs=1e-6)


def test_lagging_q_reads_180(lagging_record):
    got = measure(lagging_record)
    assert 0.0 < got["phase_departure_deg"] <= 180.0
    assert got["phase_departure_deg"] == pytest.approx(180.0, abs=1e-6)
    assert got["phase_error_deg"] == pytest.approx(180.0, abs=1e-6)
    assert got["gain_error_db"] == pytest.approx(0.0, abs=1e-6)
    assert got["irr_db"] == -IRR_CAP_DB
    assert got["irr_bound"] == 1


def test_phase_against_absolute_time(leading_record):
    """The I output's phase at t = 0 is the RF phase less the LO phase."""
    got = measure(leading_record)
    assert got["phase_i_deg"] == pytest.approx(math.degrees(0.4 + 1.1),
                                               abs=1e-6)


@pytest.mark.parametrize("gain_error, departure", [
    (0.5, 2.0), (-0.5, -2.0), (0.5, -2.0), (-0.5, 2.0)])
def test_gain_and_phase_errors_read_back(tmp_path, gain_error, departure):
    got = measure(make_record(tmp_path / "r.dat", gain_error, departure))
    assert got["gain_i_db"] == pytest.approx(GAIN_I_DB, abs=1e-6)
    assert got["gain_q_db"] == pytest.approx(GAIN_I_DB + gain_error, abs=1e-6)
    assert got["gain_min_db"] == pytest.approx(
        GAIN_I_DB + min(gain_error, 0.0), abs=1e-6)
    assert got["gain_error_signed_db"] == pytest.approx(gain_error, abs=1e-6)
    assert got["gain_error_db"] == pytest.approx(0.5, abs=1e-6)
    assert got["phase_departure_deg"] == pytest.approx(departure, abs=1e-6)
    assert got["phase_error_deg"] == pytest.approx(2.0, abs=1e-6)
    irr = reference_irr(10 ** (gain_error / 20), departure)
    assert got["irr_db"] == pytest.approx(irr, abs=1e-6)
    assert got["irr_bound"] == 0


@pytest.mark.parametrize("departure", [-179.0, -90.0, 90.0, 179.0])
def test_any_departure_gives_figures(tmp_path, departure):
    got = measure(make_record(tmp_path / "r.dat", departure=departure))
    assert got["phase_departure_deg"] == pytest.approx(departure, abs=1e-6)
    assert got["phase_error_deg"] == pytest.approx(abs(departure), abs=1e-6)


@pytest.mark.parametrize("raw, wrapped", [
    (-179.0, -179.0), (181.0, -179.0), (270.0, -90.0), (-90.0, -90.0),
    (180.0, 180.0), (-180.0, 180.0), (540.0, 180.0), (-540.0, 180.0),
    (0.0, 0.0), (360.0, 0.0), (-360.0, 0.0), (179.5, 179.5),
])
def test_departure_wraps(raw, wrapped):
    assert iq.departure_deg(10.0, 10.0 + 90.0 + raw) == pytest.approx(
        wrapped, abs=1e-9)


@pytest.mark.parametrize("raw", [-180.0, 180.0, -180.0 + 1e-12,
                                 180.0 + 1e-12, -540.0 + 1e-12])
def test_departure_on_the_seam_is_180(raw):
    assert iq.departure_deg(0.0, 90.0 + raw) == 180.0


def test_departure_past_the_seam_is_negative():
    assert iq.departure_deg(0.0, 90.0 - 179.999) == pytest.approx(-179.999)


@pytest.mark.parametrize("phases", [(math.nan, 0.0), (0.0, math.inf),
                                    (None, 0.0)])
def test_departure_refuses_non_numbers(phases):
    with pytest.raises(MeasurementError, match="must be a number"):
        iq.departure_deg(*phases)


# ----------------------------------------------------------------------------
# Image rejection
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gain_error, departure, expected", [
    (0.05, 1.0, 40.7), (0.07, 1.0, 40.3), (0.10, 1.0, 39.6)])
def test_irr_known_values(gain_error, departure, expected):
    got = iq.irr_db(10 ** (gain_error / 20), departure)
    assert got == pytest.approx(expected, abs=0.05)
    assert got == pytest.approx(
        reference_irr(10 ** (gain_error / 20), departure), abs=1e-9)


def test_irr_is_even_in_both_errors():
    base = iq.irr_db(10 ** (0.05 / 20), 1.0)
    assert iq.irr_db(10 ** (-0.05 / 20), 1.0) == pytest.approx(base, abs=1e-9)
    assert iq.irr_db(10 ** (0.05 / 20), -1.0) == pytest.approx(base, abs=1e-9)


def test_perfect_pair_is_capped():
    assert iq.irr_db(1.0, 0.0) == IRR_CAP_DB
    assert iq.irr_db(1.0, 1e-12) == IRR_CAP_DB
    assert iq.irr_db(1.0, 180.0) == -IRR_CAP_DB
    assert iq.irr_db(1.0, 0.01) < IRR_CAP_DB


def test_perfect_record_is_a_bound(leading_record):
    got = measure(leading_record)
    assert got["irr_db"] == IRR_CAP_DB
    assert got["irr_bound"] == 1
    assert isinstance(got["irr_bound"], int)


@pytest.mark.parametrize("gain_ratio, departure", [
    (0.0, 1.0), (-1.0, 1.0), (math.nan, 1.0), (math.inf, 1.0),
    (1.0, math.nan)])
def test_irr_refuses_bad_inputs(gain_ratio, departure):
    with pytest.raises(MeasurementError, match="must be a"):
        iq.irr_db(gain_ratio, departure)


# ----------------------------------------------------------------------------
# Gain trim
# ----------------------------------------------------------------------------

def test_gain_code_at_the_judged_step():
    """0.209 dB of error: three DC steps leave it over 0.05 dB at 10 MHz,
    four 10 MHz steps leave it under."""
    error = 0.209
    step_dc = 0.06
    step_10m = 0.0528
    assert iq.gain_code(error, step_dc) == 8 + 3
    assert iq.gain_code(error, step_10m) == 8 + 4
    assert abs(error - 4 * step_10m) < 0.05
    assert abs(error - 3 * step_10m) > 0.05


def test_gain_code_from_the_load_impedance():
    """The RC load's 10 MHz step, not its DC step, gives the right code."""
    step_dc = iq.step_from_impedance(load_impedance(0, 0.0),
                                     load_impedance(15, 0.0))
    step_10m = iq.step_from_impedance(load_impedance(0, 10e6),
                                      load_impedance(15, 10e6))
    assert iq.gain_code(0.209, step_dc) == 11
    assert iq.gain_code(0.209, step_10m) == 12


@pytest.mark.parametrize("error, code", [
    (0.0, 8), (0.06, 9), (-0.06, 7), (0.029, 8), (0.031, 9), (-0.031, 7),
    (0.03, 9), (-0.03, 8)])
def test_gain_code_sign_and_rounding(error, code):
    """Halves round up, as the IIP2 code does."""
    assert iq.gain_code(error, 0.06) == code


@pytest.mark.parametrize("error, code", [
    (1.0, 15), (0.42, 15), (-1.0, 0), (-0.48, 0), (50.0, 15), (-50.0, 0)])
def test_gain_code_clips(error, code):
    assert iq.gain_code(error, 0.06) == code


def test_gain_code_other_range():
    assert iq.gain_code(0.3, 0.06, held=4, low=2, high=7) == 7
    assert iq.gain_code(-0.3, 0.06, held=4, low=2, high=7) == 2


@pytest.mark.parametrize("step", [0.0, -0.06, math.nan, math.inf, -math.inf,
                                  None, "0.06"])
def test_gain_code_refuses_bad_steps(step):
    with pytest.raises(MeasurementError, match="step_db must be a positive"):
        iq.gain_code(0.2, step)


@pytest.mark.parametrize("error", [math.nan, math.inf, None])
def test_gain_code_refuses_bad_errors(error):
    with pytest.raises(MeasurementError, match="error_db must be a number"):
        iq.gain_code(error, 0.06)


def test_gain_code_refuses_held_outside_range():
    with pytest.raises(MeasurementError, match="held code 16"):
        iq.gain_code(0.0, 0.06, held=16)


def test_step_from_impedance_of_an_rc_load():
    """A load pole at 27 MHz makes the 10 MHz step about 0.88 of the DC one."""
    step_dc = iq.step_from_impedance(load_impedance(0, 0.0),
                                     load_impedance(15, 0.0))
    step_10m = iq.step_from_impedance(load_impedance(0, 10e6),
                                      load_impedance(15, 10e6))
    conductances = [LOAD_SIEMENS + (code - 8) * UNIT_SIEMENS
                    for code in (0, 15)]
    assert step_dc == pytest.approx(
        20 * math.log10(conductances[1] / conductances[0]) / 15, rel=1e-12)
    assert step_dc == pytest.approx(0.06, abs=0.001)
    assert step_10m / step_dc == pytest.approx(1 / (1 + (10 / 27) ** 2),
                                               abs=0.002)
    assert step_10m / step_dc == pytest.approx(0.88, abs=0.005)


def test_step_from_impedance_counts_codes():
    assert iq.step_from_impedance(2.0, 1.0) == pytest.approx(
        20 * math.log10(2.0) / 15, rel=1e-12)
    assert iq.step_from_impedance(2.0, 1.0, codes=5) == pytest.approx(
        20 * math.log10(2.0) / 5, rel=1e-12)


@pytest.mark.parametrize("z0, z15, message", [
    (1000.0, 1100.0, "does not fall"),
    (1000.0, 1000.0, "does not fall"),
    (900 - 100j, 900 + 100j, "does not fall"),
    (0.0, 900.0, "z_code0 must be a finite, non-zero"),
    (1000.0, complex(math.nan, 0.0), "z_code15 must be a finite, non-zero"),
    (complex(math.inf, 1.0), 900.0, "z_code0 must be a finite, non-zero"),
    (None, 900.0, "z_code0 must be an impedance"),
])
def test_step_from_impedance_refuses(z0, z15, message):
    with pytest.raises(MeasurementError, match=message):
        iq.step_from_impedance(z0, z15)


# ----------------------------------------------------------------------------
# Refused records and requests
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("absent.dat", r"no such file"),
    ("garbled_line.dat", r":4: field 5 \('1.391O22229624e\+00'\) is not a"),
    ("missing_column.dat", r"no column named v\(outqn\) or outqn"),
])
def test_bad_inputs_are_refused(name, message):
    with pytest.raises(MeasurementError, match=message):
        measure(CASES / name)


@pytest.mark.parametrize("options, message", [
    ({"window": 0.2e-6}, r"holds 0\.800000 periods of the IF"),
    ({"window": 0.125e-6}, r"holds 0\.500000 periods of the IF"),
    ({"rf": 904.2e6, "lo": 900.2e6}, r"holds 226\.050000 periods of the RF"),
    ({"window": 0.25e-6 + STEP / 2}, r"window is not a whole number"),
    ({"settle": 0.3e-6}, r"truncated record"),
    ({"rf": 900e6, "lo": 904e6}, r"is not above lo"),
    ({"rf": 900e6, "lo": 900e6}, r"is not above lo"),
    ({"rf": 900e6 + 1e-3, "lo": 900e6}, r"shorter than one period of the IF"),
    ({"lo": math.nan}, r"lo must be a positive number"),
])
def test_bad_requests_are_refused(leading_record, options, message):
    with pytest.raises(MeasurementError, match=message):
        measure(leading_record, **options)


def test_rf_above_nyquist_is_refused(tmp_path):
    path = tmp_path / "coarse.dat"
    t = np.arange(400) * 1.25e-9
    write_wrdata(path, {"time": t, **{f"v({name})": np.cos(t * 1e8)
                                     for name in COLUMNS}})
    with pytest.raises(MeasurementError, match="RF at 904000000 Hz is above "
                                               "Nyquist"):
        measure(path)


def test_missing_q_tone_is_refused(tmp_path):
    path = make_record(tmp_path / "r.dat", q_volts=0.0)
    with pytest.raises(MeasurementError,
                       match=r"no IF tone at 4000000 Hz in v\(outqp\)"):
        measure(path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_cli_prints_the_figures(tmp_path):
    path = make_record(tmp_path / "iqconv.dat", 0.5, 2.0)
    values = cli_values(run_cli([
        "conv", str(path), "--rf", "904e6", "--lo", "900e6", "--settle",
        "0.25e-6", "--window", "0.25e-6"]))
    assert values["gain_error_signed_db"] == pytest.approx(0.5, abs=1e-6)
    assert values["phase_departure_deg"] == pytest.approx(2.0, abs=1e-5)
    assert values["irr_db"] == pytest.approx(
        reference_irr(10 ** (0.5 / 20), 2.0), abs=1e-4)
    assert values["irr_bound"] == 0


def test_cli_lagging_q_exits_cleanly(lagging_record):
    values = cli_values(run_cli(["conv", str(lagging_record)]))
    assert values["phase_departure_deg"] == 180.0
    assert values["irr_bound"] == 1


def test_cli_defaults_to_signoff_dir(leading_record):
    done = run_cli(["conv"],
                   env_extra={"SIGNOFF_DIR": str(leading_record.parent)})
    assert cli_values(done)["irr_db"] == IRR_CAP_DB
    done = run_cli(["conv"])
    assert_refused(done, "iq", "SIGNOFF_DIR is not set")


@pytest.mark.parametrize("args, message", [
    ([str(CASES / "absent.dat")], "no such file"),
    ([str(CASES / "garbled_line.dat")], "is not a number"),
    ([str(CASES / "missing_column.dat")], "no column named v(outqn)"),
    (["--window", "0.2e-6"], "periods of the IF"),
])
def test_cli_refuses_bad_inputs(leading_record, args, message):
    if args[0].startswith("--"):
        args = [str(leading_record), *args]
    done = run_cli(["conv", *args])
    assert_refused(done, "iq", message)
    assert done.returncode == 1
    assert len(done.stderr.splitlines()) == 1
