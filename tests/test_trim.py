# ----------------------------------------------------------------------------
# test_trim.py  Trim line and trim run summaries
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from analysis import trimline, trimsummary  # noqa: E402
from analysis.twotone import MeasurementError  # noqa: E402
from records import assert_refused  # noqa: E402

CASES = REPO / "tests" / "cases"
RECORD = CASES / "trim_record"
SAMPLES = CASES / "trim_samples"
LOGS = CASES / "trim_logs"


def line(code, best=20.4, slope=3 + 4j, offset=-4 + 3j):
    """Phasor on a line whose least magnitude (|offset|) lies at ``best``."""
    return slope * (code - best) + offset


def run_cli(*args):
    env = dict(os.environ, PYTHONPATH=str(REPO))
    return subprocess.run([sys.executable, "-m", "analysis.trimsummary", *map(str, args)],
                          cwd=REPO, env=env, capture_output=True, text=True, timeout=60)


def run_folder(tmp_path, logs):
    """A run folder holding the given command.log files, one a sample."""
    for sample, log in enumerate(logs, start=1):
        folder = tmp_path / "run" / "spec" / "trim" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        shutil.copy(log, folder / "command.log")
    return tmp_path / "run"


# ----------------------------------------------------------------------------
# Trim line
# ----------------------------------------------------------------------------

def test_known_line():
    best = trimline.line_best_code(16, line(16), 23, line(23))
    assert best == pytest.approx(20.4, abs=1e-9)
    assert trimline.nearest_code(best) == 20


def test_both_orders():
    assert trimline.line_best_code(23, line(23), 16, line(16)) == pytest.approx(20.4, abs=1e-9)


def test_conjugate_phasors_give_the_same_code():
    best = trimline.line_best_code(16, line(16).conjugate(), 17, line(17).conjugate())
    assert best == pytest.approx(20.4, abs=1e-9)


@pytest.mark.parametrize("best, nearest", [(-3.0, 0), (40.6, 31)])
def test_least_point_outside_the_codes(best, nearest):
    # The real code is returned as it is, and only the nearest code is clipped
    found = trimline.line_best_code(16, line(16, best), 19, line(19, best))
    assert found == pytest.approx(best, abs=1e-9)
    assert trimline.nearest_code(found) == nearest


def test_numpy_codes():
    best = trimline.line_best_code(np.int64(16), line(16), np.int64(23), line(23))
    assert best == pytest.approx(20.4, abs=1e-9)


def test_halves_round_up():
    assert trimline.nearest_code(14.5) == 15
    assert trimline.nearest_code(14.49) == 14


@pytest.mark.parametrize("code_a, code_b, message", [
    (16, 16, "needs two codes"),
    (None, 19, "first code"),
    (16, None, "second code"),
])
def test_missing_or_equal_code(code_a, code_b, message):
    with pytest.raises(MeasurementError, match=message):
        trimline.line_best_code(code_a, line(16), code_b, line(19))


def test_equal_phasors():
    with pytest.raises(MeasurementError, match="equal IM2 phasors"):
        trimline.line_best_code(16, 2 + 1j, 19, 2 + 1j)


def test_missing_phasor():
    with pytest.raises(MeasurementError, match="IM2 phasor"):
        trimline.line_best_code(16, None, 19, 2 + 1j)


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def test_record_logs():
    samples = trimsummary.read_record_run(RECORD)
    assert list(samples) == [1, 2]
    assert samples[1]["code"] == 19 and samples[1]["line_code"] == 19
    assert samples[2]["iip2_line_code_dbm"] == pytest.approx(57.9)
    assert samples[2]["iip2_line_code_bound"] == 1
    assert samples[1]["offset_after_mv"] == pytest.approx(-0.412)


@pytest.mark.parametrize("name, message", [
    ("missing_figure.log", "no offset_after_mv"),
    ("unparsed_value.log", "'6l.2' is not a number"),
    ("nan_value.log", "not a finite number"),
    ("unparsed_line.log", "unparsed line"),
    ("fractional_code.log", "not a whole number"),
])
def test_bad_log(name, message):
    with pytest.raises(trimsummary.SummaryError, match=message):
        trimsummary.read_log(LOGS / name, trimsummary.CI_FIGURES)


def test_record_without_line_code_run(tmp_path):
    folder = run_folder(tmp_path, [LOGS / "no_line_code_run.log"])
    with pytest.raises(trimsummary.SummaryError, match="no iip2_line_code_dbm"):
        trimsummary.read_record_run(folder)


def test_ci_log_is_not_a_record():
    with pytest.raises(trimsummary.SummaryError, match="no code_search"):
        trimsummary.read_record_run(SAMPLES)


@pytest.mark.parametrize("make, message", [
    (lambda root: root, "no spec/trim folder"),
    (lambda root: (root / "spec" / "trim").mkdir(parents=True) or root, "no sample folders"),
])
def test_bad_run_folder(tmp_path, make, message):
    folder = make(tmp_path)
    with pytest.raises(trimsummary.SummaryError, match=message):
        trimsummary.read_run(folder)


