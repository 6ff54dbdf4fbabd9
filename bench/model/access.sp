* access.sp : read-0 access time of mismatched columns
*==============================================================================

.param vdd=1.2
.include column.spice

*==============================================================================
* Supplies and controls
*==============================================================================

vvdd  VDD  0 {vdd}
vvddp VDDP 0 {vdd}
vwbl  wbl  0 0
vwblb wblb 0 {vdd}
vhi   hi   0 {vdd}

* write 0 into every cell, precharge, then raise row 15's RWL
vwwl wwl_in 0 pwl(0 {vdd} 0.6n {vdd} 0.65n 0)
vpre pre_in 0 pwl(0 0 1n 0 1.05n {vdd})
vrwl rwl_in 0 pwl(0 0 1.5n 0 1.55n {vdd})

xbwwl wwl   wwl_in VDD 0 sg13g2_buf_2
xbpre pre_n pre_in VDD 0 sg13g2_buf_2
xbrwl rwl   rwl_in VDD 0 sg13g2_buf_2
xblat lat   hi     VDD 0 sg13g2_buf_2
xbiso iso_n hi     VDD 0 sg13g2_buf_2
cwrwl rwl   0 {c_rwl_wire}

*==============================================================================
* Columns, each with its own mismatch
*==============================================================================

xcol0   wwl rwl wbl wblb pre_n lat iso_n q0  VDD VDDP column
xcol1   wwl rwl wbl wblb pre_n lat iso_n q1  VDD VDDP column
xcol2   wwl rwl wbl wblb pre_n lat iso_n q2  VDD VDDP column
xcol3   wwl rwl wbl wblb pre_n lat iso_n q3  VDD VDDP column
xcol4   wwl rwl wbl wblb pre_n lat iso_n q4  VDD VDDP column
xcol5   wwl rwl wbl wblb pre_n lat iso_n q5  VDD VDDP column
xcol6   wwl rwl wbl wblb pre_n lat iso_n q6  VDD VDDP column
xcol7   wwl rwl wbl wblb pre_n lat iso_n q7  VDD VDDP column
xcol8   wwl rwl wbl wblb pre_n lat iso_n q8  VDD VDDP column
xcol9   wwl rwl wbl wblb pre_n lat iso_n q9  VDD VDDP column
xcol10 wwl rwl wbl wblb pre_n lat iso_n q10 VDD VDDP column
xcol11 wwl rwl wbl wblb pre_n lat iso_n q11 VDD VDDP column
xcol12 wwl rwl wbl wblb pre_n lat iso_n q12 VDD VDDP column
xcol13 wwl rwl wbl wblb pre_n lat iso_n q13 VDD VDDP column
xcol14 wwl rwl wbl wblb pre_n lat iso_n q14 VDD VDDP column
xcol15 wwl rwl wbl wblb pre_n lat iso_n q15 VDD VDDP column
xcol16 wwl rwl wbl wblb pre_n lat iso_n q16 VDD VDDP column
xcol17 wwl rwl wbl wblb pre_n lat iso_n q17 VDD VDDP column
xcol18 wwl rwl wbl wblb pre_n lat iso_n q18 VDD VDDP column
xcol19 wwl rwl wbl wblb pre_n lat iso_n q19 VDD VDDP column

* KLU runs the twenty columns several times faster than the default solver
* The step is held to 25 ps, not the 10 ps that the print step set: at ff
* 1.32 V 70 C the steps fell from 447 to 262, the mean access moved by 1.1 ps
* (419.15 to 418.05 ps), its sigma by 0.15 ps (7.89 to 7.73 ps) and no
* column by more than 1.6 ps.
.option klu

.control
save v(rwl) v(VDD) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)
+ v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19)
tran 10p 4n 0 25p
rusage all > rusage_tran.txt
wrdata access.txt v(rwl) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)
+ v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19)
.endc

.end
