* keeper.sp : read keeper at DC, RBL hold level against the sense trip
*==============================================================================

.param vdd=1.2

*==============================================================================
* Supplies
*==============================================================================

vvdd  VDD  0 {vdd}
vvddp VDDP 0 {vdd}
vvvss VVSS 0 0

*==============================================================================
* Wordlines and precharge through kit buffers, CLK stopped high
*==============================================================================

* The phase logic's enable latches are closed while CLK is high and have no
* defined DC state, so the buffers drive the levels that phase and the row
* driver give in the high phase of a read of row 15: PRE_N high (precharge
* off), RWL15 high, every other wordline low.
vhi hi_in 0 {vdd}
vlo lo_in 0 0

xbpre PRE_N hi_in VDD 0 sg13g2_buf_2
xbrwl RWL15 hi_in VDD 0 sg13g2_buf_2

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
* Drawn core, extracted in sign-off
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

* each sense output loaded by a kit buffer's input
xlso0 lso0 SO0 VDD 0 sg13g2_buf_2
xlso1 lso1 SO1 VDD 0 sg13g2_buf_2
xlso2 lso2 SO2 VDD 0 sg13g2_buf_2
xlso3 lso3 SO3 VDD 0 sg13g2_buf_2
xlso4 lso4 SO4 VDD 0 sg13g2_buf_2
xlso5 lso5 SO5 VDD 0 sg13g2_buf_2
xlso6 lso6 SO6 VDD 0 sg13g2_buf_2
xlso7 lso7 SO7 VDD 0 sg13g2_buf_2

*==============================================================================
* Sense trip probe on column 7
*==============================================================================

* 1e15 ohm while RBL7 holds, 10 mohm in the sweep that forces it
vprobe probe 0 0
rprobe probe RBL7 1e15

*==============================================================================
* Stored data and bench precharge
*==============================================================================

* Every column holds 1 in row 15 (RD off) and 0 in rows 0 to 14, whose RD
* devices conduct, so each RBL leaks through fifteen stacks with RA off.
* Bench switches set the data and hold the RBLs at VDDP. pattern_on at 3
* closes every switch, at 2 every one but RBL7's, at 1 the cells' alone, at
* 0 none. A gmin-stepped operating point drops nodesets, so the sweep opens
* the switches and each point starts from the last.
vpattern pattern_on 0 2
.model rbl7_switch sw(vt=2.5 vh=0 ron=1 roff=1e15)
.model rbl_switch  sw(vt=1.5 vh=0 ron=1 roff=1e15)
.model cell_switch sw(vt=0.5 vh=0 ron=1 roff=1e15)

sp7 RBL7 VDDP pattern_on 0 rbl7_switch
sp0 RBL0 VDDP pattern_on 0 rbl_switch
sp1 RBL1 VDDP pattern_on 0 rbl_switch
sp2 RBL2 VDDP pattern_on 0 rbl_switch
sp3 RBL3 VDDP pattern_on 0 rbl_switch
sp4 RBL4 VDDP pattern_on 0 rbl_switch
sp5 RBL5 VDDP pattern_on 0 rbl_switch
sp6 RBL6 VDDP pattern_on 0 rbl_switch

