# Piaro: 4.8 GHz class-AB power amplifier, IHP SG13G2

Datasheet. Every figure names the run that made it and says what was simulated: **extracted**
(the power stage pa_power from its drawn layout, Magic extraction with capacitance only and the
straps' resistance at its ports; pa_driver, pa_bias and pa_cgdiv from their schematics with
estimated wire loads) or **model** (the Verilog-A envelope model fitted at that corner). Nothing
here is measured silicon.

Runs named below:
- **CI run**: `.ci/run` on a clean clone of commit 8878b8a (2026-12-24; rc 0 in 47 min 58 s, over the 30 minutes asked of it; its children's user CPU time 257.5 minutes, over the 120 core-minutes of the budget), which calls
  `make check`: `signoff run signoff/piaro.toml -j 12` (five corners, 30 mismatch samples, the
  planted faults, and OP1dB at ss_cold with the ground wires scaled 1.5; every bench with the chip
  in its package) and `signoff run signoff/pa_power.toml -j 3`. Its figures are
  `build/signoff/piaro/spec/values.csv` and the post logs of that clone.
- **CI run of 32d8421**: `.ci/run` on a clean clone of commit 32d8421 (2026-12-25; rc 0 in 103 min
  6 s, its user CPU time 522.5 minutes, on a machine that ran pa_sp at tt in 22.6 s against about
  7 s before), on the drawn power stage with its second substrate tie: the same verdicts, and
  every row within one unit of the tables' last digit but the bias loop's margin (0.03-0.04
  degrees lower), vcg_settle (up to 0.25 ns longer, 79.56 ns at ss_cold) and the model's OP1dB
  error (within 0.0004 dB). The tables and plots below are the CI run's.
- **Ground-scale records** (pa_sweep and pa_sp with `--at lgnd=1.5` and `2`), the **trim-end runs**
  and **make trim CORNER=tt**: records made outside CI with the commands of the project's Makefile
  and `signoff sim`, named where used.
- **Code records**: `signoff sim signoff/piaro.toml pa_sp --corner C` with the deck's trim sources
  set to a code, and `pa_idle --corner ff_hot` with the iref source's current and the iref pin read
  over the en-low window; a copy of commit bb204a7 with only those deck lines changed or added,
  outside CI.
- **Previous design (commit 1e28abb)**: the plot `model_tt_backoff.png` (make acpr-backoff) was
  made on the design before the package and the clamp and has not been made again. The other plots
  are drawn from the CI run's own run folders (`piaro.sweep`, `piaro.plots corners`,
  `piaro.stability` and `piaro.model_bench` with `--dir` on them).

## What it is

A two-stage cascode class-AB power amplifier for the 4.8 GHz transmitter of an industrial sensor
chip: an sg13_lv common-source stage under an sg13_hv common gate in each stage, a replica bias
(1/11 of the power stage) that sets both common-source gates, supply-tracking cascode gates from
rppd strings (the power stage's clamped to a replica of M4 at its peak current, so that its drain
stays under the hv limit at 2.1 V), a series 2f0 short and a parallel 3f0 tank at the power
stage's drain, and an L-match to 50 ohm. One supply, no logic: enable and three bias-trim bits are
pins.

```
 rfin ─[high-pass L, 140 ohm]─ driver (M1 lv / M2 hv) ─[Ld, Cc, 300 ohm damping]─ power stage
       (M3 lv / M4 hv, replica 1/11) ─[Lsh, 2f0 trap, 3f0 tank]─[L-match]─ rfout
 iref, en, t2 t1 t0 ─ pa_bias (replica loop, trim)      vdd ─ pa_cgdiv (vcg of both stages)
```

## Pins

