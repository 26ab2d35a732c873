"""The QPSK test signal, its PWL sources, the wrdata reading and the ACPR (piaro.acpr)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from piaro import PiaroError  # noqa: E402
from piaro import acpr as ac  # noqa: E402

N = ac.N_SYMBOLS
SEED = 7
DT = 1 / (ac.SPS * ac.SYM_RATE)


@pytest.fixture(scope="module")
def sig():
    return ac.qpsk_rrc(N, SEED)


def rrc_formula(u, b):
    """The RRC impulse response away from its singular points (u = t/T)."""
    return ((np.sin(np.pi * u * (1 - b)) + 4 * b * u * np.cos(np.pi * u * (1 + b)))
            / (np.pi * u * (1 - (4 * b * u) ** 2)))


@pytest.mark.parametrize("b,sps", [(0.25, 8), (0.5, 8), (0.25, 4)])
def test_rrc_singular_points_are_the_limits(b, sps):
    """h(0) and h(+-T/(4b)) lie on the grid here; each is the formula's limit at 1e-7 T."""
    span = 8
    h = ac.rrc_taps(b, sps, span)
    mid, k = span * sps // 2, round(sps / (4 * b))
    assert k * 4 * b == sps                                   # the edge falls on a tap
    assert np.sum(h ** 2) == pytest.approx(1.0, rel=1e-12)
    assert np.array_equal(h, h[::-1])
    near = lambda u0: 0.5 * (rrc_formula(u0 - 1e-7, b) + rrc_formula(u0 + 1e-7, b))  # noqa: E731
    assert h[mid + k] / h[mid] == pytest.approx(near(k / sps) / near(0.0), rel=1e-6)
    assert h[mid] / h[mid + 1] == pytest.approx(near(0.0) / rrc_formula(1 / sps, b), rel=1e-6)
    assert np.all(np.isfinite(h))


def test_qpsk_unit_power_grid_and_seeded_symbols(sig):
    t, x = sig
    assert np.iscomplexobj(x) and len(x) == (N - ac.SPAN) * ac.SPS
    assert np.mean(np.abs(x) ** 2) == pytest.approx(1.0, rel=1e-12)
    assert t[0] == 0.0 and np.allclose(np.diff(t), DT, rtol=1e-9, atol=0)
    t2, x2 = ac.qpsk_rrc(N, SEED)
    assert np.array_equal(x, x2) and np.array_equal(t, t2)
    assert not np.allclose(ac.qpsk_rrc(N, SEED + 1)[1], x)
    # matched filter: y at k*T is centred on symbol k + span (x[k*sps] is on k + span/2)
    sym = ac.qpsk_symbols(N, SEED)
    assert set(np.round(sym * math.sqrt(2)).tolist()) == {1 + 1j, 1 - 1j, -1 + 1j, -1 - 1j}
    y = np.convolve(x, ac.rrc_taps(), mode="valid")[::ac.SPS]
    ref = sym[ac.SPAN:ac.SPAN + len(y)]
    assert len(y) == N - 2 * ac.SPAN
    assert np.array_equal(np.sign(y.real), np.sign(ref.real))
    assert np.array_equal(np.sign(y.imag), np.sign(ref.imag))
    g = np.vdot(ref, y) / np.vdot(ref, ref)                  # the filter pair's gain
    evm = np.sqrt(np.mean(np.abs(y / g - ref) ** 2))
    assert evm < 0.01                                         # truncation ISI only


def test_gray_mapping_bits():
    bits = np.random.default_rng(3).integers(0, 2, size=(64, 2))
    sym = ac.qpsk_symbols(64, 3) * math.sqrt(2)
    assert np.array_equal(sym.real, 1 - 2 * bits[:, 0])
    assert np.array_equal(sym.imag, 1 - 2 * bits[:, 1])


def test_tones_give_known_channel_powers():
    """A 1 MHz carrier and tones in the channels' middles: -40 dBc upper, -34 dBc lower."""
    t = np.arange(16384) * DT
    tone = lambda f, a: a * np.exp(2j * np.pi * f * t)  # noqa: E731
    x = tone(1e6, 1.0) + tone(15e6, 0.01) + tone(-15e6, 0.02)
    cp = ac.channel_powers(t, x)
    assert cp.main == pytest.approx(1.0, rel=1e-3)
    assert 10 * math.log10(cp.upper / cp.main) == pytest.approx(-40.0, abs=0.01)
    assert 10 * math.log10(cp.lower / cp.main) == pytest.approx(20 * math.log10(0.02), abs=0.01)
    assert ac.acpr_dbc(t, x) == pytest.approx(20 * math.log10(0.02), abs=0.01)


def test_linear_model_keeps_the_filters_own_acpr(sig):
    t, x = sig
    own = ac.acpr_dbc(t, x)
    assert own < ac.OWN_ACPR_MAX_DBC
    assert ac.acpr_dbc(t, 0.3 * np.exp(0.7j) * x) == pytest.approx(own, abs=0.05)
    assert ac.channel_powers(t, x).main == pytest.approx(1.0, rel=1e-3)
    for seed in (1, 2):
        assert ac.acpr_dbc(*ac.qpsk_rrc(N, seed)) < ac.OWN_ACPR_MAX_DBC