sr0c0 xarr.xr0c0.qb VDD pattern_on 0 cell_switch
sr0c1 xarr.xr0c1.qb VDD pattern_on 0 cell_switch
sr0c2 xarr.xr0c2.qb VDD pattern_on 0 cell_switch
sr0c3 xarr.xr0c3.qb VDD pattern_on 0 cell_switch
sr0c4 xarr.xr0c4.qb VDD pattern_on 0 cell_switch
sr0c5 xarr.xr0c5.qb VDD pattern_on 0 cell_switch
sr0c6 xarr.xr0c6.qb VDD pattern_on 0 cell_switch
sr0c7 xarr.xr0c7.qb VDD pattern_on 0 cell_switch
sr1c0 xarr.xr1c0.qb VDD pattern_on 0 cell_switch
sr1c1 xarr.xr1c1.qb VDD pattern_on 0 cell_switch
sr1c2 xarr.xr1c2.qb VDD pattern_on 0 cell_switch
sr1c3 xarr.xr1c3.qb VDD pattern_on 0 cell_switch
sr1c4 xarr.xr1c4.qb VDD pattern_on 0 cell_switch
sr1c5 xarr.xr1c5.qb VDD pattern_on 0 cell_switch
sr1c6 xarr.xr1c6.qb VDD pattern_on 0 cell_switch
sr1c7 xarr.xr1c7.qb VDD pattern_on 0 cell_switch
sr2c0 xarr.xr2c0.qb VDD pattern_on 0 cell_switch
sr2c1 xarr.xr2c1.qb VDD pattern_on 0 cell_switch
sr2c2 xarr.xr2c2.qb VDD pattern_on 0 cell_switch
sr2c3 xarr.xr2c3.qb VDD pattern_on 0 cell_switch
sr2c4 xarr.xr2c4.qb VDD pattern_on 0 cell_switch
sr2c5 xarr.xr2c5.qb VDD pattern_on 0 cell_switch
sr2c6 xarr.xr2c6.qb VDD pattern_on 0 cell_switch
sr2c7 xarr.xr2c7.qb VDD pattern_on 0 cell_switch
sr3c0 xarr.xr3c0.qb VDD pattern_on 0 cell_switch
sr3c1 xarr.xr3c1.qb VDD pattern_on 0 cell_switch
sr3c2 xarr.xr3c2.qb VDD pattern_on 0 cell_switch
sr3c3 xarr.xr3c3.qb VDD pattern_on 0 cell_switch
sr3c4 xarr.xr3c4.qb VDD pattern_on 0 cell_switch
sr3c5 xarr.xr3c5.qb VDD pattern_on 0 cell_switch
sr3c6 xarr.xr3c6.qb VDD pattern_on 0 cell_switch
sr3c7 xarr.xr3c7.qb VDD pattern_on 0 cell_switch
sr4c0 xarr.xr4c0.qb VDD pattern_on 0 cell_switch
sr4c1 xarr.xr4c1.qb VDD pattern_on 0 cell_switch
sr4c2 xarr.xr4c2.qb VDD pattern_on 0 cell_switch
sr4c3 xarr.xr4c3.qb VDD pattern_on 0 cell_switch
sr4c4 xarr.xr4c4.qb VDD pattern_on 0 cell_switch
sr4c5 xarr.xr4c5.qb VDD pattern_on 0 cell_switch
sr4c6 xarr.xr4c6.qb VDD pattern_on 0 cell_switch
sr4c7 xarr.xr4c7.qb VDD pattern_on 0 cell_switch
sr5c0 xarr.xr5c0.qb VDD pattern_on 0 cell_switch
sr5c1 xarr.xr5c1.qb VDD pattern_on 0 cell_switch
sr5c2 xarr.xr5c2.qb VDD pattern_on 0 cell_switch
sr5c3 xarr.xr5c3.qb VDD pattern_on 0 cell_switch
sr5c4 xarr.xr5c4.qb VDD pattern_on 0 cell_switch
sr5c5 xarr.xr5c5.qb VDD pattern_on 0 cell_switch
sr5c6 xarr.xr5c6.qb VDD pattern_on 0 cell_switch
sr5c7 xarr.xr5c7.qb VDD pattern_on 0 cell_switch
sr6c0 xarr.xr6c0.qb VDD pattern_on 0 cell_switch
sr6c1 xarr.xr6c1.qb VDD pattern_on 0 cell_switch
sr6c2 xarr.xr6c2.qb VDD pattern_on 0 cell_switch
sr6c3 xarr.xr6c3.qb VDD pattern_on 0 cell_switch
sr6c4 xarr.xr6c4.qb VDD pattern_on 0 cell_switch
sr6c5 xarr.xr6c5.qb VDD pattern_on 0 cell_switch
sr6c6 xarr.xr6c6.qb VDD pattern_on 0 cell_switch
sr6c7 xarr.xr6c7.qb VDD pattern_on 0 cell_switch
sr7c0 xarr.xr7c0.qb VDD pattern_on 0 cell_switch
sr7c1 xarr.xr7c1.qb VDD pattern_on 0 cell_switch
sr7c2 xarr.xr7c2.qb VDD pattern_on 0 cell_switch
sr7c3 xarr.xr7c3.qb VDD pattern_on 0 cell_switch
sr7c4 xarr.xr7c4.qb VDD pattern_on 0 cell_switch
sr7c5 xarr.xr7c5.qb VDD pattern_on 0 cell_switch
sr7c6 xarr.xr7c6.qb VDD pattern_on 0 cell_switch
sr7c7 xarr.xr7c7.qb VDD pattern_on 0 cell_switch
sr8c0 xarr.xr8c0.qb VDD pattern_on 0 cell_switch
sr8c1 xarr.xr8c1.qb VDD pattern_on 0 cell_switch
sr8c2 xarr.xr8c2.qb VDD pattern_on 0 cell_switch
sr8c3 xarr.xr8c3.qb VDD pattern_on 0 cell_switch
sr8c4 xarr.xr8c4.qb VDD pattern_on 0 cell_switch
sr8c5 xarr.xr8c5.qb VDD pattern_on 0 cell_switch
sr8c6 xarr.xr8c6.qb VDD pattern_on 0 cell_switch
sr8c7 xarr.xr8c7.qb VDD pattern_on 0 cell_switch
sr9c0 xarr.xr9c0.qb VDD pattern_on 0 cell_switch
sr9c1 xarr.xr9c1.qb VDD pattern_on 0 cell_switch
sr9c2 xarr.xr9c2.qb VDD pattern_on 0 cell_switch
sr9c3 xarr.xr9c3.qb VDD pattern_on 0 cell_switch
sr9c4 xarr.xr9c4.qb VDD pattern_on 0 cell_switch
sr9c5 xarr.xr9c5.qb VDD pattern_on 0 cell_switch
sr9c6 xarr.xr9c6.qb VDD pattern_on 0 cell_switch
sr9c7 xarr.xr9c7.qb VDD pattern_on 0 cell_switch
sr10c0 xarr.xr10c0.qb VDD pattern_on 0 cell_switch
sr10c1 xarr.xr10c1.qb VDD pattern_on 0 cell_switch
sr10c2 xarr.xr10c2.qb VDD pattern_on 0 cell_switch
sr10c3 xarr.xr10c3.qb VDD pattern_on 0 cell_switch
sr10c4 xarr.xr10c4.qb VDD pattern_on 0 cell_switch
sr10c5 xarr.xr10c5.qb VDD pattern_on 0 cell_switch
sr10c6 xarr.xr10c6.qb VDD pattern_on 0 cell_switch
sr10c7 xarr.xr10c7.qb VDD pattern_on 0 cell_switch
sr11c0 xarr.xr11c0.qb VDD pattern_on 0 cell_switch
sr11c1 xarr.xr11c1.qb VDD pattern_on 0 cell_switch
sr11c2 xarr.xr11c2.qb VDD pattern_on 0 cell_switch
sr11c3 xarr.xr11c3.qb VDD pattern_on 0 cell_switch
sr11c4 xarr.xr11c4.qb VDD pattern_on 0 cell_switch
sr11c5 xarr.xr11c5.qb VDD pattern_on 0 cell_switch
sr11c6 xarr.xr11c6.qb VDD pattern_on 0 cell_switch
sr11c7 xarr.xr11c7.qb VDD pattern_on 0 cell_switch
sr12c0 xarr.xr12c0.qb VDD pattern_on 0 cell_switch
sr12c1 xarr.xr12c1.qb VDD pattern_on 0 cell_switch
sr12c2 xarr.xr12c2.qb VDD pattern_on 0 cell_switch
sr12c3 xarr.xr12c3.qb VDD pattern_on 0 cell_switch
sr12c4 xarr.xr12c4.qb VDD pattern_on 0 cell_switch
sr12c5 xarr.xr12c5.qb VDD pattern_on 0 cell_switch
sr12c6 xarr.xr12c6.qb VDD pattern_on 0 cell_switch
sr12c7 xarr.xr12c7.qb VDD pattern_on 0 cell_switch
sr13c0 xarr.xr13c0.qb VDD pattern_on 0 cell_switch
sr13c1 xarr.xr13c1.qb VDD pattern_on 0 cell_switch
sr13c2 xarr.xr13c2.qb VDD pattern_on 0 cell_switch
sr13c3 xarr.xr13c3.qb VDD pattern_on 0 cell_switch
sr13c4 xarr.xr13c4.qb VDD pattern_on 0 cell_switch
sr13c5 xarr.xr13c5.qb VDD pattern_on 0 cell_switch
sr13c6 xarr.xr13c6.qb VDD pattern_on 0 cell_switch
sr13c7 xarr.xr13c7.qb VDD pattern_on 0 cell_switch
sr14c0 xarr.xr14c0.qb VDD pattern_on 0 cell_switch
sr14c1 xarr.xr14c1.qb VDD pattern_on 0 cell_switch
sr14c2 xarr.xr14c2.qb VDD pattern_on 0 cell_switch
sr14c3 xarr.xr14c3.qb VDD pattern_on 0 cell_switch
sr14c4 xarr.xr14c4.qb VDD pattern_on 0 cell_switch
sr14c5 xarr.xr14c5.qb VDD pattern_on 0 cell_switch
sr14c6 xarr.xr14c6.qb VDD pattern_on 0 cell_switch
sr14c7 xarr.xr14c7.qb VDD pattern_on 0 cell_switch
sr15c0 xarr.xr15c0.q VDD pattern_on 0 cell_switch
sr15c1 xarr.xr15c1.q VDD pattern_on 0 cell_switch
sr15c2 xarr.xr15c2.q VDD pattern_on 0 cell_switch
sr15c3 xarr.xr15c3.q VDD pattern_on 0 cell_switch
sr15c4 xarr.xr15c4.q VDD pattern_on 0 cell_switch
sr15c5 xarr.xr15c5.q VDD pattern_on 0 cell_switch
sr15c6 xarr.xr15c6.q VDD pattern_on 0 cell_switch
sr15c7 xarr.xr15c7.q VDD pattern_on 0 cell_switch

