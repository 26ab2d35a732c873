"""`python3 -m piaro.sweep`: post of the pa_sweep bench (sweep_plan.txt and its windows).

The small-signal gain is the lowest step's; where both passes hold one Pin, the fine step wins.
HD2, HD3, the stress scan and the option figures come from one window, the first step at or past
compression (so the stage compressions add up to about amp_comp_db, not to 1 dB); --rest figures
come from the lowest step, --fall figures from both. The table and CSV are written before the
compression search.
"""

import argparse
import math
import os
import sys

import numpy as np

from . import PiaroError, cli_main, design_arguments, print_figures, run_dir
from .netlist import design_devices
from .stress import check_nodes, lv_hv_max, scan, window_voltage
from .tones import (check_coherent, dbm_to_w, harmonics, hd_dbc, power_dbm,
                    read_plan, read_window)

PASSES = ("coarse", "fine")
#: Two Pin values closer than this are the same step.
PIN_TOL_DB = 1e-6
#: The widest Pin interval that the 1 dB point may be interpolated across (the bench's coarse
#: pass is one small-signal step far below the fine pass; a crossing there is the fine pass's miss).
MAX_BRACKET_DB = 3.0
NAMED = ("rfout", "isup", "iref")


class Step:
    """The figures of one window."""

    def __init__(self, pw, win, pout_dbm, hd2, hd3, isup, iref, vdd):
        self.pass_name = pw.pass_name
        self.k = pw.k
        self.pin_dbm = pw.pin_dbm
        self.file = pw.file
        self.win = win
        self.pout_dbm = pout_dbm
        self.gain_db = pout_dbm - pw.pin_dbm
        self.hd2_dbc = hd2
        self.hd3_dbc = hd3
        self.isup_a = isup
        self.iref_a = iref
        self.pdc_w = vdd * (isup + iref)
        if not self.pdc_w > 0:
            raise PiaroError(f"{win.path}: DC power {self.pdc_w:.6g} W is not positive "
                             f"(mean isup {isup:.6g} A, mean iref {iref:.6g} A)")
        self.pae_pct = 100.0 * (dbm_to_w(pout_dbm) - dbm_to_w(pw.pin_dbm)) / self.pdc_w
        self.used = True


def analyse(plan, pw, run):
    """Read one window of the plan and measure it."""
    win = read_window(os.path.join(run, pw.file))
    check_coherent(win, plan.f0_hz, plan.cycles, plan.samples)
    for name in list(NAMED) + plan.columns:
        win.column(name)
    for col, node in plan.nodes:
        win.column(col, f"column {col} (node {node})")
    a = harmonics(win.column("rfout"), plan.cycles, 3)
    pout = power_dbm(a[1], plan.r0_ohm)
    return Step(pw, win, pout, hd_dbc(a[2], a[1]), hd_dbc(a[3], a[1]),
                float(np.mean(win.column("isup"))), float(np.mean(win.column("iref"))),
                plan.vdd_v)


def order(steps):
    """All steps sorted by Pin (coarse before fine at equal Pin); marks the
    coarse duplicates of a fine Pin as unused. Returns (all, used)."""
    steps = sorted(steps, key=lambda s: (s.pin_dbm, PASSES.index(s.pass_name)))
    for i, s in enumerate(steps):
        for o in steps[i + 1:]:
            if o.pin_dbm - s.pin_dbm > PIN_TOL_DB:
                break
            if o.pass_name == s.pass_name:
                raise PiaroError(
                    f"two {s.pass_name} windows at Pin {s.pin_dbm:g} dBm "
                    f"({s.file}, {o.file})")
            s.used = False  # coarse step superseded by the fine one at this Pin
    return steps, [s for s in steps if s.used]


