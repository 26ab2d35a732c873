# Piaro: 4.8 GHz class-AB power amplifier, IHP SG13G2

Datasheet. Every figure names the run that made it and says what was simulated: **extracted**
(the power stage pa_power from its drawn layout, Magic extraction with capacitance only and the
straps' resistance at its ports; pa_driver, pa_bias and pa_cgdiv from their schematics with
estimated wire loads) or **model** (the Verilog-A envelope model fitted at that corner). Nothing
here is measured silicon.

Runs named below:
- **CI run**: `.ci/run` on a clean clone of the commit that added the envelope model and its bench (2026-12-23),
  which calls `make check`: `signoff run signoff/piaro.toml -j 8` (five corners, 30 mismatch
  samples, the planted faults) and `signoff run signoff/pa_power.toml -j 3`. Its figures are
  `build/signoff/piaro/spec/values.csv` of that clone.
- **make sweep CORNER=C**, **make stab CORNER=tt**, **make model CORNER=tt**, **make trim**,
  **make acpr-backoff CORNER=tt**, **make corners**: the records of the same design made outside
  CI (the commands of the project's Makefile), for the curves.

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

CI run, extracted (the model's rows: model, against the same run's transistors). Bold: missed.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| output 1 dB compression, dBm | >= 13 | 17.57 | 14.52 | 16.35 | 19.04 | 17.95 |
| PAE at OP1dB, % | >= 18 | 25.77 | 18.25 | 26.54 | 29.37 | 23.03 |
| small-signal gain S21, dB | >= 16 | 22.10 | 18.59 | 23.74 | 24.22 | 19.39 |
| HD2 at OP1dB, dBc | <= -30 | -54.85 | -45.20 | -49.01 | -53.69 | -47.53 |
| HD3 at OP1dB, dBc | (none) | -41.58 | -35.84 | -40.90 | -38.18 | -33.18 |
| largest voltage on an sg13_lv device at OP1dB, V | <= 1.5 | 1.067 | 0.995 | 1.031 | 1.160 | 1.274 |
| largest voltage on an sg13_hv device at OP1dB, V | <= 3.6 | 3.379 | 2.684 | 3.038 | **4.051** | 3.514 |
| least Mu, 0.5-15 GHz | > 1 | 1.021 | 1.020 | 1.022 | 1.022 | 1.019 |
| least Mu, 2-8 GHz (project's row) | >= 1.05 | 1.189 | 1.138 | 1.188 | 1.187 | 1.139 |
| S11 at 4.8 GHz, dB (stretch) | <= -10 | -12.28 | -14.23 | -11.30 | -10.63 | -13.59 |
| power-stage Iq, mA | 25.5-34.5 | 30.06 | 29.79 | 29.66 | 30.27 | 30.35 |
| power-stage Iq, 30 mismatch samples at tt, mA | 25.5-34.5 | 29.22 to 30.95 | | | | |
| quiescent DC power at 1.9 V, 27 C, mW | <= 110 | 76.97 | | | | |
| f0 on the chip's vdd at OP1dB, V (project's row) | <= 0.1 | 0.066 | 0.041 | 0.065 | 0.088 | 0.061 |
| bias loop phase margin, deg (project's row) | >= 45 | 77.58 | 78.05 | 77.93 | 77.11 | 77.50 |
| drain impedance at 2f0, ohm (project's row) | <= 3 | 0.50 | 1.01 | 1.05 | 1.06 | 1.00 |
| model's OP1dB, dBm (model) | | 17.38 | 14.19 | 15.99 | 18.86 | 17.74 |
| model against the transistors' OP1dB, dB (model) | <= 1 | 0.062 | 0.060 | 0.007 | 0.011 | 0.031 |
| ACPR at 3 dB back-off, dBc (model, stretch) | <= -30 | -33.73 | -30.32 | -34.24 | -36.78 | -30.26 |

OP1dB, PAE, HD2 and the stress rows are taken in pa_sweep's window at the 1 dB point: 9 settled
steps of 0.5 dB around it (11.25 ns each after 30 ns from the operating point), interpolated
between steps; stress and HD2 at the first step at or past compression, over every terminal pair
of every device instance. The hv stress at ff_cold is M4's drain to bulk (its drain swings 2.0 V
about 2.1 V); it stands on the project's pending list with three recorded attempts (design notes,
"Closing the corners"). The model's rows come from a shorter transient (below) and are compared
with that transient's own transistors, whose OP1dB reads 0.2-0.4 dB under pa_sweep's (its steps
are faster than the bias). The ACPR meets its stretch limit by 0.26 dB at ff_hot and 0.32 dB at
ss_hot, near its own spread over QPSK seeds (0.14 dB rms).

## Curves

- Gain and PAE against output power at the five corners (extracted, make sweep at each corner,
  then make corners): `plots/gain_pae_corners.png`. Each curve is pa_sweep's small-signal step
  and its 9 fine steps around compression; the dotted part is not simulated.

  ![gain and PAE at the corners](plots/gain_pae_corners.png)

- The power sweep at tt with Pout, gain and PAE against input power (extracted, make sweep
  CORNER=tt): `plots/sweep_tt.png`.
- S-parameters and Mu against frequency at tt (extracted, make stab CORNER=tt): `plots/stab_tt.png`.

  ![S-parameters and Mu at tt](plots/stab_tt.png)

- AM-AM and AM-PM of the model against the transistors' steps at tt (model and extracted, make
  model CORNER=tt): `plots/model_tt_amam.png`.

  ![AM-AM and AM-PM at tt](plots/model_tt_amam.png)

