* hold.sp : hold SNM of one cell at the retention point
*==============================================================================

.param vdd=1.2

* The deck holds two circuits. The first (butterfly = 0) is the footer in
* retention with the whole array, solved once for VVSS. The second
* (butterfly = 1, after alterparam and reset) is the two butterfly cells alone
* at that VVSS, so the sweep no longer re-solves the 1024 devices of the
* array at each of its points.
.param butterfly=0 bvvss=0.2

* ------------------------------------------------------------------------------
* Footer in retention
* ------------------------------------------------------------------------------

* The footer and its buffer come first in the deck, as they did when the
* array was the extracted core, so each sample draws the same mismatch for
* them as before; its clamp sets most of the spread of VVSS. They stand in
* both circuits, and in the second the footer only holds its own node.
vdd    vdd    0 {vdd}
vreq   foot_req 0 0
xbuf   foot_on foot_req vdd 0 sg13g2_buf_2
xfoot  foot_on vvss 0 footer

* ------------------------------------------------------------------------------
* Butterfly cells
* ------------------------------------------------------------------------------

* Two more bitcells, biased as in the array. One has Q
* forced by the sweep and gives its right inverter (QB against Q); the other
* has QB forced and gives its left inverter. The source overrides the
* inverter that drives the forced node.
* They stand in both circuits, after the footer and before the array, so
* they draw the same mismatch in both, and the array's cells draw theirs after
* them.
vbias   bvvss 0 {bvvss}
vsweep  bin   0 0
xforceq  0 0 vdd vdd 0 vdd bvvss 0 bitcell
xforceqb 0 0 vdd vdd 0 vdd bvvss 0 bitcell
vq      xforceq.q   bin 0
vqb     xforceqb.qb bin 0

* ------------------------------------------------------------------------------
* Array in retention
* ------------------------------------------------------------------------------

.if (butterfly == 0)

* VDDP has collapsed, so the wordlines sit on their clamps and the read
* bitlines discharge through the unselected stacks. The write bitlines are
* held at VDD, as the write precharge holds them in RETAIN.
vwl    wl_off  0 0
vrbl   rbl_off 0 0

* The array is 128 schematic bitcells (hold_array.spice), as the
* specification judges the hold row on schematic transistors; the drawn core's
* read sense touches neither VDD nor VVSS in retention.
.include hold_array.spice
xdut wl_off rbl_off vdd vvss 0 hold_array

* stored pattern: word 0 = 10100011, word 15 = 01011100,
* even words 01010101, odd words 10101010
.include hold_force.spice
vpattern pattern_on 0 1
* The clamp string's inner nodes get nodesets too, each well below VVSS,
* as the drop sits mostly across its top devices. From 0 V the first point
* fell to source stepping at ss 0 C, which ended at a false point with VVSS
* at 136 mV in two of five samples.
.nodeset v(vvss)=0.42
.nodeset v(xfoot.d1)=0.098 v(xfoot.d2)=0.092 v(xfoot.d3)=0.085 v(xfoot.d4)=0.079 v(xfoot.d5)=0.072
.nodeset v(xfoot.d6)=0.066 v(xfoot.d7)=0.059 v(xfoot.d8)=0.052 v(xfoot.d9)=0.046 v(xfoot.d10)=0.039
.nodeset v(xfoot.d11)=0.033 v(xfoot.d12)=0.026 v(xfoot.d13)=0.020 v(xfoot.d14)=0.013 v(xfoot.d15)=0.007

.endif

.control
* retention point
save vdd vvss
.include hold_save.spice

* Nodesets alone lost every cell in some samples, when the operating point
* fell back to gmin stepping. The pattern switches are opened over a DC
* sweep instead, each point starting from the last; the nodesets only save
* the first point's gmin stepping.
dc vpattern 1 0 -0.5
rusage all > rusage_retention.txt
let last = length(v(vvss)) - 1
let vvss_v = v(vvss)[last]
let vdd_v = v(vdd)[last]

* check every storage node
let vdd_rail = v(vdd)
let vvss_rail = v(vvss)
.include hold_check.spice
let wrong = pattern_errors
echo "retention_errors = $&wrong"

* butterfly at the retention point, in the second circuit
* The sweep runs 50 mV past both rails of the cell, so the curves cross at
* both stable points. With the array out of the circuit a point costs a few
* iterations of 16 devices, so the step is 5 mV, and the linear interpolation
* between points reads the SNM about 0.4 mV low (318.52 against 318.89 mV at
* a 1 mV step, sf 1.08 V 70 C), where the 25 mV step of old read up to 8 mV low.
* The model bench (model/bench.py) takes VVSS alone from this deck and sets
* vvss_only, so that it skips the butterfly; sign-off never sets it.
if wrong = 0
  let vvss_mv = vvss_v * 1000
  echo "vvss_mv = $&vvss_mv"
end
if (wrong = 0) and ($?vvss_only = 0)
  let sweep_start = vvss_v - 0.05
  let sweep_end = vdd_v + 0.05
  alterparam bvvss = $&vvss_v
  alterparam butterfly = 1
  reset
  save xforceqb.q xforceq.qb
  dc vsweep $&sweep_start $&sweep_end 0.005
  rusage all > rusage_butterfly.txt
  wrdata butterfly.txt v(xforceqb.q) v(xforceq.qb)
end
.endc
.end
