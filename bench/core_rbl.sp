* core_rbl.sp : RBL margin of the drawn core alone
*==============================================================================

.param vdd=1.2

*==============================================================================
* Supplies
*==============================================================================

vvdd  VDD  0 {vdd}
vvddp VDDP 0 {vdd}
vvvss VVSS 0 0

*==============================================================================
* Precharge and wordlines through kit buffers
*==============================================================================

* precharge until 2 ns, RWL15 high from 2.5 ns for the 4.5 ns of a read phase
vpre pre_in 0 pwl(0 0 2n 0 2.1n {vdd})
vrwl rwl_in 0 pwl(0 0 2.5n 0 2.6n {vdd} 7.5n {vdd} 7.6n 0)
vlo  lo_in  0 0

xbpre PRE_N pre_in VDD 0 sg13g2_buf_2
xbrwl RWL15 rwl_in VDD 0 sg13g2_buf_2

xbw0  WWL0  lo_in VDD 0 sg13g2_buf_2
xbw1  WWL1  lo_in VDD 0 sg13g2_buf_2
xbw2  WWL2  lo_in VDD 0 sg13g2_buf_2
xbw3  WWL3  lo_in VDD 0 sg13g2_buf_2
xbw4  WWL4  lo_in VDD 0 sg13g2_buf_2
xbw5  WWL5  lo_in VDD 0 sg13g2_buf_2
xbw6  WWL6  lo_in VDD 0 sg13g2_buf_2
xbw7  WWL7  lo_in VDD 0 sg13g2_buf_2
xbw8  WWL8  lo_in VDD 0 sg13g2_buf_2
xbw9  WWL9  lo_in VDD 0 sg13g2_buf_2
xbw10 WWL10 lo_in VDD 0 sg13g2_buf_2
xbw11 WWL11 lo_in VDD 0 sg13g2_buf_2
xbw12 WWL12 lo_in VDD 0 sg13g2_buf_2
xbw13 WWL13 lo_in VDD 0 sg13g2_buf_2
xbw14 WWL14 lo_in VDD 0 sg13g2_buf_2
xbw15 WWL15 lo_in VDD 0 sg13g2_buf_2
xbr0  RWL0  lo_in VDD 0 sg13g2_buf_2
xbr1  RWL1  lo_in VDD 0 sg13g2_buf_2
xbr2  RWL2  lo_in VDD 0 sg13g2_buf_2
xbr3  RWL3  lo_in VDD 0 sg13g2_buf_2
xbr4  RWL4  lo_in VDD 0 sg13g2_buf_2
xbr5  RWL5  lo_in VDD 0 sg13g2_buf_2
xbr6  RWL6  lo_in VDD 0 sg13g2_buf_2
xbr7  RWL7  lo_in VDD 0 sg13g2_buf_2
xbr8  RWL8  lo_in VDD 0 sg13g2_buf_2
xbr9  RWL9  lo_in VDD 0 sg13g2_buf_2
xbr10 RWL10 lo_in VDD 0 sg13g2_buf_2
xbr11 RWL11 lo_in VDD 0 sg13g2_buf_2
xbr12 RWL12 lo_in VDD 0 sg13g2_buf_2
xbr13 RWL13 lo_in VDD 0 sg13g2_buf_2
xbr14 RWL14 lo_in VDD 0 sg13g2_buf_2

*==============================================================================
* Drawn core
*==============================================================================

* write bitlines held at VDDP, as after a precharge
xarr
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP
+ VDDP VDDP VDDP VDDP VDDP VDDP VDDP VDDP
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7
+ PRE_N VDD VDDP VVSS 0 array_core

