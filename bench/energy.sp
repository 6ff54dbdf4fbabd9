* energy.sp : davret read energy, repeated and toggling reads, VDDP dip
*==============================================================================

.param vdd=1.2

.include ../spice/davret.spice
.include pins.spice

*==============================================================================
* Supplies
*==============================================================================

* The supplies ramp up from 0 V. Started at full supply, the operating point
* fell back to source stepping at ff and fs, and at fs the transient then
* stopped at 2.9 ns with "timestep too small".
vvdd  vdd  0 pwl(0 0 10n {vdd})
vvddb vddb 0 pwl(0 0 10n {vdd})

*==============================================================================
* Macro core with the sequencer's outputs held in ACTIVE
*==============================================================================

xdut clk a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 we re q0 q1 q2 q3 q4 q5 q6 q7
+ acc_en_i pre_en_i iso_n_i foot_on_i ready_i ready vdd 0 davret_core

vhigh high 0 pwl(0 0 10n {vdd})
xseq high high high high high acc_en_i pre_en_i iso_n_i foot_on_i ready_i vddb 0
+ sequencer_drivers

*==============================================================================
* Pin waveforms
*==============================================================================

* Word 5 is written with 00000000 and word 10 with 11111111. Word 5 is then
* read four times, and every read discharges all eight RBL. Words 10 and 5
* follow in turn, and every read toggles every Q.
*
*   cycle   0      1      2 to 5  6      7      8
*   start   20n    30n    40n     80n    90n    100n
*   access  wr 5   wr 10  rd 5    rd 10  rd 5   rd 10
vclk_src clk_src 0 pulse(0 {vdd} 25n 0.1n 0.1n 4.9n 10n)
vwe_src  we_src  0 pwl(0 0 22n 0 22.1n {vdd} 42n {vdd} 42.1n 0)
vre_src  re_src  0 pwl(0 0 42n 0 42.1n {vdd})

* a0 and a2 high for word 5, a1 and a3 high for word 10
va0_src a0_src 0 pwl(0 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0 42n 0 42.1n {vdd}
+ 82n {vdd} 82.1n 0 92n 0 92.1n {vdd} 102n {vdd} 102.1n 0)
va1_src a1_src 0 pwl(0 0 32n 0 32.1n {vdd} 42n {vdd} 42.1n 0
+ 82n 0 82.1n {vdd} 92n {vdd} 92.1n 0 102n 0 102.1n {vdd})
va2_src a2_src a0_src 0
va3_src a3_src a1_src 0

vd0_src d0_src 0 pwl(0 0 32n 0 32.1n {vdd} 42n {vdd} 42.1n 0)
vd1_src d1_src d0_src 0
vd2_src d2_src d0_src 0
vd3_src d3_src d0_src 0
vd4_src d4_src d0_src 0
vd5_src d5_src d0_src 0
vd6_src d6_src d0_src 0
vd7_src d7_src d0_src 0

*==============================================================================
* Run
*==============================================================================

.control
save v(vdd) i(vvdd) v(xdut.vddp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
tran 0.1n 115n 0 1n
rusage all > rusage_tran.txt

* A failed measure keeps its old value, so each starts at -1 and is checked.
let charge_zero = -1
let charge_toggle = -1
let supply = -1
let vddp_low = -1
meas tran charge_zero integ i(vvdd) from=50n to=80n
meas tran charge_toggle integ i(vvdd) from=90n to=110n
meas tran supply find v(vdd) at=50n
meas tran vddp_low min v(xdut.vddp) from=28n to=115n
let measure_errors = 0
if supply <= 0 | vddp_low <= 0
  let measure_errors = measure_errors + 1
end
if charge_zero >= 0 | charge_toggle >= 0
  let measure_errors = measure_errors + 1
end

* reads of the last six cycles, checked just before the next CLK rise
compose check_times values 54.8n 64.8n 74.8n 84.8n 94.8n 104.8n 114.8n
compose check_values values 0 0 0 0 1 0 1
let read_errors = 0
let index = 0
while index < length(check_times)
  let when = check_times[index]
  let expected = check_values[index]
  foreach bit 0 1 2 3 4 5 6 7
    let level = -1
    meas tran level find v(q$bit) at=$&when
    if level < 0
      let read_errors = read_errors + 1
    else
      if (level > supply/2) <> (expected > 0.5)
        let read_errors = read_errors + 1
      end
    end
  end
  let index = index + 1
end

let e_zero = -charge_zero*supply/3*1e12
let e_toggle = -charge_toggle*supply/2*1e12
let e_read = e_zero
if e_toggle > e_zero
  let e_read = e_toggle
end
let vddp_dip = (supply - vddp_low)*1000

echo "read_errors = $&read_errors"
echo "measure_errors = $&measure_errors"
if read_errors = 0 & measure_errors = 0
  echo "e_read_zero_pj = $&e_zero"
  echo "e_read_toggle_pj = $&e_toggle"
  echo "e_read_pj = $&e_read"
  echo "vddp_dip_mv = $&vddp_dip"
end
.endc

.end
