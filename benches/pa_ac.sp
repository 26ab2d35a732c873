pa_ac: drain impedance of the power stage (DR2), gain split through the networks (DR11, DR20)
* Small signal, biased as in operation (trim at mid-code, supply through the bond wire). Three runs:
* 1. zd_f0_ohm, zd_2f0_ohm, zd_3f0_ohm: |v(d3) - v(vss_ps)| for 1 A from vss_ps into d3, M4 in
*    place, 50 ohm source and load; rd_f0_ohm its real part at f0, zd_3f0_deg its angle at 3f0.
* 2. Gain split at f0 from a 50 ohm source of 1 V EMF; each block's loss from its coils' branch
*    currents (R = w0 L/10) and its resistors (the 55 mohm of the cap_cmim are left out there), except
*    the output network's: out_loss_db is exact, the power into the termination at d3 against the power
*    into the load, so it also holds the capacitors' ESR and the RF that Lsh returns into the supply's
*    bypass (1 ohm damping, bond wire); out_coil_loss_db is its coils' share. The current into the
*    termination is -i(Lsh) + i(L2) + i(Lm), the last by KCL at n3 (only L3, C3 and Lm meet there).
* 3. ps_drain_share_pct: the input off, M3's gate shorted for f0 (CG3 from 1 aF to 1 F; no DC effect)
*    and 1 A of f0 injected into mid, standing for M3's channel current; the share of it that M4 passes
*    into the termination at d3. The rest goes into mid's capacitance and M3's output conductance. With
*    the gate left on the interstage, mid's swing came back through Cgd and gm3 and the share read
*    102-107 % at the cold corners: that is the interstage's affair, not mid's shunt.
.include ../spice/piaro.spice
.include ../spice/package.spice
.param lgnd=1

VSUP vdd_pcb 0 {vdd}
IREF vdd_pcb iref_pcb 100u
VEN en_pcb 0 {vdd}
VT2 t2_pcb 0 {vdd}
VT1 t1_pcb 0 0
VT0 t0_pcb 0 0
VSRC src 0 dc 0 ac 0
RS src rfin_pcb 50
RL rfout_pcb 0 50
XPKG vdd_pcb rfin_pcb rfout_pcb iref_pcb en_pcb t2_pcb t1_pcb t0_pcb vdd vss vss_ps rfin rfout iref en t2 t1 t0
+ package lscale={lgnd}
XDUT vdd vss vss_ps rfin rfout iref en t2 t1 t0 piaro
IINJ vss_ps xdut.d3 dc 0 ac 1
IMID vss_ps xdut.xps.xcore.mid dc 0 ac 0
CG3 xdut.g3 vss_ps 1e-18
.control
set num_threads=1
let w0 = 2*pi*4.8e9
ac lin 3 4.8G 14.4G
let zdc = v(xdut.d3) - v(vss_ps)
let zd = mag(zdc)
let zd_f0_ohm = zd[0]
let rd_f0_ohm = real(zdc[0])
let zd_2f0_ohm = zd[1]
let zd_3f0_ohm = zd[2]
let zd_3f0_deg = 180/pi*cph(zdc)[2]
print zd_f0_ohm rd_f0_ohm zd_2f0_ohm zd_3f0_ohm zd_3f0_deg
alter iinj ac = 0
alter vsrc ac = 1
ac lin 1 4.8G 4.8G
let rq = w0/10
let rlin = rq*@l.xdut.xmin.xlin.l1[inductance]
let rld = rq*@l.xdut.xis.xld.l1[inductance]
let rlsh = rq*@l.xdut.xterm.xlsh.l1[inductance]
let rl2 = rq*@l.xdut.xterm.xl2.l1[inductance]
let rl3 = rq*@l.xdut.xterm.xl3.l1[inductance]
let rlm = rq*@l.xdut.xmo.xlm.l1[inductance]
let irin = i(v.xdut.xmin.xrin.vm)
let irdmp = i(v.xdut.xis.xrdmp.vm)
let pav = 1/(8*50)
let pin = 0.5*real(v(rfin_pcb)*conj((v(src) - v(rfin_pcb))/50))
let ploss_in = 0.5*(mag(i(l.xdut.xmin.xlin.l1))^2*rlin + real((v(xdut.g1) - v(xdut.xmin.ac))*conj(irin)))
let ploss_is = 0.5*(mag(i(l.xdut.xis.xld.l1))^2*rld + real((v(xdut.g3) - v(xdut.xis.dm))*conj(irdmp)))
let pout = 0.5*mag(v(rfout_pcb))^2/50
let ploss_out = 0.5*(mag(i(l.xdut.xterm.xlsh.l1))^2*rlsh + mag(i(l.xdut.xterm.xl2.l1))^2*rl2 + mag(i(l.xdut.xterm.xl3.l1))^2*rl3 + mag(i(l.xdut.xmo.xlm.l1))^2*rlm)
let iterm = i(l.xdut.xterm.xl2.l1) + i(l.xdut.xmo.xlm.l1) - i(l.xdut.xterm.xlsh.l1)
let pd3 = 0.5*real((v(xdut.d3) - v(vss_ps))*conj(iterm))
let ccc = @c.xdut.xis.xcc.xc1.c1[capacitance]
let icc = (v(xdut.d1) - v(xdut.g3))*j(w0*ccc)
let idmp = irdmp
let pg3 = 0.5*real(v(xdut.g3)*conj(icc - idmp))
let pg1 = pin - ploss_in
let pd1 = pg3 + ploss_is
let in_loss_db = 10*log10(pin/pg1)
let drv_gain_db = 10*log10(pd1/pg1)
let is_loss_db = 10*log10(pd1/pg3)
let ps_gain_db = 10*log10(pd3/pg3)
let out_loss_db = 10*log10(pd3/pout)
let out_coil_loss_db = 10*log10(1 + ploss_out/pout)
let s21_ac_db = 10*log10(pout/pav)
print in_loss_db drv_gain_db is_loss_db ps_gain_db out_loss_db out_coil_loss_db s21_ac_db
alter vsrc ac = 0
alter imid ac = 1
alter cg3 = 1
ac lin 1 4.8G 4.8G
let iterm = i(l.xdut.xterm.xl2.l1) + i(l.xdut.xmo.xlm.l1) - i(l.xdut.xterm.xlsh.l1)
let ps_drain_share_pct = 100*mag(iterm)
print ps_drain_share_pct
.endc
.end
