* bank_read.sp : read of tile 3 beside the other three tiles
*==============================================================================

.param vdd=1.2
.include ../spice/bank_columns.spice
.include bank_read_ic.spice

*==============================================================================
* Supplies
*==============================================================================

* VDDP and VVSS come straight from the supply, with no header or footer. The
* VDD rail is named supply: a top-level node named VDD lost its connection to
* bank_columns once signoff's parameter lines followed the netlist.
vvdd  supply 0 {vdd}
vvddp VDDP   0 {vdd}
vvvss VVSS   0 0

*==============================================================================
* Inputs through kit buffers
*==============================================================================

* 100 MHz cycles: read 1 (CLK rises at 2 ns), write 0 (12 ns), read 0 (22 ns)
vclk clk_in 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vwe  we_in  0 pwl(0 0 9n 0 9.1n {vdd} 19n {vdd} 19.1n 0)
vhi  hi_in  0 {vdd}
vlo  lo_in  0 0

xbclk    CLK      clk_in supply 0 sg13g2_buf_2
xbwe     WE       we_in  supply 0 sg13g2_buf_2
xbre     RE       hi_in  supply 0 sg13g2_buf_2
xbacc    ACC_EN   hi_in  supply 0 sg13g2_buf_2
xbpre    PRE_EN   hi_in  supply 0 sg13g2_buf_2
xbhold   WL_HOLD  lo_in  supply 0 sg13g2_buf_2
xbiso    ISO_N    hi_in  supply 0 sg13g2_buf_2
xbfoot   FOOT_ON  hi_in  supply 0 sg13g2_buf_2
xbd      D        lo_in  supply 0 sg13g2_buf_2
xbpa     PA       hi_in  supply 0 sg13g2_buf_2
xbpb     PB       hi_in  supply 0 sg13g2_buf_2
xbts3    TSEL3    hi_in  supply 0 sg13g2_buf_2
xbts     TSEL_LO  lo_in  supply 0 sg13g2_buf_2

* every other local wordline held low, one buffer a tile
xbwl0   WL_LO0   lo_in  supply 0 sg13g2_buf_2
xbwl1   WL_LO1   lo_in  supply 0 sg13g2_buf_2
xbwl2   WL_LO2   lo_in  supply 0 sg13g2_buf_2
xbwl3   WL_LO3   lo_in  supply 0 sg13g2_buf_2

*==============================================================================
* Phase logic, latch clocks and the selected row
*==============================================================================

xphase CLK WE RE ACC_EN PRE_EN WCLK RCLK LAT PRE_N VDDP 0 phase
xinclk CLK WCLK RCLK INLAT INLAT_N VDDP 0 inclock
xrow   PA PB WCLK RCLK WL_HOLD GWWL15 GRWL15 VDDP 0 rowdriver
xlwd   GWWL15 GRWL15 TSEL3 WL_HOLD T3_WWL15 T3_RWL15 VDDP 0 lwdrv

* Gate load of the parts left out, about 1.7 fF per um of gate: fifteen more
* row drivers on WCLK and RCLK, three more local drivers on GWWL15 and GRWL15,
* fifteen more on TSEL3, and eight address latches on INLAT and INLAT_N.
cgwclk  WCLK    0 38f
cgrclk  RCLK    0 38f
cggwwl  GWWL15  0 7f
cggrwl  GRWL15  0 7f
cgtsel3 TSEL3   0 72f
cginl   INLAT   0 6f
cginln  INLAT_N 0 10f

* Estimated wire load at 0.2 fF/um: the decoder's own lines (as in decoder),
* the global selects across four tiles and their driver columns (221.2 um),
* TSEL3 to its column and up the rows (198.1 um), and PRE_N along the foot of
* the four tiles to their read sense (221.2 um) beside the decoder's 5 fF.
cwwclk  WCLK    0 13f
cwrclk  RCLK    0 8f
cwlat   LAT     0 5f
cwpre   PRE_N   0 49.2f
cwgwwl  GWWL15  0 44.2f
cwgrwl  GRWL15  0 44.2f
cwtsel3 TSEL3   0 39.6f

