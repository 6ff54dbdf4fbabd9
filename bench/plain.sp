* plain.sp : davret core, inputs moved just after CLK rise, no step limit
*==============================================================================

.param vdd=1.2

.include ../spice/davret.spice
.include plain_stimulus.spice

*==============================================================================
* Supplies
*==============================================================================

vvdd  vdd  0 pwl(0 0 10n {vdd})
vvddb vddb 0 pwl(0 0 10n {vdd})

*==============================================================================
* Macro core with the sequencer's outputs held in ACTIVE
*==============================================================================

xdut clk a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 we re q0 q1 q2 q3 q4 q5 q6 q7
+ acc_en_i pre_en_i iso_n_i foot_on_i ready_i ready vdd 0 davret_core

.include pins.spice

xseq vddb vddb vddb vddb vddb
+ acc_en_i pre_en_i iso_n_i foot_on_i ready_i vddb 0 sequencer_drivers

*==============================================================================
* Run
*==============================================================================

* No step limit, breakpoint train or option of its own, so that none of the
* other benches' workarounds is in this run.
.tran 0.1n {t_stop}

.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
run
rusage all > rusage_tran.txt
wrdata plain.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc

.end