| pin | function |
|---|---|
| vdd | supply, 1.7 to 2.1 V; on chip 80 pF and 60 pF through 1 ohm to vss_ps, and the driver's own supply behind 3 ohm with 40 pF |
| vss | ground of the input match, the driver's common-source device, the bias and the divider (4 downbonds) |
| vss_ps | ground of the power stage, its termination, the L-match's shunt, the interstage damping, the bypasses and the replica bias's gate bypass (8 downbonds); the load's return |
| rfin | RF input, 50 ohm through its bond wire, AC coupled (1.7 pF) |
| rfout | RF output into 50 ohm through its bond wire, AC coupled (1.53 pF) |
| iref | bias reference: 100 uA into the pin from a current source at vdd |
| en | enable, a CMOS level at vdd: high on; low turns the bias, both cascode gates and the reference off, but iref's 100 uA still flows into its pin to vss |
| t2 t1 t0 | bias trim, CMOS levels at vdd; code 100 (t2 high) is mid-code, untrimmed |

## Integration

The chip is simulated in its package in every bench (`spice/package.spice`); the figures of this
sheet hold for that package and no other.

| part | model | who supplies it |
|---|---|---|
| bond wires | 0.5 nH and 0.1 ohm a pad, on vdd, rfin, rfout, iref, en, t2, t1, t0 | the package; the RF pins' wires are absorbed into the on-chip matches |
| downbonds | 0.3 nH and 0.05 ohm each, 4 from vss and 8 from vss_ps to the exposed paddle (12 in all, of at most 16), no mutual coupling; every figure also held with each ground wire's inductance scaled 1.5 | the package |
| paddle | the board's ground, the ports' and the sources' (ideal) | the board: a solid ground under the paddle with vias |
| substrate between vss and vss_ps | 100 ohm, an estimate | not extracted |
| coils Lin, Ld, Lsh, L2, L3, Lm | lumped, Q = 10 at f0 (the same series R carries the DC) | not drawn: no kit inductor is used; the user's coil must meet the value and Q |
| capacitors and resistors | the kit's cap_cmim, rppd and rsil, with their corners | drawn with the chip (only pa_power is drawn today) |
| supply source, iref | vdd from an ideal source at the board; iref 100 uA from a current source at vdd | the user |