* each sense output loaded by a kit buffer's input and 10 fF
xlso0 lso0 SO0 VDD 0 sg13g2_buf_2
xlso1 lso1 SO1 VDD 0 sg13g2_buf_2
xlso2 lso2 SO2 VDD 0 sg13g2_buf_2
xlso3 lso3 SO3 VDD 0 sg13g2_buf_2
xlso4 lso4 SO4 VDD 0 sg13g2_buf_2
xlso5 lso5 SO5 VDD 0 sg13g2_buf_2
xlso6 lso6 SO6 VDD 0 sg13g2_buf_2
xlso7 lso7 SO7 VDD 0 sg13g2_buf_2
cso0 SO0 0 10f
cso1 SO1 0 10f
cso2 SO2 0 10f
cso3 SO3 0 10f
cso4 SO4 0 10f
cso5 SO5 0 10f
cso6 SO6 0 10f
cso7 SO7 0 10f

*==============================================================================
* Sense trip probe on column 7
*==============================================================================

* 1e15 ohm in the transient; 10 mohm in the DC sweep that forces RBL7
vprobe probe 0 0
rprobe probe RBL7 1e15

*==============================================================================
* Stored data
*==============================================================================

* Column 7 reads 1. Its row-15 cell holds 1 (RD off) and the fifteen others
* hold 0, so their stacks leak into RBL7. Column 6 reads 0, as its row-15 cell
* holds 0 and the others hold 1. Every cell of the other columns holds 0.
.ic v(xarr.xr0c0.q)=0 v(xarr.xr0c0.qb)={vdd} v(xarr.xr0c1.q)=0 v(xarr.xr0c1.qb)={vdd} v(xarr.xr0c2.q)=0 v(xarr.xr0c2.qb)={vdd} v(xarr.xr0c3.q)=0 v(xarr.xr0c3.qb)={vdd}
.ic v(xarr.xr0c4.q)=0 v(xarr.xr0c4.qb)={vdd} v(xarr.xr0c5.q)=0 v(xarr.xr0c5.qb)={vdd} v(xarr.xr0c6.q)={vdd} v(xarr.xr0c6.qb)=0 v(xarr.xr0c7.q)=0 v(xarr.xr0c7.qb)={vdd}
.ic v(xarr.xr1c0.q)=0 v(xarr.xr1c0.qb)={vdd} v(xarr.xr1c1.q)=0 v(xarr.xr1c1.qb)={vdd} v(xarr.xr1c2.q)=0 v(xarr.xr1c2.qb)={vdd} v(xarr.xr1c3.q)=0 v(xarr.xr1c3.qb)={vdd}
.ic v(xarr.xr1c4.q)=0 v(xarr.xr1c4.qb)={vdd} v(xarr.xr1c5.q)=0 v(xarr.xr1c5.qb)={vdd} v(xarr.xr1c6.q)={vdd} v(xarr.xr1c6.qb)=0 v(xarr.xr1c7.q)=0 v(xarr.xr1c7.qb)={vdd}
.ic v(xarr.xr2c0.q)=0 v(xarr.xr2c0.qb)={vdd} v(xarr.xr2c1.q)=0 v(xarr.xr2c1.qb)={vdd} v(xarr.xr2c2.q)=0 v(xarr.xr2c2.qb)={vdd} v(xarr.xr2c3.q)=0 v(xarr.xr2c3.qb)={vdd}
.ic v(xarr.xr2c4.q)=0 v(xarr.xr2c4.qb)={vdd} v(xarr.xr2c5.q)=0 v(xarr.xr2c5.qb)={vdd} v(xarr.xr2c6.q)={vdd} v(xarr.xr2c6.qb)=0 v(xarr.xr2c7.q)=0 v(xarr.xr2c7.qb)={vdd}
.ic v(xarr.xr3c0.q)=0 v(xarr.xr3c0.qb)={vdd} v(xarr.xr3c1.q)=0 v(xarr.xr3c1.qb)={vdd} v(xarr.xr3c2.q)=0 v(xarr.xr3c2.qb)={vdd} v(xarr.xr3c3.q)=0 v(xarr.xr3c3.qb)={vdd}
.ic v(xarr.xr3c4.q)=0 v(xarr.xr3c4.qb)={vdd} v(xarr.xr3c5.q)=0 v(xarr.xr3c5.qb)={vdd} v(xarr.xr3c6.q)={vdd} v(xarr.xr3c6.qb)=0 v(xarr.xr3c7.q)=0 v(xarr.xr3c7.qb)={vdd}
.ic v(xarr.xr4c0.q)=0 v(xarr.xr4c0.qb)={vdd} v(xarr.xr4c1.q)=0 v(xarr.xr4c1.qb)={vdd} v(xarr.xr4c2.q)=0 v(xarr.xr4c2.qb)={vdd} v(xarr.xr4c3.q)=0 v(xarr.xr4c3.qb)={vdd}
.ic v(xarr.xr4c4.q)=0 v(xarr.xr4c4.qb)={vdd} v(xarr.xr4c5.q)=0 v(xarr.xr4c5.qb)={vdd} v(xarr.xr4c6.q)={vdd} v(xarr.xr4c6.qb)=0 v(xarr.xr4c7.q)=0 v(xarr.xr4c7.qb)={vdd}
.ic v(xarr.xr5c0.q)=0 v(xarr.xr5c0.qb)={vdd} v(xarr.xr5c1.q)=0 v(xarr.xr5c1.qb)={vdd} v(xarr.xr5c2.q)=0 v(xarr.xr5c2.qb)={vdd} v(xarr.xr5c3.q)=0 v(xarr.xr5c3.qb)={vdd}
.ic v(xarr.xr5c4.q)=0 v(xarr.xr5c4.qb)={vdd} v(xarr.xr5c5.q)=0 v(xarr.xr5c5.qb)={vdd} v(xarr.xr5c6.q)={vdd} v(xarr.xr5c6.qb)=0 v(xarr.xr5c7.q)=0 v(xarr.xr5c7.qb)={vdd}
.ic v(xarr.xr6c0.q)=0 v(xarr.xr6c0.qb)={vdd} v(xarr.xr6c1.q)=0 v(xarr.xr6c1.qb)={vdd} v(xarr.xr6c2.q)=0 v(xarr.xr6c2.qb)={vdd} v(xarr.xr6c3.q)=0 v(xarr.xr6c3.qb)={vdd}
.ic v(xarr.xr6c4.q)=0 v(xarr.xr6c4.qb)={vdd} v(xarr.xr6c5.q)=0 v(xarr.xr6c5.qb)={vdd} v(xarr.xr6c6.q)={vdd} v(xarr.xr6c6.qb)=0 v(xarr.xr6c7.q)=0 v(xarr.xr6c7.qb)={vdd}
.ic v(xarr.xr7c0.q)=0 v(xarr.xr7c0.qb)={vdd} v(xarr.xr7c1.q)=0 v(xarr.xr7c1.qb)={vdd} v(xarr.xr7c2.q)=0 v(xarr.xr7c2.qb)={vdd} v(xarr.xr7c3.q)=0 v(xarr.xr7c3.qb)={vdd}
.ic v(xarr.xr7c4.q)=0 v(xarr.xr7c4.qb)={vdd} v(xarr.xr7c5.q)=0 v(xarr.xr7c5.qb)={vdd} v(xarr.xr7c6.q)={vdd} v(xarr.xr7c6.qb)=0 v(xarr.xr7c7.q)=0 v(xarr.xr7c7.qb)={vdd}
.ic v(xarr.xr8c0.q)=0 v(xarr.xr8c0.qb)={vdd} v(xarr.xr8c1.q)=0 v(xarr.xr8c1.qb)={vdd} v(xarr.xr8c2.q)=0 v(xarr.xr8c2.qb)={vdd} v(xarr.xr8c3.q)=0 v(xarr.xr8c3.qb)={vdd}
.ic v(xarr.xr8c4.q)=0 v(xarr.xr8c4.qb)={vdd} v(xarr.xr8c5.q)=0 v(xarr.xr8c5.qb)={vdd} v(xarr.xr8c6.q)={vdd} v(xarr.xr8c6.qb)=0 v(xarr.xr8c7.q)=0 v(xarr.xr8c7.qb)={vdd}
.ic v(xarr.xr9c0.q)=0 v(xarr.xr9c0.qb)={vdd} v(xarr.xr9c1.q)=0 v(xarr.xr9c1.qb)={vdd} v(xarr.xr9c2.q)=0 v(xarr.xr9c2.qb)={vdd} v(xarr.xr9c3.q)=0 v(xarr.xr9c3.qb)={vdd}
.ic v(xarr.xr9c4.q)=0 v(xarr.xr9c4.qb)={vdd} v(xarr.xr9c5.q)=0 v(xarr.xr9c5.qb)={vdd} v(xarr.xr9c6.q)={vdd} v(xarr.xr9c6.qb)=0 v(xarr.xr9c7.q)=0 v(xarr.xr9c7.qb)={vdd}
.ic v(xarr.xr10c0.q)=0 v(xarr.xr10c0.qb)={vdd} v(xarr.xr10c1.q)=0 v(xarr.xr10c1.qb)={vdd} v(xarr.xr10c2.q)=0 v(xarr.xr10c2.qb)={vdd} v(xarr.xr10c3.q)=0 v(xarr.xr10c3.qb)={vdd}
.ic v(xarr.xr10c4.q)=0 v(xarr.xr10c4.qb)={vdd} v(xarr.xr10c5.q)=0 v(xarr.xr10c5.qb)={vdd} v(xarr.xr10c6.q)={vdd} v(xarr.xr10c6.qb)=0 v(xarr.xr10c7.q)=0 v(xarr.xr10c7.qb)={vdd}
.ic v(xarr.xr11c0.q)=0 v(xarr.xr11c0.qb)={vdd} v(xarr.xr11c1.q)=0 v(xarr.xr11c1.qb)={vdd} v(xarr.xr11c2.q)=0 v(xarr.xr11c2.qb)={vdd} v(xarr.xr11c3.q)=0 v(xarr.xr11c3.qb)={vdd}
.ic v(xarr.xr11c4.q)=0 v(xarr.xr11c4.qb)={vdd} v(xarr.xr11c5.q)=0 v(xarr.xr11c5.qb)={vdd} v(xarr.xr11c6.q)={vdd} v(xarr.xr11c6.qb)=0 v(xarr.xr11c7.q)=0 v(xarr.xr11c7.qb)={vdd}
.ic v(xarr.xr12c0.q)=0 v(xarr.xr12c0.qb)={vdd} v(xarr.xr12c1.q)=0 v(xarr.xr12c1.qb)={vdd} v(xarr.xr12c2.q)=0 v(xarr.xr12c2.qb)={vdd} v(xarr.xr12c3.q)=0 v(xarr.xr12c3.qb)={vdd}
.ic v(xarr.xr12c4.q)=0 v(xarr.xr12c4.qb)={vdd} v(xarr.xr12c5.q)=0 v(xarr.xr12c5.qb)={vdd} v(xarr.xr12c6.q)={vdd} v(xarr.xr12c6.qb)=0 v(xarr.xr12c7.q)=0 v(xarr.xr12c7.qb)={vdd}
.ic v(xarr.xr13c0.q)=0 v(xarr.xr13c0.qb)={vdd} v(xarr.xr13c1.q)=0 v(xarr.xr13c1.qb)={vdd} v(xarr.xr13c2.q)=0 v(xarr.xr13c2.qb)={vdd} v(xarr.xr13c3.q)=0 v(xarr.xr13c3.qb)={vdd}
.ic v(xarr.xr13c4.q)=0 v(xarr.xr13c4.qb)={vdd} v(xarr.xr13c5.q)=0 v(xarr.xr13c5.qb)={vdd} v(xarr.xr13c6.q)={vdd} v(xarr.xr13c6.qb)=0 v(xarr.xr13c7.q)=0 v(xarr.xr13c7.qb)={vdd}
.ic v(xarr.xr14c0.q)=0 v(xarr.xr14c0.qb)={vdd} v(xarr.xr14c1.q)=0 v(xarr.xr14c1.qb)={vdd} v(xarr.xr14c2.q)=0 v(xarr.xr14c2.qb)={vdd} v(xarr.xr14c3.q)=0 v(xarr.xr14c3.qb)={vdd}
.ic v(xarr.xr14c4.q)=0 v(xarr.xr14c4.qb)={vdd} v(xarr.xr14c5.q)=0 v(xarr.xr14c5.qb)={vdd} v(xarr.xr14c6.q)={vdd} v(xarr.xr14c6.qb)=0 v(xarr.xr14c7.q)=0 v(xarr.xr14c7.qb)={vdd}
.ic v(xarr.xr15c0.q)=0 v(xarr.xr15c0.qb)={vdd} v(xarr.xr15c1.q)=0 v(xarr.xr15c1.qb)={vdd} v(xarr.xr15c2.q)=0 v(xarr.xr15c2.qb)={vdd} v(xarr.xr15c3.q)=0 v(xarr.xr15c3.qb)={vdd}
.ic v(xarr.xr15c4.q)=0 v(xarr.xr15c4.qb)={vdd} v(xarr.xr15c5.q)=0 v(xarr.xr15c5.qb)={vdd} v(xarr.xr15c6.q)=0 v(xarr.xr15c6.qb)={vdd} v(xarr.xr15c7.q)={vdd} v(xarr.xr15c7.qb)=0

