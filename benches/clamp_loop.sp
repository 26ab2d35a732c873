clamp_loop: loop gain of the one-sided clamp on the power stage's cascode-gate line (pa_cgdiv)
* The loop: r (the string's top) -> the replica stack MS/MT -> MPS/MPO -> g -> the pass MHP -> r, and above
* Vref also -> x -> the sink MK -> r. It is broken at MS's gate by pa_cgdiv's 0 V source VBRK (MS's gate is
* a high impedance, r a low one), which injects the test voltage; T = -v(r)/v(sr).
* Where the clamp is idle at the corner, the bench engages it by a test current of 1 mA into the line
* (engage_test_ma = 1). clamp_pm_deg, clamp_ugf_mhz, clamp_dc_gain_db: the pass loop as engaged. Where the
* loop gain stays under 0 dB at every frequency (clamp_gain_max_db < 0: at 1.7 V the replica and its mirror
* have too little headroom to give gain, and at ss_hot Vref is above vdd), there is no crossover to take a
* margin at: the bench prints clamp_pm_deg = 180 and clamp_ugf_mhz = 0 for it. The phase at the crossover
* is taken in (-360, 0] degrees before the margin. sink_pm_deg, sink_ugf_mhz: the
* sink's loop, with 3 mA pushed into the line (more than the string takes, so the pass is off and the sink
* holds the line), where that engages it (sink_on).
* pa_bias with the replica loop closed through pa_power supplies the reference node iref, as in the amplifier.
.param vdd=1.9 itst=0
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/cells/pa_cgdiv.spice
.include ../spice/cells/pa_bias.spice
.include ../spice/cells/pa_power.spice
.include ../spice/cells/pa_driver.spice

Vdiv vdd 0 {vdd}
Vbias vb 0 {vdd}
Ven en 0 {vdd}
Iref vb iref 100u
Vt2 t2 0 {vdd}
Vt1 t1 0 0
Vt0 t0 0 0
* test current into the line's bypass node
Itst 0 xdut.f_ps dc {itst}
Xdut vdd 0 0 en iref vcg_drv vcg_ps pa_cgdiv
XB vb 0 iref en t2 t1 t0 rg rd g1 g3 vcg_ps 0 pa_bias
Xps g3 vb vcg_ps rg rd 0 pa_power
Xdrv g1 vb vcg_drv 0 pa_driver

.control
set num_threads=1
option method=gear reltol=1e-4
let engage_test_ma = 0
op
let gon = v(xdut.g) - 0.5*v(vdd)
if gon < 0
  alter Itst dc=1m
  let engage_test_ma = 1
  op
end
let vcg_v = v(vcg_ps)
let g_v = v(xdut.g)
print engage_test_ma vcg_v g_v
alter @v.xdut.vbrk[acmag]=1
ac dec 50 1k 20G
let tl = -v(xdut.r)/v(xdut.sr)
let tl_db = db(tl)
let tl_deg = 180/pi*cph(tl)
meas ac clamp_dc_gain_db find tl_db at=1k
let clamp_gain_max_db = vecmax(tl_db)
if clamp_gain_max_db > 0
  meas ac ugf_hz when tl_db=0 fall=1
  meas ac ph_ugf_deg find tl_deg when tl_db=0 fall=1
  let ph_w = ph_ugf_deg - 360*ceil(ph_ugf_deg/360)
  let clamp_pm_deg = 180 + ph_w
  let clamp_ugf_mhz = ugf_hz/1e6
else
  let clamp_pm_deg = 180
  let clamp_ugf_mhz = 0
end
print clamp_pm_deg clamp_ugf_mhz clamp_dc_gain_db clamp_gain_max_db
wrdata clamp_loop_gain.txt tl_db tl_deg
* the sink's loop: 3 mA into the line
alter @v.xdut.vbrk[acmag]=0
alter Itst dc=3m
op
let i_sink_ma = @n.xdut.xmk.nsg13_hv_nmos[ids]*1e3
let sink_on = i_sink_ma gt 1
print i_sink_ma sink_on
if sink_on > 0.5
  alter @v.xdut.vbrk[acmag]=1
  ac dec 50 1k 20G
  let ts = -v(xdut.r)/v(xdut.sr)
  let ts_db = db(ts)
  let ts_deg = 180/pi*cph(ts)
  meas ac sugf_hz when ts_db=0 fall=1
  meas ac sph_deg find ts_deg when ts_db=0 fall=1
  let sph_w = sph_deg - 360*ceil(sph_deg/360)
  let sink_pm_deg = 180 + sph_w
  let sink_ugf_mhz = sugf_hz/1e6
  print sink_pm_deg sink_ugf_mhz
end
.endc
.end
