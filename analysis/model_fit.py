# ----------------------------------------------------------------------------
# model_fit.py  Model parameters from the block benches' measurements
# ----------------------------------------------------------------------------

import math

import numpy as np


class FitError(ValueError):
    """Measurements that cannot give a trustworthy parameter."""


# Harmonics that rebuild each LO gate, about 5 mV from the simulated gate at
# worst (three left 30 mV)
LO_HARMONICS = 7


# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

def load_parameters(loads):
    """Base conductance and bit conductances of each load.

    load_p has a unit group on for each 1 bit, load_n for each 0 bit, so
    code 0 leaves load_p bare and code 31 leaves load_n bare.
    """
    p, n = loads["p"], loads["n"]
    params = {"gload_p": p[0], "gload_n": n[31]}
    for bit in range(5):
        params[f"gbit{bit}_p"] = p[1 << bit] - p[0]
        params[f"gbit{bit}_n"] = n[31 - (1 << bit)] - n[31]
    for name, value in params.items():
        if not value > 0:
            raise FitError(f"{name} is {value:g} S, not positive")
    return params


def load_conductance(params, side, code):
    """Conductance of one load at a code, from the base and bit values."""
    total = params[f"gload_{side}"]
    for bit in range(5):
        on = (code >> bit) & 1
        if (side == "p" and on) or (side == "n" and not on):
            total += params[f"gbit{bit}_{side}"]
    return total


# ----------------------------------------------------------------------------
# LO waveform
# ----------------------------------------------------------------------------

def harmonics(time, values, freq, count=LO_HARMONICS):
    """DC and the first harmonics, each as amplitude and sine phase in degrees.

    values = dc + sum of amplitude * sin(k w t + phase), over whole periods.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    periods = (time[-1] - time[0] + (time[1] - time[0])) * freq
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise FitError(f"the LO record spans {periods:.6f} periods, not a whole number")
    omega = 2 * math.pi * freq
    terms = []
    for k in range(1, count + 1):
        a = 2 * float(np.mean(values * np.cos(k * omega * time)))
        b = 2 * float(np.mean(values * np.sin(k * omega * time)))
        terms.append((math.hypot(a, b), math.degrees(math.atan2(a, b))))
    return {"dc": float(np.mean(values)), "terms": terms}


def waveform(series, freq, time):
    omega = 2 * math.pi * freq
    values = np.full_like(np.asarray(time, dtype=float), series["dc"])
    for k, (amplitude, phase) in enumerate(series["terms"], start=1):
        values = values + amplitude * np.sin(k * omega * time + math.radians(phase))
    return values


# ----------------------------------------------------------------------------
# Transconductor, tail and pair
# ----------------------------------------------------------------------------

def fit_polynomial(volts, amps):
    """Cubic i = i0 + gm v + a2 v^2 + a3 v^3 by least squares."""
    volts = np.asarray(volts, dtype=float)
    if len(volts) < 6:
        raise FitError("fewer than six points for a cubic")
    a3, a2, gm, i0 = np.polyfit(volts, np.asarray(amps, dtype=float), 3)
    if not gm > 0:
        raise FitError(f"transconductance {gm:g} S is not positive")
    return {"i0": float(i0), "gm": float(gm), "a2": float(a2), "a3": float(a3)}


def tail_tau(low, rf, freq):
    """Time constant of the tail's low-pass, from the gate-to-tail ratio."""
    if abs(low) == 0:
        raise FitError("no tail response at low frequency")
    ratio = abs(rf / low)
    if not 0 < ratio <= 1.0001:
        raise FitError(f"tail response rises with frequency (ratio {ratio:.4f})")
    return math.sqrt(max(1 / ratio ** 2 - 1, 0.0)) / (2 * math.pi * freq)


def fit_switching(volts, steer, limit=0.8):
    """Switching voltage and offset of steer = tanh((v - vos) / vsw)."""
    volts = np.asarray(volts, dtype=float)
    steer = np.asarray(steer, dtype=float)
    inside = np.abs(steer) < limit
    if inside.sum() < 4:
        raise FitError("fewer than four points inside the switching region")
    slope, intercept = np.polyfit(volts[inside], np.arctanh(steer[inside]), 1)
    if not slope > 0:
        raise FitError("the pair steers the wrong way")
    return {"vsw": float(1 / slope), "vos": float(-intercept / slope)}


