v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_power: power-stage cascode M3 (lv CS) + M4 (hv CG) and its replica (1/12)} -300 -470 0 0 0.3 0.3 {}
T {Ports in .subckt order (sim_pinnumber): g d vcg rg rd vss} -300 -435 0 0 0.2 0.2 {}
C {iopin.sym} -280 -350 0 0 {name=p1 lab=g sim_pinnumber=1}
C {iopin.sym} -280 -320 0 0 {name=p2 lab=d sim_pinnumber=2}
C {iopin.sym} -280 -290 0 0 {name=p3 lab=vcg sim_pinnumber=3}
C {iopin.sym} -280 -260 0 0 {name=p4 lab=rg sim_pinnumber=4}
C {iopin.sym} -280 -230 0 0 {name=p5 lab=rd sim_pinnumber=5}
C {iopin.sym} -280 -200 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3[1:24]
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
T {M3: 24 separately instanced unit cells of 40u (8 fingers of 5u), L = 0.13u: 960u in all.
Iq 30 mA = 31 uA/um (deep class AB, Vgs about 0.62 V at tt). Units, not one wide device,
so that M3 and the replica draw the kit's per-instance length and width errors alike (DR5).} 200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M4
l=0.45u
w=150u
ng=15
m=24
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
T {M4: hv CG at minimum L, 24 x 150u (15 fingers of 10u each) = 3600u, one cascode unit over each M3 unit.
Wide enough that Vgs(M4) = vcg - V(mid) passes about 140 mA at a 0.7 V knee at ss_hot (vcg = 0.9 x 1.7 V).
m = 24, not one 3600u device: the kit's sg13_hv_nmos carries a fixed 35 ohm gate resistance (rgo) per
device, which with 4 pF of gate put a pole at 1 GHz in one wide device; 24 in parallel bring it to 1.5 ohm.} 200 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MR[1:2]
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 420 20 400 {lab=rmid}
C {lab_pin.sym} 20 400 0 1 {name=l9 sig_type=std_logic lab=rmid}
N 20 480 20 500 {lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l10 sig_type=std_logic lab=vss}
N 20 450 110 450 {lab=vss}
C {lab_pin.sym} 110 450 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 450 0 0 {name=l12 sig_type=std_logic lab=rg}
T {Replica: 2 unit cells of M3 (N = 24/2 = 12, 2.5 mA at Iq = 30 mA)} 200 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MRC
l=0.45u
w=150u
ng=15
m=2
model=sg13_hv_nmos
spiceprefix=X
}
N 20 220 20 200 {lab=rd}
C {lab_pin.sym} 20 200 0 1 {name=l13 sig_type=std_logic lab=rd}
N 20 280 20 300 {lab=rmid}
C {lab_pin.sym} 20 300 0 1 {name=l14 sig_type=std_logic lab=rmid}
N 20 250 110 250 {lab=vss}
C {lab_pin.sym} 110 250 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 250 0 0 {name=l16 sig_type=std_logic lab=vcg}
T {Replica CG: 2 cascode units, the same density as M4 (3600u/12), gate on the same vcg,
so that the replica's CS sees the power stage's drain-source voltage at every supply} 200 230 0 0 0.2 0.2 {}
