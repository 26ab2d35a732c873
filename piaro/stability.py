"""`python3 -m piaro.stability`: post of the pa_sp bench.

Reads `sp.dat` (ngspice wrdata of an .sp run: a header
`frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2`, then rows of the
frequency and the real and imaginary part of each S-parameter) into a
scikit-rf two-port and prints

    s21_db, s11_db, s22_db   at 4.8 GHz, S interpolated linearly in complex S
                             between the two nearest points (exact on a point)
    mu_min                   least Mu over the points from 0.5 to 15 GHz
    mu_min_ghz               where it is

with the Edwards-Sinsky stability factor (load side)

    Mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|),   D = S11 S22 - S12 S21.

Mu > 1 alone is necessary and sufficient for unconditional stability (it is
equivalent to Rollet's K > 1 with |D| < 1). scikit-rf computes K
(Network.stability) but no Mu, so Mu is computed here from the Network's S.

    python3 -m piaro.stability [--dir DIR] [--file sp.dat] [--csv FILE]
                               [--png FILE] [--label schematic] [--run NAME]
"""

import argparse
import math
import os
import re
import sys

import numpy as np

from . import PiaroError, cli_main, print_figures, run_dir

F0_HZ = 4.8e9
BAND_HZ = (0.5e9, 15e9)
#: Relative tolerance on the band edges and on a point being at 4.8 GHz.
F_TOL = 1e-6
Z0 = 50.0

_SNAME = re.compile(r"^s_([12])_([12])$")


def read_sp(path):
    """Return (frequency in Hz, S as an (N, 2, 2) complex array)."""
    if not os.path.isfile(path):
        raise PiaroError(f"{path}: S-parameter file not found")
    with open(path, "r", encoding="utf-8", errors="replace") as fh:
        lines = [(i + 1, ln) for i, ln in enumerate(fh.read().splitlines()) if ln.strip()]
    while lines and lines[0][1].lstrip().startswith("#"):
        lines.pop(0)      # comment lines before the header
    if not lines:
        raise PiaroError(f"{path}: empty S-parameter file")
    hl = lines[0][0]
    names = [n.lower() for n in lines[0][1].split()]
    want = "frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2"
    if len(names) != 9 or names[0] != "frequency":
        raise PiaroError(f"{path}:{hl}: header {lines[0][1].strip()!r} is not {want!r}")
    index = {}
    for c in range(1, 9, 2):
        m = _SNAME.match(names[c])
        if not m or names[c + 1] != names[c]:
            raise PiaroError(f"{path}:{hl}: header {lines[0][1].strip()!r} is not {want!r} "
                             f"(columns {c + 1}, {c + 2} must name one S-parameter twice)")
        ij = (int(m.group(1)) - 1, int(m.group(2)) - 1)
        if ij in index:
            raise PiaroError(f"{path}:{hl}: {names[c]} appears twice in the header")
        index[ij] = c
    rows = lines[1:]
    if not rows:
        raise PiaroError(f"{path}: empty S-parameter file (header only)")
    data = np.empty((len(rows), 9))
    for r, (lineno, ln) in enumerate(rows):
        f = ln.split()
        if len(f) != 9:
            raise PiaroError(f"{path}:{lineno}: {len(f)} fields, want 9")
        try:
            data[r] = [float(x) for x in f]
        except ValueError:
            raise PiaroError(f"{path}:{lineno}: unparsed line: {ln.strip()!r}") from None
    if not np.all(np.isfinite(data)):
        r = int(np.argwhere(~np.isfinite(data))[0][0])
        raise PiaroError(f"{path}:{rows[r][0]}: NaN or infinite value")
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise PiaroError(f"{path}: frequencies are not positive and strictly increasing")
    s = np.empty((len(freq), 2, 2), dtype=complex)
    for (i, j), c in index.items():
        s[:, i, j] = data[:, c] + 1j * data[:, c + 1]
    return freq, s


def network(freq, s):
    """The two-port as a scikit-rf Network (z0 = 50 ohm)."""
    import skrf
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=Z0,
                        name="pa_sp")


