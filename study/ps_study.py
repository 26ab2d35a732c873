"""Post of the power-stage sizing study (study/ps_study.sp): one row of figures per run.

Per 0.5 dB step of the gate amplitude, over the last 16 cycles of the step:
    Pd   = -0.5 Re(Vd1 conj(Id1))   f0 power the drain delivers into its network (Id: into M4)
    Pout = |Vout1|^2 / 100          f0 power into the 50 ohm load
    eta  = Pd / (vdd * mean(Isup))  drain efficiency
The stage's own 1 dB point: Pd/Ag^2 1 dB below its value at the first step, interpolated.
Stress at the first step past it: M3 (mid, g, source and bulk at vss) and M4 (d, vcg, mid, bulk vss).
"""
import math
import os
import sys

import numpy as np

F0 = 4.8e9
STEP = 5e-9
NCYC = 16


def tone(t, x):
    c = np.mean(x * np.cos(2 * np.pi * F0 * t))
    s = np.mean(x * np.sin(2 * np.pi * F0 * t))
    return 2 * (c - 1j * s)


def main(run):
    plan = {}
    for line in open(os.path.join(run, "ps_plan.txt")):
        k, _, v = line.partition("=")
        plan[k.strip()] = float(v)
    d = np.loadtxt(os.path.join(run, "ps_steps.dat"), skiprows=1)
    t, vd, vm, vg, vc, vo, idv, isup = (d[:, i] for i in range(8))
    isup = -isup
    vdd = plan["vdd_v"]
    ag0 = float(os.environ.get("SIGNOFF_AG0", "0.05"))
    nst = int(round(t[-1] / STEP))
    rows = []
    for k in range(nst):
        t1 = (k + 1) * STEP
        sel = (t > t1 - NCYC / F0 + 1e-13) & (t <= t1 + 1e-13)
        if sel.sum() < NCYC * 32:
            raise SystemExit(f"step {k}: {sel.sum()} samples")
        ts = t[sel]
        ag = ag0 * 10 ** (0.025 * k)
        vd1, id1, vo1, vc1 = (tone(ts, x[sel]) for x in (vd, idv, vo, vc))
        pd = -0.5 * (vd1 * np.conj(id1)).real
        pout = abs(vo1) ** 2 / 100
        pdc = vdd * isup[sel].mean()
        m3 = max(np.max(np.abs(vm[sel] - vg[sel])), np.max(vm[sel]), np.max(np.abs(vg[sel])))
        m4 = max(np.max(np.abs(vd[sel] - vc[sel])), np.max(vd[sel] - vm[sel]), np.max(vd[sel]))
        rows.append(dict(k=k, ag=ag, pd=pd, pout=pout, pdc=pdc, gp=pd / ag ** 2, vd1=abs(vd1),
                         vc1=abs(vc1), gmin=vg[sel].min(), mmin=vm[sel].min(), dmin=vd[sel].min(),
                         m3=m3, m4=m4, idc=isup[sel].mean()))
    g0 = rows[0]["gp"]
    comp = None
    for a, b in zip(rows, rows[1:]):
        ga, gb = (10 * math.log10(r["gp"] / g0) for r in (a, b))
        if gb <= -1 < ga:
            comp = (a, b, (ga + 1) / (ga - gb))
            break
    dbm = lambda p: 10 * math.log10(p / 1e-3)
    if comp is None:
        top = rows[-1]
        print(f"pd_top_dbm = {dbm(top['pd']):.3f}")
        print(f"gain_drop_db = {10*math.log10(top['gp']/g0):.3f}")
        return
    a, b, x = comp
    lerp = lambda key: a[key] + x * (b[key] - a[key])
    pd1 = dbm(a["pd"]) + x * (dbm(b["pd"]) - dbm(a["pd"]))
    po1 = dbm(a["pout"]) + x * (dbm(b["pout"]) - dbm(a["pout"]))
    eta = 100 * lerp("pd") / lerp("pdc")
    figs = dict(pd_1db_dbm=pd1, pout_1db_dbm=po1, net_loss_db=pd1 - po1, eta_d_pct=eta,
                idc_ma=1e3 * lerp("idc"), mid_rest_v=plan["mid_rest_v"], vg_bias_v=plan["vg_bias_v"],
                vd_swing_v=b["vd1"], mid_min_v=b["mmin"], d_min_v=b["dmin"], g_trough_v=b["gmin"],
                vcg_rf_v=b["vc1"], m3_max_v=b["m3"], m4_max_v=b["m4"], ag_1db_v=lerp("ag"))
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
