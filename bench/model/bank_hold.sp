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
* string's inner nodes at a quarter of the linear share, since the drop sits
* across its top devices (as in the hold bench).
.nodeset v(vvss)=0.47
.nodeset v(xfoot.xclamp.d1)=0.114 v(xfoot.xclamp.d2)=0.11 v(xfoot.xclamp.d3)=0.106 v(xfoot.xclamp.d4)=0.103 v(xfoot.xclamp.d5)=0.099 v(xfoot.xclamp.d6)=0.095 v(xfoot.xclamp.d7)=0.092 v(xfoot.xclamp.d8)=0.088
.nodeset v(xfoot.xclamp.d9)=0.084 v(xfoot.xclamp.d10)=0.081 v(xfoot.xclamp.d11)=0.077 v(xfoot.xclamp.d12)=0.073 v(xfoot.xclamp.d13)=0.07 v(xfoot.xclamp.d14)=0.066 v(xfoot.xclamp.d15)=0.062 v(xfoot.xclamp.d16)=0.059
.nodeset v(xfoot.xclamp.d17)=0.055 v(xfoot.xclamp.d18)=0.051 v(xfoot.xclamp.d19)=0.048 v(xfoot.xclamp.d20)=0.044 v(xfoot.xclamp.d21)=0.04 v(xfoot.xclamp.d22)=0.037 v(xfoot.xclamp.d23)=0.033 v(xfoot.xclamp.d24)=0.029
.nodeset v(xfoot.xclamp.d25)=0.026 v(xfoot.xclamp.d26)=0.022 v(xfoot.xclamp.d27)=0.018 v(xfoot.xclamp.d28)=0.015 v(xfoot.xclamp.d29)=0.011 v(xfoot.xclamp.d30)=0.007 v(xfoot.xclamp.d31)=0.004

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
