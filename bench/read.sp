* read.sp : read access and RBL margin of the critical column
*==============================================================================

.param vdd=1.2

*==============================================================================
* Supplies
*==============================================================================

* VDDP and VVSS come straight from the supply, with no header or footer
vvdd  VDD  0 {vdd}
vvddp VDDP 0 {vdd}
vvvss VVSS 0 0

*==============================================================================
* Inputs through kit buffers
*==============================================================================

* 100 MHz cycles: read 1 (CLK rises at 2 ns), write 0 (12 ns), read 0 (22 ns)
vclk clk_in 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
vwe  we_in  0 pwl(0 0 9n 0 9.1n {vdd} 19n {vdd} 19.1n 0)
vhi  hi_in  0 {vdd}
vlo  lo_in  0 0

xbclk    CLK     clk_in VDD 0 sg13g2_buf_2
xbwe     WE      we_in  VDD 0 sg13g2_buf_2
xbre     RE      hi_in  VDD 0 sg13g2_buf_2
xbacc    ACC_EN  hi_in  VDD 0 sg13g2_buf_2
xbpre    PRE_EN  hi_in  VDD 0 sg13g2_buf_2
xbhold   WL_HOLD lo_in  VDD 0 sg13g2_buf_2
xbiso    ISO_N   hi_in  VDD 0 sg13g2_buf_2
xbd      D       lo_in  VDD 0 sg13g2_buf_2
xbpa     PA      hi_in  VDD 0 sg13g2_buf_2
xbpb     PB      hi_in  VDD 0 sg13g2_buf_2

*==============================================================================
* Phase logic and the selected row
*==============================================================================

xphase CLK WE RE ACC_EN PRE_EN WCLK RCLK LAT PRE_N VDDP 0 phase
xrow   PA PB WCLK RCLK WL_HOLD WWL RWL VDDP 0 rowdriver

* Gate load of the parts left out, about 1.7 fF per um of gate: seven more
* columns on LAT, PRE_N and WCLK, fifteen more row drivers on WCLK and RCLK.
cglat  LAT   0 11f
cgpre  PRE_N 0 26f
cgwclk WCLK  0 62f
cgrclk RCLK  0 38f

* estimated wire load: 0.6 fF a column pitch, 0.4 fF a row pitch
cwlat  LAT   0 4.8f
cwpre  PRE_N 0 4.8f
cwwclk WCLK  0 11.2f
cwrclk RCLK  0 6.4f
cwwwl  WWL   0 4.8f
cwrwl  RWL   0 4.8f

*==============================================================================
* Critical column and the rest of the selected row
*==============================================================================

* selected cell, farthest row
xsel WWL RWL WBL WBLB RBL VDD VVSS 0 bitcell

* unselected cells, wordlines held low by their drivers
xu1  0 0 WBL WBLB RBL VDD VVSS 0 bitcell
xu2  0 0 WBL WBLB RBL VDD VVSS 0 bitcell
xu3  0 0 WBL WBLB RBL VDD VVSS 0 bitcell
xu4  0 0 WBL WBLB RBL VDD VVSS 0 bitcell
xu5  0 0 WBL WBLB RBL VDD VVSS 0 bitcell
xu6  0 0 WBL WBLB RBL VDD VVSS 0 bitcell
xu7  0 0 WBL WBLB RBL VDD VVSS 0 bitcell
xu8  0 0 WBL WBLB RBL VDD VVSS 0 bitcell
xu9  0 0 WBL WBLB RBL VDD VVSS 0 bitcell
xu10 0 0 WBL WBLB RBL VDD VVSS 0 bitcell
xu11 0 0 WBL WBLB RBL VDD VVSS 0 bitcell
xu12 0 0 WBL WBLB RBL VDD VVSS 0 bitcell
xu13 0 0 WBL WBLB RBL VDD VVSS 0 bitcell
xu14 0 0 WBL WBLB RBL VDD VVSS 0 bitcell
xu15 0 0 WBL WBLB RBL VDD VVSS 0 bitcell

* estimated wire load: bitlines over 16 row pitches
cwrbl  RBL  0 6.4f
cwwbl  WBL  0 6.4f
cwwblb WBLB 0 6.4f

* The other seven cells of the row load WWL and RWL. Their bitlines are held
* at VDDP, which keeps them out of the column's current.
xn1 WWL RWL VDDP VDDP VDDP VDD VVSS 0 bitcell
xn2 WWL RWL VDDP VDDP VDDP VDD VVSS 0 bitcell
xn3 WWL RWL VDDP VDDP VDDP VDD VVSS 0 bitcell
xn4 WWL RWL VDDP VDDP VDDP VDD VVSS 0 bitcell
xn5 WWL RWL VDDP VDDP VDDP VDD VVSS 0 bitcell
xn6 WWL RWL VDDP VDDP VDDP VDD VVSS 0 bitcell
xn7 WWL RWL VDDP VDDP VDDP VDD VVSS 0 bitcell

