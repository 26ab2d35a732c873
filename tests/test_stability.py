"""pa_sp post (piaro.stability): Mu of two-ports with a known answer, S at
4.8 GHz, the CLI and bad inputs."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import make_cases as mc  # noqa: E402
from piaro import PiaroError  # noqa: E402
from piaro import stability as st  # noqa: E402


def run(*args):
    e = dict(os.environ)
    e.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "-m", "piaro.stability", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, env=e, timeout=60)


def figures(stdout):
    return {ln.split(" = ")[0]: float(ln.split(" = ")[1])
            for ln in stdout.splitlines() if " = " in ln}


def mu_loop(s11, s12, s21, s22):
    """Mu written out term by term with Python complex numbers."""
    d = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - d * s11.conjugate()) + abs(s12 * s21))


@pytest.mark.parametrize("name", ["sp_series_l.dat", "sp_pi.dat"])
def test_lossless_passive_two_port_has_mu_one(name):
    """A lossless reciprocal two-port (series L; pi of C-L-C) sits exactly on
    the stability boundary: Mu = 1 at every frequency."""
    f, s = st.read_sp(str(CASES / name))
    assert np.allclose(st.mu(s), 1.0, atol=1e-9)
    r = run("--dir", CASES, "--file", name)
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout)["mu_min"] == pytest.approx(1.0, abs=1e-5)


def test_series_l_s_parameters_at_f0():
    z = 1j * 2 * np.pi * 4.8e9 * 1e-9
    r = run("--dir", CASES, "--file", "sp_series_l.dat")
    fig = figures(r.stdout)
    assert fig["s21_db"] == pytest.approx(20 * np.log10(abs(100 / (z + 100))), abs=1e-4)
    assert fig["s11_db"] == pytest.approx(20 * np.log10(abs(z / (z + 100))), abs=1e-4)
    assert fig["s22_db"] == fig["s11_db"]


def test_unilateral_amplifier_mu_is_one_over_s22():
    """With S12 = 0: D = S11 S22, so |S22 - D S11*| = |S22| (1 - |S11|^2) and
    Mu = 1/|S22| (not (1 - |S11|^2)/|S22|, which it equals only for S11 = 0)."""
    f, s = st.read_sp(str(CASES / "sp_unilateral.dat"))
    assert np.all(s[:, 0, 1] == 0)
    mu = st.mu(s)
    assert np.allclose(mu, 1 / np.abs(s[:, 1, 1]), rtol=1e-12)
    assert not np.allclose(mu, (1 - np.abs(s[:, 0, 0]) ** 2) / np.abs(s[:, 1, 1]))
    r = run("--dir", CASES, "--file", "sp_unilateral.dat")
    fig = figures(r.stdout)
    k = int(np.argmax(np.abs(s[:, 1, 1])))
    assert fig["mu_min"] == pytest.approx(1 / abs(s[k, 1, 1]), rel=1e-5)
    assert fig["mu_min_ghz"] == pytest.approx(f[k] / 1e9, abs=1e-6)


def test_mu_against_term_by_term_formula():
    f, s = st.read_sp(str(CASES / "sp_amp.dat"))
    mu = st.mu(s)
    for i in range(0, len(f), 7):
        assert mu[i] == pytest.approx(mu_loop(s[i, 0, 0], s[i, 0, 1], s[i, 1, 0], s[i, 1, 1]),
                                      rel=1e-12)


def test_mu_agrees_with_skrf_rollet_criterion():
    """scikit-rf has Rollet's K (Network.stability) but no Mu. Mu > 1 holds
    exactly when K > 1 and |D| < 1: checked on the amplifier case and on 2000
    random two-ports."""
    rng = np.random.default_rng(7)
    f, s_amp = st.read_sp(str(CASES / "sp_amp.dat"))
    n = 2000
    s_rand = (rng.uniform(0, 0.95, (n, 2, 2)) * np.exp(1j * rng.uniform(-np.pi, np.pi, (n, 2, 2))))
    s_rand[:, 1, 0] *= rng.uniform(0.5, 12, n)         # amplifiers: |S21| up to 12
    s_rand[:, 0, 1] *= rng.uniform(0.0, 0.3, n)
    for s in (s_amp, s_rand):
        freq = np.arange(1, len(s) + 1) * 1e8
        net = st.network(freq, s)
        assert isinstance(net, skrf.Network)
        k = net.stability
        d = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
        mu = st.mu(net.s)
        margin = np.abs(mu - 1) > 1e-9
        assert np.array_equal((mu > 1)[margin], ((k > 1) & (d < 1))[margin])
    # the amplifier case is conditionally stable near 9 GHz
    assert st.mu(s_amp).min() < 1


def test_amplifier_case_cli_and_interpolation_free_f0():
    f, s = st.read_sp(str(CASES / "sp_amp.dat"))
    r = run("--dir", CASES, "--file", "sp_amp.dat")
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    assert list(fig) == ["s21_db", "s11_db", "s22_db", "mu_min", "mu_min_ghz",
                         "mu_band_min", "mu_band_min_ghz"]
    s11, s12, s21, s22 = mc.sp_amp(np.array([4.8e9]))       # 4.8 GHz is a data point
    # figures are printed to six significant digits
    assert fig["s21_db"] == pytest.approx(20 * np.log10(abs(s21[0])), abs=1e-4)
    assert fig["s11_db"] == pytest.approx(20 * np.log10(abs(s11[0])), abs=1e-4)
    assert fig["s22_db"] == pytest.approx(20 * np.log10(abs(s22[0])), abs=1e-4)
    assert st.s_at(f, s, 4.8e9)[1, 0] == s[np.argmin(abs(f - 4.8e9)), 1, 0]
    mu = st.mu(s)
    assert fig["mu_min"] == pytest.approx(mu.min(), rel=1e-5)
    assert fig["mu_min_ghz"] == pytest.approx(f[np.argmin(mu)] / 1e9)
    assert 8.5 < fig["mu_min_ghz"] < 9.5


@pytest.mark.parametrize("name,grid", [("sp_amp.dat", mc.F_ON_GRID),
                                       ("sp_unilateral.dat", mc.F_OFF_GRID)])
def test_mu_band_min_is_the_least_mu_from_2_to_8_ghz(name, grid):
    """DR19: the least Mu over the points from 2 to 8 GHz, Mu computed here from the
    case's own two-port functions. sp_amp dips below 1 near 9 GHz, outside the band: the
    band's least Mu is higher and elsewhere; sp_unilateral's grid does not fall on 2 or 8 GHz."""
    fun = {"sp_amp.dat": mc.sp_amp, "sp_unilateral.dat": mc.sp_unilateral}[name]
    f = grid[(grid >= 2e9) & (grid <= 8e9 * (1 + 1e-9))]
    s11, s12, s21, s22 = fun(f)
    mu = [mu_loop(complex(a), complex(b), complex(c), complex(d))
          for a, b, c, d in zip(s11, s12, s21, s22)]
    fig = figures(run("--dir", CASES, "--file", name).stdout)
    assert fig["mu_band_min"] == pytest.approx(min(mu), rel=1e-5)
    assert fig["mu_band_min_ghz"] == pytest.approx(f[int(np.argmin(mu))] / 1e9, abs=1e-6)
    if name == "sp_amp.dat":
        assert fig["mu_min"] < 1 < fig["mu_band_min"]


def test_off_grid_f0_is_interpolated_linearly_in_complex_s():
    """sp_unilateral has points every 0.29 GHz; 4.8 GHz lies between two."""
    f = mc.F_OFF_GRID
    hi = int(np.searchsorted(f, 4.8e9))
    lo = hi - 1
    assert f[lo] < 4.8e9 < f[hi]
    a = mc.sp_unilateral(f[[lo, hi]])
    t = (4.8e9 - f[lo]) / (f[hi] - f[lo])
    s21 = a[2][0] + t * (a[2][1] - a[2][0])
    s11 = a[0][0] + t * (a[0][1] - a[0][0])
    ff, ss = st.read_sp(str(CASES / "sp_unilateral.dat"))
    got = st.s_at(ff, ss, 4.8e9)
    assert got[1, 0] == pytest.approx(s21, abs=1e-12)
    assert got[0, 0] == pytest.approx(s11, abs=1e-12)
    fig = figures(run("--dir", CASES, "--file", "sp_unilateral.dat").stdout)
    assert fig["s21_db"] == pytest.approx(20 * np.log10(abs(s21)), abs=1e-4)
    assert fig["s11_db"] == pytest.approx(20 * np.log10(abs(s11)), abs=1e-4)
    # linear in complex S differs from the true value between points
    true = mc.sp_unilateral(np.array([4.8e9]))[2][0]
    assert abs(20 * np.log10(abs(true)) - fig["s21_db"]) < 0.1


def test_png_and_csv(tmp_path):
    png, csv = tmp_path / "sp.png", tmp_path / "sp.csv"
    r = run("--dir", CASES, "--file", "sp_amp.dat", "--png", png, "--csv", csv,
            "--run", "test-run")
    assert r.returncode == 0, r.stderr
    data = png.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    w, h = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert (w, h) == (600, 400)
    lines = csv.read_text().splitlines()
    assert lines[0].startswith("# generated by python3 -m piaro.stability")
    assert lines[1] == "freq_ghz,s11_db,s21_db,s12_db,s22_db,mu"
    assert len(lines) == 2 + len(mc.F_ON_GRID)


@pytest.mark.parametrize("name,msg", [
    ("sp_narrow.dat", "do not cover 0.5 to 15 GHz"),
    ("sp_above_f0.dat", "4.8 GHz is outside the data"),
    ("no_such.dat", "not found"),
])
def test_bad_sp_files(name, msg):
    r = run("--dir", CASES, "--file", name)
    assert r.returncode != 0 and msg in r.stderr and r.stdout == ""


def test_bad_sp_contents(tmp_path):
    src = (CASES / "sp_amp.dat").read_text().splitlines()
    cases = [
        ([src[0], "frequency S_1_1 S_2_1 S_2_1 S_1_1 S_1_2 S_1_2 S_2_2 S_2_2"] + src[2:],
         "must name one S-parameter twice"),
        ([src[0], src[1].replace("S_2_2 S_2_2", "S_1_1 S_1_1")] + src[2:], "appears twice"),
        (src[:2] + [src[2].replace(src[2].split()[3], "nan", 1)] + src[3:], "NaN"),
        (src[:2] + [src[2] + " 1"] + src[3:], "fields, want 9"),
        (src[:2] + [src[3], src[2]] + src[4:], "strictly increasing"),
        (src[:2], "header only"),
        ([src[0]], "empty S-parameter file"),
    ]
    for lines, msg in cases:
        p = tmp_path / "sp.dat"
        p.write_text("\n".join(lines) + "\n")
        with pytest.raises(PiaroError, match=msg):
            st.read_sp(str(p))
