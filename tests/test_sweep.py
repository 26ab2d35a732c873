"""pa_sweep post (piaro.sweep): a whole synthetic sweep with a known compression
point, the CLI, and bad inputs that must stop with a message and no figure."""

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
from piaro import PiaroError  # noqa: E402
from piaro import sweep  # noqa: E402

FIGURES = ("op1db_dbm", "pin_op1db_dbm", "gain_lin_db", "pae_op1db_pct",
           "hd2_op1db_dbc", "hd3_op1db_dbc", "vlv_max_v", "vhv_max_v")
FIG_LINE = re.compile(r"^(\w+) = (\S+)$")


def run(*args, env=None, cwd=ROOT):
    e = dict(os.environ)
    e.pop("SIGNOFF_DIR", None)
    e.update(env or {})
    return subprocess.run([sys.executable, "-m", "piaro.sweep", *map(str, args)],
                          cwd=cwd, capture_output=True, text=True, env=e, timeout=60)


def figures(stdout):
    out = {}
    for ln in stdout.splitlines():
        m = FIG_LINE.match(ln)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


@pytest.fixture(scope="module")
def rapp():
    r = run("--dir", CASES / "rapp_sweep", "--root", CASES / "netlist")
    assert r.returncode == 0, r.stderr
    return r


def test_rapp_sweep_compression_point(rapp):
    """Expected values: the analytic curve (fine quadrature of the amplifier's
    waveform) evaluated at the case's step grid, then the architecture's rule
    (gain of the lowest step, first downward crossing of gain_lin - 1 dB,
    linear interpolation in dB). Tolerance 0.002 dB / 0.01 % (the window files
    carry 7 significant digits)."""
    fig = figures(rapp.stdout)
    assert list(fig) == list(FIGURES)
    exp = mc.expected_sweep()
    for k in ("op1db_dbm", "pin_op1db_dbm", "gain_lin_db"):
        assert fig[k] == pytest.approx(exp[k], abs=2e-3), k
    assert fig["pae_op1db_pct"] == pytest.approx(exp["pae_op1db_pct"], abs=1e-2)
    assert fig["hd2_op1db_dbc"] == pytest.approx(exp["hd2_op1db_dbc"], abs=1e-2)
    assert fig["hd3_op1db_dbc"] == pytest.approx(exp["hd3_op1db_dbc"], abs=1e-2)
    # OP1dB = Pin + gain_lin - 1 at the interpolated point
    assert fig["op1db_dbm"] == pytest.approx(fig["pin_op1db_dbm"] + fig["gain_lin_db"] - 1,
                                             abs=1e-3)


def test_rapp_sweep_against_the_continuous_curve(rapp):
    """The true 1 dB point of the analytic curve (gain against its own value at
    -20 dBm, found on a 0.01 dB grid) is within 0.05 dB of the figure
    interpolated from the 1 dB fine steps."""
    fig = figures(rapp.stdout)
    pins = np.arange(-8.0, 0.0, 0.01)
    g0 = mc.expected_sweep()["gain_lin_db"]
    gains = []
    for p in pins:
        a1 = mc.analytic_harmonics(p, m=2048)[0]
        gains.append(10 * np.log10(a1 ** 2 / 100 / 1e-3) - p)
    gains = np.array(gains)
    j = int(np.argmax(gains <= g0 - 1))
    assert fig["pin_op1db_dbm"] == pytest.approx(pins[j], abs=0.05)


def test_gain_expansion_precedes_compression(rapp):
    """The case's gain rises above gain_lin before it compresses; compression is
    still found as the first downward crossing of gain_lin - 1 dB."""
    r = run("--dir", CASES / "rapp_sweep", "--root", CASES / "netlist", "--table")
    rows = [ln.split() for ln in r.stdout.splitlines()
            if ln.startswith(("coarse", "fine")) and ln.split()[-1] == "yes"]
    gains = [float(x[4]) for x in rows]
    assert max(gains) > gains[0] + 0.2


def test_fine_wins_over_coarse_at_same_pin():
    """The coarse window at -2 dBm has 0.5 dB more gain than the fine one; the
    fine step is used. Had the coarse one been used, compression would lie
    between -2 and -1 dBm instead of between -3 and -2 dBm."""
    r = run("--dir", CASES / "rapp_sweep", "--root", CASES / "netlist", "--table")
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    dup = [ln for ln in lines if ln.split()[:3] == ["coarse", "3", "-2.00"]]
    assert dup and dup[0].endswith("no (fine wins)")
    assert "compression: between Pin -3 and -2 dBm" in r.stdout
    assert "at step fine 4 (Pin -2 dBm" in r.stdout


