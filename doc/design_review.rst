===========================
Piaro design review table
===========================

Each finding of the design review (*Piaro — design review of the plan*: DR1-DR12 on the plan,
DR13-DR21 in its section "Review of the first cut", DR22-DR29 in "Review of the extracted design"
DR30-DR35 in "Review of the revised plan" and DR36-DR38 in "Review of the design in its package")
and each case of the second review of the plan
(R2-1, R2-2), and the datasheet's finding D1, with its failing case, its severity, the fix or the
reason it stands, and the test or run that answers it with its result. Severity is what the finding
costs a row of the specification: **high**, a binding row fails at some corner; **medium**, a row
loses its margin or the check cannot see it; **low**, a stretch row.

Every figure names its run and is labelled by it: schematic (the first cut), or mixed, pa_power
extracted (C only) with its straps' resistance (``pa_power_r``) and the other cells schematic with
their estimated wire loads (runs A and B, the crossing runs). A verdict (met or missed) is against
the limit named in the entry, at the corners that gave a figure.

first cut, schematic, CI run
    ``signoff run signoff/piaro.toml -j 8`` made by ``.ci/run`` on a clean clone of the first cut
    (24 + 2 M3 units of 40u, M4 150u per unit, plain-ratio divider), five corners and 30 mismatch
    samples, verdict SIGNOFF OPEN. Its figures are the table on the project's front page, section
    "Results".

re-sized sign-off run
    The final design (22 + 2 M3 units of 80u, 16 fingers of 5u; M4 200u a unit, 10 fingers of
    20u; N = 11; pa_cgdiv on a two-diode foot; the networks of ``spice/piaro.spice``: input Cin
    4.7 pF, Lin 1.4 nH, Rin 140 ohm; interstage Ld 0.56 nH, Cc 2.5 pF, Rdmp 300 ohm + Cdmp 2.8 pF,
    the driver on its own supply vddd, 3 ohm and 40 pF; Lsh 0.25 nH, L2 0.15 nH, L3 0.15 nH;
    Lm 0.55 nH, Cp 0.8 pF); extracted pa_power with ``pa_power_r``, the other cells schematic
    with wire loads; the solver's pivot tolerance 1e-20 (design notes, note 25). Its figures are
    those of run E, the CI run on a clean clone of this design: the table on the project's front
    page, section "Results", and ``signoff/pending``. The entries below quote runs A and B, made
    while the design was closed (design notes 23-27), then run E:

    run E (the design as committed, CI run)
        ``.ci/run`` on a clean clone (rc 0, 24 min 16 s): ``signoff run signoff/piaro.toml -j 8``,
        five corners, 30 mismatch samples and the planted faults, verdict SIGNOFF OPEN (stress_hv
        at ff_cold, model_op1db not built, fault ps_gate_undamped not caught: every failure on
        signoff/pending), and ``signoff run signoff/pa_power.toml -j 3`` beside it, SIGNOFF PASS.
        Figures from the run's ``spec/values.csv``, post logs and pa_ac logs.

    run F (the envelope model added, CI run)
        ``.ci/run`` on a clean clone of the commit that added the model bench and mended its
        level search (rc 0 in 25 min 34 s): the same circuit, so its transistor rows equal run
        E's; the model bench at the five corners and its planted fault model_drive_gain (caught,
        op1db_err_db 9.39-12.49 dB). Verdict SIGNOFF OPEN (stress_hv at ff_cold; fault
        ps_gate_undamped not caught); pa_power SIGNOFF PASS beside it.

    run G (the chip in its package, with the clamp; CI run)
        ``.ci/run`` on a clean clone of commit c150593 (rc 0 in 31 min 56 s): ``signoff run
        signoff/piaro.toml -j 12``, five corners, 30 mismatch samples and the planted faults, every
        bench with the package of ``spice/package.spice``, pa_power extracted with its straps,
        the other cells schematic; verdict SIGNOFF OPEN (the project's row vcg_settle, fault
        ps_gate_undamped not caught: both on signoff/pending); ``signoff run
        signoff/pa_power.toml`` beside it, SIGNOFF PASS. Figures from the run's
        ``spec/values.csv`` and post logs.

    run H (the bias on its own ground, the clamp re-set, the interstage; CI run)
        ``.ci/run`` on a clean clone of commit 8878b8a: ``signoff run signoff/piaro.toml -j 12``,
        five corners, 30 mismatch samples and the planted faults, and the project's row
        op1db_lgnd at ss_cold with every ground wire's inductance scaled 1.5; pa_power extracted
        with its straps, the other cells schematic; ``signoff run signoff/pa_power.toml`` beside
        it. Figures from the run's ``spec/values.csv`` and post logs. rc 0 in 47 min 58 s; verdict SIGNOFF OPEN (the project's row
        vcg_settle and the fault ps_gate_undamped not caught, both on signoff/pending; the ACPR
        stretch row missed at ff_cold and ff_hot); pa_power SIGNOFF PASS.

    sw1, sw2, ground-scale records
        ``signoff sim signoff/piaro.toml pa_sweep`` (and pa_sp) at the five corners, extracted, in
        the package: sw1 on a2fc5b1 with only rg's bypass moved, sw2 and the records with the
        ground wires scaled (``--at lgnd=1.5``, ``--at lgnd=2``) on the design of b5dc7b4 before
        the clamp's compensation networks. Design notes, notes 52-58.

    gnd_sp, gnd_sweep, load_ac
        ``signoff sim study/package.toml BENCH``: the sign-off's pa_sp, pa_sweep and pa_ac with the
        package's downbond counts, ground-wire scale, substrate and networks as parameters
        (extracted pa_power). Design notes, "The chip in its package".

    run A (an attempt with Rdmp 32 ohm; not the design)
        ``signoff sim signoff/piaro.toml pa_sweep pa_sp pa_ac --samples 0 -j 7 --out build/r32``,
        five corners; figures in ``build/r32/spec/{pa_sweep,pa_sp}/CORNER/post.log`` and
        ``build/r32/spec/pa_ac/CORNER/run.log``. The run was stopped (``build/r32.log``: ``exit
        143``) about 22 minutes after it began: pa_sweep at ff_hot has no result (its ``run.log``
        ends at the operating point, no window written, no ``post.log``); every other bench and
        corner ended. Run times below are from the folder's file times (the log holds no table).

    run B (Rdmp 80 ohm, partial, stopped)
        ``signoff run signoff/piaro.toml``, folder ``build/run1_r80/`` (``build/run1.log`` ends
        ``exit 143``). The design as it stands, stopped by hand when pa_sweep at ss_cold had not
        ended its coarse pass in 20 minutes (design notes 25); its pa_sweep figures at tt,
        ss_hot, ff_cold and ff_hot are the design's and stand in signoff/pending. The entries
        below quote its pa_idle (five corners and the 30 samples) and bias_loop figures.

re-sized schematic run
    The same benches with pa_power's schematic in place of its layout (DR17's side by side).

make study
    ``signoff sim study/study.toml ps_study --corner C``: the power stage alone with its drain
    network and a stepped load (schematic). ``cgdiv_study`` is the divider alone in the same file.

