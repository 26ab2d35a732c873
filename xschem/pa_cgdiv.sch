v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_cgdiv: supply-tracking rppd divider for the cascode gates, each string ending on a diode foot:
vcg = Vf + k (vdd - Vf), k = (Rb + rd) / (Rhead + Rt + Rb + rd), rd = 1/gm of the foot (DR15)} -600 -1220 0 0 0.3 0.3 {}
T {Two independent strings, one a stage, each its own foot and RC filter: the stages share no cascode-gate line.
Each string: vdd, hv pmos head switch, top rppd Rt, line (filter node f_*), bottom rppd Rb, two diode-connected hv nmos to vss.
The foot (2 x Vgs of an hv nmos, 1.45-1.75 V) tracks the hv threshold: high at ss, where M4 needs a high gate, low at ff,
where M3's drain-gate stress needs a low one. At 1.7 V and ss the foot is nearly off and the line sits about 0.1 V under vdd.
en high: inverter output en_b low, head switches on, pull-downs off.
en low: head switches open (no string current), both lines pulled to vss through hv switches (DR7); each foot's upper node
follows its line through Rb, and the node between the diodes sits between two diodes that conduct at any positive voltage.
Every MOS is sg13_hv (DR6): each has a terminal at vdd, en or en_b, or sits in a string from vdd. No sg13_lv device in the cell.
Settling (DR12): tau of each line = Rs x (bypass + the stage's gate) <= 20 ns at every corner, Rs = (Rhead + Rt) || (Rb + rd).
Knobs (study/cgdiv_study.sp): slope: Rb (RBP, RBD); level and current: Rt (RTP, RTD); foot: MFP*, MFD* width.
Keep the driver's string the power stage's times 3 in R (over 3 in width) so that both lines carry the same vcg.
Wire loads (DR17): cparasitic on the lines and en_b, estimates beside them, until the cell is drawn.
Ports in .subckt order (sim_pinnumber): vdd vss en vcg_drv vcg_ps. Figures: benches/cgdiv_check.sp.} -600 -1170 0 0 0.2 0.2 {}
C {iopin.sym} -580 -900 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -580 -870 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} -580 -840 0 0 {name=p3 lab=en sim_pinnumber=3}
C {iopin.sym} -580 -810 0 0 {name=p4 lab=vcg_drv sim_pinnumber=4}
C {iopin.sym} -580 -780 0 0 {name=p5 lab=vcg_ps sim_pinnumber=5}
T {Inverter en -> en_b} -320 -1000 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -900 0 0 {name=MIP
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -280 -930 -280 -950 {lab=vdd}
C {lab_pin.sym} -280 -950 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -280 -870 -280 -850 {lab=en_b}
C {lab_pin.sym} -280 -850 0 1 {name=l2 sig_type=std_logic lab=en_b}
N -280 -900 -190 -900 {lab=vdd}
C {lab_pin.sym} -190 -900 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -320 -900 0 0 {name=l4 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -760 0 0 {name=MIN
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -280 -790 -280 -810 {lab=en_b}
C {lab_pin.sym} -280 -810 0 1 {name=l5 sig_type=std_logic lab=en_b}
N -280 -730 -280 -710 {lab=vss}
C {lab_pin.sym} -280 -710 0 1 {name=l6 sig_type=std_logic lab=vss}
N -280 -760 -190 -760 {lab=vss}
C {lab_pin.sym} -190 -760 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 -760 0 0 {name=l8 sig_type=std_logic lab=en}
T {MIP, MIN: hv, en is a CMOS level at vdd (DR6). They drive 214u of head-switch gates
and the two pull-downs: 4u / 8u at L = 0.45u give en_b edges of a few ns, well inside
the 20 ns settling; the PMOS twice as wide for edges of about equal speed.} -100 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 -760 0 0 {name=CWE
model=cparasitic
C=20f
spiceprefix=X
}
N 60 -790 60 -810 {lab=en_b}
C {lab_pin.sym} 60 -810 0 1 {name=l9 sig_type=std_logic lab=en_b}
N 60 -730 60 -710 {lab=vss}
C {lab_pin.sym} 60 -710 0 1 {name=l10 sig_type=std_logic lab=vss}
T {CWE: en_b's wire to four gates across the cell, about 200 um of 1 um metal2: 20 fF.} 140 -790 0 0 0.2 0.2 {}
T {Power-stage line (vcg_ps)} -520 -620 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -520 0 0 {name=MHP
l=0.45u
w=160u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -380 -550 -380 -570 {lab=vdd}
C {lab_pin.sym} -380 -570 0 1 {name=l11 sig_type=std_logic lab=vdd}
N -380 -490 -380 -470 {lab=tp_ps}
C {lab_pin.sym} -380 -470 0 1 {name=l12 sig_type=std_logic lab=tp_ps}
N -380 -520 -290 -520 {lab=vdd}
C {lab_pin.sym} -290 -520 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -420 -520 0 0 {name=l14 sig_type=std_logic lab=en_b}
T {MHP: head switch, 160u at L = 0.45u: 54 ohm on at tt (1.9 V), a tenth of the string's top;
it adds to Rt in the line's source resistance.} -200 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -380 -360 0 0 {name=RTP
w=2u
l=3.96u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
N -380 -390 -380 -410 {lab=tp_ps}
C {lab_pin.sym} -380 -410 0 1 {name=l15 sig_type=std_logic lab=tp_ps}
N -380 -330 -380 -310 {lab=f_ps}
C {lab_pin.sym} -380 -310 0 1 {name=l16 sig_type=std_logic lab=f_ps}
T {RTP: top leg Rt, 550 ohm (260 ohm/sq x 1.98 sq + 35 ohm of heads). LEVEL AND CURRENT KNOB.
At 1.7 V and ss the foot is nearly off, so the line sits (vdd - vcg) = Rt x I under vdd and its source
resistance is about Rhead + Rt: 550 ohm holds tau at or under 20 ns with 44 pF at ss_hot (wcs).
At 2.1 V it carries (2.1 - vcg)/Rt, 0.75 mA at ff_cold: current x tau is about (2.1 - vcg) x C, the cell's trade.
+100 ohm: vcg -10 mV at ss_hot, -20 mV at ff_cold, -0.1 mA (cell) at ff_cold, tau +2.3 ns (study).} -200 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -380 -200 0 0 {name=RBP
w=8u
l=1u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
N -380 -230 -380 -250 {lab=f_ps}
C {lab_pin.sym} -380 -250 0 1 {name=l17 sig_type=std_logic lab=f_ps}
N -380 -170 -380 -150 {lab=ft_ps}
C {lab_pin.sym} -380 -150 0 1 {name=l18 sig_type=std_logic lab=ft_ps}
T {RBP: bottom leg Rb, 41 ohm (0.125 sq + 2 x 4.4 ohm of heads): k's resistor part, Rb/(Rhead + Rt + Rb) = 0.06;
the foot's rd makes the rest: slope 0.47 V/V at tt (0.37-0.70 over the corners). SLOPE KNOB: each +27 ohm
(+0.85 um) lifts vcg by 12 mV at ff_cold, 5 mV at tt, 2 mV at ss_hot. 8u wide for a short, accurate leg.} -200 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -40 0 0 {name=MFP2
l=0.45u
w=120u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -380 -70 -380 -90 {lab=ft_ps}
C {lab_pin.sym} -380 -90 0 1 {name=l19 sig_type=std_logic lab=ft_ps}
N -380 -10 -380 10 {lab=mf_ps}
C {lab_pin.sym} -380 10 0 1 {name=l20 sig_type=std_logic lab=mf_ps}
N -380 -40 -290 -40 {lab=vss}
C {lab_pin.sym} -290 -40 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 -40 0 0 {name=l22 sig_type=std_logic lab=ft_ps}
T {MFP2, MFP1: the foot, two diode-connected hv nmos, 120u at L = 0.45u each (M4's length, 12 fingers of 10u).
Vf = 1.66 V at tt (0.37 mA), 1.59 V at ss_hot, 1.67 V at ff_cold: it follows the hv threshold over process and
falls with temperature (below M4's zero-TC density). FOOT KNOB: narrower raises Vf and vcg at every corner and
lowers the current; 80u: +24 mV at ss_hot, +54 mV at ff_cold, -0.13 mA (study).
MFP2's bulk at vss: its body effect (Vsb = 0.75 V) is M4's, whose source sits on mid.} -200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 100 0 0 {name=MFP1
l=0.45u
w=120u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -380 70 -380 50 {lab=mf_ps}
C {lab_pin.sym} -380 50 0 1 {name=l23 sig_type=std_logic lab=mf_ps}
N -380 130 -380 150 {lab=vss}
C {lab_pin.sym} -380 150 0 1 {name=l24 sig_type=std_logic lab=vss}
N -380 100 -290 100 {lab=vss}
C {lab_pin.sym} -290 100 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 100 0 0 {name=l26 sig_type=std_logic lab=mf_ps}
C {sg13g2_pr/sg13_hv_nmos.sym} -760 100 0 0 {name=MZP
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -740 70 -740 50 {lab=mf_ps}
C {lab_pin.sym} -740 50 0 1 {name=lzMZP1 sig_type=std_logic lab=mf_ps}
N -740 130 -740 150 {lab=vss}
C {lab_pin.sym} -740 150 0 1 {name=lzMZP2 sig_type=std_logic lab=vss}
N -740 100 -650 100 {lab=vss}
C {lab_pin.sym} -650 100 0 1 {name=lzMZP3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -780 100 0 0 {name=lzMZP4 sig_type=std_logic lab=en_b}
T {MZP: with en low, empties the node between the diodes,
which its two diodes would only hold near 0 V (0.25 V
200 ns after en falls); 2u, off it leaks pA.} -1000 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -380 260 0 0 {name=CBP[1:12]
model=cap_cmim
w=47u
l=47u
m=1
spiceprefix=X
}
N -380 230 -380 210 {lab=f_ps}
C {lab_pin.sym} -380 210 0 1 {name=l27 sig_type=std_logic lab=f_ps}
N -380 290 -380 310 {lab=vss}
C {lab_pin.sym} -380 310 0 1 {name=l28 sig_type=std_logic lab=vss}
T {CBP: RF bypass of the line, 12 x 47u x 47u (3.3 pF each, under the 5625 um2 MIM limit) = 40 pF:
0.8 ohm at 4.8 GHz. M4's gate carries about half its drain current at f0; 13 pF and 3 ohm of gate
resistance cost 1 dB of OP1dB and 2 points of PAE at tt, so the power stage's line is held three
times stiffer than the plan's 3 ohm. With M4's gate (about 2.5 pF seen by the line) it sets tau.} -200 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 420 0 0 {name=MLP
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -380 390 -380 370 {lab=f_ps}
C {lab_pin.sym} -380 370 0 1 {name=l29 sig_type=std_logic lab=f_ps}
N -380 450 -380 470 {lab=vss}
C {lab_pin.sym} -380 470 0 1 {name=l30 sig_type=std_logic lab=vss}
N -380 420 -290 420 {lab=vss}
C {lab_pin.sym} -290 420 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 420 0 0 {name=l32 sig_type=std_logic lab=en_b}
T {MLP: pull-down of the line with en low (DR7); hv, its gate is en_b; through RBP it also empties the foot.
10u: the line is below 50 mV within about 50 ns of en falling; off, it leaks pA.} -200 400 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -380 580 0 0 {name=RGP
w=200u
l=0.5u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
N -380 550 -380 530 {lab=f_ps}
C {lab_pin.sym} -380 530 0 1 {name=l33 sig_type=std_logic lab=f_ps}
N -380 610 -380 630 {lab=vcg_ps}
C {lab_pin.sym} -380 630 0 1 {name=l34 sig_type=std_logic lab=vcg_ps}
T {RGP: series gate resistor of M4 (3600u), about 1 ohm, damps the cascode; the port is its gate side.
M4's gate carries about half its drain current at 4.8 GHz, so each ohm here moves mid and costs
PAE (3 ohm: -0.2 dB OP1dB); Mu stays above 1 with 0.5-1 ohm (pa_sp). 200u wide for the RF current.} -200 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -380 740 0 0 {name=CWP1
model=cparasitic
C=150f
spiceprefix=X
}
N -380 710 -380 690 {lab=f_ps}
C {lab_pin.sym} -380 690 0 1 {name=l35 sig_type=std_logic lab=f_ps}
N -380 770 -380 790 {lab=vss}
C {lab_pin.sym} -380 790 0 1 {name=l36 sig_type=std_logic lab=vss}
T {CWP1: the filter node's wire across the 2 x 6 MIM array and to RGP, about 400 um of 10 um metal3
(0.03 fF/um2 + 0.08 fF/um of edge): 150 fF.} -200 720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -380 880 0 0 {name=CWP2
model=cparasitic
C=100f
spiceprefix=X
}
N -380 850 -380 830 {lab=vcg_ps}
C {lab_pin.sym} -380 830 0 1 {name=l37 sig_type=std_logic lab=vcg_ps}
N -380 910 -380 930 {lab=vss}
C {lab_pin.sym} -380 930 0 1 {name=l38 sig_type=std_logic lab=vss}
T {CWP2: vcg_ps from RGP to M4's gate strap along the power stage, about 300 um of 10 um metal3: 100 fF.} -200 870 0 0 0.2 0.2 {}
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
T {MHD: head switch, 54u (6 fingers of 9u): MHP's on-resistance times 3, as the rest of the string.} 900 -550 0 0 0.2 0.2 {}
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
T {RTD: top leg, 1.65 kohm = 3 x RTP (6.21 sq + heads). Same level/current knob as RTP, times 3.} 900 -390 0 0 0.2 0.2 {}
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
T {RBD: bottom leg, 124 ohm = 3 x RBP (same length, a third of the width: heads scale too). Slope knob, times 3.} 900 -230 0 0 0.2 0.2 {}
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
T {MFD2, MFD1: the driver's foot, 40u at L = 0.45u each: a third of MFP*, the same current density,
so the same Vf; the driver's M2 follows M4's rule.} 900 -60 0 0 0.2 0.2 {}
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
T {MZD: as MZP.} 1500 160 0 0 0.2 0.2 {}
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
T {CBD: RF bypass, 4 x 3.3 pF = 13.3 pF: 2.5 ohm at 4.8 GHz, within 3 ohm at every cap corner.
A third of CBP with a three times higher Rs: the same tau.} 900 230 0 0 0.2 0.2 {}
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
T {MLD: pull-down with en low (DR7), as MLP.} 900 400 0 0 0.2 0.2 {}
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
