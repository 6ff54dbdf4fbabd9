* hold.sp : hold SNM of one cell at the retention point
*==============================================================================

.param vdd=1.2
.include ../spice/array_core.spice

* ------------------------------------------------------------------------------
* Array in retention
* ------------------------------------------------------------------------------

* VDDP has collapsed, so the wordlines sit on their clamps and the bitlines
* are held at 0 V. The write drivers' off pull-downs to VSS are far wider than
* the eight off access devices that lift each bitline.
vdd    vdd    0 {vdd}
vwl    wl_off 0 0
vbl    bl_off 0 0
vreq   foot_req 0 0
xbuf   foot_on foot_req vdd 0 sg13g2_buf_2
xfoot  foot_on vvss 0 footer

* The array sits one level down, at xdut.xarr, where the pattern switches
* reach its storage nodes.
.subckt hold_array wl bl vdd vvss vss
xarr
+ wl wl wl wl wl wl wl wl
+ wl wl wl wl wl wl wl wl
+ wl wl wl wl wl wl wl wl
+ wl wl wl wl wl wl wl wl
+ bl bl bl bl bl bl bl bl
+ bl bl bl bl bl bl bl bl
+ bl bl bl bl bl bl bl bl
+ so0 so1 so2 so3 so4 so5 so6 so7 bl vdd bl vvss vss array_core
.ends hold_array

xdut wl_off bl_off vdd vvss 0 hold_array

* stored pattern: word 0 = 10100011, word 15 = 01011100,
* even words 01010101, odd words 10101010
.include pattern_force.spice
vpattern pattern_on 0 1

* ------------------------------------------------------------------------------
* Butterfly cells
* ------------------------------------------------------------------------------

* Two more bitcells, wordlines and bitlines at 0 V as in the array. One has Q
* forced by the sweep and gives its right inverter (QB against Q); the other
* has QB forced and gives its left inverter. The source overrides the
* inverter that drives the forced node.
* The sweep runs 50 mV past both rails of the cell, so the curves cross at
* both stable points. Its 25 mV step keeps a sample near 3 s, and the linear
* interpolation between points reads the SNM up to about 8 mV low.
vbias   bvvss 0 0.2
vsweep  bin   0 0
xforceq  0 0 0 0 0 vdd bvvss 0 bitcell
xforceqb 0 0 0 0 0 vdd bvvss 0 bitcell
vq      xforceq.q   bin 0
vqb     xforceqb.qb bin 0

.control
* retention point
save vdd vvss
.include pattern_save.spice

* Nodesets alone lost every cell in some samples, when the operating point
* fell back to gmin stepping. The pattern switches are opened over a DC
* sweep instead, each point starting from the last.
dc vpattern 1 0 -0.5
rusage all > rusage_retention.txt
let last = length(v(vvss)) - 1
let vvss_v = v(vvss)[last]
let vdd_v = v(vdd)[last]

* check every storage node
let vdd_rail = v(vdd)
let vvss_rail = v(vvss)
.include pattern_check.spice
let wrong = pattern_errors
echo "retention_errors = $&wrong"

* butterfly at the retention point
if wrong = 0
  let vvss_mv = vvss_v * 1000
  echo "vvss_mv = $&vvss_mv"
  alter vbias dc = $&vvss_v
  let sweep_start = vvss_v - 0.05
  let sweep_end = vdd_v + 0.05
  save xforceqb.q xforceq.qb
  dc vsweep $&sweep_start $&sweep_end 0.025
  rusage all > rusage_butterfly.txt
  wrdata butterfly.txt v(xforceqb.q) v(xforceq.qb)
end
.endc
.end
