v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=GWWL}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=GRWL}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=TSEL}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=WL_HOLD}
C {opin.sym} -400 -320 0 0 {name=p5 lab=WWL}
C {opin.sym} -400 -300 0 0 {name=p6 lab=RWL}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=VDDP}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=NWPG w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=NWPT w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 130 0 0 {name=NWNG w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 230 0 0 {name=NWNT w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=IWP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 130 0 0 {name=IWN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 130 0 0 {name=MCW w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 60 -70 120 -70 {}
N 120 -70 140 -70 {}
N 140 -70 280 -70 {}
N 280 -70 300 -70 {}
N 300 -70 460 -70 {}
N 460 -70 480 -70 {}
C {lab_pin.sym} 60 -70 0 0 {name=l1 lab=VDDP}
N 120 -30 120 -70 {}
N 280 -30 280 -70 {}
N 460 -30 460 -70 {}
N 120 0 140 0 {}
N 140 0 140 -70 {}
N 280 0 300 0 {}
N 300 0 300 -70 {}
N 460 0 480 0 {}
N 480 0 480 -70 {}
N 60 300 120 300 {}
N 120 300 140 300 {}
N 140 300 460 300 {}
N 460 300 480 300 {}
N 480 300 620 300 {}
N 620 300 640 300 {}
C {lab_pin.sym} 60 300 0 0 {name=l2 lab=VSS}
N 120 260 120 300 {}
N 120 130 140 130 {}
N 140 130 140 230 {}
N 120 230 140 230 {}
N 140 230 140 300 {}
N 460 160 460 300 {}
N 460 130 480 130 {}
N 480 130 480 300 {}
N 620 160 620 300 {}
N 620 130 640 130 {}
N 640 130 640 300 {}
N 120 30 120 60 {}
N 280 30 280 60 {}
N 120 60 280 60 {}
N 120 60 120 100 {}
N 280 60 380 60 {}
N 380 60 380 0 {}
N 380 0 420 0 {}
N 380 60 380 130 {}
N 380 130 420 130 {}
C {lab_wire.sym} 380 60 0 0 {name=l3 lab=wwl_b}
N 120 160 120 180 {}
N 120 180 120 200 {}
C {lab_wire.sym} 120 180 0 0 {name=l4 lab=nw_s}
N -40 60 40 60 {}
N 40 60 40 0 {}
N 40 0 80 0 {}
N 40 60 40 130 {}
N 40 130 80 130 {}
C {lab_pin.sym} -40 60 0 0 {name=l5 lab=GWWL}
N -40 230 0 230 {}
N 0 230 80 230 {}
N 0 230 0 -40 {}
N 0 -40 200 -40 {}
N 200 -40 200 0 {}
N 200 0 240 0 {}
C {lab_pin.sym} -40 230 0 0 {name=l6 lab=TSEL}
N 460 30 460 65 {}
N 460 65 460 100 {}
N 460 65 620 65 {}
N 620 65 620 100 {}
N 620 65 720 65 {}
C {lab_pin.sym} 720 65 0 1 {name=l7 lab=WWL}
N 540 130 580 130 {}
C {lab_pin.sym} 540 130 0 0 {name=l8 lab=WL_HOLD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 500 0 0 {name=NRPG w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 500 0 0 {name=NRPT w=0.6u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 630 0 0 {name=NRNG w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 730 0 0 {name=NRNT w=0.8u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 500 0 0 {name=IRP w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 630 0 0 {name=IRN w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 630 0 0 {name=MCR w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 60 430 120 430 {}
N 120 430 140 430 {}
N 140 430 280 430 {}
N 280 430 300 430 {}
N 300 430 460 430 {}
N 460 430 480 430 {}
C {lab_pin.sym} 60 430 0 0 {name=l9 lab=VDDP}
N 120 470 120 430 {}
N 280 470 280 430 {}
N 460 470 460 430 {}
N 120 500 140 500 {}
N 140 500 140 430 {}
N 280 500 300 500 {}
N 300 500 300 430 {}
N 460 500 480 500 {}
N 480 500 480 430 {}
N 60 800 120 800 {}
N 120 800 140 800 {}
N 140 800 460 800 {}
N 460 800 480 800 {}
N 480 800 620 800 {}
N 620 800 640 800 {}
C {lab_pin.sym} 60 800 0 0 {name=l10 lab=VSS}
N 120 760 120 800 {}
N 120 630 140 630 {}
N 140 630 140 730 {}
N 120 730 140 730 {}
N 140 730 140 800 {}
N 460 660 460 800 {}
N 460 630 480 630 {}
N 480 630 480 800 {}
N 620 660 620 800 {}
N 620 630 640 630 {}
N 640 630 640 800 {}
N 120 530 120 560 {}
N 280 530 280 560 {}
N 120 560 280 560 {}
N 120 560 120 600 {}
N 280 560 380 560 {}
N 380 560 380 500 {}
N 380 500 420 500 {}
N 380 560 380 630 {}
N 380 630 420 630 {}
C {lab_wire.sym} 380 560 0 0 {name=l11 lab=rwl_b}
N 120 660 120 680 {}
N 120 680 120 700 {}
C {lab_wire.sym} 120 680 0 0 {name=l12 lab=nr_s}
N -40 560 40 560 {}
N 40 560 40 500 {}
N 40 500 80 500 {}
N 40 560 40 630 {}
N 40 630 80 630 {}
C {lab_pin.sym} -40 560 0 0 {name=l13 lab=GRWL}
N -40 730 0 730 {}
N 0 730 80 730 {}
N 0 730 0 460 {}
N 0 460 200 460 {}
N 200 460 200 500 {}
N 200 500 240 500 {}
C {lab_pin.sym} -40 730 0 0 {name=l14 lab=TSEL}
N 460 530 460 565 {}
N 460 565 460 600 {}
N 460 565 620 565 {}
N 620 565 620 600 {}
N 620 565 720 565 {}
C {lab_pin.sym} 720 565 0 1 {name=l15 lab=RWL}
N 540 630 580 630 {}
C {lab_pin.sym} 540 630 0 0 {name=l16 lab=WL_HOLD}
T {local WWL = GWWL AND TSEL} -60 -150 0 0 0.2 0.2 {}
T {local RWL = GRWL AND TSEL} -60 350 0 0 0.2 0.2 {}
T {NAND PMOS 0.6u as rowdriver's, one input falls at a time} 320 -130 0 0 0.2 0.2 {}
T {NMOS 2 x 0.8u: a little faster than rowdriver's 3 x 0.9u} 160 170 0 0 0.2 0.2 {}
T {GWWL at the output: TSEL settles half a cycle earlier} 160 195 0 0 0.2 0.2 {}
T {2u/1u as rowdriver's: same load, 8 cells and 40 um} 500 -20 0 0 0.2 0.2 {}
T {0.5u as rowdriver's MCW: holds WWL in wake} 660 100 0 0 0.2 0.2 {}
T {sizes and order as the write half} 160 670 0 0 0.2 0.2 {}
T {0.5u as rowdriver's MCR} 660 600 0 0 0.2 0.2 {}
