"""Complex-envelope model of the amplifier (model/piaro_env.va) and the fit of its parameters.

Envelopes are complex amplitudes in V peak across 50 ohm: a at the input (incident wave), b at
the output. The closed forms are those of the Verilog-A module, with the same parameter names:

    u      = (g0 r / asat)^2,  r = |a|
    G(r)   = g0 / (1 + u^p)^(1/(2p))                    AM-AM (Rapp), |b| = G(r) r
    v      = u^q
    phi(r) = (phi2 v + phi4 v^2) / (1 + v^2)            AM-PM, degrees
    b      = G(r) a exp(j phi(r))

g0 is the linear voltage gain, asat the output saturation amplitude (V peak), p the smoothness of
the knee; phi2 sets the phase change at low drive, phi4 the phase in hard saturation, q how
slowly the phase rises with drive (q = 1: as u; about 0.6 fits the transistors, whose phase has
turned half of its way 18 dB under compression).
"""

import math
import os
import shutil
import subprocess

import numpy as np
from scipy.optimize import least_squares

from . import PiaroError

#: The module's parameters, in the order of the .va file, with its defaults (a linear amplifier).
PARAMS = ("g0", "asat", "p", "phi2", "phi4", "q")
DEFAULTS = {"g0": 1.0, "asat": 1e9, "p": 2.0, "phi2": 0.0, "phi4": 0.0, "q": 1.0}
#: The Verilog-A module name (the model type of a .model card).
MODULE = "piaro_env"
#: A fit needs at least this many points (parameters + 2).
MIN_POINTS = len(PARAMS) + 2
#: Range of the Rapp smoothness in the fit.
P_BOUNDS = (0.2, 50.0)
#: Bounds of the AM-PM exponent q, and the fit's starting values of q (the best of them is kept).
Q_BOUNDS = (0.1, 3.0)
Q_STARTS = (0.3, 0.6, 1.0, 1.5)
#: Compression that defines the 1 dB point.
COMP_DB = 1.0


# --------------------------------------------------------------------------
# closed forms


def _u(r, g0, asat):
    """Drive against the input saturation level asat/g0, squared."""
    return (g0 * np.asarray(r, dtype=float) / asat) ** 2


def gain(r, g0, asat, p):
    """Rapp voltage gain G(r) = g0 / (1 + (g0 r/asat)^(2p))^(1/(2p)), V/V."""
    return g0 / (1.0 + _u(r, g0, asat) ** p) ** (0.5 / p)


def amam(r, g0, asat, p):
    """Output amplitude |b| = G(r) r for an input amplitude r, V peak."""
    return gain(r, g0, asat, p) * np.asarray(r, dtype=float)


def ampm(r, g0, asat, phi2, phi4, q=1.0):
    """Phase of b against a, degrees: (phi2 v + phi4 v^2) / (1 + v^2), v = u^q, u = (g0 r/asat)^2."""
    v = _u(r, g0, asat) ** q
    return (phi2 * v + phi4 * v * v) / (1.0 + v * v)


def check_params(params):
    """A complete parameter dict of finite numbers, g0, asat and p positive. Returns a copy
    with float values in the order of PARAMS."""
    unknown = sorted(set(params) - set(PARAMS))
    if unknown:
        raise PiaroError(f"unknown model parameter(s) {' '.join(unknown)} "
                         f"(the module has {' '.join(PARAMS)})")
    missing = [k for k in PARAMS if k not in params]
    if missing:
        raise PiaroError(f"missing model parameter(s) {' '.join(missing)}")
    out = {}
    for k in PARAMS:
        try:
            v = float(params[k])
        except (TypeError, ValueError):
            raise PiaroError(f"model parameter {k} = {params[k]!r} is not a number") from None
        if not math.isfinite(v):
            raise PiaroError(f"model parameter {k} = {v} is not finite")
        if k in ("g0", "asat", "p", "q") and not v > 0:
            raise PiaroError(f"model parameter {k} = {v:.6g} must be positive")
        out[k] = v
    return out


def model_out(a_complex, params):
    """Output envelope b = G(|a|) a exp(j phi(|a|)) for input envelope(s) a (complex, V peak)."""
    q = check_params(params)
    a = np.asarray(a_complex, dtype=complex)
    r = np.abs(a)
    g = gain(r, q["g0"], q["asat"], q["p"])
    phi = np.deg2rad(ampm(r, q["g0"], q["asat"], q["phi2"], q["phi4"], q["q"]))
    return g * a * np.exp(1j * phi)


