# Piaro: 4.8 GHz class-AB power amplifier, IHP SG13G2

Datasheet. Every figure names the run that made it and says what was simulated: **extracted**
(the power stage pa_power from its drawn layout, Magic extraction with capacitance only and the
straps' resistance at its ports; pa_driver, pa_bias and pa_cgdiv from their schematics with
estimated wire loads) or **model** (the Verilog-A envelope model fitted at that corner). Nothing
here is measured silicon.

Runs named below:
- **CI run**: `.ci/run` on a clean clone of commit c150593 (2026-12-23; rc 0 in 31 min 56 s), which
  calls `make check`: `signoff run signoff/piaro.toml -j 12` (five corners, 30 mismatch samples,
  the planted faults; every bench with the chip in its package) and `signoff run
  signoff/pa_power.toml -j 3`. Its figures are `build/signoff/piaro/spec/values.csv` and the post
  logs of that clone.
- **make trim CORNER=tt**, the **crossing runs** and the **trim-end runs**: records of the same
  design made outside CI (the commands of the project's Makefile and `signoff sim`), named where
  used.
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
| vss_ps | ground of the power stage, its termination, the L-match's shunt, the interstage damping and the bypasses (8 downbonds); the load's return |
| rfin | RF input, 50 ohm through its bond wire, AC coupled (1.7 pF) |
| rfout | RF output into 50 ohm through its bond wire, AC coupled (1.53 pF) |
| iref | bias reference: 100 uA into the pin from a current source at vdd |
| en | enable, a CMOS level at vdd: high on; low turns the bias, both cascode gates and the reference off |
| t2 t1 t0 | bias trim, CMOS levels at vdd; code 100 (t2 high) is mid-code, untrimmed |

## Integration

The chip is simulated in its package in every bench (`spice/package.spice`); the figures of this
sheet hold for that package and no other.

| part | model | who supplies it |
|---|---|---|
| bond wires | 0.5 nH and 0.1 ohm a pad, on vdd, rfin, rfout, iref, en, t2, t1, t0 | the package; the RF pins' wires are absorbed into the on-chip matches |
| downbonds | 0.3 nH and 0.05 ohm each, 4 from vss and 8 from vss_ps to the exposed paddle (12 in all), no mutual coupling | the package |
| paddle | the board's ground, the ports' and the sources' (ideal) | the board: a solid ground under the paddle with vias |
| substrate between vss and vss_ps | 100 ohm, an estimate | not extracted |
| coils Lin, Ld, Lsh, L2, L3, Lm | lumped, Q = 10 at f0 (the same series R carries the DC) | not drawn: no kit inductor is used; the user's coil must meet the value and Q |
| capacitors and resistors | the kit's cap_cmim, rppd and rsil, with their corners | drawn with the chip (only pa_power is drawn today) |
| supply source, iref | vdd from an ideal source at the board; iref 100 uA from a current source at vdd | the user |

What is drawn: the power stage pa_power (with its replica); the other cells are schematics with
estimated wire loads. Keep vss and vss_ps apart up to the paddle: with the power stage's
cascode-gate bypass on vss the amplifier oscillates in this package (design notes, "The chip in its
package"). With every ground wire's inductance doubled Mu stays above 1 at every corner; the gain
falls 1.0-1.6 dB and S11 rises to -7.6 dB at ff_cold.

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

CI run, extracted (the model's rows: model, against the same run's transistors). Every row is met;
the project's own row vcg_settle is missed (below and `signoff/pending`).

| row | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| OP1dB, dBm (>= 13) | 15.77 | 14.04 | 13.27 | 14.94 | 17.21 |
| PAE at OP1dB, % (>= 18) | 23.65 | 19.05 | 19.49 | 20.56 | 24.07 |
| gain S21, dB (>= 16) | 21.99 | 18.77 | 23.19 | 24.58 | 19.68 |
| HD2 at OP1dB, dBc (<= -30) | -47.33 | -40.61 | -37.27 | -35.39 | -43.49 |
| lv stress, V (<= 1.5) | 0.9584 | 0.8779 | 0.8431 | 0.9807 | 1.15 |
| hv stress, V (<= 3.6) | 3.147 | 2.694 | 2.7 | 3.318 | 3.518 |
| least Mu 0.5-15 GHz (>= 1) | 1.015 | 1.017 | 1.012 | 1.012 | 1.017 |
| PS Iq, mA (25.5-34.5) | 30.06 | 29.79 | 29.65 | 30.28 | 30.35 |
| PS Iq, 30 mismatch samples, mA (25.5-34.5) | 29.25..31.02 |  |  |  |  |
| quiescent power, mW (<= 110, tt) | 80.09 |  |  |  |  |
| S11, dB (<= -10, stretch) | -12.53 | -13.4 | -12.05 | -10.32 | -13.25 |
| bias loop PM, deg (>= 45, own row) | 77.66 | 78.08 | 77.98 | 77.26 | 77.55 |
| f0 on the chip's vdd at OP1dB, V (<= 0.1, own row) | 0.04047 | 0.0329 | 0.02926 | 0.0352 | 0.04817 |
| drain impedance at 2f0, ohm (<= 3, own row) | 0.9456 | 2.102 | 1.925 | 1.952 | 2.081 |
| least Mu 2-8 GHz (>= 1.05, own row) | 1.162 | 1.188 | 1.135 | 1.133 | 1.187 |
| clamp loop PM, deg (>= 45, own row; 180: no crossover) | 52.73 | 180 | 180 | 47.45 | 54.7 |
| vcg_ps 63 % from 0 V after en, ns (<= 20, own row) | 4.534 | 8.002 | 5.832 | 2.34 | 4.053 |
| vcg_ps within 1 % after en, ns (<= 20, own row) | 74.24 | 51.12 | 49.04 | 67.77 | 62.9 |
| vcg_ps, 30 mismatch samples, V (sigma <= 0.005, own row) | 0.004583 |  |  |  |  |
| vcg_ps line at 4.8 GHz, ohm (<= 1, own row) | 0.7427 | 0.6825 | 0.8175 | 0.8148 | 0.6811 |
| M3 gate-drain at start-up, V (<= 1.5, own row) | 0.9147 | 0.9492 | 0.8444 | 0.7708 | 0.9791 |
| model's OP1dB against the transistors', dB (<= 1; model) | 0.05459 | 0.04692 | 0.107 | 0.1043 | 0.04173 |
| ACPR at 3 dB back-off, dBc (<= -30, stretch; model) | -35.95 | -33.47 | -35.53 | -30.96 | -33.68 |

OP1dB, PAE, HD2 and the stress rows are taken in pa_sweep's window at the 1 dB point: 9 settled
steps of 0.5 dB around it (11.25 ns each after 30 ns from the operating point), interpolated
between steps; stress and HD2 at the first step at or past compression, over every terminal pair
of every device instance. The hv stress is M4's drain to bulk: 3.318 V at ff_cold, where the
clamp holds the power stage's cascode gate at 1.40 V, and 3.518 V at ff_hot (1.65 V). The smallest
margins: OP1dB 0.27 dB at ss_cold, S11 (stretch) 0.32 dB at ff_cold, ACPR (stretch, model) 0.96 dB
at ff_cold. The drain's 3f0 is small and off the phase that flattens the peak: V3/V1 0.038-0.078 at
34-132 degrees over the corners (pa_sweep), |Zd(3f0)| 8.9-13.1 ohm at -69 to -73 degrees (pa_ac).
The power stage's cascode-gate line settles to 63 % in 2.3-8.0 ns after en rises, but reaches 1 % of
its value only after 49-74 ns, since the clamp's reference comes up with iref (design notes, note
46).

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

- The drawn power stage and its replica (layout, make layout-plot): `plots/pa_power_layout.png`,
  a row of 26 columns (22 power units, 2 replica units at mirrored places, a dummy at each end),
  10885 um2 (signoff run signoff/pa_power.toml).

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

The specification's Iq window (25.5 to 34.5 mA) holds at mid-code over the corners (29.65 to
30.35 mA) and 30 mismatch samples (29.25 to 31.02 mA), CI run: the trim is there to move Iq, not to
bring it into the window. The clamp on the power stage's cascode gate takes its reference ahead of
the trim legs, so a trim code does not move it.

