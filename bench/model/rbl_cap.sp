* rbl_cap.sp : read-bitline capacitance of the drawn core
*==============================================================================

.param vdd=1.2

*==============================================================================
* Supplies
*==============================================================================

vvdd  VDD   0 {vdd}
vvddp VDDP  0 {vdd}
vvvss VVSS  0 0
vlo   lo    0 0
vpre  PRE_N 0 pwl(0 0 0.8n 0 0.85n {vdd})
vso   SO7   0 {vdd}

* The precharge holds RBL7 at VDDP while the other nodes settle from their
* start at 0 V. A known current then pulls RBL7 down from VDDP. SO7 is held
* high, so the keeper is off and only the stacks' leakage remains beside it.
itest RBL7 0 pwl(0 0 {t_test} 0 {t_test + t_ramp} {i_test})

*==============================================================================
* Drawn core, every wordline low
*==============================================================================

xarr
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP
+ VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7
+ PRE_N VDD VDDP VVSS 0 array_core

* every cell of the column holds 0, as in a read 1 of another row
.ic v(xarr.xr0c7.q)=0 v(xarr.xr0c7.qb)={vdd}
.ic v(xarr.xr1c7.q)=0 v(xarr.xr1c7.qb)={vdd}
.ic v(xarr.xr2c7.q)=0 v(xarr.xr2c7.qb)={vdd}
.ic v(xarr.xr3c7.q)=0 v(xarr.xr3c7.qb)={vdd}
.ic v(xarr.xr4c7.q)=0 v(xarr.xr4c7.qb)={vdd}
.ic v(xarr.xr5c7.q)=0 v(xarr.xr5c7.qb)={vdd}
.ic v(xarr.xr6c7.q)=0 v(xarr.xr6c7.qb)={vdd}
.ic v(xarr.xr7c7.q)=0 v(xarr.xr7c7.qb)={vdd}
.ic v(xarr.xr8c7.q)=0 v(xarr.xr8c7.qb)={vdd}
.ic v(xarr.xr9c7.q)=0 v(xarr.xr9c7.qb)={vdd}
.ic v(xarr.xr10c7.q)=0 v(xarr.xr10c7.qb)={vdd}
.ic v(xarr.xr11c7.q)=0 v(xarr.xr11c7.qb)={vdd}
.ic v(xarr.xr12c7.q)=0 v(xarr.xr12c7.qb)={vdd}
.ic v(xarr.xr13c7.q)=0 v(xarr.xr13c7.qb)={vdd}
.ic v(xarr.xr14c7.q)=0 v(xarr.xr14c7.qb)={vdd}
.ic v(xarr.xr15c7.q)=0 v(xarr.xr15c7.qb)={vdd}
.ic v(RBL7)={vdd}

* KLU with uic, as in the read bench, since the operating point of the whole
* core at full supply fails under KLU
* The step is held to 5 ps, not the 1 ps that the print step set: the pull
* from VDDP to the trip still gets over 20 samples, and at ff 1.32 V 70 C the
* capacitance moved from 22.051 to 22.044 fF and the model's margin by 0.001 mV.
.option klu

.control
save v(RBL7)
tran 1p 1.8n 0 5p uic
rusage all > rusage_tran.txt
wrdata rbl_cap.txt v(RBL7)
.endc

.end
