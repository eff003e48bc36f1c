# ----------------------------------------------------------------------------
# test_model_fit.py  Model parameter fits and code choice
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from analysis.model_fit import (  # noqa: E402
    FitError, cubic_coefficient, fit_polynomial, fit_switching, harmonics,
    drain_gain, load_conductance, load_parameters, pair_im2, solve_offset, tail_tau,
    tone_phasors, waveform,
)
from benches.modelruns import band_worst, best_code  # noqa: E402
from benches.runs import BenchError  # noqa: E402

LO = 900e6


# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

def loads_from_bits(base_p, base_n, bits_p, bits_n):
    """Measured conductances at the load codes, built from known parts."""
    codes = (0, 31, 1, 2, 4, 8, 16, 30, 29, 27, 23, 15)
    loads = {"p": {}, "n": {}}
    for code in codes:
        loads["p"][code] = base_p + sum(bits_p[b] for b in range(5) if (code >> b) & 1)
        loads["n"][code] = base_n + sum(bits_n[b] for b in range(5) if not (code >> b) & 1)
    return loads


def test_load_bits_recovered():
    bits_p = [3.1e-6, 6.3e-6, 13.0e-6, 26.9e-6, 54.2e-6]
    bits_n = [3.5e-6, 6.6e-6, 13.6e-6, 27.4e-6, 53.1e-6]
    params = load_parameters(loads_from_bits(1.01e-3, 0.99e-3, bits_p, bits_n))
    assert params["gload_p"] == pytest.approx(1.01e-3)
    assert params["gload_n"] == pytest.approx(0.99e-3)
    for bit in range(5):
        assert params[f"gbit{bit}_p"] == pytest.approx(bits_p[bit])
        assert params[f"gbit{bit}_n"] == pytest.approx(bits_n[bit])


def test_load_conductance_follows_complementary_code():
    bits = [1e-6, 2e-6, 4e-6, 8e-6, 16e-6]
    params = load_parameters(loads_from_bits(1e-3, 1e-3, bits, bits))
    assert load_conductance(params, "p", 5) == pytest.approx(1e-3 + 5e-6)
    assert load_conductance(params, "n", 5) == pytest.approx(1e-3 + 26e-6)
    assert load_conductance(params, "p", 26) == pytest.approx(load_conductance(params, "n", 5))


def test_load_bit_that_lowers_conductance_is_refused():
    loads = loads_from_bits(1e-3, 1e-3, [1e-6] * 5, [1e-6] * 5)
    loads["p"][4] = loads["p"][0] - 1e-7
    with pytest.raises(FitError):
        load_parameters(loads)


def test_load_code_missing_is_refused():
    loads = loads_from_bits(1e-3, 1e-3, [1e-6] * 5, [1e-6] * 5)
    del loads["n"][23]
    with pytest.raises(KeyError):
        load_parameters(loads)


# ----------------------------------------------------------------------------
# LO harmonics
# ----------------------------------------------------------------------------

def lo_record(periods=10, steps=80):
    time = 1e-8 + np.arange(periods * steps) / (LO * steps)
    values = (1.4 + 0.3 * np.sin(2 * math.pi * LO * time + 0.4)
              + 0.05 * np.sin(3 * 2 * math.pi * LO * time - 1.1))
    return time, values


def test_harmonics_known_waveform():
    time, values = lo_record()
    series = harmonics(time, values, LO)
    assert series["dc"] == pytest.approx(1.4, abs=1e-9)
    assert series["terms"][0][0] == pytest.approx(0.3, rel=1e-6)
    assert series["terms"][0][1] == pytest.approx(math.degrees(0.4), abs=1e-4)
    assert series["terms"][1][0] == pytest.approx(0.0, abs=1e-9)
    assert series["terms"][2][0] == pytest.approx(0.05, rel=1e-6)
    assert series["terms"][2][1] == pytest.approx(math.degrees(-1.1), abs=1e-3)
    rebuilt = waveform(series, LO, time)
    assert np.max(np.abs(rebuilt - values)) < 1e-9


