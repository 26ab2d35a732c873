"""Complex-envelope model: closed forms, fit, compression points and the Verilog-A module in
ngspice (piaro.envelope, model/piaro_env.va)."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from piaro import PiaroError  # noqa: E402
from piaro import envelope as env  # noqa: E402

VA = ROOT / "model" / "piaro_env.va"
R0 = 50.0
#: A known curve: 15 dB gain, Rapp p = 2.3, a phase that lags at low drive and turns over to
#: lead in saturation (phi2 < 0 < phi4), turning slowly with drive (q = 0.6).
TRUE = {"g0": 5.6, "asat": 2.9, "p": 2.3, "phi2": -4.0, "phi4": 9.0, "q": 0.6}


def steps(step_db=0.25, lo=-20.0, hi=12.0):
    """Input amplitudes (V peak into 50 ohm) of Pin steps lo..hi dBm."""
    pin = np.arange(lo, hi + 1e-9, step_db)
    return np.sqrt(2.0 * R0 * 1e-3 * 10.0 ** (pin / 10.0))


def test_fit_recovers_a_known_curve():
    """Exact synthetic steps with an insertion phase that crosses 180 deg: the fit gives the
    parameters back and the model's OP1dB within 0.01 dB."""
    a = steps()
    b = env.model_out(a, TRUE) * np.exp(1j * math.radians(178.0))
    params, res = env.fit(a, b)
    assert list(params) == list(env.PARAMS)
    for k in ("g0", "asat", "p"):
        assert params[k] == pytest.approx(TRUE[k], rel=1e-6), k
    for k in ("phi2", "phi4", "q"):
        assert params[k] == pytest.approx(TRUE[k], abs=1e-5), k
    assert abs(env.op1db_dbm(params) - env.op1db_dbm(TRUE)) < 0.01
    assert res["amam_rms_db"] < 1e-6 and res["ampm_rms_deg"] < 1e-6


def test_fit_of_a_short_noisy_curve():
    """Eight steps up to 2 dB of compression, 0.02 dB and 0.2 deg of noise: the fit stays near
    the curve, and its residuals are the noise's size."""
    rng = np.random.default_rng(7)
    a = np.geomspace(0.05, 0.55, 8)
    b = env.model_out(a, TRUE)
    b = b * 10 ** (rng.normal(0, 0.02, 8) / 20) * np.exp(1j * np.radians(rng.normal(0, 0.2, 8)))
    params, res = env.fit(a, b)
    assert abs(env.op1db_dbm(params) - env.op1db_dbm(TRUE)) < 0.2
    assert 0.002 < res["amam_rms_db"] < 0.05 and 0.02 < res["ampm_rms_deg"] < 0.5


def test_op1db_closed_form():
    """At the closed-form OP1dB the Rapp gain is 1 dB under g0."""
    op = env.op1db_dbm(TRUE, R0)
    b = math.sqrt(2 * R0 * 1e-3 * 10 ** (op / 10))      # output amplitude, V peak
    k = 10 ** (-1 / 20)
    r = b / (k * TRUE["g0"])                             # the input that gives it
    assert env.gain(r, TRUE["g0"], TRUE["asat"], TRUE["p"]) == pytest.approx(k * TRUE["g0"],
                                                                             rel=1e-12)
    # a hard limiter (large p) compresses by 1 dB just under asat
    hard = dict(TRUE, p=50.0)
    assert env.op1db_dbm(hard) == pytest.approx(env.power_dbm(TRUE["asat"], R0), abs=0.01)


def test_p1db_from_data_agrees_with_the_model():
    """0.25 dB steps of the known curve: the interpolated OP1dB is the closed form's within
    0.01 dB (the linear interpolation's error is about 0.002 dB)."""
    a = steps()
    b = env.model_out(a, TRUE)
    assert env.p1db_from_data(a, b) == pytest.approx(env.op1db_dbm(TRUE), abs=0.01)


def test_defaults_are_a_linear_amplifier():
    a = np.array([0.0, 1.0, 3.0 - 4.0j])
    assert np.allclose(env.model_out(a, env.DEFAULTS), a, rtol=1e-15, atol=0)


def _garbled():
    a = steps(1.0)
    b = env.model_out(a, TRUE)
    nan_a = a.copy()
    nan_a[3] = np.nan
    inf_b = b.copy()
    inf_b[5] = np.inf
    flat = a.copy()
    flat[4] = flat[3]
    return [
        ("nan input", nan_a, b, "NaN or infinite input amplitude at step 3"),
        ("inf output", a, inf_b, "NaN or infinite output amplitude at step 5"),
        ("too few", a[-7:], b[-7:], "7 step.*at least 8"),
        ("not increasing", flat, b, "do not increase: step 4"),
        ("reversed", a[::-1], b[::-1], "do not increase: step 1"),
        ("lengths", a, b[:-1], "33 input amplitudes but 32 output"),
        ("no compression", a[:20], b[:20], "never compresses by 1 dB"),
        ("zero output", a, np.where(np.arange(len(b)) == 2, 0, b), "zero output amplitude"),
        ("empty", [], [], "0 step"),
    ]


