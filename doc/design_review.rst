===========================
Piaro design review table
===========================

Each finding of the design review (*Piaro — design review of the plan*: DR1-DR12 on the plan,
DR13-DR21 in its section "Review of the first cut") and each case of the second review of the plan
(R2-1, R2-2), with its failing case, its severity, the fix or the reason it stands, and the test or
run that answers it with its result. Severity is what the finding costs a row of the
specification: **high**, a binding row fails at some corner; **medium**, a row loses its margin
or the check cannot see it; **low**, a stretch row.

Every figure is schematic unless marked otherwise and names its run:

first cut, schematic, CI run
    ``signoff run signoff/piaro.toml -j 8`` made by ``.ci/run`` on a clean clone of the first cut
    (24 + 2 M3 units of 40u, M4 150u per unit, plain-ratio divider), five corners and 30 mismatch
    samples, verdict SIGNOFF OPEN. Its figures are the table on the project's front page, section
    "Results".

re-sized sign-off run
    ``signoff run signoff/piaro.toml`` on the re-sized design (22 + 2 M3 units of 80u, M4 200u per
    unit, pa_cgdiv on a two-diode foot): pa_power extracted (C only) with its straps' resistance
    (``pa_power_r``), the other cells schematic.

re-sized schematic run
    The same benches with pa_power's schematic in place of its layout (DR17's side by side).

make study
    ``signoff sim study/study.toml ps_study --corner C``: the power stage alone with its drain
    network and a stepped load (schematic). ``cgdiv_study`` is the divider alone in the same file.

cgdiv_check
    ``benches/cgdiv_check.sp`` at the corner: pa_cgdiv driving the gates of pa_power and pa_driver
    (schematic).

make lvs pex
    ``signoff run signoff/pa_power.toml``: drc, lvs and pex of the drawn power stage, the row
    ``replica_ratio`` on the extracted cell and the planted fault ``layout_replica_gate``.

A result written ``pending: RUN`` is answered by that run and not yet read.

