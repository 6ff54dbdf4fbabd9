* davret.spice : davret macro top level and its transistor core
*==============================================================================

.include decoder.spice
.include periphery.spice
.include array_core.spice

*==============================================================================
* Transistor core: every block but the sequencer
*==============================================================================

.subckt davret_core CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 WE RE Q0 Q1 Q2
+ Q3 Q4 Q5 Q6 Q7 ACC_EN_I PRE_EN_I ISO_N_I FOOT_ON_I READY_I READY VDD VSS

* control buffers, and the VDDP header with its clamp to VSS in retention, on VDD
xctl ACC_EN_I PRE_EN_I ISO_N_I FOOT_ON_I READY_I ACC_EN WL_HOLD PRE_EN ISO_N
+ FOOT_ON HDR_N READY VDD VSS ctlbuf
xhdr HDR_N VDDP VDD VSS header

* decoder and phase, on VDDP
xdec A0 A1 A2 A3 CLK WE RE ACC_EN PRE_EN WL_HOLD WWL0 WWL1 WWL2 WWL3 WWL4
+ WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1
+ RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14
+ RWL15 WCLK LAT PRE_N INLAT INLAT_N VDDP VSS decoder

* drawn core (array and read sense) and sleep footer
xarr WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12
+ WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10
+ RWL11 RWL12 RWL13 RWL14 RWL15 WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7
+ WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 RBL0 RBL1 RBL2 RBL3 RBL4
+ RBL5 RBL6 RBL7 SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 PRE_N VDD VDDP VVSS VSS
+ array_core
xfoot FOOT_ON VVSS VSS footer

* write columns with their precharge gate on VDD, and output latches
xper D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 WBL0 WBL1 WBL2 WBL3
+ WBL4 WBL5 WBL6 WBL7 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6 WBLB7 SO0
+ SO1 SO2 SO3 SO4 SO5 SO6 SO7 WCLK PRE_N LAT ISO_N VDDP VDD VSS INLAT
+ INLAT_N FOOT_ON periphery

* VDDP rail along decoder and columns (estimated wire load)
cvddp VDDP VSS 60f

* VDDP decoupling, against the dip when every bitline precharges at once
xdecap VDDP VSS decap

.ends davret_core

*==============================================================================
* Macro with the sequencer in d_cosim
*==============================================================================

.subckt davret CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 WE RE Q0 Q1 Q2 Q3 Q4
+ Q5 Q6 Q7 SLEEP RST_N READY VDD VSS

* Every bridge into d_cosim has in_low equal to in_high: a band between them
* passes an unknown, and Icarus then sees two negedges on one CLK fall.
.model seq_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model seq_fsm d_cosim delay=50p simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

* vectors are MSB first: in = {sleep, rst_n, clk}, out = {ready, foot_on, pre_en, iso_n, acc_en}
aseq_in  [SLEEP RST_N CLK] [sleep_d rst_n_d clk_d] seq_in
aseq     [sleep_d rst_n_d clk_d] [ready_d foot_on_d pre_en_d iso_n_d acc_en_d] seq_fsm
aseq_out [ready_d foot_on_d pre_en_d iso_n_d acc_en_d] [READY_I FOOT_ON_I PRE_EN_I ISO_N_I ACC_EN_I] seq_out

xcore CLK A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 WE RE Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
+ ACC_EN_I PRE_EN_I ISO_N_I FOOT_ON_I READY_I READY VDD VSS davret_core

.ends davret
