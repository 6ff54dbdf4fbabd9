v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=FOOT_ON}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=VVSS}
C {iopin.sym} -300 -60 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSW w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VVSS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=FOOT_ON}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MD1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VVSS}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=VVSS}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=d1}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MD2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l9 lab=d1}
C {lab_pin.sym} 280 120 0 0 {name=l10 lab=VVSS}
C {lab_pin.sym} 320 150 0 1 {name=l11 lab=d2}
C {lab_pin.sym} 320 120 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MD3 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l13 lab=d2}
C {lab_pin.sym} 280 240 0 0 {name=l14 lab=VVSS}
C {lab_pin.sym} 320 270 0 1 {name=l15 lab=d3}
C {lab_pin.sym} 320 240 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 360 0 0 {name=MD4 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l17 lab=d3}
C {lab_pin.sym} 280 360 0 0 {name=l18 lab=VVSS}
C {lab_pin.sym} 320 390 0 1 {name=l19 lab=d4}
C {lab_pin.sym} 320 360 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 480 0 0 {name=MD5 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 450 0 1 {name=l21 lab=d4}
C {lab_pin.sym} 280 480 0 0 {name=l22 lab=VVSS}
C {lab_pin.sym} 320 510 0 1 {name=l23 lab=d5}
C {lab_pin.sym} 320 480 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MD6 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l25 lab=d5}
C {lab_pin.sym} 280 600 0 0 {name=l26 lab=VVSS}
C {lab_pin.sym} 320 630 0 1 {name=l27 lab=d6}
C {lab_pin.sym} 320 600 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=MD7 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 690 0 1 {name=l29 lab=d6}
C {lab_pin.sym} 280 720 0 0 {name=l30 lab=VVSS}
C {lab_pin.sym} 320 750 0 1 {name=l31 lab=d7}
C {lab_pin.sym} 320 720 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 840 0 0 {name=MD8 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 810 0 1 {name=l33 lab=d7}
C {lab_pin.sym} 280 840 0 0 {name=l34 lab=VVSS}
C {lab_pin.sym} 320 870 0 1 {name=l35 lab=d8}
C {lab_pin.sym} 320 840 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 960 0 0 {name=MD9 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 1 {name=l37 lab=d8}
C {lab_pin.sym} 280 960 0 0 {name=l38 lab=VVSS}
C {lab_pin.sym} 320 990 0 1 {name=l39 lab=d9}
C {lab_pin.sym} 320 960 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1080 0 0 {name=MD10 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1050 0 1 {name=l41 lab=d9}
C {lab_pin.sym} 280 1080 0 0 {name=l42 lab=VVSS}
C {lab_pin.sym} 320 1110 0 1 {name=l43 lab=d10}
C {lab_pin.sym} 320 1080 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MD11 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l45 lab=d10}
C {lab_pin.sym} 280 1200 0 0 {name=l46 lab=VVSS}
C {lab_pin.sym} 320 1230 0 1 {name=l47 lab=d11}
C {lab_pin.sym} 320 1200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1320 0 0 {name=MD12 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1290 0 1 {name=l49 lab=d11}
C {lab_pin.sym} 280 1320 0 0 {name=l50 lab=VVSS}
C {lab_pin.sym} 320 1350 0 1 {name=l51 lab=d12}
C {lab_pin.sym} 320 1320 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1440 0 0 {name=MD13 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1410 0 1 {name=l53 lab=d12}
C {lab_pin.sym} 280 1440 0 0 {name=l54 lab=VVSS}
C {lab_pin.sym} 320 1470 0 1 {name=l55 lab=d13}
C {lab_pin.sym} 320 1440 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1560 0 0 {name=MD14 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=l57 lab=d13}
C {lab_pin.sym} 280 1560 0 0 {name=l58 lab=VVSS}
C {lab_pin.sym} 320 1590 0 1 {name=l59 lab=d14}
C {lab_pin.sym} 320 1560 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1680 0 0 {name=MD15 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1650 0 1 {name=l61 lab=d14}
C {lab_pin.sym} 280 1680 0 0 {name=l62 lab=VVSS}
C {lab_pin.sym} 320 1710 0 1 {name=l63 lab=d15}
C {lab_pin.sym} 320 1680 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MD16 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 1 {name=l65 lab=d15}
C {lab_pin.sym} 280 1800 0 0 {name=l66 lab=VVSS}
C {lab_pin.sym} 320 1830 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 320 1800 0 1 {name=l68 lab=VSS}
T {switch: about 110 ohm at ss 1.08 V 0 C, so a row of 8 cells
writing lifts VVSS by under 30 mV. Its leakage in retention
joins the clamp's, and a wider switch pulls VVSS down at fs.} 40 -90 0 0 0.2 0.2 {}
T {clamp: in retention VVSS rises until this string carries the
array's leakage. 16 devices of 0.15/0.13 in series, every gate on
VVSS, act as one long, weak device. A longer L would be stronger,
since the threshold falls with L on this process. The string holds
VVSS near 350 mV at ff 70 C and 420 mV at sf 70 C, and its 16 times
the gate area of one device cuts the mismatch spread of VVSS.} 340 -90 0 0 0.2 0.2 {}
