* macro.sp : whole davret macro, pattern written and read through two sleeps
*==============================================================================

.param vdd=1.2

.include ../spice/davret.spice
.include macro_stimulus.spice

*==============================================================================
* Supplies
*==============================================================================

* The macro and the bench's own buffers ramp up together from 0 V.
vvdd  vdd  0 pwl(0 0 10n {vdd})
vvddb vddb 0 pwl(0 0 10n {vdd})

*==============================================================================
* Macro
*==============================================================================

xdut clk a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 we re
+ q0 q1 q2 q3 q4 q5 q6 q7 sleep rst_n ready vdd 0 davret

*==============================================================================
* Pin drivers and loads
*==============================================================================

xbclk clk clk_src vddb 0 sg13g2_buf_2
xbwe we we_src vddb 0 sg13g2_buf_2
xbre re re_src vddb 0 sg13g2_buf_2
xbsleep sleep sleep_src vddb 0 sg13g2_buf_2
xbrst rst_n rst_n_src vddb 0 sg13g2_buf_2
xba0 a0 a0_src vddb 0 sg13g2_buf_2
xba1 a1 a1_src vddb 0 sg13g2_buf_2
xba2 a2 a2_src vddb 0 sg13g2_buf_2
xba3 a3 a3_src vddb 0 sg13g2_buf_2
xbd0 d0 d0_src vddb 0 sg13g2_buf_2
xbd1 d1 d1_src vddb 0 sg13g2_buf_2
xbd2 d2 d2_src vddb 0 sg13g2_buf_2
xbd3 d3 d3_src vddb 0 sg13g2_buf_2
xbd4 d4 d4_src vddb 0 sg13g2_buf_2
xbd5 d5 d5_src vddb 0 sg13g2_buf_2
xbd6 d6 d6_src vddb 0 sg13g2_buf_2
xbd7 d7 d7_src vddb 0 sg13g2_buf_2

xlq0 ql0 q0 vddb 0 sg13g2_buf_2
cq0 q0 0 10f
xlq1 ql1 q1 vddb 0 sg13g2_buf_2
cq1 q1 0 10f
xlq2 ql2 q2 vddb 0 sg13g2_buf_2
cq2 q2 0 10f
xlq3 ql3 q3 vddb 0 sg13g2_buf_2
cq3 q3 0 10f
xlq4 ql4 q4 vddb 0 sg13g2_buf_2
cq4 q4 0 10f
xlq5 ql5 q5 vddb 0 sg13g2_buf_2
cq5 q5 0 10f
xlq6 ql6 q6 vddb 0 sg13g2_buf_2
cq6 q6 0 10f
xlq7 ql7 q7 vddb 0 sg13g2_buf_2
cq7 q7 0 10f
xlready lready ready vddb 0 sg13g2_buf_2
cready ready 0 10f

*==============================================================================
* Run
*==============================================================================

* The whole macro at the sign-off's reltol of 1e-4 runs 1.5 s a nanosecond.
* This bench judges logic levels only, so it runs at ngspice's default
* reltol with KLU, which is 2.5 times faster.
.option reltol=1e-3 klu

* Breakpoints at every source edge bound the step in active cycles. In sleep
* the step is held to 0.3 us: at fs the phase logic's delay chain flips as
* VDDP collapses, about 20 us into the long sleep, and 1 us steps stop the run
* there with "timestep too small".
.tran 0.1n {t_stop} 0 0.3u

.control
save v(clk) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.xcore.foot_on) v(xdut.xcore.vvss) v(xdut.xcore.vddp)
run
wrdata macro.dat v(clk) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.xcore.foot_on) v(xdut.xcore.vvss) v(xdut.xcore.vddp)
.endc

.end