*==============================================================================
* Four drawn tiles, extracted in sign-off
*==============================================================================

xt0
+ WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0
+ WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0 WL_LO0
+ T0_WBL0 T0_WBL1 T0_WBL2 T0_WBL3 T0_WBL4 T0_WBL5 T0_WBL6 T0_WBL7
+ T0_WBLB0 T0_WBLB1 T0_WBLB2 T0_WBLB3 T0_WBLB4 T0_WBLB5 T0_WBLB6 T0_WBLB7
+ T0_RBL0 T0_RBL1 T0_RBL2 T0_RBL3 T0_RBL4 T0_RBL5 T0_RBL6 T0_RBL7
+ T0_SO0 T0_SO1 T0_SO2 T0_SO3 T0_SO4 T0_SO5 T0_SO6 T0_SO7
+ PRE_N supply VDDP VVSS 0 array_core

xt1
+ WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1
+ WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1 WL_LO1
+ T1_WBL0 T1_WBL1 T1_WBL2 T1_WBL3 T1_WBL4 T1_WBL5 T1_WBL6 T1_WBL7
+ T1_WBLB0 T1_WBLB1 T1_WBLB2 T1_WBLB3 T1_WBLB4 T1_WBLB5 T1_WBLB6 T1_WBLB7
+ T1_RBL0 T1_RBL1 T1_RBL2 T1_RBL3 T1_RBL4 T1_RBL5 T1_RBL6 T1_RBL7
+ T1_SO0 T1_SO1 T1_SO2 T1_SO3 T1_SO4 T1_SO5 T1_SO6 T1_SO7
+ PRE_N supply VDDP VVSS 0 array_core

xt2
+ WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2
+ WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2 WL_LO2
+ T2_WBL0 T2_WBL1 T2_WBL2 T2_WBL3 T2_WBL4 T2_WBL5 T2_WBL6 T2_WBL7
+ T2_WBLB0 T2_WBLB1 T2_WBLB2 T2_WBLB3 T2_WBLB4 T2_WBLB5 T2_WBLB6 T2_WBLB7
+ T2_RBL0 T2_RBL1 T2_RBL2 T2_RBL3 T2_RBL4 T2_RBL5 T2_RBL6 T2_RBL7
+ T2_SO0 T2_SO1 T2_SO2 T2_SO3 T2_SO4 T2_SO5 T2_SO6 T2_SO7
+ PRE_N supply VDDP VVSS 0 array_core

xt3
+ WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 T3_WWL15
+ WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 WL_LO3 T3_RWL15
+ T3_WBL0 T3_WBL1 T3_WBL2 T3_WBL3 T3_WBL4 T3_WBL5 T3_WBL6 T3_WBL7
+ T3_WBLB0 T3_WBLB1 T3_WBLB2 T3_WBLB3 T3_WBLB4 T3_WBLB5 T3_WBLB6 T3_WBLB7
+ T3_RBL0 T3_RBL1 T3_RBL2 T3_RBL3 T3_RBL4 T3_RBL5 T3_RBL6 T3_RBL7
+ T3_SO0 T3_SO1 T3_SO2 T3_SO3 T3_SO4 T3_SO5 T3_SO6 T3_SO7
+ PRE_N supply VDDP VVSS 0 array_core

*==============================================================================
* Column block
*==============================================================================