# ----------------------------------------------------------------------------
# Summaries
# ----------------------------------------------------------------------------

def test_samples_summary(tmp_path):
    out = tmp_path / "trim30.md"
    done = run_cli("samples", SAMPLES, out, "--command", "make trim30")
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    head = text.splitlines()[:4]
    assert head[0].startswith("# Trim of 3 mismatch samples")
    assert "Generated by `make trim30`" in head[2]
    assert f"`{SAMPLES}`" in head[2] and "at commit" in head[2] and "tree" in head[2]

    assert "| minimum IIP2 (dBm) | 42.3 |" in text
    assert "| median IIP2 (dBm) | 58.0 |" in text
    assert "| maximum IIP2 (dBm) | 61.2 |" in text
    assert "| samples at 45 dBm or more | 2 of 3 |" in text
    assert "| samples at 55 dBm or more | 2 of 3 |" in text
    assert "| minimum DC offset after trim (mV) | 0.08 |" in text
    assert "| median DC offset after trim (mV) | 0.41 |" in text
    assert "| maximum DC offset after trim (mV) | 2.35 |" in text
    assert "| 11 | 1 |" in text and "| 19 | 2 |" in text
    assert "Misses under 45 dBm: sample 2 (42.3 dBm)." in text
    assert "| 2 | 11 | 42.3 |" in text and text.count("| miss |") == 1
    assert "| 3 | 19 | ≥ 58.0 |" in text


def test_record_summary(tmp_path):
    out = tmp_path / "trim_record.md"
    done = run_cli("record", RECORD, out, "--command", "make trim-record")
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "Generated by `make trim-record`" in text.splitlines()[2]
    assert "| 1 | 19 | 20 | 61.2 | 44.8 | 6.71 | -0.41 | 25.10, 3.70 | 1.31, -0.84 | 19.27 | 19 | same code |  | 1 |" in text
    assert "| 2 | 16 | 15 | 52.4 | 52.4 |" in text and "| 14.72 | 15 | ≥ 57.9 | -5.5 | 1 |" in text
    assert "differs from the model's code on 1 of 2 samples" in text
    assert "on 0 of those 1" in text


def test_summary_refuses_a_bad_log(tmp_path):
    folder = run_folder(tmp_path, [SAMPLES / "spec/trim/tt_sample_1/command.log", LOGS / "unparsed_value.log"])
    out = tmp_path / "trim30.md"
    done = run_cli("samples", folder, out, "--command", "make trim30")
    assert_refused(done, "trimsummary", "is not a number")
    assert not out.exists()


def test_summary_refuses_a_missing_folder(tmp_path):
    out = tmp_path / "trim30.md"
    done = run_cli("samples", tmp_path / "absent", out, "--command", "make trim30")
    assert_refused(done, "trimsummary", "no such folder")
    assert not out.exists()


def test_record_summary_slopes(tmp_path):
    logs = []
    for sample, (transistor, model) in enumerate(((7.74, 9.03), (8.20, 7.38)), start=1):
        text = (RECORD / "spec" / "trim" / f"tt_sample_{sample}" / "command.log").read_text()
        log = tmp_path / f"sample_{sample}.log"
        log.write_text(text + f"line_slope_uv = {transistor}\nmodel_line_slope_uv = {model}\n"
                       f"slope_ratio = {model / transistor}\n")
        logs.append(log)
    out = tmp_path / "trim_record.md"
    done = run_cli("record", run_folder(tmp_path, logs), out, "--command", "make trim-record")
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "| 1 | 7.74 | 9.03 | 1.167 |" in text
    assert "| 2 | 8.20 | 7.38 | 0.900 |" in text


def test_record_summary_refuses_partial_slopes(tmp_path):
    text = (RECORD / "spec" / "trim" / "tt_sample_1" / "command.log").read_text()
    log = tmp_path / "sample_1.log"
    log.write_text(text + "line_slope_uv = 7.74\n")
    out = tmp_path / "trim_record.md"
    done = run_cli("record", run_folder(tmp_path, [log, RECORD / "spec/trim/tt_sample_2/command.log"]), out,
                   "--command", "make trim-record")
    assert_refused(done, "trimsummary", "only some samples print the line slopes")
    assert not out.exists()


def test_fitted_slope_of_a_known_line():
    phasors = {code: complex(2.0 * (code - 20), -1.5 * (code - 20) + 3.0) for code in (16, 18, 21, 24)}
    assert trimline.fitted_slope(phasors) == pytest.approx(2.5, rel=1e-12)


def test_fitted_slope_averages_a_bent_line():
    # Two codes either side of 20 bent up by 1 uV, the fit keeps the slope
    phasors = {18: -4.0 + 1j, 19: -2.0, 21: 2.0, 22: 4.0 + 1j}
    assert trimline.fitted_slope(phasors) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("phasors, message", [
    ({16: 1.0, 21: 2.0}, "three codes or more"),
    ({16: 1.0, 18: complex("nan"), 21: 2.0}, "at code 18"),
])
def test_fitted_slope_refusals(phasors, message):
    with pytest.raises(MeasurementError, match=message):
        trimline.fitted_slope(phasors)


