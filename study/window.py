"""The window of vcg_ps per corner from study logs: python3 study/window.py LOG [LOG ...].

Runs stepped in vcg count, alone or with the drive's steps (DRIVE). At the stage's 2 dB point (the amplifier's own 1 dB point):
M4's largest terminal voltage at most HV_MAX, the PAE estimate at least PAE_MIN, Pout at least
POUT_MIN. Each bound is interpolated linearly between neighbouring steps; a bound that still holds
at the end of the steps is printed as <= or >= that step.
"""
import sys

from table import read_runs

HV_MAX = 3.45
PAE_MIN = 18.5
POUT_MIN = 13.5
#: --at names that change only the drive's steps, not the circuit
DRIVE = {"agss", "ag0", "nst", "tst"}


def margins(f):
    return (HV_MAX - float(f["hv2_v"]), float(f["pae2_pct"]) - PAE_MIN, float(f["p2_dbm"]) - POUT_MIN)


def crossings(pts):
    """pts: sorted [(vcg, margin)] -> (lo, hi) where the margin turns >= 0 and < 0 again
    (None where it holds at that end of the steps), or None where it never holds."""
    if all(m < 0 for _, m in pts):
        return None
    lo = hi = None
    for (v0, m0), (v1, m1) in zip(pts, pts[1:]):
        if m0 < 0 <= m1:
            lo = v0 + (v1 - v0) * -m0 / (m1 - m0)
        if m0 >= 0 > m1 and hi is None:
            hi = v0 + (v1 - v0) * m0 / (m0 - m1)
    return lo, hi


def main(logs):
    by_corner = {}
    for log in logs:
        for corner, at, f in read_runs(log):
            if "vcg" in at and set(at) <= DRIVE | {"vcg"}:
                by_corner.setdefault(corner, {})[float(at["vcg"])] = f
    if not by_corner:
        return
    print(f"window: hv <= {HV_MAX} V, PAE estimate >= {PAE_MIN} %, Pout >= {POUT_MIN} dBm (2 dB point)")
    for corner, runs in by_corner.items():
        vs = sorted(runs)
        bounds = [crossings([(v, margins(runs[v])[i]) for v in vs]) for i in range(3)]
        best = f"best PAE {max(float(runs[v]['pae2_pct']) for v in vs):.2f} %, {vs[0]}-{vs[-1]} V stepped"
        if None in bounds:
            print(f"{corner:8s} none ({best})")
            continue
        lows = [lo for lo, _ in bounds if lo is not None]
        highs = [hi for _, hi in bounds if hi is not None]
        lo = max(lows) if lows else None
        hi = min(highs) if highs else None
        if lo is not None and hi is not None and lo > hi:
            print(f"{corner:8s} none (the lower bound {lo:.3f} V is above the upper {hi:.3f} V)")
            continue
        los = f"{lo:.3f}" if lo is not None else f"<= {vs[0]:.2f}"
        his = f"{hi:.3f}" if hi is not None else f">= {vs[-1]:.2f}"
        print(f"{corner:8s} {los} to {his} V")


if __name__ == "__main__":
    main(sys.argv[1:])
