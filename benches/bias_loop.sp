bias_loop: loop gain of the replica bias loop (pa_bias with the replica in pa_power), DR9
* Broken at the replica's gate: rg (10 pF, low impedance) drives only that gate (about 0.3 pF), so an
* injection there sees the loop as it is. Lbrk closes the loop at DC, Cinj injects the test voltage;
* T = -v(rg)/v(rgr).
.include ../spice/cells/pa_bias.spice
.include ../spice/cells/pa_power.spice
.include ../spice/cells/pa_driver.spice
.include ../spice/cells/pa_cgdiv.spice

Vdd vdd 0 {vdd}
* bench reference current into iref, from an ideal source at vdd
Iref vdd iref 100u
* enabled, trim at mid-code 100
Ven en 0 {vdd}
Vt2 t2 0 {vdd}
Vt1 t1 0 0
Vt0 t0 0 0
* the cascode gates from the divider cell, as in the amplifier
XC vdd 0 0 en iref vcgd vcg pa_cgdiv
* stage drains at vdd through ammeters
Vps vdd dps 0
Vdr vdd ddr 0
Vrd rd rdp 0
XB vdd 0 iref en t2 t1 t0 rg rd vg_drv vg_ps vcg 0 pa_bias
XP vg_ps dps vcg rgr rdp 0 pa_power
XD vg_drv ddr vcgd 0 pa_driver
* the RF networks' coupling capacitors at the two CS gates (AC ground at their far side)
Ccps vg_ps 0 3p
Ccdr vg_drv 0 1p
* loop break at the replica's gate
Lbrk rg rgr 1G
Cinj rgr inj 1
Vinj inj 0 dc 0 ac 1

.control
set num_threads=1
option reltol=1e-4
op
let bias_op_irep_ma = i(Vrd)*1e3
let bias_op_iq_ps_ma = i(Vps)*1e3
let bias_op_rg_v = v(rg)
print bias_op_irep_ma bias_op_iq_ps_ma bias_op_rg_v
ac dec 50 1k 20G
let tl = -v(rg)/v(rgr)
let tl_db = db(tl)
let tl_deg = 180/pi*cph(tl)
meas ac ugf_hz when tl_db=0 fall=1
meas ac ph_ugf_deg find tl_deg when tl_db=0 fall=1
meas ac bias_dc_gain_db find tl_db at=1k
let bias_pm_deg = 180 + ph_ugf_deg
let bias_ugf_mhz = ugf_hz/1e6
print bias_pm_deg bias_ugf_mhz bias_dc_gain_db
wrdata bias_loop_gain.txt tl_db tl_deg
.endc
.end
