# Piaro design notes

Each design failure met while building Piaro, with its cause and its fix; the gain split per stage
that the design review asks for (DR11); the power stage's sizing study (DR14); and the attempts at
closing the corners. Each figure says whether it is schematic, extracted or model and names the run
that made it:

- "signoff run" or "CI run": `signoff run signoff/piaro.toml` of the first cut (all five corners,
  30 mismatch samples), made by `.ci/run` on a clean clone;
- "signoff sim BENCH --corner C": one bench of `signoff/piaro.toml` at one corner;
- `make study`: `signoff sim study/study.toml ps_study --corner C`, the power stage alone with its
  drain network (first with a stepped load and ideal grounds, now in its package with the
  cascode-gate line: "The power-stage study in the package"); `cgdiv_study` is the divider alone
  and `clamp_study` the clamp's threshold alone in the same file;
- `study/package.toml` (gnd_sp, gnd_sweep, load_ac): the sign-off's pa_sp, pa_sweep and pa_ac with
  the package's downbond counts, ground wires, substrate and networks as parameters;
- cgdiv_check: `benches/cgdiv_check.sp`, pa_cgdiv driving the gates of both stages, at the corner;
- `make lvs`, `make pex`: `signoff run signoff/pa_power.toml` (drc and lvs, pex) of the drawn
  power stage.

## The first cut in brief

Schematic; superseded by the re-sized power stage, driver and divider below.

| block | devices | reason |
|---|---|---|
| pa_power | M3: 24 lv units of 40u/0.13u (8 fingers); M4: hv 150u/0.45u, m = 24; replica: 2 lv units under hv 150u, m = 2 (N = 12) | M3 and the replica from the same unit cell (DR5); M4 one cascode unit over each M3 unit |
| pa_driver | M1: 8 lv units (a third of M3); M2: hv 150u, m = 8 | the replica's current density, 10 mA |
| pa_bias | all hv; self-cascoded nmos reference from iref with 16+4/2/1 trim legs, pmos mirror 26x into rd, folded pmos CG from rd to rg, Cb 10 pF, Rb 2 kohm to each CS gate | loop gain 64-68 dB, phase margin about 80 deg at every corner |
| pa_cgdiv | all hv; two rppd strings (5.0 and 6.97 kohm) with pmos head switches, k = 0.90; 40 pF and 1 ohm on the power stage's line, 13 pF and 5 ohm on the driver's | each line's RC within 20 ns (DR12) |
| networks | Lsh 0.326 nH, trap L2 0.196 nH + C2 on its formula, tank L3 0.15 nH + C3 on its formula, L-match Lm 0.5 nH, Cp 1.24 pF, Cb 5 pF; input high-pass L-section with a 115 ohm gate shunt; interstage Ld 0.56 nH, Cc 3 pF, damping 32 ohm + 2.8 pF at the power-stage gate | drain capacitance 1.5 pF (measured), load line about 11 ohm |
| supply | 80 pF undamped and 60 pF through 1 ohm from vdd to vss | the RF ground of Lsh and Ld behind a 0.5 nH bond wire |

## Failures met in the first cut, cause and fix

1. **The hv cascode had no gain at 4.8 GHz.** A single 3600u sg13_hv_nmos passed only 19 mA of
   fundamental into a 12 ohm load from a 0.6 V gate swing, where it passed 105 mA at 0.48 GHz.
   Cause: the kit's sg13_hv_nmos model (without rfmode) carries a fixed gate resistance of 35 ohm
   (rgo) per device, whatever its width and fingers; with 4 pF of gate this is a pole near 1 GHz
   (its Y21 fell from 0.42 S at 0.1 GHz to 0.10 S at 3.2 GHz). Fix: every RF hv device is split into
   150u units with m (M4 m = 24, M2 m = 8, replica CG m = 2); Y21 is flat to 3 GHz and 5 % down at
   10 GHz. Runs: scratch AC runs of the device alone (Y21 against frequency, one and 24 devices).
2. **OP1dB and PAE lost to the cascode-gate line.** With the plan's 3 ohm series resistor and a
   13 pF bypass at M4's gate, OP1dB at tt was 1 dB lower and PAE 2 points lower than with a stiff
   gate. Cause: M4's gate carries about half of its drain current at f0; the gate line's impedance
   adds to the source impedance of the cascode, the mid node swings and M3 leaves saturation early.
   Fix: the power stage's line has 40 pF (0.8 ohm) and a 1 ohm damping resistor; the driver's
   13 pF and 5 ohm (20 ohm cost 1 dB of gain). Mu stays above 1 (pa_sp).
3. **The cascode gate was too low for the hv device at 1.7 V.** With k = 0.85 the mid node sat at
   0.5 V at ss_hot and the stage compressed on the cascode. Cause: sg13_hv_nmos needs about 1 V of
   Vgs at the quiescent current. Fix (partial): k = 0.90. The slow corners still miss OP1dB and
   PAE (below), and k = 0.90 puts M3's drain-gate voltage at 1.53 V at ff_hot (stress_lv).
4. **The 3f0 open was only 15 ohm.** Cause: L2 and Lsh were first set for a 0.9 pF drain; the
   drain with M4 in place measures 1.5 pF (AC at the drain, cascode gate on its line). Fix: Lsh and
   L2 from the formulas with Cd = 1.5 pF: |Z(3f0)| = 18 ohm, |Z(2f0)| = 0.6 ohm, |Z(f0)| = 10.6 ohm
   (pa_ac at tt). The coils' Q of 10 bounds the 3f0 open near 20 ohm.
5. **A small-signal optimum starved the power stage.** A coupling capacitor of 0.76 pF chosen for
   S21 alone formed a divider with M3's 2.4 pF gate, so the driver compressed first (OP1dB 11.4 dBm
   at tt). Fix: Cc = 3 pF fixed, the input and interstage tuned around it.
6. **Mu fell to 0.88 at 4.5 GHz at ff_cold.** Cause: the RF on vdd. The bond wire (0.5 nH) with a
   40 pF on-chip bypass left enough RF on vdd to close a loop from the power stage's drain, through
   Lsh and the driver's Ld, back to the power-stage gate (the case of the second review: the output
   network's RF ground was the vdd pin). With an ideal supply Mu was 1.01. Fix: 80 pF undamped at
   the coils' returns (0.4 ohm at f0): Mu >= 1.011 at all five corners (signoff sim pa_sp at each
   corner). A 5 ohm, 20 pF filter on the driver's supply also cured it, but cost 1.7 dB of gain at
   ss_hot (15.7 dB, under the limit). All benches drive vdd through the bond wire.
7. **The replica loop could not be a source follower.** Cause: an hv follower's Vgs puts rd at
   1.34-1.71 V, above the pmos mirror's headroom at the slow corners, and an lv level shift left the
   replica's cascode in triode at ff_hot. Fix: a folded pmos common gate from rd to rg, with rd held
   near vdd by the pmos self-cascode (pa_bias).
8. **The reference mirror moved Iq by -2.8 % to +1.3 % over corners.** Cause: channel-length
   modulation of the legs against the diode (about 6 %/V), then, with one shared cascode, the trim
   switches' drop on bottom devices in triode (Iq -8 %). Fix: self-cascoded reference and legs, one
   cascode a leg with its switch above it. Iq now 29.56-30.24 mA over the corners (signoff run).
9. **The hv pmos reference left the nmos legs under 0.4 V at ss_cold.** Cause: 1.5 V of Vsg at
   L = 2u. Fix: L = 1u with a weak-inversion top device (vc >= 0.51 V).
10. **The first pa_cgdiv was too slow (22.9 ns to 63 % at ss_hot) and its k moved with corner.**
    Cause: the cascode gates' load and the wcs corner were not counted, and narrow head switches
    were 1.5 % of the string. Fix: shorter strings, wider switches (k 0.847-0.852 over corners at
    k = 0.85; now 0.90), 10u pull-downs (lines under 50 mV 14-38 ns after en falls).
11. **Benches and tools.** (a) xschem read the shell's PDK (sky130A) and wrote nothing: the
    netlister sets PDK=ihp-sg13g2; a missing symbol gave exit 0 with only an "IS MISSING" comment:
    the netlister fails on it; xschem without -q waits for input: always -q. (b) In the pa_sweep
    deck, `let rfout = ...` overwrote the node vector rfout of the plot, so every later window read
    the first one: the load node is `out` and the node iref is copied before its window is cut.
    ngspice's `if` compares strings as vectors: the pass is a number. (c) wrdata's default 9 digits
    blurred the time column at 3 us beyond the uniform-grid check: `set numdgt=15`. (d) A deck that
    starts with a title line cannot be `.include`d (the title is read as an element).

## Misses of the first cut (attempt 1 of 3)

Schematic, CI run. The sizing study and the divider below are the next attempt; its runs go under
"Closing the corners (attempts)".

- **op1db and pae at ss_hot and ss_cold** (signoff run: 7.1 dBm and 5.3 % at ss_hot, 10.8 dBm and
  11.0 % at ss_cold; limits 13 dBm and 18 %). The stage compresses softly from the lowest step:
  the mid node swings as much as M3's gate (window analysis of the ss_hot fine pass), because at
  1.7 V and the slow hv threshold M4 has too little gate overdrive (vcg = 1.53 V, mid 0.5 V at rest),
  and the driver's output is mostly spent in the 32 ohm damping. Attempt 1: k 0.85 to
  0.90 and the stiff cascode-gate line; result above. A probe of k = 0.95 on a copy (not kept; it
  raises the ff_hot stress further) gave 8.9 dBm and 7.2 % at ss_hot (signoff sim pa_sweep
  --corner ss_hot): gate overdrive alone does not close the gap. A single power stage with an
  ideal gate drive and an ideal 12 ohm load reached about 12 dBm at the drain at ss_hot with 24
  cascode units and about 14.5 dBm with 48 (scratch transient at ss_hot), at 2.5 dB less gain: the
  next attempts are a wider cascode with more driver gain, and a load line set for the slow corners.
- **stress_lv at ff_hot** (1.528 V, M3 drain to gate, limit 1.5 V): M3's drain rises to about
  vcg - Vth(M4) while its gate swings low at compression; the ff hv threshold at 105 C is the lowest.
  k = 0.90 is the cause; the slow corners want it higher. A divider that is not a pure ratio of vdd
  (or a Vth-tracking cascode gate) is the candidate for the next attempt.

## Gain split per stage (DR11)

First cut, schematic, CI run: the pa_ac bench (small signal at 4.8 GHz, power into and out of each
block; coil losses from their branch currents):

