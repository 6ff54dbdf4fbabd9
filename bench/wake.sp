* wake.sp : davret wake from the DC retention point, then every word read
*==============================================================================

.param vdd=1.2

.include ../spice/davret.spice
.include pattern_force.spice
.include wake_stimulus.spice

*==============================================================================
* Supplies
*==============================================================================

vvdd  vdd  0 {vdd}
vvddb vddb 0 {vdd}

*==============================================================================
* Macro core
*==============================================================================

xdut clk a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 we re q0 q1 q2 q3 q4 q5 q6 q7
+ acc_en_i pre_en_i iso_n_i foot_on_i ready_i ready vdd 0 davret_core

* The run starts in RETAIN at its DC point: the operating point solves VDDP,
* VVSS and the bitlines where their leakages settle, with the pattern held by
* the bench switches, which open at 1 ns. A transient from ACTIVE would take
* tens of ms to reach that point at ss 0 C.
vpattern pattern_on 0 pwl(0 1 1n 1 1.1n 0)

* pins
xbclk clk clk_src vddb 0 sg13g2_buf_2
xbwe we we_src vddb 0 sg13g2_buf_2
xbre re re_src vddb 0 sg13g2_buf_2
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

* The sequencer's outputs step at the CLK falls at which it would enter WAKE
* and then ACTIVE after the wake request on sleep_src.
xbacc  acc_en_i  acc_en_src  vddb 0 sg13g2_buf_2
xbiso  iso_n_i   iso_n_src   vddb 0 sg13g2_buf_2
xbpre  pre_en_i  pre_en_src  vddb 0 sg13g2_buf_2
xbfoot foot_on_i foot_on_src vddb 0 sg13g2_buf_2
xbrdy  ready_i   ready_src   vddb 0 sg13g2_buf_2
rsleep sleep_src 0 1meg

* output loads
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

* logic levels only, as in the macro bench
.option reltol=1e-3 klu
.tran 0.1n {t_stop}

.control
save v(clk) v(sleep_src) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.foot_on) v(xdut.vvss) v(xdut.vddp)
run
wrdata wake.dat v(clk) v(sleep_src) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.foot_on) v(xdut.vvss) v(xdut.vddp)
.endc

.end
