* Package: each pin from its board node (left) to its pad on the chip (right). Node 0 is the
* exposed paddle, which is the board's ground, the ports' and the sources'.
* Bond wire: 0.5 nH and 0.1 ohm a pad. Downbond: 0.3 nH and 0.05 ohm each, N in parallel as L/N and
* R/N, no mutual coupling. lscale multiplies every ground wire's inductance (the doubled-ground record).
.subckt package vdd_pcb rfin_pcb rfout_pcb iref_pcb en_pcb t2_pcb t1_pcb t0_pcb
+ vdd vss vss_ps rfin rfout iref en t2 t1 t0
+ nvss=4 nvss_ps=8 lscale=1
XWVDD vdd_pcb vdd bondwire
XWRFI rfin_pcb rfin bondwire
XWRFO rfout_pcb rfout bondwire
XWIREF iref_pcb iref bondwire
XWEN en_pcb en bondwire
XWT2 t2_pcb t2 bondwire
XWT1 t1_pcb t1 bondwire
XWT0 t0_pcb t0 bondwire
* vss: input match, driver's source, bias and divider (their DC, 10-15 mA)
LDVSS vss dvss {lscale*0.3n/nvss}
RDVSS dvss 0 {0.05/nvss}
* vss_ps: the power stage's source, termination, L-match shunt and the bypasses; the load's return
LDVPS vss_ps dvps {lscale*0.3n/nvss_ps}
RDVPS dvps 0 {0.05/nvss_ps}
.ends package

.subckt bondwire a b
L1 a m 0.5n
R1 m b 0.1
.ends bondwire
