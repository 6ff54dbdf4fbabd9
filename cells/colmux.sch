v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 0 0 0 {name=p1 lab=SO0}
C {ipin.sym} -100 100 0 0 {name=p2 lab=SO1}
C {ipin.sym} -100 200 0 0 {name=p3 lab=SO2}
C {ipin.sym} -100 300 0 0 {name=p4 lab=SO3}
C {opin.sym} 800 400 0 0 {name=p5 lab=SO}
C {iopin.sym} -100 -100 0 1 {name=p6 lab=VDDP}
C {iopin.sym} 800 540 0 0 {name=p7 lab=VSS}
T {column multiplexer of one bit: SO = SO0 OR SO1 OR SO2 OR SO3, a static NOR and an inverter on VDDP; the unselected tiles hold their SO low} -100 -220 0 0 0.25 0.25 {}
N -100 -100 220 -100 {lab=VDDP}
N 220 -100 260 -100 {lab=VDDP}
N 260 -100 720 -100 {lab=VDDP}
N 720 -100 760 -100 {lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPS0 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 0 260 0 {lab=VDDP}
N 260 -100 260 0 {lab=VDDP}
T {NOR pull-up at VDDP, 1 um: the four in series restore so_b only in the precharge, so they are kept narrow; the series stack sets a low trip, which speeds the rising SO} 280 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=MPS1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 100 260 100 {lab=VDDP}
N 260 0 260 100 {lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPS2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 200 260 200 {lab=VDDP}
N 260 100 260 200 {lab=VDDP}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MPS3 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 220 300 260 300 {lab=VDDP}
N 260 200 260 300 {lab=VDDP}
T {NOR pull-up at the output, on tile 3, whose SO arrives last over the longest wire} 280 275 0 0 0.2 0.2 {}
N 220 -30 220 -100 {lab=VDDP}
N 220 30 220 50 {lab=ps_s0}
N 220 50 220 70 {lab=ps_s0}
N 220 130 220 150 {lab=ps_s1}
N 220 150 220 170 {lab=ps_s1}
N 220 230 220 250 {lab=ps_s2}
N 220 250 220 270 {lab=ps_s2}
N 220 330 220 400 {lab=so_b}
N 220 400 320 400 {lab=so_b}
N 320 400 420 400 {lab=so_b}
N 420 400 520 400 {lab=so_b}
N 520 400 660 400 {lab=so_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=MNS0 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 400 220 430 {lab=so_b}
N 220 490 220 540 {lab=VSS}
N 220 460 240 460 {lab=VSS}
N 240 460 240 540 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 460 0 0 {name=MNS1 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 400 320 430 {lab=so_b}
N 320 490 320 540 {lab=VSS}
N 320 460 340 460 {lab=VSS}
N 340 460 340 540 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 460 0 0 {name=MNS2 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 400 420 430 {lab=so_b}
N 420 490 420 540 {lab=VSS}
N 420 460 440 460 {lab=VSS}
N 440 460 440 540 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 460 0 0 {name=MNS3 w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 400 520 430 {lab=so_b}
N 520 490 520 540 {lab=VSS}
N 520 460 540 460 {lab=VSS}
N 540 460 540 540 {lab=VSS}
T {NOR pull-downs, 0.6 um each: a read 0 (one SO rising) passes here; wider adds drain load on so_b for little gain, since the SO wire sets the edge} 220 560 0 0 0.2 0.2 {}
C {lab_wire.sym} 420 400 0 0 {name=l1 lab=so_b}
C {lab_wire.sym} 220 50 0 0 {name=l2 lab=ps_s0}
C {lab_wire.sym} 220 150 0 0 {name=l3 lab=ps_s1}
C {lab_wire.sym} 220 250 0 0 {name=l4 lab=ps_s2}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 340 0 0 {name=MIP w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 460 0 0 {name=MIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {output inverter, skewed high: 1 um pull-up for the read 0 into the rout pass gate and a short wire; the 0.3 um pull-down acts in the precharge} 780 250 0 0 0.2 0.2 {}
N 660 340 660 400 {lab=so_b}
N 660 400 660 460 {lab=so_b}
N 660 340 680 340 {lab=so_b}
N 660 460 680 460 {lab=so_b}
N 720 310 720 -100 {lab=VDDP}
N 720 340 760 340 {lab=VDDP}
N 760 -100 760 340 {lab=VDDP}
N 720 370 720 400 {lab=SO}
N 720 400 720 430 {lab=SO}
N 720 400 800 400 {lab=SO}
N 720 490 720 540 {lab=VSS}
N 720 460 740 460 {lab=VSS}
N 740 460 740 540 {lab=VSS}
N 220 540 240 540 {lab=VSS}
N 240 540 320 540 {lab=VSS}
N 320 540 340 540 {lab=VSS}
N 340 540 420 540 {lab=VSS}
N 420 540 440 540 {lab=VSS}
N 440 540 520 540 {lab=VSS}
N 520 540 540 540 {lab=VSS}
N 540 540 720 540 {lab=VSS}
N 720 540 740 540 {lab=VSS}
N 740 540 800 540 {lab=VSS}
N -100 0 20 0 {lab=SO0}
N 20 0 180 0 {lab=SO0}
N 20 0 20 600 {lab=SO0}
N 20 600 160 600 {lab=SO0}
N 160 600 160 460 {lab=SO0}
N 160 460 180 460 {lab=SO0}
N -100 100 60 100 {lab=SO1}
N 60 100 180 100 {lab=SO1}
N 60 100 60 620 {lab=SO1}
N 60 620 260 620 {lab=SO1}
N 260 620 260 460 {lab=SO1}
N 260 460 280 460 {lab=SO1}
N -100 200 100 200 {lab=SO2}
N 100 200 180 200 {lab=SO2}
N 100 200 100 640 {lab=SO2}
N 100 640 360 640 {lab=SO2}
N 360 640 360 460 {lab=SO2}
N 360 460 380 460 {lab=SO2}
N -100 300 140 300 {lab=SO3}
N 140 300 180 300 {lab=SO3}
N 140 300 140 660 {lab=SO3}
N 140 660 460 660 {lab=SO3}
N 460 660 460 460 {lab=SO3}
N 460 460 480 460 {lab=SO3}
