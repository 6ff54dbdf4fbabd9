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

* The row drivers sit on the left-hand edge of the core, so column 7 is the
* farthest from them and row 15 the farthest from the read sense.
xphase CLK WE RE ACC_EN PRE_EN WCLK RCLK LAT PRE_N VDDP 0 phase
xrow   PA PB WCLK RCLK WL_HOLD WWL15 RWL15 VDDP 0 rowdriver

* Gate load of the parts left out, about 1.7 fF per um of gate: seven more
* write columns on WPRE_N and WCLK, seven more output latches on LAT, fifteen
* more row drivers on WCLK and RCLK. The read sense of every column is in the
* core.
cglat  LAT    0 11f
cgwpre WPRE_N 0 14f
cgwclk WCLK   0 62f
cgrclk RCLK   0 38f

* estimated wire load from the decoder to the columns: 0.6 fF a column pitch,
* 0.4 fF a row pitch
cwlat  LAT    0 4.8f
cwpre  PRE_N  0 4.8f
cwwpre WPRE_N 0 4.8f
cwwclk WCLK   0 11.2f
cwrclk RCLK   0 6.4f

* the other fifteen rows held low by kit buffers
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

* The other columns' write bitlines are held at VDDP, so their cells in the
* selected row are read but never written.
xarr
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ VDDP VDDP VDDP VDDP VDDP VDDP VDDP WBL
+ VDDP VDDP VDDP VDDP VDDP VDDP VDDP WBLB
+ RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL
+ SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO
+ PRE_N VDD VDDP VVSS 0 array_core

*==============================================================================
* Critical column's write and output
*==============================================================================

* the write precharge gate on VDD, with FOOT_ON high as in every state but
* RETAIN, and the critical column's write
xwpre PRE_N VDD WPRE_N VDD 0 wpre
xwcol D WCLK WPRE_N WBL WBLB VDDP VDD 0 wcol
xrout SO LAT ISO_N Q VDDP VDD 0 rout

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