What is drawn: the power stage pa_power (with its replica); the other cells are schematics with
estimated wire loads. Keep vss and vss_ps apart up to the paddle: with the power stage's
cascode-gate bypass on vss the amplifier oscillates in this package (design notes, "The chip in its
package"). The bias of each stage is referenced to that stage's ground: the replica's gate bypass
returns on vss_ps beside the replica's source, so that the RF across the two grounds does not
reach a gate-source junction of the bias loop.

Ground wires. The package model has no mutual inductance between parallel downbonds, which a real
package adds; the figures are therefore also held with every ground wire's inductance scaled 1.5
and 2 (extracted, pa_sweep and pa_sp through `signoff sim ... --at lgnd=X` on the design of commit
b5dc7b4 before the clamp's two compensation networks, which move no level; design notes, note 58):

| corner | ground wires | OP1dB, dBm | PAE, % | small-signal gain (S21), dB | hv stress, V | Mu, least |
|---|---|---|---|---|---|---|
| tt | x 1.5 | 16.44 | 24.94 | 21.74 | 3.215 | 1.0134 |
| ss_hot | x 1.5 | 15.14 | 21.04 | 17.93 | 2.806 | 1.0157 |
| ss_cold | x 1.5 | 15.97 | 26.80 | 22.58 | 2.987 | 1.0110 |
| ff_cold | x 1.5 | 15.47 | 20.93 | 24.10 | 3.351 | 1.0112 |
| ff_hot | x 1.5 | 16.93 | 22.60 | 19.51 | 3.450 | 1.0159 |
| ss_cold | x 2 | 15.81 | 26.35 | 21.91 (sweep) | 2.976 | |
| ff_hot | x 2 | 16.75 | 22.13 | 18.95 (sweep) | 3.428 | |

OP1dB at ss_cold with the ground wires scaled 1.5 is also a row of the sign-off (op1db_lgnd, at
least 13 dBm; see the characteristics below).

## Absolute maximum ratings

Only what was simulated is rated; nothing above these values was run.

| quantity | rating | basis |
|---|---|---|
| supply vdd | 2.1 V | the specification's highest supply; at it the stress rows hold with the drive at the 1 dB point (CI run) |
| RF input | the drive at the 1 dB point at the corner | pa_sweep scans the stress at the first step at or past compression; deeper drive is not scanned |
| en, t2, t1, t0 | 0 V to vdd | CMOS levels into hv gates |
| iref | 100 uA into the pin | the bias is designed and simulated at this current only |
| load | 50 ohm | no mismatched load was simulated |
| temperature | -40 to 105 C | the specification's range |
| largest voltage across an sg13_hv device | 3.6 V | the specification's stress limit |
| largest voltage across an sg13_lv device | 1.5 V | the specification's stress limit |

## Operating conditions

| quantity | range |
|---|---|
| supply vdd | 1.7 to 2.1 V |
| temperature | -40 to 105 C |
| carrier | 4.8 GHz |
| source and load | 50 ohm |
| iref | 100 uA |

Corners simulated (the specification's): tt (1.9 V, 27 C, typical passives); ss_hot (1.7 V,
105 C, passives wcs); ss_cold (1.7 V, -40 C, bcs); ff_cold (2.1 V, -40 C, bcs); ff_hot (2.1 V,
105 C, wcs). Mismatch: 30 fixed-seed samples at tt.

## Electrical characteristics

CI run, extracted (the model's rows: model, against the same run's transistors), every row with the
trim at mid-code (100). Every row of the specification is met; the project's own row vcg_settle is
missed (below and `signoff/pending`), and the ACPR stretch row at ff_cold and ff_hot.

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

OP1dB, PAE, HD2 and the stress rows are taken in pa_sweep's window at the 1 dB point: 9 settled
steps of 0.5 dB around it (11.25 ns each after 30 ns from the operating point), interpolated
between steps; stress and HD2 at the first step at or past compression, over every terminal pair
of every device instance. The hv stress is M4's drain to bulk: 3.365 V at ff_cold, where the clamp
holds the power stage's cascode gate at 1.25 V, and 3.454 V at ff_hot (1.42 V); at 1.7 V the line
is 1.55 V at ss_cold (clamped) and 1.64 V at ss_hot (the string, 0.965 vdd). The driver still
expands at the amplifier's 1 dB point (its compression -1.40 to -0.40 dB), so the power stage sets
compression; the replica's gate rg rises 1.5-2.4 mV under drive. The drain's 3f0 is small and off
the phase that flattens the peak: V3/V1 0.057-0.122 at 116-148 degrees over the corners (pa_sweep).
The power stage's cascode-gate line settles to 63 % in 2.1-8.1 ns after en rises, but reaches 1 % of
its value only after 60-79 ns, since the clamp's reference comes up with iref (design notes, notes
46 and 56). The smallest margins: hv stress 0.146 V at ff_hot, OP1dB 2.28 dB and
PAE 3.32 points at ss_hot, S11 (stretch) 2.62 dB at ss_hot; the ACPR stretch row (model) is missed
by 0.95 dB at ff_cold and 0.58 dB at ff_hot.

## Curves

- Gain and PAE against output power at the five corners (extracted, CI run, pa_sweep at each
  corner): `plots/gain_pae_corners.png`. Each curve is pa_sweep's small-signal step
  and its 9 fine steps around compression; the dotted part is not simulated.

  ![gain and PAE at the corners](plots/gain_pae_corners.png)

- The power sweep at tt with Pout, gain and PAE against input power (extracted, CI run, pa_sweep
  at tt): `plots/sweep_tt.png`.
- S-parameters and Mu against frequency at tt, in the package (extracted, CI run, pa_sp at tt):
  `plots/stab_tt.png`.

  ![S-parameters and Mu at tt](plots/stab_tt.png)

- AM-AM and AM-PM of the model against the transistors' steps at tt (model and extracted, CI run,
  model at tt): `plots/model_tt_amam.png`.

  ![AM-AM and AM-PM at tt](plots/model_tt_amam.png)