class Compression:
    def __init__(self, used):
        if len(used) < 2:
            raise PiaroError(f"{len(used)} step(s): a compression point needs at least two")
        self.gain_lin_db = used[0].gain_db
        target = self.gain_lin_db - 1.0
        j = next((i for i, s in enumerate(used) if s.gain_db <= target), None)
        if j is None:
            hi = used[-1]
            raise PiaroError(
                f"no step compresses by 1 dB: small-signal gain {self.gain_lin_db:.3f} dB "
                f"at Pin {used[0].pin_dbm:g} dBm, gain {hi.gain_db:.3f} dB at the "
                f"highest Pin {hi.pin_dbm:g} dBm (least gain "
                f"{min(s.gain_db for s in used):.3f} dB)")
        a, b = used[j - 1], used[j]
        if b.pin_dbm - a.pin_dbm > MAX_BRACKET_DB:
            raise PiaroError(
                f"the 1 dB point lies between steps {b.pin_dbm - a.pin_dbm:.2f} dB apart "
                f"(Pin {a.pin_dbm:g} and {b.pin_dbm:g} dBm, gain {a.gain_db:.3f} and "
                f"{b.gain_db:.3f} dB): the fine pass starts above compression")
        t = (a.gain_db - target) / (a.gain_db - b.gain_db)
        self.t = t
        self.below, self.above = a, b
        self.pin_dbm = a.pin_dbm + t * (b.pin_dbm - a.pin_dbm)
        self.pout_dbm = a.pout_dbm + t * (b.pout_dbm - a.pout_dbm)
        self.pae_pct = a.pae_pct + t * (b.pae_pct - a.pae_pct)
        self.step = next(s for s in used if s.pin_dbm >= self.pin_dbm - 1e-9)


def table(steps):
    head = (f"{'pass':<6} {'k':>3} {'Pin/dBm':>8} {'Pout/dBm':>9} {'gain/dB':>8} "
            f"{'PAE/%':>7} {'HD2/dBc':>8} {'HD3/dBc':>8} {'Isup/mA':>8}  used")
    rows = [head]
    for s in steps:
        rows.append(f"{s.pass_name:<6} {s.k:>3} {s.pin_dbm:8.2f} {s.pout_dbm:9.3f} "
                    f"{s.gain_db:8.3f} {s.pae_pct:7.2f} {s.hd2_dbc:8.2f} {s.hd3_dbc:8.2f} "
                    f"{1e3 * s.isup_a:8.3f}  {'yes' if s.used else 'no (fine wins)'}")
    return "\n".join(rows)


def write_csv(steps, path, run):
    with open(path, "w", encoding="utf-8") as fh:
        fh.write(f"# generated by python3 -m piaro.sweep --csv from {run}\n")
        fh.write("pass,k,pin_dbm,pout_dbm,gain_db,pae_pct,hd2_dbc,hd3_dbc,"
                 "isup_ma,iref_ma,pdc_mw,used\n")
        for s in steps:
            fh.write(f"{s.pass_name},{s.k},{s.pin_dbm:.4f},{s.pout_dbm:.4f},"
                     f"{s.gain_db:.4f},{s.pae_pct:.4f},{s.hd2_dbc:.3f},{s.hd3_dbc:.3f},"
                     f"{1e3 * s.isup_a:.5f},{1e3 * s.iref_a:.5f},{1e3 * s.pdc_w:.4f},"
                     f"{int(s.used)}\n")


def named_nodes(values, option, count):
    """Parse NAME=NODE[,NODE...] options with exactly count nodes: [(name, node, ...)]."""
    out = []
    for v in values:
        name, sep, rest = v.partition("=")
        nodes = rest.split(",")
        if not sep or not name or len(nodes) != count or not all(nodes):
            form = "NAME=" + ",".join(f"NODE{i + 1}" for i in range(count))
            raise PiaroError(f"{option} {v!r}: expected {form}")
        out.append((name, *nodes))
    return out


def f0_amplitude(v, cycles, node):
    """|A1| (V, peak) of a node's window, for a gain: a node with no f0 is an error."""
    a1 = abs(harmonics(v, cycles, 1)[1])
    if not a1 > 0:
        raise PiaroError(f"node {node}: no f0 tone in the window (amplitude {a1:g} V)")
    return a1


