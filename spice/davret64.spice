* davret64.spice : 64-word bank top level and its transistor core
*==============================================================================

.include decoder.spice
.include bank_rows.spice
.include bank_columns.spice
.include array_core.spice

*==============================================================================
* Sleep footer of the bank
*==============================================================================

* One switch beside each tile, and one clamp string of twice davret's length
* for the four tiles together
.subckt bank_footer FOOT_ON VVSS VSS
xsw0   FOOT_ON VVSS VSS fswitch
xsw1   FOOT_ON VVSS VSS fswitch
xsw2   FOOT_ON VVSS VSS fswitch
xsw3   FOOT_ON VVSS VSS fswitch
xclamp VVSS VSS bankclamp
.ends bank_footer

*==============================================================================
* Transistor core: every block but the sequencer
*==============================================================================

.subckt davret64_core CLK A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 D4 D5 D6 D7 WE RE Q0
+ Q1 Q2 Q3 Q4 Q5 Q6 Q7 ACC_EN_I PRE_EN_I ISO_N_I FOOT_ON_I READY_I READY VDD
+ VSS

* control buffers, and the VDDP header with its clamp to VSS in retention
xctl ACC_EN_I PRE_EN_I ISO_N_I FOOT_ON_I READY_I ACC_EN WL_HOLD PRE_EN ISO_N
+ FOOT_ON HDR_N READY VDD VSS ctlbuf
xhdr HDR_N VDDP VDD VSS header

* shared decoder and phase; its wordline outputs are the global row selects
xdec A0 A1 A2 A3 CLK WE RE ACC_EN PRE_EN WL_HOLD GWWL0 GWWL1 GWWL2 GWWL3 GWWL4
+ GWWL5 GWWL6 GWWL7 GWWL8 GWWL9 GWWL10 GWWL11 GWWL12 GWWL13 GWWL14 GWWL15
+ GRWL0 GRWL1 GRWL2 GRWL3 GRWL4 GRWL5 GRWL6 GRWL7 GRWL8 GRWL9 GRWL10 GRWL11
+ GRWL12 GRWL13 GRWL14 GRWL15 WCLK LAT PRE_N INLAT INLAT_N VDDP VSS decoder

* tile decode and local wordline drivers
xrows A4 A5 INLAT INLAT_N WL_HOLD GWWL0 GWWL1 GWWL2 GWWL3 GWWL4 GWWL5 GWWL6
+ GWWL7 GWWL8 GWWL9 GWWL10 GWWL11 GWWL12 GWWL13 GWWL14 GWWL15 GRWL0 GRWL1
+ GRWL2 GRWL3 GRWL4 GRWL5 GRWL6 GRWL7 GRWL8 GRWL9 GRWL10 GRWL11 GRWL12 GRWL13
+ GRWL14 GRWL15 TSEL0 TSEL1 TSEL2 TSEL3 T0_WWL0 T0_WWL1 T0_WWL2 T0_WWL3
+ T0_WWL4 T0_WWL5 T0_WWL6 T0_WWL7 T0_WWL8 T0_WWL9 T0_WWL10 T0_WWL11 T0_WWL12
+ T0_WWL13 T0_WWL14 T0_WWL15 T0_RWL0 T0_RWL1 T0_RWL2 T0_RWL3 T0_RWL4 T0_RWL5
+ T0_RWL6 T0_RWL7 T0_RWL8 T0_RWL9 T0_RWL10 T0_RWL11 T0_RWL12 T0_RWL13 T0_RWL14
+ T0_RWL15 T1_WWL0 T1_WWL1 T1_WWL2 T1_WWL3 T1_WWL4 T1_WWL5 T1_WWL6 T1_WWL7
+ T1_WWL8 T1_WWL9 T1_WWL10 T1_WWL11 T1_WWL12 T1_WWL13 T1_WWL14 T1_WWL15
+ T1_RWL0 T1_RWL1 T1_RWL2 T1_RWL3 T1_RWL4 T1_RWL5 T1_RWL6 T1_RWL7 T1_RWL8
+ T1_RWL9 T1_RWL10 T1_RWL11 T1_RWL12 T1_RWL13 T1_RWL14 T1_RWL15 T2_WWL0
+ T2_WWL1 T2_WWL2 T2_WWL3 T2_WWL4 T2_WWL5 T2_WWL6 T2_WWL7 T2_WWL8 T2_WWL9
+ T2_WWL10 T2_WWL11 T2_WWL12 T2_WWL13 T2_WWL14 T2_WWL15 T2_RWL0 T2_RWL1
+ T2_RWL2 T2_RWL3 T2_RWL4 T2_RWL5 T2_RWL6 T2_RWL7 T2_RWL8 T2_RWL9 T2_RWL10
+ T2_RWL11 T2_RWL12 T2_RWL13 T2_RWL14 T2_RWL15 T3_WWL0 T3_WWL1 T3_WWL2 T3_WWL3
+ T3_WWL4 T3_WWL5 T3_WWL6 T3_WWL7 T3_WWL8 T3_WWL9 T3_WWL10 T3_WWL11 T3_WWL12
+ T3_WWL13 T3_WWL14 T3_WWL15 T3_RWL0 T3_RWL1 T3_RWL2 T3_RWL3 T3_RWL4 T3_RWL5
+ T3_RWL6 T3_RWL7 T3_RWL8 T3_RWL9 T3_RWL10 T3_RWL11 T3_RWL12 T3_RWL13 T3_RWL14
+ T3_RWL15 VDDP VSS bank_rows