cgdiv_check
    ``benches/cgdiv_check.sp`` at the corner: pa_cgdiv driving the gates of pa_power and pa_driver
    (schematic).

make lvs pex (run C)
    ``signoff run signoff/pa_power.toml``: drc, lvs and pex of the drawn power stage, the rows
    ``replica_ratio`` and ``replica_ratio_mismatch`` on the extracted cell, the straps file rebuilt
    and compared, and the planted fault ``layout_replica_gate``. Run ``build/pp1``
    (``build/pp1.log``, ``build/pp1/report.json``): SIGNOFF PASS.

crossing runs
    ``make crossing`` (``signoff sim study/crossing.toml``, ``--out build/h8/x``; table in
    ``build/h8/x.md``): pa_sp, pa_idle, bias_loop, cgdiv_check and pa_power_ratio at the eight
    corners the lock does not hold; pa_power extracted, the other cells schematic. Made with
    Rdmp 80 ohm and an earlier Cp than the final 0.8 pF, so its RF figures are not the final
    design's. A study, not a sign-off.

A result written ``pending: RUN`` is answered by that run and not yet read. Run H is the design as it
stands: the entries DR1-DR35 quote the runs of their time (through run G) and were not rewritten
with run H's figures; every row's figure in run H is the table on the project's front page,
section "Results".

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
       capacitance and the trap's reactance at f0. First cut 0.326 nH (0.98 ohm); final design
       0.25 nH (0.75 ohm) for the measured drain of the wider M4 (design notes, note 23).
     - pa_sweep ``lsh_drop_v``, the mean voltage across Lsh in the window at compression.

       - first cut, schematic, CI run: 0.041 V at ss_hot, 0.084 V at tt, 0.118 V at ff_cold
         (most current).
       - re-sized, run A (extracted pa_power): 0.052 V at ss_hot, 0.060 V at ss_cold, 0.073 V at
         tt, 0.084 V at ff_cold; ff_hot no result (run stopped before its first window).
       - re-sized, run E: 0.059 V at ss_hot, 0.063 V at ss_cold, 0.077 V at tt, 0.084 V at ff_hot,
         0.085 V at ff_cold.
       - Verdict (op1db, pae): the drop is at most 85 mV, under the first cut's 118 mV; op1db and
         pae met at the five corners (run E).

   * - DR2 retuning the traps detunes them
     - Moving C2 by 20 % raises \|Z(2f0)\| from 3 to 15 ohm and HD2 by about 14 dB (-38 to
       -24 dBc); a series 3f0 tank cannot hide M4's drain capacitance, so the drain is no open.
     - high (hd2)
     - C2 and C3 on their formulas (``spice/networks.spice``); L2 chosen so that the trap,
       inductive at 3f0, resonates the drain with Lsh at 3f0. First cut from a measured 1.5 pF
       drain; final design Lsh 0.25 nH and L2 0.15 nH, L3 0.15 nH, for the measured drain (design
       notes, note 23): by the formulas of ``spice/networks.spice`` they tune about 1.95 pF at the
       drain. Project row ``z2f0`` (at most 3 ohm).
     - pa_ac ``zd_f0_ohm``, ``zd_2f0_ohm``, ``zd_3f0_ohm`` with M4 in place, every corner.

       - first cut, schematic, CI run: f0 / 2f0 / 3f0 = tt 10.2 / 0.63 / 18.3 ohm; ss_hot and
         ff_hot (wcs) 9.1-9.2 / 1.27 / 18.3-18.5 ohm; ss_cold and ff_cold (bcs) 11.7-11.9 / 1.37 /
         16.5-16.6 ohm. Row z2f0 met at every corner; the coils' Q of 10 bounds the 3f0 open near
         20 ohm.
       - re-sized, run A (extracted pa_power), f0 / 2f0 / 3f0: tt 13.31 / 0.50 / 26.93 ohm;
         ss_hot 12.18 / 1.01 / 19.36 ohm; ss_cold 14.40 / 1.05 / 28.29 ohm; ff_cold 14.49 / 1.06 /
         28.05 ohm; ff_hot 12.28 / 1.00 / 22.12 ohm.
       - re-sized, run E, f0 / 2f0 / 3f0: tt 12.86 / 0.50 / 27.23 ohm; ss_hot 11.68 / 1.01 / 19.51
         ohm; ss_cold 14.17 / 1.05 / 28.51 ohm; ff_cold 14.34 / 1.06 / 28.17 ohm; ff_hot 11.76 /
         1.00 / 22.33 ohm. hd2 -45.20 dBc (ss_hot) to -54.85 dBc (tt).
       - Verdict (z2f0, at most 3 ohm): met at the five corners (at most 1.06 ohm, ff_cold). hd2 (at
         most -30 dBc): met at the five corners (run E).

   * - DR3 a 16 ohm load misses OP1dB at ss_hot
     - At 1.7 V the cascode's knee is about 0.6 V: 14.9 dBm saturated at the drain, about
       12.9 dBm at 1 dB compression after 1 dB of network.
     - high (op1db)
     - Drain load 10-12 ohm in the plan; first cut about 11 ohm; the sizing study (DR14) about
       9 ohm. Final design: the output L-match retuned (Lm 0.55 nH, Cp 0.8 pF) to a load line of
       10-11 ohm (design notes, note 23).
     - pa_sweep ``op1db_dbm`` at ss_hot.

       - first cut, schematic, CI run: missed, 7.13 dBm at ss_hot (10.83 dBm at ss_cold); the
         stage compressed at mid, not at the drain (DR13).
       - re-sized, make study at ss_hot (power stage alone): 14.18 dBm after the output network
         at the stage's own 1 dB point.
       - re-sized, run A (extracted pa_power): 13.49 dBm at ss_hot, 16.11 dBm at ss_cold (tt
         17.31, ff_cold 18.92 dBm; ff_hot no result).
       - re-sized, run E: 14.52 dBm at ss_hot, 16.35 dBm at ss_cold (tt 17.57, ff_cold 19.04, ff_hot
         17.95 dBm).
       - Verdict (op1db, at least 13 dBm): met at the five corners, 1.52 dB of margin at ss_hot (run
         E).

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
       - re-sized, run A (extracted pa_power): 4.006 V at ff_cold, M4 drain to bulk
         (``xdut.xps.xcore.xm4``; the driver's M2 3.41 V); ff_hot no result (run stopped before its
         first window). Other corners: tt 3.307 V, ss_cold 2.977 V, ss_hot 2.591 V.
       - re-sized, run E: 4.051 V at ff_cold, 3.514 V at ff_hot; tt 3.379 V, ss_cold 3.038 V, ss_hot
         2.684 V.
       - Verdict (stress_hv, at most 3.6 V): **missed** at ff_cold (4.051 V, 0.45 V over; three
         attempts in the design notes, "Closing the corners"; on signoff/pending); met at the other
         four corners, ff_hot with 0.09 V of margin (run E).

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
       - re-sized, run B (pa_idle at tt, 30 samples; extracted pa_power; DC, Rdmp carries none):
         29.22-30.95 mA, mean 29.99 mA, sigma 0.41 mA (1.36 %), 3 sigma 4.1 % (target 10 %).
         At the five corners (no mismatch) 29.66 (ss_cold) to 30.35 mA (ff_hot).
       - make lvs pex, run C (extracted cell): replica_ratio 11.00 at the five corners (10.67 to
         11.33); replica_ratio_mismatch, 30 samples at tt, mean - 3 sigma 10.518, mean + 3 sigma
         11.476 (10.45 to 11.55).
       - re-sized, run E (pa_idle, 30 samples at tt and the five corners): the same figures as run B
         (29.22-30.95 mA; 29.66-30.35 mA at the corners).
       - Verdict: iq_ps_mismatch (25.5 to 34.5 mA) met; iq_ps met at the five corners; replica_ratio
         and replica_ratio_mismatch met (run E, and its pa_power run: SIGNOFF PASS).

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
       - re-sized, run A (extracted pa_power): 117 instances scanned a corner (29 sg13_lv_nmos,
         32 sg13_hv_nmos, 9 sg13_hv_pmos, 8 rppd, 18 cap_cmim, 21 cparasitic); the lv devices
         are M1 (5), M3 (22) and the replica CS (2) only. Largest lv figure (``vlv_max_v``): tt
         1.018 V (M1 drain to source), ss_hot 0.907 V (M1 gate to source), ss_cold 0.989 V (M3 gate
         to source), ff_cold 1.146 V (M3 drain to gate); ff_hot no result.
       - re-sized, run E: largest lv figure (``vlv_max_v``) 0.995 V ss_hot, 1.031 V ss_cold, 1.067 V
         tt, 1.160 V ff_cold, 1.274 V ff_hot.
       - Verdict (stress_lv, at most 1.5 V): met at the five corners, 0.23 V of margin at ff_hot
         (run E).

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
       - re-sized, run B (pa_idle, five corners; DC): idd_off_ua at most 0.150 uA (ff_hot; the
         others under 0.009 uA); the largest lv voltage 2.66 mV (ss_hot); hv devices at most the
         supply (1.7-2.1 V).
       - ``pending: cgdiv_check`` (vnode_off_mv, five corners): not in runs A-C.
       - re-sized, run E (pa_idle, five corners): idd_off_ua at most 0.150 uA (ff_hot),
         ``voff_lv_max_v`` at most 2.66 mV (ss_hot), ``voff_hv_max_v`` the supply.
       - Verdict: no limit is named (no row of the lock); the figures match the first cut's;
         cgdiv_check's vnode_off_mv not in run E (not a bench of the sign-off).

   * - DR8 corners miss lv stress and the passive spread
     - lv stress peaks with ff at 105 C, which was no corner; passives moved with the
       transistors, so a network tuned with wcs caps at ss never met bcs caps.
     - high (stress_lv)
     - Five corners in the lock: ff_hot added, passives crossed (ss_hot and ff_hot wcs, ss_cold
       and ff_cold bcs).
     - Every bench at the lock's five corners.

       - first cut, schematic, CI run: every bench ran at the five corners.
       - re-sized: the same corners (``signoff/piaro.toml`` includes the lock; the studies
         include it too). Run A: pa_sp and pa_ac at the five corners; pa_sweep at four, ff_hot
         with no result (run stopped). Run B: pa_idle and bias_loop at the five corners.
       - re-sized, run E: every bench of ``signoff/piaro.toml`` at the five corners, pa_sweep too.
       - Verdict: met; every bench gave its figures at every corner (run E).

   * - DR9 nothing sees the replica loop
     - A loop that oscillates at MHz still reads 30 mA at an operating point; pa_sweep's short
       windows sample it at random; power-up from en low is never run.
     - medium (iq_ps; gain and pae jitter)
     - pa_idle starts with en low, steps it high and idles 2.2 us; bias_loop prints the loop's
       phase margin (project row ``bias_pm``, at least 45 deg).
     - pa_idle ``rg_pp_mv``; bias_loop ``bias_pm_deg``.

       - first cut, schematic, CI run: rg_pp_mv below 1e-9 mV at every corner; bias_pm_deg
         79.7-80.5 deg, UGF 68-109 MHz.
       - re-sized (N = 11, the new replica's load on rg), run B (five corners; pa_idle DC,
         bias_loop not re-run with Rdmp 32 ohm): rg_pp_mv at most 2.4e-9 mV (ss_cold), and at
         most 4.6e-10 mV over the 30 samples; bias_pm_deg 77.1 (ff_cold) to 78.0 deg (ss_hot),
         UGF 85.5 (ss_hot) to 133.1 MHz (ff_cold).
       - Crossing runs (Rdmp 80 ohm, an earlier Cp): bias_pm_deg 76.2-79.1 deg, iq_ps
         29.66-30.35 mA at the eight crossings.
       - re-sized, run E: bias_pm_deg 77.11 (ff_cold) to 78.05 deg (ss_hot); rg_pp_mv at most 2.5e-9
         mV (ss_cold).
       - Verdict (bias_pm, at least 45 deg): met at the five corners (run E) and the eight
         crossings.

   * - DR10 a series LC cannot match the gate
     - M1 presents about 0.3 pF with 3-5 ohm of real part: a series LC gives S11 about -5 dB.
     - low (s11, stretch)
     - match_in: high-pass L-section (series Cin 4.7 pF, shunt Lin 1.4 nH) with a 160 ohm shunt
       Rin at the gate, both to an AC ground (design notes, note 23); Rin 140 ohm since the
       damping rose to 300 ohm (design notes, "Closing the corners").
     - pa_sp ``s11_db`` at every corner.

       - first cut, schematic, CI run: -11.9 dB (ff_cold) to -13.2 dB (ss_hot).
       - re-sized (M1 400u), run A (extracted pa_power): -10.61 dB (ff_cold), -11.21 dB
         (ss_cold), -12.17 dB (tt), -13.14 dB (ff_hot), -13.60 dB (ss_hot).
       - Crossing runs (Rdmp 80 ohm, an earlier Cp): -9.88 dB at ff_cold_1v7, -10.36 to
         -13.04 dB at the other seven.
       - re-sized, run E (Rin 140 ohm, Rdmp 300 ohm): -10.63 dB (ff_cold), -11.30 dB (ss_cold),
         -12.28 dB (tt), -13.59 dB (ff_hot), -14.23 dB (ss_hot).
       - Verdict (s11, stretch, at most -10 dB): met at the five corners, 0.63 dB of margin at
         ff_cold (run E); missed at the crossing ff_cold_1v7 with the earlier network, not re-run.

   * - DR11 networks cost more gain than budgeted
     - With Q = 10 coils the networks cost 3.5-4 dB, leaving S21 about 16.3 dB at ss_hot.
     - medium (gain at ss_hot)
     - At least 22 dB of active gain; the gain split per stage in the design notes.
     - pa_sp ``s21_db`` at ss_hot; pa_ac's gain split.

       - first cut, schematic, CI run: 17.43 dB at ss_hot (the plan's 18 dB target missed);
         split in the design notes, "Gain split per stage".
       - re-sized, run A (extracted pa_power), pa_sp ``s21_db``: 15.71 dB at ss_hot; 16.46 ff_hot,
         19.57 tt, 21.78 ss_cold, 22.23 dB ff_cold. pa_ac at ss_hot: input match 5.93 dB of loss,
         driver 14.80 dB, interstage 6.36 dB of loss, power stage 15.34 dB, output network
         1.94 dB of loss (``s21_ac_db`` 15.71 dB); active gain 30.1 dB, networks 14.2 dB. At tt:
         6.91, 18.06, 7.05, 17.71, 1.97 dB.
       - Crossing runs (Rdmp 80 ohm, an earlier Cp): 17.46 (ff_hot_1v7) to 23.09 dB.
       - re-sized, run E, pa_sp ``s21_db``: 18.59 dB at ss_hot; 19.39 ff_hot, 22.10 tt, 23.74
         ss_cold, 24.22 dB ff_cold. pa_ac at ss_hot: input match 6.52 dB of loss, driver 16.31 dB,
         interstage 4.43 dB of loss, power stage 15.34 dB, output network 1.94 dB of loss
         (``s21_ac_db`` 18.59 dB).
       - Verdict (gain, at least 16 dB): met at the five corners, 2.59 dB of margin at ss_hot (run
         E). The networks cost 12.9 dB at ss_hot, over the plan's 3.5-4 dB; the active gain of 31.7
         dB carries it.

   * - DR12 a power step does not settle in time
     - Bias nodes of 100-150 ns shift with each RF step; with 0.5 us a step, 25 steps exceed
       30 minutes a corner.
     - medium (pa_sweep's run time; an unsettled step moves gain and PAE)
     - Bias and vcg time constants at most 20 ns. Final bench (195 ns): a coarse pass (15 ns at
       -30 dBm, then 8 steps of 3 dB and 5 ns that only locate compression) and a fine pass
       restarted from the operating point (11 steps of 0.5 dB, 30 ns for the first, 11 ns for
       the others), each step's two windows compared. Re-sized divider: current spent for settling (design notes,
       "Cascode-gate divider").
     - pa_sweep ``settle_db_max`` and ``coarse_settle_db_max``; its run time in the signoff log;
       cgdiv_check ``rc_ps_ns``, ``rc_drv_ns``.

       - first cut, schematic, CI run: two windows of each fine step within 0.0016 dB; the
         power stage's vcg line 19.1 ns (cgdiv_check at tt); 9.3 (ss_hot) to 12.1 min (ff_cold)
         a corner.
       - re-sized, cgdiv_check at the five corners: tau at most 19.7 ns.
       - re-sized, run A (extracted pa_power): settle_db_max 0.0254 dB (ss_cold), 0.0260 dB
         (ff_cold), 0.0265 dB (ss_hot), 0.0290 dB (tt); ff_hot no result. The 195 ns deck prints
         no ``coarse_settle_db_max`` (its coarse steps only locate compression). Minutes a corner
         (seven jobs in parallel, from the folder's file times): ss_hot 14.2, ss_cold 16.2, tt
         18.1, ff_cold 21.7; ff_hot had not ended its first window when the run was stopped after
         about 22 minutes.
       - re-sized, run E (170 ns: 7 coarse steps, 9 fine steps of 11.25 ns): settle_db_max 0.018
         (tt) to 0.022 dB (ss_cold).
       - model bench, run F: its own steps, not pa_sweep's (benches share no results): 21 cycles at
         -30 dBm, then 10 steps of 1.5 dB and 15 cycles (35.6 ns); each step's last 8 cycles are
         measured. Its transistors' OP1dB reads 0.2-0.4 dB under pa_sweep's (the steps are faster
         than the bias); its AM-PM agrees with pa_sweep's settled windows within 1.2 deg at tt
         (design notes, note 28).
       - Verdict: the fine steps settle to 0.022 dB (within DR12's 0.05 dB); tau at most 19.7 ns met
         (cgdiv_check); run time see DR21.

   * - DR13 the slow corners compress at mid, not at the drain
     - At ss_hot vcg 1.52 V and Vgs(M4) 1.02 V put mid at 0.50 V; at the 1 dB point mid falls to
       0.25 V while the drain has swung 0.38 V of 0.85 V: OP1dB 7.1 dBm, PAE 5.3 %.
     - high (op1db, pae)
     - M3 and M4 wider (22 x 80u and 22 x 200u) and vcg higher at 1.7 V from pa_cgdiv's
       two-diode foot (vcg_ps 1.594 V at ss_hot, 1.659 V at ss_cold; schematic, cgdiv_check).
       make study shows the stage compressing at its drain at ss.
     - pa_sweep ``mid_ps_rest_v``, ``mid_drv_rest_v`` (lowest step) and ``vd3_f0_v`` (the
       drain's f0 swing at compression) at ss_hot and ss_cold.

       - re-sized, run A (extracted pa_power): ``mid_ps_rest_v`` 0.581 V at ss_hot, 0.614 V at
         ss_cold (0.50 V in the first cut); ``mid_drv_rest_v`` 0.583 / 0.619 V; ``vd3_f0_v`` 0.975 V
         at ss_hot, 1.436 V at ss_cold; op1db 13.49 / 16.11 dBm, pae 15.17 / 25.29 %.
       - re-sized, run E: ``mid_ps_rest_v`` 0.581 V at ss_hot, 0.614 V at ss_cold;
         ``mid_drv_rest_v`` 0.583 / 0.619 V; ``vd3_f0_v`` 1.110 V at ss_hot, 1.488 V at ss_cold;
         op1db 14.52 / 16.35 dBm, pae 18.25 / 26.54 %.
       - Verdict: op1db and pae met at both (run E); pae at ss_hot with 0.25 point of margin.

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
       - ``pending: make study`` (ss_cold): not in runs A-C.
       - Crossing runs (Rdmp 80 ohm, an earlier Cp; small-signal and DC benches only): gain,
         mu, mu_band, iq_ps, bias_pm and replica_ratio met at the eight crossings; s11 -9.88 dB at
         ff_cold_1v7 (stretch, missed); vcg_ps leaves DR15's window (1.454 to 1.882 V). pa_sweep
         did not run at the crossings.
       - Verdict: the study's hv target (3.45 V at ff_cold) is missed by the design as well: run E
         reads 4.051 V (DR4); op1db met at every corner (DR3).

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

       - re-sized, run A (extracted pa_power), ff_cold: ``vlv_max_v`` 1.146 V, ``g3_min_v``
         -0.082 V, ``vcg_rf_v`` 0.196 V; ff_hot no result (run stopped before its first window).
       - Crossing runs (Rdmp 80 ohm, an earlier Cp): vcg_ps 1.454 V (ff_hot_1v7), 1.531 V
         (ff_cold_1v7), 1.807 V (ss_hot_2v1), 1.882 V (ss_cold_2v1), outside the window of about
         1.58 to 1.72 V; pa_sweep was not run there.
       - re-sized, run E: ff_hot ``vlv_max_v`` 1.274 V, ``g3_min_v`` -0.283 V, ``vcg_rf_v`` 0.161 V;
         ff_cold 1.160 V, -0.101 V, 0.200 V.
       - Verdict (stress_lv, at most 1.5 V): met at ff_hot and ff_cold (run E); the crossed corners'
         headroom and stress not answered (pa_sweep not run there).

   * - DR16 the driver shares the compression
     - At the amplifier's 1 dB point at ss_hot the driver is 0.32 dB compressed and the power
       stage only 0.7 dB.
     - medium (op1db, a few tenths of a dB at the slow corners)
     - Driver at most 0.1 dB compressed at the amplifier's 1 dB point, or its share counted in
       the load line (0.4 dB in DR14). Re-sized driver: M1 5 units of 80u (400u), M2 5 x 200u,
       Iq 6.8 mA.
     - pa_sweep ``drv_comp_db``, ``ps_comp_db``, ``amp_comp_db`` in the window at compression.

       - re-sized, run A (extracted pa_power), drv / ps / amp compression in dB: tt 0.28 / 1.35 /
         1.12; ss_hot 0.83 / 0.79 / 1.05; ss_cold 0.12 / 1.44 / 1.07; ff_cold -0.18 / 1.80 / 1.21;
         ff_hot no result.
       - re-sized, run E, drv / ps / amp compression in dB: tt -0.21 / 2.11 / 1.37; ss_hot 0.21 /
         1.70 / 1.31; ss_cold -0.16 / 2.01 / 1.26; ff_cold -0.56 / 2.20 / 1.14; ff_hot 0.08 / 1.78 /
         1.27.
       - Verdict (driver at most 0.1 dB, or 0.4 dB counted in the load line): met at tt, ss_cold,
         ff_cold and ff_hot; at ss_hot 0.21 dB, over 0.1 and within the 0.4 dB counted (run E). The
         driver's Iq, run B (pa_idle, DC): 6.86 (ss_hot, ss_cold) to 7.00 mA (ff_cold).

   * - DR17 no estimated wire loads
     - The leaf cells carry no wire loads, so the first extraction moves the drain, mid and gate
       capacitance by an unknown amount.
     - medium (every row moves at extraction)
     - The kit's cparasitic with its estimate beside it until a cell is drawn: pa_cgdiv carries
       them (20-150 fF a net); pa_power is drawn and extracted (C only) instead; pa_driver and
       pa_bias carry them now (design notes, "Wire loads (DR17)"). Extracted on
       the 24-unit draft: d to mid 334 fF, g to vss 277 fF (design notes, "Drawn power stage").
     - The netlists; schematic against extracted figures side by side.

       - run A's netlists: 21 cparasitic loads, 8 on pa_driver, 8 on pa_bias, 5 on pa_cgdiv
         (pa_sweep's scan).
       - ``pending: re-sized schematic run`` against ``re-sized sign-off run``: no schematic
         run of the final design among runs A-C.
       - Verdict: the wire loads are in place; the side by side is not answered.

   * - DR18 the PAE budget misses once the straps are counted
     - 13.5 dBm at 1.7 V with 69 mA gives 18.7 %; the straps cost about a point: 17.7 %.
     - high (pae)
     - All DC at compression at most 110 mW (64.5 mA with iref), the driver at most 8 mA, straps
       at most 0.3 point. make study: 70-80 mA at ss_hot for the power stage, over the plan's
       55 mA; PAE at ss_hot estimated about 19 % (marginal).
     - pa_sweep ``idc_drv_ma``, ``idc_ps_ma`` at compression; the extracted run with the straps.

       - re-sized, run A (extracted pa_power, with ``pa_power_r``): ss_hot ``idc_drv_ma`` 13.73,
         ``idc_ps_ma`` 66.88 (80.6 mA, 137 mW at 1.7 V without the bias cell and divider), PAE
         15.17 %; ss_cold 13.11 and 78.56 mA (91.7 mA, 156 mW), PAE 25.29 %. tt 16.78 and 95.41 mA,
         PAE 24.27 %; ff_cold 17.80 and 109.54 mA, PAE 28.32 %; ff_hot no result.
       - re-sized, run E: ``idc_drv_ma`` / ``idc_ps_ma`` at compression 11.96 / 76.00 mA at ss_hot
         (PAE 18.25 %), 11.56 / 82.20 ss_cold (26.54 %), 13.85 / 100.42 tt (25.77 %), 14.63 / 111.65
         ff_cold (29.37 %), 15.76 / 108.43 ff_hot (23.03 %).
       - Verdict: pae (at least 18 %) met at the five corners (run E), 0.25 point of margin at
         ss_hot; the driver's 8 mA **missed** at every corner (11.6-15.8 mA, its tank's, design
         notes, "Closing the corners") and the 110 mW budget missed at ss_hot (88 mA with the power
         stage, about 150 mW at 1.7 V).
       - Quiescent, run B (pa_idle, DC): ``pdc_q_mw`` 76.97 mW at tt; row pdc_quiescent (at most
         110 mW) met.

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
       - re-sized, run A (extracted pa_power): mu_band_min 1.138 ss_hot, 1.139 ff_hot (at
         8 GHz), 1.187 ss_cold, 1.187 ff_cold (at 2 GHz), 1.188 tt (8 GHz); mu_min 1.019-1.022 at
         12.6-15 GHz.
       - Crossing runs (Rdmp 80 ohm, an earlier Cp): mu_band_min 1.081-1.167, mu_min 1.014-1.016.
       - re-sized, run E: mu_band_min 1.138 (ss_hot) to 1.189 (tt); mu_min 1.019 (ff_hot) to 1.022
         (ss_cold).
       - Verdict (mu_band, at least 1.05; mu, at least 1): met at the five corners (run E) and the
         eight crossings. Mu does not depend on the damping (design notes, note 25), so the planted
         fault that takes it out is caught by no row (R2-1).

   * - DR20 a wider M4 drowns the output network
     - 6.25 times M4's width puts 9.4 pF on the drain: Lsh 0.052 nH, the output network about
       3.5 dB, the 3f0 open about 3 ohm, and 22 pF at mid shunting 4.5-5 dB of M3's current.
     - high (op1db, pae)
     - M4 priced by its drain capacitance (0.2 pF + 0.36 fF/um, measured): 2.5 um of M4 a um of
       M3 (4400u over 1760u); 3.75 um/um cost 0.3-0.5 dB more network loss (make study).
     - pa_ac ``out_loss_db``, ``out_coil_loss_db``, ``zd_f0_ohm``, ``zd_2f0_ohm``,
       ``zd_3f0_ohm`` and ``ps_drain_share_pct`` (at least 90 %).

       - re-sized, run A (extracted pa_power): ``out_loss_db`` 1.94 (ss_hot, ff_hot) to 2.03 dB
         (ff_cold), of it ``out_coil_loss_db`` 1.77-1.80 dB; drain impedances in DR2;
         ``ps_drain_share_pct`` 86.1 % ss_hot, 88.9 % ff_hot, 102.9 % tt, 117.9 % ss_cold,
         119.6 % ff_cold (a share over 100 % is not explained by this run).
       - re-sized, run E: ``out_loss_db`` 1.94 (ss_hot, ff_hot) to 2.02 dB (ss_cold, ff_cold), of it
         ``out_coil_loss_db`` 1.77-1.80 dB; ``ps_drain_share_pct`` 86.1 % ss_hot, 88.9 % ff_hot,
         102.9 % tt, 117.9 % ss_cold, 119.6 % ff_cold.
       - Verdict (ps_drain_share_pct, at least 90 %): **missed** at ss_hot (86.1 %) and ff_hot (88.9
         %); read as met at tt, ss_cold and ff_cold, where the figure over 100 % still needs its
         cause (run E, as run A).

   * - DR21 the longest run outgrows its budget
     - pa_sweep's time grows with the device count: 12.1 min at ff_cold with 69 instances, about
       28 min with 48 units and an extracted core, over the bench's 25 minutes.
     - high (every pa_sweep row: a run over its time gives no figures)
     - Units of 80u (22 + 2 M3 instances, fewer than the first cut's 26); M4's fingers 20u
       instead of 10u (711 PSP instances in the extraction instead of 971, design notes, note 26);
       pa_sweep 195 ns in all (DR12: a coarse locating pass of 5 ns steps, then 11 fine steps of
       0.5 dB).
     - pa_sweep's run time per corner in the signoff log, extracted.

       - re-sized, run A (extracted pa_power; seven jobs in parallel; from the folder's file
         times, since ``build/r32.log`` holds only ``exit 143``): ss_hot 14.2, ss_cold 16.2, tt
         18.1, ff_cold 21.7 min; ff_hot had not written its first window (15 ns) when the run was
         stopped after about 22 minutes.
       - re-sized, run E (170 ns a corner; eight jobs on eight cores, from the folders' file times):
         ss_hot 15, ss_cold 17, ff_hot 18, tt 19, ff_cold 22 minutes. With one other run on the
         machine: ss_hot 14.4, ff_hot 16.5 minutes. The slow-down that had pa_sweep at ss_cold (and
         ff_hot in run A) miss its 25 minutes was the solver's re-ordering at every step, mended by
         pivtol (design notes, note 25).
       - model bench, run F: about 3 minutes a corner (file times of its run folders, eight jobs on
         eight cores), within the issue's 5 minutes.
       - Verdict (the bench's 25 minutes): met at the five corners (runs E and F). DR21's 15 minutes
         on one core: met at ss_hot (14.4 minutes beside one other run); under CI's eight jobs 15-22
         minutes a corner in run E and 12.0 (ss_hot) to 16.5 minutes (ff_cold) in run F (file
         times); not timed alone on an idle machine. .ci/run 24 min 16 s (run E) and 25 min 34 s
         with the model bench and its fault (run F), under the issue's 30.

   * - R2-1 the output network's RF ground is the vdd pin
     - No on-chip bypass and an ideal supply in the benches: about 0.36 V of f0 on vdd at
       compression closes a loop back to the power-stage gate.
     - high (mu)
     - 80 pF from vdd to vss where Lsh returns, plus 60 pF through 1 ohm; the driver's coil Ld
       on its own supply vddd, 3 ohm from vdd with 40 pF (design notes, note 24); every bench
       feeds vdd through 0.5 nH and 0.1 ohm; project row ``vdd_rf`` (at most 0.1 V).
     - pa_sp and pa_sweep at every corner.

       - first cut, schematic, CI run: the case held (with 40 pF Mu fell to 0.88 at ff_cold);
         fixed, Mu at least 1.011 at every corner; f0 on vdd at compression 7-39 mV.
       - re-sized (more current), run A (extracted pa_power): mu_min 1.019 (ff_hot) to 1.022
         (ss_cold, ff_cold); mu_band_min at least 1.138; vdd_rf_v 36 mV ss_hot, 63 mV ss_cold,
         64 mV tt, 87 mV ff_cold; ff_hot no result.
       - Planted faults (``signoff/piaro.toml``; not run in runs A-C, figures from design notes,
         note 24): driver_supply_on_rail is caught by mu at ff_cold (Mu 0.991 with Rdmp 32 ohm);
         ps_gate_undamped is not caught: Mu stays at least 1.014 without Rdmp (the transient's
         slow-down then read as ringing was the solver's, note 25).
       - re-sized, run E: mu_min 1.019-1.022, mu_band_min at least 1.138; vdd_rf_v 41 mV ss_hot, 61
         mV ff_hot, 65 mV ss_cold, 66 mV tt, 88 mV ff_cold. Planted faults: driver_supply_on_rail
         caught by mu (Mu 0.743 at ff_cold, 0.953 at tt); ps_gate_undamped not caught (Mu
         1.019-1.022 without Rdmp, as with it), on signoff/pending as a listed miss.
       - Verdict: mu, mu_band and vdd_rf (at most 0.1 V) met at the five corners (run E).

   * - R2-2 C-only extraction leaves out the metal resistance
     - At 130-150 mA peak the straps' resistance costs about a point of PAE, which a C-only
       extraction never shows.
     - high (pae)
     - ``layout/pa_power.tcl`` writes the straps' resistance at 105 C as
       ``spice/pa_power_straps.spice`` (``pa_power_r``), which ``spice/piaro.spice`` places at
       pa_power's ports: g 0.157, d 0.020, vcg 0.158, vss 0.035, rg 5.03, rd 3.09 ohm (mid,
       inside the cell, 0.026 ohm, not placed). signoff/pa_power.toml rebuilds and compares it.
     - The re-sized sign-off run with ``pa_power_r``, against the same without it.

       - first cut: nothing drawn.
       - make lvs pex, run C: drc no violation; lvs 26 devices and 6 ports match; pex 1845 fF
         of wiring (C only, 0 resistors); the straps file rebuilt equals
         ``spice/pa_power_straps.spice``; the planted fault layout_replica_gate caught by lvs;
         SIGNOFF PASS.
       - re-sized, run A (extracted pa_power with the straps): pae_op1db_pct 15.17 % at ss_hot.
         ``pending: re-sized sign-off run without the straps``: none among runs A-C, so the
         straps' cost is not measured.
       - re-sized, run E (extracted pa_power with the straps): pae_op1db_pct 18.25 % at ss_hot;
         the pa_power run beside it SIGNOFF PASS (the straps file rebuilt and equal).
       - Verdict: the straps file met (rebuilt and equal); pae with the straps met at the five
         corners (run E, DR18); the with-and-without comparison not answered.

   * - DR22 stable only on an ideal ground
     - With vss through 100 pH to the board, pa_sp at ff_cold gave Mu 0.63 at 4.8 GHz; with 500 pH
       the amplifier oscillated. One vss carried the input match, both stages and the load's
       return.
     - high (mu)
     - The package in every bench (``spice/package.spice``: bond wires 0.5 nH and 0.1 ohm a pad,
       downbonds 0.3 nH and 0.05 ohm, 4 on vss and 8 on vss_ps, to the paddle); the grounds split
       at the driver's cascode drain; the power stage's cascode-gate bypass on vss_ps, which on vss
       gave Mu -0.85 at ff_cold (design notes, note 37).
     - pa_sp in the package at the five corners, and gnd_sp (``study/package.toml``) with every
       ground wire's inductance doubled.

       - run G: mu_min 1.012 (ss_cold, ff_cold) to 1.017 (ss_hot, ff_hot), at 0.5 GHz;
         mu_band_min 1.133 (ff_cold) to 1.188; S21 18.77-24.58 dB.
       - doubled ground wires (gnd_sp, lgnd 2): mu_min at least 1.0117 (ss_cold), mu_band_min at
         least 1.134; S21 1.0-1.6 dB lower, S11 -7.58 dB at ff_cold (design notes, note 38).
       - Verdict (mu at least 1, mu_band at least 1.05): met at the five corners in the package (run G), and with the ground wires
         doubled (least 1.0117).

   * - DR23 the hv stress at 2.1 V needs a current limit that tracks the devices
     - At ff_cold the drain rested at 2.00 V and swung 2.01 V at f0: M4's drain peaked at 4.05 V,
       with vcg_ps at 1.70 V from the two-diode foot, highest exactly at ff_cold.
     - high (stress_hv)
     - pa_cgdiv's power-stage line: a string at 0.965 vdd with a one-sided clamp whose threshold is
       a replica of M4 at 1.5 times its peak current per square on a triode knee, fed a copy of the reference
       ahead of the trim legs (vcg_ps 1.401 V at ff_cold, 1.650 V at ff_hot and tt, idle at the 1.7 V
       corners, 1.64 V). The study in the package (``make study``) and the forced-line runs
       (gnd_sweep) set the window (design notes, note 44).
     - pa_sweep ``vhv_max_v`` at the five corners, extracted; pa_sweep at ff_cold at trim codes
       000 and 111; the crossings.

       - run G: vhv_max_v 3.147 V tt, 2.694 ss_hot, 2.700 ss_cold, 3.318 ff_cold, 3.518
         ff_hot; PAE 19.05-24.07 %; lv stress at most 1.150 V.
       - trim codes at ff_cold: code 000 hv 3.490 V, PAE 24.62 %, OP1dB 15.97 dBm; code 111 hv
         3.233 V, PAE 18.19 %, OP1dB 14.39 dBm (``signoff sim signoff/piaro.toml pa_sweep --corner
         ff_cold --at code=0,7`` on c150593): hv met at both ends, over the 3.45 V target at 000.
       - Verdict (stress_hv, at most 3.6 V): met at the five corners (run G); 3.318 V at ff_cold against the 3.45 V
         target.

   * - DR24 the 3f0 open is not an open
     - |Zd(3f0)| read 19.5-28 ohm; V3 0.52 V against 2.01 V of f0 at ff_cold, at a phase that
       adds to the peak.
     - medium (stress_hv margin)
     - pa_sweep prints V3/V1 and its phase at compression (``v3v1``, ``v3v1_deg``), pa_ac
       |Zd(3f0)| and its angle. The termination was retuned for PAE in the package (Lsh 0.33 nH,
       L2 0.3 nH), which leaves the 3f0 voltage small (design notes, notes 40, 41).
     - pa_sweep and pa_ac at the five corners.

       - run G: V3/V1 0.066 at 120 degrees (tt), 0.050 at 123 (ss_hot), 0.041 at 93
         (ss_cold), 0.038 at 34 (ff_cold), 0.078 at 132 (ff_hot); |Zd(3f0)| 10.5, 8.9, 11.4, 13.1,
         9.6 ohm at -71, -73, -70, -69, -72 degrees.
       - Verdict (DR32's target, V3/V1 0.1-0.3 within 30 degrees of 180): **missed**; the hv row
         is held by the clamp instead (DR23).

   * - DR25 ideal resistors between the blocks
     - Rin, Rdmp, the driver's supply resistor and the bypass damping were ideal SPICE resistors.
     - medium (every row's corner spread)
     - The kit's rppd (Rin 140 ohm, Rdmp 300 ohm) and rsil (3 ohm, 1 ohm) through the wrappers
       rpoly and rsilr of ``spice/networks.spice``, with the res corner.
     - pa_sp and pa_sweep at the five corners (run G), every row as in the Results table.

       - Verdict: no ideal resistor stands between the blocks (the substrate estimate RSUB and
         the package's wires are models of what is not on the chip's netlist).

   * - DR26 the model cannot expand
     - At ff_hot the transistors' gain rises 1.44 dB before it compresses; the Rapp fit stays
       flat, and its ACPR is optimistic.
     - low (acpr, stretch)
     - Not built yet: an AM-AM form that expands, steps from -30 to -12 dBm, the worst ACPR over
       seeds (the envelope model's next revision).
     - The model bench at the five corners: not yet run on such a model.

   * - DR27 the model is fitted to steps faster than the bias
     - 3.1 ns steps against 20 ns bias time constants.
     - low (model_op1db, acpr)
     - Not built yet: settled steps or a bias state in the model.
     - The model bench: not yet run.

   * - DR28 power-up is never stress-scanned
     - The en edge and the vdd ramp pass no stress scan.
     - medium (stress_lv, stress_hv at start-up)
     - Partly: cgdiv_check scans M3's and M1's gate-to-drain and the replica's from en's edge to
       1.2 us (row startup_lv); the vdd ramp bench is not built yet.
     - cgdiv_check at the five corners: M3's gate-to-drain from en's edge at most 0.979 V (ff_hot; row
       startup_lv met, run G). The vdd ramp bench: not built yet.

   * - DR29 the bias follows the envelope, and the model has no memory
     - Two tones 15 MHz apart: the model's IM3 1.1-3.2 dB low; 37 mV of envelope on the power
       stage's gate feed.
     - low (acpr, stretch)
     - Not built yet: stiff bias at envelope rates, a two-tone bench and a model with memory.
     - Not yet run.

   * - DR30 a diode foot cannot lift vcg_ps to 1.65 V at 1.7 V
     - A starved foot left vcg_ps near 1.45-1.5 V at ss_hot.
     - high (pae at ss_hot)
     - The string at 0.965 vdd with the clamp idle at the 1.7 V corners (Vref above the line, at
       ss_hot above vdd).
     - cgdiv_check at the five corners: vcg_ps 1.639 V at ss_hot, 1.637 V at ss_cold (clamp
       idle), 1.650 V at tt, 1.401 V at ff_cold and 1.650 V at ff_hot (clamped); pa_sweep at ss_hot
       in run G: OP1dB 14.04 dBm, PAE 19.05 % (met).

   * - DR31 the ground split cuts M3's gate loop
     - With Ld's bypass on vss and M3's source on vss_ps about 60 mA of f0 crosses the split.
     - high (mu, pae)
     - The split at the driver's cascode drain: Ld's bypass, the damping and vg_ps's Cb on vss_ps;
       the L-match chosen with the package in place.
     - pa_sp with the ground wires nominal and doubled (DR22's entry). The driver's channel
       current still crosses the split: the wires cost 0.8 dB of OP1dB and 1.5 points of PAE at
       ss_hot against ideal grounds (design notes, note 39).

   * - DR32 a 3f0 open of at least 40 ohm raises the peak
     - V3/V1 above 0.3 at the flattening phase raises the peak again.
     - medium (stress_hv margin)
     - No 3f0 floor; the target V3/V1 0.1-0.3 at 180 +- 30 degrees at both cap corners.
     - pa_sweep and pa_ac at the five corners: see DR24 (missed; not a row).

   * - DR33 the window at ff_cold is smaller than what eats it
     - The study's window about 1.26-1.36 V; the line's f0, a small diode's mismatch and the trim
       each eat 15-60 mV of it.
     - high (stress_hv, pae at ff_cold)
     - The line at most 1 ohm at f0 (row vcg_zrf); the clamp's replica ahead of the trim legs, 32.4
       um2 (MS 24u/1.35u); vcg_ps sigma row (at most 5 mV, 30 samples at tt); the load widened
       first (two attempts, not taken: design notes, note 42).
     - cgdiv_check (vcg_zrf, vcg_mismatch), pa_sweep at the trim ends.

       - run G: vcg_ps sigma 4.58 mV at tt over 30 samples (met); the line's |Z| at 4.8 GHz 0.68-0.82
         ohm (met); ff_cold at 1.401 V: hv 3.318 V, PAE 20.56 %, OP1dB 14.94 dBm. Trim ends: see
         DR23.

   * - DR34 the PAE budget at ss_hot has no path to 19 %
     - PDC 152 mW at ss_hot; the output network lost 1.94 dB.
     - medium (pae at ss_hot)
     - vcg_ps at 0.965 vdd at 1.7 V; the termination retuned (output network's loss 1.55 dB);
       the split that keeps the interstage current on vss_ps.
     - pa_sweep ``pae_op1db_pct`` at the five corners against the 18.5 % target: 19.05 % ss_hot, 19.49 ss_cold, 20.56 ff_cold, 23.65 tt, 24.07 ff_hot
       (run G): the 18.5 % target met at every corner; the output network's loss 1.55-1.58 dB
       (pa_ac).

   * - DR35 power-up races the clamp
     - While the line is low the replica loop drives rg and M3's gate toward 2 V.
     - high (stress_lv at start-up)
     - pa_bias's start-up hold (MVP, MVN, MHR) keeps rg, and through Rb vg_ps, at vss until vcg_ps
       is above one hv threshold; first drawn with two thresholds in series, which held the stage
       off at ff_cold (design notes, note 45).
     - cgdiv_check ``m3_vgd_max_v`` (row startup_lv) at the five corners: 0.915 V tt, 0.949 ss_hot, 0.844 ss_cold, 0.771 ff_cold, 0.979 ff_hot
       (run G): met. The power-up bench with the vdd ramp: not built yet.

   * - DR36 the slow corners' OP1dB margin is spent in the driver
     - OP1dB 13.27 dBm at ss_cold (run G), the driver compressed 0.54 dB at the amplifier's 1 dB
       point (0.47 tt, 0.26 ss_hot).
     - high (op1db at ss_cold)
     - The bias no longer sags under drive (DR37's fix: 0.21 dB at ss_hot left, sw1); then the
       interstage's coupling capacitor 4 pF (was 2.5) with Ld 0.49 nH, so that the driver's drain
       stays above its cascode's knee at 1.7 V (design notes, note 54).
     - pa_sweep ``drv_comp_db`` at the five corners (the project's row drv_comp, at most 0.1 dB)
       and ``op1db_dbm`` against the 13.5 dBm target at ss_hot and ss_cold.

       - sw2: drv_comp_db -1.17 / -0.40 / -0.58 / -0.92 / -1.40 dB (tt / ss_hot / ss_cold /
         ff_cold / ff_hot); OP1dB 15.28 dBm at ss_hot, 16.05 at ss_cold.
       - run H: drv_comp_db -1.173 / -0.405 / -0.583 / -0.900 / -1.402 dB
         (row drv_comp met at every corner); OP1dB 15.28 dBm at ss_hot and 16.05 at ss_cold (the
         13.5 dBm target met).

   * - DR37 the large-signal figures hang on the ground wires
     - rg bypassed to vss with the replica's source on vss_ps: rg fell 10 mV under drive (22 mV
       with the ground wires doubled); at ss_cold the output fell 0.7 dB a quarter of added ground
       inductance at a fixed drive, and the fine pass started 2 dB compressed at lgnd = 2.
     - high (op1db, pae)
     - rg's two bypass capacitors on vss_ps (pa_bias's port vss_ps); the clamp's level re-set on
       the bias that no longer sags (MS 42u/1.35u, its two loops compensated; notes 55, 57);
       downbond counts kept at 4 + 8 (note 58). The loops through the grounds that remain are
       listed in note 52.
     - pa_sweep's ``rg_fall_mv`` (row rg_fall, within 5 mV) at the five corners; row op1db_lgnd
       (OP1dB at ss_cold with the ground wires scaled 1.5, at least 13 dBm); records at 1.5 at
       every corner and at 2 at ss_cold and ff_hot.

       - sw1: rg_fall_mv -1.7 to -2.8 mV (rg rises a little), 15.69 dBm at ss_cold at 1.5; hv
         3.708 V at ff_cold, 3.598 V at ff_hot before the clamp was re-set.
       - records (note 58): every row met at 1.5 at the five corners; at 2, 15.81 dBm at ss_cold
         and 16.75 dBm at ff_hot.
       - run H: rg_fall_mv -1.995 / -1.980 / -1.496 / -1.562 / -2.406 mV (row rg_fall met);
         op1db_lgnd 15.97 dBm at ss_cold (met); hv stress 3.365 V at ff_cold and 3.454 V at ff_hot
         (limit met; the 3.45 V target met at ff_cold, missed by 4 mV at ff_hot); PAE at least
         21.32 % (ss_hot).

   * - DR38 nodes float with en low
     - pa_idle at ss_cold fell back to a transient operating point; pa_bias's trim switches read
       1.906 V on a 1.7 V supply, M4 1.81 V.
     - medium (the en-low stress scan cannot be trusted)
     - Every inner node of pa_bias and of pa_cgdiv's clamp held at a rail with en low (1u-2u hv
       switches, design notes, notes 50 and 53); pa_idle's post refuses a run whose operating point
       came from the transient fallback.
     - pa_idle at the five corners and its 30 mismatch samples (extracted): the operating point
       without the fallback (else the run fails), ``voff_lv_max_v`` and ``voff_hv_max_v``.

       - ``signoff sim pa_idle`` at the five corners, schematic and extracted: converged by Newton
         or gmin stepping, en-low stress at most the supply, lv at most 2.7 mV.
       - run H: all 35 pa_idle runs (five corners, 30 samples) converged without the fallback
         (33 by gmin stepping, 2 by Newton); en-low stress lv at most 2.7 mV, hv at most the supply;
         idd_off at most 0.178 uA (ff_hot).

   * - D1 datasheet omits the trim code and iref's standby current
     - ss_hot, code 000: S21 14.78 dB; en low: iref's 100 uA flows.
     - medium (gain)
     - Rows stated at mid-code; "Bias and trim", "Enable low" say both.
     - code records (datasheet).
