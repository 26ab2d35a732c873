# Piaro

Piaro is a 4.8 GHz two-stage cascode class-AB power amplifier on IHP SG13G2 for the transmitter of
an industrial wireless sensor chip: one supply of 1.7 to 2.1 V, -40 to 105 C, at least 13 dBm of
output 1 dB compression into 50 ohm at every corner. Its common-source gates are set by a replica
bias (1/12 of the power stage, with trim), its cascode gates by a supply-tracking rppd divider,
and the power stage's drain has a series 2f0 short and a parallel 3f0 open.

This is the first cut: the whole amplifier as transistors, every row of the specification measured
by a bench at every corner. Nothing is drawn yet; the Verilog-A model and the datasheet follow.

```
            vdd ─┬──────────────┬──────────────────────────┬───────────────┐   (80 pF + 60 pF/1 ohm to vss)
                 │              Ld (interstage)             Lsh (drain shunt, tuning + DC feed)
 rfin ─[match_in]─┤M1 lv CS├─[M2 hv CG]─┬─[interstage]─┤M3 lv CS├─[M4 hv CG]─┬─[3f0 tank L3||C3]─[L-match]─ rfout
                 │  pa_driver           │                │  pa_power (+ replica) │   [2f0 trap L2+C2 to vss]
        vg_drv ──┘        vcg_drv       │       vg_ps ───┘        vcg_ps       │
 iref ─[pa_bias: reference mirror, trim t2..t0, en, replica loop, Rb/Cb]── vg_drv, vg_ps
 vdd ──[pa_cgdiv: supply-tracking rppd divider, en switches, RF bypass]── vcg_drv, vcg_ps
```

`.subckt piaro vdd vss rfin rfout iref en t2 t1 t0`: iref takes 100 uA from a source at the supply;
en is a CMOS level (low turns everything off); t2 t1 t0 trim the bias, mid-code 100 untrimmed.

## Results

Schematic, all five corners: the sign-off run `signoff run signoff/piaro.toml -j 8` that `.ci/run`
made on a clean clone of the design as committed (2026-12-22; verdict SIGNOFF OPEN). The table is
printed by `python3 tools/results_table.py` from that run's build/signoff/piaro/spec/values.csv.
The supply reaches the chip through a 0.5 nH bond wire in every bench.

| row | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| OP1dB, dBm (>= 13) | 15.8 | 7.131 | 10.83 | 19.11 | 17.32 |
| PAE at OP1dB, % (>= 18) | 19.22 | 5.323 | 11.12 | 27.69 | 19.27 |
| gain S21, dB (>= 16) | 21.27 | 17.43 | 23.24 | 24.11 | 18.43 |
| HD2 at OP1dB, dBc (<= -30) | -48.64 | -44.52 | -43.6 | -46.07 | -43.8 |
| lv stress, V (<= 1.5) | 1.167 | 0.8824 | 0.9725 | 1.399 | 1.523 |
| hv stress, V (<= 3.6) | 2.835 | 2.058 | 2.272 | 3.556 | 3.238 |
| least Mu 0.5-15 GHz (>= 1) | 1.011 | 1.011 | 1.012 | 1.012 | 1.011 |
| PS Iq, mA (25.5-34.5) | 29.95 | 29.68 | 29.56 | 30.18 | 30.24 |
| PS Iq, 30 mismatch samples, mA (25.5-34.5) | 29.13..31.16 |  |  |  |  |
| quiescent power, mW (<= 110, tt) | 82.42 |  |  |  |  |
| S11, dB (<= -10, stretch) | -12.58 | -13.25 | -12.15 | -11.93 | -13.04 |
| bias loop PM, deg (>= 45, own row) | 79.97 | 80.41 | 80.52 | 79.66 | 79.82 |
| f0 on the chip's vdd at OP1dB, V (<= 0.1, own row) | 0.02193 | 0.007309 | 0.01566 | 0.0391 | 0.02149 |
| drain impedance at 2f0, ohm (<= 3, own row) | 0.6342 | 1.273 | 1.374 | 1.375 | 1.273 |

Corners: tt (1.9 V, 27 C); ss_hot (1.7 V, 105 C, passives wcs); ss_cold (1.7 V, -40 C, bcs);
ff_cold (2.1 V, -40 C, bcs); ff_hot (2.1 V, 105 C, wcs). Every binding row but the model's is met at tt. The rows
missed at some corner are listed, with their worst figure and reason, in `signoff/pending`; the
parts of the specification not built yet (drawn core, extraction, model, datasheet) are listed
there too. Plots (schematic, tt): `docs/plots/sweep_tt.png` (`make sweep`) and
`docs/plots/stab_tt.png` (`make stab`).

## Set-up

On a machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem and `signoff`:

    make sim CORNER=tt      # pa_sweep at one corner: the compression steps as a table, then the figures
    make check              # the tests, then the sign-off at all five corners (this is CI's command)

Both bring their own Python packages (`requirements.txt`, into build/venv). Further targets:
`make sweep` (the power sweep from -30 dBm of input past compression: CSV in build/, PNG in
docs/plots/), `make stab` (S-parameters and Mu, CSV and PNG), `make netlists` (leaf cells from
xschem into spice/cells/, and the stress-scan node list of the benches). `make lvs pex` and
`make model` do not exist yet (see `signoff/pending`).

## Sign-off

The project needs the machine's `signoff` command: `signoff run signoff/piaro.toml` judges every
row of the specification (locked in `signoff/piaro.limits.toml`) at every corner and mismatch
sample, and plants the project's faults. Only a last line of **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which
CI prints: it is not a sign-off.

## Layout of the repository

`xschem/` leaf schematics; `spice/` top level (`piaro.spice`), networks, generated cell netlists;
`benches/` ngspice decks (pa_sweep, pa_sp, pa_idle, bias_loop, pa_ac, and cgdiv_check for the
divider alone); `piaro/` Python measurement (tones, sweep, stability, stress scan, idle);
`signoff/` configuration, locked limits and pending list; `tests/` (cases/, faults/);
`docs/` design notes, review table, plots; `tools/` netlister and the results table.
