v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_cgdiv: supply-tracking rppd divider for the cascode gates, vcg = k*vdd, k = 0.90 at tt} -600 -1120 0 0 0.3 0.3 {}
T {Two independent strings, one a stage, each its own RC filter: the stages share no cascode-gate line.
en high: inverter output en_b low, head switches on, pull-downs off.
en low: head switches open (no string current), both lines pulled to vss through hv switches (DR7).
Every MOS is sg13_hv (DR6): each has a terminal at vdd, en or en_b. No sg13_lv device in the cell.
Settling (DR12): tau of each line = R(source) x (bypass + the stage's gate), at most 20 ns at every corner.
Ports in .subckt order (sim_pinnumber): vdd vss en vcg_drv vcg_ps. Figures: benches/cgdiv_check.sp.} -600 -1080 0 0 0.2 0.2 {}
C {iopin.sym} -580 -900 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -580 -870 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} -580 -840 0 0 {name=p3 lab=en sim_pinnumber=3}
C {iopin.sym} -580 -810 0 0 {name=p4 lab=vcg_drv sim_pinnumber=4}
C {iopin.sym} -580 -780 0 0 {name=p5 lab=vcg_ps sim_pinnumber=5}
T {Inverter en -> en_b} -320 -980 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -860 0 0 {name=MIP
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -280 -890 -280 -910 {lab=vdd}
C {lab_pin.sym} -280 -910 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -280 -830 -280 -810 {lab=en_b}
C {lab_pin.sym} -280 -810 0 1 {name=l2 sig_type=std_logic lab=en_b}
N -280 -860 -190 -860 {lab=vdd}
C {lab_pin.sym} -190 -860 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -860 0 0 {name=l4 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -700 0 0 {name=MIN
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -280 -730 -280 -750 {lab=en_b}
C {lab_pin.sym} -280 -750 0 1 {name=l5 sig_type=std_logic lab=en_b}
N -280 -670 -280 -650 {lab=vss}
C {lab_pin.sym} -280 -650 0 1 {name=l6 sig_type=std_logic lab=vss}
N -280 -700 -190 -700 {lab=vss}
C {lab_pin.sym} -190 -700 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 -700 0 0 {name=l8 sig_type=std_logic lab=en}
T {MIP, MIN: hv, en is a CMOS level at vdd (DR6). They drive 300u of head-switch gates
and the two pull-downs: 4u / 8u at L = 0.45u give en_b edges of a few ns, well inside
the 20 ns settling; the PMOS twice as wide for edges of about equal speed.} -100 -800 0 0 0.2 0.2 {}
T {Power-stage line (vcg_ps)} -520 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -480 0 0 {name=MHP
l=0.45u
w=160u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -380 -510 -380 -530 {lab=vdd}
C {lab_pin.sym} -380 -530 0 1 {name=l9 sig_type=std_logic lab=vdd}
N -380 -450 -380 -430 {lab=tp_ps}
C {lab_pin.sym} -380 -430 0 1 {name=l10 sig_type=std_logic lab=tp_ps}
N -380 -480 -290 -480 {lab=vdd}
C {lab_pin.sym} -290 -480 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -480 0 0 {name=l12 sig_type=std_logic lab=en_b}
T {MHP: head switch, 160u at L = 0.45u: about 55 ohm on at 1.9 V (64 ohm at ss), 0.9 % of the string,
so that its spread with corner and supply moves k by a few tenths of a percent.
Its on-resistance is counted in the top leg: RTP is shorter by it.} -200 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -380 -290 0 0 {name=RTP
w=2u
l=3.18u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
N -380 -320 -380 -340 {lab=tp_ps}
C {lab_pin.sym} -380 -340 0 1 {name=l13 sig_type=std_logic lab=tp_ps}
N -380 -260 -380 -240 {lab=f_ps}
C {lab_pin.sym} -380 -240 0 1 {name=l14 sig_type=std_logic lab=f_ps}
T {RTP: top leg, about 0.445 kohm; with MHP 0.10 of the 5.0 kohm string (k = 0.90: the hv cascode
needs a high gate, sg13_hv_nmos being weak at 1.7 V; the lv stress at 2.1 V bounds k).
2u wide like RBP, so that both legs carry the same rppd (k tracks the sheet corner).} -200 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -380 -100 0 0 {name=RBP
w=2u
l=34.45u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
N -380 -130 -380 -150 {lab=f_ps}
C {lab_pin.sym} -380 -150 0 1 {name=l15 sig_type=std_logic lab=f_ps}
N -380 -70 -380 -50 {lab=vss}
C {lab_pin.sym} -380 -50 0 1 {name=l16 sig_type=std_logic lab=vss}
T {RBP: bottom leg, about 4.5 kohm = 0.90 of the string: 0.38 mA at 1.9 V.
Source resistance RTP || RBP = 0.45 kohm: with CBP (40 pF) and M4's gate the line's
RC is about 19 ns (DR12: at most 20 ns).} -200 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -380 90 0 0 {name=CBP[1:12]
model=cap_cmim
w=47u
l=47u
m=1
spiceprefix=X
}
N -380 60 -380 40 {lab=f_ps}
C {lab_pin.sym} -380 40 0 1 {name=l17 sig_type=std_logic lab=f_ps}
N -380 120 -380 140 {lab=vss}
C {lab_pin.sym} -380 140 0 1 {name=l18 sig_type=std_logic lab=vss}
T {CBP: RF bypass of the line, 12 x 47u x 47u (3.3 pF each, under the 5625 um2 MIM limit) = 40 pF:
0.8 ohm at 4.8 GHz. M4's gate carries about half its drain current at f0; 13 pF and 3 ohm of gate
resistance cost 1 dB of OP1dB and 2 points of PAE at tt (run pa_sweep on the scratch top), so the
power stage's line is held three times stiffer than the plan's 3 ohm.} -200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 280 0 0 {name=MLP
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -380 250 -380 230 {lab=f_ps}
C {lab_pin.sym} -380 230 0 1 {name=l19 sig_type=std_logic lab=f_ps}
N -380 310 -380 330 {lab=vss}
C {lab_pin.sym} -380 330 0 1 {name=l20 sig_type=std_logic lab=vss}
N -380 280 -290 280 {lab=vss}
C {lab_pin.sym} -290 280 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 280 0 0 {name=l22 sig_type=std_logic lab=en_b}
T {MLP: pull-down of the line with en low (DR7); hv, its gate is en_b.
10u: the line is below 50 mV within 40 ns of en falling; off, it leaks pA.} -200 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -380 470 0 0 {name=RGP
w=200u
l=0.5u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
N -380 440 -380 420 {lab=f_ps}
C {lab_pin.sym} -380 420 0 1 {name=l23 sig_type=std_logic lab=f_ps}
N -380 500 -380 520 {lab=vcg_ps}
C {lab_pin.sym} -380 520 0 1 {name=l24 sig_type=std_logic lab=vcg_ps}
T {RGP: series gate resistor of M4 (3600u), about 1 ohm, damps the cascode; the port is its gate side.
M4's gate carries about half its drain current at 4.8 GHz, so each ohm here moves mid and costs
PAE (3 ohm: -0.2 dB OP1dB); Mu stays above 1 with 0.5-1 ohm (pa_sp). 200u wide for the RF current.} -200 425 0 0 0.2 0.2 {}
T {Driver line (vcg_drv)} 580 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -480 0 0 {name=MHD
l=0.45u
w=140u
ng=14
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 720 -510 720 -530 {lab=vdd}
C {lab_pin.sym} 720 -530 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 720 -450 720 -430 {lab=tp_drv}
C {lab_pin.sym} 720 -430 0 1 {name=l26 sig_type=std_logic lab=tp_drv}
N 720 -480 810 -480 {lab=vdd}
C {lab_pin.sym} 810 -480 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -480 0 0 {name=l28 sig_type=std_logic lab=en_b}
T {MHD: head switch, 140u: the same fraction of its string as MHP.} 900 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -290 0 0 {name=RTD
w=2u
l=4.63u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
N 720 -320 720 -340 {lab=tp_drv}
C {lab_pin.sym} 720 -340 0 1 {name=l29 sig_type=std_logic lab=tp_drv}
N 720 -260 720 -240 {lab=f_drv}
C {lab_pin.sym} 720 -240 0 1 {name=l30 sig_type=std_logic lab=f_drv}
T {RTD: top leg, about 0.63 kohm; with MHD 0.10 of the 6.97 kohm string (k = 0.90).} 900 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -100 0 0 {name=RBD
w=2u
l=48.13u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
N 720 -130 720 -150 {lab=f_drv}
C {lab_pin.sym} 720 -150 0 1 {name=l31 sig_type=std_logic lab=f_drv}
N 720 -70 720 -50 {lab=vss}
C {lab_pin.sym} 720 -50 0 1 {name=l32 sig_type=std_logic lab=vss}
T {RBD: bottom leg, about 6.27 kohm: 0.27 mA at 1.9 V. Source resistance 0.63 kohm:
with CBD and M2's gate RC about 9 ns.} 900 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 90 0 0 {name=CBD[1:4]
model=cap_cmim
w=47u
l=47u
m=1
spiceprefix=X
}
N 720 60 720 40 {lab=f_drv}
C {lab_pin.sym} 720 40 0 1 {name=l33 sig_type=std_logic lab=f_drv}
N 720 120 720 140 {lab=vss}
C {lab_pin.sym} 720 140 0 1 {name=l34 sig_type=std_logic lab=vss}
T {CBD: RF bypass, as CBP: 13.3 pF, within 3 ohm at 4.8 GHz at every cap corner.} 900 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 280 0 0 {name=MLD
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 720 250 720 230 {lab=f_drv}
C {lab_pin.sym} 720 230 0 1 {name=l35 sig_type=std_logic lab=f_drv}
N 720 310 720 330 {lab=vss}
C {lab_pin.sym} 720 330 0 1 {name=l36 sig_type=std_logic lab=vss}
N 720 280 810 280 {lab=vss}
C {lab_pin.sym} 810 280 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 280 0 0 {name=l38 sig_type=std_logic lab=en_b}
T {MLD: pull-down with en low (DR7), as MLP.} 900 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 470 0 0 {name=RGD
w=40u
l=0.52u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
N 720 440 720 420 {lab=f_drv}
C {lab_pin.sym} 720 420 0 1 {name=l39 sig_type=std_logic lab=f_drv}
N 720 500 720 520 {lab=vcg_drv}
C {lab_pin.sym} 720 520 0 1 {name=l40 sig_type=std_logic lab=vcg_drv}
T {RGD: series gate resistor of M2 (1200u), about 5 ohm: 20 ohm cost 1 dB of gain and 0.8 dB of OP1dB
at tt (M2's gate carries about 0.7 of its drain current at 4.8 GHz); 40u wide for the RF current.} 900 425 0 0 0.2 0.2 {}
