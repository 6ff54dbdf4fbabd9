v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=D}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=INLAT}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=INLAT_N}
C {opin.sym} -400 -340 0 0 {name=p4 lab=Q}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MDP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=dp_s}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDP}
T {input stage: two in series at twice minimum, as strong as a minimum inverter into the small node x} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MCP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=dp_s}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=INLAT_N}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=x}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MCN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=x}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=INLAT}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=dn_s}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MDN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=dn_s}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=D}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {clock devices next to x, so a closed stage shares no charge from D's side} 640 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MQP w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=VDDP}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=x}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=Q}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VDDP}
T {output: a predecoder's complement and NAND inputs, about 5 fF} 40 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MQN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l21 lab=Q}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=x}
C {lab_pin.sym} 320 330 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 300 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MFP w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l25 lab=VDDP}
C {lab_pin.sym} 580 300 0 0 {name=l26 lab=Q}
C {lab_pin.sym} 620 330 0 1 {name=l27 lab=fp_s}
C {lab_pin.sym} 620 300 0 1 {name=l28 lab=VDDP}
T {keeper: minimum, on only while the input stage is off, so it never fights it} 640 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MFCP w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l29 lab=fp_s}
C {lab_pin.sym} 880 300 0 0 {name=l30 lab=INLAT}
C {lab_pin.sym} 920 330 0 1 {name=l31 lab=x}
C {lab_pin.sym} 920 300 0 1 {name=l32 lab=VDDP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MFCN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l33 lab=x}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=INLAT_N}
C {lab_pin.sym} 1220 330 0 1 {name=l35 lab=fn_s}
C {lab_pin.sym} 1220 300 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MFN w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l37 lab=fn_s}
C {lab_pin.sym} 1480 300 0 0 {name=l38 lab=Q}
C {lab_pin.sym} 1520 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1520 300 0 1 {name=l40 lab=VSS}
