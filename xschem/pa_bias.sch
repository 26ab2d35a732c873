v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_bias: replica bias of Piaro's two cascode stages (reference mirror with trim, replica loop, Rb/Cb feeds, enable)} -700 -1200 0 0 0.35 0.35 {}
T {Ports in .subckt order (sim_pinnumber): vdd vss iref en t2 t1 t0 rg rd vg_drv vg_ps vcg vss_ps} -700 -1160 0 0 0.25 0.25 {}
T {All devices are sg13_hv: each touches vdd, en, a trim bit or an en-derived node, or spans more than 1.5 V with en low (DR6).} -700 -1130 0 0 0.25 0.25 {}
T {Loop: rg -> replica CS (pa_power) -> rd -> MPC (folded CG) -> rg. MPM sources 28.3 x I(MPD) = 2.83 mA into rd, MNF sinks 0.1 mA at rg: the replica carries 2.73 mA (N = 11, Iq 30 mA).} -700 -1100 0 0 0.25 0.25 {}
T {Dominant pole at rg (CBPS + CBDRV, 10 pF); rd is low-impedance (1/gm of MPC). PM 80 deg, UGF 68-109 MHz over the five corners (benches/bias_loop.sp).} -700 -1070 0 0 0.25 0.25 {}
C {iopin.sym} -660 -1000 0 0 {name=p1 lab=vdd sim_pinnumber=1}
C {iopin.sym} -660 -970 0 0 {name=p2 lab=vss sim_pinnumber=2}
C {iopin.sym} -660 -940 0 0 {name=p3 lab=iref sim_pinnumber=3}
C {iopin.sym} -660 -910 0 0 {name=p4 lab=en sim_pinnumber=4}
C {iopin.sym} -660 -880 0 0 {name=p5 lab=t2 sim_pinnumber=5}
C {iopin.sym} -660 -850 0 0 {name=p6 lab=t1 sim_pinnumber=6}
C {iopin.sym} -660 -820 0 0 {name=p7 lab=t0 sim_pinnumber=7}
C {iopin.sym} -660 -790 0 0 {name=p8 lab=rg sim_pinnumber=8}
C {iopin.sym} -660 -760 0 0 {name=p9 lab=rd sim_pinnumber=9}
C {iopin.sym} -660 -730 0 0 {name=p10 lab=vg_drv sim_pinnumber=10}
C {iopin.sym} -660 -700 0 0 {name=p11 lab=vg_ps sim_pinnumber=11}
C {iopin.sym} -660 -670 0 0 {name=p12 lab=vcg sim_pinnumber=12}
C {iopin.sym} -660 -640 0 0 {name=p13 lab=vss_ps sim_pinnumber=13}
T {Enable inverter} -700 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -500 0 0 {name=MPI
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -480 -530 -480 -560 {lab=vdd}
C {lab_pin.sym} -480 -560 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -480 -470 -480 -440 {lab=enb}
C {lab_pin.sym} -480 -440 0 1 {name=l2 sig_type=std_logic lab=enb}
C {lab_pin.sym} -520 -500 0 0 {name=l3 sig_type=std_logic lab=en}
N -480 -500 -380 -500 {lab=vdd}
C {lab_pin.sym} -380 -500 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {en inverter; drives only switch gates (40 fF):
minimum hv sizes, no static current at CMOS levels} -300 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -330 0 0 {name=MNI
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -480 -360 -480 -390 {lab=enb}
C {lab_pin.sym} -480 -390 0 1 {name=l5 sig_type=std_logic lab=enb}
N -480 -300 -480 -270 {lab=vss}
C {lab_pin.sym} -480 -270 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 -330 0 0 {name=l7 sig_type=std_logic lab=en}
N -480 -330 -380 -330 {lab=vss}
C {lab_pin.sym} -380 -330 0 1 {name=l8 sig_type=std_logic lab=vss}
T {} -300 -370 0 0 0.2 0.2 {}
T {Reference: self-cascoded hv nmos diode, 20 units of 2u/2u (5 uA each)} 100 -620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -500 0 0 {name=MN0C
l=1u
w=80u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 -530 220 -560 {lab=iref}
C {lab_pin.sym} 220 -560 0 1 {name=l9 sig_type=std_logic lab=iref}
N 220 -470 220 -440 {lab=x0}
C {lab_pin.sym} 220 -440 0 1 {name=l10 sig_type=std_logic lab=x0}
C {lab_pin.sym} 180 -500 0 0 {name=l11 sig_type=std_logic lab=iref}
N 220 -500 320 -500 {lab=vss}
C {lab_pin.sym} 320 -500 0 1 {name=l12 sig_type=std_logic lab=vss}
T {top of the self-cascode: wide, weak inversion,
so MN0 sits at Vds = x0 = 0.14-0.19 V; L = 1u
keeps its DIBL (x0 against the legs') small} 400 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -330 0 0 {name=MN0
l=2u
w=40u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 -360 220 -390 {lab=x0}
C {lab_pin.sym} 220 -390 0 1 {name=l13 sig_type=std_logic lab=x0}
N 220 -300 220 -270 {lab=vss}
C {lab_pin.sym} 220 -270 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -330 0 0 {name=l15 sig_type=std_logic lab=iref}
N 220 -330 320 -330 {lab=vss}
C {lab_pin.sym} 320 -330 0 1 {name=l16 sig_type=std_logic lab=vss}
T {reference, 100 uA: long L and 80 um2 for
0.3 % sigma; iref pin at 0.88-1.03 V} 400 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -160 0 0 {name=MSREF
l=0.45u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 220 -190 220 -220 {lab=iref}
C {lab_pin.sym} 220 -220 0 1 {name=l17 sig_type=std_logic lab=iref}
N 220 -130 220 -100 {lab=vss}
C {lab_pin.sym} 220 -100 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -160 0 0 {name=l19 sig_type=std_logic lab=enb}
N 220 -160 320 -160 {lab=vss}
C {lab_pin.sym} 320 -160 0 1 {name=l20 sig_type=std_logic lab=vss}
T {en low shorts the reference node: iref keeps
a path (14-37 mV at 100 uA), every leg is off} 400 -200 0 0 0.2 0.2 {}
T {Trimmed legs into vc: 16 units fixed + 4/2/1 switched = 20 units (100 uA) at mid-code 100; one unit = 5.2 % of Iq} 900 -820 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -700 0 0 {name=MSFIX
l=0.45u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1020 -730 1020 -760 {lab=vc}
C {lab_pin.sym} 1020 -760 0 1 {name=l21 sig_type=std_logic lab=vc}
N 1020 -670 1020 -640 {lab=yfix}
C {lab_pin.sym} 1020 -640 0 1 {name=l22 sig_type=std_logic lab=yfix}
C {lab_pin.sym} 980 -700 0 0 {name=l23 sig_type=std_logic lab=en}
N 1020 -700 1120 -700 {lab=vss}
C {lab_pin.sym} 1120 -700 0 1 {name=l24 sig_type=std_logic lab=vss}
T {switch above the cascode, 1u per unit;
gate en} 1200 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -500 0 0 {name=MNFIXC
l=1u
w=64u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1020 -530 1020 -560 {lab=yfix}
C {lab_pin.sym} 1020 -560 0 1 {name=l25 sig_type=std_logic lab=yfix}
N 1020 -470 1020 -440 {lab=nfix}
C {lab_pin.sym} 1020 -440 0 1 {name=l26 sig_type=std_logic lab=nfix}
C {lab_pin.sym} 980 -500 0 0 {name=l27 sig_type=std_logic lab=iref}
N 1020 -500 1120 -500 {lab=vss}
C {lab_pin.sym} 1120 -500 0 1 {name=l28 sig_type=std_logic lab=vss}
T {top, same density as MN0C:
leg Vds = x0, switch drop absorbed} 1200 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -330 0 0 {name=MNFIX
l=2u
w=32u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1020 -360 1020 -390 {lab=nfix}
C {lab_pin.sym} 1020 -390 0 1 {name=l29 sig_type=std_logic lab=nfix}
N 1020 -300 1020 -270 {lab=vss}
C {lab_pin.sym} 1020 -270 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -330 0 0 {name=l31 sig_type=std_logic lab=iref}
N 1020 -330 1120 -330 {lab=vss}
C {lab_pin.sym} 1120 -330 0 1 {name=l32 sig_type=std_logic lab=vss}
T {fixed leg, 16 units (80 uA); its switch on en
equals the trim switches' drop per unit} 1200 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -700 0 0 {name=MST2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1580 -730 1580 -760 {lab=vc}
C {lab_pin.sym} 1580 -760 0 1 {name=l33 sig_type=std_logic lab=vc}
N 1580 -670 1580 -640 {lab=yt2}
C {lab_pin.sym} 1580 -640 0 1 {name=l34 sig_type=std_logic lab=yt2}
C {lab_pin.sym} 1540 -700 0 0 {name=l35 sig_type=std_logic lab=t2}
N 1580 -700 1680 -700 {lab=vss}
C {lab_pin.sym} 1680 -700 0 1 {name=l36 sig_type=std_logic lab=vss}
T {switch above the cascode, 1u per unit;
gate t2 (CMOS level, hence hv)} 1760 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -500 0 0 {name=MNT2C
l=1u
w=16u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1580 -530 1580 -560 {lab=yt2}
C {lab_pin.sym} 1580 -560 0 1 {name=l37 sig_type=std_logic lab=yt2}
N 1580 -470 1580 -440 {lab=nt2}
C {lab_pin.sym} 1580 -440 0 1 {name=l38 sig_type=std_logic lab=nt2}
C {lab_pin.sym} 1540 -500 0 0 {name=l39 sig_type=std_logic lab=iref}
N 1580 -500 1680 -500 {lab=vss}
C {lab_pin.sym} 1680 -500 0 1 {name=l40 sig_type=std_logic lab=vss}
T {top, same density as MN0C:
leg Vds = x0, switch drop absorbed} 1760 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 -330 0 0 {name=MNT2
l=2u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1580 -360 1580 -390 {lab=nt2}
C {lab_pin.sym} 1580 -390 0 1 {name=l41 sig_type=std_logic lab=nt2}
N 1580 -300 1580 -270 {lab=vss}
C {lab_pin.sym} 1580 -270 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 -330 0 0 {name=l43 sig_type=std_logic lab=iref}
N 1580 -330 1680 -330 {lab=vss}
C {lab_pin.sym} 1680 -330 0 1 {name=l44 sig_type=std_logic lab=vss}
T {t2: 4 units (20 uA), 4 steps of Iq} 1760 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 -700 0 0 {name=MST1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2140 -730 2140 -760 {lab=vc}
C {lab_pin.sym} 2140 -760 0 1 {name=l45 sig_type=std_logic lab=vc}
N 2140 -670 2140 -640 {lab=yt1}
C {lab_pin.sym} 2140 -640 0 1 {name=l46 sig_type=std_logic lab=yt1}
C {lab_pin.sym} 2100 -700 0 0 {name=l47 sig_type=std_logic lab=t1}
N 2140 -700 2240 -700 {lab=vss}
C {lab_pin.sym} 2240 -700 0 1 {name=l48 sig_type=std_logic lab=vss}
T {switch above the cascode, 1u per unit;
gate t1 (CMOS level, hence hv)} 2320 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 -500 0 0 {name=MNT1C
l=1u
w=8u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2140 -530 2140 -560 {lab=yt1}
C {lab_pin.sym} 2140 -560 0 1 {name=l49 sig_type=std_logic lab=yt1}
N 2140 -470 2140 -440 {lab=nt1}
C {lab_pin.sym} 2140 -440 0 1 {name=l50 sig_type=std_logic lab=nt1}
C {lab_pin.sym} 2100 -500 0 0 {name=l51 sig_type=std_logic lab=iref}
N 2140 -500 2240 -500 {lab=vss}
C {lab_pin.sym} 2240 -500 0 1 {name=l52 sig_type=std_logic lab=vss}
T {top, same density as MN0C:
leg Vds = x0, switch drop absorbed} 2320 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 -330 0 0 {name=MNT1
l=2u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2140 -360 2140 -390 {lab=nt1}
C {lab_pin.sym} 2140 -390 0 1 {name=l53 sig_type=std_logic lab=nt1}
N 2140 -300 2140 -270 {lab=vss}
C {lab_pin.sym} 2140 -270 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 -330 0 0 {name=l55 sig_type=std_logic lab=iref}
N 2140 -330 2240 -330 {lab=vss}
C {lab_pin.sym} 2240 -330 0 1 {name=l56 sig_type=std_logic lab=vss}
T {t1: 2 units (10 uA)} 2320 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 -700 0 0 {name=MST0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2700 -730 2700 -760 {lab=vc}
C {lab_pin.sym} 2700 -760 0 1 {name=l57 sig_type=std_logic lab=vc}
N 2700 -670 2700 -640 {lab=yt0}
C {lab_pin.sym} 2700 -640 0 1 {name=l58 sig_type=std_logic lab=yt0}
C {lab_pin.sym} 2660 -700 0 0 {name=l59 sig_type=std_logic lab=t0}
N 2700 -700 2800 -700 {lab=vss}
C {lab_pin.sym} 2800 -700 0 1 {name=l60 sig_type=std_logic lab=vss}
T {switch above the cascode, 1u per unit;
gate t0 (CMOS level, hence hv)} 2880 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 -500 0 0 {name=MNT0C
l=1u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2700 -530 2700 -560 {lab=yt0}
C {lab_pin.sym} 2700 -560 0 1 {name=l61 sig_type=std_logic lab=yt0}
N 2700 -470 2700 -440 {lab=nt0}
C {lab_pin.sym} 2700 -440 0 1 {name=l62 sig_type=std_logic lab=nt0}
C {lab_pin.sym} 2660 -500 0 0 {name=l63 sig_type=std_logic lab=iref}
N 2700 -500 2800 -500 {lab=vss}
C {lab_pin.sym} 2800 -500 0 1 {name=l64 sig_type=std_logic lab=vss}
T {top, same density as MN0C:
leg Vds = x0, switch drop absorbed} 2880 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 -330 0 0 {name=MNT0
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2700 -360 2700 -390 {lab=nt0}
C {lab_pin.sym} 2700 -390 0 1 {name=l65 sig_type=std_logic lab=nt0}
N 2700 -300 2700 -270 {lab=vss}
C {lab_pin.sym} 2700 -270 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2660 -330 0 0 {name=l67 sig_type=std_logic lab=iref}
N 2700 -330 2800 -330 {lab=vss}
C {lab_pin.sym} 2800 -330 0 1 {name=l68 sig_type=std_logic lab=vss}
T {t0: 1 unit (5 uA), one step of Iq} 2880 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -500 0 0 {name=MNFC
l=1u
w=80u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3320 -530 3320 -560 {lab=rg}
C {lab_pin.sym} 3320 -560 0 1 {name=l69 sig_type=std_logic lab=rg}
N 3320 -470 3320 -440 {lab=xf}
C {lab_pin.sym} 3320 -440 0 1 {name=l70 sig_type=std_logic lab=xf}
C {lab_pin.sym} 3280 -500 0 0 {name=l71 sig_type=std_logic lab=iref}
N 3320 -500 3420 -500 {lab=vss}
C {lab_pin.sym} 3420 -500 0 1 {name=l72 sig_type=std_logic lab=vss}
T {fold sink top, as MN0C} 3500 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -330 0 0 {name=MNF
l=2u
w=40u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3320 -360 3320 -390 {lab=xf}
C {lab_pin.sym} 3320 -390 0 1 {name=l73 sig_type=std_logic lab=xf}
N 3320 -300 3320 -270 {lab=vss}
C {lab_pin.sym} 3320 -270 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3280 -330 0 0 {name=l75 sig_type=std_logic lab=iref}
N 3320 -330 3420 -330 {lab=vss}
C {lab_pin.sym} 3420 -330 0 1 {name=l76 sig_type=std_logic lab=vss}
T {fold sink, 20 units = 100 uA at rg, untrimmed;
its error weighs 4 % in the replica current} 3500 -370 0 0 0.2 0.2 {}
T {PMOS self-cascode mirror (all gates on vc) and the folded loop} -700 20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 150 0 0 {name=MPD
l=1u
w=30u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -480 120 -480 90 {lab=vdd}
C {lab_pin.sym} -480 90 0 1 {name=l77 sig_type=std_logic lab=vdd}
N -480 180 -480 210 {lab=pa}
C {lab_pin.sym} -480 210 0 1 {name=l78 sig_type=std_logic lab=pa}
C {lab_pin.sym} -520 150 0 0 {name=l79 sig_type=std_logic lab=vc}
N -480 150 -380 150 {lab=vdd}
C {lab_pin.sym} -380 150 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {mirror reference, 100 uA (trimmed): L = 1u,
30 um2 for 0.4 % sigma against MPM} -300 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 330 0 0 {name=MPB
l=0.45u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -480 300 -480 270 {lab=pa}
C {lab_pin.sym} -480 270 0 1 {name=l81 sig_type=std_logic lab=pa}
N -480 360 -480 390 {lab=vc}
C {lab_pin.sym} -480 390 0 1 {name=l82 sig_type=std_logic lab=vc}
C {lab_pin.sym} -520 330 0 0 {name=l83 sig_type=std_logic lab=vc}
N -480 330 -380 330 {lab=pa}
C {lab_pin.sym} -380 330 0 1 {name=l84 sig_type=std_logic lab=pa}
T {self-cascode top, bulk on its source, weak
inversion: Vsd(MPD) = Vsg(MPD) - Vsg(MPB)
= 0.32-0.42 V (saturated by 30-55 mV), and
vc = vdd - Vsg(MPD) >= 0.51 V leaves the
nmos legs their headroom at 1.7 V} -300 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 150 0 0 {name=MPM
l=1u
w=850u
ng=170
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 220 120 220 90 {lab=vdd}
C {lab_pin.sym} 220 90 0 1 {name=l85 sig_type=std_logic lab=vdd}
N 220 180 220 210 {lab=rd}
C {lab_pin.sym} 220 210 0 1 {name=l86 sig_type=std_logic lab=rd}
C {lab_pin.sym} 180 150 0 0 {name=l87 sig_type=std_logic lab=vc}
N 220 150 320 150 {lab=vdd}
C {lab_pin.sym} 320 150 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {28.3 x MPD: 2.83 mA into rd = 2.73 mA replica
+ 0.1 mA fold; Vsd = Vsd(MPD) since rd = pa} 400 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 330 0 0 {name=MPC
l=0.45u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 220 300 220 270 {lab=rd}
C {lab_pin.sym} 220 270 0 1 {name=l89 sig_type=std_logic lab=rd}
N 220 360 220 390 {lab=rg}
C {lab_pin.sym} 220 390 0 1 {name=l90 sig_type=std_logic lab=rg}
C {lab_pin.sym} 180 330 0 0 {name=l91 sig_type=std_logic lab=vc}
N 220 330 320 330 {lab=rd}
C {lab_pin.sym} 320 330 0 1 {name=l92 sig_type=std_logic lab=rd}
T {folded CG, bulk on its source: same density
as MPB, so rd = pa within 5 mV (Vsd of MPM
= Vsd of MPD); rd low-Z (1/gm), rg the one
high-Z node; rd = vdd - 0.32..0.42 V puts the
replica CS drain within 10 mV of M3's} 400 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 150 0 0 {name=MPOFF
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 920 120 920 90 {lab=vdd}
C {lab_pin.sym} 920 90 0 1 {name=l93 sig_type=std_logic lab=vdd}
N 920 180 920 210 {lab=vc}
C {lab_pin.sym} 920 210 0 1 {name=l94 sig_type=std_logic lab=vc}
C {lab_pin.sym} 880 150 0 0 {name=l95 sig_type=std_logic lab=en}
N 920 150 1020 150 {lab=vdd}
C {lab_pin.sym} 1020 150 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {en low: vc to vdd, the pmos mirror off} 1100 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MSRD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 920 370 920 340 {lab=rd}
C {lab_pin.sym} 920 340 0 1 {name=l97 sig_type=std_logic lab=rd}
N 920 430 920 460 {lab=vss}
C {lab_pin.sym} 920 460 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 400 0 0 {name=l99 sig_type=std_logic lab=enb}
N 920 400 1020 400 {lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l100 sig_type=std_logic lab=vss}
T {en low: rd to vss (no floating node)} 1100 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 400 0 0 {name=MSRG
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1520 370 1520 340 {lab=rg}
C {lab_pin.sym} 1520 340 0 1 {name=l101 sig_type=std_logic lab=rg}
N 1520 430 1520 460 {lab=vss}
C {lab_pin.sym} 1520 460 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 400 0 0 {name=l103 sig_type=std_logic lab=enb}
N 1520 400 1620 400 {lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=l104 sig_type=std_logic lab=vss}
T {en low: rg to vss, and vg_ps, vg_drv through
Rb (10 pF in about 10 ns)} 1700 360 0 0 0.2 0.2 {}
T {Gate feeds: Cb at rg (before Rb), Rb to each CS gate} 1450 20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1500 160 0 0 {name=CBPS model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 130 0 1 {name=l105 sig_type=std_logic lab=rg}
C {lab_pin.sym} 1500 190 0 1 {name=l106 sig_type=std_logic lab=vss_ps}
T {Cb 5 pF to vss_ps, the replica's source: with CBDRV the loop's dominant pole;
at 4.8 GHz 3.3 ohm against Rb's 2 k: the RF at a gate reaches rg 55 dB down,
and no RF across the ground split reaches the replica's gate-source} 1470 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 160 0 0 {name=CBDRV model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 130 0 1 {name=l107 sig_type=std_logic lab=rg}
C {lab_pin.sym} 2100 190 0 1 {name=l108 sig_type=std_logic lab=vss_ps}
T {Cb 5 pF, beside RBDRV, to vss_ps as CBPS (rg bridges no RF between the grounds)} 2070 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2700 160 0 0 {name=RBPS
w=1u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2700 130 0 1 {name=l109 sig_type=std_logic lab=rg}
C {lab_pin.sym} 2700 190 0 1 {name=l110 sig_type=std_logic lab=vg_ps}
T {Rb 2.0 k to M3's gate: far above the gate's
RF impedance; Rb x (1.5 pF gate + coupling)
<= 20 ns for up to 10 pF at the gate (DR12)} 2670 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 160 0 0 {name=RBDRV
w=1u
l=7.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3300 130 0 1 {name=l111 sig_type=std_logic lab=rg}
C {lab_pin.sym} 3300 190 0 1 {name=l112 sig_type=std_logic lab=vg_drv}
T {Rb 2.0 k to M1's gate (0.5 pF + match_in);
no cap on the gate side of either Rb} 3270 220 0 0 0.2 0.2 {}
T {Wire loads (DR17), until the cell is drawn: the kit's cparasitic to vss on each net that a wire will join.
Plan: the cell about 200 x 120 um beside the middle of the power stage's row (the replica's rg and rd lines run along that row,
pa_power's own); the driver about 300 um away across the interstage. C = a x W x L + f x 2 (L + W) over substrate, a and f from
the kit's magic extraction rules (libs.tech/magic/ihp-sg13g2-extract.tech, 'Parasitic capacitance values'): Metal2 18.2 aF/um2
+ 34.8 aF/um of edge, Metal3 12.0 + 31.4 (about 0.09 fF per um of a 1 um Metal2 or 2 um Metal3 line). Neighbours at minimum
space add up to 70 aF/um a side (not counted).} -700 560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -500 800 0 0 {name=CWRG
model=cparasitic
C=22f
spiceprefix=X
}
N -500 770 -500 750 {lab=rg}
C {lab_pin.sym} -500 750 0 1 {name=l113 sig_type=std_logic lab=rg}
N -500 830 -500 850 {lab=vss}
C {lab_pin.sym} -500 850 0 1 {name=l114 sig_type=std_logic lab=vss}
T {CWRG: rg, the loop's high-impedance node: MPC, MNFC and MSRG drains, both Cb plates and both Rb heads, about
200 um of 1 um Metal2 in the cell, and 50 um to the power row's rg line: 250 um of 1 um Metal2, 22 fF (beside Cb's 10 pF).} -420 770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -500 950 0 0 {name=CWRD
model=cparasitic
C=15f
spiceprefix=X
}
N -500 920 -500 900 {lab=rd}
C {lab_pin.sym} -500 900 0 1 {name=l115 sig_type=std_logic lab=rd}
N -500 980 -500 1000 {lab=vss}
C {lab_pin.sym} -500 1000 0 1 {name=l116 sig_type=std_logic lab=vss}
T {CWRD: rd, the replica's drain (2.8 mA): MPM's drain strap across its fingers and MPC's source, 120 um, and 50 um
to the power row's rd line: 170 um of 2 um Metal3, 15 fF (the loop's second pole, beside MPM's drain junction).} -420 920 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -500 1100 0 0 {name=CWVC
model=cparasitic
C=22f
spiceprefix=X
}
N -500 1070 -500 1050 {lab=vc}
C {lab_pin.sym} -500 1050 0 1 {name=l117 sig_type=std_logic lab=vc}
N -500 1130 -500 1150 {lab=vss}
C {lab_pin.sym} -500 1150 0 1 {name=l118 sig_type=std_logic lab=vss}
T {CWVC: vc, the mirror's gate line: MPD, MPB, MPM, MPC and MPOFF gates and the four trim switches' drains,
about 250 um of 1 um Metal2: 22 fF.} -420 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -500 1250 0 0 {name=CWIR
model=cparasitic
C=18f
spiceprefix=X
}
N -500 1220 -500 1200 {lab=iref}
C {lab_pin.sym} -500 1200 0 1 {name=l119 sig_type=std_logic lab=iref}
N -500 1280 -500 1300 {lab=vss}
C {lab_pin.sym} -500 1300 0 1 {name=l120 sig_type=std_logic lab=vss}
T {CWIR: iref, the nmos legs' gate line: reference, fixed and trim legs, fold sink and MSREF, about 200 um of
1 um Metal2: 18 fF (the pin's run from the pad is the top level's).} -420 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -500 1400 0 0 {name=CWEB
model=cparasitic
C=18f
spiceprefix=X
}
N -500 1370 -500 1350 {lab=enb}
C {lab_pin.sym} -500 1350 0 1 {name=l121 sig_type=std_logic lab=enb}
N -500 1430 -500 1450 {lab=vss}
C {lab_pin.sym} -500 1450 0 1 {name=l122 sig_type=std_logic lab=vss}
T {CWEB: enb to the gates of MSREF, MSRD, MSRG and the legs' en-low switches across the cell, about 200 um of 1 um Metal2: 18 fF.} -420 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -500 1550 0 0 {name=CWGD
model=cparasitic
C=26f
spiceprefix=X
}
N -500 1520 -500 1500 {lab=vg_drv}
C {lab_pin.sym} -500 1500 0 1 {name=l123 sig_type=std_logic lab=vg_drv}
N -500 1580 -500 1600 {lab=vss}
C {lab_pin.sym} -500 1600 0 1 {name=l124 sig_type=std_logic lab=vss}
T {CWGD: vg_drv (g1), the feed from RBDRV past the interstage to the driver's gate line, about 300 um of 1 um
Metal2 (DC only): 26 fF, at the driver's gate (the driver's own line and input feed are its CWG).} -420 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -500 1700 0 0 {name=CWGP
model=cparasitic
C=5f
spiceprefix=X
}
N -500 1670 -500 1650 {lab=vg_ps}
C {lab_pin.sym} -500 1650 0 1 {name=l125 sig_type=std_logic lab=vg_ps}
N -500 1730 -500 1750 {lab=vss}
C {lab_pin.sym} -500 1750 0 1 {name=l126 sig_type=std_logic lab=vss}
T {CWGP: vg_ps (g3), the feed from RBPS to the power row's g line beside the cell, about 60 um of 1 um Metal2: 5 fF.} -420 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -500 1850 0 0 {name=CWVDD
model=cparasitic
C=25f
spiceprefix=X
}
N -500 1820 -500 1800 {lab=vdd}
C {lab_pin.sym} -500 1800 0 1 {name=l127 sig_type=std_logic lab=vdd}
N -500 1880 -500 1900 {lab=vss}
C {lab_pin.sym} -500 1900 0 1 {name=l128 sig_type=std_logic lab=vss}
T {CWVDD: vdd, the cell's rail to the pmos sources, about 200 um of 5 um Metal3: 25 fF (to vss, a small decoupling).
vss: no load, the substrate is at vss. Local nodes (pa, x0, xf, yfix, nfix, yt*, nt*): device to device, under 1 fF each.} -420 1820 0 0 0.2 0.2 {}
T {Start-up hold: rg (and through RBPS vg_ps) stays at vss until the power stage's cascode gate is up} -700 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 2100 0 0 {name=MVP
l=10u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -480 2070 -480 2050 {lab=vdd}
C {lab_pin.sym} -480 2050 0 1 {name=lh1 sig_type=std_logic lab=vdd}
N -480 2130 -480 2150 {lab=hold}
C {lab_pin.sym} -480 2150 0 1 {name=lh2 sig_type=std_logic lab=hold}
N -480 2100 -390 2100 {lab=vdd}
C {lab_pin.sym} -390 2100 0 1 {name=lh3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 2100 0 0 {name=lh4 sig_type=std_logic lab=vss}
T {MVP: weak pull-up of hold, a few uA: hold sits at vdd while vcg is low (en low, and the first ns after en rises).} -300 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 2250 0 0 {name=MVN
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -480 2220 -480 2200 {lab=hold}
C {lab_pin.sym} -480 2200 0 1 {name=lh5 sig_type=std_logic lab=hold}
N -480 2280 -480 2300 {lab=vss}
C {lab_pin.sym} -480 2300 0 1 {name=lh6 sig_type=std_logic lab=vss}
N -480 2250 -390 2250 {lab=vss}
C {lab_pin.sym} -390 2250 0 1 {name=lh7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 2250 0 0 {name=lh8 sig_type=std_logic lab=vcg}
T {MVN: one hv threshold (0.6-0.9 V at these uA) releases hold once vcg is up from vss: below the lowest vcg_ps (1.40 V at ff_cold; two thresholds in series, 1.3-1.4 V there, held the stage off), the line then at its level within a few ns.} -300 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 2550 0 0 {name=MHR
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -480 2520 -480 2500 {lab=rg}
C {lab_pin.sym} -480 2500 0 1 {name=lh13 sig_type=std_logic lab=rg}
N -480 2580 -480 2600 {lab=vss}
C {lab_pin.sym} -480 2600 0 1 {name=lh14 sig_type=std_logic lab=vss}
N -480 2550 -390 2550 {lab=vss}
C {lab_pin.sym} -390 2550 0 1 {name=lh15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 2550 0 0 {name=lh16 sig_type=std_logic lab=hold}
T {MHR: holds rg at vss against MPC's full 2.8 mA while the replica, starved by a low cascode gate, would drive rg and M3's gate toward vdd; off (pA) once released, so the loop is untouched.} -300 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -480 2700 0 0 {name=CWH
model=cparasitic
C=10f
spiceprefix=X
}
N -480 2670 -480 2650 {lab=hold}
C {lab_pin.sym} -480 2650 0 1 {name=lh17 sig_type=std_logic lab=hold}
N -480 2730 -480 2750 {lab=vss}
C {lab_pin.sym} -480 2750 0 1 {name=lh18 sig_type=std_logic lab=vss}
T {CWH: hold, about 100 um of 1 um metal2: 10 fF.} -280 2660 0 0 0.2 0.2 {}
T {En-low drive: every inner node of the legs, the fold sink and the mirror held at a rail or at iref, none left to leakage} -700 2900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 3050 0 0 {name=MSYFIX
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -480 3020 -480 2990 {lab=yfix}
C {lab_pin.sym} -480 2990 0 1 {name=le1 sig_type=std_logic lab=yfix}
N -480 3080 -480 3110 {lab=iref}
C {lab_pin.sym} -480 3110 0 1 {name=le2 sig_type=std_logic lab=iref}
C {lab_pin.sym} -520 3050 0 0 {name=le3 sig_type=std_logic lab=enb}
N -480 3050 -380 3050 {lab=vss}
C {lab_pin.sym} -380 3050 0 1 {name=le4 sig_type=std_logic lab=vss}
T {en low: yfix to iref, so MSFIX (off by en) takes the supply at Vgs < 0
and MNFIXC none; 1u: leakage only, and off at Vgs < 0 with en high} -300 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 3050 0 0 {name=MPYT2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 520 3020 520 2990 {lab=vdd}
C {lab_pin.sym} 520 2990 0 1 {name=le5 sig_type=std_logic lab=vdd}
N 520 3080 520 3110 {lab=yt2}
C {lab_pin.sym} 520 3110 0 1 {name=le6 sig_type=std_logic lab=yt2}
C {lab_pin.sym} 480 3050 0 0 {name=le7 sig_type=std_logic lab=en}
N 520 3050 620 3050 {lab=vdd}
C {lab_pin.sym} 620 3050 0 1 {name=le8 sig_type=std_logic lab=vdd}
T {en low: yt2 to vdd, vc's level, so MST2 holds no voltage
whatever its gate; 1u, the cell's smallest switch: it carries leakage only} 700 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3050 0 0 {name=MPYT1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1520 3020 1520 2990 {lab=vdd}
C {lab_pin.sym} 1520 2990 0 1 {name=le9 sig_type=std_logic lab=vdd}
N 1520 3080 1520 3110 {lab=yt1}
C {lab_pin.sym} 1520 3110 0 1 {name=le10 sig_type=std_logic lab=yt1}
C {lab_pin.sym} 1480 3050 0 0 {name=le11 sig_type=std_logic lab=en}
N 1520 3050 1620 3050 {lab=vdd}
C {lab_pin.sym} 1620 3050 0 1 {name=le12 sig_type=std_logic lab=vdd}
T {en low: yt1 to vdd, vc's level, so MST1 holds no voltage
whatever its gate; 1u, the cell's smallest switch: it carries leakage only} 1700 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 3050 0 0 {name=MPYT0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2520 3020 2520 2990 {lab=vdd}
C {lab_pin.sym} 2520 2990 0 1 {name=le13 sig_type=std_logic lab=vdd}
N 2520 3080 2520 3110 {lab=yt0}
C {lab_pin.sym} 2520 3110 0 1 {name=le14 sig_type=std_logic lab=yt0}
C {lab_pin.sym} 2480 3050 0 0 {name=le15 sig_type=std_logic lab=en}
N 2520 3050 2620 3050 {lab=vdd}
C {lab_pin.sym} 2620 3050 0 1 {name=le16 sig_type=std_logic lab=vdd}
T {en low: yt0 to vdd, vc's level, so MST0 holds no voltage
whatever its gate; 1u, the cell's smallest switch: it carries leakage only} 2700 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 3300 0 0 {name=MSNFIX
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -480 3270 -480 3240 {lab=nfix}
C {lab_pin.sym} -480 3240 0 1 {name=le17 sig_type=std_logic lab=nfix}
N -480 3330 -480 3360 {lab=iref}
C {lab_pin.sym} -480 3360 0 1 {name=le18 sig_type=std_logic lab=iref}
C {lab_pin.sym} -520 3300 0 0 {name=le19 sig_type=std_logic lab=enb}
N -480 3300 -380 3300 {lab=vss}
C {lab_pin.sym} -380 3300 0 1 {name=le20 sig_type=std_logic lab=vss}
T {en low: nfix to iref, so MNFIXC takes the supply at Vgs = 0
(least leakage) and MNFIX none; 1u: leakage only, and off at Vgs < 0 with en high} -300 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3300 0 0 {name=MSNT2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 520 3270 520 3240 {lab=nt2}
C {lab_pin.sym} 520 3240 0 1 {name=le21 sig_type=std_logic lab=nt2}
N 520 3330 520 3360 {lab=iref}
C {lab_pin.sym} 520 3360 0 1 {name=le22 sig_type=std_logic lab=iref}
C {lab_pin.sym} 480 3300 0 0 {name=le23 sig_type=std_logic lab=enb}
N 520 3300 620 3300 {lab=vss}
C {lab_pin.sym} 620 3300 0 1 {name=le24 sig_type=std_logic lab=vss}
T {en low: nt2 to iref, so MNT2C takes the supply at Vgs = 0
(least leakage) and MNT2 none; 1u: leakage only, and off at Vgs < 0 with en high} 700 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3300 0 0 {name=MSNT1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1520 3270 1520 3240 {lab=nt1}
C {lab_pin.sym} 1520 3240 0 1 {name=le25 sig_type=std_logic lab=nt1}
N 1520 3330 1520 3360 {lab=iref}
C {lab_pin.sym} 1520 3360 0 1 {name=le26 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1480 3300 0 0 {name=le27 sig_type=std_logic lab=enb}
N 1520 3300 1620 3300 {lab=vss}
C {lab_pin.sym} 1620 3300 0 1 {name=le28 sig_type=std_logic lab=vss}
T {en low: nt1 to iref, so MNT1C takes the supply at Vgs = 0
(least leakage) and MNT1 none; 1u: leakage only, and off at Vgs < 0 with en high} 1700 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 3300 0 0 {name=MSNT0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2520 3270 2520 3240 {lab=nt0}
C {lab_pin.sym} 2520 3240 0 1 {name=le29 sig_type=std_logic lab=nt0}
N 2520 3330 2520 3360 {lab=iref}
C {lab_pin.sym} 2520 3360 0 1 {name=le30 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2480 3300 0 0 {name=le31 sig_type=std_logic lab=enb}
N 2520 3300 2620 3300 {lab=vss}
C {lab_pin.sym} 2620 3300 0 1 {name=le32 sig_type=std_logic lab=vss}
T {en low: nt0 to iref, so MNT0C takes the supply at Vgs = 0
(least leakage) and MNT0 none; 1u: leakage only, and off at Vgs < 0 with en high} 2700 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 3550 0 0 {name=MSX0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -480 3520 -480 3490 {lab=x0}
C {lab_pin.sym} -480 3490 0 1 {name=le33 sig_type=std_logic lab=x0}
N -480 3580 -480 3610 {lab=vss}
C {lab_pin.sym} -480 3610 0 1 {name=le34 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 3550 0 0 {name=le35 sig_type=std_logic lab=enb}
N -480 3550 -380 3550 {lab=vss}
C {lab_pin.sym} -380 3550 0 1 {name=le36 sig_type=std_logic lab=vss}
T {en low: x0 to vss, MN0C and MN0 at zero volts
(iref within 40 mV of vss); 1u: leakage only} -300 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 3550 0 0 {name=MSXF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 520 3520 520 3490 {lab=xf}
C {lab_pin.sym} 520 3490 0 1 {name=le37 sig_type=std_logic lab=xf}
N 520 3580 520 3610 {lab=vss}
C {lab_pin.sym} 520 3610 0 1 {name=le38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 3550 0 0 {name=le39 sig_type=std_logic lab=enb}
N 520 3550 620 3550 {lab=vss}
C {lab_pin.sym} 620 3550 0 1 {name=le40 sig_type=std_logic lab=vss}
T {en low: xf to vss beside rg (MSRG), MNFC and MNF
at zero volts; 1u: leakage only} 700 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3550 0 0 {name=MPPA
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1520 3520 1520 3490 {lab=vdd}
C {lab_pin.sym} 1520 3490 0 1 {name=le41 sig_type=std_logic lab=vdd}
N 1520 3580 1520 3610 {lab=pa}
C {lab_pin.sym} 1520 3610 0 1 {name=le42 sig_type=std_logic lab=pa}
C {lab_pin.sym} 1480 3550 0 0 {name=le43 sig_type=std_logic lab=en}
N 1520 3550 1620 3550 {lab=vdd}
C {lab_pin.sym} 1620 3550 0 1 {name=le44 sig_type=std_logic lab=vdd}
T {en low: pa to vdd beside vc (MPOFF), MPD and MPB
at zero volts; 1u: leakage only} 1700 3510 0 0 0.2 0.2 {}
