v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=WWL}
C {ipin.sym} -300 -180 0 0 {name=p2 lab=RWL}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=WBL}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=WBLB}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=RBL}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=VVSS}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPUL w=0.15u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MPDL w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPUR w=0.15u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MPDR w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -50 0 0 {name=MAXL w=0.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -50 0 0 {name=MAXR w=0.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -60 0 0 {name=MRA w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 60 0 0 {name=MRD w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 -130 20 -150 {}
N 320 -130 320 -150 {}
N 20 -100 40 -100 {}
N 40 -100 40 -150 {}
N 320 -100 340 -100 {}
N 340 -100 340 -150 {}
N -60 -150 20 -150 {}
N 20 -150 40 -150 {}
N 40 -150 320 -150 {}
N 320 -150 340 -150 {}
C {lab_pin.sym} -60 -150 0 0 {name=l1 lab=VDD}
N 20 130 20 150 {}
N 320 130 320 150 {}
N -60 150 20 150 {}
N 20 150 320 150 {}
C {lab_pin.sym} -60 150 0 0 {name=l2 lab=VVSS}
N 20 -70 20 -20 {}
N 20 -20 20 70 {}
N 320 -70 320 -20 {}
N 320 -20 320 20 {}
N 320 20 320 70 {}
N -130 -20 20 -20 {}
N 20 -20 260 -20 {}
C {lab_wire.sym} 140 -20 0 0 {name=l3 lab=Q}
N 320 -20 470 -20 {}
N -40 20 320 20 {}
C {lab_wire.sym} 100 20 0 0 {name=l4 lab=QB}
N -20 -100 -40 -100 {}
N -40 -100 -40 20 {}
N -40 20 -40 100 {}
N -40 100 -20 100 {}
N 280 -100 260 -100 {}
N 260 -100 260 -20 {}
N 260 -20 260 100 {}
N 260 100 280 100 {}
N -130 -80 -130 -260 {}
C {lab_pin.sym} -130 -260 0 0 {name=l5 lab=WBL}
N 470 -80 470 -260 {}
C {lab_pin.sym} 470 -260 0 1 {name=l6 lab=WBLB}
N -170 -50 -200 -50 {}
N -200 -50 -200 -230 {}
N -200 -230 400 -230 {}
N 400 -230 400 -50 {}
N 400 -50 430 -50 {}
C {lab_pin.sym} -200 -230 0 0 {name=l7 lab=WWL}
N 320 20 600 20 {}
N 600 20 600 60 {}
N 600 60 630 60 {}
N 670 -30 670 0 {}
N 670 0 670 30 {}
C {lab_wire.sym} 670 0 0 0 {name=l8 lab=RS}
N 670 -90 670 -260 {}
C {lab_pin.sym} 670 -260 0 1 {name=l9 lab=RBL}
N 630 -60 600 -60 {}
C {lab_pin.sym} 600 -60 0 0 {name=l10 lab=RWL}
N 670 90 670 120 {}
C {lab_pin.sym} 670 120 0 1 {name=l11 lab=VSS}
N 20 100 40 100 {}
C {lab_pin.sym} 40 100 0 1 {name=l12 lab=VSS}
N 320 100 340 100 {}
C {lab_pin.sym} 340 100 0 1 {name=l13 lab=VSS}
N -130 -50 -110 -50 {}
C {lab_pin.sym} -110 -50 0 1 {name=l14 lab=VSS}
N 470 -50 490 -50 {}
C {lab_pin.sym} 490 -50 0 1 {name=l15 lab=VSS}
N 670 -60 690 -60 {}
C {lab_pin.sym} 690 -60 0 1 {name=l16 lab=VSS}
N 670 60 690 60 {}
C {lab_pin.sym} 690 60 0 1 {name=l17 lab=VSS}
T {PU: min W, L 0.25 cuts the PMOS share of the retention leakage} 60 -200 0 0 0.2 0.2 {}
T {PD: W*L 0.039 um2 for sigma(Vt) near 20 mV, source on VVSS} 60 170 0 0 0.2 0.2 {}
T {access: L 0.13 for low off-current, several times PU at sf} -290 40 0 0 0.2 0.2 {}
T {read stack to true VSS, sized for 0.7 ns RBL swing at ss} 700 -130 0 0 0.2 0.2 {}
