* pins.spice : pin drivers and output loads of the macro benches
*==============================================================================
* Each input X is driven through a kit buffer from a source node X_src that
* the bench defines. The bench also defines vddb, the buffers' own supply.

* pin drivers
xbclk clk clk_src vddb 0 sg13g2_buf_2
xbwe  we  we_src  vddb 0 sg13g2_buf_2
xbre  re  re_src  vddb 0 sg13g2_buf_2
xba0  a0  a0_src  vddb 0 sg13g2_buf_2
xba1  a1  a1_src  vddb 0 sg13g2_buf_2
xba2  a2  a2_src  vddb 0 sg13g2_buf_2
xba3  a3  a3_src  vddb 0 sg13g2_buf_2
xbd0  d0  d0_src  vddb 0 sg13g2_buf_2
xbd1  d1  d1_src  vddb 0 sg13g2_buf_2
xbd2  d2  d2_src  vddb 0 sg13g2_buf_2
xbd3  d3  d3_src  vddb 0 sg13g2_buf_2
xbd4  d4  d4_src  vddb 0 sg13g2_buf_2
xbd5  d5  d5_src  vddb 0 sg13g2_buf_2
xbd6  d6  d6_src  vddb 0 sg13g2_buf_2
xbd7  d7  d7_src  vddb 0 sg13g2_buf_2

* output loads
xlq0    ql0    q0    vddb 0 sg13g2_buf_2
xlq1    ql1    q1    vddb 0 sg13g2_buf_2
xlq2    ql2    q2    vddb 0 sg13g2_buf_2
xlq3    ql3    q3    vddb 0 sg13g2_buf_2
xlq4    ql4    q4    vddb 0 sg13g2_buf_2
xlq5    ql5    q5    vddb 0 sg13g2_buf_2
xlq6    ql6    q6    vddb 0 sg13g2_buf_2
xlq7    ql7    q7    vddb 0 sg13g2_buf_2
xlready lready ready vddb 0 sg13g2_buf_2
cq0     q0     0     10f
cq1     q1     0     10f
cq2     q2     0     10f
cq3     q3     0     10f
cq4     q4     0     10f
cq5     q5     0     10f
cq6     q6     0     10f
cq7     q7     0     10f
cready  ready  0     10f

*==============================================================================
* Drivers of the sequencer's outputs, for benches of davret_core alone
*==============================================================================

.subckt sequencer_drivers acc_en_src pre_en_src iso_n_src foot_on_src ready_src
+ acc_en pre_en iso_n foot_on ready vddb vss
xbacc  acc_en  acc_en_src  vddb vss sg13g2_buf_2
xbpre  pre_en  pre_en_src  vddb vss sg13g2_buf_2
xbiso  iso_n   iso_n_src   vddb vss sg13g2_buf_2
xbfoot foot_on foot_on_src vddb vss sg13g2_buf_2
xbrdy  ready   ready_src   vddb vss sg13g2_buf_2
.ends sequencer_drivers
