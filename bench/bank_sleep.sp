* bank_sleep.sp : davret64 core at its DC retention point
*==============================================================================

.param vdd=1.2

.include ../spice/davret64.spice
.include bank_pattern_force.spice
.include bank_latch_force.spice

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

* pattern switches, closed at the first point of the sweep, and beside them
* switches that set every storage loop of the VDDP domain
vpattern pattern_on 0 1
blatch   latch_a_on 0 v=v(pattern_on)

* VVSS is held at a guess of its level for the first point too. With the
* clamp of the bank the first point at ss 1.08 V 0 C failed gmin stepping
* from nodesets alone.
vvss_guess vvss_guess 0 0.47
svvss xdut.vvss vvss_guess pattern_on 0 pattern_switch

* Nodesets at the retention point start the first point's Newton: VVSS and
* the clamp string's inner nodes (a quarter of the linear share, as in the
* hold bench), the held write bitlines and the wordline clamps' gate.
.nodeset v(xdut.vvss)=0.47 v(xdut.wl_hold)={vdd}
.nodeset v(xdut.xfoot.xclamp.d1)=0.114 v(xdut.xfoot.xclamp.d2)=0.11 v(xdut.xfoot.xclamp.d3)=0.106 v(xdut.xfoot.xclamp.d4)=0.103 v(xdut.xfoot.xclamp.d5)=0.099 v(xdut.xfoot.xclamp.d6)=0.095 v(xdut.xfoot.xclamp.d7)=0.092 v(xdut.xfoot.xclamp.d8)=0.088
.nodeset v(xdut.xfoot.xclamp.d9)=0.084 v(xdut.xfoot.xclamp.d10)=0.081 v(xdut.xfoot.xclamp.d11)=0.077 v(xdut.xfoot.xclamp.d12)=0.073 v(xdut.xfoot.xclamp.d13)=0.07 v(xdut.xfoot.xclamp.d14)=0.066 v(xdut.xfoot.xclamp.d15)=0.062 v(xdut.xfoot.xclamp.d16)=0.059
.nodeset v(xdut.xfoot.xclamp.d17)=0.055 v(xdut.xfoot.xclamp.d18)=0.051 v(xdut.xfoot.xclamp.d19)=0.048 v(xdut.xfoot.xclamp.d20)=0.044 v(xdut.xfoot.xclamp.d21)=0.04 v(xdut.xfoot.xclamp.d22)=0.037 v(xdut.xfoot.xclamp.d23)=0.033 v(xdut.xfoot.xclamp.d24)=0.029
.nodeset v(xdut.xfoot.xclamp.d25)=0.026 v(xdut.xfoot.xclamp.d26)=0.022 v(xdut.xfoot.xclamp.d27)=0.018 v(xdut.xfoot.xclamp.d28)=0.015 v(xdut.xfoot.xclamp.d29)=0.011 v(xdut.xfoot.xclamp.d30)=0.007 v(xdut.xfoot.xclamp.d31)=0.004
.nodeset v(xdut.t0_wbl0)={vdd} v(xdut.t0_wbl1)={vdd} v(xdut.t0_wbl2)={vdd} v(xdut.t0_wbl3)={vdd} v(xdut.t0_wbl4)={vdd} v(xdut.t0_wbl5)={vdd} v(xdut.t0_wbl6)={vdd} v(xdut.t0_wbl7)={vdd}
.nodeset v(xdut.t0_wblb0)={vdd} v(xdut.t0_wblb1)={vdd} v(xdut.t0_wblb2)={vdd} v(xdut.t0_wblb3)={vdd} v(xdut.t0_wblb4)={vdd} v(xdut.t0_wblb5)={vdd} v(xdut.t0_wblb6)={vdd} v(xdut.t0_wblb7)={vdd}
.nodeset v(xdut.t1_wbl0)={vdd} v(xdut.t1_wbl1)={vdd} v(xdut.t1_wbl2)={vdd} v(xdut.t1_wbl3)={vdd} v(xdut.t1_wbl4)={vdd} v(xdut.t1_wbl5)={vdd} v(xdut.t1_wbl6)={vdd} v(xdut.t1_wbl7)={vdd}
.nodeset v(xdut.t1_wblb0)={vdd} v(xdut.t1_wblb1)={vdd} v(xdut.t1_wblb2)={vdd} v(xdut.t1_wblb3)={vdd} v(xdut.t1_wblb4)={vdd} v(xdut.t1_wblb5)={vdd} v(xdut.t1_wblb6)={vdd} v(xdut.t1_wblb7)={vdd}
.nodeset v(xdut.t2_wbl0)={vdd} v(xdut.t2_wbl1)={vdd} v(xdut.t2_wbl2)={vdd} v(xdut.t2_wbl3)={vdd} v(xdut.t2_wbl4)={vdd} v(xdut.t2_wbl5)={vdd} v(xdut.t2_wbl6)={vdd} v(xdut.t2_wbl7)={vdd}
.nodeset v(xdut.t2_wblb0)={vdd} v(xdut.t2_wblb1)={vdd} v(xdut.t2_wblb2)={vdd} v(xdut.t2_wblb3)={vdd} v(xdut.t2_wblb4)={vdd} v(xdut.t2_wblb5)={vdd} v(xdut.t2_wblb6)={vdd} v(xdut.t2_wblb7)={vdd}
.nodeset v(xdut.t3_wbl0)={vdd} v(xdut.t3_wbl1)={vdd} v(xdut.t3_wbl2)={vdd} v(xdut.t3_wbl3)={vdd} v(xdut.t3_wbl4)={vdd} v(xdut.t3_wbl5)={vdd} v(xdut.t3_wbl6)={vdd} v(xdut.t3_wbl7)={vdd}
.nodeset v(xdut.t3_wblb0)={vdd} v(xdut.t3_wblb1)={vdd} v(xdut.t3_wblb2)={vdd} v(xdut.t3_wblb3)={vdd} v(xdut.t3_wblb4)={vdd} v(xdut.t3_wblb5)={vdd} v(xdut.t3_wblb6)={vdd} v(xdut.t3_wblb7)={vdd}

*==============================================================================
* Run
*==============================================================================

* KLU factors the matrix in a fifth of the default solver's time and gives
* the same figures. The first point takes more Newton iterations than the
* default limit of 100 allows before gmin stepping, which failed at tt.
.option klu itl1=500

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