def solve_offset(drive, vsw, duty, low=-0.5, high=0.5):
    """Offset that gives mean(tanh((drive - vos) / vsw)) = duty.

    The mean falls as the offset rises, so a bisection finds it.
    """
    drive = np.asarray(drive, dtype=float)

    def mean_steer(vos):
        return float(np.mean(np.tanh((drive - vos) / vsw)))

    if not mean_steer(high) <= duty <= mean_steer(low):
        raise FitError(f"duty error {duty:g} is beyond the LO's reach")
    for _ in range(80):
        middle = (low + high) / 2
        if mean_steer(middle) > duty:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ----------------------------------------------------------------------------
# Gate IM3
# ----------------------------------------------------------------------------

# Gate tones must reach the gate within this fraction of their amplitude
GATE_TOLERANCE = 0.02

# Fundamentals at the two IF tones may differ by this much
FUNDAMENTAL_SPREAD_DB = 3.0


def tone_phasors(time, values, freqs):
    """Phasor p of each tone, values = sum of |p| cos(w t + angle(p)).

    The record must be uniform and hold a whole number of periods of every
    tone, which keeps the single-bin sums free of leakage.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 16:
        raise FitError("a tone record needs one value a time point and at least 16 points")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)):
        raise FitError("a tone record holds NaN or inf")
    steps = np.diff(time)
    step = float(np.mean(steps))
    if not step > 0 or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise FitError("a tone record's time grid is not uniform")
    span = step * len(time)
    phasors = {}
    for freq in freqs:
        periods = freq * span
        if freq <= 0 or freq * step >= 0.5 or abs(periods - round(periods)) > 1e-6 * max(periods, 1):
            raise FitError(f"{freq:g} Hz does not fit the record's {span:g} s window")
        phasors[freq] = complex(2 * np.mean(values * np.exp(-2j * math.pi * freq * time)))
    return phasors


def cubic_coefficient(measured, gm):
    """Cubic coefficient a3 in A/V^3 that gives the measured IM3 ratio.

    With i = gm v + a3 v^3 and two tones of amplitude A, each IF tone
    carries gm A + 9/4 a3 A^3 and each IM3 product 3/4 a3 A^3, in phase
    with it, so the ratio r gives a3 = r gm / (A^2 (3/4 - 9/4 r)).
    The larger product is taken, as the two-tone figure does, and the sign
    of r is that of its in-phase part.
    """
    f1, f2 = measured["tones"]
    amplitude = measured["amplitude"]
    current = measured["current"]
    if not amplitude > 0 or not gm > 0:
        raise FitError("the gate tones need a positive amplitude and transconductance")
    for freq, phasor in measured["gate"].items():
        if abs(abs(phasor) / amplitude - 1) > GATE_TOLERANCE:
            raise FitError(f"the gate tone at {freq:g} Hz is {abs(phasor) * 1e3:.3f} mV, "
                           f"not {amplitude * 1e3:.3f} mV")
    if len(measured["gate"]) != 2:
        raise FitError("the gate record holds other than two tones")
    missing = [freq for freq in (f1, f2, 2 * f1 - f2, 2 * f2 - f1) if freq not in current]
    if missing:
        raise FitError("no current phasor at " + ", ".join(f"{freq:g} Hz" for freq in missing))

    low, high = abs(current[f1]), abs(current[f2])
    if not low > 0 or not high > 0:
        raise FitError("no current at an IF tone")
    spread = 20 * math.log10(low / high)
    if abs(spread) > FUNDAMENTAL_SPREAD_DB:
        raise FitError(f"the IF tones differ by {spread:.2f} dB")
    ratios = {2 * f1 - f2: current[2 * f1 - f2] / current[f1],
              2 * f2 - f1: current[2 * f2 - f1] / current[f2]}
    product = max(ratios, key=lambda freq: abs(ratios[freq]))
    ratio = ratios[product]
    if not 0 < abs(ratio) < 0.1:
        raise FitError(f"IM3 ratio {abs(ratio):.3g} is not a small-signal one")
    signed = math.copysign(abs(ratio), ratio.real)
    a3 = signed * gm / (amplitude ** 2 * (0.75 - 2.25 * signed))
    return {
        "a3": a3,
        "checks": {
            "gate_im3_dbc": 20 * math.log10(abs(ratio)),
            "gate_im3_phase_deg": math.degrees(math.atan2(ratio.imag, ratio.real)),
            "gate_im3_product_mhz": product / 1e6,
            "gate_im3_spread_db": 20 * math.log10(abs(ratios[2 * f1 - f2]) / abs(ratios[2 * f2 - f1])),
            "held_conversion_ms": (low + high) / 2 / amplitude * 1e3,
        },
    }


def drain_gain(drive, vsw, vos, duty, apart):
    """Offset moved per volt of drain difference, from the duty that it gives."""
    if abs(apart) < 1e-4:
        raise FitError(f"the drains moved only {apart * 1e3:.3f} mV apart")
    return (vos - solve_offset(drive, vsw, duty)) / apart


# ----------------------------------------------------------------------------
# Whole parameter set
# ----------------------------------------------------------------------------

def pair_currents(sweep, load_currents):
    """Switch currents of a forced-output sweep.

    Each output is held by a source, which carries the load's current less
    the switch's.
    """
    return load_currents["p"] - sweep["ixp"], load_currents["n"] - sweep["ixn"]


def pair_im2(measured, loads, cload):
    """Pair IM2 coefficient in A^-1 and its slope against G_p - G_n.

    At each code the pair's differential current at the beat of two tail
    tones is taken from both outputs through their own loads, because the
    pair pulls each output down through its load.
    """
    omega = 2 * math.pi * measured["beat"]
    coefficient = {}
    difference = {}
    for code, phasors in measured["phasors"].items():
        current = {side: -phasors[side] * (load_conductance(loads, side, code) + 1j * omega * cload[side])
                   for side in ("p", "n")}
        coefficient[code] = (current["p"] - current["n"]) / measured["amplitude"] ** 2
        difference[code] = load_conductance(loads, "p", code) - load_conductance(loads, "n", code)
    if len(coefficient) != 2:
        raise FitError(f"the pair IM2 bench ran {len(coefficient)} codes, not two")
    low, high = sorted(coefficient)
    if difference[high] == difference[low]:
        raise FitError("the pair IM2 codes give the same load difference")
    slope = (coefficient[high].real - coefficient[low].real) / (difference[high] - difference[low])
    checks = {f"kpair_code{code}": value.real for code, value in coefficient.items()}
    checks.update({f"kpair_quadrature_code{code}": value.imag for code, value in coefficient.items()})
    return {"kpair": coefficient[low].real - slope * difference[low], "kpair_g": slope, "checks": checks}


def model_parameters(measured, base_code=16, switch_limit=0.8):
    """Model parameters and their checks from one sample's block benches."""
    levels = measured["levels"]
    loads = load_parameters(measured["loads"])
    supply = levels["vsupply"]
    load_currents = {
        side: load_conductance(loads, side, base_code) * (supply - levels[f"vop_{side}"])
        for side in ("p", "n")
    }
    checks = {}

    # Duty-cycle error of the running pair
    running = load_currents["p"] + load_currents["n"]
    duty = (load_currents["p"] - load_currents["n"]) / running

    # Transconductor
    gate = measured["gate"]
    ip, in_ = pair_currents(gate, load_currents)
    poly = fit_polynomial(gate["x"] - levels["vg0"], ip + in_)
    checks["ipair_held_ma"] = poly["i0"] * 1e3
    ip, in_ = pair_currents(measured["gate_cross"], load_currents)
    crossing = fit_polynomial(measured["gate_cross"]["x"] - levels["vg0"], ip + in_)
    gdip = 1 - crossing["gm"] / poly["gm"]
    checks["ipair_running_ma"] = running * 1e3

    # Tail
    tail = measured["tail"]
    tau = tail_tau(tail["low"], tail["rf"], tail["freq"])

    # Switching pair at two pair currents
    fits = []
    for sweep in measured["pair"]:
        ip, in_ = pair_currents(sweep, load_currents)
        total = ip + in_
        steer = (ip - in_) / total
        fit = fit_switching(sweep["x"] - levels["vcross"], steer, switch_limit)
        fit["ipair"] = float(np.mean(total[np.abs(steer) < switch_limit]))
        fits.append(fit)
    if abs(fits[1]["ipair"] / fits[0]["ipair"] - 1) < 0.05:
        raise FitError("the two pair sweeps ran at nearly the same current")
    exponent = math.log(fits[1]["vsw"] / fits[0]["vsw"]) / math.log(fits[1]["ipair"] / fits[0]["ipair"])
    vsw = fits[0]["vsw"] * (running / fits[0]["ipair"]) ** exponent
    checks["vos_static_mv"] = fits[0]["vos"] * 1e3
    checks["vsw_exponent"] = exponent

    # Offset against the drains' difference
    step = measured["drain_step"]
    moved = {side: load_conductance(loads, side, base_code) * (supply - levels[f"vop_{side}"] - sign * step / 2)
             for side, sign in (("p", 1), ("n", -1))}
    ip, in_ = pair_currents(measured["pair_drain"], moved)
    steer = (ip - in_) / (ip + in_)
    shifted = fit_switching(measured["pair_drain"]["x"] - levels["vcross"], steer, switch_limit)
    kdrain = -(shifted["vos"] - fits[0]["vos"]) / step

    # Pair IM2
    # The model bench leaves the pair's IM2 out, because a square of the pair
    # current makes no fundamental and so never moves the conversion gain.
    if "pair_im2" in measured:
        pair = pair_im2(measured["pair_im2"], loads, measured["cload"])
        checks.update(pair["checks"])
    else:
        pair = {"kpair": 0.0, "kpair_g": 0.0}
    # Without the gate tones the cubic term falls back to the DC sweep's
    if "gate_im3" in measured:
        cubic = cubic_coefficient(measured["gate_im3"], poly["gm"])
        checks.update(cubic["checks"])
    else:
        cubic = {"a3": poly["a3"]}

    # Offset that gives the running duty error with this LO
    lo = measured["lo"]
    # The offset is solved on the rebuilt gate waveforms, which the model sees
    series = {side: harmonics(lo["time"], lo[f"g{side}"], measured["lo_freq"]) for side in ("p", "n")}
    drive = (waveform(series["p"], measured["lo_freq"], lo["time"])
             - waveform(series["n"], measured["lo_freq"], lo["time"]))
    vos = solve_offset(drive, vsw, duty)

    # Drain term from the running pair at the switched code
    # The static sweep at the crossing gives about three quarters of what the
    # running pair shows, so the term is solved on the running duty at code 31.
    code = levels["switched_code"]
    switched = {side: load_conductance(loads, side, code) * (supply - levels[f"vop_{side}_switched"])
                for side in ("p", "n")}
    duty_switched = (switched["p"] - switched["n"]) / (switched["p"] + switched["n"])
    apart = (levels["vop_p_switched"] - levels["vop_n_switched"]) - (levels["vop_p"] - levels["vop_n"])
    running_drain = drain_gain(drive, vsw, vos, duty_switched, apart)
    checks["kdrain_static_mv_per_v"] = kdrain * 1e3
    checks["duty_switched_pct"] = duty_switched * 100

    params = {
        "vg0": levels["vg0"],
        "ipair0": running,
        "gm": poly["gm"],
        "gdip": gdip,
        "a2": poly["a2"],
        "a3": cubic["a3"],
        "tau_tail": tau,
        "vsw": vsw,
        "vos": vos,
        "kpair": pair["kpair"],
        "kpair_g": pair["kpair_g"],
        "kdrain": running_drain,
        "vdrain0": levels["vop_p"] - levels["vop_n"],
        "cload_p": measured["cload"]["p"],
        "cload_n": measured["cload"]["n"],
    }
    params.update(loads)
    checks["duty_error_pct"] = duty * 100
    return {"params": params, "lo": series, "checks": checks}