def test_harmonics_part_period_is_refused():
    time, values = lo_record()
    with pytest.raises(FitError):
        harmonics(time[:-7], values[:-7], LO)


# ----------------------------------------------------------------------------
# Transconductor, tail, pair
# ----------------------------------------------------------------------------

def test_cubic_recovered():
    volts = np.arange(-0.05, 0.0501, 0.005)
    amps = 0.8e-3 + 12e-3 * volts + 12.4e-3 * volts ** 2 - 33e-3 * volts ** 3
    poly = fit_polynomial(volts, amps)
    assert poly["i0"] == pytest.approx(0.8e-3, rel=1e-9)
    assert poly["gm"] == pytest.approx(12e-3, rel=1e-9)
    assert poly["a2"] == pytest.approx(12.4e-3, rel=1e-6)
    assert poly["a3"] == pytest.approx(-33e-3, rel=1e-6)


def test_cubic_falling_current_is_refused():
    volts = np.arange(-0.05, 0.0501, 0.005)
    with pytest.raises(FitError):
        fit_polynomial(volts, 1e-3 - 5e-3 * volts)


def test_cubic_too_few_points_is_refused():
    with pytest.raises(FitError):
        fit_polynomial([0, 0.01, 0.02], [1e-3, 1.1e-3, 1.2e-3])


def test_tail_tau_known_pole():
    tau = 27e-12
    freq = 904e6
    low = -1.15
    rf = low / (1 + 2j * math.pi * freq * tau)
    assert tail_tau(low, rf, freq) == pytest.approx(tau, rel=1e-9)


def test_tail_rising_response_is_refused():
    with pytest.raises(FitError):
        tail_tau(-1.0, -1.2, 904e6)


def test_switching_known_tanh():
    volts = np.arange(-0.3, 0.301, 0.01)
    steer = np.tanh((volts + 0.005) / 0.12)
    fit = fit_switching(volts, steer)
    assert fit["vsw"] == pytest.approx(0.12, rel=1e-9)
    assert fit["vos"] == pytest.approx(-0.005, abs=1e-12)


def test_switching_reversed_pair_is_refused():
    volts = np.arange(-0.3, 0.301, 0.01)
    with pytest.raises(FitError):
        fit_switching(volts, -np.tanh(volts / 0.12))


@pytest.mark.parametrize("offset", [-0.004, 0.0, 0.007])
def test_offset_solve_inverts_mean_steer(offset):
    time, values = lo_record()
    drive = values - 1.4
    duty = float(np.mean(np.tanh((drive - offset) / 0.12)))
    assert solve_offset(drive, 0.12, duty) == pytest.approx(offset, abs=1e-9)


def test_offset_beyond_reach_is_refused():
    time, values = lo_record()
    with pytest.raises(FitError):
        solve_offset(values - 1.4, 0.12, 1.5)


def pair_phasors(loads, cload, coefficient, common, amplitude, beat=10e6):
    """Output phasors of a pair drawing coefficient(code) * A^2 apart and common on each side."""
    omega = 2 * math.pi * beat
    phasors = {}
    for code, value in coefficient.items():
        drawn = {"p": common + value * amplitude ** 2 / 2, "n": common - value * amplitude ** 2 / 2}
        phasors[code] = {side: -drawn[side] / (load_conductance(loads, side, code) + 1j * omega * cload[side])
                         for side in ("p", "n")}
    return {"amplitude": amplitude, "beat": beat, "phasors": phasors}


def unequal_loads():
    return load_parameters(loads_from_bits(1.01e-3, 0.99e-3, [3.1e-6, 6.3e-6, 13.0e-6, 26.9e-6, 54.2e-6],
                                           [3.5e-6, 6.6e-6, 13.6e-6, 27.4e-6, 53.1e-6]))


