* macro.sp : whole davret macro, pattern written and read through a sleep
*==============================================================================

.param vdd=1.2

.include macro_stimulus.spice
.include macro_body.spice

.control
save v(clk) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.xcore.foot_on) v(xdut.xcore.vvss) v(xdut.xcore.vddp)
run
rusage all > rusage_tran.txt
wrdata macro.dat v(clk) v(sleep) v(ready) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.xcore.foot_on) v(xdut.xcore.vvss) v(xdut.xcore.vddp)
.endc

.end
