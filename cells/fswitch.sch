v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=FOOT_ON}
C {iopin.sym} 200 -120 0 0 {name=p2 lab=VVSS}
C {iopin.sym} 200 120 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSW w=8u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -200 0 -20 0 {lab=FOOT_ON}
N 20 -120 20 -30 {lab=VVSS}
N 20 -120 200 -120 {lab=VVSS}
N 20 30 20 120 {lab=VSS}
N 20 120 200 120 {lab=VSS}
N 20 0 60 0 {lab=VSS}
N 60 0 60 120 {lab=VSS}
T {footer switch alone, 8 um at L 0.13 in 4 fingers as in the footer cell:
one beside each tile, so that every tile's VVSS straps see davret's
switch in a write and in the wake's discharge, while the bank keeps
a single clamp string} 80 -60 0 0 0.2 0.2 {}
