v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ACC_EN_I}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=PRE_EN_I}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ISO_N_I}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=FOOT_ON_I}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=READY_I}
C {opin.sym} -400 -300 0 0 {name=p6 lab=ACC_EN}
C {opin.sym} -400 -280 0 0 {name=p7 lab=WL_HOLD}
C {opin.sym} -400 -260 0 0 {name=p8 lab=PRE_EN}
C {opin.sym} -400 -240 0 0 {name=p9 lab=ISO_N}
C {opin.sym} -400 -220 0 0 {name=p10 lab=FOOT_ON}
C {opin.sym} -400 -200 0 0 {name=p11 lab=HDR_N}
C {opin.sym} -400 -180 0 0 {name=p12 lab=READY}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=VDD}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=IA1P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ACC_EN_I}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=acc_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {first stages: output high in retention, min NMOS} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=IA1N w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=acc_b}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ACC_EN_I}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=IA2P w=0.6u l=0.18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=acc_b}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=ACC_EN}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
T {second stages: PMOS off in retention, L 0.18} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=IA2N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=ACC_EN}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=acc_b}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=IHP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ACC_EN_I}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=WL_HOLD}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDD}
T {WL_HOLD: 32 clamp gates, NMOS off in retention} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=IHN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=WL_HOLD}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=ACC_EN_I}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=IP1P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=PRE_EN_I}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=pre_b}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=IP1N w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l29 lab=pre_b}
C {lab_pin.sym} 280 260 0 0 {name=l30 lab=PRE_EN_I}
C {lab_pin.sym} 320 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 260 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=IP2P w=0.6u l=0.18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 580 260 0 0 {name=l34 lab=pre_b}
C {lab_pin.sym} 620 290 0 1 {name=l35 lab=PRE_EN}
C {lab_pin.sym} 620 260 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=IP2N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l37 lab=PRE_EN}
C {lab_pin.sym} 880 260 0 0 {name=l38 lab=pre_b}
C {lab_pin.sym} 920 290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 920 260 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=II1P w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1180 260 0 0 {name=l42 lab=ISO_N_I}
C {lab_pin.sym} 1220 290 0 1 {name=l43 lab=iso_b}
C {lab_pin.sym} 1220 260 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=II1N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l45 lab=iso_b}
C {lab_pin.sym} 1480 260 0 0 {name=l46 lab=ISO_N_I}
C {lab_pin.sym} 1520 290 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 260 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=II2P w=2u l=0.18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=iso_b}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=ISO_N}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VDD}
T {ISO_N: 8 isolation gates} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=II2N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l53 lab=ISO_N}
C {lab_pin.sym} 280 520 0 0 {name=l54 lab=iso_b}
C {lab_pin.sym} 320 550 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 320 520 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=IF1P w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 580 520 0 0 {name=l58 lab=FOOT_ON_I}
C {lab_pin.sym} 620 550 0 1 {name=l59 lab=foot_b}
C {lab_pin.sym} 620 520 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=IF1N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 1 {name=l61 lab=foot_b}
C {lab_pin.sym} 880 520 0 0 {name=l62 lab=FOOT_ON_I}
C {lab_pin.sym} 920 550 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 920 520 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=IF2P w=2u l=0.18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1180 520 0 0 {name=l66 lab=foot_b}
C {lab_pin.sym} 1220 550 0 1 {name=l67 lab=FOOT_ON}
C {lab_pin.sym} 1220 520 0 1 {name=l68 lab=VDD}
T {FOOT_ON: footer switch gate} 1240 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=IF2N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 1 {name=l69 lab=FOOT_ON}
C {lab_pin.sym} 1480 520 0 0 {name=l70 lab=foot_b}
C {lab_pin.sym} 1520 550 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 520 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=IHDP w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=FOOT_ON_I}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=HDR_N}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=VDD}
T {HDR_N: header gate, NMOS off in retention} 40 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=IHDN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l77 lab=HDR_N}
C {lab_pin.sym} 280 780 0 0 {name=l78 lab=FOOT_ON_I}
C {lab_pin.sym} 320 810 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 320 780 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=IR1P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 580 780 0 0 {name=l82 lab=READY_I}
C {lab_pin.sym} 620 810 0 1 {name=l83 lab=ready_b}
C {lab_pin.sym} 620 780 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=IR1N w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l85 lab=ready_b}
C {lab_pin.sym} 880 780 0 0 {name=l86 lab=READY_I}
C {lab_pin.sym} 920 810 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 920 780 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=IR2P w=1u l=0.18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1180 780 0 0 {name=l90 lab=ready_b}
C {lab_pin.sym} 1220 810 0 1 {name=l91 lab=READY}
C {lab_pin.sym} 1220 780 0 1 {name=l92 lab=VDD}
T {READY: pin load} 1240 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=IR2N w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 1 {name=l93 lab=READY}
C {lab_pin.sym} 1480 780 0 0 {name=l94 lab=ready_b}
C {lab_pin.sym} 1520 810 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 780 0 1 {name=l96 lab=VSS}