## Enable low

With en low the bias, both cascode-gate lines and the reference's diode node are pulled to vss
(CI run, pa_idle's en-low phase, extracted): the supply current is at most 0.178 uA (ff_hot; at
most 0.013 uA at the other corners). At tt, ss_hot, ff_cold and ff_hot no sg13_lv device sees more
than 2.7 mV and no sg13_hv device more than the supply. At ss_cold an sg13_lv device sees 0.149 V
and an sg13_hv device 1.906 V, above the 1.7 V supply: some node is not held with en low there
(the run's note: pa_idle's operating point converged only by ngspice's transient fallback); the
cause is not yet found (design notes, note 50). The plan's limit for this state is 20 uA (not a
row of the specification).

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
| tt | 12.91 | 2.353 | 3.104 | 20.9 | 0.9085 | 0.597 | 0.1385 | 0.3261 |
| ss_hot | 8.676 | 1.847 | 2.894 | 15.23 | 10.71 | 0.6678 | 0.07277 | 0.2965 |
| ss_cold | 14.51 | 2.137 | 2.207 | 17.22 | 0.7839 | 0.6888 | 0.05247 | 0.1857 |
| ff_cold | 17.35 | 2.557 | 2.561 | 26.22 | 4.845 | 0.9754 | 0.1124 | 0.3853 |
| ff_hot | 10.12 | 2.451 | 5.222 | 24.27 | 5.842 | 0.6748 | 0.2579 | 0.4118 |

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