- QPSK output spectrum through the model at 3 dB back-off, tt (model, CI run, model at tt):
  `plots/model_tt_acpr.png`; ACPR against back-off (model, make acpr-backoff CORNER=tt, previous
  design, commit 1e28abb): `plots/model_tt_backoff.png`.

  ![QPSK spectrum at tt](plots/model_tt_acpr.png)

- The drawn power stage and its replica (layout, make layout-plot on commit cf566ef):
  `plots/pa_power_layout.png`, a row of 26 columns (22 power units, 2 replica units at mirrored
  places, a dummy at each end), 254.1 x 44.4 um, 11291 um2 (signoff run signoff/pa_power.toml
  --only drc,lvs,pex on commit cf566ef). Two substrate ties run the length of the row, one between
  the M3 and M4 units and one above the rd line, so every part of the N+ Activ is within 20 um of a
  tie (the kit's rule LU.b; the farthest part lies 14.6 um from one; `make layout` checks each part
  with layout/check_ties.py).

  ![the drawn power stage](plots/pa_power_layout.png)

## Bias and trim

The power stage's quiescent current follows iref through the replica (N = 11): 300 times iref at
mid-code. The trim bits switch legs of the reference mirror (16 fixed legs, and 4, 2 and 1 for
t2, t1 and t0), so a step of the code is 1/20 of the mid-code current, about 5.3 %. At tt
(make trim CORNER=tt on commit c150593: pa_idle at each code, extracted):

| code t2 t1 t0 | 000 | 001 | 010 | 011 | 100 (mid) | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| power stage Iq, mA | 23.67 | 25.27 | 26.86 | 28.46 | 30.06 | 31.65 | 33.24 | 34.84 |
| driver Iq, mA | 5.51 | 5.88 | 6.26 | 6.63 | 7.01 | 7.38 | 7.75 | 8.13 |
| quiescent DC power, mW | 63.97 | 68.01 | 72.04 | 76.06 | 80.09 | 84.11 | 88.13 | 92.15 |

The table is the design of commit c150593; make trim was not run again on this one. The power
stage's Iq is unchanged (30.06 mA at tt, mid-code, CI run), but at tt this design's driver takes
7.74 mA and the quiescent power is 81.35 mW (against 7.01 mA and 80.09 mW there): the clamp now
holds vcg_ps at 1.44 V at tt (1.65 V before), the replica loop raises rg to keep the replica's
current at the lower cascode gate, and the driver, fed from rg with its own cascode gate unchanged,
follows. At ff_cold the trim ends were run on this design (pa_sweep, `signoff sim
signoff/piaro.toml pa_sweep --corner ff_cold --at code=0,7 --at lgnd=1`, working tree of commit
8878b8a): code 000 OP1dB 16.47 dBm, PAE 23.93 %, hv stress 3.481 V; code 111 14.98 dBm, 18.98 %,
3.310 V: both under the hv limit, code 000 over the 3.45 V target.

The specification's Iq window (25.5 to 34.5 mA) holds at mid-code over the corners (29.66 to
30.36 mA) and 30 mismatch samples (29.13 to 30.90 mA), CI run: the trim is there to move Iq, not to
bring it into the window. Codes under mid-code lower the small-signal gain: at ss_hot codes 000 and
001 fall under the specification's 16 dB (S21 14.78 and 15.77 dB; 16.68 dB at 010), and code 000
holds it at the other corners, 16.52 dB at ff_hot (code records). The clamp on the power stage's
cascode gate takes its reference ahead of the trim legs, so a trim code does not move it.

## Enable low

