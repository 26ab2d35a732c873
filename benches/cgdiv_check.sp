* cgdiv_check: pa_cgdiv driving the cascode gates of pa_power and pa_driver (schematic)
* en low, high at 200 ns, low again at 1.3 us. tau_*_ns is large signal (the foot off at first);
* rc_*_ns is the small-signal time constant from the -3 dB point of the filter node's impedance
* (DR12), zrf_*_ohm that impedance at 4.8 GHz. The CS gates sit at 0.62 V so that M4 and M2 load
* the lines as in operation; the stages' drains are on a supply of their own, outside the cell's
* current. No .temp line: ngspice keeps the last one, so a .temp here would hold every corner at its
* value. By hand: edit the .lib lines and vdd, add .temp, and run from benches/ beside a copy of the
* kit's .spiceinit: PDK=ihp-sg13g2 ngspice -b cgdiv_check.sp
.param vdd=1.9
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/cells/pa_cgdiv.spice
.include ../spice/cells/pa_power.spice
.include ../spice/cells/pa_driver.spice

Vdiv vdd 0 {vdd} ac 0
Vload vddl 0 {vdd}
* en: the dc value (high) for op and ac, the pwl (low, then high at 200 ns) for tran
Ven en 0 dc {vdd} pwl(0 0 200n 0 201n {vdd} 1.3u {vdd} 1.301u 0)
* test currents into each line's filter node for the impedance runs
Iips 0 xdut.f_ps dc 0 ac 1
Iidr 0 xdut.f_drv dc 0 ac 0
Vg g 0 0.62
Xdut vdd 0 en vcg_drv vcg_ps pa_cgdiv
Xps g vddl vcg_ps g vddl 0 pa_power
Xdrv g vddl vcg_drv 0 pa_driver

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(en) v(vcg_ps) v(vcg_drv) i(Vdiv) v(xdut.f_ps) v(xdut.f_drv)
save v(xdut.tp_ps) v(xdut.ft_ps) v(xdut.mf_ps) v(xdut.tp_drv) v(xdut.ft_drv) v(xdut.mf_drv)
tran 0.1n 1.5u 0 1n
let ten = 200.5e-9
meas tran idd_off find i(Vdiv) at=190n
meas tran idd_on find i(Vdiv) at=1.2u
meas tran vps find v(vcg_ps) at=1.2u
meas tran vdr find v(vcg_drv) at=1.2u
meas tran vfps find v(xdut.ft_ps) at=1.2u
meas tran vfdr find v(xdut.ft_drv) at=1.2u
meas tran t63_ps when v(vcg_ps)=0.632*vps rise=1
meas tran t63_dr when v(vcg_drv)=0.632*vdr rise=1
let late = (time gt ten) * (time lt 1.25e-6)
let out_ps = abs(v(vcg_ps)/vps - 1) gt 0.01
let out_dr = abs(v(vcg_drv)/vdr - 1) gt 0.01
let vcg_ps_v = vps
let vcg_drv_v = vdr
let vf_ps_v = vfps
let vf_drv_v = vfdr
let i_string_ma = -idd_on*1e3
let idd_off_ua = -idd_off*1e6
let tau_ps_ns = (t63_ps - ten)*1e9
let tau_drv_ns = (t63_dr - ten)*1e9
let settle_ps_ns = (vecmax(time*late*out_ps) - ten)*1e9
let settle_drv_ns = (vecmax(time*late*out_dr) - ten)*1e9
meas tran t50_ps when v(vcg_ps)=50m fall=1 from=1.3u
meas tran t50_dr when v(vcg_drv)=50m fall=1 from=1.3u
meas tran voff_ps max v(vcg_ps) from=100n to=200n
meas tran voff_dr max v(vcg_drv) from=100n to=200n
meas tran voff2_ps find v(vcg_ps) at=1.5u
meas tran voff2_dr find v(vcg_drv) at=1.5u
let off_ns = (max(t50_ps, t50_dr) - 1.3005e-6)*1e9
let voff_mv = max(max(voff_ps, voff_dr), max(voff2_ps, voff2_dr))*1e3
* inner nodes with en low: before en rises, and 200 ns after it falls
let early = (time gt 100e-9) * (time lt 200e-9)
let last = time gt 1.49e-6
let inner = max(max(max(abs(v(xdut.tp_ps)), abs(v(xdut.ft_ps))), abs(v(xdut.mf_ps))), max(max(abs(v(xdut.tp_drv)), abs(v(xdut.ft_drv))), abs(v(xdut.mf_drv))))
let vnode_off_mv = vecmax(inner*(early + last))*1e3
echo "RESULTS"
print vcg_ps_v vcg_drv_v vf_ps_v vf_drv_v i_string_ma idd_off_ua
print tau_ps_ns tau_drv_ns settle_ps_ns settle_drv_ns
print off_ns voff_mv vnode_off_mv
op
ac dec 100 1e5 1e10
meas ac z0_ps find vm(xdut.f_ps) at=1e5
meas ac f3_ps when vm(xdut.f_ps)=0.7071*z0_ps fall=1
meas ac zrf_ps find vm(xdut.f_ps) at=4.8e9
let rc_ps_ns = 1e9/(2*pi*f3_ps)
let zrf_ps_ohm = zrf_ps
print rc_ps_ns zrf_ps_ohm
alter Iips acmag=0
alter Iidr acmag=1
ac dec 100 1e5 1e10
meas ac z0_dr find vm(xdut.f_drv) at=1e5
meas ac f3_dr when vm(xdut.f_drv)=0.7071*z0_dr fall=1
meas ac zrf_dr find vm(xdut.f_drv) at=4.8e9
let rc_drv_ns = 1e9/(2*pi*f3_dr)
let zrf_drv_ohm = zrf_dr
print rc_drv_ns zrf_drv_ohm
* the slope against the supply: vdd alone drives
alter Iidr acmag=0
alter Vdiv acmag=1
ac lin 1 1e3 1e3
let k_ps = vm(vcg_ps)
let k_drv = vm(vcg_drv)
print k_ps k_drv
.endc
.end
