* inputs.sp : davret input capture, inputs valid only from setup to hold edge
*==============================================================================

.param vdd=1.2

.include ../spice/davret.spice
.include inputs_stimulus.spice

*==============================================================================
* Supplies
*==============================================================================

* The core and the bench's own buffers ramp up together from 0 V.
vvdd  vdd  0 pwl(0 0 10n {vdd})
vvddb vddb 0 pwl(0 0 10n {vdd})

*==============================================================================
* Macro core with the sequencer's outputs held in ACTIVE
*==============================================================================

xdut clk a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 we re q0 q1 q2 q3 q4 q5 q6 q7
+ acc_en_i pre_en_i iso_n_i foot_on_i ready_i ready vdd 0 davret_core

xbacc  acc_en_i  vddb vddb 0 sg13g2_buf_2
xbiso  iso_n_i   vddb vddb 0 sg13g2_buf_2
xbpre  pre_en_i  vddb vddb 0 sg13g2_buf_2
xbfoot foot_on_i vddb vddb 0 sg13g2_buf_2
xbrdy  ready_i   vddb vddb 0 sg13g2_buf_2

*==============================================================================
* Pin drivers and loads
*==============================================================================

xbclk clk clk_src vddb 0 sg13g2_buf_2
xbwe  we  we_src  vddb 0 sg13g2_buf_2
xbre  re  re_src  vddb 0 sg13g2_buf_2
xba0  a0  a0_src  vddb 0 sg13g2_buf_2
xba1  a1  a1_src  vddb 0 sg13g2_buf_2
xba2  a2  a2_src  vddb 0 sg13g2_buf_2
xba3  a3  a3_src  vddb 0 sg13g2_buf_2
xbd0  d0  d0_src  vddb 0 sg13g2_buf_2
xbd1  d1  d1_src  vddb 0 sg13g2_buf_2
xbd2  d2  d2_src  vddb 0 sg13g2_buf_2
xbd3  d3  d3_src  vddb 0 sg13g2_buf_2
xbd4  d4  d4_src  vddb 0 sg13g2_buf_2
xbd5  d5  d5_src  vddb 0 sg13g2_buf_2
xbd6  d6  d6_src  vddb 0 sg13g2_buf_2
xbd7  d7  d7_src  vddb 0 sg13g2_buf_2

xlq0 ql0 q0 vddb 0 sg13g2_buf_2
cq0  q0  0  10f
xlq1 ql1 q1 vddb 0 sg13g2_buf_2
cq1  q1  0  10f
xlq2 ql2 q2 vddb 0 sg13g2_buf_2
cq2  q2  0  10f
xlq3 ql3 q3 vddb 0 sg13g2_buf_2
cq3  q3  0  10f
xlq4 ql4 q4 vddb 0 sg13g2_buf_2
cq4  q4  0  10f
xlq5 ql5 q5 vddb 0 sg13g2_buf_2
cq5  q5  0  10f
xlq6 ql6 q6 vddb 0 sg13g2_buf_2
cq6  q6  0  10f
xlq7 ql7 q7 vddb 0 sg13g2_buf_2
cq7  q7  0  10f
xlready lready ready vddb 0 sg13g2_buf_2
cready  ready  0 10f

*==============================================================================
* Run
*==============================================================================

* Logic levels only, as in the macro bench, so trtol is 20 and the step
* grows to its limit between edges. The step is held to 50 ps because a
* Newton iteration that diverges on a longer step is never recovered. The
* kit's PSP model has no voltage limiting, and ngspice retries its OSDI
* devices from the diverged solution, so without the limit the run stops
* with "timestep too small" at ff 1.32 V 0 C.
.option reltol=1e-3 klu trtol=20
.tran 0.1n {t_stop} 0 0.05n

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
run
rusage all > rusage_tran.txt
wrdata inputs.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc

.end
