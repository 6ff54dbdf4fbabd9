* bank.sp : whole bank, every tile written, slept and read
*==============================================================================

.param vdd=1.2

.include bank_stimulus.spice
.include bank_body.spice

.control
* ngspice lowers trtol to 1 once the circuit holds XSPICE devices; the
* bridges and d_cosim hold no analog state, so its default of 7 is restored.
set xtrtol=7
save v(clk) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.xcore.foot_on) v(xdut.xcore.vvss) v(xdut.xcore.vddp)
run
rusage all > rusage_tran.txt
wrdata bank.dat v(clk) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.xcore.foot_on) v(xdut.xcore.vvss) v(xdut.xcore.vddp)
.endc

.end
