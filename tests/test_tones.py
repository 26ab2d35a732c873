"""Coherent tone analysis and window/plan reading (piaro.tones)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import make_cases as mc  # noqa: E402
from piaro import PiaroError  # noqa: E402
from piaro import tones  # noqa: E402


def test_tone_10dbm_power_and_harmonics():
    """A 4.8 GHz tone of 10 dBm into 50 ohm with HD2 -35 dBc and HD3 -20 dBc,
    a DC offset, an unrelated 7th harmonic and a window starting at an
    arbitrary time: the coherent DFT recovers each within 0.001 dB."""
    win = tones.read_window(str(CASES / "tone_10dbm.dat"))
    dt = tones.check_coherent(win, mc.F0, mc.CYCLES, mc.SAMPLES)
    assert dt == pytest.approx(mc.DT, rel=1e-9)
    a = tones.harmonics(win.column("rfout"), mc.CYCLES, 3)
    assert tones.power_dbm(a[1], 50.0) == pytest.approx(10.0, abs=1e-3)
    assert tones.hd_dbc(a[2], a[1]) == pytest.approx(-35.0, abs=1e-3)
    assert tones.hd_dbc(a[3], a[1]) == pytest.approx(-20.0, abs=1e-3)
    assert a[0].real == pytest.approx(mc.TONE["dc"], abs=1e-6)
    assert np.angle(a[1]) == pytest.approx(0.3, abs=1e-5)
    # supply current with a known mean (ripple at f0 and 2f0 averages out)
    assert np.mean(win.column("isup")) == pytest.approx(0.040, abs=1e-8)
    assert np.mean(win.column("iref")) == pytest.approx(100e-6, rel=1e-6)


def test_power_dbm_of_one_volt_into_50_ohm():
    # |V| = 1 V peak across 50 ohm: 1/(2*50) W = 10 mW = 10 dBm
    assert tones.power_dbm(1.0, 50.0) == pytest.approx(10.0, abs=1e-12)
    assert tones.power_dbm(1j * math.sqrt(2), 50.0) == pytest.approx(10 + 10 * math.log10(2))
    with pytest.raises(PiaroError, match="no fundamental"):
        tones.power_dbm(0.0, 50.0)


def test_harmonic_bins_in_memory():
    n, cycles = 1024, 16
    th = 2 * np.pi * cycles * np.arange(n) / n
    x = 0.7 * np.cos(th - 1.0) + 0.2 * np.sin(2 * th) + 0.05 * np.cos(3 * th + 2.0) + 0.3
    a = tones.harmonics(x, cycles, 3)
    assert a[0].real == pytest.approx(0.3)
    assert abs(a[1]) == pytest.approx(0.7) and np.angle(a[1]) == pytest.approx(-1.0)
    assert abs(a[2]) == pytest.approx(0.2)
    assert abs(a[3]) == pytest.approx(0.05) and np.angle(a[3]) == pytest.approx(2.0)
    with pytest.raises(PiaroError, match="Nyquist"):
        tones.harmonics(x[:64], 16, 3)


def test_hd_floor():
    assert tones.hd_dbc(0.0, 1.0) == tones.HD_FLOOR_DBC


def _win(t, cols=None):
    cols = cols or {"rfout": np.cos(2 * np.pi * mc.F0 * t)}
    names = ["ta"] + list(cols)
    data = np.column_stack([t] + list(cols.values()))
    return tones.WindowData("mem", names, data)


def test_non_uniform_grid_file_is_an_error():
    win = tones.read_window(str(CASES / "bad_grid" / "coarse_00.dat"))
    with pytest.raises(PiaroError, match="non-uniform time grid"):
        tones.check_grid(win)


def test_not_whole_cycles_file_is_an_error():
    win = tones.read_window(str(CASES / "bad_cycles" / "coarse_00.dat"))
    with pytest.raises(PiaroError, match="not a whole number of cycles"):
        tones.check_coherent(win, mc.F0, mc.CYCLES, mc.SAMPLES)


def test_window_with_both_end_points_is_an_error_with_a_hint():
    period = mc.CYCLES / mc.F0
    t = np.linspace(0, period, mc.SAMPLES)        # 1023 steps span the period
    with pytest.raises(PiaroError, match="both end points"):
        tones.check_coherent(_win(t), mc.F0, mc.CYCLES, mc.SAMPLES)


def test_sample_count_must_match_plan_and_be_power_of_two():
    t = mc.grid(0.0, n=512, dt=mc.DT * 2)
    with pytest.raises(PiaroError, match="plan says samples = 1024"):
        tones.check_coherent(_win(t), mc.F0, mc.CYCLES, mc.SAMPLES)
    t = mc.grid(0.0, n=1000, dt=mc.CYCLES / mc.F0 / 1000)
    with pytest.raises(PiaroError, match="not a power of two"):
        tones.check_coherent(_win(t), mc.F0, mc.CYCLES, 1000)


def test_grid_tolerance_edge():
    t = mc.grid(1e-6)
    ok = t.copy()
    ok[10] += 0.0004 * mc.DT          # within 1e-3 of a step
    tones.check_coherent(_win(ok), mc.F0, mc.CYCLES, mc.SAMPLES)
    bad = t.copy()
    bad[10] += 0.002 * mc.DT
    with pytest.raises(PiaroError, match="non-uniform"):
        tones.check_grid(_win(bad))


def test_empty_and_nan_files_are_errors():
    with pytest.raises(PiaroError, match="empty window file"):
        tones.read_window(str(CASES / "bad_empty" / "coarse_00.dat"))
    with pytest.raises(PiaroError, match="NaN"):
        tones.read_window(str(CASES / "bad_nan" / "coarse_00.dat"))
    with pytest.raises(PiaroError, match="not found"):
        tones.read_window(str(CASES / "no_such_file.dat"))


def test_window_row_errors(tmp_path):
    p = tmp_path / "w.dat"
    p.write_text("ta rfout\n0 1\n1e-12 2 3\n")
    with pytest.raises(PiaroError, match=r"w.dat:3: 3 fields, the header has 2"):
        tones.read_window(str(p))
    p.write_text("ta rfout\n0 1\n1e-12 abc\n")
    with pytest.raises(PiaroError, match="unparsed line"):
        tones.read_window(str(p))
    p.write_text("ta rfout rfout\n0 1 2\n")
    with pytest.raises(PiaroError, match="duplicate column"):
        tones.read_window(str(p))
    p.write_text("ta rfout\n")
    with pytest.raises(PiaroError, match="header only"):
        tones.read_window(str(p))
    p.write_text("0 1\n1 2\n")
    with pytest.raises(PiaroError, match="not a header"):
        tones.read_window(str(p))


def test_missing_column_names_the_column():
    win = tones.read_window(str(CASES / "tone_10dbm.dat"))
    with pytest.raises(PiaroError, match="missing column 's7'"):
        win.column("s7")


def test_read_plan_of_the_sweep_case():
    plan = tones.read_plan(str(CASES / "rapp_sweep" / "sweep_plan.txt"), ("coarse", "fine"))
    assert plan.f0_hz == 4.8e9 and plan.cycles == 16 and plan.samples == 1024
    assert plan.vdd_v == 1.9 and plan.r0_ohm == 50
    assert plan.columns == ["rfout", "isup", "iref"]
    assert ("s0", "xdut.xcg.enb") in plan.nodes
    assert len(plan.windows) == len(mc.COARSE) + len(mc.FINE)
    w = plan.windows[0]
    assert (w.pass_name, w.k, w.pin_dbm, w.file) == ("coarse", 0, -20.0, "coarse_00.dat")


@pytest.mark.parametrize("line,msg", [
    ("foo = 1", "unknown key 'foo'"),
    ("f0_hz = 4.8e9", "f0_hz given twice"),
    ("samples = 1000", "not a power of two"),
    ("cycles = 16.5", "not an integer"),
    ("node = s0 xdut.other", "column s0 given twice"),
    ("node = q1 xdut.other", "unparsed node line"),
    ("node = s99 0", "ground"),
    ("window = hot 0 0 a.dat", "window pass 'hot'"),
    ("window = fine 0 x a.dat", "PIN_DBM"),
    ("window = fine 9", "unparsed window line"),
    ("vdd_v 1.7", "unparsed line"),
    ("window = fine 0 -3 b.dat", "window fine 0 given twice"),
])
def test_plan_errors(tmp_path, line, msg):
    base = ["# plan", "f0_hz = 4.8e9", "cycles = 16", "samples = 1024", "vdd_v = 1.9",
            "r0_ohm = 50", "node = s0 xdut.a", "window = fine 0 -2 a.dat"]
    key = line.split("=")[0].strip()
    if msg in ("not a power of two", "not an integer"):
        base = [b for b in base if not b.startswith(key)]   # a bad value, not a repeat
    p = tmp_path / "plan.txt"
    p.write_text("\n".join(base + [line]) + "\n")
    with pytest.raises(PiaroError, match=msg):
        tones.read_plan(str(p), ("coarse", "fine"))


def test_plan_missing_key_and_no_window(tmp_path):
    p = tmp_path / "plan.txt"
    p.write_text("cycles = 16\nwindow = fine 0 0 a.dat\n")
    plan = tones.read_plan(str(p), ("fine",))
    with pytest.raises(PiaroError, match="missing key 'f0_hz'"):
        plan.f0_hz
    p.write_text("cycles = 16\n")
    with pytest.raises(PiaroError, match="no window lines"):
        tones.read_plan(str(p), ("fine",))
