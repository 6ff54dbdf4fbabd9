* sleep.sp : davret core in retention, sleep current and VVSS start-up
*==============================================================================

.param vdd=1.2

.include ../spice/davret.spice
.include pattern_force.spice

*==============================================================================
* Supplies
*==============================================================================

* The macro's own supply is measured; the bench buffers have theirs.
vvdd  vdd  0 {vdd}
vvddb vddb 0 {vdd}

*==============================================================================
* Macro core with the sequencer's outputs held in RETAIN
*==============================================================================

xdut clk a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 we re q0 q1 q2 q3 q4 q5 q6 q7
+ acc_en_i pre_en_i iso_n_i foot_on_i ready_i ready vdd 0 davret_core

* Inputs idle, CLK stopped low
vlow low 0 0
xbclk clk low vddb 0 sg13g2_buf_2
xbwe we low vddb 0 sg13g2_buf_2
xbre re low vddb 0 sg13g2_buf_2
xba0 a0 low vddb 0 sg13g2_buf_2
xba1 a1 low vddb 0 sg13g2_buf_2
xba2 a2 low vddb 0 sg13g2_buf_2
xba3 a3 low vddb 0 sg13g2_buf_2
xbd0 d0 low vddb 0 sg13g2_buf_2
xbd1 d1 low vddb 0 sg13g2_buf_2
xbd2 d2 low vddb 0 sg13g2_buf_2
xbd3 d3 low vddb 0 sg13g2_buf_2
xbd4 d4 low vddb 0 sg13g2_buf_2
xbd5 d5 low vddb 0 sg13g2_buf_2
xbd6 d6 low vddb 0 sg13g2_buf_2
xbd7 d7 low vddb 0 sg13g2_buf_2

* DC analyses take each source's DC value (RETAIN), and the transient starts
* from ACTIVE and walks DRAIN, ISOLATE and GATE to RETAIN at 40 ns.

* pattern switches, closed for the first point of each analysis
vpattern pattern_on 0 dc 1 pwl(0 1 1n 1 1.1n 0)

vacc  acc_src  0 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
viso  iso_src  0 dc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vpre  pre_src  0 dc 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
vfoot foot_src 0 dc 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vrdy  rdy_src  0 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xbacc  acc_en_i  acc_src  vddb 0 sg13g2_buf_2
xbiso  iso_n_i   iso_src  vddb 0 sg13g2_buf_2
xbpre  pre_en_i  pre_src  vddb 0 sg13g2_buf_2
xbfoot foot_on_i foot_src vddb 0 sg13g2_buf_2
xbrdy  ready_i   rdy_src  vddb 0 sg13g2_buf_2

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

.control
* DC retention point: the sweep opens the pattern switches, and each point
* starts from the last, so the final point holds the pattern unforced.
dc vpattern 1 0 -0.5
.include pattern_check.spice
let retention_errors = pattern_errors
let i_sleep = -i(vvdd)[last]*1e9
let vvss_op = v(xdut.vvss)[last]*1000
let vddp_op = v(xdut.vddp)[last]*1000
set vvss_reference = $&vvss_op
echo "retention_errors = $&retention_errors"
if retention_errors = 0
  echo "i_sleep_na = $&i_sleep"
  echo "vvss_mv = $&vvss_op"
  echo "vddp_mv = $&vddp_op"
end

* Start-up of the clamp: from ACTIVE into RETAIN for 10 ms. The run starts
* with uic, from every node at 0 V but the supplies and the pattern switches,
* and is in ACTIVE within a few ns. Its own operating point (gmin stepping)
* left a node that stopped the run at 4.4 us at ff with "timestep too small".
* The step is held to 3 us: at fs the phase logic's delay chain flips as
* VDDP collapses, about 20 us in, and a 10 us step limit stopped the run there.
save v(xdut.vvss) v(xdut.vddp) v(xdut.xarr.xr0c0.q)
.include pattern_save.spice
tran 1u 10m 0 3u uic
.include pattern_check.spice
let settle_errors = pattern_errors
meas tran vvss_end find v(xdut.vvss) at=10m
let settle = abs(vvss_end*1000 - $vvss_reference)
echo "settle_errors = $&settle_errors"
if settle_errors = 0
  echo "vvss_settle_mv = $&settle"
end
.endc

.end
