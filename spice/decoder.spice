* decoder.spice : 4-to-16 decoder with split wordline drivers
*==============================================================================

.subckt decoder A0 A1 A2 A3 CLK WE RE ACC_EN PRE_EN WL_HOLD
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7
+ WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WCLK LAT PRE_N INLAT INLAT_N VDDP VSS

*------------------------------------------------------------------------------
* Input latches, open while CLK, WCLK and RCLK are all low
*------------------------------------------------------------------------------
* INLAT also runs to the eight data latches in the periphery.
xinclk CLK WCLK RCLK INLAT INLAT_N VDDP VSS inclock
xla0   A0 INLAT INLAT_N a0_q VDDP VSS inlatch
xla1   A1 INLAT INLAT_N a1_q VDDP VSS inlatch
xla2   A2 INLAT INLAT_N a2_q VDDP VSS inlatch
xla3   A3 INLAT INLAT_N a3_q VDDP VSS inlatch
xlwe   WE INLAT INLAT_N we_q VDDP VSS inlatch
xlre   RE INLAT INLAT_N re_q VDDP VSS inlatch

*------------------------------------------------------------------------------
* Predecoders and phase logic
*------------------------------------------------------------------------------
xlow   a0_q a1_q pa0 pa1 pa2 pa3 VDDP VSS predecoder
xhigh  a2_q a3_q pb0 pb1 pb2 pb3 VDDP VSS predecoder
xphase CLK we_q re_q ACC_EN PRE_EN WCLK RCLK LAT PRE_N VDDP VSS phase

*------------------------------------------------------------------------------
* Row drivers (PA from A1 A0, PB from A3 A2)
*------------------------------------------------------------------------------
xrow0  pa0 pb0 WCLK RCLK WL_HOLD WWL0  RWL0  VDDP VSS rowdriver
xrow1  pa1 pb0 WCLK RCLK WL_HOLD WWL1  RWL1  VDDP VSS rowdriver
xrow2  pa2 pb0 WCLK RCLK WL_HOLD WWL2  RWL2  VDDP VSS rowdriver
xrow3  pa3 pb0 WCLK RCLK WL_HOLD WWL3  RWL3  VDDP VSS rowdriver
xrow4  pa0 pb1 WCLK RCLK WL_HOLD WWL4  RWL4  VDDP VSS rowdriver
xrow5  pa1 pb1 WCLK RCLK WL_HOLD WWL5  RWL5  VDDP VSS rowdriver
xrow6  pa2 pb1 WCLK RCLK WL_HOLD WWL6  RWL6  VDDP VSS rowdriver
xrow7  pa3 pb1 WCLK RCLK WL_HOLD WWL7  RWL7  VDDP VSS rowdriver
xrow8  pa0 pb2 WCLK RCLK WL_HOLD WWL8  RWL8  VDDP VSS rowdriver
xrow9  pa1 pb2 WCLK RCLK WL_HOLD WWL9  RWL9  VDDP VSS rowdriver
xrow10 pa2 pb2 WCLK RCLK WL_HOLD WWL10 RWL10 VDDP VSS rowdriver
xrow11 pa3 pb2 WCLK RCLK WL_HOLD WWL11 RWL11 VDDP VSS rowdriver
xrow12 pa0 pb3 WCLK RCLK WL_HOLD WWL12 RWL12 VDDP VSS rowdriver
xrow13 pa1 pb3 WCLK RCLK WL_HOLD WWL13 RWL13 VDDP VSS rowdriver
xrow14 pa2 pb3 WCLK RCLK WL_HOLD WWL14 RWL14 VDDP VSS rowdriver
xrow15 pa3 pb3 WCLK RCLK WL_HOLD WWL15 RWL15 VDDP VSS rowdriver

*------------------------------------------------------------------------------
* Estimated wire load
*------------------------------------------------------------------------------
* Lines along 16 rows at 2.5 um pitch are 40 um at 0.2 fF/um (8 fF). LAT and
* PRE_N run along 8 columns at 3 um pitch (5 fF), and WCLK runs both ways.
* INLAT and INLAT_N run past the six latches here (3 fF) before the columns.
cwpa0   pa0   VSS 8f
cwpa1   pa1   VSS 8f
cwpa2   pa2   VSS 8f
cwpa3   pa3   VSS 8f
cwpb0   pb0   VSS 8f
cwpb1   pb1   VSS 8f
cwpb2   pb2   VSS 8f
cwpb3   pb3   VSS 8f
cwwclk  WCLK  VSS 13f
cwrclk  RCLK  VSS 8f
cwlat   LAT   VSS 5f
cwpre   PRE_N VSS 5f
cwinl   INLAT   VSS 3f
cwinln  INLAT_N VSS 3f

.ends decoder
