pa_power_ratio: the replica's current ratio of the power stage, pa_power alone (drawn and extracted)
* g and rg are one node, swept by VG; both drains, d and rd, sit on the supply {vdd}; both cascode
* gates on vcg = 0.9 vdd (pa_cgdiv's ratio for the power stage's line). At the gate voltage where
* the power stage draws 30 mA (the quiescent current of row iq_ps) it prints:
*   ratio    I(d)/I(rd), the replica's ratio (N = n_ps/n_rep = 12 today)
*   vg_v     that gate voltage
*   ird_ma   the replica's current there
* The cell's wiring is in the extracted netlist (C only); the straps' resistance is not
* (spice/pa_power_straps.spice), and at DC no capacitance matters, so the row judges the wiring
* and the matching of the units as drawn.
VDD vs 0 {vdd}
VMD vs d 0
VMR vs rd 0
VCG vcg 0 {0.9*vdd}
VG g 0 0.6
XDUT g d vcg g rd 0 pa_power

.control
set num_threads=1
dc VG 0.3 1.2 5m
meas dc vg_v when i(vmd)=30m
meas dc ird find i(vmr) when i(vmd)=30m
let ratio = 30m/ird
let ird_ma = ird*1e3
print ratio vg_v ird_ma
.endc
.end
