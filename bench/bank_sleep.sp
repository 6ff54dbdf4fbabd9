* bank_sleep.sp : davret64 core at its DC retention point
*==============================================================================

.param vdd=1.2

.include ../spice/davret64.spice
.include bank_pattern_force.spice

*==============================================================================
* Supplies
*==============================================================================

* The bank's own supply is measured; the bench buffers have theirs.
vvdd  vdd  0 {vdd}
vvddb vddb 0 {vdd}

*==============================================================================
* Bank core with the sequencer's outputs held in RETAIN
*==============================================================================

xdut clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 d4 d5 d6 d7 we re q0 q1 q2 q3 q4 q5 q6
+ q7 acc_en_i pre_en_i iso_n_i foot_on_i ready_i ready vdd 0 davret64_core

.include bank_pins.spice

* inputs idle, CLK stopped low
vclk_src clk_src 0 0
vwe_src  we_src  0 0
vre_src  re_src  0 0
va0_src  a0_src  0 0
va1_src  a1_src  0 0
va2_src  a2_src  0 0
va3_src  a3_src  0 0
va4_src  a4_src  0 0
va5_src  a5_src  0 0
vd0_src  d0_src  0 0
vd1_src  d1_src  0 0
vd2_src  d2_src  0 0
vd3_src  d3_src  0 0
vd4_src  d4_src  0 0
vd5_src  d5_src  0 0
vd6_src  d6_src  0 0
vd7_src  d7_src  0 0

vretain retain 0 0
xseq retain retain retain retain retain acc_en_i pre_en_i iso_n_i foot_on_i
+ ready_i vddb 0 sequencer_drivers

* pattern switches, closed at the first point of the sweep
vpattern pattern_on 0 1

*==============================================================================
* Run
*==============================================================================

* KLU factors the matrix in a fifth of the default solver's time and gives
* the same figures.
.option klu

.control
* The sweep opens the pattern switches and each point starts from the last,
* so the final point holds the pattern unforced.
save v(vdd) i(vvdd) v(xdut.vvss) v(xdut.vddp)
.include bank_pattern_save.spice
dc vpattern 1 0 -0.5
rusage all > rusage_retention.txt

* A failed operating point falls back to a transient one, which can leave a
* cell flipped or between its rails, so every storage node is checked. A
* sweep cut short counts as an error too.
let vdd_rail = v(vdd)
let vvss_rail = v(xdut.vvss)
.include bank_pattern_check.spice
let retention_errors = pattern_errors
if length(v(xdut.vvss)) <> 3
  let retention_errors = retention_errors + 1
end
echo "retention_errors = $&retention_errors"

let supply = v(vdd)[last]
let i_sleep = -i(vvdd)[last]*1e9
let vvss_op = v(xdut.vvss)[last]*1000
let vddp_op = v(xdut.vddp)[last]*1000
let leakage_per_bit = i_sleep*supply/512*1000
if retention_errors = 0
  echo "i_sleep_na = $&i_sleep"
  echo "vvss_mv = $&vvss_op"
  echo "vddp_mv = $&vddp_op"
  echo "leakage_per_bit_pw = $&leakage_per_bit"
end
.endc

.end