* drawn tiles, T0 beside the decoder and T3 farthest from it
xt0 T0_WWL0 T0_WWL1 T0_WWL2 T0_WWL3 T0_WWL4 T0_WWL5 T0_WWL6 T0_WWL7 T0_WWL8
+ T0_WWL9 T0_WWL10 T0_WWL11 T0_WWL12 T0_WWL13 T0_WWL14 T0_WWL15 T0_RWL0
+ T0_RWL1 T0_RWL2 T0_RWL3 T0_RWL4 T0_RWL5 T0_RWL6 T0_RWL7 T0_RWL8 T0_RWL9
+ T0_RWL10 T0_RWL11 T0_RWL12 T0_RWL13 T0_RWL14 T0_RWL15 T0_WBL0 T0_WBL1
+ T0_WBL2 T0_WBL3 T0_WBL4 T0_WBL5 T0_WBL6 T0_WBL7 T0_WBLB0 T0_WBLB1 T0_WBLB2
+ T0_WBLB3 T0_WBLB4 T0_WBLB5 T0_WBLB6 T0_WBLB7 T0_RBL0 T0_RBL1 T0_RBL2 T0_RBL3
+ T0_RBL4 T0_RBL5 T0_RBL6 T0_RBL7 T0_SO0 T0_SO1 T0_SO2 T0_SO3 T0_SO4 T0_SO5
+ T0_SO6 T0_SO7 PRE_N VDD VDDP VVSS VSS array_core
xt1 T1_WWL0 T1_WWL1 T1_WWL2 T1_WWL3 T1_WWL4 T1_WWL5 T1_WWL6 T1_WWL7 T1_WWL8
+ T1_WWL9 T1_WWL10 T1_WWL11 T1_WWL12 T1_WWL13 T1_WWL14 T1_WWL15 T1_RWL0
+ T1_RWL1 T1_RWL2 T1_RWL3 T1_RWL4 T1_RWL5 T1_RWL6 T1_RWL7 T1_RWL8 T1_RWL9
+ T1_RWL10 T1_RWL11 T1_RWL12 T1_RWL13 T1_RWL14 T1_RWL15 T1_WBL0 T1_WBL1
+ T1_WBL2 T1_WBL3 T1_WBL4 T1_WBL5 T1_WBL6 T1_WBL7 T1_WBLB0 T1_WBLB1 T1_WBLB2
+ T1_WBLB3 T1_WBLB4 T1_WBLB5 T1_WBLB6 T1_WBLB7 T1_RBL0 T1_RBL1 T1_RBL2 T1_RBL3
+ T1_RBL4 T1_RBL5 T1_RBL6 T1_RBL7 T1_SO0 T1_SO1 T1_SO2 T1_SO3 T1_SO4 T1_SO5
+ T1_SO6 T1_SO7 PRE_N VDD VDDP VVSS VSS array_core
xt2 T2_WWL0 T2_WWL1 T2_WWL2 T2_WWL3 T2_WWL4 T2_WWL5 T2_WWL6 T2_WWL7 T2_WWL8
+ T2_WWL9 T2_WWL10 T2_WWL11 T2_WWL12 T2_WWL13 T2_WWL14 T2_WWL15 T2_RWL0
+ T2_RWL1 T2_RWL2 T2_RWL3 T2_RWL4 T2_RWL5 T2_RWL6 T2_RWL7 T2_RWL8 T2_RWL9
+ T2_RWL10 T2_RWL11 T2_RWL12 T2_RWL13 T2_RWL14 T2_RWL15 T2_WBL0 T2_WBL1
+ T2_WBL2 T2_WBL3 T2_WBL4 T2_WBL5 T2_WBL6 T2_WBL7 T2_WBLB0 T2_WBLB1 T2_WBLB2
+ T2_WBLB3 T2_WBLB4 T2_WBLB5 T2_WBLB6 T2_WBLB7 T2_RBL0 T2_RBL1 T2_RBL2 T2_RBL3
+ T2_RBL4 T2_RBL5 T2_RBL6 T2_RBL7 T2_SO0 T2_SO1 T2_SO2 T2_SO3 T2_SO4 T2_SO5
+ T2_SO6 T2_SO7 PRE_N VDD VDDP VVSS VSS array_core
xt3 T3_WWL0 T3_WWL1 T3_WWL2 T3_WWL3 T3_WWL4 T3_WWL5 T3_WWL6 T3_WWL7 T3_WWL8
+ T3_WWL9 T3_WWL10 T3_WWL11 T3_WWL12 T3_WWL13 T3_WWL14 T3_WWL15 T3_RWL0
+ T3_RWL1 T3_RWL2 T3_RWL3 T3_RWL4 T3_RWL5 T3_RWL6 T3_RWL7 T3_RWL8 T3_RWL9
+ T3_RWL10 T3_RWL11 T3_RWL12 T3_RWL13 T3_RWL14 T3_RWL15 T3_WBL0 T3_WBL1
+ T3_WBL2 T3_WBL3 T3_WBL4 T3_WBL5 T3_WBL6 T3_WBL7 T3_WBLB0 T3_WBLB1 T3_WBLB2
+ T3_WBLB3 T3_WBLB4 T3_WBLB5 T3_WBLB6 T3_WBLB7 T3_RBL0 T3_RBL1 T3_RBL2 T3_RBL3
+ T3_RBL4 T3_RBL5 T3_RBL6 T3_RBL7 T3_SO0 T3_SO1 T3_SO2 T3_SO3 T3_SO4 T3_SO5
+ T3_SO6 T3_SO7 PRE_N VDD VDDP VVSS VSS array_core