xcols
+ D D D D D D D D
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
+ TSEL_LO TSEL_LO TSEL_LO TSEL3
+ WCLK PRE_N LAT ISO_N FOOT_ON INLAT INLAT_N
+ T0_WBL0 T0_WBL1 T0_WBL2 T0_WBL3 T0_WBL4 T0_WBL5 T0_WBL6 T0_WBL7
+ T0_WBLB0 T0_WBLB1 T0_WBLB2 T0_WBLB3 T0_WBLB4 T0_WBLB5 T0_WBLB6 T0_WBLB7
+ T0_SO0 T0_SO1 T0_SO2 T0_SO3 T0_SO4 T0_SO5 T0_SO6 T0_SO7
+ T1_WBL0 T1_WBL1 T1_WBL2 T1_WBL3 T1_WBL4 T1_WBL5 T1_WBL6 T1_WBL7
+ T1_WBLB0 T1_WBLB1 T1_WBLB2 T1_WBLB3 T1_WBLB4 T1_WBLB5 T1_WBLB6 T1_WBLB7
+ T1_SO0 T1_SO1 T1_SO2 T1_SO3 T1_SO4 T1_SO5 T1_SO6 T1_SO7
+ T2_WBL0 T2_WBL1 T2_WBL2 T2_WBL3 T2_WBL4 T2_WBL5 T2_WBL6 T2_WBL7
+ T2_WBLB0 T2_WBLB1 T2_WBLB2 T2_WBLB3 T2_WBLB4 T2_WBLB5 T2_WBLB6 T2_WBLB7
+ T2_SO0 T2_SO1 T2_SO2 T2_SO3 T2_SO4 T2_SO5 T2_SO6 T2_SO7
+ T3_WBL0 T3_WBL1 T3_WBL2 T3_WBL3 T3_WBL4 T3_WBL5 T3_WBL6 T3_WBL7
+ T3_WBLB0 T3_WBLB1 T3_WBLB2 T3_WBLB3 T3_WBLB4 T3_WBLB5 T3_WBLB6 T3_WBLB7
+ T3_SO0 T3_SO1 T3_SO2 T3_SO3 T3_SO4 T3_SO5 T3_SO6 T3_SO7
+ VDDP supply 0 bank_columns

xqload qload Q7 supply 0 sg13g2_buf_2
cwq    Q7    0 10f

*==============================================================================
* Measures
*==============================================================================

* As in the read bench of davret: KLU, a start from the stored data (uic) and
* the trapezoidal rule with a 1 ns step limit.
.option klu method=trap

.control
save v(supply) v(T3_RWL15) v(T3_WWL15) v(Q7) v(LAT) v(xcols.so7) v(T3_SO7) v(T3_RBL7)
+ v(xcols.wpre_n3) v(xcols.twclk3) v(PRE_N)
+ v(xt3.xr15c7.q) v(xt3.xr15c7.qb) v(xt3.xr0c7.qb) v(xt3.xr14c7.qb)
+ v(T0_SO7) v(T1_SO7) v(T2_SO7) v(T0_RBL7) v(T1_RBL7) v(T2_RBL7)
+ v(T0_WBL7) v(T1_WBL7) v(T2_WBL7) v(T0_WBLB7) v(T1_WBLB7) v(T2_WBLB7)
+ v(xt0.xr15c7.q) v(xt1.xr15c7.q) v(xt2.xr15c7.q)
tran 50p 28n 0 1n uic
rusage all > rusage_tran.txt
wrdata bank_read_wave.txt v(PRE_N) v(T0_RBL7) v(T0_SO7) v(T3_RBL7) v(T3_SO7) v(xcols.so7) v(Q7) v(LAT)

let vsup = v(supply)[0]
let half = vsup/2
let high = 0.9*vsup
let failed = 0

* read 1, write 0, read 0
let t_sense1 = -1
let t_sense0 = -1
let t_rwl = -1
let t_qfall = -1
let t_mux = -1
let q_read1 = -1
meas tran t_sense1 when v(LAT)=$&half fall=1 td=2n > /dev/null
meas tran t_sense0 when v(LAT)=$&half fall=1 td=22n > /dev/null
meas tran t_rwl when v(T3_RWL15)=$&half rise=1 td=21n > /dev/null
meas tran t_qfall when v(Q7)=$&half fall=1 td=21n > /dev/null
meas tran t_mux when v(xcols.so7)=$&half rise=1 td=21n > /dev/null
meas tran q_read1 find v(Q7) at=11n > /dev/null
if (t_sense1 lt 0) or (q_read1 lt half)
  let failed = failed + 1
