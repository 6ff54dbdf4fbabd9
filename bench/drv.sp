* drv.sp : data retention voltage of one cell
*==============================================================================

.param vdd=1.2

* The cell supply is stepped down with the cell ground at 0 V. Raising VVSS
* instead would put over 1 V of reverse bias on the pull-downs' bodies at low
* supply, so the off access devices, not the cell, would set the low level.
* The wordline and bitlines are at 0 V, as in retention.
vcell  vcell 0 {vdd}
vsweep bin   0 0

* Two bitcells: one has Q forced by the sweep and gives its right inverter,
* the other has QB forced and gives its left inverter.
xforceq  0 0 0 0 0 vcell 0 0 bitcell
xforceqb 0 0 0 0 0 vcell 0 0 bitcell
vq       xforceq.q   bin 0
vqb      xforceqb.qb bin 0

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
  save xforceqb.q xforceq.qb
  dc vsweep $&sweep_start $&sweep_end $&sweep_step
  wrdata drv_{$&supply_mv}.txt v(xforceqb.q) v(xforceq.qb)
  destroy all
  let supply_mv = supply_mv - 10
end
rusage all > rusage_butterflies.txt
.endc
.end