* data latches, write columns gated by TSEL, column multiplexer and outputs
* ngspice 45 turns a node name from the 100th node of an instance line on into
* a reference to the parameter of that name, so VDD (node 125) would land on a
* node named {vdd} and leave the block unpowered. Its VDD is a net of its own,
* joined to VDD by a 0 V source.
vcols_vdd VDD VDD_COLS 0
xcols D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 TSEL0 TSEL1 TSEL2 TSEL3
+ WCLK PRE_N LAT ISO_N FOOT_ON INLAT INLAT_N T0_WBL0 T0_WBL1 T0_WBL2 T0_WBL3
+ T0_WBL4 T0_WBL5 T0_WBL6 T0_WBL7 T0_WBLB0 T0_WBLB1 T0_WBLB2 T0_WBLB3 T0_WBLB4
+ T0_WBLB5 T0_WBLB6 T0_WBLB7 T0_SO0 T0_SO1 T0_SO2 T0_SO3 T0_SO4 T0_SO5 T0_SO6
+ T0_SO7 T1_WBL0 T1_WBL1 T1_WBL2 T1_WBL3 T1_WBL4 T1_WBL5 T1_WBL6 T1_WBL7
+ T1_WBLB0 T1_WBLB1 T1_WBLB2 T1_WBLB3 T1_WBLB4 T1_WBLB5 T1_WBLB6 T1_WBLB7
+ T1_SO0 T1_SO1 T1_SO2 T1_SO3 T1_SO4 T1_SO5 T1_SO6 T1_SO7 T2_WBL0 T2_WBL1
+ T2_WBL2 T2_WBL3 T2_WBL4 T2_WBL5 T2_WBL6 T2_WBL7 T2_WBLB0 T2_WBLB1 T2_WBLB2
+ T2_WBLB3 T2_WBLB4 T2_WBLB5 T2_WBLB6 T2_WBLB7 T2_SO0 T2_SO1 T2_SO2 T2_SO3
+ T2_SO4 T2_SO5 T2_SO6 T2_SO7 T3_WBL0 T3_WBL1 T3_WBL2 T3_WBL3 T3_WBL4 T3_WBL5
+ T3_WBL6 T3_WBL7 T3_WBLB0 T3_WBLB1 T3_WBLB2 T3_WBLB3 T3_WBLB4 T3_WBLB5
+ T3_WBLB6 T3_WBLB7 T3_SO0 T3_SO1 T3_SO2 T3_SO3 T3_SO4 T3_SO5 T3_SO6 T3_SO7
+ VDDP VDD_COLS VSS bank_columns

