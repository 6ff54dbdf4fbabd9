v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=PA}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=PB}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=WCLK}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=RCLK}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=WL_HOLD}
C {opin.sym} -400 -300 0 0 {name=p6 lab=WWL}
C {opin.sym} -400 -280 0 0 {name=p7 lab=RWL}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VDDP}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=NWP0 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=WCLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=wwl_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
T {row select: clock input on top of the stack} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=NWP1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDDP}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PA}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=wwl_b}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=NWP2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=wwl_b}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=NWN0 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=wwl_b}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=WCLK}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=nw_s0}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=NWN1 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=nw_s0}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=PA}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=nw_s1}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=NWN2 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=nw_s1}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=IWP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=VDDP}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=wwl_b}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=WWL}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VDDP}
T {WWL driver: 16 access gates and 8 cells of wire} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=IWN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l29 lab=WWL}
C {lab_pin.sym} 280 260 0 0 {name=l30 lab=wwl_b}
C {lab_pin.sym} 320 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 260 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=NRP0 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l33 lab=VDDP}
C {lab_pin.sym} 580 260 0 0 {name=l34 lab=RCLK}
C {lab_pin.sym} 620 290 0 1 {name=l35 lab=rwl_b}
C {lab_pin.sym} 620 260 0 1 {name=l36 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 260 0 0 {name=NRP1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l37 lab=VDDP}
C {lab_pin.sym} 880 260 0 0 {name=l38 lab=PA}
C {lab_pin.sym} 920 290 0 1 {name=l39 lab=rwl_b}
C {lab_pin.sym} 920 260 0 1 {name=l40 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=NRP2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l41 lab=VDDP}
C {lab_pin.sym} 1180 260 0 0 {name=l42 lab=PB}
C {lab_pin.sym} 1220 290 0 1 {name=l43 lab=rwl_b}
C {lab_pin.sym} 1220 260 0 1 {name=l44 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=NRN0 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l45 lab=rwl_b}
C {lab_pin.sym} 1480 260 0 0 {name=l46 lab=RCLK}
C {lab_pin.sym} 1520 290 0 1 {name=l47 lab=nr_s0}
C {lab_pin.sym} 1520 260 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=NRN1 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=nr_s0}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=PA}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=nr_s1}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=NRN2 w=0.9u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l53 lab=nr_s1}
C {lab_pin.sym} 280 520 0 0 {name=l54 lab=PB}
C {lab_pin.sym} 320 550 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 320 520 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=IRP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l57 lab=VDDP}
C {lab_pin.sym} 580 520 0 0 {name=l58 lab=rwl_b}
C {lab_pin.sym} 620 550 0 1 {name=l59 lab=RWL}
C {lab_pin.sym} 620 520 0 1 {name=l60 lab=VDDP}
T {RWL driver: 8 read gates and wire} 640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=IRN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 1 {name=l61 lab=RWL}
C {lab_pin.sym} 880 520 0 0 {name=l62 lab=rwl_b}
C {lab_pin.sym} 920 550 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 920 520 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MCW w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l65 lab=WWL}
C {lab_pin.sym} 1180 520 0 0 {name=l66 lab=WL_HOLD}
C {lab_pin.sym} 1220 550 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1220 520 0 1 {name=l68 lab=VSS}
T {clamp: holds WWL at VSS while VDDP ramps} 1240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=MCR w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 1 {name=l69 lab=RWL}
C {lab_pin.sym} 1480 520 0 0 {name=l70 lab=WL_HOLD}
C {lab_pin.sym} 1520 550 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 520 0 1 {name=l72 lab=VSS}
