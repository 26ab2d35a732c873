#!/usr/bin/env python3
"""Print the README's table of results, one row of the specification a line and one column a
corner, from a sign-off run's values (build/signoff/piaro/spec/values.csv by default).

    python3 tools/results_table.py [VALUES_CSV]

The mismatch row is given as its least..greatest over the samples."""
import csv
import sys
from collections import OrderedDict

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
ROWS = OrderedDict([
    ("op1db", "OP1dB, dBm (>= 13)"), ("pae", "PAE at OP1dB, % (>= 18)"),
    ("gain", "gain S21, dB (>= 16)"), ("hd2", "HD2 at OP1dB, dBc (<= -30)"),
    ("stress_lv", "lv stress, V (<= 1.5)"), ("stress_hv", "hv stress, V (<= 3.6)"),
    ("mu", "least Mu 0.5-15 GHz (>= 1)"), ("iq_ps", "PS Iq, mA (25.5-34.5)"),
    ("iq_ps_mismatch", "PS Iq, 30 mismatch samples, mA (25.5-34.5)"),
    ("pdc_quiescent", "quiescent power, mW (<= 110, tt)"),
    ("s11", "S11, dB (<= -10, stretch)"), ("bias_pm", "bias loop PM, deg (>= 45, own row)"),
    ("vdd_rf", "f0 on the chip's vdd at OP1dB, V (<= 0.1, own row)"),
    ("z2f0", "drain impedance at 2f0, ohm (<= 3, own row)"),
    ("mu_band", "least Mu 2-8 GHz (>= 1.05, own row)"),
    ("op1db_lgnd", "OP1dB, ground wires scaled 1.5, dBm (>= 13, own row)"),
    ("drv_comp", "driver's compression at OP1dB, dB (<= 0.1, own row)"),
    ("rg_fall", "rg's DC fall under drive, mV (-5 to 5, own row)"),
    ("clamp_pm", "clamp loop PM, deg (>= 45, own row; 180: no crossover)"),
    ("vcg_tau", "vcg_ps 63 % from 0 V after en, ns (<= 20, own row)"),
    ("vcg_settle", "vcg_ps within 1 % after en, ns (<= 20, own row)"),
    ("vcg_mismatch", "vcg_ps, 30 mismatch samples, V (sigma <= 0.005, own row)"),
    ("vcg_zrf", "vcg_ps line at 4.8 GHz, ohm (<= 1, own row)"),
    ("startup_lv", "M3 gate-drain at start-up, V (<= 1.5, own row)"),
    ("model_op1db", "model's OP1dB against the transistors', dB (<= 1; model)"),
    ("acpr", "ACPR at 3 dB back-off, dBc (<= -30, stretch; model)"),
])


def main(path="build/signoff/piaro/spec/values.csv"):
    vals = {}
    with open(path, newline="", encoding="utf-8") as fh:
        for r in csv.DictReader(fh):
            vals.setdefault(r["row"], []).append((r["where"], float(r["value"])))
    print("| row | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for row, label in ROWS.items():
        got = vals.get(row, [])
        cells = []
        for c in CORNERS:
            v = [x for w, x in got if w.split(" ")[0].rstrip(",") == c]
            if not v:
                cells.append("")
            elif len(v) == 1:
                cells.append(f"{v[0]:.4g}")
            else:
                cells.append(f"{min(v):.4g}..{max(v):.4g}")
        print(f"| {label} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(*sys.argv[1:])