def third_harmonic(v, cycles, node):
    """(|V3|/|V1|, phase of V3 against V1 in degrees) of a window: with the window written as
    |V1| cos(th) + |V3| cos(3 th + phi), phi = arg A3 - 3 arg A1 wrapped to (-180, 180]; at 180
    degrees the third harmonic flattens the peak of V1."""
    a = harmonics(v, cycles, 3)
    a1 = f0_amplitude(v, cycles, node)
    phi = math.degrees(np.angle(a[3]) - 3.0 * np.angle(a[1]))
    phi = (phi + 180.0) % 360.0 - 180.0
    if phi <= -180.0:
        phi += 360.0
    return abs(a[3]) / a1, phi


def stage_figures(plan, comp, rest, comps, idcs, rests, troughs, falls=()):
    """The figures of the --comp, --idc, --rest, --trough and --fall options: the window at
    compression is comp.step, the lowest step is rest."""
    at, low = window_voltage(plan, comp.step.win), window_voltage(plan, rest.win)
    out = []
    if comps:
        out.append(("amp_comp_db", comp.gain_lin_db - comp.step.gain_db))
    for name, a, b in comps:
        g_low = f0_amplitude(low(b), plan.cycles, b) / f0_amplitude(low(a), plan.cycles, a)
        g_at = f0_amplitude(at(b), plan.cycles, b) / f0_amplitude(at(a), plan.cycles, a)
        out.append((name, 20.0 * math.log10(g_low / g_at)))
    for name, col in idcs:
        if col not in plan.columns:
            raise PiaroError(f"{plan.path}: --idc {name}={col}: {col} is not a `column =` "
                             f"of the plan (columns: {' '.join(plan.columns)})")
        out.append((name, 1e3 * float(np.mean(comp.step.win.column(col)))))
    for name, node in rests:
        out.append((name, float(np.mean(low(node)))))
    for name, node in troughs:
        out.append((name, float(np.min(at(node)))))
    for name, node in falls:
        out.append((name, 1e3 * float(np.mean(low(node)) - np.mean(at(node)))))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m piaro.sweep", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    design_arguments(ap, "sweep_plan.txt")
    ap.add_argument("--table", action="store_true", help="print a table of every step")
    ap.add_argument("--csv", default=None, help="write the step table as CSV to FILE")
    ap.add_argument("--png", default=None, help="draw Pout, gain and PAE against Pin")
    ap.add_argument("--label", default="schematic", help="schematic, extracted or model")
    ap.add_argument("--run", default=None, help="run name for the plot title")
    ap.add_argument("--drop", action="append", default=[], metavar="NAME=NODEA,NODEB",
                    help="also print NAME = mean(V(NODEA) - V(NODEB)) over the window at "
                         "compression (saved nodes of the plan; e.g. the DC drop across a coil)")
    ap.add_argument("--tone", action="append", default=[], metavar="NAME=NODE",
                    help="also print NAME = the f0 amplitude (V, peak) of V(NODE) over the "
                         "window at compression (e.g. RF left on the chip's supply)")
    ap.add_argument("--tone-across", action="append", default=[], metavar="NAME=NODE,REF",
                    help="also print NAME = the f0 amplitude (V, peak) of V(NODE) - V(REF) over "
                         "the window at compression (e.g. RF across the chip's supply bypass)")
    ap.add_argument("--comp", action="append", default=[], metavar="NAME=IN,OUT",
                    help="also print NAME = the compression (dB, positive when compressed) of "
                         "the f0 voltage gain |V1(OUT)/V1(IN)| in the window at compression "
                         "against the lowest step, and once amp_comp_db, the amplifier's own "
                         "compression in that window (a stage's share of it)")
    ap.add_argument("--idc", action="append", default=[], metavar="NAME=COLUMN",
                    help="also print NAME = the mean, in mA, of a current column of the plan "
                         "(`column =`, in A) over the window at compression (e.g. a coil's DC)")
    ap.add_argument("--h3", action="append", default=[], metavar="NAME=NODE,REF",
                    help="also print NAME = |V3|/|V1| of V(NODE) - V(REF) over the window at "
                         "compression, and NAME_deg = the phase of V3 against V1 (180 flattens "
                         "the peak)")
    ap.add_argument("--rest", action="append", default=[], metavar="NAME=NODE",
                    help="also print NAME = mean V(NODE) over the lowest step's window (at rest)")
    ap.add_argument("--trough", action="append", default=[], metavar="NAME=NODE",
                    help="also print NAME = the least sample of V(NODE) over the window at "
                         "compression")
    ap.add_argument("--fall", action="append", default=[], metavar="NAME=NODE",
                    help="also print NAME = mean V(NODE) over the lowest step's window less its "
                         "mean over the window at compression, in mV (positive when the node "
                         "falls under drive, e.g. a bias node that a rectified RF pulls down)")
    args = ap.parse_args(argv)
    tones = named_nodes(args.tone, "--tone", 1)
    acrosses = named_nodes(args.tone_across, "--tone-across", 2)
    drops = named_nodes(args.drop, "--drop", 2)
    comps = named_nodes(args.comp, "--comp", 2)
    idcs = named_nodes(args.idc, "--idc", 1)
    rests = named_nodes(args.rest, "--rest", 1)
    h3s = named_nodes(args.h3, "--h3", 2)
    troughs = named_nodes(args.trough, "--trough", 1)
    falls = named_nodes(args.fall, "--fall", 1)

    run = run_dir(args.dir)
    root = args.root or os.getcwd()
    plan = read_plan(os.path.join(run, args.plan), PASSES)
    for key in ("f0_hz", "cycles", "samples", "vdd_v", "r0_ohm"):
        getattr(plan, key)
    devices = design_devices(root, args.top, args.inst)
    check_nodes(devices, [n for _, n in plan.nodes], plan.path)

    steps = [analyse(plan, pw, run) for pw in plan.windows]
    steps, used = order(steps)
    if args.table:
        print(table(steps))
    if args.csv:
        write_csv(steps, args.csv, run)

    comp = Compression(used)
    volts = window_voltage(plan, comp.step.win)
    results = scan(devices, volts)
    vlv, vhv = lv_hv_max(results)
    figures = [("op1db_dbm", comp.pout_dbm), ("pin_op1db_dbm", comp.pin_dbm),
               ("gain_lin_db", comp.gain_lin_db), ("pae_op1db_pct", comp.pae_pct),
               ("hd2_op1db_dbc", comp.step.hd2_dbc), ("hd3_op1db_dbc", comp.step.hd3_dbc),
               ("vlv_max_v", vlv), ("vhv_max_v", vhv)]
    for name, a, b in drops:
        figures.append((name, float(np.mean(volts(a) - volts(b)))))
    for name, node in tones:
        figures.append((name, abs(harmonics(volts(node), plan.cycles, 1)[1])))
    for name, node, ref in acrosses:
        figures.append((name, abs(harmonics(volts(node) - volts(ref), plan.cycles, 1)[1])))
    for name, node, ref in h3s:
        ratio, phi = third_harmonic(volts(node) - volts(ref), plan.cycles, node)
        figures += [(name, ratio), (name + "_deg", phi)]
    figures += stage_figures(plan, comp, used[0], comps, idcs, rests, troughs, falls)
    seen = set()
    for name, v in figures:
        if name in seen:
            raise PiaroError(f"figure {name} is asked for twice")
        seen.add(name)
        if not math.isfinite(v):
            raise PiaroError(f"figure {name} is not a finite number ({v})")
    if args.png:
        from .plots import sweep_png
        sweep_png(used, comp, args.png, args.label, args.run or os.path.basename(
            os.path.abspath(run)))
    s = comp.step
    print(f"compression: between Pin {comp.below.pin_dbm:g} and {comp.above.pin_dbm:g} dBm; "
          f"harmonics and stress at step {s.pass_name} {s.k} (Pin {s.pin_dbm:g} dBm, {s.file})")
    for r in results:
        print(r.line())
    print_figures(figures)


if __name__ == "__main__":
    sys.exit(cli_main(main))