*==============================================================================
* Columns and output load
*==============================================================================

xwcol D WCLK PRE_N WBL WBLB VDDP 0 wcol
xsense RBL PRE_N SO VDDP 0 rsense
xrout  SO LAT ISO_N Q VDDP VDD 0 rout

xqload qload Q VDD 0 sg13g2_buf_2
cwq    Q     0 10f

*==============================================================================
* Sense trip probe
*==============================================================================

* The probe resistor is 1e15 ohm in the transient, so it does not load RBL.
* After the transient it drops to 10 mohm and the DC sweep forces RBL.
vprobe probe 0 0
rprobe probe RBL 1e15

*==============================================================================
* Stored data
*==============================================================================

* selected cell holds 1 (RD off), every unselected cell holds 0 (RD on)
.ic v(xsel.q)={vdd} v(xsel.qb)=0
.ic v(xu1.q)=0  v(xu1.qb)={vdd}  v(xu2.q)=0  v(xu2.qb)={vdd}
.ic v(xu3.q)=0  v(xu3.qb)={vdd}  v(xu4.q)=0  v(xu4.qb)={vdd}
.ic v(xu5.q)=0  v(xu5.qb)={vdd}  v(xu6.q)=0  v(xu6.qb)={vdd}
.ic v(xu7.q)=0  v(xu7.qb)={vdd}  v(xu8.q)=0  v(xu8.qb)={vdd}
.ic v(xu9.q)=0  v(xu9.qb)={vdd}  v(xu10.q)=0 v(xu10.qb)={vdd}
.ic v(xu11.q)=0 v(xu11.qb)={vdd} v(xu12.q)=0 v(xu12.qb)={vdd}
.ic v(xu13.q)=0 v(xu13.qb)={vdd} v(xu14.q)=0 v(xu14.qb)={vdd}
.ic v(xu15.q)=0 v(xu15.qb)={vdd}

*==============================================================================
* Measures
*==============================================================================

.control
save v(RWL) v(Q) v(LAT) v(RBL) v(SO) v(xsel.q) v(xu1.qb) v(xu15.qb) v(VDD)
tran 50p 28n

let vsup = v(VDD)[0]
let half = vsup/2
let t_rwl = -1
let t_qfall = -1
let t_sense1 = -1
let t_sense0 = -1
let v_rbl1 = -1
let v_rbl0 = -1
let q_read1 = -1
let q_cell = -1
let qb_first = -1
let qb_last = -1

* read 1, write 0, read 0
meas tran t_sense1 when v(LAT)=$&half fall=1 td=2n > /dev/null
meas tran t_rwl when v(RWL)=$&half rise=1 td=21n > /dev/null
meas tran t_qfall when v(Q)=$&half fall=1 td=21n > /dev/null
meas tran t_sense0 when v(LAT)=$&half fall=1 td=22n > /dev/null
meas tran v_rbl1 find v(RBL) at=$&t_sense1 > /dev/null
meas tran v_rbl0 find v(RBL) at=$&t_sense0 > /dev/null
meas tran q_read1 find v(Q) at=11n > /dev/null
meas tran q_cell find v(xsel.q) at=20n > /dev/null
meas tran qb_first find v(xu1.qb) at=27n > /dev/null
meas tran qb_last find v(xu15.qb) at=27n > /dev/null

* trip of this very sense inverter, mismatch included
alter rprobe resistance=0.01
let sweep_lo = 0.3*vsup
let sweep_hi = 0.9*vsup
dc vprobe $&sweep_lo $&sweep_hi 2m
let half = v(VDD)[0]/2
let trip = -1
meas dc trip find v(RBL) when v(SO)=$&half > /dev/null
setplot tran1
let trip = dc1.trip

echo "read: trip $&trip V, Q after read 1 $&q_read1 V, cell Q after write $&q_cell V"
let stored = (qb_first gt half) and (qb_last gt half)
let read1 = (q_read1 gt half) and (t_sense1 gt 0) and (v_rbl1 gt 0)
let read0 = (q_cell lt half) and (t_rwl gt 0) and (t_qfall gt t_rwl) and (t_sense0 gt t_qfall)
if stored and read1 and read0 and (trip gt 0)
  let t_access = (t_qfall - t_rwl)*1e9
  let margin1 = (v_rbl1 - trip)*1e3
  let margin0 = (trip - v_rbl0)*1e3
  let margin = min(margin1, margin0)
  echo "t_access_ns = $&t_access"
  echo "margin_read1_mv = $&margin1"
  echo "margin_read0_mv = $&margin0"
  echo "margin_mv = $&margin"
else
  echo "read: a measure or a check failed, so no figure is printed"
end
.endc

.end
