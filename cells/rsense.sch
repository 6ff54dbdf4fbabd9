v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=RBL}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=PRE_N}
C {opin.sym} -400 -360 0 0 {name=p3 lab=SO}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VDDP}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPRE w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=RBL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
T {precharge: RBL of 16 stacks back to VDDP well inside the low phase} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MKEEP w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDDP}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=SO}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=RBL}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VDDP}
T {keeper: long and narrow, holds RBL against 15 leaking stacks, loses to one selected stack} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MSP w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=RBL}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=SO}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDDP}
T {sense PMOS: wide against the NMOS stack, trip near 0.6 VDD} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MSN1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=SO}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=RBL}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=sn_s}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {sense NMOS stack: two minimum devices, since width alone barely moves the trip} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MSN2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=sn_s}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=RBL}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
T {sense NMOS stack} 40 230 0 0 0.2 0.2 {}
