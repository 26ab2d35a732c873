v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_driver: driver cascode, M1 (lv CS) + M2 (hv CG), a third of the power stage at its current density} -300 -420 0 0 0.3 0.3 {}
T {Ports in .subckt order (sim_pinnumber): g d vcg vss} -300 -385 0 0 0.2 0.2 {}
C {iopin.sym} -280 -300 0 0 {name=p1 lab=g sim_pinnumber=1}
C {iopin.sym} -280 -270 0 0 {name=p2 lab=d sim_pinnumber=2}
C {iopin.sym} -280 -240 0 0 {name=p3 lab=vcg sim_pinnumber=3}
C {iopin.sym} -280 -210 0 0 {name=p4 lab=vss sim_pinnumber=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1[1:5]
l=0.13u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=mid}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=mid}
N 20 30 20 50 {lab=vss}
C {lab_pin.sym} 20 50 0 1 {name=l2 sig_type=std_logic lab=vss}
N 20 0 110 0 {lab=vss}
C {lab_pin.sym} 110 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=g}
T {M1: 5 power-stage unit cells of 80u (400u, 0.23 of M3), units so that its density tracks the
replica's: Iq = 5 x 1.36 mA = 6.8 mA, under the 8 mA that the PAE budget leaves the driver at
compression (DR18); the driver stays nearly linear at the amplifier's 1 dB point (DR16).} 200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M2
l=0.45u
w=200u
ng=20
m=5
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -230 20 -250 {lab=d}
C {lab_pin.sym} 20 -250 0 1 {name=l5 sig_type=std_logic lab=d}
N 20 -170 20 -150 {lab=mid}
C {lab_pin.sym} 20 -150 0 1 {name=l6 sig_type=std_logic lab=mid}
N 20 -200 110 -200 {lab=vss}
C {lab_pin.sym} 110 -200 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l8 sig_type=std_logic lab=vcg}
T {M2: hv CG, 5 cascode units of 200u (m = 5 against the kit's per-device gate resistance), M4's density} 200 -210 0 0 0.2 0.2 {}
T {Wire loads (DR17), until the driver is drawn: the kit's cparasitic on each net, and between nets, that its wires will join.
Plan: the power stage's unit column (layout/pa_power.tcl: M1 unit below, M2 unit above, 18.4 um pitch), 5 columns, a row 90 um long.
In the row: 5/22 of what magic's C-only extraction of the drawn power row (22 power columns) gives each net and pair, with the kit's
rules (libs.tech/magic/ihp-sg13g2-extract.tech, 'Parasitic capacitance values': area, fringe and sidewall per layer pair);
run: signoff sim signoff/piaro.toml pa_idle --corner tt, build/h3/base/netlists/pa_power.spice. Over substrate the same rules give
Metal1 35.0 aF/um2 + 39.6 aF/um of edge, Metal3 12.0 + 31.4, TopMetal1 5.6 + 37.4 (Metal1 checked against SG13G2 Process
Specification Rev. 1.2, 2.17 Parasitic Capacitances: 37 aF/um2); side by side at s um, Metal1 28.7/(s - 0.06) aF/um.
Outside the row: the runs to the networks, C = a W L + f 2 (L + W).} 1000 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -300 0 0 {name=CWG
model=cparasitic
C=99f
spiceprefix=X
}
N 1000 -330 1000 -350 {lab=g}
C {lab_pin.sym} 1000 -350 0 1 {name=l9 sig_type=std_logic lab=g}
N 1000 -270 1000 -250 {lab=vss}
C {lab_pin.sym} 1000 -250 0 1 {name=l10 sig_type=std_logic lab=vss}
T {CWG: the gate line, 90 um of 6 um Metal1-3 under the vss straps (Metal5 to TopMetal2), and the gate pads:
84 fF (16.7 fF a unit); the feed from match_in's coil and shunt resistor, 150 um of 3 um Metal3: 15 fF. 99 fF.
(The bias feed from RBDRV is pa_bias's CWGD.)} 1080 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -150 0 0 {name=CWGM
model=cparasitic
C=7f
spiceprefix=X
}
N 1000 -180 1000 -200 {lab=g}
C {lab_pin.sym} 1000 -200 0 1 {name=l11 sig_type=std_logic lab=g}
N 1000 -120 1000 -100 {lab=mid}
C {lab_pin.sym} 1000 -100 0 1 {name=l12 sig_type=std_logic lab=mid}
T {CWGM: the gate pads beside M1's drain stripes: 7 fF (1.4 fF a unit).} 1080 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CWD
model=cparasitic
C=35f
spiceprefix=X
}
N 1000 -30 1000 -50 {lab=d}
C {lab_pin.sym} 1000 -50 0 1 {name=l13 sig_type=std_logic lab=d}
N 1000 30 1000 50 {lab=vss}
C {lab_pin.sym} 1000 50 0 1 {name=l14 sig_type=std_logic lab=vss}
T {CWD: the drain bands and straps (Metal3 to TopMetal2) to the row's vss: 14 fF (2.8 fF a unit); the run to
the interstage (Ld, Cc), 200 um of 5 um TopMetal1 over substrate: 21 fF. 35 fF.} 1080 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 150 0 0 {name=CWDM
model=cparasitic
C=91f
spiceprefix=X
}
N 1000 120 1000 100 {lab=d}
C {lab_pin.sym} 1000 100 0 1 {name=l15 sig_type=std_logic lab=d}
N 1000 180 1000 200 {lab=mid}
C {lab_pin.sym} 1000 200 0 1 {name=l16 sig_type=std_logic lab=mid}
T {CWDM: M2's Metal1 drain and source stripes face each other along every finger (20 pairs of 10 um a unit
at about 0.65 um: 10 fF a unit) and the d bands sit beside the mid plates: 91 fF (18.2 fF a unit).} 1080 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=CWVD
model=cparasitic
C=49f
spiceprefix=X
}
N 1000 270 1000 250 {lab=vcg}
C {lab_pin.sym} 1000 250 0 1 {name=l17 sig_type=std_logic lab=vcg}
N 1000 330 1000 350 {lab=d}
C {lab_pin.sym} 1000 350 0 1 {name=l18 sig_type=std_logic lab=d}
T {CWVD: the cascode-gate line (Metal1-3, 5 um) beside M2's drain band and under the d straps: 49 fF (9.8 fF a unit).} 1080 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 450 0 0 {name=CWVM
model=cparasitic
C=30f
spiceprefix=X
}
N 1000 420 1000 400 {lab=vcg}
C {lab_pin.sym} 1000 400 0 1 {name=l19 sig_type=std_logic lab=vcg}
N 1000 480 1000 500 {lab=mid}
C {lab_pin.sym} 1000 500 0 1 {name=l20 sig_type=std_logic lab=mid}
T {CWVM: M2's gate contacts and poly ends beside its source stripes: 30 fF (6.0 fF a unit).} 1080 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 600 0 0 {name=CWV
model=cparasitic
C=82f
spiceprefix=X
}
N 1000 570 1000 550 {lab=vcg}
C {lab_pin.sym} 1000 550 0 1 {name=l21 sig_type=std_logic lab=vcg}
N 1000 630 1000 650 {lab=vss}
C {lab_pin.sym} 1000 650 0 1 {name=l22 sig_type=std_logic lab=vss}
T {CWV: the cascode-gate line, 90 um of 5 um Metal1-3 over the substrate tie and under the vss straps: 82 fF
(16.4 fF a unit). (The feed from pa_cgdiv's RGD is pa_cgdiv's CWD2.)} 1080 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 750 0 0 {name=CWM
model=cparasitic
C=97f
spiceprefix=X
}
N 1000 720 1000 700 {lab=mid}
C {lab_pin.sym} 1000 700 0 1 {name=l23 sig_type=std_logic lab=mid}
N 1000 780 1000 800 {lab=vss}
C {lab_pin.sym} 1000 800 0 1 {name=l24 sig_type=std_logic lab=vss}
T {CWM: mid, inside the cell: M1's Metal1 drain stripes face its source stripes (16 pairs of 5 um a unit at
about 0.33 um: 8 fF a unit), the Metal3 mid plates beside the vss bands, the Metal4 mid line under the vss straps:
97 fF (19.5 fF a unit).} 1080 720 0 0 0.2 0.2 {}
T {vss: no load of its own. The source straps' capacitance is to the substrate, itself at vss; what they add is resistance,
the drawn core's to count (as pa_power's straps). The driver's loads total 175 fF on d, 225 fF on mid, 106 fF on g.} 1000 880 0 0 0.2 0.2 {}
