v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=WCLK}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=WPRE_N}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=WBL}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=WBLB}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -400 -290 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIDP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=db}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
T {data buffer: D arrives at VDD swing, one load for the pin} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MIDN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=db}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=D}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {data buffer} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MITP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=db}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=dt}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VDDP}
T {true data: drives the WBLB stack gate} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MITN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=dt}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=db}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSS}
T {true data} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPL w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=WPRE_N}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=WBL}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VDD}
T {WBL precharge: 16 access drains and wire in the low phase; on VDD, source and NWell, and held on in retention, so it holds WBL at VDD and never feeds VDDP} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MPR w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=WPRE_N}
C {lab_pin.sym} 420 330 0 1 {name=l23 lab=WBLB}
C {lab_pin.sym} 420 300 0 1 {name=l24 lab=VDD}
T {WBLB precharge, on VDD as MPL} 440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MWL w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l25 lab=WBL}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=WCLK}
C {lab_pin.sym} 820 330 0 1 {name=l27 lab=wl_s}
C {lab_pin.sym} 820 300 0 1 {name=l28 lab=VSS}
T {WBL write stack: must beat the cell PU through the access NMOS at sf} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MDL w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l29 lab=wl_s}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=db}
C {lab_pin.sym} 1220 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l32 lab=VSS}
T {WBL write stack, data device at the rail} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MWR w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=WBLB}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=WCLK}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=wr_s}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=VSS}
T {WBLB write stack} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MDR w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l37 lab=wr_s}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=dt}
C {lab_pin.sym} 420 630 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l40 lab=VSS}
T {WBLB write stack, data device at the rail} 440 530 0 0 0.2 0.2 {}
