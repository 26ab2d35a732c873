"""pa_sweep post's stage figures (DR13, DR15, DR16, DR18): a synthetic sweep whose stage nodes
have known compression, means, trough and coil currents (tests/cases/stage_sweep)."""

import os
import re
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import make_cases as mc  # noqa: E402
from piaro import sweep  # noqa: E402

FIG_LINE = re.compile(r"^(\w+) = (\S+)$")
#: The options of signoff/piaro.toml's pa_sweep post, on the tiny netlist's node names.
STAGE_OPTS = ("--comp", "drv_comp_db=rfin,xdut.dd", "--comp", "ps_comp_db=xdut.gps,xdut.dps",
              "--idc", "idc_drv_ma=ild", "--idc", "idc_ps_ma=ilsh",
              "--rest", "mid_ps_rest_v=xdut.xps.mid", "--rest", "mid_drv_rest_v=xdut.xdrv.mid",
              "--tone", "vd3_f0_v=xdut.dps", "--trough", "g3_min_v=xdut.gps",
              "--tone", "vcg_rf_v=xdut.vcgp")


def run(*args):
    e = dict(os.environ)
    e.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "-m", "piaro.sweep", "--dir", CASES / "stage_sweep",
                           "--root", CASES / "netlist", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, env=e, timeout=60)


def figures(stdout):
    return {m.group(1): float(m.group(2))
            for m in map(FIG_LINE.match, stdout.splitlines()) if m}


@pytest.fixture(scope="module")
def staged():
    r = run(*STAGE_OPTS)
    assert r.returncode == 0, r.stderr
    return figures(r.stdout)


def test_stage_figures_have_their_known_values(staged):
    """Tolerances: the window files carry 7 significant digits."""
    exp = mc.expected_stage()
    tol = dict(amp_comp_db=2e-3, drv_comp_db=1e-4, ps_comp_db=1e-4, idc_drv_ma=1e-4,
               idc_ps_ma=1e-4, mid_ps_rest_v=1e-6, mid_drv_rest_v=1e-6, vd3_f0_v=1e-5,
               g3_min_v=1e-6, vcg_rf_v=1e-6)
    assert set(exp) == set(tol)
    for k, v in exp.items():
        assert staged[k] == pytest.approx(v, abs=tol[k]), k


def test_stage_window_is_the_step_at_compression(staged):
    """The compression window is the first step at or past the 1 dB point (fine, -2 dBm),
    whose gain is 1.29 dB under gain_lin: amp_comp_db is that, not 1 dB."""
    r = run("--table", *STAGE_OPTS)
    assert "at step fine 4 (Pin -2 dBm" in r.stdout
    row = [ln.split() for ln in r.stdout.splitlines() if ln.split()[:3] == ["fine", "4", "-2.00"]]
    assert staged["amp_comp_db"] == pytest.approx(staged["gain_lin_db"] - float(row[0][4]),
                                                  abs=2e-3)
    assert staged["amp_comp_db"] > 1.0


def test_stage_options_leave_the_other_figures_alone(staged):
    base = figures(run().stdout)
    assert base and all(staged[k] == v for k, v in base.items())


def test_fall_is_the_lowest_steps_mean_less_the_compression_steps():
    """--fall on the power-stage gate, whose mean rises with drive in the case: a negative fall,
    in mV, from the same step definitions as the case."""
    r = run("--fall", "g3_fall_mv=xdut.gps")
    assert r.returncode == 0, r.stderr
    low = min(mc.COARSE + mc.FINE)
    exp = 1e3 * (mc.stage_dc(low)[2] - mc.stage_dc(mc.expected_sweep()["step_pin"])[2])
    assert exp < 0
    assert figures(r.stdout)["g3_fall_mv"] == pytest.approx(exp, abs=1e-3)


@pytest.mark.parametrize("opt,msg", [
    (("--fall", "x=no.such.node"), "missing node no.such.node"),
    (("--idc", "x=isupp"), "isupp is not a `column =` of the plan"),
    (("--comp", "x=xdut.rd,xdut.dps"), "node xdut.rd: no f0 tone"),
    (("--rest", "x=no.such.node"), "missing node no.such.node"),
    (("--trough", "x"), "expected NAME=NODE1"),
    (("--comp", "x=xdut.gps"), "expected NAME=NODE1,NODE2"),
    (("--idc", "vlv_max_v=ild"), "figure vlv_max_v is asked for twice"),
])
def test_bad_stage_options_stop_with_no_figure(opt, msg):
    r = run(*opt)
    assert r.returncode != 0
    assert msg in r.stderr and r.stderr.startswith("error: ")
    assert not figures(r.stdout)