@pytest.mark.parametrize("name,a,b,msg", _garbled(), ids=[g[0] for g in _garbled()])
def test_fit_rejects_garbled_input(name, a, b, msg):
    with pytest.raises(PiaroError, match=msg):
        env.fit(a, b)


def test_p1db_from_data_rejects_garbled_input():
    a = steps(1.0)
    b = env.model_out(a, TRUE)
    with pytest.raises(PiaroError, match="never compresses by 1 dB"):
        env.p1db_from_data(a[:20], b[:20])
    with pytest.raises(PiaroError, match="NaN"):
        env.p1db_from_data(np.where(a > 1, np.nan, a), b)
    with pytest.raises(PiaroError, match="at least 2"):
        env.p1db_from_data(a[:1], b[:1])


def test_fit_that_does_not_converge_is_an_error():
    a = steps(1.0)
    with pytest.raises(PiaroError, match="did not converge"):
        env.fit(a, env.model_out(a, TRUE), max_nfev=2)


def test_model_card_and_bad_parameters():
    card = env.model_card(TRUE, "pa_tt")
    assert card == ".model pa_tt piaro_env g0=5.6 asat=2.9 p=2.3 phi2=-4 phi4=9 q=0.6"
    with pytest.raises(PiaroError, match="missing model parameter.*phi4"):
        env.model_card({k: v for k, v in TRUE.items() if k != "phi4"})
    with pytest.raises(PiaroError, match="unknown model parameter.*gain"):
        env.model_card(dict(TRUE, gain=3))
    with pytest.raises(PiaroError, match="asat = -1 must be positive"):
        env.op1db_dbm(dict(TRUE, asat=-1))
    with pytest.raises(PiaroError, match="p = nan is not finite"):
        env.model_out(1.0, dict(TRUE, p=float("nan")))


def test_compile_errors(tmp_path, monkeypatch):
    bad = tmp_path / "bad.va"
    bad.write_text('`include "disciplines.vams"\nmodule bad(a); electrical a;\n'
                   "analog V(a) <+ undefined_thing;\nendmodule\n")
    with pytest.raises(PiaroError, match="openvaf failed on .*bad.va"):
        env.compile_va(str(bad), str(tmp_path))
    with pytest.raises(PiaroError, match="not found"):
        env.compile_va(str(tmp_path / "none.va"), str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PiaroError, match="openvaf not found"):
        env.compile_va(str(VA), str(tmp_path))


#: Drives of the ngspice check: (|a| V peak, angle deg), from zero to far past saturation.
DRIVES = [(0.0, 0.0), (0.01, 0.0), (0.1, 37.0), (0.3, -120.0), (0.45, 90.0),
          (0.6, 200.0), (1.0, -45.0), (3.0, 10.0)]


def test_verilog_a_in_ngspice_matches_the_closed_form(tmp_path):
    """The compiled module at several drives (one operating point, one instance per drive, a
    fitted card and the default card): V(i_out) + j V(q_out) is model_out within 1e-6."""
    assert shutil.which("ngspice"), "ngspice not found on PATH: the model cannot be checked"
    osdi = env.compile_va(str(VA), str(tmp_path))
    cards = {"fit": TRUE, "lin": env.DEFAULTS}
    lines = ["* piaro_env against piaro.envelope", env.model_card(TRUE, "fit"),
             ".model lin piaro_env"]
    save, expect = [], {}
    for m in cards:
        for n, (r, deg) in enumerate(DRIVES):
            a = r * np.exp(1j * math.radians(deg))
            tag = f"{m}{n}"
            lines += [f"vi{tag} ii{tag} 0 {a.real:.15g}", f"vq{tag} qi{tag} 0 {a.imag:.15g}",
                      f"n{tag} ii{tag} qi{tag} io{tag} qo{tag} {m}"]
            save += [f"v(io{tag})", f"v(qo{tag})"]
            expect[tag] = complex(env.model_out(a, cards[m]))
    lines += [".control", "set num_threads=1", f"pre_osdi {osdi}", "op", "set numdgt=15",
              "print " + " ".join(save), ".endc", ".end"]
    deck = tmp_path / "env_check.cir"
    deck.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    got = {k.lower(): float(v) for k, v in
           re.findall(r"^(v\(\w+\))\s*=\s*(\S+)\s*$", log, flags=re.M)}
    for tag, b in expect.items():
        assert f"v(io{tag})" in got and f"v(qo{tag})" in got, f"{tag} missing in:\n{log}"
        b_spice = got[f"v(io{tag})"] + 1j * got[f"v(qo{tag})"]
        assert abs(b_spice - b) <= 1e-6 * abs(b) + 1e-15, (tag, b_spice, b)
        if abs(b) > 0:
            assert abs(np.angle(b_spice / b)) < 1e-6, tag
