# Piaro

Piaro is a 4.8 GHz two-stage cascode class-AB power amplifier on IHP SG13G2 for the transmitter of
an industrial wireless sensor chip: one supply of 1.7 to 2.1 V, -40 to 105 C, at least 13 dBm of
output 1 dB compression into 50 ohm at every corner. Its common-source gates are set by a replica
bias (1/11 of the power stage, with trim), its cascode gates by supply-tracking rppd strings
(pa_cgdiv: the power stage's at 0.965 vdd with a one-sided clamp to a replica of M4 at its peak
current, which keeps the drain's peak under the hv limit at 2.1 V; the driver's on a two-diode
foot), and the power stage's drain has a series 2f0 short and a parallel 3f0 tank. Every bench
places the chip in its package (`spice/package.spice`): bond wires on every pin and two grounds,
vss and vss_ps, on 4 and 8 downbonds to the paddle.

The whole amplifier is transistors, every row of the specification measured by a bench at every
corner. The power stage is drawn (Magic Tcl), and the sign-off simulates its extraction with its
straps' resistance. A Verilog-A envelope model (`model/piaro_env.va`, OpenVAF) is fitted to the
transistors at each corner and judged against them. The datasheet, `doc/datasheet.md`, is the
user's first page: pins, conditions, every row at every corner, the curves, the trim table.

```
            vdd ─┬──────────────┬──────────────────────────┬───────────────┐   (80 pF + 60 pF/1 ohm to vss_ps)
                 │       vddd ─ Ld (interstage)             Lsh (drain shunt, tuning + DC feed)
 rfin ─[match_in]─┤M1 lv CS├─[M2 hv CG]─┬─[interstage]─┤M3 lv CS├─[M4 hv CG]─┬─[3f0 tank L3||C3]─[L-match]─ rfout
                 │  pa_driver           │                │  pa_power (+ replica) │   [2f0 trap L2+C2 to vss_ps]
        vg_drv ──┘        vcg_drv       │       vg_ps ───┘        vcg_ps       │
 iref ─[pa_bias: reference mirror, trim t2..t0, en, replica loop, Rb/Cb]── vg_drv, vg_ps
 vdd ──[pa_cgdiv: rppd strings, the clamp on vcg_ps, en switches, RF bypass]── vcg_drv, vcg_ps
 grounds: vss (input match, M1, bias, divider), vss_ps (the rest from the driver's drain on)
```

`.subckt piaro vdd vss vss_ps rfin rfout iref en t2 t1 t0`: iref takes 100 uA from a source at the
supply; en is a CMOS level (low turns everything off but iref's 100 uA, which still flows into its
pin to vss); t2 t1 t0 trim the bias, mid-code 100 untrimmed.

## Blocks

