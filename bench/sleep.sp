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

.include pins.spice

* inputs idle, CLK stopped low
vclk_src clk_src 0 0
vwe_src  we_src  0 0
vre_src  re_src  0 0
va0_src  a0_src  0 0
va1_src  a1_src  0 0
va2_src  a2_src  0 0
va3_src  a3_src  0 0
vd0_src  d0_src  0 0
vd1_src  d1_src  0 0
vd2_src  d2_src  0 0
vd3_src  d3_src  0 0
vd4_src  d4_src  0 0
vd5_src  d5_src  0 0
vd6_src  d6_src  0 0
vd7_src  d7_src  0 0

* DC analyses take each source's DC value (RETAIN), and the transient starts
* from ACTIVE and walks DRAIN, ISOLATE and GATE to RETAIN at 40 ns.

* pattern switches, closed for the first point of each analysis
vpattern pattern_on 0 dc 1 pwl(0 1 1n 1 1.1n 0)

vacc_en_src  acc_en_src  0 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
viso_n_src   iso_n_src   0 dc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vpre_en_src  pre_en_src  0 dc 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
vfoot_on_src foot_on_src 0 dc 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vready_src   ready_src   0 dc 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xseq acc_en_src pre_en_src iso_n_src foot_on_src ready_src
+ acc_en_i pre_en_i iso_n_i foot_on_i ready_i vddb 0 sequencer_drivers

*==============================================================================
* Run
*==============================================================================

* KLU factors the matrix in a fifth of the default solver's time and gives
* the same figures.
.option klu

.control
* DC retention point: the sweep opens the pattern switches, and each point
* starts from the last, so the final point holds the pattern unforced.
dc vpattern 1 0 -0.5
rusage all > rusage_retention.txt
let vdd_rail = v(vdd)
let vvss_rail = v(xdut.vvss)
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
* With the decap on VDDP the collapse is slower, and with gear integration
* the run stopped with "timestep too small" as VDDP passed about VVSS, at
* every step limit, tolerance and shunt tried. The transient integrates with
* the trapezoidal rule, which runs through at the sign-off's reltol.
save v(vdd) v(xdut.vvss) v(xdut.vddp)
.include pattern_save.spice
option method=trap
tran 1u 10m 0 3u uic
rusage all > rusage_tran.txt
let vdd_rail = v(vdd)
let vvss_rail = v(xdut.vvss)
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