| corner | input match loss | driver gain | interstage loss | power-stage gain | output network loss | S21 |
|---|---|---|---|---|---|---|
| tt | 12.8 | 25.7 | 12.5 | 22.5 | 1.44 | 21.3 |
| ss_hot | 10.6 | 21.5 | 11.3 | 19.6 | 1.52 | 17.4 |
| ss_cold | 15.2 | 29.1 | 13.3 | 24.3 | 1.39 | 23.2 |
| ff_cold | 17.6 | 32.0 | 13.9 | 25.3 | 1.39 | 24.1 |
| ff_hot | 11.1 | 22.6 | 11.7 | 20.4 | 1.52 | 18.4 |

All in dB, from the CI run (build/signoff/piaro/spec/pa_ac/CORNER/run.log). The stages' power
gains are large because their gates are nearly pure capacitance; the resistors that set the real
part of each gate (the 115 ohm shunt at M1, DR10, and the 32 ohm damping at M3, without which Mu
falls below 1: the planted fault ps_gate_undamped) take most of the power delivered to each gate,
and they are what "input match loss" and "interstage loss" count. The output network, the only one
that carries the output power, costs 1.4-1.5 dB (Q = 10 coils; Lsh alone, a shunt of 9.8 ohm
reactance, is about 0.5 dB of it). The spread of S21 over corners, 17.4 to 24.1 dB, is the
active gain's; the damping tracks neither temperature nor process.

## Power-stage sizing study

The power stage alone, at its corners, over M3, M4, the load line and the cascode-gate voltage
(DR13, DR14, DR15, DR20). Schematic, `make study` on the deck's first version, where M3 and M4 were
units of 40u of M3 with W4U of M4 above each, in one instance with m, with ideal grounds and a
stepped load.

- **Drain capacitance.** Cd = 0.2 pF + 0.36 fF per um of M4 (measured). Lsh and L2 follow it, and
  the Q = 10 shunt's loss grows with R*Cd (DR20).
- **The cascode gate is the dominant lever at ss.** At ss_hot with 32 units of 40u, M4 150u a unit
  and 11 ohm: vcg 1.65 V gives 13.5 dBm, 1.70 V gives 14.2 dBm at the stage's own 1 dB point.
- **A wider M4 is the weaker lever.** 150-200u of M4 per 40u of M3 costs 0.3-0.5 dB more network
  loss, more DC, and a deeper gate trough at ff_hot (lv stress). More units is the better lever.
- **With vcg per corner from the divider** (M4 100u a unit, 9 ohm load):

| M3 | ss_hot: Pout at the 1 dB point | drain efficiency | DC | ff_cold: hv stress | ff_hot: lv stress |
|---|---|---|---|---|---|
| 40 units of 40u (1600u) | 13.41 dBm | 25.8 % | 73 mA | 3.58 V | 1.24 V |
| 44 units of 40u (1760u) | 14.18 dBm | 28 % | 81 mA | 3.63 V (over 3.6) | 1.31 V |

**Choice.** 1760u of M3 as 22 units of 80u and 4400u of M4 as 22 units of 200u, load about 9 ohm.
Costs left open: DC at compression (70-80 mA at ss_hot) is over the plan's 55 mA for the power
stage, so PAE at ss_hot is estimated at about 19 % (marginal); hv stress at ff_cold is about 3.6 V
(borderline). Units of 80u keep pa_sweep's instance count near the first cut's (DR21).

## Cascode-gate divider (pa_cgdiv)