| block | devices | source |
|---|---|---|
| pa_power | M3: 22 separately instanced sg13_lv_nmos units of 80u/0.13u (16 fingers), 1760u; M4: sg13_hv_nmos 200u/0.45u (10 fingers of 20u), m = 22, 4400u; replica: 2 M3 units under 2 M4 units (N = 11, 2.73 mA at Iq = 30 mA) | `xschem/pa_power.sch`; drawn in `layout/pa_power.tcl`, straps in `spice/pa_power_straps.spice` |
| pa_driver | M1: 5 of the same 80u units (400u); M2: sg13_hv_nmos 200u/0.45u, m = 5; Iq 7.7 mA (tt; it follows rg, which the replica loop sets at the power stage's cascode gate) | `xschem/pa_driver.sch` |
| pa_bias | all hv: self-cascoded nmos reference from iref with 16 + 4/2/1 trim legs, pmos mirror into rd, folded pmos common gate from rd to rg, 10 pF at rg returned on vss_ps (the replica's source: no RF of the ground split across the replica's gate), an rppd Rb of about 2 kohm to each CS gate; a start-up hold that keeps rg (and vg_ps) at vss until vcg_ps is up; every inner node held at a rail with en low | `xschem/pa_bias.sch` |
| pa_cgdiv | all hv: power stage's line a string from vdd (pass, en switch, Rt 50 ohm, Rb 2.6 kohm: 0.965 vdd) with a one-sided clamp (a replica of M4, MS 42u/1.35u, on a triode knee MT 26u, fed a copy of the reference ahead of the trim legs, throttling the pass, and a wide sink above it; a series RC at the pass's gate and at the sink's gate for the loops' margin); driver's line a string on two diode-connected hv nmos; vcg_ps 1.25 V (ff_cold), 1.42 V (ff_hot), 1.44 V (tt), 1.55 V (ss_cold), 1.64 V (ss_hot, clamp idle); 40 pF to vss_ps and 1 ohm on the power stage's line, 13 pF and 5 ohm on the driver's; en low pulls both lines, the clamp and the feet to vss and holds every inner node at a rail | `xschem/pa_cgdiv.sch` |
| networks | input high-pass L-section (Cin 1.7 pF, Lin 1.1 nH, with the rfin bond wire) with a 140 ohm rppd gate shunt; interstage Ld 0.49 nH from the driver's own supply (3 ohm rsil, 40 pF), Cc 4 pF, 300 ohm rppd + 2.8 pF damping; termination Lsh 0.33 nH, trap L2 0.3 nH, tank L3 0.15 nH, C2 and C3 on their formulas; L-match Lm 0.55 nH, Cp 0.8 pF, Cb 1.53 pF (with the rfout bond wire); 80 pF and 60 pF through 1 ohm rsil from vdd to vss_ps; coils are lumped Q = 10 models | `spice/networks.spice`, `spice/piaro.spice` |
| package | bond wire 0.5 nH and 0.1 ohm on every pin; downbonds 0.3 nH and 0.05 ohm each, 4 on vss and 8 on vss_ps, to the paddle (the board's ground) | `spice/package.spice` |

## Results (extracted power stage, in the package, CI run)

Run: `signoff run signoff/piaro.toml -j 12`, made by `.ci/run` on a clean clone of commit 8878b8a
(2026-12-24; rc 0 in 47 min 58 s, over the 30 minutes asked of it; its children's user CPU time 257.5 minutes, over the 120 core-minutes of the budget; verdict SIGNOFF OPEN). pa_power is simulated from its drawn layout (Magic
extraction, C only) with its straps' resistance at its ports; pa_driver, pa_bias and pa_cgdiv from
their schematics with estimated wire loads. Every bench places the chip in its package
(`spice/package.spice`). Printed by `python3 tools/results_table.py` from the run's values.csv (the
mismatch rows: least..greatest over the samples, or the sigma where the row is a sigma). The CI run
of commit 32d8421 (2026-12-25, rc 0 in 103 min 6 s and 522.5 minutes of user CPU time on a slower
machine, same verdicts), after the drawn power stage gained its second substrate tie, gave every
row within one unit of the table's last digit, but the bias loop's margin 0.03-0.04 degrees lower,
vcg_settle up to 0.25 ns longer (79.56 ns at ss_cold) and the model's OP1dB error within 0.0004 dB.

