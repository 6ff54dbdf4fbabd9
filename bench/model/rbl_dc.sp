* rbl_dc.sp : read-bitline currents and sense trip, column blocks
*==============================================================================

.param vdd=1.2

*==============================================================================
* Supplies
*==============================================================================

vvdd  VDD  0 {vdd}
vvddp VDDP 0 {vdd}
vrwl  rwl_on 0 {vdd}
vlo   lo 0 0

* one sweep drives every RBL, each through its own ammeter
vsweep rbl 0 {vdd}
vion   rbl rbl_on   0
vsel1  rbl rbl_sel1 0
voff   rbl rbl_off  0
vsense rbl rbl_rs   0

*==============================================================================
* Read stacks
*==============================================================================

* Storage nodes are held by sources at the levels that the cell keeps, since
* the stack current depends on them alone.
xon   lo rwl_on VDDP VDDP rbl_on   VDD 0 0 bitcell
xsel1 lo rwl_on VDDP VDDP rbl_sel1 VDD 0 0 bitcell
xoff  lo lo     VDDP VDDP rbl_off  VDD 0 0 bitcell

vonq    xon.q    0 0
vonqb   xon.qb   0 {vdd}
vsel1q  xsel1.q  0 {vdd}
vsel1qb xsel1.qb 0 0
voffq   xoff.q   0 0
voffqb  xoff.qb  0 {vdd}

*==============================================================================
* Read sense, precharge off
*==============================================================================

xrs rbl_rs VDDP so VDDP 0 rsense
xso so_load so VDDP 0 sg13g2_buf_2

.control
save i(vion) i(vsel1) i(voff) i(vsense) v(so)
dc vsweep 0 1.4 0.005
rusage all > rusage_dc.txt
wrdata rbl_dc.txt i(vion) i(vsel1) i(voff) i(vsense) v(so)
.endc

.end
