v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_cgdiv: cascode-gate lines of Piaro's two stages} -600 -1300 0 0 0.35 0.35 {}
T {Power-stage line (vcg_ps): a string from vdd (pass MHP, en switch MHS, top leg RTP at node r, bottom leg RBP) that puts the line at
0.965 vdd when the clamp is idle, and a one-sided clamp that holds the line down to Vref when the supply and the devices are fast.
The clamp senses r with MS, a replica of M4 (M4's current per square) whose source sits on MT, a triode hv nmos with its gate on vdd that
plays M3's knee: the stack carries the reference current (a copy of pa_bias's reference diode, ahead of the trim legs) exactly when r is at
Vref, so Vref follows M4's capability over process, temperature and supply, and is above vdd at ss_hot (the clamp cannot engage there).
Above Vref the stack's current, mirrored 1:1 by MPS/MPO, lifts g and throttles MHP (the line's clamp in DC, no current wasted in a sink);
10 % further up MPK lifts x and the wide sink MK pulls r down, and MKC/MPB/MPBO let the sink's current throttle MHP at once.
Loops: g (the pass's loop) and x (the sink's) are the dominant nodes, the line's 40 pF behind RTP the second low pole; RGZ/CGZ at g and RXZ/CXZ at x
make those nodes resistive where the loops cross over, and RTP's zero with the 40 pF adds phase (benches/clamp_loop.sp).
LEVEL ELEMENT: MT's width sets Vref at every corner (study/clamp_study.sp steps it).
Driver line (vcg_drv): the string on a two-diode foot, unchanged.
en low: MHS and MHD open, both lines, g, x (gz, xz through RGZ, RXZ), the feet and the mirrors' inner nodes ng, nx pulled to vss, the sense mirror's p and kb pulled to vdd; pa_bias shorts iref, so the clamp's reference is off too.
Every MOS is sg13_hv: each has a terminal at vdd, en or en_b, or can span more than 1.5 V with en low.
Ports in .subckt order (sim_pinnumber): vdd vss vss_ps en iref vcg_drv vcg_ps. vss_ps: the power stage's ground, return of the line's bypass.
Figures: benches/cgdiv_check.sp (levels, currents, settling, en low, slope, impedance), benches/clamp_loop.sp (phase margin).} -600 -1250 0 0 0.2 0.2 {}
C {iopin.sym} -580 -900 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -580 -870 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} -580 -840 0 0 {name=p3 lab=vss_ps sim_pinnumber=3}
C {iopin.sym} -580 -810 0 0 {name=p4 lab=en sim_pinnumber=4}
C {iopin.sym} -580 -780 0 0 {name=p5 lab=iref sim_pinnumber=5}
C {iopin.sym} -580 -750 0 0 {name=p6 lab=vcg_drv sim_pinnumber=6}
C {iopin.sym} -580 -720 0 0 {name=p7 lab=vcg_ps sim_pinnumber=7}
T {Inverter en -> en_b} -320 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -900 0 0 {name=MIP
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -280 -930 -280 -950 {lab=vdd}
C {lab_pin.sym} -280 -950 0 1 {name=lp1 sig_type=std_logic lab=vdd}
N -280 -870 -280 -850 {lab=en_b}
C {lab_pin.sym} -280 -850 0 1 {name=lp2 sig_type=std_logic lab=en_b}
N -280 -900 -190 -900 {lab=vdd}
C {lab_pin.sym} -190 -900 0 1 {name=lp3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -900 0 0 {name=lp4 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -760 0 0 {name=MIN
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -280 -790 -280 -810 {lab=en_b}
C {lab_pin.sym} -280 -810 0 1 {name=lp5 sig_type=std_logic lab=en_b}
N -280 -730 -280 -710 {lab=vss}
C {lab_pin.sym} -280 -710 0 1 {name=lp6 sig_type=std_logic lab=vss}
N -280 -760 -190 -760 {lab=vss}
C {lab_pin.sym} -190 -760 0 1 {name=lp7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 -760 0 0 {name=lp8 sig_type=std_logic lab=en}
T {MIP, MIN: hv, en is a CMOS level at vdd; they drive 1.1 mm of switch gates (MHS, MHD, the pull-downs), en_b in about 1 ns.} -100 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 -760 0 0 {name=CWE
model=cparasitic
C=40f
spiceprefix=X
}
N 60 -790 60 -810 {lab=en_b}
C {lab_pin.sym} 60 -810 0 1 {name=lp9 sig_type=std_logic lab=en_b}
N 60 -730 60 -710 {lab=vss}
C {lab_pin.sym} 60 -710 0 1 {name=lp10 sig_type=std_logic lab=vss}
T {CWE: en_b's wire to the switches across the cell, about 400 um of 1 um metal2: 40 fF.} 260 -800 0 0 0.2 0.2 {}
T {Power-stage line (vcg_ps): string and pass} -2500 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2400 -600 0 0 {name=MHP
l=0.45u
w=350u
ng=35
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -2380 -630 -2380 -650 {lab=vdd}
C {lab_pin.sym} -2380 -650 0 1 {name=lp11 sig_type=std_logic lab=vdd}
N -2380 -570 -2380 -550 {lab=h}
C {lab_pin.sym} -2380 -550 0 1 {name=lp12 sig_type=std_logic lab=h}
N -2380 -600 -2290 -600 {lab=vdd}
C {lab_pin.sym} -2290 -600 0 1 {name=lp13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2420 -600 0 0 {name=lp14 sig_type=std_logic lab=g}
T {MHP: the pass, which the clamp throttles; 350u: 36 ohm fully on at ss_hot, the largest share of the string's top that keeps the line's settling in budget.} -2200 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2400 -450 0 0 {name=MHS
l=0.45u
w=1000u
ng=100
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -2380 -480 -2380 -500 {lab=h}
C {lab_pin.sym} -2380 -500 0 1 {name=lp15 sig_type=std_logic lab=h}
N -2380 -420 -2380 -400 {lab=r}
C {lab_pin.sym} -2380 -400 0 1 {name=lp16 sig_type=std_logic lab=r}
N -2380 -450 -2290 -450 {lab=vdd}
C {lab_pin.sym} -2290 -450 0 1 {name=lp17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -2420 -450 0 0 {name=lp18 sig_type=std_logic lab=en_b}
T {MHS: en switch in series with the pass (g stays at vss with en low, so the pass is on the moment en rises); 1000u: 13 ohm at ss_hot.} -2200 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2400 -300 0 0 {name=MGL
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -2380 -330 -2380 -350 {lab=g}
C {lab_pin.sym} -2380 -350 0 1 {name=lp19 sig_type=std_logic lab=g}
N -2380 -270 -2380 -250 {lab=vss}
C {lab_pin.sym} -2380 -250 0 1 {name=lp20 sig_type=std_logic lab=vss}
N -2380 -300 -2290 -300 {lab=vss}
C {lab_pin.sym} -2290 -300 0 1 {name=lp21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2420 -300 0 0 {name=lp22 sig_type=std_logic lab=en_b}
T {MGL: holds g at vss with en low, so that the string starts fully on.} -2200 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -2380 -150 0 0 {name=RTP
w=20u
l=3.58u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
N -2380 -180 -2380 -200 {lab=r}
C {lab_pin.sym} -2380 -200 0 1 {name=lp23 sig_type=std_logic lab=r}
N -2380 -120 -2380 -100 {lab=f_ps}
C {lab_pin.sym} -2380 -100 0 1 {name=lp24 sig_type=std_logic lab=f_ps}
T {RTP: top leg, 50 ohm: with the 40 pF its zero (80 MHz) adds phase to the clamp's loops; string top MHP + MHS + RTP about 100 ohm at ss_hot, tau 4.5 ns.} -2180 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -2380 0 0 0 {name=RBP
w=2u
l=19.73u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
N -2380 -30 -2380 -50 {lab=f_ps}
C {lab_pin.sym} -2380 -50 0 1 {name=lp25 sig_type=std_logic lab=f_ps}
N -2380 30 -2380 50 {lab=vss}
C {lab_pin.sym} -2380 50 0 1 {name=lp26 sig_type=std_logic lab=vss}
T {RBP: bottom leg, 2.6 kohm: 0.965 vdd at the idle corners (1.64 V at 1.7 V), 0.5 mA at the clamped ones.} -2180 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -2380 150 0 0 {name=CBP[1:12]
model=cap_cmim
w=47u
l=47u
m=1
spiceprefix=X
}
N -2380 120 -2380 100 {lab=f_ps}
C {lab_pin.sym} -2380 100 0 1 {name=lp27 sig_type=std_logic lab=f_ps}
N -2380 180 -2380 200 {lab=vss_ps}
C {lab_pin.sym} -2380 200 0 1 {name=lp28 sig_type=std_logic lab=vss_ps}
T {CBP: RF bypass, 12 x 47u x 47u = 40 pF to the power stage's ground vss_ps: 0.83 ohm at 4.8 GHz.} -2180 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2400 300 0 0 {name=MLP
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -2380 270 -2380 250 {lab=f_ps}
C {lab_pin.sym} -2380 250 0 1 {name=lp29 sig_type=std_logic lab=f_ps}
N -2380 330 -2380 350 {lab=vss}
C {lab_pin.sym} -2380 350 0 1 {name=lp30 sig_type=std_logic lab=vss}
N -2380 300 -2290 300 {lab=vss}
C {lab_pin.sym} -2290 300 0 1 {name=lp31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -2420 300 0 0 {name=lp32 sig_type=std_logic lab=en_b}
T {MLP: pulls the line to vss with en low (r follows through RTP); off it leaks pA.} -2200 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -2380 450 0 0 {name=RGP
w=200u
l=0.5u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
N -2380 420 -2380 400 {lab=f_ps}
C {lab_pin.sym} -2380 400 0 1 {name=lp33 sig_type=std_logic lab=f_ps}
N -2380 480 -2380 500 {lab=vcg_ps}
C {lab_pin.sym} -2380 500 0 1 {name=lp34 sig_type=std_logic lab=vcg_ps}
T {RGP: series gate resistor of M4, about 1 ohm, damps the cascode; the port is its gate side.} -2180 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -2380 600 0 0 {name=CWP1
model=cparasitic
C=150f
spiceprefix=X
}
N -2380 570 -2380 550 {lab=f_ps}
C {lab_pin.sym} -2380 550 0 1 {name=lp35 sig_type=std_logic lab=f_ps}
N -2380 630 -2380 650 {lab=vss}
C {lab_pin.sym} -2380 650 0 1 {name=lp36 sig_type=std_logic lab=vss}
T {CWP1: the filter node across the MIM array and to RGP, about 400 um of 10 um metal3: 150 fF.} -2180 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -2380 750 0 0 {name=CWP2
model=cparasitic
C=100f
spiceprefix=X
}
N -2380 720 -2380 700 {lab=vcg_ps}
C {lab_pin.sym} -2380 700 0 1 {name=lp37 sig_type=std_logic lab=vcg_ps}
N -2380 780 -2380 800 {lab=vss}
C {lab_pin.sym} -2380 800 0 1 {name=lp38 sig_type=std_logic lab=vss}
T {CWP2: vcg_ps from RGP to M4's gate strap, about 300 um of 10 um metal3: 100 fF.} -2180 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -2380 900 0 0 {name=CWR
model=cparasitic
C=60f
spiceprefix=X
}
N -2380 870 -2380 850 {lab=r}
C {lab_pin.sym} -2380 850 0 1 {name=lp39 sig_type=std_logic lab=r}
N -2380 930 -2380 950 {lab=vss}
C {lab_pin.sym} -2380 950 0 1 {name=lp40 sig_type=std_logic lab=vss}
T {CWR: r from MHS through RTP to MK and MS, about 300 um of 5 um metal3: 60 fF.} -2180 860 0 0 0.2 0.2 {}
T {Power-stage line: the clamp} -1400 -700 0 0 0.25 0.25 {}
C {vsource.sym} -1280 -600 0 0 {name=VBRK
value=0
savecurrent=false
}
N -1280 -630 -1280 -650 {lab=sr}
C {lab_pin.sym} -1280 -650 0 1 {name=lp41 sig_type=std_logic lab=sr}
N -1280 -570 -1280 -550 {lab=r}
C {lab_pin.sym} -1280 -550 0 1 {name=lp42 sig_type=std_logic lab=r}
T {VBRK: 0 V, the clamp loop's break point for benches/clamp_loop.sp (MS's gate, high impedance, on the r side).} -1080 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 -450 0 0 {name=MS
l=1.35u
w=42u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -1280 -480 -1280 -500 {lab=p}
C {lab_pin.sym} -1280 -500 0 1 {name=lp43 sig_type=std_logic lab=p}
N -1280 -420 -1280 -400 {lab=s}
C {lab_pin.sym} -1280 -400 0 1 {name=lp44 sig_type=std_logic lab=s}
N -1280 -450 -1190 -450 {lab=vss}
C {lab_pin.sym} -1190 -450 0 1 {name=lp45 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1320 -450 0 0 {name=lp46 sig_type=std_logic lab=sr}
T {MS: replica of M4 (600 uA in 42u/1.35u, 0.86 times M4's peak current per square): its density sets the level at ff_cold against ff_hot, three times M4's length against the kit's 3 nm length error per instance, 57 um2 for vcg_ps's sigma.} -1100 -490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 -300 0 0 {name=MT
l=1.35u
w=26u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -1280 -330 -1280 -350 {lab=s}
C {lab_pin.sym} -1280 -350 0 1 {name=lp47 sig_type=std_logic lab=s}
N -1280 -270 -1280 -250 {lab=vss}
C {lab_pin.sym} -1280 -250 0 1 {name=lp48 sig_type=std_logic lab=vss}
N -1280 -300 -1190 -300 {lab=vss}
C {lab_pin.sym} -1190 -300 0 1 {name=lp49 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1320 -300 0 0 {name=lp50 sig_type=std_logic lab=vdd}
T {MT: triode, gate on vdd: M3's knee under the replica (0.12-0.26 V), higher on slow, hot or low-supply parts. LEVEL ELEMENT: 26u; 1u wider lowers Vref about 4 mV at ff_cold and 8 mV at ff_hot (MS's width sets the two apart).} -1100 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1280 -150 0 0 {name=CS[1:6]
model=cap_cmim
w=47u
l=47u
m=1
spiceprefix=X
}
N -1280 -180 -1280 -200 {lab=s}
C {lab_pin.sym} -1280 -200 0 1 {name=lp51 sig_type=std_logic lab=s}
N -1280 -120 -1280 -100 {lab=vss}
C {lab_pin.sym} -1280 -100 0 1 {name=lp52 sig_type=std_logic lab=vss}
T {CS: 20 pF across MT: above 25 MHz MS works undegenerated, which doubles the clamp's transconductance where the loop crosses over.} -1080 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 0 0 0 {name=MPS
l=1.25u
w=150u
ng=15
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -1280 -30 -1280 -50 {lab=vdd}
C {lab_pin.sym} -1280 -50 0 1 {name=lp53 sig_type=std_logic lab=vdd}
N -1280 30 -1280 50 {lab=p}
C {lab_pin.sym} -1280 50 0 1 {name=lp54 sig_type=std_logic lab=p}
N -1280 0 -1190 0 {lab=vdd}
C {lab_pin.sym} -1190 0 0 1 {name=lp55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1320 0 0 0 {name=lp56 sig_type=std_logic lab=p}
T {MPS: diode of the sense current; 150u/1.25u: its pole (about 700 MHz) against its match with MPO, and 0.6-0.9 V left for MS's drain.} -1100 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 150 0 0 {name=MPO
l=1.25u
w=150u
ng=15
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -1280 120 -1280 100 {lab=vdd}
C {lab_pin.sym} -1280 100 0 1 {name=lp57 sig_type=std_logic lab=vdd}
N -1280 180 -1280 200 {lab=g}
C {lab_pin.sym} -1280 200 0 1 {name=lp58 sig_type=std_logic lab=g}
N -1280 150 -1190 150 {lab=vdd}
C {lab_pin.sym} -1190 150 0 1 {name=lp59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1320 150 0 0 {name=lp60 sig_type=std_logic lab=p}
T {MPO: the sense current 1:1 into g, against NGC/NG: g rises, and MHP closes, once the replica carries its 600 uA; 1:1 for the loop's gain and the best match.} -1100 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 300 0 0 {name=MPK
l=1.25u
w=25u
ng=3
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -1280 270 -1280 250 {lab=vdd}
C {lab_pin.sym} -1280 250 0 1 {name=lp61 sig_type=std_logic lab=vdd}
N -1280 330 -1280 350 {lab=x}
C {lab_pin.sym} -1280 350 0 1 {name=lp62 sig_type=std_logic lab=x}
N -1280 300 -1190 300 {lab=vdd}
C {lab_pin.sym} -1190 300 0 1 {name=lp63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1320 300 0 0 {name=lp64 sig_type=std_logic lab=p}
T {MPK: a sixth of the sense current into x, against NXC/NX at 1.1 times its share: the sink engages 10 % of current above Vref.} -1100 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 450 0 0 {name=NGC
l=1u
w=480u
ng=120
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -1280 420 -1280 400 {lab=g}
C {lab_pin.sym} -1280 400 0 1 {name=lp65 sig_type=std_logic lab=g}
N -1280 480 -1280 500 {lab=ng}
C {lab_pin.sym} -1280 500 0 1 {name=lp66 sig_type=std_logic lab=ng}
N -1280 450 -1190 450 {lab=vss}
C {lab_pin.sym} -1190 450 0 1 {name=lp67 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1320 450 0 0 {name=lp68 sig_type=std_logic lab=iref}
T {NGC, NG: 120 self-cascoded units of pa_bias's reference (4u/1u over 2u/2u, 5 uA each) on its diode node: 600 uA, ahead of the trim legs.} -1100 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 600 0 0 {name=NG
l=2u
w=240u
ng=120
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -1280 570 -1280 550 {lab=ng}
C {lab_pin.sym} -1280 550 0 1 {name=lp69 sig_type=std_logic lab=ng}
N -1280 630 -1280 650 {lab=vss}
C {lab_pin.sym} -1280 650 0 1 {name=lp70 sig_type=std_logic lab=vss}
N -1280 600 -1190 600 {lab=vss}
C {lab_pin.sym} -1190 600 0 1 {name=lp71 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1320 600 0 0 {name=lp72 sig_type=std_logic lab=iref}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 750 0 0 {name=NXC
l=1u
w=88u
ng=22
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -1280 720 -1280 700 {lab=x}
C {lab_pin.sym} -1280 700 0 1 {name=lp73 sig_type=std_logic lab=x}
N -1280 780 -1280 800 {lab=nx}
C {lab_pin.sym} -1280 800 0 1 {name=lp74 sig_type=std_logic lab=nx}
N -1280 750 -1190 750 {lab=vss}
C {lab_pin.sym} -1190 750 0 1 {name=lp75 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1320 750 0 0 {name=lp76 sig_type=std_logic lab=iref}
T {NXC, NX: 22 units, 110 uA: holds x, and the sink, off until the sense current passes 1.1 times its value.} -1100 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 900 0 0 {name=NX
l=2u
w=44u
ng=22
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -1280 870 -1280 850 {lab=nx}
C {lab_pin.sym} -1280 850 0 1 {name=lp77 sig_type=std_logic lab=nx}
N -1280 930 -1280 950 {lab=vss}
C {lab_pin.sym} -1280 950 0 1 {name=lp78 sig_type=std_logic lab=vss}
N -1280 900 -1190 900 {lab=vss}
C {lab_pin.sym} -1190 900 0 1 {name=lp79 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1320 900 0 0 {name=lp80 sig_type=std_logic lab=iref}
C {sg13g2_pr/rppd.sym} -1280 1050 0 0 {name=RXZ
w=1u
l=46.4u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
N -1280 1020 -1280 1000 {lab=x}
C {lab_pin.sym} -1280 1000 0 1 {name=lpRXZ1 sig_type=std_logic lab=x}
N -1280 1080 -1280 1100 {lab=xz}
C {lab_pin.sym} -1280 1100 0 1 {name=lpRXZ2 sig_type=std_logic lab=xz}
T {RXZ: 12 kohm in series with CXZ, a zero at 9 MHz: x is resistive where the sink's loop crosses over, whose other low pole is the line's 40 pF.} -1080 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1280 1200 0 0 {name=CXZ
model=cap_cmim
w=31.6u
l=31.6u
m=1
spiceprefix=X
}
N -1280 1170 -1280 1150 {lab=xz}
C {lab_pin.sym} -1280 1150 0 1 {name=lpCXZ1 sig_type=std_logic lab=xz}
N -1280 1230 -1280 1250 {lab=vss}
C {lab_pin.sym} -1280 1250 0 1 {name=lpCXZ2 sig_type=std_logic lab=vss}
T {CXZ: 1.5 pF, several times x's own capacitance, so that x's pole lies well under the zero; no DC path, so the sink's threshold stays.} -1080 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1280 1350 0 0 {name=RGZ
w=1u
l=30.8u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
N -1280 1320 -1280 1300 {lab=g}
C {lab_pin.sym} -1280 1300 0 1 {name=lpRGZ1 sig_type=std_logic lab=g}
N -1280 1380 -1280 1400 {lab=gz}
C {lab_pin.sym} -1280 1400 0 1 {name=lpRGZ2 sig_type=std_logic lab=gz}
T {RGZ: 8 kohm in series with CGZ, a zero at 50 MHz: g turns resistive where the pass loop crosses over (50-80 MHz at the engaged corners).} -1080 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1280 1500 0 0 {name=CGZ
model=cap_cmim
w=16.3u
l=16.3u
m=1
spiceprefix=X
}
N -1280 1470 -1280 1450 {lab=gz}
C {lab_pin.sym} -1280 1450 0 1 {name=lpCGZ1 sig_type=std_logic lab=gz}
N -1280 1530 -1280 1550 {lab=vdd}
C {lab_pin.sym} -1280 1550 0 1 {name=lpCGZ2 sig_type=std_logic lab=vdd}
T {CGZ: 0.4 pF, about MHP's gate (larger slows the line's settling at the slow corners); to vdd, so that MHP's gate-source voltage holds through a supply step.} -1080 1460 0 0 0.2 0.2 {}
T {Power-stage line: sink and hold-offs} -300 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 500 0 0 {name=MK
l=0.45u
w=100u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -180 470 -180 450 {lab=r}
C {lab_pin.sym} -180 450 0 1 {name=lp81 sig_type=std_logic lab=r}
N -180 530 -180 550 {lab=vss}
C {lab_pin.sym} -180 550 0 1 {name=lp82 sig_type=std_logic lab=vss}
N -180 500 -90 500 {lab=vss}
C {lab_pin.sym} -90 500 0 1 {name=lp83 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 500 0 0 {name=lp84 sig_type=std_logic lab=x}
T {MK: the wide sink; pulls r, and the line through RTP, down above Vref: an overshoot at start-up or a current pushed into the line.} 0 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 650 0 0 {name=MKC
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -180 620 -180 600 {lab=kb}
C {lab_pin.sym} -180 600 0 1 {name=lp85 sig_type=std_logic lab=kb}
N -180 680 -180 700 {lab=vss}
C {lab_pin.sym} -180 700 0 1 {name=lp86 sig_type=std_logic lab=vss}
N -180 650 -90 650 {lab=vss}
C {lab_pin.sym} -90 650 0 1 {name=lp87 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 650 0 0 {name=lp88 sig_type=std_logic lab=x}
T {MKC: a fiftieth of the sink; its current, mirrored by MPB/MPBO into g, closes MHP as fast as the sink has to pull.} 0 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 800 0 0 {name=MPB
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -180 770 -180 750 {lab=vdd}
C {lab_pin.sym} -180 750 0 1 {name=lp89 sig_type=std_logic lab=vdd}
N -180 830 -180 850 {lab=kb}
C {lab_pin.sym} -180 850 0 1 {name=lp90 sig_type=std_logic lab=kb}
N -180 800 -90 800 {lab=vdd}
C {lab_pin.sym} -90 800 0 1 {name=lp91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 800 0 0 {name=lp92 sig_type=std_logic lab=kb}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 950 0 0 {name=MPBO
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -180 920 -180 900 {lab=vdd}
C {lab_pin.sym} -180 900 0 1 {name=lp93 sig_type=std_logic lab=vdd}
N -180 980 -180 1000 {lab=g}
C {lab_pin.sym} -180 1000 0 1 {name=lp94 sig_type=std_logic lab=g}
N -180 950 -90 950 {lab=vdd}
C {lab_pin.sym} -90 950 0 1 {name=lp95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 950 0 0 {name=lp96 sig_type=std_logic lab=kb}
T {MPB, MPBO: 1:1; off (pA) while the sink is off.} 0 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 1100 0 0 {name=MXL
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -180 1070 -180 1050 {lab=x}
C {lab_pin.sym} -180 1050 0 1 {name=lp97 sig_type=std_logic lab=x}
N -180 1130 -180 1150 {lab=vss}
C {lab_pin.sym} -180 1150 0 1 {name=lp98 sig_type=std_logic lab=vss}
N -180 1100 -90 1100 {lab=vss}
C {lab_pin.sym} -90 1100 0 1 {name=lp99 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 1100 0 0 {name=lp100 sig_type=std_logic lab=en_b}
T {MXL: holds x, and the sink, off with en low.} 0 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -180 1250 0 0 {name=CWG
model=cparasitic
C=20f
spiceprefix=X
}
N -180 1220 -180 1200 {lab=g}
C {lab_pin.sym} -180 1200 0 1 {name=lp101 sig_type=std_logic lab=g}
N -180 1280 -180 1300 {lab=vss}
C {lab_pin.sym} -180 1300 0 1 {name=lp102 sig_type=std_logic lab=vss}
T {CWG: g, MHP's gate strap and the mirror drains, about 200 um of 1 um metal2: 20 fF.} 20 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -180 1400 0 0 {name=CWX
model=cparasitic
C=15f
spiceprefix=X
}
N -180 1370 -180 1350 {lab=x}
C {lab_pin.sym} -180 1350 0 1 {name=lp103 sig_type=std_logic lab=x}
N -180 1430 -180 1450 {lab=vss}
C {lab_pin.sym} -180 1450 0 1 {name=lp104 sig_type=std_logic lab=vss}
T {CWX: x, MK's gate strap and MKC, about 150 um of 1 um metal2: 15 fF.} 20 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 1600 0 0 {name=MPH
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -180 1570 -180 1550 {lab=vdd}
C {lab_pin.sym} -180 1550 0 1 {name=lzMPH1 sig_type=std_logic lab=vdd}
N -180 1630 -180 1650 {lab=p}
C {lab_pin.sym} -180 1650 0 1 {name=lzMPH2 sig_type=std_logic lab=p}
N -180 1600 -90 1600 {lab=vdd}
C {lab_pin.sym} -90 1600 0 1 {name=lzMPH3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 1600 0 0 {name=lzMPH4 sig_type=std_logic lab=en}
T {MPH: holds p at vdd with en low (the sense mirror MPS/MPO/MPK off), where MS alone left it floating below vdd; 2u: off, its drain adds under 1 % to p.} 0 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 1750 0 0 {name=MKH
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -180 1720 -180 1700 {lab=vdd}
C {lab_pin.sym} -180 1700 0 1 {name=lzMKH1 sig_type=std_logic lab=vdd}
N -180 1780 -180 1800 {lab=kb}
C {lab_pin.sym} -180 1800 0 1 {name=lzMKH2 sig_type=std_logic lab=kb}
N -180 1750 -90 1750 {lab=vdd}
C {lab_pin.sym} -90 1750 0 1 {name=lzMKH3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 1750 0 0 {name=lzMKH4 sig_type=std_logic lab=en}
T {MKH: holds kb at vdd with en low (MPB/MPBO off), where MKC alone left it floating; 2u, as MPH.} 0 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 1900 0 0 {name=MGN
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -180 1870 -180 1850 {lab=ng}
C {lab_pin.sym} -180 1850 0 1 {name=lzMGN1 sig_type=std_logic lab=ng}
N -180 1930 -180 1950 {lab=vss}
C {lab_pin.sym} -180 1950 0 1 {name=lzMGN2 sig_type=std_logic lab=vss}
N -180 1900 -90 1900 {lab=vss}
C {lab_pin.sym} -90 1900 0 1 {name=lzMGN3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 1900 0 0 {name=lzMGN4 sig_type=std_logic lab=en_b}
T {MGN: empties ng, between NGC and NG, with en low, which the two off devices alone leave floating; 2u: off, it leaks pA into the mirror.} 0 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 2050 0 0 {name=MXN
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -180 2020 -180 2000 {lab=nx}
C {lab_pin.sym} -180 2000 0 1 {name=lzMXN1 sig_type=std_logic lab=nx}
N -180 2080 -180 2100 {lab=vss}
C {lab_pin.sym} -180 2100 0 1 {name=lzMXN2 sig_type=std_logic lab=vss}
N -180 2050 -90 2050 {lab=vss}
C {lab_pin.sym} -90 2050 0 1 {name=lzMXN3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 2050 0 0 {name=lzMXN4 sig_type=std_logic lab=en_b}
T {MXN: empties nx, between NXC and NX, with en low; 2u, as MGN.} 0 2010 0 0 0.2 0.2 {}
T {Driver line (vcg_drv)} 680 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -520 0 0 {name=MHD
l=0.45u
w=54u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 720 -550 720 -570 {lab=vdd}
C {lab_pin.sym} 720 -570 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 720 -490 720 -470 {lab=tp_drv}
C {lab_pin.sym} 720 -470 0 1 {name=l40 sig_type=std_logic lab=tp_drv}
N 720 -520 810 -520 {lab=vdd}
C {lab_pin.sym} 810 -520 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -520 0 0 {name=l42 sig_type=std_logic lab=en_b}
T {MHD: head switch, 54u (6 fingers of 9u), a tenth of the string's top.} 900 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -360 0 0 {name=RTD
w=2u
l=12.42u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
N 720 -390 720 -410 {lab=tp_drv}
C {lab_pin.sym} 720 -410 0 1 {name=l43 sig_type=std_logic lab=tp_drv}
N 720 -330 720 -310 {lab=f_drv}
C {lab_pin.sym} 720 -310 0 1 {name=l44 sig_type=std_logic lab=f_drv}
T {RTD: top leg, 1.65 kohm (6.21 sq + heads): the level and current knob of the driver's line.} 900 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -200 0 0 {name=RBD
w=2.67u
l=1u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
N 720 -230 720 -250 {lab=f_drv}
C {lab_pin.sym} 720 -250 0 1 {name=l45 sig_type=std_logic lab=f_drv}
N 720 -170 720 -150 {lab=ft_drv}
C {lab_pin.sym} 720 -150 0 1 {name=l46 sig_type=std_logic lab=ft_drv}
T {RBD: bottom leg, 124 ohm: the slope knob of the driver's line.} 900 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -40 0 0 {name=MFD2
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 720 -70 720 -90 {lab=ft_drv}
C {lab_pin.sym} 720 -90 0 1 {name=l47 sig_type=std_logic lab=ft_drv}
N 720 -10 720 10 {lab=mf_drv}
C {lab_pin.sym} 720 10 0 1 {name=l48 sig_type=std_logic lab=mf_drv}
N 720 -40 810 -40 {lab=vss}
C {lab_pin.sym} 810 -40 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 -40 0 0 {name=l50 sig_type=std_logic lab=ft_drv}
T {MFD2, MFD1: the driver's foot, two diode-connected hv nmos of 40u at L = 0.45u: Vf follows the hv threshold.} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MFD1
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 720 70 720 50 {lab=mf_drv}
C {lab_pin.sym} 720 50 0 1 {name=l51 sig_type=std_logic lab=mf_drv}
N 720 130 720 150 {lab=vss}
C {lab_pin.sym} 720 150 0 1 {name=l52 sig_type=std_logic lab=vss}
N 720 100 810 100 {lab=vss}
C {lab_pin.sym} 810 100 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 100 0 0 {name=l54 sig_type=std_logic lab=mf_drv}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=MZD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1520 70 1520 50 {lab=mf_drv}
C {lab_pin.sym} 1520 50 0 1 {name=lzMZD1 sig_type=std_logic lab=mf_drv}
N 1520 130 1520 150 {lab=vss}
C {lab_pin.sym} 1520 150 0 1 {name=lzMZD2 sig_type=std_logic lab=vss}
N 1520 100 1610 100 {lab=vss}
C {lab_pin.sym} 1610 100 0 1 {name=lzMZD3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 100 0 0 {name=lzMZD4 sig_type=std_logic lab=en_b}
T {MZD: with en low, empties the node between the diodes, which the diodes alone would only hold near 0 V.} 1500 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 260 0 0 {name=CBD[1:4]
model=cap_cmim
w=47u
l=47u
m=1
spiceprefix=X
}
N 720 230 720 210 {lab=f_drv}
C {lab_pin.sym} 720 210 0 1 {name=l55 sig_type=std_logic lab=f_drv}
N 720 290 720 310 {lab=vss}
C {lab_pin.sym} 720 310 0 1 {name=l56 sig_type=std_logic lab=vss}
T {CBD: RF bypass, 4 x 3.3 pF = 13.3 pF: 2.5 ohm at 4.8 GHz, within 3 ohm at every cap corner.} 900 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 420 0 0 {name=MLD
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 720 390 720 370 {lab=f_drv}
C {lab_pin.sym} 720 370 0 1 {name=l57 sig_type=std_logic lab=f_drv}
N 720 450 720 470 {lab=vss}
C {lab_pin.sym} 720 470 0 1 {name=l58 sig_type=std_logic lab=vss}
N 720 420 810 420 {lab=vss}
C {lab_pin.sym} 810 420 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 420 0 0 {name=l60 sig_type=std_logic lab=en_b}
T {MLD: pulls the driver's line to vss with en low.} 900 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 580 0 0 {name=RGD
w=40u
l=0.52u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
N 720 550 720 530 {lab=f_drv}
C {lab_pin.sym} 720 530 0 1 {name=l61 sig_type=std_logic lab=f_drv}
N 720 610 720 630 {lab=vcg_drv}
C {lab_pin.sym} 720 630 0 1 {name=l62 sig_type=std_logic lab=vcg_drv}
T {RGD: series gate resistor of M2 (1200u), about 5 ohm: 20 ohm cost 1 dB of gain and 0.8 dB of OP1dB
at tt (M2's gate carries about 0.7 of its drain current at 4.8 GHz); 40u wide for the RF current.} 900 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 740 0 0 {name=CWD1
model=cparasitic
C=60f
spiceprefix=X
}
N 720 710 720 690 {lab=f_drv}
C {lab_pin.sym} 720 690 0 1 {name=l63 sig_type=std_logic lab=f_drv}
N 720 770 720 790 {lab=vss}
C {lab_pin.sym} 720 790 0 1 {name=l64 sig_type=std_logic lab=vss}
T {CWD1: the filter node's wire across 4 MIM caps and to RGD, about 200 um of 5 um metal3: 60 fF.} 900 730 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 720 880 0 0 {name=CWD2
model=cparasitic
C=50f
spiceprefix=X
}
N 720 850 720 830 {lab=vcg_drv}
C {lab_pin.sym} 720 830 0 1 {name=l65 sig_type=std_logic lab=vcg_drv}
N 720 910 720 930 {lab=vss}
C {lab_pin.sym} 720 930 0 1 {name=l66 sig_type=std_logic lab=vss}
T {CWD2: vcg_drv to M2's gate strap, about 200 um of 5 um metal3: 50 fF.} 900 870 0 0 0.2 0.2 {}
