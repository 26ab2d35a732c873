* Piaro networks: coils, input match, interstage, harmonic termination, output L-match.
* Hand-written. Coils are the plan's lumped model (no kit inductor); capacitors are the kit's
* cap_cmim (about 1.5 fF/um2 at typ), so the cap corner moves them. f0 = 4.8 GHz, w0 = 3.016e10.

* Coil: ideal L in series with R = w0*L/10 (Q = 10 at f0; the same R carries DC).
.subckt coil a b l=1n
L1 a m {l}
R1 m b {2*3.14159265*4.8e9*l/10}
.ends coil

* A cap_cmim of capacitance c drawn square: side = sqrt(c / 1.5 fF/um2).
.subckt cmim a b c=1p
XC1 a b cap_cmim w={sqrt(c/1.5e-15)*1e-6} l={sqrt(c/1.5e-15)*1e-6}
.ends cmim

* An rppd of resistance r at typ and width w: 260 ohm/sq over w + 6 nm, 35 ohm um a head.
* VM: its current, for the benches' loss figures.
.subckt rpoly a b sub r=100 w=2u
VM a ai 0
XR1 ai b sub rppd w={w} l={(r - 70e-6/w)*(w + 0.006e-6)/260} b=0 m=1
.ends rpoly

* An rsil of resistance r at typ and width w: 7 ohm/sq over w + 10 nm, 4.5 ohm um a head.
.subckt rsilr a b sub r=1 w=10u
VM a ai 0
XR1 ai b sub rsil w={w} l={(r - 9e-6/w)*(w + 0.01e-6)/7} b=0 m=1
.ends rsilr

* match_in (DR10): rfin -> series Cin (DC block and the series arm of a high-pass L-section) -> gate;
* at the gate a shunt coil Lin and a shunt resistor Rin to a node that is AC ground (Cgnd), so that
* neither loads the gate's DC bias. Rin sets the real part and damps low frequencies.
.subckt match_in rfin gate vss cin=4.7p lin=1.86n rin=115 cgnd=10p
XCIN rfin gate cmim c={cin}
XLIN gate ac coil l={lin}
XRIN gate ac vss rpoly r={rin} w=4u
XCG ac vss cmim c={cgnd}
.ends match_in

* interstage: driver drain coil Ld from the driver's own supply (resonates the driver's drain and
* the power stage's gate capacitance at f0, and feeds the driver's DC), series coupling Cc, and at
* the power-stage gate a damping branch Rdmp + Cdmp to the power stage's ground. Mu does not depend
* on Rdmp, in the package too.
* Rdmp 300 ohm beside Ld's own loss (Q w0 Ld, about 170 ohm) holds the tank's Q near 6.4 should
* the coil's Q come out above 10, for 0.3 point of PAE at ss_hot; 80 ohm cost 1.3 points and 1.7 dB.
.subckt interstage vdd dd gate vss ld=0.4n cc=6p rdmp=60 cdmp=3p
XLD vdd dd coil l={ld}
XCC dd gate cmim c={cc}
XRDMP gate dm vss rpoly r={rdmp} w=2u
XCD dm vss cmim c={cdmp}
.ends interstage

* termination at M4's drain (DR1, DR2). With the drain capacitance Cd (M4 plus wiring):
*   Lsh = 1/(2.25 w0^2 Cd): resonant shunt from vdd; tunes out Cd and the trap's capacitive reactance at f0
*   L2  = 1/(3.75 w0^2 Cd): the 2f0 trap, inductive at 3f0, resonates Cd with Lsh at 3f0 (3f0 open made real)
*   C2  = 1/((2 w0)^2 L2) exactly (series trap: a short at 2f0 whatever is in parallel)
*   C3  = 1/((3 w0)^2 L3): the 3f0 tank in series toward the load, inductive at f0 (absorbed by the L-match)
.subckt termination vdd d n3 vss lsh=0.54n l2=0.33n l3=0.15n
XLSH vdd d coil l={lsh}
XL2 d t2 coil l={l2}
XC2 t2 vss cmim c={1/(4*(2*3.14159265*4.8e9)**2*l2)}
XL3 d n3 coil l={l3}
XC3 d n3 cmim c={1/(9*(2*3.14159265*4.8e9)**2*l3)}
.ends termination

* match_out: low-pass L-match from the drain load (about 11 ohm with the tank's reactance) to 50 ohm:
* series coil Lm, shunt Cp, then the DC block Cb in series to rfout.
.subckt match_out n3 rfout vss lm=0.5n cp=1.24p cb=5p
XLM n3 n4 coil l={lm}
XCP n4 vss cmim c={cp}
XCB n4 rfout cmim c={cb}
.ends match_out