IQ_RUN = CASES / "iq_trim"


def test_iq_summary(tmp_path):
    out = tmp_path / "iq_trim.md"
    done = run_cli("iq", IQ_RUN, out, "--command", "make iq-trim")
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert text.startswith("# IIP2 trim of both I/Q channels, 2 mismatch samples at tt")
    assert "Generated by `make iq-trim`" in text.splitlines()[2]
    assert "| 1 | I | 7 | 21 | ≥ 63.7 | 70.2 | 45.0 | -0.45 | 15.60 | 12.50 | 2.0 | 1 |" in text
    assert "| 1 | Q | 7 | 12 | 44.2 | 66.0 | 50.3 | -0.61 | 15.50 | -3.25 | -4.0 | 1 |" in text
    assert "| 2 | Q | 8 | 16 | 52.0 | 61.0 | 61.0 | -0.50 | 15.65 | 0.50 | 0.5 | 0 |" in text
    assert "| 1 | I | ≥ 55.1 | 20.5 | 60.2 | 3.1 | ≥ 63.7 | 2.0 |" in text
    assert "| 2 | Q | ≥ 45.0 | 12.0 | 50.0 | 1.5 | 52.0 | 0.5 |" in text
    assert "runs from 44.2 to 63.7 dBm, median 55.0 dBm" in text
    assert "Misses under 45 dBm: sample 1 Q (44.2 dBm)." in text
    assert "| 1 | 7 | 21 | 12 | -0.100 |" in text and "| 2 | 8 | 10 | 16 | -0.050 |" in text


def test_iq_summary_refuses_a_log_without_a_channel(tmp_path):
    folder = tmp_path / "run" / "spec" / "iqiip2" / "tt_sample_1"
    folder.mkdir(parents=True)
    lines = (IQ_RUN / "spec/iqiip2/tt_sample_1/command.log").read_text().splitlines()
    (folder / "command.log").write_text("\n".join(line for line in lines if not line.startswith("q_")) + "\n")
    done = run_cli("iq", tmp_path / "run", tmp_path / "iq_trim.md", "--command", "make iq-trim")
    assert done.returncode == 1
    assert "no q_code" in done.stderr and not (tmp_path / "iq_trim.md").exists()


def test_iq_summary_refuses_a_bound_flag_that_is_not_0_or_1(tmp_path):
    folder = tmp_path / "run" / "spec" / "iqiip2" / "tt_sample_1"
    folder.mkdir(parents=True)
    text = (IQ_RUN / "spec/iqiip2/tt_sample_1/command.log").read_text()
    (folder / "command.log").write_text(text.replace("q_iip2_bound = 0", "q_iip2_bound = 2"))
    done = run_cli("iq", tmp_path / "run", tmp_path / "iq_trim.md", "--command", "make iq-trim")
    assert done.returncode == 1 and "q_iip2_bound = 2 is not 0 or 1" in done.stderr


def searched_logs(tmp_path, searches):
    """The three sample logs, each with a transistor search's code and crossing where one is given."""
    logs = []
    for sample, search in enumerate(searches, start=1):
        text = (SAMPLES / "spec" / "trim" / f"tt_sample_{sample}" / "command.log").read_text()
        if search is not None:
            code, crossing = search
            text += f"code_search = {code}\ncode_crossing = {crossing}\n"
        log = tmp_path / f"sample_{sample}.log"
        log.write_text(text)
        logs.append(log)
    return run_folder(tmp_path, logs)


def test_samples_summary_counts_sixty_dbm(tmp_path):
    out = tmp_path / "trim30.md"
    done = run_cli("samples", SAMPLES, out, "--command", "make trim30")
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "| samples at 60 dBm or more | 1 of 3 |" in text
    assert "code_search" not in text


def test_samples_summary_sets_the_model_code_against_the_search(tmp_path):
    # Model codes 19, 11 and 19; searches 20, 11 and 17
    folder = searched_logs(tmp_path, [(20, 20.31), (11, 10.9), (17, 17.2)])
    out = tmp_path / "trim30.md"
    done = run_cli("samples", folder, out, "--command", "make trim30")
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "| -1 | 1 |" in text and "| 0 | 1 |" in text and "| 2 | 1 |" in text
    assert "equals the search's on 1 of 3 samples and is within one code of it on 2 of 3" in text
    assert "| 1 | 19 | 20 | 20.31 | 61.2 |" in text
    assert "| 3 | 19 | 17 | 17.20 | ≥ 58.0 |" in text


def test_samples_summary_refuses_a_search_on_some_samples_only(tmp_path):
    folder = searched_logs(tmp_path, [(20, 20.31), None, (17, 17.2)])
    out = tmp_path / "trim30.md"
    done = run_cli("samples", folder, out, "--command", "make trim30")
    assert_refused(done, "trimsummary", "no code_search where the other samples have one, on sample 2")
    assert not out.exists()