*==============================================================================
* Measures
*==============================================================================

* The operating point under KLU fails with the whole core at full supply, so
* the run starts from the stored data (uic) and settles in the first 2 ns.
* The trapezoidal rule and a 0.5 ns step limit (in place of the 20 ps that
* the print step set) take 145 steps in place of 520 at tt, and moved the
* margin by 0.03 mV.
.option klu method=trap

.control
save v(RWL15) v(RBL6) v(RBL7) v(SO7) v(xarr.xr15c7.q) v(xarr.xr15c6.q) v(xarr.xr0c7.qb) v(VDD)
tran 20p 9n 0 0.5n uic
rusage all > rusage_tran.txt

let vsup = v(VDD)[0]
let half = vsup/2
let t_rwl = -1
let v_rbl1 = -1
* a discharged RBL6 may sit a few mV below 0, so its unset value is -10
let v_rbl0 = -10
let q_one = -1
let q_zero = -1
let qb_leak = -1

meas tran t_rwl when v(RWL15)=$&half rise=1 > /dev/null
let t_sense = t_rwl + 4.5n
meas tran v_rbl1 find v(RBL7) at=$&t_sense > /dev/null
meas tran v_rbl0 find v(RBL6) at=$&t_sense > /dev/null
meas tran q_one find v(xarr.xr15c7.q) at=$&t_sense > /dev/null
meas tran q_zero find v(xarr.xr15c6.q) at=$&t_sense > /dev/null
meas tran qb_leak find v(xarr.xr0c7.qb) at=$&t_sense > /dev/null