@pytest.mark.parametrize("codes", [(0, 31), (31, 0)])
def test_pair_im2_known_line(codes):
    loads = unequal_loads()
    cload = {"p": 6.1e-12, "n": 5.9e-12}
    difference = {code: load_conductance(loads, "p", code) - load_conductance(loads, "n", code) for code in codes}
    coefficient = {code: 0.8 + 6500.0 * difference[code] for code in codes}
    measured = pair_phasors(loads, cload, coefficient, common=0.3e-6, amplitude=0.22e-3)
    fit = pair_im2(measured, loads, cload)
    assert fit["kpair"] == pytest.approx(0.8, rel=1e-6)
    assert fit["kpair_g"] == pytest.approx(6500.0, rel=1e-6)
    for code in codes:
        assert fit["checks"][f"kpair_code{code}"] == pytest.approx(coefficient[code], rel=1e-6)
        assert fit["checks"][f"kpair_quadrature_code{code}"] == pytest.approx(0.0, abs=1e-6)


def test_pair_im2_sign_follows_outputs():
    loads = unequal_loads()
    cload = {"p": 6e-12, "n": 6e-12}
    measured = pair_phasors(loads, cload, {0: -1.2, 31: -0.4}, common=0.0, amplitude=0.22e-3)
    fit = pair_im2(measured, loads, cload)
    assert fit["checks"]["kpair_code0"] == pytest.approx(-1.2, rel=1e-6)
    assert fit["kpair_g"] > 0


def test_pair_im2_one_code_is_refused():
    loads = unequal_loads()
    cload = {"p": 6e-12, "n": 6e-12}
    measured = pair_phasors(loads, cload, {0: 1.0}, common=0.0, amplitude=0.22e-3)
    with pytest.raises(FitError):
        pair_im2(measured, loads, cload)


@pytest.mark.parametrize("gain", [0.09, -0.02])
def test_drain_gain_inverts_the_shifted_duty(gain):
    time, values = lo_record()
    drive = values - 1.4
    vos, apart = 0.003, 0.037
    duty = float(np.mean(np.tanh((drive - vos + gain * apart) / 0.12)))
    assert drain_gain(drive, 0.12, vos, duty, apart) == pytest.approx(gain, rel=1e-6)
    assert drain_gain(drive, 0.12, vos, duty, -apart) == pytest.approx(-gain, rel=1e-6)


def test_drain_gain_without_a_step_is_refused():
    time, values = lo_record()
    with pytest.raises(FitError):
        drain_gain(values - 1.4, 0.12, 0.003, 0.01, 0.0)


# ----------------------------------------------------------------------------
# Gate IM3
# ----------------------------------------------------------------------------

TONES = (40e6, 50e6)
PRODUCTS = (30e6, 60e6)
GATE = 18.2e-3


def held_record(gm, a2, a3, amplitude=GATE, delay=40e-12):
    """Gate tones through a polynomial, then a cosine LO, on the bench's grid."""
    step = 1 / LO / 80
    time = 0.05e-6 + np.arange(7200) * step
    gate = sum(amplitude * np.sin(2 * math.pi * (LO + tone) * time) for tone in TONES)
    late = sum(amplitude * np.sin(2 * math.pi * (LO + tone) * (time - delay)) for tone in TONES)
    current = (gm * late + a2 * late ** 2 + a3 * late ** 3) * np.cos(2 * math.pi * LO * time)
    return time, gate, current


def held_measurement(time, gate, current, amplitude=GATE):
    return {
        "amplitude": amplitude,
        "tones": TONES,
        "gate": tone_phasors(time, gate, [LO + tone for tone in TONES]),
        "current": tone_phasors(time, current, TONES + PRODUCTS),
    }