def test_stress_at_the_compression_step(rapp):
    """Stress of every device at the first step at or past compression (fine,
    -2 dBm): node waves D + R*|A1|*cos, so each pair's maximum is
    |dD| + |dR|*|A1|, reached on a sample."""
    exp = mc.expected_sweep()
    per_dev, vlv, vhv = mc.expected_stress(exp["a1_at_step"])
    fig = figures(rapp.stdout)
    assert fig["vlv_max_v"] == pytest.approx(vlv, abs=1e-4)
    assert fig["vhv_max_v"] == pytest.approx(vhv, abs=1e-4)
    scans = [ln.split() for ln in rapp.stdout.splitlines() if ln.startswith("scan: ")]
    assert [s[1] for s in scans] == list(mc.EXPECTED_DEVICES)     # DR6: every device listed
    for s in scans:
        model, vmax, pair = per_dev[s[1]]
        assert s[2] == model
        assert float(s[3].removeprefix("max=")) == pytest.approx(vmax, abs=1e-4), s
        assert s[4] == f"pair={pair}", s
    assert not any(" = " in ln for ln in rapp.stdout.splitlines() if ln.startswith("scan:"))


def test_table_csv_png(tmp_path):
    csv, png = tmp_path / "sweep.csv", tmp_path / "sweep.png"
    r = run("--dir", CASES / "rapp_sweep", "--root", CASES / "netlist", "--table",
            "--csv", csv, "--png", png, "--run", "rapp_sweep", "--label", "model")
    assert r.returncode == 0, r.stderr
    text = csv.read_text().splitlines()
    assert text[0].startswith("# generated by python3 -m piaro.sweep")
    assert text[1].startswith("pass,k,pin_dbm,pout_dbm,gain_db,pae_pct,hd2_dbc,hd3_dbc,isup_ma")
    assert len(text) == 2 + len(mc.COARSE) + len(mc.FINE)
    pins = [float(x.split(",")[2]) for x in text[2:]]
    assert pins == sorted(pins)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    # PAE per step: (Pout - Pin) / (vdd * (mean isup + iref))
    row = [x.split(",") for x in text[2:] if x.startswith("fine,0,")][0]
    a1 = mc.analytic_harmonics(-6.0)[0]
    pout = 1e-3 * 10 ** (float(row[3]) / 10)
    pdc = mc.VDD * (mc.supply_mean(a1) + mc.IREF)
    assert float(row[5]) == pytest.approx(100 * (pout - 1e-3 * 10 ** (-0.6)) / pdc, abs=1e-3)
    assert float(row[8]) == pytest.approx(1e3 * mc.supply_mean(a1), abs=1e-4)


def test_signoff_dir_is_the_default_run_folder():
    r = run("--root", CASES / "netlist", env={"SIGNOFF_DIR": str(CASES / "rapp_sweep")})
    assert r.returncode == 0, r.stderr
    assert "op1db_dbm = " in r.stdout


def test_root_defaults_to_cwd():
    r = run("--dir", CASES / "rapp_sweep", cwd=CASES / "netlist",
            env={"PYTHONPATH": str(ROOT)})
    assert r.returncode == 0, r.stderr


@pytest.mark.parametrize("case,msg", [
    ("bad_grid", "non-uniform time grid"),
    ("bad_cycles", "not a whole number of cycles"),
    ("bad_missing_node", "missing node xdut.xps.mid"),
    ("bad_empty", "empty window file"),
    ("bad_plan_line", "unparsed line"),
    ("bad_nan", "NaN"),
    ("no_compression", "no step compresses by 1 dB"),
])
def test_bad_inputs_stop_with_message_and_no_figure(case, msg):
    r = run("--dir", CASES / case, "--root", CASES / "netlist", "--table")
    assert r.returncode != 0
    assert msg in r.stderr
    assert r.stderr.startswith("error: ")
    assert not figures(r.stdout)


def test_missing_plan_and_missing_netlist(tmp_path):
    r = run("--dir", tmp_path, "--root", CASES / "netlist")
    assert r.returncode != 0 and "plan file not found" in r.stderr
    r = run("--dir", CASES / "rapp_sweep", "--root", tmp_path)
    assert r.returncode != 0 and "netlist file not found" in r.stderr
    assert not figures(r.stdout)