* sleep footer
xfoot FOOT_ON VVSS VSS bank_footer

* VDDP decoupling
xdecap VDDP VSS decap

* estimated wire loads: VDDP along the decoder and the four driver columns
* (5 x 35.6 um) and across the tiles and driver columns above and below
* them (2 x 221.2 um), 620 um; VVSS joining the tiles' straps past the
* driver columns, 206 um
cvddp VDDP VSS 124f
cvvss VVSS VSS 41f

.ends davret64_core

*==============================================================================
* Bank with the sequencer in d_cosim
*==============================================================================

.subckt davret64 CLK A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 D4 D5 D6 D7 WE RE Q0 Q1 Q2
+ Q3 Q4 Q5 Q6 Q7 SLEEP RST_N READY VDD VSS

* Every bridge into d_cosim has in_low equal to in_high: a band between them
* passes an unknown, and Icarus then sees two negedges on one CLK fall.
.model seq_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model seq_fsm d_cosim delay=50p simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* vectors are MSB first: in = {sleep, rst_n, clk}, out = {ready, foot_on, pre_en, iso_n, acc_en}
aseq_in  [SLEEP RST_N CLK] [sleep_d rst_n_d clk_d] seq_in
aseq     [sleep_d rst_n_d clk_d] [ready_d foot_on_d pre_en_d iso_n_d acc_en_d] seq_fsm
aseq_out [ready_d foot_on_d pre_en_d iso_n_d acc_en_d] [READY_I FOOT_ON_I PRE_EN_I ISO_N_I ACC_EN_I] seq_out

xcore CLK A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 D4 D5 D6 D7 WE RE Q0 Q1 Q2 Q3 Q4 Q5 Q6
+ Q7 ACC_EN_I PRE_EN_I ISO_N_I FOOT_ON_I READY_I READY VDD VSS davret64_core

.ends davret64