# --------------------------------------------------------------------------
# compression points


def power_dbm(v_peak, r0):
    """Power of peak amplitude(s) v_peak across r0, dBm."""
    return 10.0 * np.log10(np.abs(v_peak) ** 2 / (2.0 * r0) / 1e-3)


def op1db_dbm(params, r0=50.0):
    """The model's output 1 dB compression point, dBm into r0: where G = g0 - 1 dB,
    (g0 r/asat)^(2p) = k^(-2p) - 1 with k = 10^(-1/20), and |b| = k g0 r."""
    q = check_params(params)
    k = 10.0 ** (-COMP_DB / 20.0)
    y = (k ** (-2.0 * q["p"]) - 1.0) ** (0.5 / q["p"])      # g0 r / asat at the 1 dB point
    return float(power_dbm(k * q["asat"] * y, r0))


def _check_steps(a_in, b_out, least):
    """The measured steps as arrays (a real, b complex); errors for garbled input."""
    try:
        a = np.asarray(a_in, dtype=float)
        b = np.asarray(b_out, dtype=complex)
    except (TypeError, ValueError) as err:
        raise PiaroError(f"input or output amplitudes are not numbers: {err}") from None
    if a.ndim != 1 or b.ndim != 1:
        raise PiaroError(f"amplitudes must be one-dimensional (input shape {a.shape}, "
                         f"output shape {b.shape})")
    if len(a) != len(b):
        raise PiaroError(f"{len(a)} input amplitudes but {len(b)} output amplitudes")
    if len(a) < least:
        raise PiaroError(f"{len(a)} step(s): at least {least} are needed")
    for name, x in (("input", a), ("output", b)):
        bad = np.flatnonzero(~np.isfinite(x))
        if bad.size:
            raise PiaroError(f"NaN or infinite {name} amplitude at step {bad[0]} ({x[bad[0]]})")
    if not a[0] > 0:
        raise PiaroError(f"input amplitude {a[0]:.6g} V at step 0 is not positive")
    drop = np.flatnonzero(np.diff(a) <= 0)
    if drop.size:
        i = drop[0] + 1
        raise PiaroError(f"input amplitudes do not increase: step {i} is {a[i]:.6g} V, "
                         f"step {i - 1} is {a[i - 1]:.6g} V")
    zero = np.flatnonzero(np.abs(b) == 0)
    if zero.size:
        raise PiaroError(f"zero output amplitude at step {zero[0]}")
    return a, b


def _first_compressed(gain_db, a):
    """Index of the first step whose gain is COMP_DB under the lowest step's; an error if none."""
    target = gain_db[0] - COMP_DB
    hit = np.flatnonzero(gain_db <= target)
    if not hit.size:
        raise PiaroError(
            f"the curve never compresses by {COMP_DB:g} dB: gain {gain_db[0]:.3f} dB at the "
            f"lowest step ({a[0]:.4g} V), least gain {gain_db.min():.3f} dB, at the highest "
            f"step ({a[-1]:.4g} V) {gain_db[-1]:.3f} dB")
    return int(hit[0])


def p1db_from_data(a_in, b_out, r0=50.0):
    """Output 1 dB compression point of measured steps, dBm into r0: the gain (dB) against the
    input power (dBm) interpolated linearly between the two steps around 1 dB under the lowest
    step's gain."""
    a, b = _check_steps(a_in, b_out, 2)
    pin = power_dbm(a, r0)
    g = 20.0 * np.log10(np.abs(b) / a)
    j = _first_compressed(g, a)          # j >= 1: the lowest step is the reference
    target = g[0] - COMP_DB
    t = (g[j - 1] - target) / (g[j - 1] - g[j])
    pin_1db = pin[j - 1] + t * (pin[j] - pin[j - 1])
    return float(pin_1db + target)


# --------------------------------------------------------------------------
# fit


