* sleep.sp : davret core in retention, sleep current and VVSS start-up
*==============================================================================

.param vdd=1.2

.include ../spice/davret.spice
.include pattern_force.spice
.include latch_force.spice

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

* Switches of the VDDP-domain storage (latches, keeper loops): set a closes
* with the pattern's switches while latch_a_sel is 1 and latch_b_sel is 0,
* set b while latch_b_sel is 1. Both selectors are 0 in the transient.
vlatch_a_sel latch_a_sel 0 0
vlatch_b_sel latch_b_sel 0 0
blatch_a latch_a_on 0 v=v(pattern_on)*v(latch_a_sel)*(1-v(latch_b_sel))
blatch_b latch_b_on 0 v=v(pattern_on)*v(latch_b_sel)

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
* starts from the last, so the final point holds the pattern unforced. The
* VDDP-domain storage is forced to set a with the pattern.
alter vlatch_a_sel dc = 1
dc vpattern 1 0 -0.5
rusage all > rusage_retention.txt
let vdd_rail = v(vdd)
let vvss_rail = v(xdut.vvss)
.include pattern_check.spice
let errors_a = pattern_errors
let i_sleep = -i(vvdd)[last]*1e9
let vvss_op = v(xdut.vvss)[last]*1000
let vddp_op = v(xdut.vddp)[last]*1000
set vvss_reference = $&vvss_op
set vddp_reference = $&vddp_op
set i_sleep_reference = $&i_sleep
set errors_reference = $&errors_a

* The same point from the opposite set b. A new analysis forced to set b from
* scratch found no operating point at ss 1.08 V 0 C, so the outer sweep of
* latch_b_sel repeats the point from set a and then, starting from it, forces
* set b and opens the switches again. Its last point is the point from set b.
dc vpattern 1 0 -0.5 vlatch_b_sel 0 1 1
rusage all > rusage_retention_b.txt
let vdd_rail = v(vdd)
let vvss_rail = v(xdut.vvss)
.include pattern_check.spice
let retention_errors = $errors_reference + pattern_errors
* a sweep cut short would check a point that is not set b's
if length(v(xdut.vvss)) <> 6
  let retention_errors = retention_errors + 1
end
* the gaps are taken within this analysis, whose third point is that of set a
let vvss_alt = v(xdut.vvss)[last]*1000
let vddp_alt = v(xdut.vddp)[last]*1000
let point_a = length(v(xdut.vvss))/2 - 1
let vvss_gap = abs(v(xdut.vvss)[last] - v(xdut.vvss)[point_a])*1000
let vddp_gap = abs(v(xdut.vddp)[last] - v(xdut.vddp)[point_a])*1000
let spread = max(vvss_gap, vddp_gap)
alter vlatch_a_sel dc = 0
alter vlatch_b_sel dc = 0
echo "retention_errors = $&retention_errors"
if retention_errors = 0
  echo "i_sleep_na = $i_sleep_reference"
  echo "vvss_mv = $vvss_reference"
  echo "vddp_mv = $vddp_reference"
  echo "vvss_alt_mv = $&vvss_alt"
  echo "vddp_alt_mv = $&vddp_alt"
  echo "retention_spread_mv = $&spread"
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
