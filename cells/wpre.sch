v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=PRE_N}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=FOOT_ON}
C {opin.sym} -400 -360 0 0 {name=p3 lab=WPRE_N}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VSS}
T {write precharge gate on VDD: WPRE_N = PRE_N AND FOOT_ON, active low, so the precharge holds WBL and WBLB at VDD in RETAIN} -400 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MNPP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PRE_N}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pre_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {NAND pull-up on PRE_N: starts the precharge, which has the low phase to complete; on in retention} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MNFP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=FOOT_ON}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=pre_b}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
T {NAND pull-up on FOOT_ON: moves only at mode changes, smallest; on in retention} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNPN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=pre_b}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=PRE_N}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=npn_s}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {NAND pull-down on PRE_N, at the output: ends the precharge at CLK rise, so twice the minimum of a 2-stack; off in retention, L 0.13} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNFN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=npn_s}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=FOOT_ON}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {NAND pull-down on FOOT_ON, at the rail: on whenever PRE_N moves, as wide as the other; off in retention, in series with it, L 0.13} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MIP w=3u l=0.18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=pre_b}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=WPRE_N}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VDD}
T {WPRE_N pull-up: ends the precharge of 16 gates of 0.6 um and 8 columns of wire (about 25 fF) before WCLK rises; the one device off in retention, L 0.18} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MIN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l21 lab=WPRE_N}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=pre_b}
C {lab_pin.sym} 320 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l24 lab=VSS}
T {WPRE_N pull-down: starts the precharge within the low phase and holds it on in retention} 340 230 0 0 0.2 0.2 {}
