* bank_energy.sp : davret64 read energy in the far tile, VDDP dip
*==============================================================================

.param vdd=1.2

.include ../spice/davret64.spice
.include bank_pins.spice

*==============================================================================
* Supplies
*==============================================================================

* The supplies ramp up from 0 V, as in the energy bench of davret, whose
* operating point at full supply fell back to source stepping.
vvdd  vdd  0 pwl(0 0 10n {vdd})
vvddb vddb 0 pwl(0 0 10n {vdd})

*==============================================================================
* Bank core with the sequencer's outputs held in ACTIVE
*==============================================================================

xdut clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 d4 d5 d6 d7 we re q0 q1 q2 q3 q4 q5 q6
+ q7 acc_en_i pre_en_i iso_n_i foot_on_i ready_i ready vdd 0 davret64_core

vhigh high 0 pwl(0 0 10n {vdd})
xseq high high high high high acc_en_i pre_en_i iso_n_i foot_on_i ready_i vddb 0
+ sequencer_drivers

*==============================================================================
* Pin waveforms
*==============================================================================

* Word 53 (row 5 of tile 3, the tile farthest from the output stage) is
* written with 00000000 and read four times, so every read discharges all
* eight RBL of the tile. In davret's energy bench this read costs more than
* reads that toggle every Q, at every corner.
*
*   cycle   0      1      2 to 4
*   start   20n    30n    40n
*   access  wr 53  rd 53  rd 53
vclk_src clk_src 0 pulse(0 {vdd} 25n 0.1n 0.1n 4.9n 10n)
vwe_src  we_src  0 pwl(0 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0)
vre_src  re_src  0 pwl(0 0 32n 0 32.1n {vdd})

* a0, a2, a4 and a5 high from the first access
va0_src a0_src 0 pwl(0 0 22n 0 22.1n {vdd})
va1_src a1_src 0 0
va2_src a2_src a0_src 0
va3_src a3_src 0 0
va4_src a4_src a0_src 0
va5_src a5_src a0_src 0

vd0_src d0_src 0 0
vd1_src d1_src 0 0
vd2_src d2_src 0 0
vd3_src d3_src 0 0
vd4_src d4_src 0 0
vd5_src d5_src 0 0
vd6_src d6_src 0 0
vd7_src d7_src 0 0

*==============================================================================
* Run
*==============================================================================

.control
save v(vdd) i(vvdd) v(xdut.vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
tran 0.1n 75n 0 1n
rusage all > rusage_tran.txt

* A failed measure keeps its old value, so each starts at -1 and is checked.
let charge = 1
let supply = -1
let vddp_low = -1
meas tran charge integ i(vvdd) from=40n to=70n
meas tran supply find v(vdd) at=40n
meas tran vddp_low min v(xdut.vddp) from=28n to=75n
let measure_errors = 0
if supply <= 0 | vddp_low <= 0
  let measure_errors = measure_errors + 1
end
if charge >= 0
  let measure_errors = measure_errors + 1
end

* every read, checked just before the next CLK rise
compose check_times values 44.8n 54.8n 64.8n 74.8n
let read_errors = 0
let index = 0
while index < length(check_times)
  let when = check_times[index]
  foreach bit 0 1 2 3 4 5 6 7
    let level = -1
    meas tran level find v(q$bit) at=$&when
    if level < 0 | level > supply/2
      let read_errors = read_errors + 1
    end
  end
  let index = index + 1
end

let e_read = -charge*supply/3*1e12
let vddp_dip = (supply - vddp_low)*1000

echo "read_errors = $&read_errors"
echo "measure_errors = $&measure_errors"
if read_errors = 0 & measure_errors = 0
  echo "e_read_pj = $&e_read"
  echo "vddp_dip_mv = $&vddp_dip"
end
.endc

.end
