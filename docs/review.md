# Piaro review table

Each finding of the design review of the plan (DR1-DR12), and each case of the second review of the
plan (R2-1, R2-2), with the test or run that answers it and its result. Figures are from the
schematic; "signoff run" is the CI run `signoff run signoff/piaro.toml` (five corners, 30 mismatch
samples), whose report and logs are in build/signoff/piaro/. Results quoted here are from the run
named in the README's table of results.

| finding | what answers it | result |
|---|---|---|
| DR1 drain feed drops the headroom | pa_sweep prints `lsh_drop_v`, the mean voltage across Lsh (vdd to the drain) in the window at compression; Lsh is 0.326 nH, 0.98 ohm | DC drop across Lsh at compression: 0.041 V at ss_hot, 0.084 V at tt (at most 0.1 V); 0.118 V at ff_cold, where the stage draws the most current (CI run) |
| DR2 retuning the traps detunes them | C2 and C3 on their formulas in `spice/networks.spice`; L2 and Lsh from the measured 1.5 pF drain. pa_ac prints the drain impedance with M4 in place, `zd_f0_ohm`, `zd_2f0_ohm`, `zd_3f0_ohm`, at every corner (typ, wcs and bcs caps) | |Z| at f0 / 2f0 / 3f0: tt 10.2 / 0.63 / 18.3 ohm; ss_hot and ff_hot (wcs) 9.1-9.2 / 1.27 / 18.3-18.5 ohm; ss_cold and ff_cold (bcs) 11.7-11.9 / 1.37 / 16.5-16.6 ohm (CI run). Own row z2f0 (at most 3 ohm) met at every corner. The 3f0 open is bounded near 20 ohm by the coils' Q of 10 |
| DR3 a 16 ohm load misses OP1dB at ss_hot | load line about 11 ohm (pa_ac `zd_f0_ohm`); pa_sweep at ss_hot | missed: OP1dB 7.13 dBm at ss_hot (10.83 dBm at ss_cold), on pending with its cause (docs/design-notes.md, misses still open) |
| DR4 hv drain-to-bulk stress at 2.1 V | pa_sweep `vhv_max_v` at ff_cold and ff_hot | vhv_max_v 3.556 V at ff_cold, 3.238 V at ff_hot (at most 3.6; above the plan's 3.35 V target at ff_cold) (CI run) |
| DR5 replica mismatch fills the window | M3 and the replica from one 40u unit cell, separately instanced (24 + 2, N = 12); row iq_ps_mismatch, 30 fixed-seed samples of pa_idle at tt, spread in the run's log | met: 30 samples 29.13-31.16 mA, mean 30.15 mA, sigma 0.56 mA (1.85 %), 3 sigma 5.6 % (target 10 %) (CI run) |
| DR6 lv devices across the rails | device rule: pa_bias and pa_cgdiv hold hv devices only, lv only in M1, M3 and the replica CS; pa_sweep's post prints one `scan:` line for every device instance of the four cells (every terminal pair, bulk included) in build/signoff/piaro/spec/pa_sweep/CORNER/post.log | 95 device instances scanned (34 sg13_lv_nmos, 26 sg13_hv_nmos, 9 sg13_hv_pmos, 8 rppd, 18 cap_cmim); the largest lv figure is M3 drain to gate (1.523 V at ff_hot, on pending); no lv device outside M1, M3 and the replica CS |
| DR7 en low leaves lv devices under a floating cascode | pa_cgdiv opens its heads and pulls both vcg lines to vss; pa_bias shorts the reference and pulls the gates down. pa_idle's en-low phase: `idd_off_ua` and the stress scan of that state (`voff_lv_max_v`, `voff_hv_max_v`) at every corner | idd_off_ua at most 0.14 uA (ff_hot; 0.2 nA at tt); in the en-low state the largest lv voltage is 3.9 mV and the hv devices see the supply at most (2.1 V) (CI run) |
| DR8 corners miss lv stress and the passive spread | the lock's five corners (ff_hot added, passives crossed), all run in CI | every bench runs at the five corners |
| DR9 nothing sees the replica loop | pa_idle starts with en low, steps it high, idles 2.2 us and prints `rg_pp_mv`; bias_loop prints `bias_pm_deg` (project's row bias_pm, at least 45 deg) | rg_pp_mv below 1e-9 mV at every corner (no ripple); bias_pm_deg 79.7-80.5 deg, UGF 68-109 MHz (CI run) |
| DR10 a series LC cannot match the gate | match_in is a high-pass L-section (series 4.7 pF, shunt 1.86 nH) with a 115 ohm shunt at the gate, both returned to an AC ground so the gate's bias is not loaded; pa_sp `s11_db` at every corner | s11_db -11.9 (ff_cold) to -13.2 dB (ss_hot) (CI run) |
| DR11 networks cost more gain than budgeted | pa_sp `s21_db` at ss_hot; the gain split per stage from pa_ac in the design notes | s21_db 17.43 dB at ss_hot (at least 16; the plan's 18 dB target missed); split per stage in docs/design-notes.md (CI run) |
| DR12 a power step does not settle in time | time constants: Rb x gate 8-10 ns, replica loop 1/(2 pi UGF) <= 2.4 ns, vcg lines <= 19 ns; pa_sweep compares two consecutive windows of each fine step (`settle_db_max`) and its run time per corner is in the signoff log | two windows of each fine step agree within 0.0016 dB (settle_db_max, every corner); small-signal RC of the power stage's vcg line 19.1 ns (cgdiv_check at tt); pa_sweep took 9.3 (ss_hot) to 12.1 min (ff_cold) a corner, five corners side by side (full sign-off run in the working tree) |
| R2-1 the output network's RF ground is the vdd pin, with no on-chip bypass and an ideal supply in the benches | piaro.spice has 80 pF from vdd to vss where Lsh and Ld return, plus 60 pF through 1 ohm; every bench feeds vdd through 0.5 nH and 0.1 ohm. pa_sp and pa_sweep at every corner | the case held: with 40 pF and the bond wire Mu fell to 0.88 at ff_cold (0.93 at ss_cold); fixed, Mu at least 1.011 at every corner; f0 left on the chip's vdd at compression 7-39 mV (own row vdd_rf, at most 0.1 V) (CI run) |
| R2-2 C-only extraction leaves out the metal resistance | not built yet: the drawn core does not exist. The rule is written into the pending item for the drawn core (resistance of the source, mid, drain and gate nets extracted, or lumped resistors from the layout, in every binding row's netlist) | pending (`drawn_core_resistance`) |
