* wake.sp : davret wake from the DC retention point, then every word read
*==============================================================================

.param vdd=1.2

.include ../spice/davret.spice
.include pattern_force.spice
.include wake_stimulus.spice

*==============================================================================
* Supplies
*==============================================================================

vvdd  vdd  0 {vdd}
vvddb vddb 0 {vdd}

*==============================================================================
* Macro core
*==============================================================================

xdut clk a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 we re q0 q1 q2 q3 q4 q5 q6 q7
+ acc_en_i pre_en_i iso_n_i foot_on_i ready_i ready vdd 0 davret_core

* The run starts in RETAIN at its DC point: the operating point solves VDDP,
* VVSS and the bitlines where their leakages settle, with the pattern held by
* the bench switches, which open at 1 ns. A transient from ACTIVE would take
* tens of ms to reach that point at ss 0 C.
vpattern pattern_on 0 pwl(0 1 1n 1 1.1n 0)

.include pins.spice

* The sequencer's outputs step at the CLK falls at which it would enter WAKE
* and then ACTIVE after the wake request on sleep_src.
xseq acc_en_src pre_en_src iso_n_src foot_on_src ready_src
+ acc_en_i pre_en_i iso_n_i foot_on_i ready_i vddb 0 sequencer_drivers
rsleep sleep_src 0 1meg

*==============================================================================
* Run
*==============================================================================

* Logic levels only, as in the macro bench, so trtol is 20 and the step
* grows to its limit between edges. The step is held to 0.1 ns: with 0.3 ns
* steps at trtol 20, and with 0.3 us steps at trtol 7, the run stopped with
* "timestep too small" on a storage node at ss, 1 ns after FOOT_ON rose.
.option reltol=1e-3 klu trtol=20
.tran 0.1n {t_stop} 0 0.1n

.control
save v(clk) v(sleep_src) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.foot_on) v(xdut.vvss) v(xdut.vddp)
run
rusage all > rusage_tran.txt
wrdata wake.dat v(clk) v(sleep_src) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.foot_on) v(xdut.vvss) v(xdut.vddp)
.endc

.end
