v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=A0}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=A1}
C {opin.sym} -400 -360 0 0 {name=p3 lab=Y0}
C {opin.sym} -400 -340 0 0 {name=p4 lab=Y1}
C {opin.sym} -400 -320 0 0 {name=p5 lab=Y2}
C {opin.sym} -400 -300 0 0 {name=p6 lab=Y3}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VDDP}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=IA0P w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A0}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=a0_b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
T {address complements} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=IA0N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=a0_b}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=A0}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=IA1P w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=A1}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=a1_b}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=IA1N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=a1_b}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=A1}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=N0P0 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=VDDP}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=a1_b}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=y0_b}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=N0P1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=VDDP}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=a0_b}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=y0_b}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=N0N0 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=y0_b}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=a1_b}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=n0_s0}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 260 0 0 {name=N0N1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l29 lab=n0_s0}
C {lab_pin.sym} 280 260 0 0 {name=l30 lab=a0_b}
C {lab_pin.sym} 320 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 260 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=IY0P w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l33 lab=VDDP}
C {lab_pin.sym} 580 260 0 0 {name=l34 lab=y0_b}
C {lab_pin.sym} 620 290 0 1 {name=l35 lab=Y0}
C {lab_pin.sym} 620 260 0 1 {name=l36 lab=VDDP}
T {line driver: 8 NAND3 inputs and 16 rows of wire} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=IY0N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l37 lab=Y0}
C {lab_pin.sym} 880 260 0 0 {name=l38 lab=y0_b}
C {lab_pin.sym} 920 290 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 920 260 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 260 0 0 {name=N1P0 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l41 lab=VDDP}
C {lab_pin.sym} 1180 260 0 0 {name=l42 lab=a1_b}
C {lab_pin.sym} 1220 290 0 1 {name=l43 lab=y1_b}
C {lab_pin.sym} 1220 260 0 1 {name=l44 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 260 0 0 {name=N1P1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l45 lab=VDDP}
C {lab_pin.sym} 1480 260 0 0 {name=l46 lab=A0}
C {lab_pin.sym} 1520 290 0 1 {name=l47 lab=y1_b}
C {lab_pin.sym} 1520 260 0 1 {name=l48 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=N1N0 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=y1_b}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=a1_b}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=n1_s0}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=N1N1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l53 lab=n1_s0}
C {lab_pin.sym} 280 520 0 0 {name=l54 lab=A0}
C {lab_pin.sym} 320 550 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 320 520 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=IY1P w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l57 lab=VDDP}
C {lab_pin.sym} 580 520 0 0 {name=l58 lab=y1_b}
C {lab_pin.sym} 620 550 0 1 {name=l59 lab=Y1}
C {lab_pin.sym} 620 520 0 1 {name=l60 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 520 0 0 {name=IY1N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 1 {name=l61 lab=Y1}
C {lab_pin.sym} 880 520 0 0 {name=l62 lab=y1_b}
C {lab_pin.sym} 920 550 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 920 520 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=N2P0 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l65 lab=VDDP}
C {lab_pin.sym} 1180 520 0 0 {name=l66 lab=A1}
C {lab_pin.sym} 1220 550 0 1 {name=l67 lab=y2_b}
C {lab_pin.sym} 1220 520 0 1 {name=l68 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 520 0 0 {name=N2P1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 1 {name=l69 lab=VDDP}
C {lab_pin.sym} 1480 520 0 0 {name=l70 lab=a0_b}
C {lab_pin.sym} 1520 550 0 1 {name=l71 lab=y2_b}
C {lab_pin.sym} 1520 520 0 1 {name=l72 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=N2N0 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=y2_b}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=A1}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=n2_s0}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=N2N1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l77 lab=n2_s0}
C {lab_pin.sym} 280 780 0 0 {name=l78 lab=a0_b}
C {lab_pin.sym} 320 810 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 320 780 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=IY2P w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l81 lab=VDDP}
C {lab_pin.sym} 580 780 0 0 {name=l82 lab=y2_b}
C {lab_pin.sym} 620 810 0 1 {name=l83 lab=Y2}
C {lab_pin.sym} 620 780 0 1 {name=l84 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 780 0 0 {name=IY2N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l85 lab=Y2}
C {lab_pin.sym} 880 780 0 0 {name=l86 lab=y2_b}
C {lab_pin.sym} 920 810 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 920 780 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 780 0 0 {name=N3P0 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l89 lab=VDDP}
C {lab_pin.sym} 1180 780 0 0 {name=l90 lab=A1}
C {lab_pin.sym} 1220 810 0 1 {name=l91 lab=y3_b}
C {lab_pin.sym} 1220 780 0 1 {name=l92 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 780 0 0 {name=N3P1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 1 {name=l93 lab=VDDP}
C {lab_pin.sym} 1480 780 0 0 {name=l94 lab=A0}
C {lab_pin.sym} 1520 810 0 1 {name=l95 lab=y3_b}
C {lab_pin.sym} 1520 780 0 1 {name=l96 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=N3N0 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l97 lab=y3_b}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=A1}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=n3_s0}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1040 0 0 {name=N3N1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l101 lab=n3_s0}
C {lab_pin.sym} 280 1040 0 0 {name=l102 lab=A0}
C {lab_pin.sym} 320 1070 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 320 1040 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1040 0 0 {name=IY3P w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l105 lab=VDDP}
C {lab_pin.sym} 580 1040 0 0 {name=l106 lab=y3_b}
C {lab_pin.sym} 620 1070 0 1 {name=l107 lab=Y3}
C {lab_pin.sym} 620 1040 0 1 {name=l108 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=IY3N w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l109 lab=Y3}
C {lab_pin.sym} 880 1040 0 0 {name=l110 lab=y3_b}
C {lab_pin.sym} 920 1070 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 920 1040 0 1 {name=l112 lab=VSS}