| row | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| OP1dB, dBm (>= 13) | 16.58 | 15.28 | 16.05 | 15.63 | 17.06 |
| PAE at OP1dB, % (>= 18) | 25.22 | 21.32 | 26.94 | 21.33 | 22.85 |
| gain S21, dB (>= 16) | 22.25 | 18.29 | 23.11 | 24.73 | 19.92 |
| HD2 at OP1dB, dBc (<= -30) | -48.6 | -46.41 | -44.13 | -37.62 | -44.62 |
| lv stress, V (<= 1.5) | 1.014 | 0.9916 | 1.006 | 0.9712 | 1.05 |
| hv stress, V (<= 3.6) | 3.222 | 2.826 | 3.015 | 3.365 | 3.454 |
| least Mu 0.5-15 GHz (>= 1) | 1.014 | 1.016 | 1.011 | 1.011 | 1.016 |
| PS Iq, mA (25.5-34.5) | 30.06 | 29.79 | 29.66 | 30.29 | 30.36 |
| PS Iq, 30 mismatch samples, mA (25.5-34.5) | 29.13..30.9 |  |  |  |  |
| quiescent power, mW (<= 110, tt) | 81.35 |  |  |  |  |
| S11, dB (<= -10, stretch) | -13.17 | -12.62 | -14.14 | -12.95 | -12.76 |
| bias loop PM, deg (>= 45, own row) | 77.71 | 78.08 | 78.05 | 77.34 | 77.62 |
| f0 on the chip's vdd at OP1dB, V (<= 0.1, own row) | 0.04374 | 0.0381 | 0.0396 | 0.03742 | 0.04665 |
| drain impedance at 2f0, ohm (<= 3, own row) | 0.9457 | 2.101 | 1.926 | 1.957 | 2.075 |
| least Mu 2-8 GHz (>= 1.05, own row) | 1.161 | 1.188 | 1.133 | 1.132 | 1.187 |
| OP1dB, ground wires scaled 1.5, dBm (>= 13, own row) |  |  | 15.97 |  |  |
| driver's compression at OP1dB, dB (<= 0.1, own row) | -1.173 | -0.4046 | -0.5828 | -0.8999 | -1.402 |
| rg's DC fall under drive, mV (-5 to 5, own row) | -1.995 | -1.98 | -1.496 | -1.562 | -2.406 |
| clamp loop PM, deg (>= 45, own row; 180: no crossover) | 59.16 | 180 | 56.42 | 53.75 | 62.8 |
| vcg_ps 63 % from 0 V after en, ns (<= 20, own row) | 3.955 | 8.112 | 5.563 | 2.119 | 3.507 |
| vcg_ps within 1 % after en, ns (<= 20, own row) | 60.48 | 60.64 | 79.31 | 66.41 | 62.53 |
| vcg_ps, 30 mismatch samples, V (sigma <= 0.005, own row) | 0.003558 |  |  |  |  |
| vcg_ps line at 4.8 GHz, ohm (<= 1, own row) | 0.742 | 0.6824 | 0.8159 | 0.8141 | 0.6805 |
| M3 gate-drain at start-up, V (<= 1.5, own row) | 0.7471 | 0.901 | 0.7161 | 0.6397 | 0.8026 |
| model's OP1dB against the transistors', dB (<= 1; model) | 0.01305 | 0.104 | 0.0377 | 0.08982 | 0.04544 |
| ACPR at 3 dB back-off, dBc (<= -30, stretch; model) | -30.12 | -31.24 | -32.2 | -29.05 | -29.42 |

