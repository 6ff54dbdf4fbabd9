* bank_body.spice : whole davret64 bank, its pin drivers, loads and analysis
*==============================================================================
* Shared by the bank bench and its whole-pattern run, which include their own
* stimulus first.

.include ../spice/davret64.spice

*==============================================================================
* Supplies
*==============================================================================

* The bank and the bench's own buffers ramp up together from 0 V.
vvdd  vdd  0 pwl(0 0 10n {vdd})
vvddb vddb 0 pwl(0 0 10n {vdd})

* The corners of the stimulus's steps source are breakpoints that hold the
* time step: every 90 ps through the power-up, and every 200 ps over the phase
* delay chain after each CLK fall, as in the macro bench.
rsteps steps 0 1meg

*==============================================================================
* Bank
*==============================================================================

xdut clk a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 d4 d5 d6 d7 we re
+ q0 q1 q2 q3 q4 q5 q6 q7 sleep rst_n ready vdd 0 davret64

*==============================================================================
* Pin drivers and loads
*==============================================================================

.include bank_pins.spice
xbsleep sleep sleep_src vddb 0 sg13g2_buf_2
xbrst   rst_n rst_n_src vddb 0 sg13g2_buf_2

*==============================================================================
* Run
*==============================================================================

* logic levels only, at ngspice's default reltol with KLU
.option reltol=1e-3 klu

* Breakpoints at every source edge bound the step in active cycles; in sleep
* the step is held to 0.3 us, which ran the macro through VDDP's collapse at fs.
.tran 0.1n {t_stop} 0 0.3u