*==============================================================================
* Measures
*==============================================================================

.option klu

.control
* A failed operating point would otherwise fall back to a transient of 10 us,
* whose end is no DC point while RBL still drifts. A zero step deselects that
* fallback, so such a run ends with an error.
optran 1 1 1 0 10u 0

save v(VDD) v(RBL7) v(SO7)
save v(xarr.xr0c7.qb) v(xarr.xr1c7.qb) v(xarr.xr2c7.qb) v(xarr.xr3c7.qb)
save v(xarr.xr4c7.qb) v(xarr.xr5c7.qb) v(xarr.xr6c7.qb) v(xarr.xr7c7.qb)
save v(xarr.xr8c7.qb) v(xarr.xr9c7.qb) v(xarr.xr10c7.qb) v(xarr.xr11c7.qb)
save v(xarr.xr12c7.qb) v(xarr.xr13c7.qb) v(xarr.xr14c7.qb) v(xarr.xr15c7.q)
save v(xarr.xr0c7.q) v(xarr.xr1c7.q) v(xarr.xr2c7.q) v(xarr.xr3c7.q)
save v(xarr.xr4c7.q) v(xarr.xr5c7.q) v(xarr.xr6c7.q) v(xarr.xr7c7.q)
save v(xarr.xr8c7.q) v(xarr.xr9c7.q) v(xarr.xr10c7.q) v(xarr.xr11c7.q)
save v(xarr.xr12c7.q) v(xarr.xr13c7.q) v(xarr.xr14c7.q) v(xarr.xr15c7.qb)

