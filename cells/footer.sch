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
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MDI w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=VVSS}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=VVSS}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {switch: about 110 ohm at ss 1.08 V 0 C, so a row of 8 cells
writing lifts VVSS by under 30 mV. Its leakage in retention
joins the diode's, and a wider switch pulls VVSS down at fs.} 40 -90 0 0 0.2 0.2 {}
T {clamp diode: in retention VVSS rises until this device carries
the array leakage. Both are NMOS subthreshold currents, so the
level tracks process and temperature without a reference.
Min W and L, since the threshold falls with L on this process and
a larger diode would drop VVSS below 0.15 V at fs 70 C.} 340 -90 0 0 0.2 0.2 {}