The first design, kept here as it was built; the power stage's line has since become a string at
0.965 vdd with a clamp ("The clamp on the power stage's cascode gate"), the driver's line is
unchanged. Each stage's line is an rppd string from vdd (hv pmos head switch, Rt, the line, Rb) on a foot of
two diode-connected hv nmos (120u/0.45u each on the power stage's string, a third on the
driver's): vcg = Vf + k (vdd - Vf). Power stage's string: Rt 550 ohm, Rb 41 ohm. vcg_ps is
1.674 V at tt, 1.594 V at ss_hot, 1.659 V at ss_cold, 1.700 V at ff_cold and 1.628 V at ff_hot
(schematic, cgdiv_check at each corner).

12. **A one-diode foot could not put vcg in the window at every corner.** The window asks for
    vcg_ps between about 1.58 and 1.72 V while vdd goes from 1.7 to 2.1 V. Cause: one diode plus
    a ratio tracks the hv threshold, but too weakly; the ratio carries the rest of the level and
    with it too much of vdd. Fix: two diode-connected hv nmos in series as the foot (cgdiv_study).
13. **The foot's temperature drift cancels part of its process tracking.** The hv threshold falls
    with temperature, so the hot corners sit low and the cold ones high: ss_hot is the lowest
    (1.594 V), ff_cold the highest (1.700 V). Fix: the string's ratio (Rb against Rt) is set so
    that both ends land in the window (cgdiv_check at the five corners).
14. **Settling costs current.** At 1.7 V and ss the foot is nearly off and the line's source
    resistance is about the head plus Rt. The 0.6 mA aim for the cell needs Rt of about 1000 ohm,
    a 33 ns time constant against the 20 ns that a power step allows (DR12). Fix: Rt 550 ohm;
    the cell draws 1.01 mA at ff_cold, and tau is at most 19.7 ns, |Z| at 4.8 GHz at most
    0.87 ohm on the power stage's line and 2.6 ohm on the driver's (cgdiv_check at the five
    corners).
15. **Every corner of cgdiv_check read as 27 C.** Cause: a `.temp 27` in the deck overrode the
    corner's temperature (ngspice keeps the last one). Fix: removed; the deck's opening says why it
    has none.
16. **The divider study stepped the wrong resistor.** Cause: a study parameter, the stepped
    resistor's width, was scaled twice. Fix: scaled once, in `study/cgdiv_study.sp`.
17. **The node between the foot's diodes floated with en low.** Its two diodes only hold it near
    0 V (0.25 V 200 ns after en falls). Fix: pull-downs MZP and MZD (hv nmos, gate en_b), so that
    both vcg lines and their feet go to vss with en low (DR7).

## Drawn power stage (layout/pa_power.tcl)

One row of unit columns in Magic Tcl, each an M3 unit with its M4 unit above, the replica's
columns at mirrored places and a dummy at each end; checked by `make lvs` and `make pex`.

18. **Via1 spacing (V1.b) in the first via arrays.** Cause: arrays placed off the rule's pitch.
    Fix: the arrays are generated on the rule's pitch.
19. **TopVia1 enclosure (TV1.d).** Fix: larger TopMetal1 pads under the TopVia1 cuts.
20. **Drain-to-mid wiring capacitance.** The d strap over the mid fingers coupled the drain to
    mid across M4. Fix: the d strap moved off the mid fingers (Via1 and Metal2 only on the half of
    each stripe under its own Metal3 band); 334 fF of d to mid extracted at the 24-unit draft.
21. **Gate-to-vss capacitance of the gate strap (277 fF).** Accepted and carried in the
    extraction; Metal4 of vss right over the g line would have added 0.1 pF.
22. **Magic stops a script at its first error and still exits 0** (its console reads the empty
    stdin), so a broken script left the previous GDS in place. Fix: `make layout` removes its
    outputs first and checks them after.

## Crossing runs

Each block's shortest bench (pa_sp, pa_idle, bias_loop, cgdiv_check, pa_power_ratio) once at the
eight corners that the specification's ranges allow and the lock does not hold:
`study/crossing.toml`, run by `make crossing` (mk/crossing.mk). The transistor extremes meet the
other passive extreme (`_bcs`, `_wcs`), ff meets 1.7 V and ss meets 2.1 V. The file copies the
lock's rows and the project's own for these figures: gain, mu, mu_band, iq_ps, bias_pm,
replica_ratio, and the stretch row s11. It is a study, not a sign-off.

Schematic cells with pa_power extracted, run `make crossing` (`signoff sim study/crossing.toml`),
made with the networks of that hour: the same design but Cp 1.0 pF (now 0.8 pF) and the damping at
80 ohm as now. Cp moves the load line, not the bias, the divider or the loop, so the columns but
s21, s11 and Mu stand for the final design; the S-parameter columns were not rerun:

| corner | process, vdd, temp, passives | s21 dB | s11 dB | mu_min | mu_band_min | iq_ps mA | iq_drv mA | bias_pm deg | vcg_ps V | vcg_drv V | string mA | rc_ps / rc_drv ns |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_bcs | ss, 1.7 V, 105 C, bcs | 17.54 | -12.90 | 1.016 | 1.165 | 29.79 | 6.86 | 79.1 | 1.604 | 1.604 | 0.221 | 14.7 / 14.4 |
| ss_cold_wcs | ss, 1.7 V, -40 C, wcs | 22.12 | -10.95 | 1.014 | 1.081 | 29.66 | 6.86 | 76.9 | 1.654 | 1.654 | 0.094 | **21.0 / 20.7** |
| ff_cold_wcs | ff, 2.1 V, -40 C, wcs | 22.63 | -10.36 | 1.014 | 1.082 | 30.28 | 7.00 | 76.2 | 1.677 | 1.677 | 0.894 | 10.4 / 10.2 |
| ff_hot_bcs | ff, 2.1 V, 105 C, bcs | 18.20 | -12.36 | 1.015 | 1.167 | 30.35 | 6.99 | 78.4 | 1.657 | 1.657 | 1.077 | 9.0 / 8.8 |
| ff_hot_1v7 | ff, 1.7 V, 105 C, wcs | 17.46 | -12.64 | 1.014 | 1.081 | 30.06 | 6.92 | 77.7 | **1.454** | **1.453** | 0.493 | 15.3 / 15.0 |
| ff_cold_1v7 | ff, 1.7 V, -40 C, bcs | 22.75 | **-9.88** | 1.016 | 1.167 | 29.92 | 6.92 | 77.3 | **1.531** | **1.532** | 0.418 | 10.3 / 10.0 |
| ss_cold_2v1 | ss, 2.1 V, -40 C, bcs | 23.09 | -10.52 | 1.016 | 1.167 | 30.07 | 6.95 | 77.6 | **1.882** | **1.883** | 0.535 | 9.7 / 9.5 |
| ss_hot_2v1 | ss, 2.1 V, 105 C, wcs | 17.75 | -13.04 | 1.014 | 1.081 | 30.17 | 6.95 | 77.8 | **1.807** | **1.806** | 0.584 | 14.6 / 14.4 |

Every block works at every crossing, and every row that these benches judge is met except the
stretch row s11 (below). Gain is 16 dB or more (least 17.46 dB at ff_hot_1v7), mu is 1 or more,
mu_band is 1.05 or more, iq_ps is within 25.5 to 34.5 mA, bias_pm is 45 deg or more, and the replica
ratio is within 10.67 to 11.33. The margins are the same as at the lock's corners. Mu stays at
1.014, held by the lossy output network at 13-15 GHz (DR19). mu_band is 1.081 at the wcs corners.
iq_ps is 30.0 mA within 1.2 %. The ratio is 11.00 everywhere, because without mismatch the extracted
cell's DC ratio is its geometry. For comparison, the lock's corners in the same benches give s11
-9.91 dB at ff_cold, vcg_ps 1.594 to 1.700 V and rc_ps at most 20.0 ns (ss_hot). Schematic cells
with pa_power extracted, run `signoff sim` of these five benches on a scratch copy of
study/crossing.toml with the lock's five corners (build/h8/lockref.toml, build/h8/lockref).

What misses or leaves its window (bold above):

- **s11 (stretch row) misses at ff_cold_1v7: -9.88 dB against -10 dB.** The lock's ff_cold misses
  it too (-9.91 dB), so the miss belongs to ff and cold, and the crossing adds only 0.02 dB.
  Cause: not studied in these runs. Fix: none yet. It falls to the input match's tuning in
  spice/piaro.spice, which is still in progress.
- **The cascode gates leave the lock corners' window when supply and process cross.** The window
  is about 1.58 to 1.72 V (DR15). vcg_ps is 1.454 V at ff_hot_1v7 and 1.531 V at ff_cold_1v7,
  and 1.882 V at ss_cold_2v1 and 1.807 V at ss_hot_2v1. The driver's line follows within 2 mV.
  Cause: the lock pairs ss with 1.7 V and ff with 2.1 V. There, the two-diode foot's threshold
  tracking and the supply move vcg in opposite directions, and the string's ratio was set for
  that. Crossed, the two add. These benches are small-signal and DC and still pass. What the
  window guards is judged by pa_sweep, which is not run here: M3's headroom (op1db, pae) at ff
  and 1.7 V, and M3's drain stress (stress_lv) at ss and 2.1 V. Fix: none yet. Next is pa_sweep
  at ff_hot_1v7 and ss_cold_2v1.
- **The divider's small-signal time constant is over DR12's 20 ns at ss_cold_wcs: 21.0 ns on the
  power stage's line, 20.7 ns on the driver's.** Cause: at ss, -40 C and 1.7 V the foot is nearly
  off (0.094 mA in both strings), so the line sees the head switch plus Rt, and wcs rppd raises
  Rt. The lock's ss_cold has bcs rppd and reads 15.4 ns. DR12 is a review target, not a row.
  Fix: none yet. A smaller Rt costs string current at ff, which already reaches 1.077 mA at
  ff_hot_bcs, more than the 1.01 mA at the lock's ff_cold.

### Crossing runs with the package and the clamp

`make crossing` on commit c150593 (pa_sp, pa_idle, bias_loop, cgdiv_check, clamp_loop,
pa_power_ratio at the eight crossings; pa_power extracted, the other cells schematic, every bench
in the package), and pa_sweep at ff_hot_1v7 and ss_cold_2v1 (`signoff sim study/crossing.toml
pa_sweep`), where the two-diode foot had left its window:

| corner | s21 dB | s11 dB | mu_min | mu_band | iq_ps mA | bias_pm deg | vcg_ps V | clamp | clamp_pm deg | tau ns |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_bcs | 18.39 | -13.34 | 1.012 | 1.140 | 29.79 | 79.1 | 1.632 | idle | 180 | 6.7 |
| ss_cold_wcs | 23.27 | -13.19 | 1.017 | 1.184 | 29.65 | 77.0 | 1.643 | idle | 180 | 7.0 |
| ff_cold_wcs | 24.65 | -11.96 | 1.017 | 1.182 | 30.28 | 76.4 | 1.401 | on | 56.3 | 2.9 |
| ff_hot_bcs | 19.24 | -12.68 | 1.012 | 1.139 | 30.35 | 78.4 | 1.649 | on | 45.9 | 3.3 |
| ff_hot_1v7 | 18.47 | -13.94 | 1.017 | 1.188 | 30.05 | 77.7 | 1.645 | idle | 180 | 6.3 |
| ff_cold_1v7 | 23.39 | -11.61 | 1.012 | 1.134 | 29.92 | 77.4 | 1.482 | on | 51.9 | 3.9 |
| ss_cold_2v1 | 24.44 | -10.66 | 1.012 | 1.134 | 30.08 | 77.8 | 1.561 | on | 48.0 | 3.3 |
| ss_hot_2v1 | 19.23 | -12.83 | 1.017 | 1.188 | 30.17 | 77.8 | 1.883 | on | 57.2 | 5.7 |

Every row these benches judge is met at every crossing (gain at least 18.39 dB, Mu at least 1.012,
mu_band at least 1.134, S11 at most -10.66 dB, iq_ps 29.65-30.35 mA, bias_pm at least 76.4 degrees,
the replica's ratio 11.00, clamp_pm at least 45.9 degrees at ff_hot_bcs, the thinnest margin). The
line now stays in its window where the foot left it: ff_hot_1v7 1.645 V (was 1.454), ss_cold_2v1
1.561 V (was 1.882). pa_sweep there: ff_hot_1v7 OP1dB 14.40 dBm, PAE 19.23 %, hv 2.744 V, lv 1.005
V; ss_cold_2v1 OP1dB 14.58 dBm, PAE 19.47 %, hv 3.283 V, lv 1.003 V: every row met. Not run:
pa_sweep at ss_hot_2v1, where the clamp holds the line at 1.883 V.

## Closing the corners (attempts)

The re-sized design on the extracted core (schematic cells, pa_power drawn and extracted with C
only, its straps' resistance at its ports). Network studies ran the bench decks of a signoff run
with the top's parameters changed (pa_sp and pa_ac in seconds, pa_sweep in about 12 minutes).

23. **Gain at ss_hot with the extracted core: 13.4 dB** (signoff sim pa_sp --corner ss_hot; limit
    16 dB). Gain split (pa_ac, ss_hot): input match 7.3 dB, driver 15.5, interstage 6.1, power
    stage 13.4, output network 1.9. Cause: the 1760u gate of the re-sized power stage behind the
    first cut's 32 ohm damping, and the 115 ohm gate shunt of the input match. Fix: the gate shunt
    160 ohm (Lin 1.4 nH), the L-match retuned (Cp 1.42 to 0.8 pF, a 10-11 ohm load line instead
    of 7), Lsh/L2 0.25/0.15 nH for the measured drain, Cc 2.5 pF; the damping 32 to 80 ohm
    (notes 24, 25).
24. **In-band instability at ff_cold once the damping rose: Mu 0.93 at 4.4 GHz** (pa_sp, damping 80
    ohm). An ideal capacitor on the cascode-gate lines made it worse (0.87); an ideal one on vdd
    cured it (Mu 1.016 at 12.9 GHz). Cause: Ld returned its RF to the same vdd node as Lsh, whose
    circulating current (some 100 mA against 0.4 ohm of bypass) put f0 on vdd; through Ld it reached
    the driver's drain and the power stage's gate. Fix: the driver's own supply vddd behind 3 ohm
    with 40 pF. With it the amplifier's S-parameters are stable even without damping at the power
    stage's gate (Mu at least 1.014 at the five corners), so the planted fault ps_gate_undamped,
    which takes the damping out, is no longer caught by the mu row and stands on the pending list;
    driver_supply_on_rail plants the slip that the mu row now catches (Mu 0.87 at ff_cold with 80
    ohm of damping, 0.991 with 32 ohm; pa_sp with Ld on vdd).
25. **pa_sweep's transient slowed tenfold at some corners and damping values: the matrix solver,
    not the circuit.** 2 ns of the deck at -13 dBm (the extracted core; about 4.5 s a ns when it
    ran well): at ff_hot 32 ohm and 300 ohm or none ran at 42-60 s a ns, 50-80 ohm at 4.7-5.4;
    at ss_cold 32 ohm at 3.7, 50-80 ohm at about 70. It was first read as a ringing that the 50
    ohm S-parameters miss; that reading was wrong. `rusage all` on 0.6 ns of the same deck (ss_cold,
    80 ohm against 32 ohm) gave the same 597 against 584 iterations and 198 against 197 accepted
    time points, but 38.7 s against 0.35 s of matrix factoring: with ngspice's default pivtol of
    1e-13 a pivot fell under it at each step, and the solver ordered the matrix anew every time.
    Either 1 pS from every node to ground (`rshunt=1e12`) or `pivtol=1e-20` cured it (3.1-3.8 s), at
    ss_cold with 80 ohm, ff_hot with no damping and ff_hot with 32 ohm alike; with pivtol the output
    agreed with the slow run to seven digits at the points printed, with rshunt to five. A
    tighter relative pivot (pivrel 0.1) also cured it; a looser one (1e-5) and gmin 1e-10 did not;
    a stray 1e12 ohm on each node of one cell cured it for pa_power or pa_driver and not for
    pa_bias or pa_cgdiv, so no single high-impedance node is to blame. Fix: `pivtol=1e-20` in the
    sign-off configuration's options (every bench). With it pa_sweep at ss_cold ended (19.6
    minutes, five runs on the machine): OP1dB 16.29 dBm, PAE 26.15 %, hv stress 3.02 V; and
    pa_sweep at ff_cold gave the CI run's figures to four digits (19.018 dBm, 29.016 %, 4.036 V).
    Mu does not depend on the damping at all (pa_sp at the five corners with 80, 150, 300 ohm and
    none: mu_min 1.019-1.022 and mu_band_min 1.138-1.188, equal to three digits for every value),
    so the planted fault ps_gate_undamped, which takes the damping out, is caught by no row (listed
    miss); the damping's value is chosen on gain and PAE (below).
26. **pa_sweep took 69 minutes a corner with the extracted core** (DR21 asks for 15). The kit's RF
    devices are simulated finger by finger: 971 PSP instances cost 5 s a ns of transient against
    0.3 s with the schematic's m-multiplied units (timed on a 6 ns transient, ss_hot). Fixes: M4's
    fingers 20u instead of 10u (711 instances; M4's gate is an AC ground, so its gate resistance
    costs nothing: S21 at ss_hot moved by 0.05 dB); M3 keeps 5u fingers (10u fingers cost 1.2 dB
    of S21 at ss_hot, the PSP gate resistance per finger). The bench became 195 ns: one
    small-signal step, a coarse locating staircase of 5 ns steps, and a fine pass of 11 steps of
    0.5 dB around the coarse compression (settle_db_max 0.016-0.028 dB with 15 ns steps). A first
    version placed the fine pass by an estimate from the supply alone and missed compression at
    ff_cold and ff_hot (the post said so and failed); the coarse staircase replaced the estimate.
27. **The post lost the drain node** (`missing node xdut.d3`): with the straps' resistance the
    devices' drain is pa_power_r's inner node, and the stress scan saves only device terminals. Fix:
    the post's figures read the core's nodes (xdut.xps.d_s, g_s, vcg_s).

PAE and OP1dB at ss_hot against the load line and the damping (signoff sim pa_sweep's deck at
ss_hot, the extracted core; Lsh 0.25 nH, Lm 0.55 nH):

| damping ohm | Cp pF | OP1dB dBm | PAE % | driver DC mA | driver compression dB | drain f0 V | M4 drain-bulk V |
|---|---|---|---|---|---|---|---|
| 80 | 1.0 | 14.22 | 16.61 | 13.0 | 0.74 | 0.96 | 2.57 |
| 150 | 1.0 | 14.43 | 17.28 | 12.5 | 0.58 | 0.98 | 2.58 |
| 300 | 1.0 | 14.55 | 17.65 | 12.1 | 0.39 | 0.99 | 2.59 |
| none | 1.15 | 14.48 | 17.00 | 11.6 | 0.25 | 0.93 | 2.61 |
| none | 1.0 | 14.64 | 17.98 | 11.7 | 0.22 | 1.00 | 2.60 |
| none | 0.85 | 14.65 | 18.54 | 11.7 | 0.18 | 1.09 | 2.67 |
| none | 0.77 | 14.59 | 18.59 | 11.4 | -0.06 | 1.13 | 2.70 |
| none | 0.7 | 14.48 | 18.49 | 11.4 | -0.08 | 1.18 | 2.74 |
| 300 | 0.8 | 14.52 | 18.26 | 11.8 | 0.11 | 1.10 | 2.68 |
| none | 0.8 | 14.62 | 18.60 | 11.4 | -0.06 | 1.11 | 2.68 |

The last two rows were made with the solver mended (note 25; the 195 ns deck, Rin 160 ohm). Chosen: damping 300 ohm, Cp 0.8 pF, and the input shunt Rin 140 ohm instead of
160, which gives back the input match that less damping takes (pa_sp, S11 at ff_cold -9.60 dB with
300 and 160 ohm, -10.63 with 300 and 140; S21 0.27-0.29 dB lower at every corner). The sign-off run gives
the figures. The driver still draws 11-12 mA at compression against DR18's 8 mA:
its load is Ld's tank, whose parallel resistance (Q w0 Ld, about 170 ohm) is set by the coil's Q
and the power stage's gate capacitance, so the f0 current it needs for the gate's swing is about 6
mA; with an Iq of 7 mA in class AB that is 11-12 mA of DC. It is 1 to 2 points of PAE at ss_hot.

The design as committed, extracted core, CI run (`signoff run signoff/piaro.toml -j 8` made by
`.ci/run` on a clean clone, rc 0 in 24 min 16 s; the README's table): OP1dB 17.57 / 14.52 / 16.35 /
19.04 / 17.95 dBm and PAE 25.77 / 18.25 / 26.54 / 29.37 / 23.03 % at tt / ss_hot / ss_cold / ff_cold
/ ff_hot; hv stress 4.051 V at ff_cold (3.514 V at ff_hot); lv stress at most 1.274 V (ff_hot); gain
at least 18.59 dB (ss_hot); Mu at least 1.019, mu_band at least 1.138; S11 at most -10.63 dB
(ff_cold). The driver's DC at compression 11.6-15.8 mA (DR18's 8 mA missed) and its compression
0.21 dB at ss_hot, 0.08 dB at ff_hot and under 0 dB at tt, ss_cold and ff_cold (DR16's 0.1 dB
missed at ss_hot); settle_db_max at most 0.025 dB. pa_sweep's time a corner in that run (170 ns,
eight jobs on eight cores, from its folders' file times): ss_hot 15, ss_cold 17, ff_hot 18, tt 19,
ff_cold 22 minutes; alone with one other run on the machine, ss_hot took 14.4 and ff_hot 16.5
minutes (DR21 asks for 15 on one core).

Rows still missed, with their attempts (the first cut's were attempt 1):
- **stress_hv at ff_cold, 4.051 V.** Attempt 2 (the re-size) raised it from the first cut's 3.556
  V: the bigger stage compresses at 19 dBm with a 2.0 V drain swing on 2.1 V. Attempt 3, a lower
  load line at ff_cold (pa_sweep's deck, no damping): Cp 0.8 pF 4.058 V, Cp 1.3 pF 3.739 V (OP1dB
  20.3 dBm, the stage compressing on current); still over, and at ss_hot a lower load line costs
  PAE (Cp 1.15 pF: 17.0 % against 18.5 % at 0.8 pF, table above). What binds: the
  load line that gives ss_hot its 13 dBm lets ff_cold swing to 2 vdd; the drain's load at f0 is
  also 14.3 ohm at ff_cold against 11.7 at ss_hot (pa_ac, |Zd|), since the low-pass L-match's
  shunt Cp is a MIM capacitor that the bcs corner lowers. A corner-dependent load or cascode gate,
  or a match whose transformation rests on a coil, is the next lever.

Met since: **pae at ss_hot** (17.3 % in the previous sign-off run; attempt 2 the networks retuned on
the extracted core, attempt 3 load line and damping stepped, table above), 18.25 % once the
damping rose to 300 ohm, which the solver's slow-down (note 25) had kept at 80; and **every row at
ss_cold**, which had no result while pa_sweep ran to its time-out there (note 25).

## Wire loads (DR17)

Estimated wire loads on pa_driver and pa_bias, the kit's `cparasitic` (it follows the cap corner),
until the cells are drawn; the drawn core keeps its extraction. Sources: the kit's magic extraction
rules (`libs.tech/magic/ihp-sg13g2-extract.tech`, section "Parasitic capacitance values": over
substrate Metal1 35.0 aF/um2 + 39.6 aF/um of edge, Metal2 18.2 + 34.8, Metal3 12.0 + 31.4, TopMetal1
5.6 + 37.4; sidewall Metal1 28.7/(s - 0.06) aF/um), checked against the SG13G2 Process Specification
Rev. 1.2, 2.17 "Parasitic Capacitances" (Metal1 to substrate 37 aF/um2; it lists no fringe).

pa_driver is the power stage's unit column five times (layout/pa_power.tcl, 18.4 um pitch, a 90 um
row), so its in-row loads are 5/22 of the extracted power row's (magic, C only, 22 power columns;
extracted, run `signoff sim signoff/piaro.toml pa_idle bias_loop --corner tt --out build/h3/base`,
`build/h3/base/netlists/pa_power.spice`); the runs to the networks are wire estimates.

| cell | load | net(s) | wire | value |
|---|---|---|---|---|
| pa_driver | CWG | g-vss | gate line, 90 um of 6 um Metal1-3 under the vss straps, and pads (extracted, 5/22); feed from match_in, 150 um of 3 um Metal3 (15 fF) | 99 fF |
| pa_driver | CWGM | g-mid | gate pads beside M1's drain stripes (extracted, 5/22) | 7 fF |
| pa_driver | CWD | d-vss | drain bands and straps (extracted, 5/22: 14 fF); run to the interstage, 200 um of 5 um TopMetal1 (21 fF) | 35 fF |
| pa_driver | CWDM | d-mid | M2's Metal1 drain and source stripes facing along each finger, d bands beside the mid plates (extracted, 5/22) | 91 fF |
| pa_driver | CWVD | vcg-d | cascode-gate line beside the drain band, under the d straps (extracted, 5/22) | 49 fF |
| pa_driver | CWVM | vcg-mid | M2's gate contacts beside its source stripes (extracted, 5/22) | 30 fF |
| pa_driver | CWV | vcg-vss | cascode-gate line, 90 um of 5 um Metal1-3 over the tie, under the vss straps (extracted, 5/22) | 82 fF |
| pa_driver | CWM | mid-vss | M1's drain stripes facing its source stripes, mid plates beside the vss bands, mid line under the vss straps (extracted, 5/22) | 97 fF |
| pa_bias | CWRG | rg | in the cell 200 um and to the power row's rg line 50 um, 1 um Metal2 | 22 fF |
| pa_bias | CWRD | rd | MPM's drain strap 120 um and to the power row's rd line 50 um, 2 um Metal3 | 15 fF |
| pa_bias | CWVC | vc | mirror gates and trim switch drains, 250 um of 1 um Metal2 | 22 fF |
| pa_bias | CWIR | iref | nmos legs' gate line, 200 um of 1 um Metal2 | 18 fF |
| pa_bias | CWEB | enb | three switch gates, 150 um of 1 um Metal2 | 13 fF |
| pa_bias | CWGD | vg_drv (g1) | RBDRV to the driver's gate line, 300 um of 1 um Metal2 | 26 fF |
| pa_bias | CWGP | vg_ps (g3) | RBPS to the power row's g line, 60 um of 1 um Metal2 | 5 fF |
| pa_bias | CWVDD | vdd-vss | the cell's vdd rail, 200 um of 5 um Metal3 | 25 fF |

vss carries no load of its own (the substrate is at vss). The bias cell's local nodes (pa, x0, xf,
the legs' cascode nodes) are device to device, under 1 fF each, and carry none.

With them, at tt (schematic; run `signoff sim signoff/piaro.toml pa_idle bias_loop --corner tt -j 1
--out build/h3/tt`): iq_ps 30.06 mA, iq_drv 6.95 mA, pdc_q 77.0 mW, bias_pm_deg 77.4 deg at
106.8 MHz (77.5 deg at 106.6 MHz without them, build/h3/base, the same bias_loop deck). The
driver's loads (175 fF on d, 225 fF on mid, 106 fF on g) are its RF share and will show in pa_ac and
pa_sweep, not in these rows. pa_cgdiv's line loads were estimated at 30 aF/um2 + 80 aF/um, about 2.5
times the kit's Metal3 over substrate: on the safe side, left as they are.

## Envelope model (model/piaro_env.va, bench model)

The model bench (`python3 -m piaro.model_bench`, a command bench of `signoff/piaro.toml`) runs
`benches/model_steps.sp` through the corner's header and leaf cells (pa_power extracted), fits
g0, asat, p (Rapp AM-AM) and phi2, phi4 (AM-PM) to its steps, sweeps the compiled model in
ngspice for its own OP1dB and drives it with QPSK for the ACPR. Figures of the design as
committed, `signoff sim signoff/piaro.toml model -j 5` (the 35.6 ns plan; model and extracted):

| corner | OP1dB model / transistors, dBm | error, dB | g0 | asat, V | p | phi2, phi4, deg; q | AM-AM rms, dB | AM-PM rms, deg | ACPR, dBc |
|---|---|---|---|---|---|---|---|---|---|
| tt | 17.38 / 17.32 | 0.062 | 13.47 | 2.448 | 4.62 | 26.75, 7.86; 0.561 | 0.251 | 0.449 | -33.73 |
| ss_hot | 14.19 / 14.13 | 0.060 | 8.58 | 1.779 | 3.34 | 21.32, 18.40; 0.684 | 0.118 | 0.339 | -30.32 |
| ss_cold | 15.99 / 15.98 | 0.007 | 15.64 | 2.232 | 3.02 | 23.12, 4.72; 0.610 | 0.100 | 0.302 | -34.24 |
| ff_cold | 18.86 / 18.85 | 0.011 | 17.69 | 2.891 | 4.83 | 34.52, -5.61; 0.562 | 0.300 | 0.471 | -36.78 |
| ff_hot | 17.74 / 17.71 | 0.031 | 10.11 | 2.470 | 7.47 | 34.19, 12.13; 0.681 | 0.409 | 0.492 | -30.26 |

(tt from `make model CORNER=tt`, the others from `signoff sim signoff/piaro.toml model --corner
ss_hot,ss_cold,ff_cold,ff_hot -j 4`; the CI run gives the figures that stand, README and datasheet.)

28. **The bench's steps are faster than the bias, and read OP1dB 0.2-0.4 dB under pa_sweep's.** A
    step of 15 cycles (3.1 ns) against the bias's time constants of up to 20 ns: the transistors'
    OP1dB in the model bench is 17.32 / 14.13 / 15.98 / 18.85 / 17.71 dBm against pa_sweep's
    17.57 / 14.52 / 16.35 / 19.04 / 17.95 (CI run) at tt / ss_hot / ss_cold / ff_cold / ff_hot.
    Kept: benches share no results, so the bench must measure the transistors itself, and a
    pa_sweep-like settled pass (30 ns, then 11 ns a step) would cost some 140 ns a corner. The
    row compares the model with the bench's own transistors; the datasheet states the offset.
    AM-PM agrees with the settled windows: pa_sweep's fine windows at tt (their phase against the
    source's sine) put the output +14.6 deg from small signal at -6 dBm and +15.3 deg at -3 dBm of
    input; the model bench's steps +15.8 and +16.4 deg.
29. **Class AB expands before it compresses; Rapp does not.** The gain rises 0.3 dB (ss_hot) to
    1.5 dB (ff_hot) above small signal before it falls; the Rapp curve is monotonic, and that is
    most of the AM-AM residual (0.10-0.41 dB rms, the largest at ff_hot, with the most expansion).
    The model's OP1dB still lands within 0.07 dB of the transistors', since the fit places the
    knee on the compressed steps.
30. **A plain `osdi` line in a deck's .control block does not load the model.** ngspice parses the
    netlist first ("Unknown model type piaro_env - ignored"). Fix: the bench writes `osdi` lines
    into the run folder's .spiceinit (with the kit's four models); the test uses `pre_osdi`.
