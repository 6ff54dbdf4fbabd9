* drv.sp : data retention voltage of one cell
*==============================================================================

.param vdd=1.2

* The cell supply is stepped down with the cell ground at 0 V. Raising VVSS
* instead would put over 1 V of reverse bias on the pull-downs' bodies at low
* supply, so the off access devices, not the cell, would set the low level.
* The wordline and bitlines are at 0 V, as in retention.
vcell  vcell 0 {vdd}
vsweep bin   0 0

* half of the bitcell's storage loop with its write access device
.subckt halfcell in out vdd vvss vss
xpu out in  vdd  vdd sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1
xpd out in  vvss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
xax vss vss out  vss sg13_lv_nmos w=0.2u  l=0.13u ng=1 m=1
.ends halfcell

xleft  bin bq  vcell 0 0 halfcell
xright bin bqb vcell 0 0 halfcell

.control
setplot const

* butterfly at each retention supply, 800 mV down to 10 mV
let supply_mv = 800
while supply_mv > 5
  let supply_v = supply_mv / 1000
  alter vcell dc = $&supply_v
  let sweep_start = -0.1
  let sweep_end = supply_v + 0.1
  let sweep_step = (sweep_end - sweep_start) / 200
  save bq bqb
  dc vsweep $&sweep_start $&sweep_end $&sweep_step
  wrdata drv_{$&supply_mv}.txt v(bq) v(bqb)
  destroy all
  let supply_mv = supply_mv - 10
end
.endc
.end