- QPSK output spectrum through the model at 3 dB back-off, tt (model, make model CORNER=tt):
  `plots/model_tt_acpr.png`; ACPR against back-off (model, make acpr-backoff CORNER=tt):
  `plots/model_tt_backoff.png`.

  ![QPSK spectrum at tt](plots/model_tt_acpr.png)

- The drawn power stage and its replica (layout, make layout-plot): `plots/pa_power_layout.png`,
  a row of 26 columns (22 power units, 2 replica units at mirrored places, a dummy at each end),
  10885 um2 (signoff run signoff/pa_power.toml).

  ![the drawn power stage](plots/pa_power_layout.png)

## Bias and trim

The power stage's quiescent current follows iref through the replica (N = 11): 300 times iref at
mid-code. The trim bits switch legs of the reference mirror (16 fixed legs, and 4, 2 and 1 for
t2, t1 and t0), so a step of the code is 1/20 of the mid-code current, about 5.3 %. At tt
(make trim CORNER=tt: pa_idle at each code, extracted):

| code t2 t1 t0 | 000 | 001 | 010 | 011 | 100 (mid) | 101 | 110 | 111 |
|---|---|---|---|---|---|---|---|---|
| power stage Iq, mA | 23.67 | 25.27 | 26.87 | 28.46 | 30.06 | 31.65 | 33.25 | 34.84 |
| driver Iq, mA | 5.45 | 5.82 | 6.19 | 6.56 | 6.94 | 7.31 | 7.68 | 8.05 |
| quiescent DC power, mW | 60.87 | 64.90 | 68.92 | 72.95 | 76.97 | 80.98 | 85.00 | 89.02 |

The specification's Iq window (25.5 to 34.5 mA) holds at mid-code over the corners (29.66 to
30.35 mA) and 30 mismatch samples (29.22 to 30.95 mA), CI run: the trim is there to move Iq, not to
bring it into the window.

## Enable low

With en low the bias, both cascode-gate lines and the reference's diode node are pulled to vss
(CI run, pa_idle's en-low phase, extracted): the supply current is at most 0.150 uA (ff_hot; under
0.009 uA at the other corners), no sg13_lv device sees more than 2.7 mV, and no sg13_hv device more
than the supply. The plan's limit for this state is 20 uA (not a row of the specification).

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
| tt | 13.47 | 2.448 | 4.62 | 26.75 | 7.86 | 0.561 | 0.251 | 0.449 |
| ss_hot | 8.58 | 1.779 | 3.34 | 21.32 | 18.40 | 0.684 | 0.118 | 0.339 |
| ss_cold | 15.64 | 2.232 | 3.02 | 23.12 | 4.72 | 0.610 | 0.100 | 0.302 |
| ff_cold | 17.69 | 2.891 | 4.83 | 34.52 | -5.61 | 0.562 | 0.300 | 0.471 |
| ff_hot | 10.11 | 2.470 | 7.47 | 34.19 | 12.13 | 0.681 | 0.409 | 0.492 |

ACPR against the mean output's back-off from the model's OP1dB at tt (make acpr-backoff
CORNER=tt, model): -19.9 dBc at 0 dB, -26.8 at 1 dB, -31.4 at 2 dB, -33.7 at 3 dB, -34.6 at 6 dB,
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