31. **ngspice-45 has no `PWL file=`** (it stops with "parameter value out of range or the wrong
    type"), and the XSPICE filesource sets no breakpoints (samples up to 1.3 V off on +-2 V test
    data). Fix: an inline PWL source, one point a line, included by the QPSK deck.
32. **The ACPR moved 0.005 dB with ngspice's default reltol** (Newton left up to 1.6e-3 V at some
    samples of the model's output). Fix: reltol 1e-6 in the QPSK deck (20 % longer, 2 s).
33. **The bench refused its own transient: "non-uniform time grid" (0.009 of a step).** Cause:
    `tran $&dt` passes the step with six digits (3.25521e-12 s for 3.2552083e-12), so the last
    output point, at the run's end, falls off the grid that `option interp` writes. Fix: the grid
    is checked inside each window used, its step read as the median, and each window's length is
    checked against its 8 cycles.
34. **The planted fault.** First drafted: the Rapp exponent 1/p for 1/(2p) in the .va. With the
    fitted p (3.0 to 7.5) its closed form moves the model's OP1dB by 1.25 dB at ss_cold to 0.7 dB at
    ff_hot (computed, not run), so the 1 dB row would see it at the slow corners only. Planted
    instead, before either was run by the faults check: the drive u = (g0 r / asat)^2 with one
    factor g0 dropped, which moves the model's OP1dB by 10 log10(g0), 9 to 12.5 dB
    (`tests/faults/model_drive_gain.patch`).
