ps_study: the power stage alone, its real drain network and a stepped load, driven to compression
* Sizing study of the power stage (design review DR13, DR14, DR15, DR20); `make study`, not CI.
* M3 and M4 are written as one instance with m (units of 40u lv and W4U hv) so that a run takes
* seconds; mismatch plays no part here. The gate is driven from a near-ideal source (2 ohm) at the
* bias that gives Iq in M3; the cascode gate is a DC source behind the divider's line model (RTH, then
* 40 pF + 1 ohm to vss). The drain network is networks.spice's termination with Lsh and L2 from the
* drain capacitance CD = CD0 + CDW*N*W4U (measured: 0.2 pF + 0.36 fF/um of M4), then an L-match from
* the load line RL to 50 ohm that absorbs the 3f0 tank's f0 reactance (1.125 w0 L3).
* One transient: the gate amplitude steps by 0.5 dB from AG0; each step 5 ns, the last 16 cycles read.
* Post: python3 study/ps_study.py reads ps_plan.txt and ps_steps.dat.
.include ../spice/networks.spice

.param n=24 w4u=150 rl=11 vcg=1.6 rth=100 ag0=0.05 nst=48 agon=1
.param cd0=0.2p cdw=0.36f
.param cd={cd0 + cdw*n*w4u}
.param w0={2*3.14159265*4.8e9}
.param lsh={1/(2.25*w0*w0*cd)} l2={1/(3.75*w0*w0*cd)} l3=0.15n
.param qm={sqrt(50/rl - 1)}
.param lm={max(qm*rl/w0 - 1.125*l3, 0.02n)} cp={qm/(w0*50)}
.param vgb=0.6

VDD vdd 0 {vdd}
* cascode gate: the divider's Thevenin source and its line (bypass 40 pF through 1 ohm)
VCG vcgs 0 {vcg}
RTH vcgs vcg {rth}
RCB vcg cbn 1
CCB cbn 0 40p
* gate drive: bias plus a tone whose amplitude steps by 0.5 dB every 5 ns
BG gs 0 V = vgb + {agon*ag0}*pow(10, 0.025*min(floor(time/5n), {nst} - 1))*sin(w0*time)
RG gs g 2
XM3 mid g 0 0 sg13_lv_nmos w=40u l=0.13u ng=8 m={n}
XM4 dd vcg mid 0 sg13_hv_nmos w={w4u*1u} l=0.45u ng={w4u/10} m={n}
VMD d dd 0
XTERM vdd d n3 0 termination lsh={lsh} l2={l2} l3={l3}
XLM n3 n4 coil l={lm}
XCP n4 0 cmim c={cp}
XCB n4 out cmim c=10p
RL out 0 50
.save v(d) v(mid) v(g) v(vcg) v(out) i(vmd) i(vdd) v(vdd)

.control
set num_threads=1
set numdgt=12
* bias: bisect the gate voltage for Iq in the power stage (operating point, no drive)
let iqt = 30e-3
let lo = 0.3
let hi = 1.0
let it = 0
while it < 18
  let vm = (lo + hi)/2
  alterparam vgb = $&vm
  alterparam agon = 0
  reset
  op
  if -i(vdd) > iqt
    let hi = vm
  else
    let lo = vm
  end
  let it = it + 1
end
let vgbias = (lo + hi)/2
let midq = v(mid)
let iqm = -i(vdd)
let vddv = v(vdd)
echo "vg_bias_v = $&vgbias" > ps_plan.txt
echo "mid_rest_v = $&midq" >> ps_plan.txt
echo "iq_a = $&iqm" >> ps_plan.txt
echo "vdd_v = $&vddv" >> ps_plan.txt
alterparam vgb = $&vgbias
alterparam agon = 1
reset
let dt = 1/4.8e9/64
let tstop = 48*5e-9
tran $&dt $&tstop 0 $&dt
linearize v(d) v(mid) v(g) v(vcg) v(out) i(vmd) i(vdd)
set wr_singlescale
set wr_vecnames
wrdata ps_steps.dat v(d) v(mid) v(g) v(vcg) v(out) i(vmd) i(vdd)
.endc
.end
