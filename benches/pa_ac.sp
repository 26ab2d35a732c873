pa_ac: drain impedance of the power stage (DR2) and the gain split through the networks (DR11)
* Small signal at f0, 2f0 and 3f0, biased as in operation (trim at mid-code, supply through the
* bond wire). Two runs:
* 1. Drain impedance: an AC current into the drain d3 with M4 in place, source and load at 50 ohm:
*    zd_f0_ohm, zd_2f0_ohm, zd_3f0_ohm = |v(d3)/i| (DR2: f0 about the load line, 2f0 a short, 3f0 open).
* 2. Gain split at f0 from a 50 ohm source of 1 V EMF (available power 2.5 mW): the power lost in each
*    network is taken from its coils' branch currents (R = w0 L/10) and its resistors' voltages;
*    capacitor losses (55 mohm cap_cmim series) are left out. Figures in dB:
*    in_loss_db   input match (power into it against power into the driver's gate)
*    drv_gain_db  driver: power into the interstage against power into its gate
*    is_loss_db   interstage (Ld, Rdmp)
*    ps_gain_db   power stage: power into the termination and L-match against power into its gate
*    out_loss_db  termination and L-match (Lsh, L2, L3, Lm) against power into the 50 ohm load
*    s21_ac_db    the transducer gain, which equals the sum of the split less the input mismatch
.include ../spice/piaro.spice

VSUP vs 0 {vdd}
LSUP vs vsl 0.5n
RSUP vsl vdd 0.1
IREF vs iref 100u
VEN en 0 {vdd}
VT2 t2 0 {vdd}
VT1 t1 0 0
VT0 t0 0 0
VSRC src 0 dc 0 ac 0
RS src rfin 50
RL rfout 0 50
XDUT vdd 0 rfin rfout iref en t2 t1 t0 piaro
IINJ 0 xdut.d3 dc 0 ac 1

.control
set num_threads=1
let w0 = 2*pi*4.8e9
* 1. drain impedance with the transistor in place
ac lin 3 4.8G 14.4G
let zd = mag(v(xdut.d3))
let zd_f0_ohm = zd[0]
let zd_2f0_ohm = zd[1]
let zd_3f0_ohm = zd[2]
print zd_f0_ohm zd_2f0_ohm zd_3f0_ohm
* 2. gain split at f0
alter iinj ac = 0
alter vsrc ac = 1
ac lin 1 4.8G 4.8G
let rq = w0/10
* the coils' series resistances from their inductances
let rlin = rq*@l.xdut.xmin.xlin.l1[inductance]
let rld = rq*@l.xdut.xis.xld.l1[inductance]
let rlsh = rq*@l.xdut.xterm.xlsh.l1[inductance]
let rl2 = rq*@l.xdut.xterm.xl2.l1[inductance]
let rl3 = rq*@l.xdut.xterm.xl3.l1[inductance]
let rlm = rq*@l.xdut.xmo.xlm.l1[inductance]
let rrin = @r.xdut.xmin.rin[resistance]
let rrdmp = @r.xdut.xis.rdmp[resistance]
let pav = 1/(8*50)
* power into the amplifier from the source
let pin = 0.5*real(v(rfin)*conj((v(src) - v(rfin))/50))
let ploss_in = 0.5*(mag(i(l.xdut.xmin.xlin.l1))^2*rlin + mag(v(xdut.g1) - v(xdut.xmin.ac))^2/rrin)
let ploss_is = 0.5*(mag(i(l.xdut.xis.xld.l1))^2*rld + mag(v(xdut.g3) - v(xdut.xis.dm))^2/rrdmp)
let pout = 0.5*mag(v(rfout))^2/50
let ploss_out = 0.5*(mag(i(l.xdut.xterm.xlsh.l1))^2*rlsh + mag(i(l.xdut.xterm.xl2.l1))^2*rl2 + mag(i(l.xdut.xterm.xl3.l1))^2*rl3 + mag(i(l.xdut.xmo.xlm.l1))^2*rlm)
* power into the power stage's gate: through the coupling cap, less the damping branch
let ccc = @c.xdut.xis.xcc.xc1.c1[capacitance]
let icc = (v(xdut.d1) - v(xdut.g3))*j(w0*ccc)
let idmp = (v(xdut.g3) - v(xdut.xis.dm))/rrdmp
let pg3 = 0.5*real(v(xdut.g3)*conj(icc - idmp))
let pg1 = pin - ploss_in
let pd1 = pg3 + ploss_is
let pd3 = pout + ploss_out
let in_loss_db = 10*log10(pin/pg1)
let drv_gain_db = 10*log10(pd1/pg1)
let is_loss_db = 10*log10(pd1/pg3)
let ps_gain_db = 10*log10(pd3/pg3)
let out_loss_db = 10*log10(pd3/pout)
let s21_ac_db = 10*log10(pout/pav)
print in_loss_db drv_gain_db is_loss_db ps_gain_db out_loss_db s21_ac_db
.endc
.end