35. **ACPR, stretch row: -27.4 to -31.7 dBc with the first AM-PM form, missed at tt, ss_hot and
    ff_hot.** Cause: the form phi = (phi2 u + phi4 u^2)/(1 + u^2) rises as u = (g0 r/asat)^2, too
    late: the transistors' phase has turned 8.5 deg of its 16 already at -12 dBm of input, 18 dB under
    compression, and the fit left 1.1-2.1 deg rms with a phase that overshot near compression and
    fell past it (the QPSK's peaks sit there). Fix: an exponent q, phi = (phi2 v + phi4 v^2)/(1 +
    v^2) with v = u^q, fitted (0.56-0.68): AM-PM rms 0.30-0.49 deg, and the ACPR -30.26 (ff_hot) to
    -36.78 dBc (ff_cold), met at the five corners with 0.26 dB of margin at ff_hot and 0.32 dB at
    ss_hot, near the figure's own spread over seeds (0.14 dB rms, 0.55 dB max - min for 2080
    symbols, piaro.acpr). The model's OP1dB did not move (AM-AM is fitted first and alone).
    ACPR against back-off at tt (`make acpr-backoff CORNER=tt`): -19.9 dBc at 0 dB, -31.4 at 2 dB,
    -33.7 at 3 dB, -34.6 at 6 dB, -37.0 at 10 dB: past 3 dB of back-off the floor is the phase's
    slope at low drive, where the steps hold no point between -30 and -12 dBm.

## The chip in its package

Every bench places the chip in one package model, `spice/package.spice`: vdd, rfin, rfout, iref,
en and the trim pins each through a bond wire of 0.5 nH and 0.1 ohm; the two grounds each through
0.3 nH and 0.05 ohm downbonds to the exposed paddle, N in parallel as L/N, 4 on vss and 8 on
vss_ps (12 in all); the paddle is node 0, the board's ground, the ports' and the sources'. The
grounds split at the driver's cascode drain: vss carries the input match, M1's source, the bias
and the divider (their DC, 10-15 mA); vss_ps the driver's supply bypass, the interstage damping,
vg_ps's feed capacitor, M3's source, the termination, the L-match's shunt, the main bypass and the
power stage's cascode-gate bypass. Between them RSUB, 100 ohm, an estimate of the substrate
between the two ground nets' ties (not extracted). The RF pins' wires are absorbed into the
matches: the input L-section now Cin 1.7 pF and Lin 1.1 nH, the L-match's DC block Cb 1.53 pF
against the rfout wire. The figures below are extracted (pa_power drawn and extracted, the other
cells schematic), from `signoff sim` of the named bench on the working tree at the corner, or from
the study decks of `study/package.toml` (gnd_sp, gnd_sweep, load_ac: the sign-off's benches with
the package's counts, the ground wires, the substrate and the networks as parameters).

37. **Unstable in the package with the power stage's cascode-gate bypass on vss: Mu -0.85 at 4.6
    GHz at ff_cold, S11 above 0 dB** (gnd_sp, 4 + 8 downbonds). With the ground wires at zero
    (lgnd = 0) Mu is 1.012; with vss's downbonds at 1000 (their inductance gone) it is stable too,
    so the loop runs through vss's wires. Cause: M4's gate is grounded for RF by the 40 pF line
    bypass, which returned on vss, while M4's source (through M3) and the load return on vss_ps:
    vss's wires then sit in series with M4's gate, and a common-gate stage with an inductive gate
    shows a negative input resistance. Fix: the power stage's line bypass returns on vss_ps
    (pa_cgdiv's port vss_ps): stable at every corner, Mu at least 1.012 at 0.5 GHz and mu_band at
    least 1.115.
38. **The doubled-ground record** (gnd_sp, every ground wire's inductance doubled, lgnd = 2, the
    design as committed): Mu falls least of all: mu_min 1.0148 to 1.0141 at tt, 1.0171 to 1.0162 at ss_hot,
    1.0120 to 1.0117 at ss_cold, 1.0124 to 1.0120 at ff_cold and 1.0173 to 1.0164 at ff_hot, each
    at 0.5-0.6 GHz, the lower end of the band, where the lossy output network holds it; mu_band
    (2-8 GHz) stays at least 1.134 (ff_cold), unchanged to the third digit. The ground wires are
    degenerative: S21 falls 1.0-1.6 dB (22.04 to 20.81 dB at tt, 18.78 to 17.80 at ss_hot, 23.20
    to 21.80 at ss_cold, 24.80 to 23.18 at ff_cold, 19.81 to 18.80 at ff_hot), and S11 rises most
    at the cold corners (ff_cold -10.13 to -7.58 dB, ss_cold -12.08 to -9.75 dB). With the
    nominal wires the S11 stretch row keeps 0.13 dB of margin at ff_cold.
39. **The ground wires cost 0.8 dB of OP1dB and 1.5 points of PAE at ss_hot** (gnd_sweep against
    the same deck with either ground ideal). Cause: the driver's channel current returns on vss
    while its load current closes through vss_ps, so it crosses the split through L_vss + L_ps;
    either ground ideal removes the loss. Other counts do not help: 6 + 6 and 5 + 7 no better, 2
    on vss much worse. It stays as the package's cost; the termination below won it back.
40. **PAE at ss_hot fell to 16.7 % in the package** (gnd_sweep, the old termination Lsh 0.25 nH,
    L2 0.15 nH, vcg_ps forced to the string's 1.594 V; 17.33 % at 1.65 V). Cause: the 2f0 trap,
    capacitive at f0, and Lsh's loss at the drain (Lsh carries the drain's circulating current).
    Fix: Lsh 0.33 nH and L2 0.3 nH: the trap less capacitive at f0 and less current in Lsh; PAE
    19.64 % at ss_hot with vcg_ps at 1.65 V, the output network's loss 1.55 dB (was 1.96 dB: 0.41
    dB less, where the budget asked for no more than 0.1 dB added). The trade is the 3f0 open
    (note 41).
41. **The 3f0 voltage is too small and off its phase: V3/V1 0.04-0.06 at 104-128 degrees** (pa_ac
    and pa_sweep at the five corners; the target is 0.1-0.3 within 30 degrees of 180). With the
    old termination ff_cold read 0.127 at 148 degrees and ss_hot 0.084 at 141. Cause: with L2 at
    0.3 nH the trap no longer resonates the drain with Lsh at 3f0; |Zd(3f0)| is 8.8-12.4 ohm at
    about -70 degrees (capacitive). Fix: none taken. A tank that restores the 3f0 open at both cap
    corners needs the old L2, which costs the 2.9 points of PAE at ss_hot of note 40; the peak
    stays under the hv limit by the clamp instead (below). The target stays open on the review
    table.
42. **The drain's load rises at the cap corner** (load_ac: |Zd| at f0 11.2 ohm at ss_hot against
    14.5 ohm at ss_hot_bcs, the same transistors with bcs passives). Attempt 1: Cb 0.6-1.0 pF
    flattens it only a little. Attempt 2: L2 0.25 nH and Lsh 0.22 nH flatten it but cost 0.13-0.2
    dB of output-network loss, over the 0.1 dB allowed. Not taken: the window at ff_cold is set by
    the clamp (note 44), which follows M4's capability rather than the load.
