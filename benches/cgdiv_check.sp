* cgdiv_check: pa_cgdiv driving the cascode gates of pa_power and pa_driver (schematic)
* en is low, steps high at 200 ns and low again at 1.3 us. Prints, for each line (ps, drv):
*   k_ps, k_drv         vcg/vdd with en high
*   i_string_ma         the cell's supply current with en high (both strings)
*   idd_off_ua          the cell's supply current with en low
*   tau_*_ns            time from en rising to 63 % of the final vcg
*   settle_*_ns         time from en rising until vcg stays within 1 % of its final value
*   off_ns, voff_mv     time for both lines to fall below 50 mV after en falls; highest line
*                       voltage with en low (DR7)
*   rc_*_ns             small-signal time constant of the line's filter node, from the -3 dB
*                       point of its impedance with en high (string, bypass and stage gate; DR12)
*   zrf_*_ohm           that node's impedance at 4.8 GHz (bypass, with the gate branch across it)
* The CS gates are held at the 30 mA bias (0.62 V at tt) so that M4 and M2 load the lines as in
* operation; the stages' drains sit on a supply of their own, outside the cell's current.
* Corners: edit the .lib lines, vdd and .temp (tt, 1.9 V, 27 C as written).
* Run from benches/ beside a copy of the kit's .spiceinit: PDK=ihp-sg13g2 ngspice -b cgdiv_check.sp
.param vdd=1.9
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include ../spice/cells/pa_cgdiv.spice
.include ../spice/cells/pa_power.spice
.include ../spice/cells/pa_driver.spice

Vdiv vdd 0 {vdd}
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
tran 0.1n 1.5u 0 1n
let ten = 200.5e-9
meas tran idd_off find i(Vdiv) at=190n
meas tran idd_on find i(Vdiv) at=1.2u
meas tran vps find v(vcg_ps) at=1.2u
meas tran vdr find v(vcg_drv) at=1.2u
meas tran vsupply find v(vdd) at=1.2u
meas tran t63_ps when v(vcg_ps)=0.632*vps rise=1
meas tran t63_dr when v(vcg_drv)=0.632*vdr rise=1
let late = (time gt ten) * (time lt 1.25e-6)
let out_ps = abs(v(vcg_ps)/vps - 1) gt 0.01
let out_dr = abs(v(vcg_drv)/vdr - 1) gt 0.01
let k_ps = vps/vsupply
let k_drv = vdr/vsupply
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
echo "RESULTS"
print k_ps k_drv i_string_ma idd_off_ua
print tau_ps_ns tau_drv_ns settle_ps_ns settle_drv_ns
print off_ns voff_mv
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
.endc
.end