.. list-table::
   :header-rows: 1
   :widths: 12 24 10 26 28

   * - finding
     - failing case
     - severity
     - fix or reason
     - test or run, and result

   * - DR1 drain feed drops the headroom
     - At compression the power stage draws 50-65 mA; a true RF choke (about 2.7 nH, 8 ohm at
       Q = 10) drops 0.4 V at 1.7 V: OP1dB about 13.3 dBm and PAE about 17 % even at tt.
     - high (op1db, pae)
     - Lsh is a small resonant shunt (at most 0.66 nH, 2 ohm) that tunes out the drain
       capacitance and the trap's reactance at f0. First cut 0.326 nH (0.98 ohm); re-sized
       0.21 nH (0.63 ohm) for the wider M4's drain.
     - pa_sweep ``lsh_drop_v``, the mean voltage across Lsh in the window at compression.

       - first cut, schematic, CI run: 0.041 V at ss_hot, 0.084 V at tt, 0.118 V at ff_cold
         (most current).
       - re-sized: ``pending: re-sized sign-off run`` (pa_sweep, five corners).

   * - DR2 retuning the traps detunes them
     - Moving C2 by 20 % raises \|Z(2f0)\| from 3 to 15 ohm and HD2 by about 14 dB (-38 to
       -24 dBc); a series 3f0 tank cannot hide M4's drain capacitance, so the drain is no open.
     - high (hd2)
     - C2 and C3 on their formulas (``spice/networks.spice``); L2 chosen so that the trap,
       inductive at 3f0, resonates the drain with Lsh at 3f0. First cut from a measured 1.5 pF
       drain; re-sized Lsh 0.21 nH and L2 0.126 nH tune about 2.3 pF at the drain (1.8 pF of it M4's,
       by the study's 0.2 pF + 0.36 fF/um, the rest wiring). Project row ``z2f0`` (at most 3 ohm).
     - pa_ac ``zd_f0_ohm``, ``zd_2f0_ohm``, ``zd_3f0_ohm`` with M4 in place, every corner.

       - first cut, schematic, CI run: f0 / 2f0 / 3f0 = tt 10.2 / 0.63 / 18.3 ohm; ss_hot and
         ff_hot (wcs) 9.1-9.2 / 1.27 / 18.3-18.5 ohm; ss_cold and ff_cold (bcs) 11.7-11.9 / 1.37 /
         16.5-16.6 ohm. Row z2f0 met at every corner; the coils' Q of 10 bounds the 3f0 open near
         20 ohm.
       - re-sized: ``pending: re-sized sign-off run`` (pa_ac, five corners).

   * - DR3 a 16 ohm load misses OP1dB at ss_hot
     - At 1.7 V the cascode's knee is about 0.6 V: 14.9 dBm saturated at the drain, about
       12.9 dBm at 1 dB compression after 1 dB of network.
     - high (op1db)
     - Drain load 10-12 ohm in the plan; first cut about 11 ohm. Re-sized: about 9 ohm, from the
       sizing study (DR14).
     - pa_sweep ``op1db_dbm`` at ss_hot.

       - first cut, schematic, CI run: missed, 7.13 dBm at ss_hot (10.83 dBm at ss_cold); the
         stage compressed at mid, not at the drain (DR13).
       - re-sized, make study at ss_hot (power stage alone): 14.18 dBm after the output network
         at the stage's own 1 dB point.
       - re-sized: ``pending: re-sized sign-off run`` (pa_sweep at ss_hot and ss_cold).

   * - DR4 hv drain-to-bulk stress at 2.1 V
     - A knee-limited swing peaks at 2(2.1 - 0.1) - 0.3 = 3.7 V at ff_cold, over 3.6 V.
     - high (stress_hv)
     - At 2.1 V the stage compresses on current (I1max RL <= 1.3 V); a drain-supply clamp is the
       next step if the row still fails after three recorded attempts.
     - pa_sweep ``vhv_max_v`` at ff_cold and ff_hot.

       - first cut, schematic, CI run: 3.556 V at ff_cold, 3.238 V at ff_hot (met; over the
         plan's 3.35 V target at ff_cold).
       - re-sized, make study at ff_cold: 3.63 V with 44 units of 40u at 9 ohm (over the limit;
         borderline, see the design notes, "Power-stage sizing study").
       - re-sized: ``pending: re-sized sign-off run`` (pa_sweep at ff_cold and ff_hot).

   * - DR5 replica mismatch fills the window
     - A replica of 1/50 gives sigma(Vth) 3.4 mV and the kit draws a length error once per
       instance: sigma about 4-5 % of Iq, so one of 30 samples can leave the +-15 % window.
     - medium (iq_ps_mismatch)
     - Replica at N about 12 from the same unit cells as M3, separately instanced. First cut
       24 + 2 units of 40u (N = 12); re-sized 22 + 2 units of 80u (N = 11), the replica's columns
       at mirrored places in the drawn row (common centroid).
     - Row iq_ps_mismatch, 30 fixed-seed samples of pa_idle at tt, spread in the run's log; row
       ``replica_ratio`` on the extracted cell.

       - first cut, schematic, CI run: 29.13-31.16 mA, mean 30.15 mA, sigma 0.56 mA (1.85 %),
         3 sigma 5.6 % (target 10 %).
       - re-sized: ``pending: re-sized sign-off run`` (iq_ps_mismatch);
         ``pending: make lvs pex`` (replica_ratio, extracted).

   * - DR6 lv devices across the rails
     - en and the trim bits are CMOS levels at vdd: an lv switch or inverter sees 1.7-2.1 V at
       every corner, and a stress figure on M1 and M3 alone passes it.
     - high (stress_lv)
     - Device rule: hv for everything at vdd, en or a trim bit; lv only in M1, M3 and the
       replica's CS. A stress scan of every terminal pair (bulk included) of every device
       instance of the four cells.
     - pa_sweep's post prints one ``scan:`` line a device instance in the run's post log.

       - first cut, schematic, CI run: 95 instances scanned (34 sg13_lv_nmos, 26 sg13_hv_nmos,
         9 sg13_hv_pmos, 8 rppd, 18 cap_cmim); no lv device outside M1, M3 and the replica CS;
         the largest lv figure M3 drain to gate, 1.523 V at ff_hot.
       - re-sized: ``pending: re-sized sign-off run`` (pa_sweep scan, five corners).

   * - DR7 en low leaves lv devices under a floating cascode
     - With en low and the divider's foot open vcg rises to 2.1 V and the CS drains float to
       about 1.6 V with gates at 0; an open iref pin leaves the bench's source with no path.
     - medium (no row of the lock; device stress in the off mode)
     - en low opens the divider's heads and pulls both vcg lines to vss through hv switches; the
       reference is cut by shorting its diode node. Re-sized: MZP and MZD empty the node between
       the foot's two diodes (design notes, "Cascode-gate divider").
     - pa_idle's en-low phase: ``idd_off_ua``, ``voff_lv_max_v``, ``voff_hv_max_v``;
       cgdiv_check ``vnode_off_mv``.

       - first cut, schematic, CI run: idd_off_ua at most 0.14 uA (ff_hot); the largest lv
         voltage 3.9 mV; hv devices at most the supply (2.1 V).
       - re-sized: ``pending: re-sized sign-off run`` (pa_idle, five corners);
         ``pending: cgdiv_check`` (vnode_off_mv, five corners).

   * - DR8 corners miss lv stress and the passive spread
     - lv stress peaks with ff at 105 C, which was no corner; passives moved with the
       transistors, so a network tuned with wcs caps at ss never met bcs caps.
     - high (stress_lv)
     - Five corners in the lock: ff_hot added, passives crossed (ss_hot and ff_hot wcs, ss_cold
       and ff_cold bcs).
     - Every bench at the lock's five corners.

       - first cut, schematic, CI run: every bench ran at the five corners.
       - re-sized: the same corners (``signoff/piaro.toml`` includes the lock; the studies
         include it too); ``pending: re-sized sign-off run``.

   * - DR9 nothing sees the replica loop
     - A loop that oscillates at MHz still reads 30 mA at an operating point; pa_sweep's short
       windows sample it at random; power-up from en low is never run.
     - medium (iq_ps; gain and pae jitter)
     - pa_idle starts with en low, steps it high and idles 2.2 us; bias_loop prints the loop's
       phase margin (project row ``bias_pm``, at least 45 deg).
     - pa_idle ``rg_pp_mv``; bias_loop ``bias_pm_deg``.

       - first cut, schematic, CI run: rg_pp_mv below 1e-9 mV at every corner; bias_pm_deg
         79.7-80.5 deg, UGF 68-109 MHz.
       - re-sized (N = 11, the new replica's load on rg): ``pending: re-sized sign-off run``
         (pa_idle, bias_loop).

   * - DR10 a series LC cannot match the gate
     - M1 presents about 0.3 pF with 3-5 ohm of real part: a series LC gives S11 about -5 dB.
     - low (s11, stretch)
     - match_in: high-pass L-section (series 4.7 pF, shunt 1.86 nH) with a 115 ohm shunt at the
       gate, both to an AC ground.
     - pa_sp ``s11_db`` at every corner.

       - first cut, schematic, CI run: -11.9 dB (ff_cold) to -13.2 dB (ss_hot).
       - re-sized (M1 400u): ``pending: re-sized sign-off run`` (pa_sp).

   * - DR11 networks cost more gain than budgeted
     - With Q = 10 coils the networks cost 3.5-4 dB, leaving S21 about 16.3 dB at ss_hot.
     - medium (gain at ss_hot)
     - At least 22 dB of active gain; the gain split per stage in the design notes.
     - pa_sp ``s21_db`` at ss_hot; pa_ac's gain split.

       - first cut, schematic, CI run: 17.43 dB at ss_hot (the plan's 18 dB target missed);
         split in the design notes, "Gain split per stage".
       - re-sized: ``pending: re-sized sign-off run`` (pa_sp, pa_ac).

   * - DR12 a power step does not settle in time
     - Bias nodes of 100-150 ns shift with each RF step; with 0.5 us a step, 25 steps exceed
       30 minutes a corner.
     - medium (pa_sweep's run time; an unsettled step moves gain and PAE)
     - Bias and vcg time constants at most 20 ns; one transient with the amplitude stepped;
       the fine steps only rerun. Re-sized divider: current spent for settling (design notes,
       "Cascode-gate divider").
     - pa_sweep ``settle_db_max`` and ``coarse_settle_db_max``; its run time in the signoff log;
       cgdiv_check ``rc_ps_ns``, ``rc_drv_ns``.

       - first cut, schematic, CI run: two windows of each fine step within 0.0016 dB; the
         power stage's vcg line 19.1 ns (cgdiv_check at tt); 9.3 (ss_hot) to 12.1 min (ff_cold)
         a corner.
       - re-sized, cgdiv_check at the five corners: tau at most 19.7 ns.
       - re-sized: ``pending: re-sized sign-off run`` (settle_db_max, coarse_settle_db_max).

   * - DR13 the slow corners compress at mid, not at the drain
     - At ss_hot vcg 1.52 V and Vgs(M4) 1.02 V put mid at 0.50 V; at the 1 dB point mid falls to
       0.25 V while the drain has swung 0.38 V of 0.85 V: OP1dB 7.1 dBm, PAE 5.3 %.
     - high (op1db, pae)
     - M3 and M4 wider (22 x 80u and 22 x 200u) and vcg higher at 1.7 V from pa_cgdiv's
       two-diode foot (vcg_ps 1.594 V at ss_hot, 1.659 V at ss_cold; schematic, cgdiv_check).
       make study shows the stage compressing at its drain at ss.
     - pa_sweep ``mid_ps_rest_v``, ``mid_drv_rest_v`` (lowest step) and ``vd3_f0_v`` (the
       drain's f0 swing at compression) at ss_hot and ss_cold.

       - ``pending: re-sized sign-off run`` (pa_sweep at ss_hot and ss_cold).

   * - DR14 the load line was chosen at tt
     - The stage alone with an ideal drive gave about 12 dBm at its drain at ss_hot; 13.5 dBm out
       needs 15.6 dBm at the stage's own 1 dB point.
     - high (op1db)
     - A sizing study of the power stage alone at ss_hot, ss_cold and ff_cold over M3, M4, load
       and cascode-gate source, hv stress at ff_cold at most 3.45 V.
     - The study's table in the design notes, "Power-stage sizing study" (make study).

       - make study: 44 units of 40u (1760u), M4 100u a unit, 9 ohm: 14.18 dBm, drain efficiency
         28 %, 81 mA at ss_hot; hv 3.63 V at ff_cold (the 3.45 V target missed); chosen as
         22 x 80u and 22 x 200u.
       - ``pending: make study`` (ss_cold, and the crossing runs with the driver and networks).

   * - DR15 the cascode-gate window is empty with a plain ratio
     - M3 at ff_hot sees 2.1k - 0.37 V (1.40 V needs k <= 0.84) while mid at 0.65 V at ss needs
       k >= 0.97.
     - high (stress_lv at ff_hot, or op1db at ss)
     - pa_cgdiv: rppd strings on a foot of two diode-connected hv nmos (120u/0.45u each), Rt
       550 ohm, Rb 41 ohm, still the specification's supply-tracking rppd divider. vcg_ps
       1.674 V at tt, 1.594 ss_hot, 1.659 ss_cold, 1.700 ff_cold, 1.628 ff_hot (schematic,
       cgdiv_check).
     - pa_sweep ``vlv_max_v``, ``g3_min_v`` (M3's gate trough) and ``vcg_rf_v`` (f0 on the
       power stage's line) at ff_hot and ff_cold; the crossing runs.

       - ``pending: re-sized sign-off run`` (pa_sweep at ff_hot and ff_cold).

   * - DR16 the driver shares the compression
     - At the amplifier's 1 dB point at ss_hot the driver is 0.32 dB compressed and the power
       stage only 0.7 dB.
     - medium (op1db, a few tenths of a dB at the slow corners)
     - Driver at most 0.1 dB compressed at the amplifier's 1 dB point, or its share counted in
       the load line (0.4 dB in DR14). Re-sized driver: M1 5 units of 80u (400u), M2 5 x 200u,
       Iq 6.8 mA.
     - pa_sweep ``drv_comp_db``, ``ps_comp_db``, ``amp_comp_db`` in the window at compression.

       - ``pending: re-sized sign-off run`` (pa_sweep, five corners).

   * - DR17 no estimated wire loads
     - The leaf cells carry no wire loads, so the first extraction moves the drain, mid and gate
       capacitance by an unknown amount.
     - medium (every row moves at extraction)
     - The kit's cparasitic with its estimate beside it until a cell is drawn: pa_cgdiv carries
       them (20-150 fF a net); pa_power is drawn and extracted (C only) instead; pa_driver and
       pa_bias carry none yet. Extracted on
       the 24-unit draft: d to mid 334 fF, g to vss 277 fF (design notes, "Drawn power stage").
     - The netlists; schematic against extracted figures side by side.

       - ``pending: the wire loads of pa_driver and pa_bias`` (``make netlists``).
       - ``pending: re-sized schematic run`` against ``re-sized sign-off run``.

   * - DR18 the PAE budget misses once the straps are counted
     - 13.5 dBm at 1.7 V with 69 mA gives 18.7 %; the straps cost about a point: 17.7 %.
     - high (pae)
     - All DC at compression at most 110 mW (64.5 mA with iref), the driver at most 8 mA, straps
       at most 0.3 point. make study: 70-80 mA at ss_hot for the power stage, over the plan's
       55 mA; PAE at ss_hot estimated about 19 % (marginal).
     - pa_sweep ``idc_drv_ma``, ``idc_ps_ma`` at compression; the extracted run with the straps.

       - ``pending: re-sized sign-off run`` (pa_sweep at ss_hot and ss_cold).

   * - DR19 the least Mu is not the stability margin
     - The least Mu, 1.011 at 13-15 GHz, is 1/\|S22\| of the lossy output network; the margin a
       change erodes is in band, 1.06-1.15 from 2 to 8 GHz.
     - medium (mu: the margin is unseen)
     - Project row ``mu_band``: pa_sp ``mu_band_min``, the least Mu from 2 to 8 GHz, at least
       1.05.
     - pa_sp at every corner.

       - first cut, schematic, CI run (its S-parameters, as *Piaro — architecture*, "The first
         cut, measured", quotes them): 1.10 tt,
         1.06 ss_hot, 1.15 ss_cold, 1.11 ff_cold, 1.06 ff_hot.
       - re-sized: ``pending: re-sized sign-off run`` (pa_sp, row mu_band).

   * - DR20 a wider M4 drowns the output network
     - 6.25 times M4's width puts 9.4 pF on the drain: Lsh 0.052 nH, the output network about
       3.5 dB, the 3f0 open about 3 ohm, and 22 pF at mid shunting 4.5-5 dB of M3's current.
     - high (op1db, pae)
     - M4 priced by its drain capacitance (0.2 pF + 0.36 fF/um, measured): 2.5 um of M4 a um of
       M3 (4400u over 1760u); 3.75 um/um cost 0.3-0.5 dB more network loss (make study).
     - pa_ac ``out_loss_db``, ``out_coil_loss_db``, ``zd_f0_ohm``, ``zd_2f0_ohm``,
       ``zd_3f0_ohm`` and ``ps_drain_share_pct`` (at least 90 %).

       - ``pending: re-sized sign-off run`` (pa_ac, five corners).

   * - DR21 the longest run outgrows its budget
     - pa_sweep's time grows with the device count: 12.1 min at ff_cold with 69 instances, about
       28 min with 48 units and an extracted core, over the bench's 25 minutes.
     - high (every pa_sweep row: a run over its time gives no figures)
     - Units of 80u (22 + 2 M3 instances, fewer than the first cut's 26); pa_sweep's coarse pass
       shortened (one 50 ns step at -30 dBm, then 3 dB steps of 25 ns from -20 dBm); the
       extracted device count.
     - pa_sweep's run time per corner in the signoff log, extracted.

       - ``pending: re-sized sign-off run`` (signoff log, pa_sweep minutes a corner).

   * - R2-1 the output network's RF ground is the vdd pin
     - No on-chip bypass and an ideal supply in the benches: about 0.36 V of f0 on vdd at
       compression closes a loop back to the power-stage gate.
     - high (mu)
     - 80 pF from vdd to vss where Lsh and Ld return, plus 60 pF through 1 ohm; every bench
       feeds vdd through 0.5 nH and 0.1 ohm; project row ``vdd_rf`` (at most 0.1 V).
     - pa_sp and pa_sweep at every corner.

       - first cut, schematic, CI run: the case held (with 40 pF Mu fell to 0.88 at ff_cold);
         fixed, Mu at least 1.011 at every corner; f0 on vdd at compression 7-39 mV.
       - re-sized (more current): ``pending: re-sized sign-off run`` (mu_min, mu_band_min,
         vdd_rf_v).

   * - R2-2 C-only extraction leaves out the metal resistance
     - At 130-150 mA peak the straps' resistance costs about a point of PAE, which a C-only
       extraction never shows.
     - high (pae)
     - ``layout/pa_power.tcl`` writes the straps' resistance at 105 C as
       ``spice/pa_power_straps.spice`` (``pa_power_r``), which ``spice/piaro.spice`` places at
       pa_power's ports: g 0.268, d 0.042, vcg 0.293, vss 0.049, rg 9.3, rd 5.6 ohm (mid, inside
       the cell, 0.023 ohm, not placed). signoff/pa_power.toml rebuilds and compares it.
     - The re-sized sign-off run with ``pa_power_r``, against the same without it.

       - first cut: nothing drawn.
       - ``pending: make lvs pex`` (the straps file rebuilt);
         ``pending: re-sized sign-off run`` (pae_op1db_pct at ss_hot, with and without the
         straps).
