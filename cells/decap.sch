v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=VDDP}
C {iopin.sym} -300 -80 0 0 {name=p2 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MC w=64u l=2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VDDP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {NMOS in inversion, 128 um2 at about 12.5 fF/um2: about 1.6 pF on VDDP,
which holds the dip of 24 bitlines precharging together under 10% of VDD.
Gate on VDDP, which collapses in retention, so it adds nothing to the
sleep current. Fingers of 4 um at L 2 um keep the channel's own
resistance near 10 ohm, far under the header's.} 40 -90 0 0 0.2 0.2 {}
