"""Post of the power-stage study (study/ps_study.sp): one row of figures per run.

Per step of the gate amplitude, over the last 16 cycles of the step (voltages against the cell's
ground inside its straps, vss_s, so that the stress is across the devices' terminals):
    Pout = |Vout1|^2 / 100                     f0 power into the 50 ohm load
    Pd   = -0.5 Re(Vd1 conj(Id1))              f0 power into the drain network (Id: into the cell)
    Ips  = mean(i(Lsh))                        the stage's DC (M4's drain; the replica apart)
    eta  = Pd / (vdd Ips)                      drain efficiency
    PAE  = (Pout - Pout/G) / (vdd (Ips + Irep + Idrv))   the amplifier's estimate, G its gain
The drain's harmonics as v = V0 + V1 cos(wt) + V3 cos(3wt + phi) with V1's phase as the time
origin: phi = 180 deg puts V3's trough on the fundamental's crest and flattens the drain's peak.
The stage's x dB point: Pout/Ag^2 x dB below its value at the small-signal step (step 0),
interpolated in dB between steps after the last step at or above it; the stress figures come from
the first step at or past the point.
"""
import math
import os
import sys

import numpy as np

F0 = 4.8e9
NCYC = 16
NPC = 64
POINTS = (1, 2)
#: the deepest point that the run must reach, dB
REACH_DB = 2.5


def read_plan(run):
    plan = {}
    for line in open(os.path.join(run, "ps_plan.txt")):
        k, _, v = line.partition("=")
        plan[k.strip()] = float(v)
    return plan


def read_steps(run):
    path = os.path.join(run, "ps_steps.dat")
    with open(path) as f:
        names = f.readline().split()
    d = np.loadtxt(path, skiprows=1)
    return {n: d[:, i] for i, n in enumerate(names)}


def tone(x, h):
    """Complex peak amplitude of harmonic h of a coherent window of NCYC cycles."""
    return 2 * np.fft.rfft(x)[h * NCYC] / len(x)


def dbm(p):
    return 10 * math.log10(p / 1e-3)


def measure(plan, w, k, agv):
    vss = w["v(xps.vss_s)"]
    vd = w["v(xps.d_s)"] - vss
    vc = w["v(xps.vcg_s)"] - vss
    vm = w["v(xps.xcore.mid)"] - vss
    vg = w["v(xps.g_s)"] - vss
    vport = w["v(d)"] - w["v(vss_ps)"]
    vdd = plan["vdd_v"]
    a1, a3 = tone(vd, 1), tone(vd, 3)
    pout = abs(tone(w["v(out)"], 1)) ** 2 / 100
    pd = -0.5 * (tone(vport, 1) * np.conj(tone(w["i(vmd)"], 1))).real
    ips = np.mean(w["i(l.xterm.xlsh.l1)"])
    irep = np.mean(w["i(vrd)"])
    g = 10 ** (plan["gamp_db"] / 10)
    pae = 100 * (pout - pout / g) / (vdd * (ips + irep + plan["idrv_a"]))
    phi = math.degrees(np.angle(a3) - 3 * np.angle(a1)) % 360
    pairs4 = (vd - vc, vd - vm, vd, vc - vm, vc, vm)
    pairs3 = (vm - vg, vm, vg)
    return dict(k=k, ag=agv, pout=pout, pd=pd, ips=ips, irep=irep, pae=pae, eta=100 * pd / (vdd * ips),
                v1=abs(a1), r31=abs(a3) / abs(a1), phi=phi, dpk=vd.max(),
                vdg=np.max(np.abs(vd - vc)), hv=max(np.max(np.abs(x)) for x in pairs4),
                lv=max(np.max(np.abs(x)) for x in pairs3), mmin=vm.min(), vcg1=abs(tone(vc, 1)),
                gp=pout / agv ** 2)


def main(run):
    plan = read_plan(run)
    s = read_steps(run)
    t = s["time"]
    dt = 1 / F0 / NPC
    if np.max(np.abs(np.diff(t) - dt)) > 1e-3 * dt:
        raise SystemExit("ps_steps.dat: the time grid is not uniform at T/64")
    tst, nst = plan["tst_s"], int(round(plan["nst"]))
    nwin = NCYC * NPC
    rows = []
    for k in range(nst):
        i2 = int(round((k + 1) * tst / dt))
        if i2 > len(t):
            raise SystemExit(f"step {k}: the run ends at {t[-1]:.4g} s")
        w = {n: x[i2 - nwin:i2] for n, x in s.items()}
        agv = plan["agss_v"] if k == 0 else plan["ag0_v"] * 10 ** (0.025 * (k - 1))
        rows.append(measure(plan, w, k, agv))
    g0 = rows[0]["gp"]
    for r in rows:
        r["comp"] = -10 * math.log10(r["gp"] / g0)
    figs = dict(vg_bias_v=plan["vg_bias_v"], iq_ma=1e3 * plan["iq_a"], irep_ma=1e3 * plan["irep_q_a"],
                mid_rest_v=plan["mid_rest_v"], zd_f0_ohm=plan["zd_f0_ohm"],
                zd_re_ohm=plan["zd_f0_re_ohm"], zd5p_ohm=plan["zd5p_f0_ohm"],
                zd5p_re_ohm=plan["zd5p_f0_re_ohm"], zcg_ohm=plan["zcg_f0_ohm"],
                gain_exp_db=-min(r["comp"] for r in rows), comp_top_db=rows[-1]["comp"])
    for x in POINTS:
        # the point past the gain's last crossing of x dB from above (expansion comes first)
        j = next((j for j in range(len(rows) - 1, 0, -1)
                  if rows[j]["comp"] >= x > rows[j - 1]["comp"]), None)
        if j is None or rows[-1]["comp"] < x:
            raise SystemExit(f"the stage does not reach its {x} dB point "
                             f"(comp_top_db = {rows[-1]['comp']:.3f}): more steps (nst)")
        if j == 1:
            raise SystemExit(f"the first step past small signal is already {rows[1]['comp']:.3f} dB "
                             f"compressed: start lower (ag0)")
        a, b = rows[j - 1], rows[j]
        f = (x - a["comp"]) / (b["comp"] - a["comp"])
        lerp = lambda key: a[key] + f * (b[key] - a[key])
        pout = dbm(a["pout"]) + f * (dbm(b["pout"]) - dbm(a["pout"]))
        ips, irep, pd = lerp("ips"), lerp("irep"), lerp("pd")
        pw = 1e-3 * 10 ** (pout / 10)
        gl = 10 ** (plan["gamp_db"] / 10)
        vdd = plan["vdd_v"]
        figs.update({
            f"p{x}_dbm": pout,
            f"pae{x}_pct": 100 * (pw - pw / gl) / (vdd * (ips + irep + plan["idrv_a"])),
            f"eta{x}_pct": 100 * pd / (vdd * ips),
            f"ips{x}_ma": 1e3 * ips,
            f"ag{x}_v": lerp("ag"),
            f"v1_{x}_v": b["v1"],
            f"dpk{x}_v": b["dpk"],
            f"vdg{x}_v": b["vdg"],
            f"hv{x}_v": b["hv"],
            f"r31_{x}": b["r31"],
            f"ph3_{x}_deg": b["phi"],
            f"lv{x}_v": b["lv"],
            f"mmin{x}_v": b["mmin"],
            f"vcg1_{x}_v": b["vcg1"],
        })
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
