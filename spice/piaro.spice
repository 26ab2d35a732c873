* Piaro: 4.8 GHz two-stage cascode class-AB power amplifier, IHP SG13G2. Top level, hand-written.
* Places the four leaf cells (netlisted from xschem into spice/cells/) and the networks.
* The benches .include this file; the sign-off tool supplies the leaf cells and the kit's models.
.include cells/pa_driver.spice
.include cells/pa_power.spice
.include cells/pa_bias.spice
.include cells/pa_cgdiv.spice
.include networks.spice

* Network values are parameters of the top so that one run can sweep them; the defaults are the design.
.subckt piaro vdd vss rfin rfout iref en t2 t1 t0
+ cin=4.7p lin=1.86n rin=115 cgnd=10p
+ ld=0.56n cc=3p rdmp=32 cdmp=2.8p
+ lsh=0.326n l2=0.196n l3=0.15n
+ lm=0.5n cp=1.24p cb=5p

* Supply: on-chip RF ground at the returns of Lsh and Ld (the vdd pin sees a bond wire, not an
* ideal supply). 80 pF (0.4 ohm at f0) undamped where the RF loops close: with 40 pF the RF on vdd
* closed a loop from the power stage's drain back through Ld to its gate, and Mu fell to 0.88 at
* 4.5 GHz at ff_cold (pa_sp with the 0.5 nH bond wire). 60 pF through 1 ohm damp the resonance of
* the bond wire with the on-chip capacitance near 1.9 GHz.
XBYP vdd vss cmim c=80p
RBYD vdd byd 1
XBYD byd vss cmim c=60p

* Bias: replica loop, reference mirror with trim, Rb/Cb feeds of both CS gates.
XBIAS vdd vss iref en t2 t1 t0 rg rd g1 g3 pa_bias
* Cascode gates: supply-tracking divider, k = 0.9, one filtered line a stage.
XCGDIV vdd vss en vcgd vcgp pa_cgdiv

* Driver: input L-section at its gate (g1 is also the Rb feed vg_drv), cascode to d1.
XMIN rfin g1 vss match_in cin={cin} lin={lin} rin={rin} cgnd={cgnd}
XDRV g1 d1 vcgd vss pa_driver
XIS vdd d1 g3 vss interstage ld={ld} cc={cc} rdmp={rdmp} cdmp={cdmp}

* Power stage with its replica (rg, rd to the bias loop); g3 is also the Rb feed vg_ps.
XPS g3 d3 vcgp rg rd vss pa_power
XTERM vdd d3 n3 vss termination lsh={lsh} l2={l2} l3={l3}
XMO n3 rfout vss match_out lm={lm} cp={cp} cb={cb}
.ends piaro