* trip of column 7's sense inverter
* A 5 mV step in place of 2 mV: the output crosses half the supply steeply,
* so the interpolated trip moved by 0.007 mV at tt, and the sweep takes about
* 610 iterations in place of 1060, most of them its first point's.
alter rprobe resistance=0.01
let sweep_lo = 0.3*vsup
let sweep_hi = 0.9*vsup
dc vprobe $&sweep_lo $&sweep_hi 5m
rusage all > rusage_trip.txt
let half = v(VDD)[0]/2
let trip = -1
meas dc trip find v(RBL7) when v(SO7)=$&half > /dev/null
setplot tran1
let trip = dc1.trip

echo "core_rbl: trip $&trip V, RBL7 $&v_rbl1 V, RBL6 $&v_rbl0 V at the sense instant"
let stored = (q_one gt half) and (q_zero lt half) and (qb_leak gt half)
if stored and (t_rwl gt 0) and (v_rbl1 gt 0) and (v_rbl0 gt -1) and (trip gt 0)
  let margin1 = (v_rbl1 - trip)*1e3
  let margin0 = (trip - v_rbl0)*1e3
  let margin = min(margin1, margin0)
  echo "margin_read1_mv = $&margin1"
  echo "margin_read0_mv = $&margin0"
  echo "margin_mv = $&margin"
else
  echo "core_rbl: a measure or a check failed, so no figure is printed"
end
.endc

.end
