v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=SO}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=LAT}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ISO_N}
C {opin.sym} -400 -340 0 0 {name=p4 lab=Q}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MLBP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=LAT}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=latb}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=VDDP}
T {latch clock complement} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MLBN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l25 lab=latb}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=LAT}
C {lab_pin.sym} 420 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l28 lab=VSS}
T {latch clock complement} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MTIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=x}
C {lab_pin.sym} 780 0 0 0 {name=l30 lab=LAT}
C {lab_pin.sym} 820 30 0 1 {name=l31 lab=SO}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=VSS}
T {input pass gate, open while LAT is high} 840 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MTIP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=SO}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=latb}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=x}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=VDDP}
T {input pass gate} 1240 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MI1P w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l37 lab=VDDP}
C {lab_pin.sym} -20 300 0 0 {name=l38 lab=x}
C {lab_pin.sym} 20 330 0 1 {name=l39 lab=data}
C {lab_pin.sym} 20 300 0 1 {name=l40 lab=VDDP}
T {latch forward inverter: data is 1 when RBL stayed high} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MI1N w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l41 lab=data}
C {lab_pin.sym} 380 300 0 0 {name=l42 lab=x}
C {lab_pin.sym} 420 330 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l44 lab=VSS}
T {latch forward inverter} 440 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MI2P w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l45 lab=VDDP}
C {lab_pin.sym} 780 300 0 0 {name=l46 lab=data}
C {lab_pin.sym} 820 330 0 1 {name=l47 lab=fb}
C {lab_pin.sym} 820 300 0 1 {name=l48 lab=VDDP}
T {latch feedback inverter, minimum size} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MI2N w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l49 lab=fb}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=data}
C {lab_pin.sym} 1220 330 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l52 lab=VSS}
T {latch feedback inverter} 1240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MTFN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l53 lab=x}
C {lab_pin.sym} -20 600 0 0 {name=l54 lab=latb}
C {lab_pin.sym} 20 630 0 1 {name=l55 lab=fb}
C {lab_pin.sym} 20 600 0 1 {name=l56 lab=VSS}
T {feedback pass gate, closed while LAT is high} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MTFP w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l57 lab=fb}
C {lab_pin.sym} 380 600 0 0 {name=l58 lab=LAT}
C {lab_pin.sym} 420 630 0 1 {name=l59 lab=x}
C {lab_pin.sym} 420 600 0 1 {name=l60 lab=VDDP}
T {feedback pass gate} 440 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MGP1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l62 lab=data}
C {lab_pin.sym} 820 630 0 1 {name=l63 lab=nq}
C {lab_pin.sym} 820 600 0 1 {name=l64 lab=VDD}
T {isolation NAND on VDD: on in retention} 840 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MGP2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=ISO_N}
C {lab_pin.sym} 1220 630 0 1 {name=l67 lab=nq}
C {lab_pin.sym} 1220 600 0 1 {name=l68 lab=VDD}
T {isolation NAND: on in retention} 1240 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MGN1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l69 lab=nq}
C {lab_pin.sym} -20 900 0 0 {name=l70 lab=data}
C {lab_pin.sym} 20 930 0 1 {name=l71 lab=gn_s}
C {lab_pin.sym} 20 900 0 1 {name=l72 lab=VSS}
T {isolation NAND stack: both NMOS off in retention, L kept short} 40 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MGN2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l73 lab=gn_s}
C {lab_pin.sym} 380 900 0 0 {name=l74 lab=ISO_N}
C {lab_pin.sym} 420 930 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l76 lab=VSS}
T {isolation NAND stack, ISO_N at the rail} 440 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MQP1 w=1u l=0.18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 780 900 0 0 {name=l78 lab=nq}
C {lab_pin.sym} 820 930 0 1 {name=l79 lab=qp_s}
C {lab_pin.sym} 820 900 0 1 {name=l80 lab=VDD}
T {Q driver PMOS pair: two off devices in series in retention, L 0.18 cuts off-leakage} 840 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MQP2 w=1u l=0.18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l81 lab=qp_s}
C {lab_pin.sym} 1180 900 0 0 {name=l82 lab=nq}
C {lab_pin.sym} 1220 930 0 1 {name=l83 lab=Q}
C {lab_pin.sym} 1220 900 0 1 {name=l84 lab=VDD}
T {Q driver PMOS pair} 1240 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MQN w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l85 lab=Q}
C {lab_pin.sym} -20 1200 0 0 {name=l86 lab=nq}
C {lab_pin.sym} 20 1230 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l88 lab=VSS}
T {Q driver NMOS: falling Q is the timed edge, on in retention} 40 1130 0 0 0.2 0.2 {}
