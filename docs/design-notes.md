# Piaro design notes

Each design failure met while building the first cut, with its cause and its fix, and the gain
split per stage that the design review asks for (DR11). Figures are from the schematic (no layout
is drawn yet); each names the run that made it. "signoff run" is `signoff run signoff/piaro.toml`
(the CI run, all five corners); "signoff sim BENCH --corner C" is one bench at one corner.

## The first cut in brief

| block | devices | reason |
|---|---|---|
| pa_power | M3: 24 lv units of 40u/0.13u (8 fingers); M4: hv 150u/0.45u, m = 24; replica: 2 lv units under hv 150u, m = 2 (N = 12) | M3 and the replica from the same unit cell (DR5); M4 one cascode unit over each M3 unit |
| pa_driver | M1: 8 lv units (a third of M3); M2: hv 150u, m = 8 | the replica's current density, 10 mA |
| pa_bias | all hv; self-cascoded nmos reference from iref with 16+4/2/1 trim legs, pmos mirror 26x into rd, folded pmos CG from rd to rg, Cb 10 pF, Rb 2 kohm to each CS gate | loop gain 64-68 dB, phase margin about 80 deg at every corner |
| pa_cgdiv | all hv; two rppd strings (5.0 and 6.97 kohm) with pmos head switches, k = 0.90; 40 pF and 1 ohm on the power stage's line, 13 pF and 5 ohm on the driver's | each line's RC within 20 ns (DR12) |
| networks | Lsh 0.326 nH, trap L2 0.196 nH + C2 on its formula, tank L3 0.15 nH + C3 on its formula, L-match Lm 0.5 nH, Cp 1.24 pF, Cb 5 pF; input high-pass L-section with a 115 ohm gate shunt; interstage Ld 0.56 nH, Cc 3 pF, damping 32 ohm + 2.8 pF at the power-stage gate | drain capacitance 1.5 pF (measured), load line about 11 ohm |
| supply | 80 pF undamped and 60 pF through 1 ohm from vdd to vss | the RF ground of Lsh and Ld behind a 0.5 nH bond wire |

## Failures met, cause and fix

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

## Misses still open (attempt 1 of 3)

- **op1db and pae at ss_hot and ss_cold** (signoff run: 7.1 dBm and 5.3 % at ss_hot, 10.8 dBm and
  11.0 % at ss_cold; limits 13 dBm and 18 %). The stage compresses softly from the lowest step:
  the mid node swings as much as M3's gate (window analysis of the ss_hot fine pass), because at
  1.7 V and the slow hv threshold M4 has too little gate overdrive (vcg = 1.53 V, mid 0.5 V at rest),
  and the driver's output is mostly spent in the 32 ohm damping. Attempt 1 (this issue): k 0.85 to
  0.90 and the stiff cascode-gate line; result above. A probe of k = 0.95 on a copy (not kept; it
  raises the ff_hot stress further) gave 8.9 dBm and 7.2 % at ss_hot (signoff sim pa_sweep
  --corner ss_hot): gate overdrive alone does not close the gap. A single power stage with an
  ideal gate drive and an ideal 12 ohm load reached about 12 dBm at the drain at ss_hot with 24
  cascode units and about 14.5 dBm with 48 (scratch transient at ss_hot), at 2.5 dB less gain: the
  next attempts are a wider cascode with more driver gain, and a load line set for the slow corners.
- **stress_lv at ff_hot** (1.528 V, M3 drain to gate, limit 1.5 V): M3's drain rises to about
  vcg - Vth(M4) while its gate swings low at compression; the ff hv threshold at 105 C is the lowest.
  k = 0.90 is the cause; the slow corners want it higher. A divider that is not a pure ratio of vdd
  (or a Vth-tracking cascode gate) is the candidate for the next issue.

## Gain split per stage (DR11)

From the pa_ac bench (small signal at 4.8 GHz, power into and out of each block; coil losses from
their branch currents), schematic:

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
