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
* Above 400 mV every cell holds (SNM over 140 mV at 400 mV in ten tt
* samples), so 50 mV steps of 50 points each check that it does; from 400 mV
* down the steps are 10 mV of 200 points each, as before, so the figure keeps its 10 mV resolution where
* the cell fails (70 to 110 mV at tt). 48 butterflies of 8400 points in all
* in place of 80 of 16,000.
let supply_mv = 800
while supply_mv > 5
  let supply_v = supply_mv / 1000
  alter vcell dc = $&supply_v
  let sweep_start = -0.1
  let sweep_end = supply_v + 0.1
  let points = 200
  let step_mv = 10
  if supply_mv > 400
    let points = 50
    let step_mv = 50
  end
  let sweep_step = (sweep_end - sweep_start) / points
  save xforceqb.q xforceq.qb
  dc vsweep $&sweep_start $&sweep_end $&sweep_step
  wrdata drv_{$&supply_mv}.txt v(xforceqb.q) v(xforceq.qb)
  destroy all
  let supply_mv = supply_mv - step_mv
end
rusage all > rusage_butterflies.txt
.endc
.end