With en low the bias, both cascode-gate lines and the reference's diode node are pulled to vss, and
every inner node of the bias and of the clamp is held at a rail (CI run, pa_idle's en-low phase,
extracted): the vdd pin's current is at most 0.178 uA (ff_hot; at most 0.013 uA at the other
corners). iref's 100 uA still flows into its pin to vss while its source is on, so the board's
supply gives 100.18 uA at ff_hot (code records; the pin at 24 mV). No sg13_lv device sees more than
2.7 mV and no sg13_hv device more than the supply, at the five corners. The operating point of that
state is a DC solution at every corner and in every mismatch sample (pa_idle refuses a run whose
operating point ngspice reached only by its transient fallback; 33 of the 35 runs converged by gmin
stepping, 2 by Newton). The plan's limit for the vdd pin in this state is 20 uA (not a row of the
specification).

## The envelope model

`model/piaro_env.va` (OpenVAF): ports i_in, q_in (the input envelope, V peak, of the incident
wave into 50 ohm) and i_out, q_out (the output envelope across 50 ohm):

    u = (g0 |a| / asat)^2,  G = g0 / (1 + u^p)^(1/(2p)),
    v = u^q,  phi = (phi2 v + phi4 v^2) / (1 + v^2) deg,  b = G a exp(j phi)

The model bench (`python3 -m piaro.model_bench`, bench model of `signoff/piaro.toml`) fits g0,
asat, p, phi2, phi4 and q at each corner to a 35.6 ns transient of the whole amplifier (21 cycles at
-30 dBm, then 10 steps of 1.5 dB and 15 cycles from -12 dBm; 3.1 ns a step is short against the
bias's 20 ns, so the curve is the amplifier's answer to an envelope faster than its bias), runs the
compiled model in ngspice for its own OP1dB, and drives it with 12 Msym/s QPSK (RRC roll-off 0.25,
2080 seeded symbols) at a mean output 3 dB under that OP1dB for the ACPR (15 MHz channel, adjacent
channel at 15 MHz offset, the worse of the two). Fitted parameters (CI run, model):

| corner | g0 | asat, V | p | phi2, deg | phi4, deg | q | AM-AM rms, dB | AM-PM rms, deg |
|---|---|---|---|---|---|---|---|---|
| tt | 13.25 | 2.279 | 3.245 | 21.46 | 15.38 | 0.8199 | 0.1367 | 0.165 |
| ss_hot | 8.311 | 1.916 | 3.841 | 17.3 | 16.84 | 0.6981 | 0.127 | 0.2369 |
| ss_cold | 14.44 | 2.204 | 2.818 | 14.32 | 14.54 | 0.7306 | 0.09129 | 0.2882 |
| ff_cold | 17.23 | 2.305 | 2 | 24.6 | 18 | 1.078 | 0.04766 | 0.737 |
| ff_hot | 10.31 | 2.312 | 4.43 | 24.73 | 16.96 | 0.7834 | 0.2205 | 0.1565 |

ACPR against the mean output's back-off from the model's OP1dB at tt (make acpr-backoff
CORNER=tt, model; previous design, commit 1e28abb, not made again): -19.9 dBc at 0 dB, -26.8 at 1 dB, -31.4 at 2 dB, -33.7 at 3 dB, -34.6 at 6 dB,
-37.0 at 10 dB.

  ![ACPR against back-off at tt](plots/model_tt_backoff.png)

Class AB expands by 0.3-1.5 dB before it compresses; the Rapp form has no expansion, which is most
of the fit's AM-AM residual. The model is memoryless: it does not hold the bias's 20 ns of memory.

## How to simulate

The project's sign-off command is `signoff` (only its last line `SIGNOFF PASS` is a sign-off):

    make check              # CI: tests, netlists and layout from source, then both sign-off runs
    make sim CORNER=tt      # pa_sweep at one corner: the compression steps as a table
    make model CORNER=tt    # the model fitted and judged at one corner, with its plots

`signoff run signoff/piaro.toml` judges every row at every corner; `signoff sim signoff/piaro.toml
BENCH --corner C` runs one bench (with the project's venv first on PATH, `make venv`). The rows not
met and the parts not built are listed in `signoff/pending`.