def test_cubic_compression_raises_acpr_monotonically(sig):
    """b = a - c|a|^2 a with 1 dB of compression at the signal's peak, then c twice and four
    times: the ACPR lies between the filter's own and -15 dBc and grows with c."""
    t, x = sig
    own = ac.acpr_dbc(t, x)
    pk = np.max(np.abs(x))
    c1 = (1 - 10 ** (-1 / 20)) / pk ** 2
    assert 20 * math.log10(1 - c1 * pk ** 2) == pytest.approx(-1.0, abs=1e-9)
    got = [ac.acpr_dbc(t, x - c * np.abs(x) ** 2 * x) for c in (c1, 2 * c1, 4 * c1)]
    assert own + 3 < got[0] < -15
    assert got[0] < got[1] < got[2] < -15


def test_spectrum_db(sig):
    f, p = ac.spectrum_db(*sig)
    assert np.all(np.diff(f) > 0) and f[0] < -40e6 and f[-1] > 40e6
    assert np.all(np.isfinite(p))
    assert p[np.argmin(np.abs(f))] - p[np.argmin(np.abs(f - 15e6))] > 50


def test_pwl_text_holds_the_samples(tmp_path, sig):
    t, x = sig[0][:100], sig[1][:100]
    path = tmp_path / "vi.inc"
    text = ac.write_pwl(str(path), t, x.real, name="vi", nodes=("ia", "0"))
    assert path.read_text() == text
    lines = text.splitlines()
    assert lines[0].startswith("*") and lines[1] == "vi ia 0 PWL(" and lines[-1] == "+ )"
    pts = np.array([[float(v) for v in ln[1:].split()] for ln in lines[2:-1]])
    assert np.allclose(pts[:, 0], t, rtol=1e-14, atol=0)
    assert np.allclose(pts[:, 1], x.real, rtol=1e-9, atol=1e-12)


def test_pwl_errors(tmp_path):
    p = str(tmp_path / "v.inc")
    t = np.arange(4) * DT
    with pytest.raises(PiaroError, match="complex"):
        ac.write_pwl(p, t, np.ones(4) * 1j)
    with pytest.raises(PiaroError, match="do not rise"):
        ac.write_pwl(p, t[::-1], np.ones(4))
    with pytest.raises(PiaroError, match="NaN"):
        ac.write_pwl(p, t, np.array([0, np.nan, 0, 0]))
    with pytest.raises(PiaroError, match="differ in shape"):
        ac.write_pwl(p, t, np.ones(3))


def wrdata(path, t, x, single=False, names=False):
    """A file as ngspice's wrdata writes it (% .8e, time before each vector unless single)."""
    rows = ([t, x.real, x.imag] if single else [t, x.real, t, x.imag])
    with open(path, "w") as fh:
        if names:
            fh.write(" time v(io) v(qo)\n" if single else " time v(io) time v(qo)\n")
        for r in np.column_stack(rows):
            fh.write(" ".join(f"{v: .8e}" for v in r) + " \n")


@pytest.mark.parametrize("single,names", [(False, False), (True, True), (False, True)])
def test_read_iq_forms(tmp_path, sig, single, names):
    t, x = sig
    p = tmp_path / "out.dat"
    wrdata(p, t, 2.0 * x, single, names)
    tr, xr = ac.read_iq(str(p))
    assert len(tr) == len(t) and np.allclose(xr, 2.0 * x, rtol=0, atol=1e-7)
    assert ac.acpr_dbc(tr, xr) == pytest.approx(ac.acpr_dbc(t, x), abs=0.05)


#: Garbled wrdata files and the error each must raise.
BAD_WRDATA = [
    ("0 1 0 2\n1e-8 1 1e-8\n", r"out.dat:2: 3 fields, the first row has 4"),
    ("0 1 0 2\n1e-8 1 1e-8 x\n", "unparsed line"),
    ("0 1\n1e-8 1\n", "2 columns"),
    ("0 1 0 2\n1e-8 nan 1e-8 2\n", "NaN"),
    ("0 1 0 2\n1e-8 1 1e-8 2\n2e-8 1 2.5e-8 2\n", "time columns differ"),
    ("0 1 2\n1e-8 1 2\n3e-8 1 2\n", "non-uniform time grid"),
]


def test_read_iq_errors(tmp_path):
    p = tmp_path / "out.dat"
    with pytest.raises(PiaroError, match="not found"):
        ac.read_iq(str(tmp_path / "none.dat"))
    p.write_text("")
    with pytest.raises(PiaroError, match="empty"):
        ac.read_iq(str(p))
    p.write_text(" time v(io) v(qo)\n")
    with pytest.raises(PiaroError, match="empty"):
        ac.read_iq(str(p))
    for text, match in BAD_WRDATA:
        p.write_text(text)
        with pytest.raises(PiaroError, match=match):
            ac.read_iq(str(p))


def test_acpr_input_errors(sig):
    t, x = sig
    bad = x.copy()
    bad[100] = np.nan
    with pytest.raises(PiaroError, match="NaN"):
        ac.acpr_dbc(t, bad)
    tb = t.copy()
    tb[50] += 0.01 * DT
    with pytest.raises(PiaroError, match="non-uniform time grid"):
        ac.acpr_dbc(tb, x)
    with pytest.raises(PiaroError, match="too few for 8 Welch segments"):
        ac.acpr_dbc(t[:4000], x[:4000])
    with pytest.raises(PiaroError, match="zero signal"):
        ac.acpr_dbc(t, 0 * x)
    t2, x2 = ac.qpsk_rrc(N, SEED, sps=2)        # 24 MHz: Nyquist 12 MHz < 22.5 MHz
    with pytest.raises(PiaroError, match="too low to hold the adjacent channel"):
        ac.acpr_dbc(t2, x2)
    with pytest.raises(PiaroError, match="not more than the RRC span"):
        ac.qpsk_rrc(ac.SPAN, SEED)
