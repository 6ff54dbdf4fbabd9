* read_timing.sp : precharge release, RWL rise and sense instant of a read
*==============================================================================

.param vdd=1.2

*==============================================================================
* Supplies and inputs
*==============================================================================

vvdd  VDD  0 {vdd}
vvddp VDDP 0 {vdd}

* one read cycle, CLK rising at 2 ns
vclk clk_in 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vhi  hi_in  0 {vdd}
vlo  lo_in  0 0

xbclk  CLK     clk_in VDD 0 sg13g2_buf_2
xbwe   WE      lo_in  VDD 0 sg13g2_buf_2
xbre   RE      hi_in  VDD 0 sg13g2_buf_2
xbacc  ACC_EN  hi_in  VDD 0 sg13g2_buf_2
xbpre  PRE_EN  hi_in  VDD 0 sg13g2_buf_2
xbhold WL_HOLD lo_in  VDD 0 sg13g2_buf_2
xbiso  ISO_N   hi_in  VDD 0 sg13g2_buf_2
xbpa   PA      hi_in  VDD 0 sg13g2_buf_2
xbpb   PB      hi_in  VDD 0 sg13g2_buf_2

*==============================================================================
* Phase logic and the selected row
*==============================================================================

xphase CLK WE RE ACC_EN PRE_EN WCLK RCLK LAT PRE_N VDDP 0 phase
xrow   PA PB WCLK RCLK WL_HOLD WWL RWL VDDP 0 rowdriver

*==============================================================================
* Loads
*==============================================================================

* the selected row's eight cells and its drawn wire
xc0 WWL RWL VDDP VDDP VDDP VDD 0 0 bitcell
xc1 WWL RWL VDDP VDDP VDDP VDD 0 0 bitcell
xc2 WWL RWL VDDP VDDP VDDP VDD 0 0 bitcell
xc3 WWL RWL VDDP VDDP VDDP VDD 0 0 bitcell
xc4 WWL RWL VDDP VDDP VDDP VDD 0 0 bitcell
xc5 WWL RWL VDDP VDDP VDDP VDD 0 0 bitcell
xc6 WWL RWL VDDP VDDP VDDP VDD 0 0 bitcell
xc7 WWL RWL VDDP VDDP VDDP VDD 0 0 bitcell
cwrwl RWL   0 {c_rwl_wire}
cwwwl WWL   0 {c_wwl_wire}

* eight read senses and the write precharge gate on PRE_N, one write column
* on WPRE_N, and the drawn wire of PRE_N
xs0 sb0 PRE_N so0 VDDP 0 rsense
xs1 sb1 PRE_N so1 VDDP 0 rsense
xs2 sb2 PRE_N so2 VDDP 0 rsense
xs3 sb3 PRE_N so3 VDDP 0 rsense
xs4 sb4 PRE_N so4 VDDP 0 rsense
xs5 sb5 PRE_N so5 VDDP 0 rsense
xs6 sb6 PRE_N so6 VDDP 0 rsense
xs7 sb7 PRE_N so7 VDDP 0 rsense
xwpre PRE_N VDD WPRE_N VDD 0 wpre
xwcol lo_in WCLK WPRE_N wbl wblb VDDP VDD 0 wcol
cwpre_core PRE_N 0 {c_pre_wire}

* one output latch on LAT
xrout so7 LAT ISO_N Q VDDP VDD 0 rout
xqload qload Q VDD 0 sg13g2_buf_2
cwq    Q     0 10f

* the rest, as in the read bench: seven more write columns on WPRE_N and WCLK,
* seven more output latches on LAT, fifteen more row drivers on WCLK and RCLK,
* and the wires from the decoder to the columns
cglat  LAT    0 11f
cgwpre WPRE_N 0 14f
cgwclk WCLK   0 62f
cgrclk RCLK   0 38f
cwlat  LAT    0 4.8f
cwpre  PRE_N  0 4.8f
cwwpre WPRE_N 0 4.8f
cwwclk WCLK   0 11.2f
cwrclk RCLK   0 6.4f

.control
save v(CLK) v(PRE_N) v(RWL) v(LAT) v(VDD)
tran 5p 8n
rusage all > rusage_tran.txt
let half = v(VDD)[0]/2
let t_pre = -1
let t_rwl = -1
let t_lat = -1
meas tran t_pre when v(PRE_N)=$&half rise=1 td=2n > /dev/null
meas tran t_rwl when v(RWL)=$&half rise=1 td=2n > /dev/null
meas tran t_lat when v(LAT)=$&half fall=1 td=2n > /dev/null
if (t_pre gt 0) and (t_rwl gt t_pre) and (t_lat gt t_rwl)
  let pre_to_sense = (t_lat - t_pre)*1e9
  let rwl_to_sense = (t_lat - t_rwl)*1e9
  echo "pre_to_sense_ns = $&pre_to_sense"
  echo "rwl_to_sense_ns = $&rwl_to_sense"
else
  echo "read_timing: a measure failed"
end
.endc

.end