* hold point
dc vpattern 3 0 -1
rusage all > rusage_hold.txt

let last = -1
let last = length(v(RBL7)) - 1
let vsup = v(VDD)[last]
let level = -1
let level = v(RBL7)[last]
let so_level = -1
let so_level = v(SO7)[last]

* column 7 data at the hold point: each high node within 0.1 V of VDD and
* each low one under 0.1 V
let high_min = -1e3
let low_max = 1e3
let high_min = v(xarr.xr0c7.qb)[last]
let low_max = v(xarr.xr0c7.q)[last]
let high_min = min(high_min, v(xarr.xr1c7.qb)[last])
let high_min = min(high_min, v(xarr.xr2c7.qb)[last])
let high_min = min(high_min, v(xarr.xr3c7.qb)[last])
let high_min = min(high_min, v(xarr.xr4c7.qb)[last])
let high_min = min(high_min, v(xarr.xr5c7.qb)[last])
let high_min = min(high_min, v(xarr.xr6c7.qb)[last])
let high_min = min(high_min, v(xarr.xr7c7.qb)[last])
let high_min = min(high_min, v(xarr.xr8c7.qb)[last])
let high_min = min(high_min, v(xarr.xr9c7.qb)[last])
let high_min = min(high_min, v(xarr.xr10c7.qb)[last])
let high_min = min(high_min, v(xarr.xr11c7.qb)[last])
let high_min = min(high_min, v(xarr.xr12c7.qb)[last])
let high_min = min(high_min, v(xarr.xr13c7.qb)[last])
let high_min = min(high_min, v(xarr.xr14c7.qb)[last])
let high_min = min(high_min, v(xarr.xr15c7.q)[last])
let low_max = max(low_max, v(xarr.xr1c7.q)[last])
let low_max = max(low_max, v(xarr.xr2c7.q)[last])
let low_max = max(low_max, v(xarr.xr3c7.q)[last])
let low_max = max(low_max, v(xarr.xr4c7.q)[last])
let low_max = max(low_max, v(xarr.xr5c7.q)[last])
let low_max = max(low_max, v(xarr.xr6c7.q)[last])
let low_max = max(low_max, v(xarr.xr7c7.q)[last])
let low_max = max(low_max, v(xarr.xr8c7.q)[last])
let low_max = max(low_max, v(xarr.xr9c7.q)[last])
let low_max = max(low_max, v(xarr.xr10c7.q)[last])
let low_max = max(low_max, v(xarr.xr11c7.q)[last])
let low_max = max(low_max, v(xarr.xr12c7.q)[last])
let low_max = max(low_max, v(xarr.xr13c7.q)[last])
let low_max = max(low_max, v(xarr.xr14c7.q)[last])
let low_max = max(low_max, v(xarr.xr15c7.qb)[last])
let stored = (high_min gt vsup - 0.1) and (low_max lt 0.1)

* Trip of column 7's sense inverter. The cells and the other RBLs stay held,
* since with the other RBLs free the sweep's first point found no operating
* point at ss 1.08 V 0 C.
alter vpattern dc=2
alter rprobe resistance=0.01
let sweep_lo = 0.45*vsup
let sweep_hi = 0.75*vsup
dc vprobe $&sweep_lo $&sweep_hi 5m
rusage all > rusage_trip.txt
let half = v(VDD)[0]/2
let trip = -1
meas dc trip find v(RBL7) when v(SO7)=$&half > /dev/null
setplot dc1
let trip = dc2.trip

echo "keeper: RBL7 $&level V, SO7 $&so_level V, trip $&trip V, data high >= $&high_min V, low <= $&low_max V"
if stored and (trip gt 0) and (level gt 0)
  let level_mv = level*1e3
  let trip_mv = trip*1e3
  let margin = (level - trip)*1e3
  echo "hold_level_mv = $&level_mv"
  echo "trip_mv = $&trip_mv"
  echo "hold_margin_mv = $&margin"
else
  echo "keeper: a measure or a check failed, so no figure is printed"
end
.endc

.end