def fit(a_in, b_out, max_nfev=2000):
    """Fit the model to measured steps: a_in real input amplitudes (V peak, increasing), b_out
    complex output amplitudes (phase against the input). Two least-squares steps: AM-AM in dB
    (g0, asat, p, from g0 of the lowest steps, asat just above the largest output, p = 2), then
    AM-PM in degrees against the lowest step's phase (phi2, phi4, q, whose knee is AM-AM's asat/g0;
    started from each of Q_STARTS, the best kept).
    Returns (params, residuals): the module's parameters and
    {"amam_rms_db": ..., "ampm_rms_deg": ...}."""
    a, b = _check_steps(a_in, b_out, MIN_POINTS)
    mag_db = 20.0 * np.log10(np.abs(b))
    gain_db = mag_db - 20.0 * np.log10(a)
    _first_compressed(gain_db, a)
    ph = np.rad2deg(np.unwrap(np.angle(b)))
    ph = ph - ph[0]

    # AM-AM: x = (ln g0, ln asat, p)
    g0_start = float(np.abs(b[0]) / a[0])
    if abs(gain_db[1] - gain_db[0]) < 0.05:      # both lowest steps small-signal: average them
        g0_start = float(np.mean(np.abs(b[:2]) / a[:2]))
    x0 = np.array([math.log(g0_start), math.log(1.05 * float(np.abs(b).max())), 2.0])

    def res_amam(x):
        g0, asat, p = math.exp(x[0]), math.exp(x[1]), x[2]
        return 20.0 * np.log10(amam(a, g0, asat, p)) - mag_db

    lo = [-np.inf, -np.inf, P_BOUNDS[0]]
    hi = [np.inf, np.inf, P_BOUNDS[1]]
    r1 = least_squares(res_amam, x0, bounds=(lo, hi), method="trf", x_scale="jac",
                       xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=max_nfev)
    if not r1.success or not np.all(np.isfinite(r1.x)):
        raise PiaroError(f"AM-AM fit did not converge after {r1.nfev} evaluations: {r1.message}")
    g0, asat, p = math.exp(r1.x[0]), math.exp(r1.x[1]), float(r1.x[2])

    # AM-PM: phi(r) - phi(r_0) against the measured phase steps, x = (phi2, phi4, q)
    def res_ampm(x):
        m = ampm(a, g0, asat, x[0], x[1], x[2])
        return (m - m[0]) - ph

    r2 = None
    for q0 in Q_STARTS:
        r = least_squares(res_ampm, np.array([0.0, 0.0, q0]), method="trf", x_scale="jac",
                          bounds=([-np.inf, -np.inf, Q_BOUNDS[0]], [np.inf, np.inf, Q_BOUNDS[1]]),
                          xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=max_nfev)
        if r.success and np.all(np.isfinite(r.x)) and (r2 is None or r.cost < r2.cost):
            r2 = r
    if r2 is None:
        raise PiaroError(f"AM-PM fit did not converge from any start q of {Q_STARTS}")
    params = {"g0": g0, "asat": asat, "p": p, "phi2": float(r2.x[0]), "phi4": float(r2.x[1]),
              "q": float(r2.x[2])}
    residuals = {"amam_rms_db": float(np.sqrt(np.mean(r1.fun ** 2))),
                 "ampm_rms_deg": float(np.sqrt(np.mean(r2.fun ** 2)))}
    return params, residuals


# --------------------------------------------------------------------------
# ngspice


def model_card(params, name="piaro_env_model"):
    """The ngspice card `.model NAME piaro_env g0=... asat=... p=... phi2=... phi4=...`."""
    q = check_params(params)
    if not name or any(c.isspace() for c in name):
        raise PiaroError(f"model name {name!r} is empty or holds white space")
    return f".model {name} {MODULE} " + " ".join(f"{k}={q[k]:.15g}" for k in PARAMS)


def compile_va(va_path, out_dir):
    """Compile a Verilog-A file with openvaf into out_dir; returns the .osdi path."""
    if not os.path.isfile(va_path):
        raise PiaroError(f"{va_path}: Verilog-A file not found")
    exe = shutil.which("openvaf")
    if exe is None:
        raise PiaroError("openvaf not found on PATH: the Verilog-A model cannot be compiled")
    os.makedirs(out_dir, exist_ok=True)
    stem = os.path.splitext(os.path.basename(va_path))[0]
    osdi = os.path.join(out_dir, stem + ".osdi")
    r = subprocess.run([exe, "-o", osdi, va_path], capture_output=True, text=True)
    if r.returncode != 0:
        msg = (r.stderr + r.stdout).strip()
        raise PiaroError(f"openvaf failed on {va_path} (exit {r.returncode}): {msg}")
    if not os.path.isfile(osdi):
        raise PiaroError(f"openvaf wrote no {osdi}")
    return osdi
