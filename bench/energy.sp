* energy.sp : davret read energy, a word that discharges every RBL
*==============================================================================

.param vdd=1.2

.include ../spice/davret.spice


*==============================================================================
* Supplies
*==============================================================================

* A 1 ns ramp from 0 V sets every cell before the first edge. From full
* supply the operating point leaves the cells near 0.57 V, and with the input
* latches in place the transient then stops with "timestep too small".
vvdd  vdd  0 pwl(0 0 1n {vdd})
vvddb vddb 0 pwl(0 0 1n {vdd})

*==============================================================================
* Macro core with the sequencer's outputs held in ACTIVE
*==============================================================================

xdut clk a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 we re q0 q1 q2 q3 q4 q5 q6 q7
+ acc_en_i pre_en_i iso_n_i foot_on_i ready_i ready vdd 0 davret_core

vlow  low  0 0
vhigh high 0 pwl(0 0 1n {vdd})
xbacc  acc_en_i  high vddb 0 sg13g2_buf_2
xbiso  iso_n_i   high vddb 0 sg13g2_buf_2
xbpre  pre_en_i  high vddb 0 sg13g2_buf_2
xbfoot foot_on_i high vddb 0 sg13g2_buf_2
xbrdy  ready_i   high vddb 0 sg13g2_buf_2

* Word 5 is written with 00000000 in the first cycle, then read five times.
* Every read then discharges all eight RBL, the costliest read.
vclk clk_src 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
vwe  we_src  0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)
vre  re_src  0 pwl(0 0 12n 0 12.1n {vdd})
xbclk clk clk_src vddb 0 sg13g2_buf_2
xbwe  we  we_src  vddb 0 sg13g2_buf_2
xbre  re  re_src  vddb 0 sg13g2_buf_2
xba0 a0 high vddb 0 sg13g2_buf_2
xba1 a1 low  vddb 0 sg13g2_buf_2
xba2 a2 high vddb 0 sg13g2_buf_2
xba3 a3 low  vddb 0 sg13g2_buf_2
xbd0 d0 low vddb 0 sg13g2_buf_2
xbd1 d1 low vddb 0 sg13g2_buf_2
xbd2 d2 low vddb 0 sg13g2_buf_2
xbd3 d3 low vddb 0 sg13g2_buf_2
xbd4 d4 low vddb 0 sg13g2_buf_2
xbd5 d5 low vddb 0 sg13g2_buf_2
xbd6 d6 low vddb 0 sg13g2_buf_2
xbd7 d7 low vddb 0 sg13g2_buf_2

* output loads
xlq0 ql0 q0 vddb 0 sg13g2_buf_2
cq0 q0 0 10f
xlq1 ql1 q1 vddb 0 sg13g2_buf_2
cq1 q1 0 10f
xlq2 ql2 q2 vddb 0 sg13g2_buf_2
cq2 q2 0 10f
xlq3 ql3 q3 vddb 0 sg13g2_buf_2
cq3 q3 0 10f
xlq4 ql4 q4 vddb 0 sg13g2_buf_2
cq4 q4 0 10f
xlq5 ql5 q5 vddb 0 sg13g2_buf_2
cq5 q5 0 10f
xlq6 ql6 q6 vddb 0 sg13g2_buf_2
cq6 q6 0 10f
xlq7 ql7 q7 vddb 0 sg13g2_buf_2
cq7 q7 0 10f
xlready lready ready vddb 0 sg13g2_buf_2
cready ready 0 10f

*==============================================================================
* Run
*==============================================================================

.control
save v(vdd) i(vvdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
tran 0.1n 60n 0 1n
meas tran charge integ i(vvdd) from=20n to=50n
meas tran supply find v(vdd) at=20n
let qmax = 0
foreach bit 0 1 2 3 4 5 6 7
  meas tran qbit find v(q$bit) at=49.8n
  if qbit > qmax
    let qmax = qbit
  end
end
let e_read = -charge*supply/3*1e12
if qmax < supply/2
  echo "e_read_pj = $&e_read"
else
  echo "a read of word 5 returned a 1, so no energy is printed"
end
.endc

.end
