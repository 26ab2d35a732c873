ps_study: the power stage in its package, its drain network and cascode-gate line, driven to compression
* pa_power (schematic) through its straps; the rest as piaro.spice, every ground of the stage on vss_ps.
* vss_ps reaches the paddle (node 0) through NDB downbonds (no mutual coupling); vdd and rfout
* through 0.5 nH and 0.1 ohm each. Drive referenced to vss_ps, where the interstage returns.
* One transient: a small-signal step of AGSS, then steps of 0.5 dB from AG0, TST (24 cycles) each,
* the last 16 cycles read by python3 study/ps_study.py (ps_plan.txt, ps_steps.dat).
.include ../spice/networks.spice
.include ../spice/pa_power_straps.spice

* cascode gate: DC source, the divider's Thevenin resistance, line capacitors and series rppd width
.param vcg=1.5 rth=500 ncb=12 wgp=200u
* package: downbonds (each), rfout and vdd bond wires
.param ndb=8 ldb=0.3n rdb=0.05
.param lwo=0.5n rwo=0.1 lwv=0.5n rwv=0.1
.param w0={2*3.14159265*4.8e9}
* DC block: the amplifier's (piaro.spice's cb)
.param cbo=1.53p
* drive: source resistance, Iq of M3, step amplitudes and count
.param rgs=2 iqt=30m agss=0.01 ag0=0.05 nst=50 tst=5n agon=1 vgb=0.6
* PAE estimate: the driver's DC at compression and the amplifier's gain, dB
.param idrv=12m gamp=20

* supply: board source, vdd bond wire, piaro.spice's on-chip bypass (80 pF; 60 pF through 1 ohm)
VB vb 0 {vdd}
VMS vb vbm 0
LWV vbm vbw {lwv}
RWV vbw vdd {rwv}
XBYP vdd vss_ps cmim c=80p
RBYD vdd byd 1
XBYD byd vss_ps cmim c=60p
* ground: NDB downbonds in parallel
LDB vss_ps gdb {ldb/ndb}
RDB gdb 0 {rdb/ndb}

* pa_cgdiv's power-stage line and its wire loads (12 x 47u x 47u and 200u: 40 pF, 1 ohm)
.subckt cgline vcgs g vss rth=500 ncb=12 wgp=200u
RTH vcgs f {rth}
XCB f vss cap_cmim w=47u l=47u m={ncb}
XCWF f vss cparasitic C=150f
XRG f g vss rppd w={wgp} l=0.5u m=1 b=0
XCWG g vss cparasitic C=100f
.ends cgline
VCG vcgs vss_ps {vcg}
XLINE vcgs vcgp vss_ps cgline rth={rth} ncb={ncb} wgp={wgp}
* the same line alone for its |Z| at M4's gate
VCGZ vcgz 0 {vcg}
XLINEZ vcgz zg 0 cgline rth={rth} ncb={ncb} wgp={wgp}
IZ 0 zg dc 0 ac 1

* drive: bias plus a tone, step 0 at AGSS, step k >= 1 at AG0 * 10^(0.025 (k - 1))
BG gs vss_ps V = vgb + agon*(time < tst ? agss : ag0*pow(10, 0.025*(min(floor(time/tst), nst - 1) - 1)))*sin(w0*time)
RGS gs g {rgs}
* replica as in operation: rg at M3's bias, rd at the pad, so it draws its 2.7 mA
VRG rgb vss_ps {vgb}
VRD vdd rdm 0
XPS g dp vcgp rgb rdm vss_ps pa_power_r
VMD d dp 0
IINJ vss_ps d dc 0 ac 0

