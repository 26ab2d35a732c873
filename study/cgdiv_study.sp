* cgdiv_study: the cascode-gate string with a diode foot, alone, stepped over its knobs
*
* Each line is a string from vdd through an hv pmos head switch (on) and a top rppd Rt to the
* line, then a bottom rppd Rb to a foot of one or two diode-connected sg13_hv_nmos to vss:
*     vcg = Vf + k (vdd - Vf),   k = (Rb + rd) / (Rt + Rb + rd),   rd = the foot's 1/gm
* Source resistance of the line Rs = (Rhead + Rt) || (Rb + rd); time constant tau = Rs * Cline,
* Cline = the line's bypass (cap_cmim, so the cap corner acts) plus the stage's gate as the line
* sees it (M4: 2.5 pF, M2: 1 pF; from cgdiv_check's rc/Rs with the stages in place).
* The driver's string is the power stage's scaled by sdrv = Cps/Cdrv (Rt and Rb times sdrv, foot
* and head widths over sdrv): the same current density in the foot, so the same vcg, and the
* same time constant on a third of the capacitance.
*
* Steps: foot (nd diodes, each W = wd at L = ld), Rt of the power-stage string, kb = Rb/Rt.
* Prints, for each step, with the step's name as suffix (f<nd>w<wd um>l<ld*100>_r<Rt>_k<kb*100>):
*   vps_*, vdrv_*   vcg of each line at the corner, V
*   i_*             both strings' current from vdd, mA
*   kps_*           small-signal slope dvcg_ps/dvdd at the corner, V/V
*   rs_*            the power-stage line's source resistance, ohm
*   tps_*, tdrv_*   each line's time constant, ns (DR12: at most 20)
* Run: signoff sim study/study.toml cgdiv_study --corner C [--at vdd=1.7] --out build/...
.param wd=120u ld=0.45u nd=2 rt=650 kb=0.1 sdrv=3

* one string: head pmos (on, gate en_b at vss), Rt, line vcg, Rb, foot
.subckt cgstring vdd vss vcg rt=650 rb=65 wd=120u ld=0.45u nd=2 wh=160u
XMH tp vss vdd vdd sg13_hv_pmos w={wh} l=0.45u ng={max(1,floor(wh/10u+0.5))} m=1
* rppd: R = 260 ohm/sq * l/w plus 35 ohm um / w at each end
XRT tp vcg vss rppd w=2u l={(rt-35)/260*2u} b=0 m=1
XRB vcg ft vss rppd w=8u l={max(rb-8.75,2)/260*8u} b=0 m=1
XD2 ft ft mf vss sg13_hv_nmos w={wd} l={ld} ng={max(1,floor(wd/10u+0.5))} m=1
XD1 mf mf vss vss sg13_hv_nmos w={wd} l={ld} ng={max(1,floor(wd/10u+0.5))} m=1
* a one-diode foot: D2 shorted
RS1 ft mf {nd > 1.5 ? 1e12 : 1e-3}
.ends

Vps dps 0 {vdd} ac 0
Vdrv ddrv 0 {vdd} ac 0
* (an instance's expressions see its own parameters once set: the scaled values are global)
.param rbps={rt*kb} rtdrv={rt*sdrv} rbdrv={rt*kb*sdrv} wddrv={wd/sdrv} whdrv={160u/sdrv}
Xps dps 0 vps cgstring rt={rt} rb={rbps} wd={wd} ld={ld} nd={nd} wh=160u
Xdrv ddrv 0 vdrv cgstring rt={rtdrv} rb={rbdrv} wd={wddrv} ld={ld} nd={nd} wh={whdrv}
* test currents into the lines for their source resistance
Ips 0 vps dc 0 ac 0
Idrv 0 vdrv dc 0 ac 0
* the lines' bypasses alone, to read their capacitance at the corner: 12 and 4 of 47u x 47u
Vcp cp 0 dc 0 ac 0
XCP cp 0 cap_cmim w=47u l=47u m=12
Vcd cd 0 dc 0 ac 0
XCD cd 0 cap_cmim w=47u l=47u m=4

.control
set num_threads=1
* line capacitances at this corner
alter Vcp acmag=1
alter Vcd acmag=1
ac lin 1 1meg 1meg
setplot const
let cps = abs(imag(ac1.vcp#branch))/(2*pi*1e6) + 2.5e-12
let cdrv = abs(imag(ac1.vcd#branch))/(2*pi*1e6) + 1e-12
let cps_pf = cps*1e12
let cdrv_pf = cdrv*1e12
print cps_pf cdrv_pf
alter Vcp acmag=0
alter Vcd acmag=0
* the feet: nd diodes of wd (um) at ld (um*100)
setplot const
compose fnd values 2   2   2   2   1  1
compose fwd values 80  120 160 240 20 40
compose fld values 45  45  45  80  45 45
let ii = 0
while ii < length(fnd)
 let tnd = fnd[ii]
 let twd = fwd[ii]
 let tld = fld[ii]
 let wdm = twd*1e-6
 let ldm = tld*1e-8
 foreach r 450 550 650 800 1000
  foreach k 5 10 20 35 70 150
   set nm = f{$&tnd}w{$&twd}l{$&tld}_r{$r}_k{$k}
   let kbv = $k/100
   alterparam nd=$&tnd
   alterparam wd=$&wdm
   alterparam ld=$&ldm
   alterparam rt=$r
   alterparam kb=$&kbv
   reset
   op
   let vps_$nm = v(vps)
   let vdrv_$nm = v(vdrv)
   let i_$nm = -(i(Vps)+i(Vdrv))*1e3
   print vps_$nm vdrv_$nm i_$nm
   alter Ips acmag=1
   ac lin 1 1k 1k
   let rs_$nm = vm(vps)
   let tps_$nm = vm(vps)*const.cps*1e9
   print rs_$nm tps_$nm
   alter Ips acmag=0
   alter Idrv acmag=1
   ac lin 1 1k 1k
   let tdrv_$nm = vm(vdrv)*const.cdrv*1e9
   print tdrv_$nm
   alter Idrv acmag=0
   alter Vps acmag=1
   ac lin 1 1k 1k
   let kps_$nm = vm(vps)
   print kps_$nm
   setplot const
  end
 end
 let ii = ii + 1
end
.endc
.end
