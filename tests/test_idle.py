"""pa_idle post (piaro.idle): the operating point's check and the stress scan of the en-low window."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import make_cases as mc  # noqa: E402


def run(*args):
    e = dict(os.environ)
    e.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "-m", "piaro.idle", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=e, timeout=60)


def test_idle_off_stress():
    """A DC window of 100 samples (no whole cycles, not a power of two) is
    accepted. Expected: lv max is M3's drain at 0.25 V over its grounded gate,
    source and bulk; hv max is the power-stage drain at 2.1 V plus its wobble."""
    r = run("--dir", CASES / "idle_off", "--root", CASES / "netlist")
    assert r.returncode == 0, r.stderr
    fig = {ln.split(" = ")[0]: float(ln.split(" = ")[1])
           for ln in r.stdout.splitlines() if " = " in ln}
    assert list(fig) == ["voff_lv_max_v", "voff_hv_max_v"]
    assert fig["voff_lv_max_v"] == pytest.approx(0.25, abs=1e-6)
    t = mc.grid(50e-9, n=100, dt=1e-9)
    exp_hv = np.max(2.1 + 0.01 * np.sin(2 * np.pi * t / 37e-9))
    assert fig["voff_hv_max_v"] == pytest.approx(exp_hv, abs=1e-6)
    scans = [ln for ln in r.stdout.splitlines() if ln.startswith("scan: ")]
    assert len(scans) == len(mc.EXPECTED_DEVICES)
    assert "op: dynamic gmin stepping, no transient fallback" in r.stdout.splitlines()


def _copy_case(tmp_path, plan_edit=None, window_edit=None, log=None):
    """idle_off in tmp_path, with its plan and window edited, or another log as run.log
    (None: idle_off's own; False: none)."""
    src = CASES / "idle_off"
    plan = (src / "idle_plan.txt").read_text()
    win = (src / "off.dat").read_text()
    if plan_edit:
        plan = plan_edit(plan)
    if window_edit:
        win = window_edit(win)
    (tmp_path / "idle_plan.txt").write_text(plan)
    (tmp_path / "off.dat").write_text(win)
    if log is not False:
        (tmp_path / "run.log").write_text((log or src / "run.log").read_text())
    return tmp_path


def test_idle_op_newton(tmp_path):
    """A log without stepping notes: the operating point came from Newton's first try."""
    d = _copy_case(tmp_path, log=CASES / "idle_logs" / "newton.log")
    r = run("--dir", d, "--root", CASES / "netlist")
    assert r.returncode == 0, r.stderr
    assert "op: Newton, no transient fallback" in r.stdout.splitlines()


@pytest.mark.parametrize("log,msg", [
    (CASES / "idle_logs" / "fallback.log", "fell back to a transient operating point"),
    (CASES / "idle_logs" / "cut.log", "no 'Initial Transient Solution' table"),
    (False, "ngspice log not found"),
])
def test_idle_op_refused(tmp_path, log, msg):
    """A run whose operating point came from ngspice's transient fallback, whose log stops
    before the operating point, or has no log, is refused: no scan, no figure, exit status 2."""
    d = _copy_case(tmp_path, log=log)
    r = run("--dir", d, "--root", CASES / "netlist")
    assert r.returncode == 2
    assert msg in r.stderr, r.stderr
    assert r.stdout == ""


def _jitter(text):
    lines = text.splitlines()
    f = lines[10].split()
    f[0] = f"{float(f[0]) + 0.3e-9:.12e}"
    lines[10] = " ".join(f)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("plan_edit,window_edit,msg", [
    (lambda p: p + "window = off 1 0 off.dat\n", None, "want exactly one"),
    (lambda p: p.replace("window = off", "window = fine"), None, "window pass 'fine'"),
    (lambda p: p.replace("node = s1 xdut.xcg.top\n", ""), None, "missing node xdut.xcg.top"),
    (None, _jitter, "non-uniform time grid"),
    (None, lambda w: w.splitlines()[0] + "\n", "empty window file"),
    (None, lambda w: w.replace(" s19\n", " sx\n", 1), "missing column s19"),
])
def test_idle_errors(tmp_path, plan_edit, window_edit, msg):
    d = _copy_case(tmp_path, plan_edit, window_edit)
    r = run("--dir", d, "--root", CASES / "netlist")
    assert r.returncode != 0
    assert msg in r.stderr, r.stderr
    assert " = " not in r.stdout