43. **HD2 at ff_cold, -35.3 dBc with the new termination** (pa_sweep, limit -30 dBc): the 2f0 trap
    with L2 0.3 nH still shorts 2f0 (|Zd(2f0)| 0.95-2.10 ohm, row z2f0 met), with less margin.
    The CI run of c150593: -35.39 dBc at ff_cold, -37.27 at ss_cold, -40.61 at ss_hot, -43.49 at
    ff_hot, -47.33 at tt; the row is met with 5.4 dB to spare at ff_cold.

Kit resistors. Rin and Rdmp are rppd and the driver's supply resistor (3 ohm) and the bypass's
damping (1 ohm) rsil, through two wrappers in `spice/networks.spice` (rpoly, rsilr) that size the
length for the resistance at typ and carry an ammeter for the loss figures; their corners follow
the res corner.

## The power-stage study in the package

`make study` (`signoff sim study/study.toml ps_study`), schematic pa_power through its straps in
the package (8 downbonds on vss_ps, the vdd and rfout wires, the final termination and L-match),
the cascode-gate line as built (the divider's Thevenin resistance, 40 pF, the 1 ohm series rppd;
|Z| at M4's gate 1.43 ohm at f0 with the strap), vcg_ps stepped, driven in 0.5 dB steps past the
stage's 2 dB point (the amplifier's own 1 dB point, since the amplifier expands about 1 dB first).
Figures at that point: Pout, the PAE estimate (the driver's 12 mA and 20 dB of gain assumed), the
stage's DC, the drain's f0 swing V1 and peak, V3/V1 and its phase (180 flattens the peak). Run on
the deck of commit e540a5d, `make study CORNER=tt,ss_hot,ss_cold,ff_cold,ff_hot AT="vcg=1.25,...,1.7"`:

| corner | vcg_ps V | Pout dBm | PAE % | Ips mA | V1 V | peak V | V3/V1 | phase deg |
|---|---|---|---|---|---|---|---|---|
| ff_cold | 1.30 | 14.10 | 16.39 | 59.2 | 1.161 | 3.198 | 0.005 | 87 |
| ff_cold | 1.35 | 15.17 | 19.29 | 65.7 | 1.308 | 3.333 | 0.006 | 150 |
| ff_cold | 1.40 | 16.09 | 22.07 | 72.2 | 1.425 | 3.439 | 0.012 | 151 |
| ff_cold | 1.45 | 16.80 | 24.31 | 78.1 | 1.564 | 3.546 | 0.031 | 150 |
| ff_cold | 1.70 | 18.07 | 27.06 | 97.0 | 1.789 | 3.751 | 0.120 | 130 |
| ff_hot | 1.45 | 15.13 | 17.93 | 71.1 | 1.221 | 3.224 | 0.018 | 150 |
| ff_hot | 1.55 | 16.29 | 20.93 | 81.3 | 1.383 | 3.352 | 0.039 | 142 |
| ff_hot | 1.65 | 16.97 | 22.42 | 90.0 | 1.485 | 3.432 | 0.066 | 132 |
| ff_hot | 1.70 | 17.18 | 22.71 | 93.9 | 1.534 | 3.477 | 0.083 | 129 |
| tt | 1.50 | 15.24 | 20.67 | 69.6 | 1.265 | 3.058 | 0.030 | 138 |
| tt | 1.65 | 16.39 | 23.45 | 82.0 | 1.433 | 3.189 | 0.081 | 130 |
| ss_cold | 1.65 | 15.32 | 22.99 | 71.5 | 1.317 | 2.903 | 0.087 | 127 |
| ss_hot | 1.60 | 13.74 | 17.31 | 64.8 | 1.028 | 2.641 | 0.042 | 125 |
| ss_hot | 1.65 | 14.16 | 18.20 | 68.7 | 1.082 | 2.685 | 0.057 | 124 |
| ss_hot | 1.70 | 14.46 | 18.71 | 72.2 | 1.127 | 2.726 | 0.073 | 122 |

The window (study/window.py: peak at most 3.45 V, PAE estimate at least 18.5 %, Pout at least 13.5
dBm): ff_cold 1.336-1.405 V, ff_hot 1.467-1.670 V, tt 1.447 V and up, ss_cold 1.478 V and up,
ss_hot 1.679 V and up (above the string's 1.64 V: the estimate's 12 mA of driver and 20 dB of gain
are the study's, and the amplifier's own pa_sweep reads 19.1 % there). The extracted core's peak
sits 0.1 V under the schematic's at the same line (pa_sweep at ff_cold, 1.34 V: 3.205 V against
3.33 V here).

## The clamp on the power stage's cascode gate

pa_cgdiv's power-stage line is a string from vdd at 0.965 vdd (1.64 V at 1.7 V) through a pass
(MHP) that a one-sided clamp throttles: MS, a replica of M4 (24u/1.35u, 1.5 times M4's peak current
per square), on MT, a triode hv nmos with its gate on vdd that plays M3's knee, carries a copy of
pa_bias's reference (600 uA, 120 units of the reference's own unit on its diode node, ahead of the
trim legs) exactly when the line is at Vref; above Vref its current lifts the pass's gate (the
clamp in DC), and 10 % above that the wide sink MK pulls the line down. At ss_hot Vref lies above
vdd and the clamp is idle; at ss_cold it is idle 0.11 V above the line. pa_bias holds rg, and
through Rb vg_ps, at vss until the line is above one hv threshold. cgdiv_check and clamp_loop at
the five corners (schematic, `signoff sim signoff/piaro.toml cgdiv_check clamp_loop --schematic`,
the cells of commit e540a5d; 30 mismatch samples at each corner):

| corner | vcg_ps V | clamp | tau ns | 1 % settle ns | phase margin deg | M3 gate-drain at start-up V |
|---|---|---|---|---|---|---|
| tt | 1.650 | on | 4.5 | 73.6 | 52.6 | 0.930 |
| ss_hot | 1.639 | idle | 8.0 | 51.2 | no crossover (1 mA test) | 0.967 |
| ss_cold | 1.637 | idle | 5.8 | 48.8 | no crossover (1 mA test) | 0.856 |
| ff_cold | 1.401 | on | 2.3 | 67.2 | 47.3 | 0.779 |
| ff_hot | 1.650 | on | 4.0 | 63.0 | 54.5 | 0.993 |

vcg_ps's sigma over 30 samples at tt 4.58 mV (row vcg_mismatch, at most 5 mV); the line's |Z| at
4.8 GHz at its bypass node 0.69-0.84 ohm (row vcg_zrf).

44. **Setting the window (attempts).** The level element is MT's width, which moves ff_hot about
    twice as far as ff_cold; MS's width and length set the ratio between them (clamp_loop's
    operating points, stepped). (1) MS 24u/0.9u, MT 18u: 1.340 V at ff_cold and 1.616 V at ff_hot;
    in the sign-off's pa_sweep ff_cold read PAE 17.71 % (under the lock's 18 %), OP1dB 14.00 dBm
    and hv 3.205 V, ff_hot hv 3.496 V. (2) MS 16u/0.9u, MT 26u: 1.393 and 1.656 V, phase margin at
    least 47.7 degrees, but vcg_ps's sigma 5.09 mV. (3) MS 28u/1.8u, MT 36u: 1.412 and 1.632 V,
    sigma 3.94 mV, but phase margin 44.0 degrees at ff_cold and 32.6 at ss_cold (engaged by the
    test current); RTP 115 ohm and 40 pF across MT brought it to 46.4 degrees, at the cost of the
    line's time constant (33 ns) and 2.3 % of its level (1.600 V at ss_hot). (4) MS 20u/0.9u, MT
    19.5u: margin at least 50 degrees, sigma 5.60 mV. (5) MS 24u/1.35u, MT 26u, the design: the
    table above.