def test_tone_phasors_known_tones():
    time = np.arange(1000) * 1e-10
    values = 0.3 * np.cos(2 * math.pi * 40e6 * time + 0.7) - 0.02 * np.sin(2 * math.pi * 30e6 * time)
    phasors = tone_phasors(time, values, (40e6, 30e6, 60e6))
    assert phasors[40e6] == pytest.approx(0.3 * np.exp(0.7j), abs=1e-12)
    assert phasors[30e6] == pytest.approx(0.02j, abs=1e-12)
    assert abs(phasors[60e6]) < 1e-12


@pytest.mark.parametrize("a3", [-0.21, 0.09])
def test_cubic_coefficient_recovered(a3):
    measured = held_measurement(*held_record(12e-3, 15e-3, a3))
    fit = cubic_coefficient(measured, 12e-3)
    assert fit["a3"] == pytest.approx(a3, rel=1e-6)
    assert abs(fit["checks"]["gate_im3_phase_deg"]) == pytest.approx(0 if a3 > 0 else 180, abs=0.5)
    assert fit["checks"]["held_conversion_ms"] == pytest.approx(6 * (1 + 2.25 * a3 / 12e-3 * GATE ** 2), rel=1e-6)


def test_cubic_coefficient_scales_with_drive():
    measured = held_measurement(*held_record(12e-3, 0, -0.21, amplitude=2 * GATE), amplitude=2 * GATE)
    assert cubic_coefficient(measured, 12e-3)["a3"] == pytest.approx(-0.21, rel=1e-6)


def test_cubic_coefficient_missing_product_is_refused():
    measured = held_measurement(*held_record(12e-3, 0, -0.21))
    del measured["current"][60e6]
    with pytest.raises(FitError):
        cubic_coefficient(measured, 12e-3)


def test_cubic_coefficient_dead_gate_is_refused():
    time, gate, current = held_record(12e-3, 0, -0.21)
    with pytest.raises(FitError):
        cubic_coefficient(held_measurement(time, gate / 2, current), 12e-3)


def test_cubic_coefficient_no_current_is_refused():
    time, gate, current = held_record(12e-3, 0, -0.21)
    with pytest.raises(FitError):
        cubic_coefficient(held_measurement(time, gate, 0 * current), 12e-3)


def test_tone_phasors_part_window_is_refused():
    time, gate, current = held_record(12e-3, 0, -0.21)
    with pytest.raises(FitError):
        tone_phasors(time[:-9], current[:-9], TONES + PRODUCTS)


def test_tone_phasors_nan_is_refused():
    time, gate, current = held_record(12e-3, 0, -0.21)
    current[100] = np.nan
    with pytest.raises(FitError):
        tone_phasors(time, current, TONES)


def test_tone_phasors_garbled_record_is_refused():
    time, gate, current = held_record(12e-3, 0, -0.21)
    with pytest.raises(FitError):
        tone_phasors(time[::-1], current, TONES)
    with pytest.raises(FitError):
        tone_phasors(time[:-1], current, TONES)


# ----------------------------------------------------------------------------
# Code choice and band
# ----------------------------------------------------------------------------

def test_best_code_least_im2_both_orders():
    figures = {3: {"im2_uv": 9.0}, 20: {"im2_uv": 1.5}, 21: {"im2_uv": 2.5}}
    assert best_code(figures) == 20
    swapped = {3: {"im2_uv": 9.0}, 20: {"im2_uv": 2.5}, 21: {"im2_uv": 1.5}}
    assert best_code(swapped) == 21


def test_best_code_tie_goes_to_mid_scale():
    figures = {10: {"im2_uv": 1.0}, 17: {"im2_uv": 1.0}}
    assert best_code(figures) == 17


def test_best_code_nothing_is_refused():
    with pytest.raises(BenchError):
        best_code({})


def test_band_worst_both_orders():
    assert band_worst({880e6: 48.0, 940e6: 52.0}) == (880e6, 48.0)
    assert band_worst({880e6: 52.0, 940e6: 48.0}) == (940e6, 48.0)


def test_band_worst_empty_is_refused():
    with pytest.raises(BenchError):
        band_worst({})
