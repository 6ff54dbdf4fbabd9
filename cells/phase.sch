v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=WE}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=RE}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=ACC_EN}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=PRE_EN}
C {opin.sym} -400 -300 0 0 {name=p6 lab=WCLK}
C {opin.sym} -400 -280 0 0 {name=p7 lab=RCLK}
C {opin.sym} -400 -260 0 0 {name=p8 lab=LAT}
C {opin.sym} -400 -240 0 0 {name=p9 lab=PRE_N}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=VDDP}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=IWEP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=WE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=web}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
T {enables: settle in the low phase, min size} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=IWEN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=web}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=WE}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=NWRP0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=VDDP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ACC_EN}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=wren_b}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=NWRP1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=VDDP}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=WE}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=wren_b}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=NWRN0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=wren_b}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=ACC_EN}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=nwr_s0}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=NWRN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=nwr_s0}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=WE}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=NRDP0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=VDDP}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=ACC_EN}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=rden_b}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=NRDP1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 1 {name=l29 lab=VDDP}
C {lab_pin.sym} 280 260 0 0 {name=l30 lab=RE}
C {lab_pin.sym} 320 290 0 1 {name=l31 lab=rden_b}
C {lab_pin.sym} 320 260 0 1 {name=l32 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 260 0 0 {name=NRDP2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l33 lab=VDDP}
C {lab_pin.sym} 580 260 0 0 {name=l34 lab=web}
C {lab_pin.sym} 620 290 0 1 {name=l35 lab=rden_b}
C {lab_pin.sym} 620 260 0 1 {name=l36 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 260 0 0 {name=NRDN0 w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l37 lab=rden_b}
C {lab_pin.sym} 880 260 0 0 {name=l38 lab=ACC_EN}
C {lab_pin.sym} 920 290 0 1 {name=l39 lab=nrd_s0}
C {lab_pin.sym} 920 260 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=NRDN1 w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 1 {name=l41 lab=nrd_s0}
C {lab_pin.sym} 1180 260 0 0 {name=l42 lab=RE}
C {lab_pin.sym} 1220 290 0 1 {name=l43 lab=nrd_s1}
C {lab_pin.sym} 1220 260 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=NRDN2 w=0.45u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l45 lab=nrd_s1}
C {lab_pin.sym} 1480 260 0 0 {name=l46 lab=web}
C {lab_pin.sym} 1520 290 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 260 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=IPOP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l49 lab=VDDP}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=pre_on}
C {lab_pin.sym} 20 550 0 1 {name=l51 lab=pre_off}
C {lab_pin.sym} 20 520 0 1 {name=l52 lab=VDDP}
T {latch clock} 40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 520 0 0 {name=IPON w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 490 0 1 {name=l53 lab=pre_off}
C {lab_pin.sym} 280 520 0 0 {name=l54 lab=pre_on}
C {lab_pin.sym} 320 550 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 320 520 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 520 0 0 {name=LWP0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 490 0 1 {name=l57 lab=VDDP}
C {lab_pin.sym} 580 520 0 0 {name=l58 lab=pre_off}
C {lab_pin.sym} 620 550 0 1 {name=l59 lab=lw_p}
C {lab_pin.sym} 620 520 0 1 {name=l60 lab=VDDP}
T {enable latch: opens after the wordlines fall, closes at CLK rise} 640 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 520 0 0 {name=LWP1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 490 0 1 {name=l61 lab=lw_p}
C {lab_pin.sym} 880 520 0 0 {name=l62 lab=wren_b}
C {lab_pin.sym} 920 550 0 1 {name=l63 lab=wren}
C {lab_pin.sym} 920 520 0 1 {name=l64 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=LWN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 490 0 1 {name=l65 lab=wren}
C {lab_pin.sym} 1180 520 0 0 {name=l66 lab=wren_b}
C {lab_pin.sym} 1220 550 0 1 {name=l67 lab=lw_n}
C {lab_pin.sym} 1220 520 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 520 0 0 {name=LWN0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 490 0 1 {name=l69 lab=lw_n}
C {lab_pin.sym} 1480 520 0 0 {name=l70 lab=pre_on}
C {lab_pin.sym} 1520 550 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 520 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=IWQP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=VDDP}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=wren}
C {lab_pin.sym} 20 810 0 1 {name=l75 lab=wren_q}
C {lab_pin.sym} 20 780 0 1 {name=l76 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 780 0 0 {name=IWQN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 750 0 1 {name=l77 lab=wren_q}
C {lab_pin.sym} 280 780 0 0 {name=l78 lab=wren}
C {lab_pin.sym} 320 810 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 320 780 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 780 0 0 {name=FWP0 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 750 0 1 {name=l81 lab=VDDP}
C {lab_pin.sym} 580 780 0 0 {name=l82 lab=pre_on}
C {lab_pin.sym} 620 810 0 1 {name=l83 lab=fw_p}
C {lab_pin.sym} 620 780 0 1 {name=l84 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 780 0 0 {name=FWP1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l85 lab=fw_p}
C {lab_pin.sym} 880 780 0 0 {name=l86 lab=wren_q}
C {lab_pin.sym} 920 810 0 1 {name=l87 lab=wren}
C {lab_pin.sym} 920 780 0 1 {name=l88 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=FWN1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=l89 lab=wren}
C {lab_pin.sym} 1180 780 0 0 {name=l90 lab=wren_q}
C {lab_pin.sym} 1220 810 0 1 {name=l91 lab=fw_n}
C {lab_pin.sym} 1220 780 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 780 0 0 {name=FWN0 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 750 0 1 {name=l93 lab=fw_n}
C {lab_pin.sym} 1480 780 0 0 {name=l94 lab=pre_off}
C {lab_pin.sym} 1520 810 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 780 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=LRP0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l97 lab=VDDP}
C {lab_pin.sym} -20 1040 0 0 {name=l98 lab=pre_off}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=lr_p}
C {lab_pin.sym} 20 1040 0 1 {name=l100 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1040 0 0 {name=LRP1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1010 0 1 {name=l101 lab=lr_p}
C {lab_pin.sym} 280 1040 0 0 {name=l102 lab=rden_b}
C {lab_pin.sym} 320 1070 0 1 {name=l103 lab=rden}
C {lab_pin.sym} 320 1040 0 1 {name=l104 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1040 0 0 {name=LRN1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l105 lab=rden}
C {lab_pin.sym} 580 1040 0 0 {name=l106 lab=rden_b}
C {lab_pin.sym} 620 1070 0 1 {name=l107 lab=lr_n}
C {lab_pin.sym} 620 1040 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=LRN0 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1010 0 1 {name=l109 lab=lr_n}
C {lab_pin.sym} 880 1040 0 0 {name=l110 lab=pre_on}
C {lab_pin.sym} 920 1070 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 920 1040 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1040 0 0 {name=IRQP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 1 {name=l113 lab=VDDP}
C {lab_pin.sym} 1180 1040 0 0 {name=l114 lab=rden}
C {lab_pin.sym} 1220 1070 0 1 {name=l115 lab=rden_q}
C {lab_pin.sym} 1220 1040 0 1 {name=l116 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1040 0 0 {name=IRQN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1010 0 1 {name=l117 lab=rden_q}
C {lab_pin.sym} 1480 1040 0 0 {name=l118 lab=rden}
C {lab_pin.sym} 1520 1070 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1520 1040 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=FRP0 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l121 lab=VDDP}
C {lab_pin.sym} -20 1300 0 0 {name=l122 lab=pre_on}
C {lab_pin.sym} 20 1330 0 1 {name=l123 lab=fr_p}
C {lab_pin.sym} 20 1300 0 1 {name=l124 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1300 0 0 {name=FRP1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l125 lab=fr_p}
C {lab_pin.sym} 280 1300 0 0 {name=l126 lab=rden_q}
C {lab_pin.sym} 320 1330 0 1 {name=l127 lab=rden}
C {lab_pin.sym} 320 1300 0 1 {name=l128 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=FRN1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 1 {name=l129 lab=rden}
C {lab_pin.sym} 580 1300 0 0 {name=l130 lab=rden_q}
C {lab_pin.sym} 620 1330 0 1 {name=l131 lab=fr_n}
C {lab_pin.sym} 620 1300 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1300 0 0 {name=FRN0 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l133 lab=fr_n}
C {lab_pin.sym} 880 1300 0 0 {name=l134 lab=pre_off}
C {lab_pin.sym} 920 1330 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 920 1300 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=ID1P w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 1 {name=l137 lab=VDDP}
C {lab_pin.sym} 1180 1300 0 0 {name=l138 lab=CLK}
C {lab_pin.sym} 1220 1330 0 1 {name=l139 lab=clk_d1}
C {lab_pin.sym} 1220 1300 0 1 {name=l140 lab=VDDP}
T {wordline clock delay: long L so PRE_N rises first} 1240 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=ID1N w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1270 0 1 {name=l141 lab=clk_d1}
C {lab_pin.sym} 1480 1300 0 0 {name=l142 lab=CLK}
C {lab_pin.sym} 1520 1330 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1520 1300 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=ID2P w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l145 lab=VDDP}
C {lab_pin.sym} -20 1560 0 0 {name=l146 lab=clk_d1}
C {lab_pin.sym} 20 1590 0 1 {name=l147 lab=clk_d2}
C {lab_pin.sym} 20 1560 0 1 {name=l148 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1560 0 0 {name=ID2N w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=l149 lab=clk_d2}
C {lab_pin.sym} 280 1560 0 0 {name=l150 lab=clk_d1}
C {lab_pin.sym} 320 1590 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 320 1560 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1560 0 0 {name=ID3P w=0.3u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l153 lab=VDDP}
C {lab_pin.sym} 580 1560 0 0 {name=l154 lab=clk_d2}
C {lab_pin.sym} 620 1590 0 1 {name=l155 lab=clk_d3}
C {lab_pin.sym} 620 1560 0 1 {name=l156 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1560 0 0 {name=ID3N w=0.15u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 1 {name=l157 lab=clk_d3}
C {lab_pin.sym} 880 1560 0 0 {name=l158 lab=clk_d2}
C {lab_pin.sym} 920 1590 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 920 1560 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1560 0 0 {name=ID4P w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l161 lab=VDDP}
C {lab_pin.sym} 1180 1560 0 0 {name=l162 lab=clk_d3}
C {lab_pin.sym} 1220 1590 0 1 {name=l163 lab=clkd}
C {lab_pin.sym} 1220 1560 0 1 {name=l164 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1560 0 0 {name=ID4N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 1 {name=l165 lab=clkd}
C {lab_pin.sym} 1480 1560 0 0 {name=l166 lab=clk_d3}
C {lab_pin.sym} 1520 1590 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1520 1560 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=NWCP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l169 lab=VDDP}
C {lab_pin.sym} -20 1820 0 0 {name=l170 lab=clkd}
C {lab_pin.sym} 20 1850 0 1 {name=l171 lab=wclk_b}
C {lab_pin.sym} 20 1820 0 1 {name=l172 lab=VDDP}
T {WCLK driver: 16 row NAND3 and 8 write drivers} 40 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1820 0 0 {name=NWCP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1790 0 1 {name=l173 lab=VDDP}
C {lab_pin.sym} 280 1820 0 0 {name=l174 lab=wren}
C {lab_pin.sym} 320 1850 0 1 {name=l175 lab=wclk_b}
C {lab_pin.sym} 320 1820 0 1 {name=l176 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1820 0 0 {name=NWCN0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1790 0 1 {name=l177 lab=wclk_b}
C {lab_pin.sym} 580 1820 0 0 {name=l178 lab=clkd}
C {lab_pin.sym} 620 1850 0 1 {name=l179 lab=nwc_s0}
C {lab_pin.sym} 620 1820 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1820 0 0 {name=NWCN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1790 0 1 {name=l181 lab=nwc_s0}
C {lab_pin.sym} 880 1820 0 0 {name=l182 lab=wren}
C {lab_pin.sym} 920 1850 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 920 1820 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=IWCP w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1790 0 1 {name=l185 lab=VDDP}
C {lab_pin.sym} 1180 1820 0 0 {name=l186 lab=wclk_b}
C {lab_pin.sym} 1220 1850 0 1 {name=l187 lab=WCLK}
C {lab_pin.sym} 1220 1820 0 1 {name=l188 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1820 0 0 {name=IWCN w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1790 0 1 {name=l189 lab=WCLK}
C {lab_pin.sym} 1480 1820 0 0 {name=l190 lab=wclk_b}
C {lab_pin.sym} 1520 1850 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1520 1820 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=NRCP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l193 lab=VDDP}
C {lab_pin.sym} -20 2080 0 0 {name=l194 lab=clkd}
C {lab_pin.sym} 20 2110 0 1 {name=l195 lab=rclk_b}
C {lab_pin.sym} 20 2080 0 1 {name=l196 lab=VDDP}
T {RCLK driver: 16 row NAND3} 40 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2080 0 0 {name=NRCP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2050 0 1 {name=l197 lab=VDDP}
C {lab_pin.sym} 280 2080 0 0 {name=l198 lab=rden}
C {lab_pin.sym} 320 2110 0 1 {name=l199 lab=rclk_b}
C {lab_pin.sym} 320 2080 0 1 {name=l200 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2080 0 0 {name=NRCN0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2050 0 1 {name=l201 lab=rclk_b}
C {lab_pin.sym} 580 2080 0 0 {name=l202 lab=clkd}
C {lab_pin.sym} 620 2110 0 1 {name=l203 lab=nrc_s0}
C {lab_pin.sym} 620 2080 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2080 0 0 {name=NRCN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2050 0 1 {name=l205 lab=nrc_s0}
C {lab_pin.sym} 880 2080 0 0 {name=l206 lab=rden}
C {lab_pin.sym} 920 2110 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 920 2080 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2080 0 0 {name=IRCP w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 1 {name=l209 lab=VDDP}
C {lab_pin.sym} 1180 2080 0 0 {name=l210 lab=rclk_b}
C {lab_pin.sym} 1220 2110 0 1 {name=l211 lab=RCLK}
C {lab_pin.sym} 1220 2080 0 1 {name=l212 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2080 0 0 {name=IRCN w=1.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2050 0 1 {name=l213 lab=RCLK}
C {lab_pin.sym} 1480 2080 0 0 {name=l214 lab=rclk_b}
C {lab_pin.sym} 1520 2110 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1520 2080 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=NLAP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l217 lab=VDDP}
C {lab_pin.sym} -20 2340 0 0 {name=l218 lab=CLK}
C {lab_pin.sym} 20 2370 0 1 {name=l219 lab=lat_b}
C {lab_pin.sym} 20 2340 0 1 {name=l220 lab=VDDP}
T {LAT from undelayed CLK so the latch closes first} 40 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2340 0 0 {name=NLAP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2310 0 1 {name=l221 lab=VDDP}
C {lab_pin.sym} 280 2340 0 0 {name=l222 lab=rden}
C {lab_pin.sym} 320 2370 0 1 {name=l223 lab=lat_b}
C {lab_pin.sym} 320 2340 0 1 {name=l224 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2340 0 0 {name=NLAN0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2310 0 1 {name=l225 lab=lat_b}
C {lab_pin.sym} 580 2340 0 0 {name=l226 lab=CLK}
C {lab_pin.sym} 620 2370 0 1 {name=l227 lab=nla_s0}
C {lab_pin.sym} 620 2340 0 1 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2340 0 0 {name=NLAN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2310 0 1 {name=l229 lab=nla_s0}
C {lab_pin.sym} 880 2340 0 0 {name=l230 lab=rden}
C {lab_pin.sym} 920 2370 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 920 2340 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2340 0 0 {name=ILAP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2310 0 1 {name=l233 lab=VDDP}
C {lab_pin.sym} 1180 2340 0 0 {name=l234 lab=lat_b}
C {lab_pin.sym} 1220 2370 0 1 {name=l235 lab=LAT}
C {lab_pin.sym} 1220 2340 0 1 {name=l236 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2340 0 0 {name=ILAN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2310 0 1 {name=l237 lab=LAT}
C {lab_pin.sym} 1480 2340 0 0 {name=l238 lab=lat_b}
C {lab_pin.sym} 1520 2370 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 1520 2340 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=IE1P w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l241 lab=VDDP}
C {lab_pin.sym} -20 2600 0 0 {name=l242 lab=clkd}
C {lab_pin.sym} 20 2630 0 1 {name=l243 lab=clk_e1}
C {lab_pin.sym} 20 2600 0 1 {name=l244 lab=VDDP}
T {precharge delay: waits for the wordlines to fall} 40 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2600 0 0 {name=IE1N w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2570 0 1 {name=l245 lab=clk_e1}
C {lab_pin.sym} 280 2600 0 0 {name=l246 lab=clkd}
C {lab_pin.sym} 320 2630 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 320 2600 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2600 0 0 {name=IE2P w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2570 0 1 {name=l249 lab=VDDP}
C {lab_pin.sym} 580 2600 0 0 {name=l250 lab=clk_e1}
C {lab_pin.sym} 620 2630 0 1 {name=l251 lab=clk_e2}
C {lab_pin.sym} 620 2600 0 1 {name=l252 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2600 0 0 {name=IE2N w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2570 0 1 {name=l253 lab=clk_e2}
C {lab_pin.sym} 880 2600 0 0 {name=l254 lab=clk_e1}
C {lab_pin.sym} 920 2630 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 920 2600 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2600 0 0 {name=IE3P w=0.15u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=l257 lab=VDDP}
C {lab_pin.sym} 1180 2600 0 0 {name=l258 lab=clk_e2}
C {lab_pin.sym} 1220 2630 0 1 {name=l259 lab=clk_e3}
C {lab_pin.sym} 1220 2600 0 1 {name=l260 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2600 0 0 {name=IE3N w=0.15u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2570 0 1 {name=l261 lab=clk_e3}
C {lab_pin.sym} 1480 2600 0 0 {name=l262 lab=clk_e2}
C {lab_pin.sym} 1520 2630 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 1520 2600 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2860 0 0 {name=IE4P w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l265 lab=VDDP}
C {lab_pin.sym} -20 2860 0 0 {name=l266 lab=clk_e3}
C {lab_pin.sym} 20 2890 0 1 {name=l267 lab=clkd2}
C {lab_pin.sym} 20 2860 0 1 {name=l268 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2860 0 0 {name=IE4N w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2830 0 1 {name=l269 lab=clkd2}
C {lab_pin.sym} 280 2860 0 0 {name=l270 lab=clk_e3}
C {lab_pin.sym} 320 2890 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 320 2860 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2860 0 0 {name=NPOP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2830 0 1 {name=l273 lab=VDDP}
C {lab_pin.sym} 580 2860 0 0 {name=l274 lab=CLK}
C {lab_pin.sym} 620 2890 0 1 {name=l275 lab=npo_s0}
C {lab_pin.sym} 620 2860 0 1 {name=l276 lab=VDDP}
T {CLK ends the precharge at once, clkd2 starts it late} 640 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2860 0 0 {name=NPOP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2830 0 1 {name=l277 lab=npo_s0}
C {lab_pin.sym} 880 2860 0 0 {name=l278 lab=clkd2}
C {lab_pin.sym} 920 2890 0 1 {name=l279 lab=pre_on}
C {lab_pin.sym} 920 2860 0 1 {name=l280 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2860 0 0 {name=NPON0 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2830 0 1 {name=l281 lab=pre_on}
C {lab_pin.sym} 1180 2860 0 0 {name=l282 lab=CLK}
C {lab_pin.sym} 1220 2890 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 1220 2860 0 1 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2860 0 0 {name=NPON1 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2830 0 1 {name=l285 lab=pre_on}
C {lab_pin.sym} 1480 2860 0 0 {name=l286 lab=clkd2}
C {lab_pin.sym} 1520 2890 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 1520 2860 0 1 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3120 0 0 {name=NPRP0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l289 lab=VDDP}
C {lab_pin.sym} -20 3120 0 0 {name=l290 lab=pre_on}
C {lab_pin.sym} 20 3150 0 1 {name=l291 lab=pre_b}
C {lab_pin.sym} 20 3120 0 1 {name=l292 lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3120 0 0 {name=NPRP1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3090 0 1 {name=l293 lab=VDDP}
C {lab_pin.sym} 280 3120 0 0 {name=l294 lab=PRE_EN}
C {lab_pin.sym} 320 3150 0 1 {name=l295 lab=pre_b}
C {lab_pin.sym} 320 3120 0 1 {name=l296 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3120 0 0 {name=NPRN0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3090 0 1 {name=l297 lab=pre_b}
C {lab_pin.sym} 580 3120 0 0 {name=l298 lab=pre_on}
C {lab_pin.sym} 620 3150 0 1 {name=l299 lab=npr_s0}
C {lab_pin.sym} 620 3120 0 1 {name=l300 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3120 0 0 {name=NPRN1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3090 0 1 {name=l301 lab=npr_s0}
C {lab_pin.sym} 880 3120 0 0 {name=l302 lab=PRE_EN}
C {lab_pin.sym} 920 3150 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 920 3120 0 1 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3120 0 0 {name=IPRP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3090 0 1 {name=l305 lab=VDDP}
C {lab_pin.sym} 1180 3120 0 0 {name=l306 lab=pre_b}
C {lab_pin.sym} 1220 3150 0 1 {name=l307 lab=pre}
C {lab_pin.sym} 1220 3120 0 1 {name=l308 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3120 0 0 {name=IPRN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3090 0 1 {name=l309 lab=pre}
C {lab_pin.sym} 1480 3120 0 0 {name=l310 lab=pre_b}
C {lab_pin.sym} 1520 3150 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 1520 3120 0 1 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3380 0 0 {name=IPNP w=6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 1 {name=l313 lab=VDDP}
C {lab_pin.sym} -20 3380 0 0 {name=l314 lab=pre}
C {lab_pin.sym} 20 3410 0 1 {name=l315 lab=PRE_N}
C {lab_pin.sym} 20 3380 0 1 {name=l316 lab=VDDP}
T {PRE_N driver: 24 precharge PMOS gates} 40 3310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3380 0 0 {name=IPNN w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3350 0 1 {name=l317 lab=PRE_N}
C {lab_pin.sym} 280 3380 0 0 {name=l318 lab=pre}
C {lab_pin.sym} 320 3410 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 320 3380 0 1 {name=l320 lab=VSS}
