pa_power_ratio: the replica's current ratio of the power stage, pa_power alone (drawn and extracted)
* ratio = I(d)/I(rd) at the gate voltage (g and rg on one node) where the power stage draws 30 mA.
* Both cascode gates on a fixed 1.65 V, within pa_cgdiv's line over the corners. The straps' resistance
* (spice/pa_power_straps.spice) is not in the extracted cell and at DC no capacitance matters, so the
* row judges the wiring and the matching of the units as drawn.
VDD vs 0 {vdd}
VMD vs d 0
VMR vs rd 0
VCG vcg 0 1.65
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