# ---------------------------------------------------------------- unit level


def fake(volts, columns=None):
    """A plan and a compression whose windows hold the given node waves and columns."""
    nodes = [(f"s{i}", n) for i, n in enumerate(volts)]
    cols = {f"s{i}": np.asarray(v, dtype=float) for i, v in enumerate(volts.values())}
    cols.update(columns or {})
    win = SimpleNamespace(column=lambda name, what="": cols[name])
    plan = SimpleNamespace(path="plan", nodes=nodes, cycles=mc.CYCLES, columns=list(columns or {}),
                           node_columns=lambda: {n: c for c, n in nodes})
    step = SimpleNamespace(win=win, gain_db=19.0)
    return plan, SimpleNamespace(step=step, gain_lin_db=20.0), step


@pytest.mark.xfail(strict=True, reason="g3_min_v is the least sample: with 64 samples a cycle a "
                   "trough between two samples reads up to A*(1 - cos(pi/64)) = 0.12 % of the "
                   "swing high (0.7 mV at 0.6 V of swing); no interpolation is done")
def test_trough_between_samples_is_exact():
    th = 2 * np.pi * np.arange(mc.SAMPLES) / (mc.SAMPLES / mc.CYCLES)
    g = 0.45 + 0.6 * np.cos(th + np.pi / 64)          # trough half a sample off the grid
    plan, comp, rest = fake({"g": g})
    figs = dict(sweep.stage_figures(plan, comp, rest, [], [], [], [("g3_min_v", "g")]))
    assert figs["g3_min_v"] == pytest.approx(0.45 - 0.6, abs=1e-6)


def test_trough_on_a_sample_and_compression_sign():
    """A stage whose gain falls reads positive dB; one that expands reads negative."""
    th = 2 * np.pi * np.arange(mc.SAMPLES) / (mc.SAMPLES / mc.CYCLES)
    plan, comp, _ = fake({"a": np.cos(th), "b": 2 * np.cos(th), "g": 0.45 + 0.6 * np.cos(th)})
    rest = fake({"a": np.cos(th), "b": 2.2 * np.cos(th), "g": np.zeros_like(th)})[2]
    figs = dict(sweep.stage_figures(plan, comp, rest, [("c", "a", "b")], [], [],
                                    [("t", "g")]))
    assert figs["amp_comp_db"] == pytest.approx(1.0)
    assert figs["c"] == pytest.approx(20 * np.log10(2.2 / 2.0), abs=1e-12)
    assert figs["t"] == pytest.approx(0.45 - 0.6, abs=1e-12)
    rest.win, comp.step.win = comp.step.win, rest.win
    figs = dict(sweep.stage_figures(plan, comp, rest, [("c", "a", "b")], [], [], []))
    assert figs["c"] == pytest.approx(-20 * np.log10(2.2 / 2.0), abs=1e-12)


@pytest.mark.parametrize("ratio,phi", [(0.2, 180.0), (0.1, -90.0), (0.35, 30.0), (0.05, 0.0)])
def test_third_harmonic_ratio_and_phase(ratio, phi):
    """A window |V1| cos(th + a) + |V3| cos(3 (th + a) + phi) on a grid of 16 cycles: the ratio
    and phi come back whatever the phase a of V1, plus a DC part and a fifth harmonic."""
    n, cycles, a = 1024, 16, 0.7
    th = 2 * np.pi * cycles * np.arange(n) / n
    v = 1.3 + 0.9 * np.cos(th + a) + 0.9 * ratio * np.cos(3 * (th + a) + np.radians(phi)) \
        + 0.05 * np.cos(5 * th)
    got_ratio, got_phi = sweep.third_harmonic(v, cycles, "d")
    assert got_ratio == pytest.approx(ratio, abs=1e-9)
    dphi = (got_phi - phi + 180.0) % 360.0 - 180.0
    assert abs(dphi) < 1e-6
    assert -180.0 < got_phi <= 180.0


def test_third_harmonic_option_needs_two_nodes():
    r = run("--h3", "v3v1=xdut.dps")
    assert r.returncode != 0 and "--h3 'v3v1=xdut.dps': expected NAME=NODE1,NODE2" in r.stderr


def test_tone_across_a_quiet_reference_equals_the_tone():
    """vdd carries no f0 in the case, so the drain's f0 across vdd is the drain's own; across
    itself it is nothing."""
    r = run("--tone", "a=xdut.dps", "--tone-across", "b=xdut.dps,vdd",
            "--tone-across", "c=xdut.dps,xdut.dps")
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["b"] == pytest.approx(f["a"], rel=1e-9) and f["a"] > 0.1
    assert f["c"] == 0.0
