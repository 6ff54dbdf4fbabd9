* bank_hold.sp : bank footer in retention with 512 schematic bitcells
*==============================================================================

.param vdd=1.2

.include ../../spice/davret64.spice
.include ../hold_array.spice

*------------------------------------------------------------------------------
* Footer in retention
*------------------------------------------------------------------------------

* The footer and its buffer come first, so each sample draws their mismatch
* ahead of the array's, as in the hold bench.
vdd   vdd      0 {vdd}
vreq  foot_req 0 0
xbuf  foot_on foot_req vdd 0 sg13g2_buf_2
xfoot foot_on vvss 0 bank_footer

*------------------------------------------------------------------------------
* Four arrays in retention
*------------------------------------------------------------------------------

* Wordlines on their clamps, read bitlines discharged, write bitlines held at
* VDD; the tiles' read sense touches neither VDD nor VVSS in retention.
.subckt bank_hold_array wl rbl vdd vvss vss
xt0 wl rbl vdd vvss vss hold_array
xt1 wl rbl vdd vvss vss hold_array
xt2 wl rbl vdd vvss vss hold_array
xt3 wl rbl vdd vvss vss hold_array
.ends bank_hold_array

vwl  wl_off  0 0
vrbl rbl_off 0 0
xdut wl_off rbl_off vdd vvss 0 bank_hold_array

.include ../bank_hold_force.spice
vpattern pattern_on 0 1

* Nodesets only speed the first point: VVSS near its level, and the clamp
* strings' inner nodes at a quarter of the linear share, since the drop sits
* across their top devices (as in the hold bench).
.nodeset v(vvss)=0.42
.nodeset v(xfoot.xfoot0.d1)=0.098 v(xfoot.xfoot1.d1)=0.098 v(xfoot.xfoot2.d1)=0.098 v(xfoot.xfoot3.d1)=0.098
.nodeset v(xfoot.xfoot0.d8)=0.052 v(xfoot.xfoot1.d8)=0.052 v(xfoot.xfoot2.d8)=0.052 v(xfoot.xfoot3.d8)=0.052
.nodeset v(xfoot.xfoot0.d15)=0.007 v(xfoot.xfoot1.d15)=0.007 v(xfoot.xfoot2.d15)=0.007 v(xfoot.xfoot3.d15)=0.007

.option klu

.control
save vdd vvss
.include ../bank_hold_save.spice
dc vpattern 1 0 -0.5
rusage all > rusage_retention.txt
let vdd_rail = v(vdd)
let vvss_rail = v(vvss)
.include ../bank_hold_check.spice
let retention_errors = pattern_errors
if length(v(vvss)) <> 3
  let retention_errors = retention_errors + 1
end
echo "retention_errors = $&retention_errors"
if retention_errors = 0
  let vvss_mv = v(vvss)[last]*1000
  echo "vvss_mv = $&vvss_mv"
end
.endc
.end
