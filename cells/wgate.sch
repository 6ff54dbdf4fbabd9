v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=WCLK}
C {ipin.sym} -100 260 0 0 {name=p2 lab=TSEL}
C {opin.sym} 600 80 0 0 {name=p3 lab=TWCLK}
C {iopin.sym} -100 -100 0 1 {name=p4 lab=VDDP}
C {iopin.sym} 600 340 0 0 {name=p5 lab=VSS}
T {write clock of one tile: TWCLK = WCLK AND TSEL, so only the selected tile's write columns drive their bitlines} -100 -220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPW w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=MPT w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 160 0 0 {name=MNW w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MNT w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MIP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 160 0 0 {name=MIN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND pull-ups, 0.6 um: twclk_b rises at WCLK fall and drives only the inverter} 200 -160 0 0 0.2 0.2 {}
T {NAND pull-down on WCLK, 1 um, at the output: WCLK arrives last, since TSEL settles in the low phase} -60 120 0 0 0.2 0.2 {}
T {NAND pull-down on TSEL, 1 um, at the rail} -60 300 0 0 0.2 0.2 {}
T {TWCLK driver, 2 um: 16 write-stack gates of 1 um (about 27 fF) and a tile width of wire (40.3 um, 8 fF), half the load that the 3 um WCLK driver of phase carries} 580 -60 0 0 0.2 0.2 {}
T {pull-down, 1 um: ends the write at WCLK fall, long before the write precharge starts} 580 190 0 0 0.2 0.2 {}
N -100 -100 220 -100 {lab=VDDP}
N 220 -100 240 -100 {lab=VDDP}
N 240 -100 360 -100 {lab=VDDP}
N 360 -100 380 -100 {lab=VDDP}
N 380 -100 520 -100 {lab=VDDP}
N 520 -100 540 -100 {lab=VDDP}
N 220 -30 220 -100 {lab=VDDP}
N 220 0 240 0 {lab=VDDP}
N 240 0 240 -100 {lab=VDDP}
N 360 -30 360 -100 {lab=VDDP}
N 360 0 380 0 {lab=VDDP}
N 380 0 380 -100 {lab=VDDP}
N 520 -30 520 -100 {lab=VDDP}
N 520 0 540 0 {lab=VDDP}
N 540 0 540 -100 {lab=VDDP}
N 220 30 220 80 {lab=twclk_b}
N 360 30 360 80 {lab=twclk_b}
N 220 80 360 80 {lab=twclk_b}
N 360 80 460 80 {lab=twclk_b}
N 220 80 220 130 {lab=twclk_b}
N 460 0 460 80 {lab=twclk_b}
N 460 80 460 160 {lab=twclk_b}
N 460 0 480 0 {lab=twclk_b}
N 460 160 480 160 {lab=twclk_b}
C {lab_wire.sym} 360 80 0 0 {name=l1 lab=twclk_b}
N 220 190 220 210 {lab=nw_s}
N 220 210 220 230 {lab=nw_s}
C {lab_wire.sym} 220 210 0 0 {name=l2 lab=nw_s}
N 220 290 220 340 {lab=VSS}
N 220 160 240 160 {lab=VSS}
N 240 160 240 260 {lab=VSS}
N 220 260 240 260 {lab=VSS}
N 240 260 240 340 {lab=VSS}
N 520 30 520 80 {lab=TWCLK}
N 520 80 520 130 {lab=TWCLK}
N 520 80 600 80 {lab=TWCLK}
N 520 190 520 340 {lab=VSS}
N 520 160 540 160 {lab=VSS}
N 540 160 540 340 {lab=VSS}
N 220 340 240 340 {lab=VSS}
N 240 340 520 340 {lab=VSS}
N 520 340 540 340 {lab=VSS}
N 540 340 600 340 {lab=VSS}
N -100 0 120 0 {lab=WCLK}
N 120 0 180 0 {lab=WCLK}
N 120 0 120 160 {lab=WCLK}
N 120 160 180 160 {lab=WCLK}
N -100 260 80 260 {lab=TSEL}
N 80 260 180 260 {lab=TSEL}
N 80 260 80 400 {lab=TSEL}
N 80 400 300 400 {lab=TSEL}
N 300 400 300 0 {lab=TSEL}
N 300 0 320 0 {lab=TSEL}
