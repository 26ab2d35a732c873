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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1[1:8]
l=0.13u
w=40u
ng=8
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
T {M1: 8 power-stage unit cells of 40u (1/3 of M3), units so that its density tracks the replica's:
Iq = 8 x 1.25 mA = 10 mA. Gain is ample at tt (about 22 dB in all); more units cost PAE.} 200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M2
l=0.45u
w=150u
ng=15
m=8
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
T {M2: hv CG, 8 cascode units of 150u (m = 8 against the kit's per-device gate resistance), M4's density} 200 -210 0 0 0.2 0.2 {}
