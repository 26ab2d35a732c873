gnd_sp: pa_sp with the package's downbond counts, ground wires, substrate and input match as parameters
* The chip in its package: ports, supply and sources on the board side of the bond wires.
* lgnd: every ground wire's inductance times lgnd (2 for the doubled-ground record).
.include ../spice/piaro.spice
.include ../spice/package.spice
.param lgnd=1 nv=4 np=8 rsub=100 cin=1.7p lin=1.1n rin=140 rdmp=300

VSUP vdd_pcb 0 {vdd}
IREF vdd_pcb iref_pcb 100u
VEN en_pcb 0 {vdd}
VT2 t2_pcb 0 {vdd}
VT1 t1_pcb 0 0
VT0 t0_pcb 0 0
V1 rfin_pcb 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout_pcb 0 dc 0 ac 0 portnum 2 z0 50
XPKG vdd_pcb rfin_pcb rfout_pcb iref_pcb en_pcb t2_pcb t1_pcb t0_pcb vdd vss vss_ps rfin rfout iref en t2 t1 t0
+ package lscale={lgnd} nvss={nv} nvss_ps={np}
XDUT vdd vss vss_ps rfin rfout iref en t2 t1 t0 piaro rsub={rsub} cin={cin} lin={lin} rin={rin} rdmp={rdmp}

.control
set num_threads=1
* 0.1 GHz steps: 4.8 GHz is a point of the grid
sp lin 146 0.5G 15G
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