Corners: tt (1.9 V, 27 C); ss_hot (1.7 V, 105 C, passives wcs); ss_cold (1.7 V, -40 C, bcs); ff_cold
(2.1 V, -40 C, bcs); ff_hot (2.1 V, 105 C, wcs). Every row of the specification is met at every
corner with the trim at mid-code (100), and OP1dB at ss_cold also with every ground wire's
inductance scaled 1.5 (the package model has no mutual inductance between downbonds). The project's
own row vcg_settle (the power stage's cascode-gate line within 1 % of its value 20 ns after en
rises) is missed at every corner and the planted fault ps_gate_undamped is not caught: both stand
with their reasons in `signoff/pending`, with the parts of the specification not built yet. The ACPR
stretch row (model) is missed at ff_cold and ff_hot by 0.6-1 dB: the memoryless model of a driver
that now expands (on the pending list; the model with memory is a later issue). The drawn power
stage alone, `signoff run signoff/pa_power.toml` in the same CI run: SIGNOFF PASS (drc, lvs, pex,
the replica's ratio at the five corners). The answer to each finding of the design review is in the
review table, `doc/design_review.rst`; failures, the sizing and package studies, the clamp, the
crossing runs, the ground-scale records and the attempts at missed rows are in
`doc/design-notes.md`. The datasheet, `doc/datasheet.md`, holds every row with the curves, the
integration (package, pads, downbonds, the ground-scale figures) and the absolute maximum ratings,
the trim table and the en-low state, each plot naming the run that drew it.

## Set-up

On a machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45, xschem, Magic, Netgen, KLayout and `signoff`:

    make sim CORNER=tt      # pa_sweep at one corner: the compression steps as a table, then the figures
    make check              # the tests, the build, then the sign-off of the amplifier at all five
                            # corners and of the drawn power stage (this is CI's command)

Both bring their own Python packages (`requirements.txt`, into build/venv). Further targets:
`make sweep` (the power sweep from -30 dBm of input past compression: CSV in build/, PNG in
doc/plots/), `make stab` (S-parameters and Mu, CSV and PNG), `make netlists` (leaf cells from
xschem into spice/cells/, and the stress-scan node list of the benches), `make layout` (the drawn
power stage into build/layout/, then `layout/check_ties.py`: every part of its N+ Activ within 20 um
of a substrate tie, the kit's rule LU.b, which the kit's KLayout deck that signoff's drc runs judges
only by whole shapes), `make lvs pex` (its drc, lvs and extraction:
`signoff run signoff/pa_power.toml`), `make straps`, `make layout-plot`, `make build` (the
netlists and the drawn power stage into build/, as CI builds them) and `make study` (the power
stage in its package with vcg_ps stepped, its table and window, not CI), `make crossing` (each
block's short benches at the crossed corners, not CI), `make model CORNER=tt` (the envelope model fitted and judged at
one corner, its AM-AM/AM-PM and QPSK plots in doc/plots/), `make acpr-backoff CORNER=tt` (ACPR
against back-off on that model), `make trim CORNER=tt` (Iq at each trim code) and `make corners`
(gain and PAE at the five corners from make sweep's CSVs).

`make sim` and `make sweep` run pa_sweep twice at the corner: as it stands and with every ground
wire's inductance scaled 1.5 (the point of the row op1db_lgnd, which `signoff sim` runs at whatever
corner it is given); the table and plot are the first. `signoff sim signoff/piaro.toml pa_sweep
--corner C --at lgnd=X` runs the sweep with the ground wires scaled X alone.

`signoff sim` or `signoff run` called directly needs the project's venv first on PATH, because the
benches' posts run `python3 -m piaro...`: after `make venv`,

    export PATH=$PWD/build/venv/bin:$PATH

## Sign-off

The project needs the machine's `signoff` command: `signoff run signoff/piaro.toml` judges every
row of the specification (locked in `signoff/piaro.limits.toml`) at every corner and mismatch
sample, and plants the project's faults. Only a last line of **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which
CI prints: it is not a sign-off.

## Layout of the repository

`xschem/` leaf schematics; `spice/` top level (`piaro.spice`), networks, generated cell netlists;
`benches/` ngspice decks (pa_sweep, pa_sp, pa_idle, bias_loop, pa_ac, model_steps for the model
bench, cgdiv_check for the divider, pa_power_ratio for the drawn cell); `model/` the Verilog-A
envelope model; `piaro/` Python measurement (tones, sweep, stability, stress scan, idle, the
envelope fit, QPSK and ACPR, the model bench); `layout/` the drawn power stage (Magic Tcl), its latch-up tie check and its plot; `study/` the sizing
and divider studies (not CI); `signoff/` configurations, locked limits and pending list; `tests/`
(cases/, faults/); `doc/` datasheet, design notes, review table (`doc/design_review.rst`), plots; `tools/`
netlister and the results table.
