v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_power: power-stage cascode M3 (lv CS) + M4 (hv CG) and its replica (1/11)} -300 -470 0 0 0.3 0.3 {}
T {Ports in .subckt order (sim_pinnumber): g d vcg rg rd vss} -300 -435 0 0 0.2 0.2 {}
C {iopin.sym} -280 -350 0 0 {name=p1 lab=g sim_pinnumber=1}
C {iopin.sym} -280 -320 0 0 {name=p2 lab=d sim_pinnumber=2}
C {iopin.sym} -280 -290 0 0 {name=p3 lab=vcg sim_pinnumber=3}
C {iopin.sym} -280 -260 0 0 {name=p4 lab=rg sim_pinnumber=4}
C {iopin.sym} -280 -230 0 0 {name=p5 lab=rd sim_pinnumber=5}
C {iopin.sym} -280 -200 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3[1:22]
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
T {M3: 22 separately instanced unit cells of 80u (16 fingers of 5u), L = 0.13u: 1760u in all.
Sizing study (make study): at ss_hot with vcg about 1.62 V the stage reaches its 1 dB point at
14.2 dBm after the output network with 1760u, 13.4 dBm with 1600u and 12.4 dBm with 1280u; at
ss a narrower M3 compresses at mid (M3 in triode), not at the drain (DR13). Iq 30 mA = 17 uA/um.
Fingers of 5u: the gate's resistance (the kit's PSP per finger) costs gain; 10u fingers lost 1.2 dB
of S21 at ss_hot. M4's gate is an AC ground, so its fingers are 20u: the extracted core is simulated
finger by finger and pa_sweep's time grows with their count (DR21). Units, not one
wide device, so that M3 and the replica draw the kit's per-instance errors alike (DR5).} 200 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M4
l=0.45u
w=200u
ng=10
m=22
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
T {M4: hv CG at minimum L, 22 x 200u (10 fingers of 20u) = 4400u, one cascode unit over each M3 unit:
2.5 um of M4 a um of M3. The study priced M4 by its drain capacitance (0.2 pF + 0.36 fF/um, Lsh's loss
grows with R*Cd, DR20): 2.5 um/um gave the most output power at ss_hot a mA of DC, 3.75 um/um cost
0.3-0.5 dB more network loss and a deeper gate trough at ff_hot (lv stress), 2 um/um less power.
m = 22, not one wide device: the kit's sg13_hv_nmos carries a fixed gate resistance (rgo) per device.} 200 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MR[1:2]
l=0.13u
w=80u
ng=16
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
T {Replica: 2 unit cells of M3 (N = 22/2 = 11, 2.73 mA at Iq = 30 mA)} 200 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=MRC
l=0.45u
w=200u
ng=10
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
T {Replica CG: 2 cascode units, the same density as M4 (4400u/11), gate on the same vcg,
so that the replica's CS sees the power stage's drain-source voltage at every supply} 200 230 0 0 0.2 0.2 {}