* drain network as piaro.spice, then the rfout wire
XTERM vdd d n3 vss_ps termination lsh=0.33n l2=0.3n l3=0.15n
XMO n3 rfo vss_ps match_out lm=0.55n cp=0.8p cb={cbo}
LWO rfo rfw {lwo}
RWO rfw out {rwo}
RL out 0 50
.save v(xps.d_s) v(xps.vcg_s) v(xps.xcore.mid) v(xps.g_s) v(xps.vss_s) v(d) v(vss_ps) v(out)
.save i(vmd) i(vrd) i(l.xterm.xlsh.l1) v(vb)
* parameters that the control section reads, as voltages
VPIQ piq 0 {iqt}
VPTS pts 0 {tst}
VPNS pns 0 {nst}
VPAS pas 0 {agss}
VPA0 pa0 0 {ag0}
VPID pid 0 {idrv}
VPGA pga 0 {gamp}
.save v(piq) v(pts) v(pns) v(pas) v(pa0) v(pid) v(pga) v(zg)

.control
set num_threads=1
set numdgt=12
* bias: bisect M3's gate for IQT of drain current (operating point, no drive)
let lo = 0.3
let hi = 1.0
let it = 0
alterparam agon = 0
while it < 18
  let vm = (lo + hi)/2
  alterparam vgb = $&vm
  reset
  op
  if i(vmd) > v(piq)
    let hi = vm
  else
    let lo = vm
  end
  let it = it + 1
end
let vgbias = (lo + hi)/2
echo "vg_bias_v = $&vgbias" > ps_plan.txt
alterparam vgb = $&vgbias
reset
op
let midq = v(xps.xcore.mid) - v(xps.vss_s)
let iqm = i(vmd)
let irq = i(vrd)
let vddv = v(vb)
let p1 = v(pts)
let p2 = v(pns)
let p3 = v(pas)
let p4 = v(pa0)
let p5 = v(pid)
let p6 = v(pga)
let tstop = v(pts)*v(pns)
set tstop = $&tstop
echo "mid_rest_v = $&midq" >> ps_plan.txt
echo "iq_a = $&iqm" >> ps_plan.txt
echo "irep_q_a = $&irq" >> ps_plan.txt
echo "vdd_v = $&vddv" >> ps_plan.txt
echo "tst_s = $&p1" >> ps_plan.txt
echo "nst = $&p2" >> ps_plan.txt
echo "agss_v = $&p3" >> ps_plan.txt
echo "ag0_v = $&p4" >> ps_plan.txt
echo "idrv_a = $&p5" >> ps_plan.txt
echo "gamp_db = $&p6" >> ps_plan.txt
* small signal: the drain's load at f0 (1 A into the drain port, M4 in place) and the gate line's
* |Z| at M4's gate (the line alone, plus the strap inside pa_power_r)
alter iinj acmag = 1
ac lin 1 4.8G 4.8G
let zd = mag(v(d) - v(vss_ps))
let zdr = real(v(d) - v(vss_ps))
let zcg = mag(v(zg) + @r.xps.rvcg[resistance])
echo "zd_f0_ohm = $&zd" >> ps_plan.txt
echo "zd_f0_re_ohm = $&zdr" >> ps_plan.txt
echo "zcg_f0_ohm = $&zcg" >> ps_plan.txt
* the drive: one transient of NST steps
alterparam agon = 1
reset
let dt = 1/4.8e9/64
tran $&dt $tstop 0 $&dt
linearize v(xps.d_s) v(xps.vcg_s) v(xps.xcore.mid) v(xps.g_s) v(xps.vss_s) v(d) v(vss_ps) v(out) i(vmd) i(vrd) i(l.xterm.xlsh.l1)
set wr_singlescale
set wr_vecnames
wrdata ps_steps.dat v(xps.d_s) v(xps.vcg_s) v(xps.xcore.mid) v(xps.g_s) v(xps.vss_s) v(d) v(vss_ps) v(out) i(vmd) i(vrd) i(l.xterm.xlsh.l1)
* the drain's load with today's match (5 pF DC block, the load at the pad, no rfout wire)
alterparam agon = 0
alterparam lwo = 1f
alterparam rwo = 1m
alterparam cbo = 5p
reset
alter iinj acmag = 1
ac lin 1 4.8G 4.8G
let zd = mag(v(d) - v(vss_ps))
let zdr = real(v(d) - v(vss_ps))
echo "zd5p_f0_ohm = $&zd" >> ps_plan.txt
echo "zd5p_f0_re_ohm = $&zdr" >> ps_plan.txt
.endc
.end
