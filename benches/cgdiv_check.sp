* cgdiv_check: pa_cgdiv driving the cascode gates of pa_power and pa_driver, referenced to pa_bias (schematic)
* pa_bias closes the replica loop through pa_power and supplies the reference diode node iref that the
* clamp copies; its start-up hold senses vcg_ps. en low, high at 100 ns, low again at 0.7 us.
* Figures at the operating point (en high): vcg_ps_v, vcg_drv_v; i_cell_ma (the cell's whole supply
* current), i_string_ma (the power stage's string, RBP), i_sink_ma (the clamp's sink MK), i_pass_ma;
* clamp_on (1 when the clamp holds the line at Vref, 0 when the line is the string's); vg_ps_v, M3's gate
* (the start-up hold released); vref_v, the clamp's
* threshold referred to the line, from a sweep of the sense offset VBRK (where the pass starts to close);
* k_ps, k_drv the slopes against vdd; zrf_ps_ohm and zrf_vcg_ohm the line's impedance at 4.8 GHz at
* the bypass node and at the port, rc_ps_ns from the impedance's -3 dB point.
* From the transient: settle_ps_ns (last time outside 1 % of the final value after en rises, starting
* from 0 V), tau_ps_ns (63 %), off_ns (both lines under 50 mV after en falls), voff_mv and vnode_off_mv
* (lines and inner nodes with en low), idd_off_ua (the cell with en low); m3_vgd_max_v, m3_vgs_max_v,
* rep_vgd_max_v, m1_vgd_max_v: the lv devices' largest gate-to-drain and gate-to-source voltage from
* en's edge to 0.6 us (the start-up hold keeps them under 1.5 V).
* No .temp line: ngspice keeps the last one. By hand: edit the .lib lines and vdd, add .temp, and run
* from benches/ beside a copy of the kit's .spiceinit: PDK=ihp-sg13g2 ngspice -b cgdiv_check.sp
.param vdd=1.9
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/cells/pa_cgdiv.spice
.include ../spice/cells/pa_bias.spice
.include ../spice/cells/pa_power.spice
.include ../spice/cells/pa_driver.spice

* the cell on a supply of its own (its current), the bias and the stages' drains on another
Vdiv vdd 0 {vdd} ac 0
Vbias vb 0 {vdd}
* en: the dc value (high) for op, dc and ac; the pwl (low, high at 100 ns, low at 0.7 us) for tran
Ven en 0 dc {vdd} pwl(0 0 100n 0 101n {vdd} 0.7u {vdd} 0.701u 0)
Iref vb iref 100u
* trim at mid-code 100
Vt2 t2 0 {vdd}
Vt1 t1 0 0
Vt0 t0 0 0
* test currents for the impedance runs: into the bypass node, and into the port
Iips 0 xdut.f_ps dc 0 ac 0
Iivc 0 vcg_ps dc 0 ac 0
Xdut vdd 0 0 en iref vcg_drv vcg_ps pa_cgdiv
XB vb 0 iref en t2 t1 t0 rg rd g1 g3 vcg_ps 0 pa_bias
Xps g3 vb vcg_ps rg rd 0 pa_power
Xdrv g1 vb vcg_drv 0 pa_driver

.control
set num_threads=1
option method=gear reltol=1e-4
op
let vcg_ps_v = v(vcg_ps)
let vcg_drv_v = v(vcg_drv)
let i_cell_ma = -i(Vdiv)*1e3
let i_sink_ma = @n.xdut.xmk.nsg13_hv_nmos[ids]*1e3
let i_pass_ma = abs(@n.xdut.xmhp.nsg13_hv_pmos[ids])*1e3
let i_string_ma = i_pass_ma - i_sink_ma
let clamp_on = v(xdut.g) gt 0.5*v(vdd)
let vg_ps_v = v(g3)
print vcg_ps_v vcg_drv_v i_cell_ma i_string_ma i_sink_ma i_pass_ma clamp_on vg_ps_v
* the clamp's threshold: the sense offset VBRK swept up until the clamp has pulled r 100 mV below the
* string's value (the sense then sits at Vref at every corner; at ss_hot Vref is above vdd)
dc v.xdut.vbrk -0.9 2.5 0.005
meas dc r0 find v(xdut.r) at=-0.9
meas dc f0 find v(xdut.f_ps) at=-0.9
let rlev = r0 - 0.1
* the first offset at which r has fallen 100 mV; where it never does within the sweep (ss_hot: Vref
* above vdd) vbrk_th reads the sweep's end and vref_v is a lower bound, with clamp_reach = 0
let sw = -0.9 + 0.005*vector(length(v(xdut.r)))
let down = v(xdut.r) lt rlev
let vbrk_th = vecmin(sw*down + 2.5*(1 - down))
let clamp_reach = vecmax(down)
let vref_v = (rlev + vbrk_th)*f0/r0
print vref_v clamp_reach
tran 0.1n 0.9u 0 1n
let ten = 100.5e-9
meas tran idd_off find i(Vdiv) at=90n
meas tran vps find v(vcg_ps) at=0.6u
meas tran vdr find v(vcg_drv) at=0.6u
meas tran t63_ps when v(vcg_ps)=0.632*vps rise=1
let late = (time gt ten) * (time lt 0.65e-6)
let out_ps = abs(v(vcg_ps)/vps - 1) gt 0.01
let out_dr = abs(v(vcg_drv)/vdr - 1) gt 0.01
let idd_off_ua = -idd_off*1e6
let tau_ps_ns = (t63_ps - ten)*1e9
let settle_ps_ns = (vecmax(time*late*out_ps) - ten)*1e9
let settle_drv_ns = (vecmax(time*late*out_dr) - ten)*1e9
meas tran t50_ps when v(vcg_ps)=50m fall=1 from=0.7u
meas tran t50_dr when v(vcg_drv)=50m fall=1 from=0.7u
meas tran voff_ps max v(vcg_ps) from=50n to=100n
meas tran voff_dr max v(vcg_drv) from=50n to=100n
meas tran voff2_ps find v(vcg_ps) at=0.9u
meas tran voff2_dr find v(vcg_drv) at=0.9u
let off_ns = (max(t50_ps, t50_dr) - 0.7005e-6)*1e9
let voff_mv = max(max(voff_ps, voff_dr), max(voff2_ps, voff2_dr))*1e3
* inner nodes with en low: before en rises, and 190 ns after it falls
let early = (time gt 50e-9) * (time lt 100e-9)
let last = time gt 0.89e-6
let inner_ps = max(max(abs(v(xdut.r)), abs(v(xdut.s))), max(abs(v(xdut.g)), abs(v(xdut.x))))
let inner_dr = max(max(abs(v(xdut.tp_drv)), abs(v(xdut.ft_drv))), abs(v(xdut.mf_drv)))
let vnode_off_mv = vecmax(max(inner_ps, inner_dr)*(early + last))*1e3
* lv devices during the start-up: M3 and the replica in pa_power, M1 in pa_driver
let edge = (time gt 100e-9) * (time lt 0.6e-6)
let m3_vgd_max_v = vecmax(abs(v(g3) - v(xps.mid))*edge)
let m3_vgs_max_v = vecmax(abs(v(g3))*edge)
let rep_vgd_max_v = vecmax(abs(v(rg) - v(xps.rmid))*edge)
let m1_vgd_max_v = vecmax(abs(v(g1) - v(xdrv.mid))*edge)
print tau_ps_ns settle_ps_ns settle_drv_ns idd_off_ua off_ns voff_mv vnode_off_mv
print m3_vgd_max_v m3_vgs_max_v rep_vgd_max_v m1_vgd_max_v
* impedance of the power stage's line at the bypass node and at the port
op
alter Iips acmag=1
ac dec 50 1e5 1e10
meas ac z0_ps find vm(xdut.f_ps) at=1e5
meas ac f3_ps when vm(xdut.f_ps)=0.7071*z0_ps fall=1
meas ac zrf_ps find vm(xdut.f_ps) at=4.8e9
let rc_ps_ns = 1e9/(2*pi*f3_ps)
let zrf_ps_ohm = zrf_ps
print rc_ps_ns zrf_ps_ohm
alter Iips acmag=0
alter Iivc acmag=1
ac lin 1 4.8e9 4.8e9
let zrf_vcg_ohm = vm(vcg_ps)
print zrf_vcg_ohm
* the slope against the supply: vdd alone drives
alter Iivc acmag=0
alter Vdiv acmag=1
ac lin 1 1e3 1e3
let k_ps = real(v(vcg_ps))
let k_drv = real(v(vcg_drv))
print k_ps k_drv
.endc
.end