# ---------------------------------------------------------------- unit level


def steps(pins, gains, passes=None):
    out = []
    for i, (p, g) in enumerate(zip(pins, gains)):
        out.append(SimpleNamespace(pin_dbm=p, gain_db=g, pout_dbm=p + g, pae_pct=10 + i,
                                   pass_name=(passes or ["fine"] * len(pins))[i], k=i,
                                   file=f"w{i}", used=True))
    return out


def test_first_downward_crossing_with_expansion_and_recovery():
    s = steps([-10, -8, -6, -4, -2, 0], [20.0, 20.6, 19.4, 18.6, 19.2, 17.0])
    c = sweep.Compression(s)
    assert c.gain_lin_db == 20.0
    t = (19.4 - 19.0) / (19.4 - 18.6)
    assert c.pin_dbm == pytest.approx(-6 + 2 * t)
    assert c.pout_dbm == pytest.approx(c.pin_dbm + 19.0)
    assert c.pae_pct == pytest.approx(12 + t)
    assert c.step is s[3]


def test_crossing_exactly_on_a_step():
    s = steps([-10, -8, -6], [20.0, 19.5, 19.0])
    c = sweep.Compression(s)
    assert c.pin_dbm == pytest.approx(-6) and c.step is s[2]


def test_no_crossing_and_single_step():
    with pytest.raises(PiaroError, match="no step compresses"):
        sweep.Compression(steps([-10, -8], [20.0, 19.5]))
    with pytest.raises(PiaroError, match="at least two"):
        sweep.Compression(steps([-10], [20.0]))


def test_crossing_across_a_wide_gap_is_an_error():
    # the small-signal step at -30 dBm, then a fine pass that starts already 1.5 dB compressed
    s = steps([-30, -12, -11.5], [20.0, 18.5, 18.2], ["coarse", "fine", "fine"])
    with pytest.raises(PiaroError, match="18.00 dB apart"):
        sweep.Compression(s)


def test_order_fine_wins_and_same_pass_duplicate_is_an_error():
    s = steps([-2, -4, -2], [19.0, 19.8, 18.0], ["coarse", "fine", "fine"])
    all_steps, used = sweep.order(s)
    assert [x.pin_dbm for x in used] == [-4, -2] and used[1].pass_name == "fine"
    assert [x.used for x in all_steps] == [True, False, True]
    with pytest.raises(PiaroError, match="two fine windows at Pin -2"):
        sweep.order(steps([-2, -2], [1, 1], ["fine", "fine"]))


def test_drop_and_tone_at_the_compression_step():
    """--drop NAME=A,B prints the mean of V(A) - V(B) and --tone NAME=N the f0 amplitude of V(N),
    both over the window at compression: checked against the window file read here directly."""
    r = run("--dir", CASES / "rapp_sweep", "--root", CASES / "netlist",
            "--drop", "drop_v=vdd,xdut.rd", "--tone", "rd_rf_v=xdut.rd")
    assert r.returncode == 0, r.stderr
    fig = figures(r.stdout)
    win = re.search(r"^compression: .*\(Pin \S+ dBm, (\S+)\)$", r.stdout, re.M).group(1)
    plan = (CASES / "rapp_sweep" / "sweep_plan.txt").read_text()
    col = {m.group(2): m.group(1) for m in re.finditer(r"^node = (s\d+) (\S+)$", plan, re.M)}
    lines = [ln for ln in (CASES / "rapp_sweep" / win).read_text().splitlines()
             if not ln.startswith("#")]
    head = lines[0].split()
    data = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    vdd, rd = data[:, head.index(col["vdd"])], data[:, head.index(col["xdut.rd"])]
    assert fig["drop_v"] == pytest.approx(np.mean(vdd - rd), abs=1e-9)
    a1 = 2 * abs(np.fft.rfft(rd)[16]) / len(rd)
    assert fig["rd_rf_v"] == pytest.approx(a1, rel=1e-9)


@pytest.mark.parametrize("opt", [("--drop", "x=vdd"), ("--drop", "=vdd,xdut.rd"),
                                 ("--tone", "novalue"), ("--tone", "x=no.such.node")])
def test_drop_and_tone_bad_arguments(opt):
    r = run("--dir", CASES / "rapp_sweep", "--root", CASES / "netlist", *opt)
    assert r.returncode != 0
    assert "error:" in r.stderr and not figures(r.stdout)
