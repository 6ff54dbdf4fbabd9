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
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=QB}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=Q}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MPDL w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=Q}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=VVSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPUR w=0.15u l=0.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 320 -70 0 1 {name=l11 lab=QB}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MPDR w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=QB}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=VVSS}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 0 0 0 {name=MAXL w=0.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -30 0 1 {name=l17 lab=WBL}
C {lab_pin.sym} -170 0 0 0 {name=l18 lab=WWL}
C {lab_pin.sym} -130 30 0 1 {name=l19 lab=Q}
C {lab_pin.sym} -130 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 0 0 0 {name=MAXR w=0.2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l21 lab=WBLB}
C {lab_pin.sym} 430 0 0 0 {name=l22 lab=WWL}
C {lab_pin.sym} 470 30 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 470 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -60 0 0 {name=MRA w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -90 0 1 {name=l25 lab=RBL}
C {lab_pin.sym} 630 -60 0 0 {name=l26 lab=RWL}
C {lab_pin.sym} 670 -30 0 1 {name=l27 lab=RS}
C {lab_pin.sym} 670 -60 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 60 0 0 {name=MRD w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 670 30 0 1 {name=l29 lab=RS}
C {lab_pin.sym} 630 60 0 0 {name=l30 lab=QB}
C {lab_pin.sym} 670 90 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 670 60 0 1 {name=l32 lab=VSS}
T {PU: min W, L 0.25 cuts the PMOS share of the retention leakage} 40 -150 0 0 0.2 0.2 {}
T {PD: W*L 0.039 um2 for sigma(Vt) near 20 mV, source on VVSS} 40 150 0 0 0.2 0.2 {}
T {access: L 0.13 for low off-current, several times PU at sf} -280 40 0 0 0.2 0.2 {}
T {read stack to true VSS, sized for 0.7 ns RBL swing at ss} 700 -100 0 0 0.2 0.2 {}