* The selected cell (row 15, column 7) holds 1 (RD off). Every other cell holds
* 0, so the fifteen other stacks on RBL have RD on and leak through RA.
.ic v(xarr.xr0c0.q)=0 v(xarr.xr0c0.qb)={vdd} v(xarr.xr0c1.q)=0 v(xarr.xr0c1.qb)={vdd} v(xarr.xr0c2.q)=0 v(xarr.xr0c2.qb)={vdd} v(xarr.xr0c3.q)=0 v(xarr.xr0c3.qb)={vdd}
.ic v(xarr.xr0c4.q)=0 v(xarr.xr0c4.qb)={vdd} v(xarr.xr0c5.q)=0 v(xarr.xr0c5.qb)={vdd} v(xarr.xr0c6.q)=0 v(xarr.xr0c6.qb)={vdd} v(xarr.xr0c7.q)=0 v(xarr.xr0c7.qb)={vdd}
.ic v(xarr.xr1c0.q)=0 v(xarr.xr1c0.qb)={vdd} v(xarr.xr1c1.q)=0 v(xarr.xr1c1.qb)={vdd} v(xarr.xr1c2.q)=0 v(xarr.xr1c2.qb)={vdd} v(xarr.xr1c3.q)=0 v(xarr.xr1c3.qb)={vdd}
.ic v(xarr.xr1c4.q)=0 v(xarr.xr1c4.qb)={vdd} v(xarr.xr1c5.q)=0 v(xarr.xr1c5.qb)={vdd} v(xarr.xr1c6.q)=0 v(xarr.xr1c6.qb)={vdd} v(xarr.xr1c7.q)=0 v(xarr.xr1c7.qb)={vdd}
.ic v(xarr.xr2c0.q)=0 v(xarr.xr2c0.qb)={vdd} v(xarr.xr2c1.q)=0 v(xarr.xr2c1.qb)={vdd} v(xarr.xr2c2.q)=0 v(xarr.xr2c2.qb)={vdd} v(xarr.xr2c3.q)=0 v(xarr.xr2c3.qb)={vdd}
.ic v(xarr.xr2c4.q)=0 v(xarr.xr2c4.qb)={vdd} v(xarr.xr2c5.q)=0 v(xarr.xr2c5.qb)={vdd} v(xarr.xr2c6.q)=0 v(xarr.xr2c6.qb)={vdd} v(xarr.xr2c7.q)=0 v(xarr.xr2c7.qb)={vdd}
.ic v(xarr.xr3c0.q)=0 v(xarr.xr3c0.qb)={vdd} v(xarr.xr3c1.q)=0 v(xarr.xr3c1.qb)={vdd} v(xarr.xr3c2.q)=0 v(xarr.xr3c2.qb)={vdd} v(xarr.xr3c3.q)=0 v(xarr.xr3c3.qb)={vdd}
.ic v(xarr.xr3c4.q)=0 v(xarr.xr3c4.qb)={vdd} v(xarr.xr3c5.q)=0 v(xarr.xr3c5.qb)={vdd} v(xarr.xr3c6.q)=0 v(xarr.xr3c6.qb)={vdd} v(xarr.xr3c7.q)=0 v(xarr.xr3c7.qb)={vdd}
.ic v(xarr.xr4c0.q)=0 v(xarr.xr4c0.qb)={vdd} v(xarr.xr4c1.q)=0 v(xarr.xr4c1.qb)={vdd} v(xarr.xr4c2.q)=0 v(xarr.xr4c2.qb)={vdd} v(xarr.xr4c3.q)=0 v(xarr.xr4c3.qb)={vdd}
.ic v(xarr.xr4c4.q)=0 v(xarr.xr4c4.qb)={vdd} v(xarr.xr4c5.q)=0 v(xarr.xr4c5.qb)={vdd} v(xarr.xr4c6.q)=0 v(xarr.xr4c6.qb)={vdd} v(xarr.xr4c7.q)=0 v(xarr.xr4c7.qb)={vdd}
.ic v(xarr.xr5c0.q)=0 v(xarr.xr5c0.qb)={vdd} v(xarr.xr5c1.q)=0 v(xarr.xr5c1.qb)={vdd} v(xarr.xr5c2.q)=0 v(xarr.xr5c2.qb)={vdd} v(xarr.xr5c3.q)=0 v(xarr.xr5c3.qb)={vdd}
.ic v(xarr.xr5c4.q)=0 v(xarr.xr5c4.qb)={vdd} v(xarr.xr5c5.q)=0 v(xarr.xr5c5.qb)={vdd} v(xarr.xr5c6.q)=0 v(xarr.xr5c6.qb)={vdd} v(xarr.xr5c7.q)=0 v(xarr.xr5c7.qb)={vdd}
.ic v(xarr.xr6c0.q)=0 v(xarr.xr6c0.qb)={vdd} v(xarr.xr6c1.q)=0 v(xarr.xr6c1.qb)={vdd} v(xarr.xr6c2.q)=0 v(xarr.xr6c2.qb)={vdd} v(xarr.xr6c3.q)=0 v(xarr.xr6c3.qb)={vdd}
.ic v(xarr.xr6c4.q)=0 v(xarr.xr6c4.qb)={vdd} v(xarr.xr6c5.q)=0 v(xarr.xr6c5.qb)={vdd} v(xarr.xr6c6.q)=0 v(xarr.xr6c6.qb)={vdd} v(xarr.xr6c7.q)=0 v(xarr.xr6c7.qb)={vdd}
.ic v(xarr.xr7c0.q)=0 v(xarr.xr7c0.qb)={vdd} v(xarr.xr7c1.q)=0 v(xarr.xr7c1.qb)={vdd} v(xarr.xr7c2.q)=0 v(xarr.xr7c2.qb)={vdd} v(xarr.xr7c3.q)=0 v(xarr.xr7c3.qb)={vdd}
.ic v(xarr.xr7c4.q)=0 v(xarr.xr7c4.qb)={vdd} v(xarr.xr7c5.q)=0 v(xarr.xr7c5.qb)={vdd} v(xarr.xr7c6.q)=0 v(xarr.xr7c6.qb)={vdd} v(xarr.xr7c7.q)=0 v(xarr.xr7c7.qb)={vdd}
.ic v(xarr.xr8c0.q)=0 v(xarr.xr8c0.qb)={vdd} v(xarr.xr8c1.q)=0 v(xarr.xr8c1.qb)={vdd} v(xarr.xr8c2.q)=0 v(xarr.xr8c2.qb)={vdd} v(xarr.xr8c3.q)=0 v(xarr.xr8c3.qb)={vdd}
.ic v(xarr.xr8c4.q)=0 v(xarr.xr8c4.qb)={vdd} v(xarr.xr8c5.q)=0 v(xarr.xr8c5.qb)={vdd} v(xarr.xr8c6.q)=0 v(xarr.xr8c6.qb)={vdd} v(xarr.xr8c7.q)=0 v(xarr.xr8c7.qb)={vdd}
.ic v(xarr.xr9c0.q)=0 v(xarr.xr9c0.qb)={vdd} v(xarr.xr9c1.q)=0 v(xarr.xr9c1.qb)={vdd} v(xarr.xr9c2.q)=0 v(xarr.xr9c2.qb)={vdd} v(xarr.xr9c3.q)=0 v(xarr.xr9c3.qb)={vdd}
.ic v(xarr.xr9c4.q)=0 v(xarr.xr9c4.qb)={vdd} v(xarr.xr9c5.q)=0 v(xarr.xr9c5.qb)={vdd} v(xarr.xr9c6.q)=0 v(xarr.xr9c6.qb)={vdd} v(xarr.xr9c7.q)=0 v(xarr.xr9c7.qb)={vdd}
.ic v(xarr.xr10c0.q)=0 v(xarr.xr10c0.qb)={vdd} v(xarr.xr10c1.q)=0 v(xarr.xr10c1.qb)={vdd} v(xarr.xr10c2.q)=0 v(xarr.xr10c2.qb)={vdd} v(xarr.xr10c3.q)=0 v(xarr.xr10c3.qb)={vdd}
.ic v(xarr.xr10c4.q)=0 v(xarr.xr10c4.qb)={vdd} v(xarr.xr10c5.q)=0 v(xarr.xr10c5.qb)={vdd} v(xarr.xr10c6.q)=0 v(xarr.xr10c6.qb)={vdd} v(xarr.xr10c7.q)=0 v(xarr.xr10c7.qb)={vdd}
.ic v(xarr.xr11c0.q)=0 v(xarr.xr11c0.qb)={vdd} v(xarr.xr11c1.q)=0 v(xarr.xr11c1.qb)={vdd} v(xarr.xr11c2.q)=0 v(xarr.xr11c2.qb)={vdd} v(xarr.xr11c3.q)=0 v(xarr.xr11c3.qb)={vdd}
.ic v(xarr.xr11c4.q)=0 v(xarr.xr11c4.qb)={vdd} v(xarr.xr11c5.q)=0 v(xarr.xr11c5.qb)={vdd} v(xarr.xr11c6.q)=0 v(xarr.xr11c6.qb)={vdd} v(xarr.xr11c7.q)=0 v(xarr.xr11c7.qb)={vdd}
.ic v(xarr.xr12c0.q)=0 v(xarr.xr12c0.qb)={vdd} v(xarr.xr12c1.q)=0 v(xarr.xr12c1.qb)={vdd} v(xarr.xr12c2.q)=0 v(xarr.xr12c2.qb)={vdd} v(xarr.xr12c3.q)=0 v(xarr.xr12c3.qb)={vdd}
.ic v(xarr.xr12c4.q)=0 v(xarr.xr12c4.qb)={vdd} v(xarr.xr12c5.q)=0 v(xarr.xr12c5.qb)={vdd} v(xarr.xr12c6.q)=0 v(xarr.xr12c6.qb)={vdd} v(xarr.xr12c7.q)=0 v(xarr.xr12c7.qb)={vdd}
.ic v(xarr.xr13c0.q)=0 v(xarr.xr13c0.qb)={vdd} v(xarr.xr13c1.q)=0 v(xarr.xr13c1.qb)={vdd} v(xarr.xr13c2.q)=0 v(xarr.xr13c2.qb)={vdd} v(xarr.xr13c3.q)=0 v(xarr.xr13c3.qb)={vdd}
.ic v(xarr.xr13c4.q)=0 v(xarr.xr13c4.qb)={vdd} v(xarr.xr13c5.q)=0 v(xarr.xr13c5.qb)={vdd} v(xarr.xr13c6.q)=0 v(xarr.xr13c6.qb)={vdd} v(xarr.xr13c7.q)=0 v(xarr.xr13c7.qb)={vdd}
.ic v(xarr.xr14c0.q)=0 v(xarr.xr14c0.qb)={vdd} v(xarr.xr14c1.q)=0 v(xarr.xr14c1.qb)={vdd} v(xarr.xr14c2.q)=0 v(xarr.xr14c2.qb)={vdd} v(xarr.xr14c3.q)=0 v(xarr.xr14c3.qb)={vdd}
.ic v(xarr.xr14c4.q)=0 v(xarr.xr14c4.qb)={vdd} v(xarr.xr14c5.q)=0 v(xarr.xr14c5.qb)={vdd} v(xarr.xr14c6.q)=0 v(xarr.xr14c6.qb)={vdd} v(xarr.xr14c7.q)=0 v(xarr.xr14c7.qb)={vdd}
.ic v(xarr.xr15c0.q)=0 v(xarr.xr15c0.qb)={vdd} v(xarr.xr15c1.q)=0 v(xarr.xr15c1.qb)={vdd} v(xarr.xr15c2.q)=0 v(xarr.xr15c2.qb)={vdd} v(xarr.xr15c3.q)=0 v(xarr.xr15c3.qb)={vdd}
.ic v(xarr.xr15c4.q)=0 v(xarr.xr15c4.qb)={vdd} v(xarr.xr15c5.q)=0 v(xarr.xr15c5.qb)={vdd} v(xarr.xr15c6.q)=0 v(xarr.xr15c6.qb)={vdd} v(xarr.xr15c7.q)={vdd} v(xarr.xr15c7.qb)=0

