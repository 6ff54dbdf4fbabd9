* periphery.spice : write columns and output latches for eight bits
*==============================================================================

.subckt periphery D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 WBL0 WBL1
+ WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBLB0 WBLB1 WBLB2 WBLB3 WBLB4 WBLB5 WBLB6
+ WBLB7 SO0 SO1 SO2 SO3 SO4 SO5 SO6 SO7 WCLK PRE_N LAT ISO_N VDDP VDD VSS
+ INLAT INLAT_N FOOT_ON

* data latches, open while CLK, WCLK and RCLK are all low
xld0 D0 INLAT INLAT_N d0_q VDDP VSS inlatch
xld1 D1 INLAT INLAT_N d1_q VDDP VSS inlatch
xld2 D2 INLAT INLAT_N d2_q VDDP VSS inlatch
xld3 D3 INLAT INLAT_N d3_q VDDP VSS inlatch
xld4 D4 INLAT INLAT_N d4_q VDDP VSS inlatch
xld5 D5 INLAT INLAT_N d5_q VDDP VSS inlatch
xld6 D6 INLAT INLAT_N d6_q VDDP VSS inlatch
xld7 D7 INLAT INLAT_N d7_q VDDP VSS inlatch

* write precharge gate on VDD, one for the eight columns: WPRE_N follows PRE_N
* while FOOT_ON is high and holds the precharge on in retention, so that WBL
* and WBLB sit at VDD while VDDP is collapsed
xwpre PRE_N FOOT_ON WPRE_N VDD VSS wpre

* write columns, precharge on VDD
xw0 d0_q WCLK WPRE_N WBL0 WBLB0 VDDP VDD VSS wcol
xw1 d1_q WCLK WPRE_N WBL1 WBLB1 VDDP VDD VSS wcol
xw2 d2_q WCLK WPRE_N WBL2 WBLB2 VDDP VDD VSS wcol
xw3 d3_q WCLK WPRE_N WBL3 WBLB3 VDDP VDD VSS wcol
xw4 d4_q WCLK WPRE_N WBL4 WBLB4 VDDP VDD VSS wcol
xw5 d5_q WCLK WPRE_N WBL5 WBLB5 VDDP VDD VSS wcol
xw6 d6_q WCLK WPRE_N WBL6 WBLB6 VDDP VDD VSS wcol
xw7 d7_q WCLK WPRE_N WBL7 WBLB7 VDDP VDD VSS wcol

* output latches and drivers
xr0 SO0 LAT ISO_N Q0 VDDP VDD VSS rout
xr1 SO1 LAT ISO_N Q1 VDDP VDD VSS rout
xr2 SO2 LAT ISO_N Q2 VDDP VDD VSS rout
xr3 SO3 LAT ISO_N Q3 VDDP VDD VSS rout
xr4 SO4 LAT ISO_N Q4 VDDP VDD VSS rout
xr5 SO5 LAT ISO_N Q5 VDDP VDD VSS rout
xr6 SO6 LAT ISO_N Q6 VDDP VDD VSS rout
xr7 SO7 LAT ISO_N Q7 VDDP VDD VSS rout

* estimated wire load: control lines across eight column pitches, 0.6 fF each
cwclk  WCLK   VSS 4.8f
cpren  PRE_N  VSS 4.8f
cwpren WPRE_N VSS 4.8f
clat   LAT    VSS 4.8f
cison  ISO_N  VSS 4.8f
cinl   INLAT   VSS 4.8f
cinln  INLAT_N VSS 4.8f

.ends periphery
