* snm_mc.sp : hold butterflies of mismatched cells against cell supply
*==============================================================================

.param vdd=1.2

*==============================================================================
* Half-cell pair
*==============================================================================

* Two bitcells, wordlines and read bitline at 0 V and write bitlines at VDD
* as in retention. One has Q forced by the sweep and gives its right
* inverter, the other has QB forced and gives its left inverter. Each pair
* draws its own mismatch.
.subckt pair bin vdd vvss
xfq  0 0 vdd vdd 0 vdd vvss 0 bitcell
xfqb 0 0 vdd vdd 0 vdd vvss 0 bitcell
vq   xfq.q  bin 0
vqb  xfqb.qb bin 0
.ends pair

*==============================================================================
* Supplies
*==============================================================================

* VDD stays at the corner's supply and VVSS rises, as the footer lifts it in
* retention, so the cell supply is VDD - VVSS.
vvdd   vdd   0 {vdd}
vbias  vvss  0 0
vsweep bin   0 0
