v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=WCLK}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=RCLK}
C {opin.sym} -400 -340 0 0 {name=p4 lab=INLAT}
C {opin.sym} -400 -320 0 0 {name=p5 lab=INLAT_N}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=NLP0 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=nlp_s0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
T {NOR3 pull-up: opening is not timed, so three in series at 2 um, CLK (first to fall) at the rail} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=NLP1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=nlp_s0}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=RCLK}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=nlp_s1}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=NLP2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=nlp_s1}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=WCLK}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=INLAT}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=NLN0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=INLAT}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {CLK pull-down: closes 14 latches at CLK rise, about 20 fF, sets the hold time} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=NLN1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=INLAT}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=WCLK}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {WCLK and RCLK only keep the latches shut after CLK falls, half width} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=NLN2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=INLAT}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=RCLK}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=ILP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=VDDP}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=INLAT}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=INLAT_N}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VDDP}
T {complement: 14 clocked PMOS of 0.6 um and wire, about 25 fF, whose rise ends the hold window} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=ILN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l29 lab=INLAT_N}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=INLAT}
C {lab_pin.sym} 320 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l32 lab=VSS}
