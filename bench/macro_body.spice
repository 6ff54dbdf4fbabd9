* macro_body.spice : whole davret macro, its pin drivers, loads and analysis
*==============================================================================
* Shared by the macro bench and its long-sleep version, which include their
* own stimulus first.

.include ../spice/davret.spice

*==============================================================================
* Supplies
*==============================================================================

* The macro and the bench's own buffers ramp up together from 0 V.
vvdd  vdd  0 pwl(0 0 10n {vdd})
vvddb vddb 0 pwl(0 0 10n {vdd})

* The corners of the stimulus's vsteps source are breakpoints that hold the
* step. ngspice cuts the step after each one to a tenth of the gap to the
* next and at most doubles it, so a gap of 90 ps keeps it under 50 ps and a
* gap of 200 ps under about 110 ps.
*
* Corners every 90 ps for the first 20 ns: with the input latches, the decap
* and the extracted core, longer steps stopped the power-up with "timestep
* too small" at ss and fs.
*
* Corners every 200 ps from 1.0 to 3.4 ns after each CLK fall: at ff, steps
* of about 150 ps as the phase delay chain switches stopped the run with
* "timestep too small" 1.6 to 1.7 ns after a CLK fall.
rsteps steps 0 1meg

*==============================================================================
* Macro
*==============================================================================

xdut clk a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 we re
+ q0 q1 q2 q3 q4 q5 q6 q7 sleep rst_n ready vdd 0 davret

*==============================================================================
* Pin drivers and loads
*==============================================================================

.include pins.spice
xbsleep sleep sleep_src vddb 0 sg13g2_buf_2
xbrst   rst_n rst_n_src vddb 0 sg13g2_buf_2

*==============================================================================
* Run
*==============================================================================

* The whole macro at the sign-off's reltol of 1e-4 runs 1.5 s a nanosecond.
* This bench judges logic levels only, so it runs at ngspice's default
* reltol with KLU, which is 2.5 times faster.
.option reltol=1e-3 klu

* Breakpoints at every source edge bound the step in active cycles. In sleep
* the step is held to 0.3 us: at fs the phase logic's delay chain flips as
* VDDP collapses, about 20 us into the 1 ms sleep of the long version, and
* 1 us steps stop the run there with "timestep too small".
.tran 0.1n {t_stop} 0 0.3u