*==============================================================================
* Measures
*==============================================================================

* KLU runs the extracted core about ten times faster than the default solver,
* but its operating point fails with the whole core at full supply. The run
* starts from the stored data (uic) and settles before CLK rises at 2 ns. The
* sign-off's reltol of 1e-4 stays, since the margin is judged here.
* The trapezoidal rule takes about a quarter fewer steps than gear at the same
* tolerances, and a 1 ns step limit (in place of the 50 ps that the print
* step set) lets the step grow between edges. Together they cut the
* transient's iterations by a third (4373 to 2885 at ss 1.08 V 0 C) and moved
* the access time by 2 ps and the margin by 0.07 mV, against 4.6 ps and
* 0.04 mV between the figures at reltol 1e-4 and 1e-5 (1.0524 and 1.0478 ns,
* 473.59 and 473.55 mV).
.option klu method=trap

.control
save v(RWL15) v(Q) v(LAT) v(RBL) v(SO) v(xarr.xr15c7.q) v(xarr.xr0c7.qb) v(xarr.xr14c7.qb) v(VDD)
tran 50p 28n 0 1n uic
rusage all > rusage_tran.txt
wrdata read_wave.txt v(RWL15) v(LAT) v(RBL) v(Q)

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
meas tran t_rwl when v(RWL15)=$&half rise=1 td=21n > /dev/null
meas tran t_qfall when v(Q)=$&half fall=1 td=21n > /dev/null
meas tran t_sense0 when v(LAT)=$&half fall=1 td=22n > /dev/null
meas tran v_rbl1 find v(RBL) at=$&t_sense1 > /dev/null
meas tran v_rbl0 find v(RBL) at=$&t_sense0 > /dev/null
meas tran q_read1 find v(Q) at=11n > /dev/null
meas tran q_cell find v(xarr.xr15c7.q) at=20n > /dev/null
meas tran qb_first find v(xarr.xr0c7.qb) at=27n > /dev/null
meas tran qb_last find v(xarr.xr14c7.qb) at=27n > /dev/null

* trip of this very sense inverter, mismatch included
* The sweep's first point costs about 330 iterations (dynamic gmin stepping;
* true gmin and source stepping took more), and each later one about 2.7. A
* 5 mV step in place of 2 mV moved the interpolated trip by only 0.03 mV
* (605.888 against 605.862 mV at ss 1.08 V 0 C), as the output crosses half
* the supply steeply. The sweep spans 0.45 to 0.75 VDD in place of 0.3 to
* 0.9: the trip lies at 0.56 VDD at ss, 0.59 at tt and 0.62 at ff, and
* mismatch moves it by about 10 mV (ff, 50 samples), so it stays over 0.1 VDD
* inside; outside, no figure is printed. The sweep takes about 510 iterations
* in place of 1080.
alter rprobe resistance=0.01
let sweep_lo = 0.45*vsup
let sweep_hi = 0.75*vsup
dc vprobe $&sweep_lo $&sweep_hi 5m
rusage all > rusage_trip.txt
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