end
if (t_rwl lt 0) or (t_qfall lt t_rwl) or (t_mux lt t_rwl) or (t_sense0 lt t_qfall)
  let failed = failed + 1
end

* write of row 15 in tile 3, bit 7 from 1 to 0
let t_wwl_up = -1
let t_wwl_down = -1
let t_flip = -1
let qb_cell = -1
meas tran t_wwl_up when v(T3_WWL15)=$&half rise=1 td=11n > /dev/null
meas tran t_wwl_down when v(T3_WWL15)=$&half fall=1 td=11n > /dev/null
meas tran t_flip when v(xt3.xr15c7.q)=$&half fall=1 td=11n > /dev/null
meas tran qb_cell find v(xt3.xr15c7.qb) at=20n > /dev/null
if (t_wwl_up lt 0) or (t_flip lt t_wwl_up) or (t_wwl_down lt t_flip) or (qb_cell lt high)
  let failed = failed + 1
end

* Tile 3's write precharge against its wordlines and write clock, each gap
* from 90% of WPRE_N to 10% of the line, as in the decoder bench of davret
let low = 0.1*vsup
let end_rwl0 = -1
let end_rwl2 = -1
let end_wwl = -1
let end_twclk = -1
let start_rwl0 = -1
let start_wwl = -1
let start_twclk = -1
meas tran end_rwl0 trig v(xcols.wpre_n3) val=$&high rise=1 td=1.5n targ v(T3_RWL15) val=$&low rise=1 td=1.5n > /dev/null
meas tran end_wwl trig v(xcols.wpre_n3) val=$&high rise=1 td=11.5n targ v(T3_WWL15) val=$&low rise=1 td=11.5n > /dev/null
meas tran end_twclk trig v(xcols.wpre_n3) val=$&high rise=1 td=11.5n targ v(xcols.twclk3) val=$&low rise=1 td=11.5n > /dev/null
meas tran end_rwl2 trig v(xcols.wpre_n3) val=$&high rise=1 td=21.5n targ v(T3_RWL15) val=$&low rise=1 td=21.5n > /dev/null
meas tran start_rwl0 trig v(T3_RWL15) val=$&low fall=1 td=6n targ v(xcols.wpre_n3) val=$&high fall=1 td=6n > /dev/null
meas tran start_wwl trig v(T3_WWL15) val=$&low fall=1 td=16n targ v(xcols.wpre_n3) val=$&high fall=1 td=16n > /dev/null
meas tran start_twclk trig v(xcols.twclk3) val=$&low fall=1 td=16n targ v(xcols.wpre_n3) val=$&high fall=1 td=16n > /dev/null
let gap_end = min(min(end_rwl0, end_rwl2), end_wwl)
let gap_start = min(start_rwl0, start_wwl)
if (gap_end le 0) or (gap_start le 0) or (end_twclk le 0) or (start_twclk le 0)
  let failed = failed + 1
end

* the other rows of tile 3 keep their 0
let qb_first = -1
let qb_last = -1
meas tran qb_first find v(xt3.xr0c7.qb) at=27n > /dev/null
meas tran qb_last find v(xt3.xr14c7.qb) at=27n > /dev/null
if (qb_first lt half) or (qb_last lt half)
  let failed = failed + 1
end

