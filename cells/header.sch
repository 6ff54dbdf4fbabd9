v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=HDR_N}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VDDP}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MH w=30u l=0.25u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=HDR_N}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VDDP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {30 um in 10 fingers, L 0.25: about 9 nA off at ff 70 C, 160 ohm on at ss 0 C} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MCL w=0.15u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VDDP}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=HDR_N}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {VDDP clamp, on while the header is off: holds VDDP at VSS in retention against the header's off current (about 0.1 mV at ff 70 C), so that no VDDP latch sits near the edge of bistability; smallest, as it carries only that current and leaks only while VDDP is up} 440 -70 0 0 0.2 0.2 {}
