v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 1 {name=p1 lab=VVSS}
C {iopin.sym} -200 1700 0 1 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD1 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MD17 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MD2 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MD18 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MD3 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MD19 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MD4 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MD20 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MD5 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MD21 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MD6 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MD22 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MD7 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MD23 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MD8 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MD24 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MD9 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MD25 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MD10 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MD26 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MD11 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MD27 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MD12 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MD28 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MD13 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MD29 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MD14 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=MD30 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MD15 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MD31 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MD16 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MD32 w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 -100 20 -100 {lab=VVSS}
N 20 -100 20 -30 {lab=VVSS}
N -60 -100 -60 1500 {lab=VVSS}
N -60 0 -20 0 {lab=VVSS}
N 340 0 380 0 {lab=VVSS}
N -60 100 -20 100 {lab=VVSS}
N 340 100 380 100 {lab=VVSS}
N -60 200 -20 200 {lab=VVSS}
N 340 200 380 200 {lab=VVSS}
N -60 300 -20 300 {lab=VVSS}
N 340 300 380 300 {lab=VVSS}
N -60 400 -20 400 {lab=VVSS}
N 340 400 380 400 {lab=VVSS}
N -60 500 -20 500 {lab=VVSS}
N 340 500 380 500 {lab=VVSS}
N -60 600 -20 600 {lab=VVSS}
N 340 600 380 600 {lab=VVSS}
N -60 700 -20 700 {lab=VVSS}
N 340 700 380 700 {lab=VVSS}
N -60 800 -20 800 {lab=VVSS}
N 340 800 380 800 {lab=VVSS}
N -60 900 -20 900 {lab=VVSS}
N 340 900 380 900 {lab=VVSS}
N -60 1000 -20 1000 {lab=VVSS}
N 340 1000 380 1000 {lab=VVSS}
N -60 1100 -20 1100 {lab=VVSS}
N 340 1100 380 1100 {lab=VVSS}
N -60 1200 -20 1200 {lab=VVSS}
N 340 1200 380 1200 {lab=VVSS}
N -60 1300 -20 1300 {lab=VVSS}
N 340 1300 380 1300 {lab=VVSS}
N -60 1400 -20 1400 {lab=VVSS}
N 340 1400 380 1400 {lab=VVSS}
N -60 1500 -20 1500 {lab=VVSS}
N 340 1500 380 1500 {lab=VVSS}
N -60 1500 -60 1650 {lab=VVSS}
N -60 1650 340 1650 {lab=VVSS}
N 340 1650 340 1500 {lab=VVSS}
N 340 1500 340 0 {lab=VVSS}
N 20 30 20 70 {lab=d1}
N 420 30 420 70 {lab=d17}
N 20 130 20 170 {lab=d2}
N 420 130 420 170 {lab=d18}
N 20 230 20 270 {lab=d3}
N 420 230 420 270 {lab=d19}
N 20 330 20 370 {lab=d4}
N 420 330 420 370 {lab=d20}
N 20 430 20 470 {lab=d5}
N 420 430 420 470 {lab=d21}
N 20 530 20 570 {lab=d6}
N 420 530 420 570 {lab=d22}
N 20 630 20 670 {lab=d7}
N 420 630 420 670 {lab=d23}
N 20 730 20 770 {lab=d8}
N 420 730 420 770 {lab=d24}
N 20 830 20 870 {lab=d9}
N 420 830 420 870 {lab=d25}
N 20 930 20 970 {lab=d10}
N 420 930 420 970 {lab=d26}
N 20 1030 20 1070 {lab=d11}
N 420 1030 420 1070 {lab=d27}
N 20 1130 20 1170 {lab=d12}
N 420 1130 420 1170 {lab=d28}
N 20 1230 20 1270 {lab=d13}
N 420 1230 420 1270 {lab=d29}
N 20 1330 20 1370 {lab=d14}
N 420 1330 420 1370 {lab=d30}
N 20 1430 20 1470 {lab=d15}
N 420 1430 420 1470 {lab=d31}
N 20 1530 20 1600 {lab=d16}
N 20 1600 200 1600 {lab=d16}
N 200 1600 200 -50 {lab=d16}
N 200 -50 420 -50 {lab=d16}
N 420 -50 420 -30 {lab=d16}
N 420 1530 420 1700 {lab=VSS}
N 420 1700 -200 1700 {lab=VSS}
C {lab_wire.sym} 20 50 0 0 {name=l1 lab=d1}
C {lab_wire.sym} 420 50 0 0 {name=l2 lab=d17}
C {lab_wire.sym} 20 150 0 0 {name=l3 lab=d2}
C {lab_wire.sym} 420 150 0 0 {name=l4 lab=d18}
C {lab_wire.sym} 20 250 0 0 {name=l5 lab=d3}
C {lab_wire.sym} 420 250 0 0 {name=l6 lab=d19}
C {lab_wire.sym} 20 350 0 0 {name=l7 lab=d4}
C {lab_wire.sym} 420 350 0 0 {name=l8 lab=d20}
C {lab_wire.sym} 20 450 0 0 {name=l9 lab=d5}
C {lab_wire.sym} 420 450 0 0 {name=l10 lab=d21}
C {lab_wire.sym} 20 550 0 0 {name=l11 lab=d6}
C {lab_wire.sym} 420 550 0 0 {name=l12 lab=d22}
C {lab_wire.sym} 20 650 0 0 {name=l13 lab=d7}
C {lab_wire.sym} 420 650 0 0 {name=l14 lab=d23}
C {lab_wire.sym} 20 750 0 0 {name=l15 lab=d8}
C {lab_wire.sym} 420 750 0 0 {name=l16 lab=d24}
C {lab_wire.sym} 20 850 0 0 {name=l17 lab=d9}
C {lab_wire.sym} 420 850 0 0 {name=l18 lab=d25}
C {lab_wire.sym} 20 950 0 0 {name=l19 lab=d10}
C {lab_wire.sym} 420 950 0 0 {name=l20 lab=d26}
C {lab_wire.sym} 20 1050 0 0 {name=l21 lab=d11}
C {lab_wire.sym} 420 1050 0 0 {name=l22 lab=d27}
C {lab_wire.sym} 20 1150 0 0 {name=l23 lab=d12}
C {lab_wire.sym} 420 1150 0 0 {name=l24 lab=d28}
C {lab_wire.sym} 20 1250 0 0 {name=l25 lab=d13}
C {lab_wire.sym} 420 1250 0 0 {name=l26 lab=d29}
C {lab_wire.sym} 20 1350 0 0 {name=l27 lab=d14}
C {lab_wire.sym} 420 1350 0 0 {name=l28 lab=d30}
C {lab_wire.sym} 20 1450 0 0 {name=l29 lab=d15}
C {lab_wire.sym} 420 1450 0 0 {name=l30 lab=d31}
C {lab_wire.sym} 200 800 0 0 {name=l31 lab=d16}
C {lab_pin.sym} 20 0 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 420 500 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 420 700 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 420 900 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 420 1100 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 420 1300 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 420 1400 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 20 1500 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 420 1500 0 1 {name=l63 lab=VSS}
T {clamp of the bank: in retention VVSS rises until this string carries the
leakage of all four tiles. 32 devices of 0.15/0.13 in series, every gate on
VVSS, act as one long, weak device with twice the length of davret's
16-device string, so VVSS settles near 475 mV at ff 70 C, where the four
tiles leak 16 nA less than at davret's 353 mV. Its gate area, twice that
of davret's string, cuts the mismatch spread of VVSS.} 520 -100 0 0 0.2 0.2 {}