* Unselected tiles, once the first precharge (over by 2.7 ns) has charged them from
* the start at 0 V: read bitlines and write bitlines stay precharged, sense
* outputs low, and the cell of row 15 keeps its 1 through the write.
let unselected = 0
let so_max = 10
let rbl_min = -1
let wbl_min = -1
let wblb_min = -1
let q_kept = -1
meas tran so_max max v(T0_SO7) from=9n to=28n > /dev/null
meas tran rbl_min min v(T0_RBL7) from=9n to=28n > /dev/null
meas tran wbl_min min v(T0_WBL7) from=9n to=28n > /dev/null
meas tran wblb_min min v(T0_WBLB7) from=9n to=28n > /dev/null
meas tran q_kept find v(xt0.xr15c7.q) at=27n > /dev/null
if (so_max gt half) or (rbl_min lt high) or (wbl_min lt high) or (wblb_min lt high) or (q_kept lt high)
  let unselected = unselected + 1
  echo "bank_read: tile 0 SO $&so_max V, RBL $&rbl_min V, WBL $&wbl_min V, WBLB $&wblb_min V, Q $&q_kept V"
end

let so_max = 10
let rbl_min = -1
let wbl_min = -1
let wblb_min = -1
let q_kept = -1
meas tran so_max max v(T1_SO7) from=9n to=28n > /dev/null
meas tran rbl_min min v(T1_RBL7) from=9n to=28n > /dev/null
meas tran wbl_min min v(T1_WBL7) from=9n to=28n > /dev/null
meas tran wblb_min min v(T1_WBLB7) from=9n to=28n > /dev/null
meas tran q_kept find v(xt1.xr15c7.q) at=27n > /dev/null
if (so_max gt half) or (rbl_min lt high) or (wbl_min lt high) or (wblb_min lt high) or (q_kept lt high)
  let unselected = unselected + 1
  echo "bank_read: tile 1 SO $&so_max V, RBL $&rbl_min V, WBL $&wbl_min V, WBLB $&wblb_min V, Q $&q_kept V"
end

let so_max = 10
let rbl_min = -1
let wbl_min = -1
let wblb_min = -1
let q_kept = -1
meas tran so_max max v(T2_SO7) from=9n to=28n > /dev/null
meas tran rbl_min min v(T2_RBL7) from=9n to=28n > /dev/null
meas tran wbl_min min v(T2_WBL7) from=9n to=28n > /dev/null
meas tran wblb_min min v(T2_WBLB7) from=9n to=28n > /dev/null
meas tran q_kept find v(xt2.xr15c7.q) at=27n > /dev/null
if (so_max gt half) or (rbl_min lt high) or (wbl_min lt high) or (wblb_min lt high) or (q_kept lt high)
  let unselected = unselected + 1
  echo "bank_read: tile 2 SO $&so_max V, RBL $&rbl_min V, WBL $&wbl_min V, WBLB $&wblb_min V, Q $&q_kept V"
end

if (failed eq 0) and (unselected eq 0)
  let t_access = (t_qfall - t_rwl)*1e9
  let t_lat_margin = (t_sense0 - t_mux)*1e9
  let t_write = (t_flip - t_wwl_up)*1e9
  let t_wwl_pulse = (t_wwl_down - t_wwl_up)*1e9
  let write_margin = t_wwl_pulse - t_write
  echo "t_access_ns = $&t_access"
  echo "t_lat_margin_ns = $&t_lat_margin"
  echo "t_write_ns = $&t_write"
  echo "t_wwl_pulse_ns = $&t_wwl_pulse"
  echo "write_margin_ns = $&write_margin"
  let t_wpre_nonoverlap_rise = gap_end*1e9
  let t_wpre_end_before_twclk = end_twclk*1e9
  let t_wpre_nonoverlap_fall = gap_start*1e9
  let t_twclk_fall_before_wpre = start_twclk*1e9
  echo "t_wpre_nonoverlap_rise_ns = $&t_wpre_nonoverlap_rise"
  echo "t_wpre_end_before_twclk_ns = $&t_wpre_end_before_twclk"
  echo "t_wpre_nonoverlap_fall_ns = $&t_wpre_nonoverlap_fall"
  echo "t_twclk_fall_before_wpre_ns = $&t_twclk_fall_before_wpre"
else
  echo "bank_read: $&failed checks of tile 3 and $&unselected unselected tiles failed, so no figure is printed"
end
.endc

.end