45. **The stage held off at ff_cold by its own start-up hold** (gnd_sp: S21 -42.5 dB at ff_cold
    only; cgdiv_check: M3's gate at 0.14 V). Cause: the hold released at two hv thresholds in
    series, about 1.3-1.4 V at ff and -40 C, above the clamped line. Fix: one threshold (MVN's
    source on vss): M3's gate 0.54 V at ff_cold.
46. **The clamp misfires at start-up: the line is within 1 % of its value only 49-74 ns after en
    rises** (cgdiv_check; at tt the line reached 1.04 V at 205 ns, the clamp pulled it to 0.05 V
    at 220 ns, and it was back at 1.57 V at 280 ns). Cause: the clamp's reference is a copy of
    iref, whose diode node comes up with 100 uA into about 1640 um2 of gate (1136 of them the
    clamp's mirror) in about 50 ns; until it is up the replica's current exceeds its reference at
    any line level. The 63 % time from 0 V is 2.3-8.0 ns (row vcg_tau, DR12's 20 ns). Attempt 1:
    the sense and the reference at a quarter (iref's added gate 1136 to 400 um2, the mirror 2:1):
    36-72 ns, but the phase margin fell to 33-39 degrees. Attempt 2: RTP 115 ohm (note 44 (3)):
    the time constant 33 ns. The 1 % row vcg_settle stays on the pending list; a reference that
    is up before en, or the clamp held off until it is, is the next lever.
47. **clamp_loop printed a phase margin of 410 degrees at ff_cold**: the phase at the crossover
    came back as +230 degrees. Fix: the phase is taken in (-360, 0] before the margin.
48. **cgdiv_check stopped at ss_hot on the clamp's threshold**: the sweep that finds Vref never
    engages there (Vref above vdd), and ngspice's measure failed. Fix: the first crossing is taken
    from the vectors, with the sweep's end and clamp_reach = 0 where none.
49. **pa_sweep at ss_hot ran past 25 minutes without its first window** (the sign-off's run with
    the clamp). 0.3 ns of its deck: 973 iterations and 104 time points either way, but 31.6 s of
    matrix factoring under pivtol 1e-20 alone against 0.30 s with pivrel 0.1 (0.38 s with
    rshunt 1e12): the re-ordering of note 25 again. Fix: pivrel 0.1 beside pivtol; pa_sweep at
    tt then gave the same figures to four digits (15.7845 dBm, 23.737 %, 3.152 V) and ss_hot ended
    in 14 minutes.

50. **With en low at ss_cold a node is not held** (CI run of c150593, pa_idle's en-low phase): an
    sg13_lv device saw 0.149 V and an sg13_hv device 1.906 V, above the 1.7 V supply, because
    pa_idle's operating point converged only by ngspice's transient fallback; with the extracted
    core only (the schematic converged at every corner by dynamic gmin stepping). Cause: with en
    low pa_bias's legs are off at top and bottom (gates on iref at 14-37 mV, vc at vdd); their inner
    nodes (yfix, yt2-yt0, nfix, nt2-nt0, x0, xf) and the pmos node pa reach a rail only through off
    devices, whose conductance at ss and -40 C is far below gmin, so the matrix was nearly
    singular. On the extracted ss_cold deck 1 Gohm on yt1/nt1, yt0/nt0 or pa was enough for gmin
    stepping to finish, 1 Gohm on M4's mid was not. The fallback left those nodes at -0.18 to
    -0.24 V under vc = 1.7 V (1.906 V across MST1) and M4's mid at -0.109 V (1.81 V across M4).
    Fix: every inner node driven with en low by 1u/0.45u hv switches (yt* to vdd, yfix and n* to
    iref, x0 and xf to vss, pa to vdd); pa_idle converges without the fallback at the five corners,
    schematic and extracted (`signoff sim signoff/piaro.toml pa_idle --corner C`, with and
    without `--schematic`), its en-low stress at most the supply (lv at most 2.7 mV); Iq, the
    driver's Iq and the quiescent power unchanged to 2e-6, bias_loop's margin to 0.001 degrees. Cost:
    each leg's stack of off devices is gone, so the en-low leakage rises by up to 0.16 nA (0.09 %,
    ff_hot); n* to vss, n* to vdd and a wider MSREF gave more. pa_idle's post now reads the deck's
    log and refuses a run whose operating point came from the transient fallback.
51. **CI takes 31-32 minutes, over the 30 asked of it.** The first CI run of this design
    (e540a5d, eight jobs): the sign-off's spec check 20.5 minutes (pa_sweep 18 minutes a corner
    with the package; cgdiv_check's 30 mismatch samples of a 1.5 us transient on the extracted
    core ran last), the faults 11.2 minutes (the faults share the jobs, two each, and the model
    fault's five corners ran in three waves of 3.7 minutes), 32 min 22 s in all. Attempt 1
    (c150593): cgdiv_check's transient cut to 0.9 us (the same figures) and twelve jobs: faults
    7.1 minutes, but the spec check 24.2 minutes (pa_sweep slower on shared cores), 31 min 56 s.
    The same design at dad554a (documents only changed): 30 min 15 s (spec 22.8 minutes, faults
    6.8), every figure of the results table equal.
    The work is bound by the extracted core's per-finger devices (note 26); the project's own
    multi-finger extraction of pa_power for signoff is the lever, planned with the envelope model's
    next revision.

## The bias on its own ground, the clamp re-set, the driver (the package review)

The review of the design in its package (DR36-DR38) found the large-signal figures hanging on the
ground wires, the driver taking half of the compression at ss_cold and nodes floating with en low.
Figures below are extracted (pa_power drawn and extracted, the other cells schematic), from
`signoff sim` of the named bench on the working tree at the corner, in the package; "sw1" is
pa_sweep at the five corners on a2fc5b1 with only rg's bypass moved (the change of commit 5675191
without its en-low switches), "sw2" the same on the design of this section, the working tree of
commit b5dc7b4.

52. **rg rectified the RF across the ground split** (DR37; the review's fixed-drive runs of
    a2fc5b1: rg fell 10 mV under drive at the nominal wires and 22 mV with them doubled, and the
    output at -11 dBm in fell 0.7 dB a quarter of added ground inductance at ss_cold). Cause: rg's
    two 5 pF bypass capacitors returned on vss while the replica's source sits on vss_ps, so the
    split's f0 (78-115 mV peak) stood across the replica's gate and source; the replica rectified
    it and the loop lowered both stages' bias. Fix: pa_bias has a port vss_ps and both capacitors
    return there, beside the replica's source; no bias node bridges the two grounds at RF. pa_sweep
    prints rg's fall (`--fall`, the small-signal step's mean less the compression step's): sw1
    -2.17 / -1.76 / -1.67 / -2.26 / -2.76 mV at tt / ss_hot / ss_cold / ff_cold / ff_hot (rg now
    rises a little), OP1dB 17.12 / 14.80 / 15.82 / 17.78 / 17.88 dBm, PAE 26.40 / 20.57 / 26.32 /
    29.10 / 24.97 %, and 15.69 dBm at ss_cold with the ground wires scaled 1.5; but the hv stress
    3.708 V at ff_cold and 3.598 V at ff_hot (note 55).
    The loops through the grounds that remain: (1) the driver's channel current returns on vss
    while its load current closes on vss_ps, so it crosses the split through both grounds' wires
    (note 39; 0.8 dB of OP1dB and 1.5 points of PAE at ss_hot against ideal grounds, unchanged);
    (2) the power stage's cascode-gate line is bypassed to vss_ps but its string and clamp sense sit
    on vss, so the split's f0 reaches the clamp's replica MS: vcg_ps falls 0.5-6.9 mV under drive
    (sw1, `--fall vcg_fall_mv`, most at ff_cold, where the clamp is engaged), a share of a percent
    of the line; (3) the driver's gate feed vg_drv hangs from rg through its 2 kohm Rb, so the
    driver's gate sees vss_ps at DC only; (4) rg's wire load (22 fF) to the cell's substrate (vss),
    1.5 kohm at f0 against the 3.3 ohm of its bypass. The ground wires still degenerate both stages:
    S21 0.3-0.7 dB lower at lgnd = 1.5 (pa_sp records below).
53. **With en low the clamp's inner nodes floated** (cgdiv_check's en-low windows, schematic): ng
    and nx up to 0.35 V, p and kb up to 0.65 V below vdd. Cause: each sits between devices that
    are all off with en low. Fix: MPH and MKH (p and kb to vdd, gate en), MGN and MXN (ng and nx to
    vss, gate en_b), hv 2u/0.45u: every inner node within 0.08 mV of its rail at the five corners,
    levels, margin, line impedance, time constant and off time unchanged.
54. **The driver compressed at the amplifier's 1 dB point** (DR36: 0.54 dB at ss_cold in a2fc5b1;
    sw1 after note 52: 0.21 dB at ss_hot, 0.045 at ss_cold, 0.15 at ss_cold with lgnd = 1.5).
    Mechanism, read in sw1's ss_hot window at compression (Pin -2.5 dBm): the driver's drain d1
    swings 0.67-2.49 V, its cascode gate sits at 1.51-1.68 V and its mid at 0.22-0.82 V; at the
    drain's trough M2 has 0.44 V across it (under its saturation voltage) and M1 is in triode with
    mid at 0.22 V: the stack runs out of voltage at d1's trough, not out of current. The voltage
    swing is set by the interstage: Cc 2.5 pF against M3's gate (about 2.5 pF) passed half of d1's
    swing to g3. Fix: Cc 4 pF with Ld 0.49 nH to keep the resonance (gnd_sweep, study/package.toml,
    at ss_hot: drv_comp_db -0.40 dB, OP1dB 15.28 dBm, PAE 21.38 %, small-signal gain 18.16 dB;
    Cc 5 pF with Ld 0.46 nH: -0.74 dB, 15.42 dBm, 21.58 %, but 17.97 dB, under the 18 dB target at
    ss_hot). sw2: drv_comp_db -1.17 / -0.40 / -0.58 / -0.92 / -1.40 dB (the driver still expands at
    the amplifier's 1 dB point) and OP1dB 15.28 dBm at ss_hot and 16.05 dBm at ss_cold, both over
    the 13.5 dBm target. The project's row drv_comp (at most 0.1 dB) judges it now.
55. **The hv stress at 2.1 V over the limit once the bias stopped sagging** (sw1: 3.708 V at ff_cold,
    3.598 V at ff_hot; the clamp's level had been set on a bias that sagged under drive, which had
    limited the stage's current). The line forced through 10 ohm (gnd_sweep, rf = 10): ff_cold
    1.28 V: hv 3.511 V, PAE 23.48 %, OP1dB 16.36 dBm; 1.33 V: 3.601 V, 26.33 %, 17.11 dBm; ff_hot
    1.48 V: 3.501 V, 23.34 %, 17.27 dBm; 1.55 V: 3.546 V, 24.27 %, 17.59 dBm. So the 3.45 V target
    asks about 1.25 V at ff_cold and about 1.42 V at ff_hot, 0.15 and 0.23 V lower than before: the
    two corners apart by 0.17 V, where MT's width (the level element) moves ff_hot twice as far as
    ff_cold. The clamp's threshold alone (a copy of study/clamp_study.sp with MS's width and length
    and MT's width stepped, schematic, .op): MS 24u/1.35u, MT 26u: 1.393 / 1.630 V at ff_cold /
    ff_hot; MS 36u: 1.280 / 1.460; MS 42u: 1.242 / 1.406 (ss_cold 1.546, tt 1.431, ss_hot above vdd);
    MS 24u with MT 60u: 1.322 / 1.484; MS 24u/0.9u: 1.267 / 1.465 at 21.6 um2 (sigma over 5 mV).
    Fix: MS 42u/1.35u (0.86 times M4's peak current per square, 57 um2), MT unchanged. cgdiv_check
    (schematic): vcg_ps 1.440 / 1.638 (idle) / 1.553 / 1.247 / 1.423 V at tt / ss_hot / ss_cold /
    ff_cold / ff_hot; the clamp now also holds ss_cold 84 mV under the string. sw2 (with note 54's
    interstage): hv 3.222 / 2.826 / 3.015 / 3.396 / 3.454 V; OP1dB 16.58 / 15.28 / 16.05 / 15.63 /
    17.06 dBm; PAE 25.22 / 21.33 / 26.94 / 21.33 / 22.86 %. The 3.45 V target is met at ff_cold and
    missed by 4 mV at ff_hot.
56. **vcg_settle: the clamp held off until its reference is up (attempt 3)** (cgdiv_check, schematic,
    on a copy of the bench; the cells before note 55). A hold on g, x and p, released by two
    reference units on iref against a weak pmos: 17.5 ns at ss_cold and 25.7 ns at ss_hot, but 83 ns
    at tt and 85 ns at ff_hot, and M3's gate-drain at start-up up to 1.40 V: at the clamped corners
    the line waits at 0.965 vdd and the clamp then takes about 40 ns to pull it down. Not kept.
    What the row needs, measured on copies of the bench: iref's diode node has an 8 ns time
    constant (2.9 ns without the clamp's mirror gates) and takes about 45 ns to come up from 0 V
    with 100 uA; with an ideal reference stepped at en the line still settles in 27.2 / 26.2 / 18.4
    / 12.1 / 18.4 ns (tt / ss_hot / ss_cold / ff_cold / ff_hot; the clamp overshoots 5 % at tt);
    with the reference kept up while en is low (iref not shorted) 56.5 / 26.5 / 17.6 / 26.5 / 50.9
    ns, the rest from the clamp mirror's triode charge, which lifts iref about 60 mV when g leaves
    vss; the bare string (no clamp) needs 25.6 ns at ss_hot (string top about 100 ohm into 40 pF).
    A reference kept up with en low (which then needs the trim legs' en-low holds of note 50 gated
    again), a string top under about 75 ohm and the mirror's start-up charge are needed together;
    the row stays on the pending list with its three attempts (notes 46, 56). With note 57's
    compensation the row reads 60.1 / 60.6 / 78.2 / 66.0 / 63.0 ns.
57. **The clamp loop's margin at ss_cold fell to 38.9 degrees with MS at 42u** (clamp_loop,
    schematic; MS 30u read 40.8 and 36u 38.2 degrees; with 24u there was no crossover). Cause: at
    ss_cold the clamp now holds the line with g at 0.72 V, under the bench's vdd/2 test for an
    engaged clamp, so the bench engaged it with its 1 mA test current; that lifts the line to 1.745 V
    and cuts the pass off, and what it measured is the sink's loop: x (MPK against NXC) its dominant
    node, the line's 40 pF behind RBP a second pole near 1.5 MHz, RTP's 80 MHz zero only about 15
    degrees at the 22 MHz crossover. The pass loop in the same state read 67 degrees; the sink's
    loop read 35-45 degrees at every corner. Fix: RXZ 12 kohm with CXZ 1.5 pF from x to vss (a zero
    at 9 MHz) and RGZ 8 kohm with CGZ 0.4 pF from g to vdd (a zero at 50 MHz, to vdd so that MHP's
    gate-source holds through a supply step), so that each dominant node is a resistor where its
    loop crosses over: clamp_pm 59.0 / 180 / 56.6 / 53.6 / 62.6 degrees at tt / ss_hot / ss_cold /
    ff_cold / ff_hot, the sink's 60-76 degrees; with test currents of 0 to 5 mA every state at
    least 51.4 degrees; levels, time constant, line impedance and the en-low figures unchanged;
    vcg_ps's sigma over 30 samples at tt 3.56 mV. At the crossed corners (study/crossing.toml,
    schematic) the least margin is 51.8 degrees at ff_hot_bcs, and ff_hot_1v7's time constant fell
    from 31.5 to 6.8 ns. Attempts: the x network alone (ff_cold 46.7 degrees); 3 kohm with 1 pF at g
    (57-65 degrees, 10 ns more settling at ss_cold_wcs). Left in the bench: clamp_loop decides
    engagement by g above vdd/2, which misreads ss_cold; both loops are now over 56 degrees there.
58. **Records with the ground wires scaled** (design of note 55, extracted, in the package;
    `signoff sim signoff/piaro.toml pa_sweep --corner C --at lgnd=X` and `pa_sp` likewise, on the
    working tree of b5dc7b4 before note 57's compensation networks, which move no level):

    | corner | lgnd | OP1dB dBm | PAE % | gain (sweep) dB | hv V | lv V | HD2 dBc | driver comp dB | rg fall mV |
    |---|---|---|---|---|---|---|---|---|---|
    | tt | 1.5 | 16.44 | 24.94 | 21.63 | 3.215 | 1.000 | -51.9 | -0.95 | -2.12 |
    | ss_hot | 1.5 | 15.14 | 21.04 | 17.80 | 2.806 | 0.961 | -44.6 | -0.29 | -1.82 |
    | ss_cold | 1.5 | 15.97 | 26.80 | 22.49 | 2.987 | 0.973 | -42.9 | -0.43 | -1.46 |
    | ff_cold | 1.5 | 15.47 | 20.93 | 24.00 | 3.351 | 0.979 | -37.7 | -0.73 | -1.67 |
    | ff_hot | 1.5 | 16.93 | 22.60 | 19.38 | 3.450 | 1.067 | -44.1 | -1.11 | -2.57 |
    | ss_cold | 2 | 15.81 | 26.35 | 21.91 | 2.976 | 0.958 | -44.0 | -0.24 | -1.47 |
    | ff_hot | 2 | 16.75 | 22.13 | 18.95 | 3.428 | 1.070 | -41.2 | -0.93 | -2.68 |

    pa_sp with lgnd = 1.5: S21 21.74 / 17.93 / 22.58 / 24.10 / 19.51 dB, S11 at most -11.73 dB
    (ff_cold), Mu at least 1.0110, Mu from 2 to 8 GHz at least 1.132 at tt / ss_hot / ss_cold /
    ff_cold / ff_hot: every row met; the gain at ss_hot 0.07 dB under the 18 dB target. The counts
    stay 4 downbonds on vss and 8 on vss_ps (12 of the sixteen allowed): with the bias on its own
    ground every row holds at 1.5 and the records at 2 with at least 2.8 dB of OP1dB to spare, and
    the earlier study of other counts (note 39) found none better at twelve.
59. **The first CI run of this design crawled** (.ci/run on a clean clone of b582392, stopped after
    35 minutes: pa_sweep at tt, ss_hot and ff_cold had not finished their 50 ns coarse pass in 24
    minutes, where sw2 had taken about 10, and 7 of the 35 pa_idle runs took 10-25 minutes against
    about 1 for the others). Cause: the solver's re-ordering again (notes 25, 49). The first 1.5 ns
    of pa_sweep at tt (the run's own deck, ngspice alone): 149 s of analysis with both of note 57's
    networks against 18.5 s with neither (pivrel 0.1, both beside the CI run); on a quieter machine
    12.3 s with the network at x alone, 11.7 s with the one at g alone, 10.2 s with both at pivrel
    1e-3 and 113 s with both at pivtol 1e-13; then with both networks and pivrel 1e-3 7.0-7.8 s at
    all five corners, while pivrel 0.1 took 88 s at ss_hot and 93 s at ff_cold beside them.
    pa_idle's slow mismatch sample 2: 14.6 s for 0.5 us with pivrel 1e-3, over two minutes with 0.1.
    The CI run of 8878b8a (.ci/run on a clean clone, rc 0): 47 min 58 s, its children's user CPU
    time 257.5 minutes; every pa_idle run about a minute. Over the 30 minutes and the 120
    core-minutes asked of CI: the row op1db_lgnd adds a sixth pa_sweep of about 20 minutes, and
    pa_sweep is still 20-30 minutes a corner on the per-finger extraction (the faster extraction is
    the next issue's lever). Fix: pivrel 1e-3 in the sign-off's options (and the study configurations
    that simulate the extracted core); pivtol stays 1e-20.

## Records (make targets, not CI)

The design of commit 8878b8a (this design):

- pa_sweep at ff_cold at the trim ends (`signoff sim signoff/piaro.toml pa_sweep --corner ff_cold
  --at code=0,7 --at lgnd=1`, extracted): code 000 OP1dB 16.47 dBm, PAE 23.93 %, hv 3.481 V, HD2
  -36.8 dBc; code 111 14.98 dBm, 18.98 %, 3.310 V, -38.3 dBc. Both under the hv limit; code 000
  over the 3.45 V target by 31 mV, code 111 0.48 points over the PAE limit.
- pa_sweep and pa_sp with the ground wires scaled 1.5 and 2: note 58.
- make trim was not run again: the power stage's Iq is unchanged, the driver's is 7.74 mA at tt
  and mid-code (7.01 mA in c150593's table), see the datasheet's trim section.

The design with the package and the clamp (commit c150593), records made after its CI run:

- `make trim CORNER=tt`: power-stage Iq 23.67 / 25.27 / 26.86 / 28.46 / 30.06 / 31.65 / 33.24 /
  34.84 mA from code 000 to 111 (the row iq_ps reads missed at 000, 001 and 111, where the trim is
  meant to leave the window); quiescent power 63.97-92.15 mW: the datasheet's trim table.
- pa_sweep at ff_cold at the trim ends (`signoff sim signoff/piaro.toml pa_sweep --corner ff_cold
  --at code=0,7`): code 000 hv 3.490 V, PAE 24.62 %, OP1dB 15.97 dBm, HD2 -34.17 dBc; code 111
  hv 3.233 V, PAE 18.19 %, OP1dB 14.39 dBm. Both under the hv limit; code 000 over the 3.45 V
  target.
- The datasheet's plots (but the ACPR back-off) from the CI run's own run folders.

The records below were made on the design before the package (commit 1e28abb):

- `make sweep CORNER=C` at the five corners (pa_sweep, extracted; CSVs in build/, the datasheet's
  `doc/plots/gain_pae_corners.png` by `make corners`): OP1dB 17.57 / 14.52 / 16.35 / 19.04 / 17.95
  dBm, PAE 25.77 / 18.25 / 26.54 / 29.37 / 23.03 %, hv stress 3.379 / 2.684 / 3.038 / 4.051 / 3.514 V
  at tt / ss_hot / ss_cold / ff_cold / ff_hot, equal to the CI run's. ff_cold's record failed
  first: signoff sim exits 1 on its missed hv row, and the target stopped before its CSV and PNG.
  Fix: the record targets draw when a row misses and end with signoff sim's status. Minutes a
  corner: tt 18, ss_hot 15, ss_cold 14, ff_cold 20, ff_hot 14.
- `make trim CORNER=tt` (pa_idle at the eight codes; the row iq_ps reads missed at codes 000, 001
  and 111, where the trim is meant to leave the window): power-stage Iq 23.67 / 25.27 / 26.87 /
  28.46 / 30.06 / 31.65 / 33.25 / 34.84 mA from code 000 to 111, the datasheet's trim table.
- `make model CORNER=tt` and `make acpr-backoff CORNER=tt`: the table of "Envelope model" above
  (tt) and the back-off curve of note 35.

36. **The planted model fault crashed the model bench instead of failing its row** (first CI run of
    the model: "the model does not reach 25.67 dBm of mean output"; signoff: a crash is no catch,
    faults check FAIL). Cause: the QPSK's input level was found on the fit's closed form, which
    cannot reach 3 dB under the OP1dB of a compiled model that differs from it. Fix: the level is
    found on the compiled model's own swept AM-AM (ngspice), so the bench measures whatever
    model it compiled: with the fault at ss_hot the model's OP1dB reads 23.53 dBm against the
    transistors' 14.13 (error 9.39 dB) and the ACPR still -30.32 dBc; without it the figures are
    unchanged (14.19 dBm, -30.32 dBc; the bench's post on the steps of the ss_hot run above). The
    CI run after the fix (.ci/run on a clean clone, rc 0 in 25 min 34 s): the fault caught, its
    op1db_err_db 11.36 / 9.39 / 11.95 / 12.49 / 10.08 dB at tt / ss_hot / ss_cold / ff_cold /
    ff_hot; without it 0.062 / 0.060 / 0.007 / 0.011 / 0.031 dB and ACPR -33.73 / -30.32 / -34.24 /
    -36.78 / -30.26 dBc, the table above. The model bench took 2.3-3.0 minutes a corner there.
