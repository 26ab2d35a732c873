pa_sp: S-parameters of Piaro from 0.5 to 15 GHz, Mu and the 4.8 GHz figures
* The supply reaches the vdd pin through a bond wire (0.5 nH, 0.1 ohm), not ideally: the on-chip
* bypass and the tuning must hold with it (second review, case 1).
.include ../spice/piaro.spice

VSUP vs 0 {vdd}
LSUP vs vsl 0.5n
RSUP vsl vdd 0.1
IREF vs iref 100u
VEN en 0 {vdd}
VT2 t2 0 {vdd}
VT1 t1 0 0
VT0 t0 0 0
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
XDUT vdd 0 rfin rfout iref en t2 t1 t0 piaro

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