def mu(s):
    """Edwards-Sinsky Mu (load side) of S with shape (N, 2, 2)."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    d = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - np.abs(s11) ** 2) / (
            np.abs(s22 - d * np.conj(s11)) + np.abs(s12 * s21))


def s_at(freq, s, f):
    """S at frequency f, linear in complex S between the two nearest points."""
    if f < freq[0] * (1 - F_TOL) or f > freq[-1] * (1 + F_TOL):
        raise PiaroError(f"{f / 1e9:g} GHz is outside the data "
                         f"({freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz)")
    k = int(np.argmin(np.abs(freq - f)))
    if abs(freq[k] - f) <= F_TOL * f:
        return s[k]
    hi = int(np.searchsorted(freq, f))
    lo = hi - 1
    t = (f - freq[lo]) / (freq[hi] - freq[lo])
    return s[lo] + t * (s[hi] - s[lo])


def db(x):
    a = abs(x)
    if a == 0:
        raise PiaroError("an S-parameter is exactly zero at 4.8 GHz; no dB value")
    return 20 * math.log10(a)


def band_mu(freq, mu_f):
    """(least Mu, its frequency) over BAND_HZ; the data must cover the band."""
    lo, hi = BAND_HZ
    if freq[0] > lo * (1 + F_TOL) or freq[-1] < hi * (1 - F_TOL):
        raise PiaroError(f"the data ({freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz) do not "
                         f"cover {lo / 1e9:g} to {hi / 1e9:g} GHz")
    sel = (freq >= lo * (1 - F_TOL)) & (freq <= hi * (1 + F_TOL))
    k = int(np.argmin(np.where(sel, mu_f, np.inf)))
    return float(mu_f[k]), float(freq[k])


def write_csv(freq, s, mu_f, path, src):
    with open(path, "w", encoding="utf-8") as fh:
        fh.write(f"# generated by python3 -m piaro.stability --csv from {src}\n")
        fh.write("freq_ghz,s11_db,s21_db,s12_db,s22_db,mu\n")
        for f, m, row in zip(freq, mu_f, s):
            v = [20 * np.log10(max(abs(row[i, j]), 1e-300))
                 for i, j in ((0, 0), (1, 0), (0, 1), (1, 1))]
            fh.write(f"{f / 1e9:.6f},{v[0]:.4f},{v[1]:.4f},{v[2]:.4f},{v[3]:.4f},{m:.5f}\n")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m piaro.stability", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--dir", default=None, help="run folder (default $SIGNOFF_DIR, else cwd)")
    ap.add_argument("--file", default="sp.dat", help="wrdata file in the run folder")
    ap.add_argument("--csv", default=None, help="write |S| in dB and Mu per point to FILE")
    ap.add_argument("--png", default=None, help="draw |S21|, |S11|, |S22| and Mu to FILE")
    ap.add_argument("--label", default="schematic", help="schematic, extracted or model")
    ap.add_argument("--run", default=None, help="run name for the plot title")
    args = ap.parse_args(argv)

    run = run_dir(args.dir)
    path = os.path.join(run, args.file)
    freq, s = read_sp(path)
    net = network(freq, s)
    mu_f = mu(net.s)
    s0 = s_at(net.f, net.s, F0_HZ)
    mu_min, mu_f_hz = band_mu(net.f, mu_f)
    figures = [("s21_db", db(s0[1, 0])), ("s11_db", db(s0[0, 0])), ("s22_db", db(s0[1, 1])),
               ("mu_min", mu_min), ("mu_min_ghz", mu_f_hz / 1e9)]
    for name, v in figures:
        if not math.isfinite(v):
            raise PiaroError(f"figure {name} is not a finite number ({v})")
    if args.csv:
        write_csv(net.f, net.s, mu_f, args.csv, path)
    if args.png:
        from .plots import sp_png
        sp_png(net.f, net.s, mu_f, args.png, args.label,
               args.run or os.path.basename(os.path.abspath(run)))
    print_figures(figures)


if __name__ == "__main__":
    sys.exit(cli_main(main))
