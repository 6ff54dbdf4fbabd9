* column.spice : one read column from its leaf blocks
*==============================================================================
* The drawn wire of RBL and SO is added as c_rbl_wire and c_so_wire, which the
* model reads from the extracted core.

.subckt column wwl rwl wbl wblb pre_n lat iso_n q vdd vddp
xb0  wwl 0   wbl wblb rbl vdd 0 0 bitcell
xb1  wwl 0   wbl wblb rbl vdd 0 0 bitcell
xb2  wwl 0   wbl wblb rbl vdd 0 0 bitcell
xb3  wwl 0   wbl wblb rbl vdd 0 0 bitcell
xb4  wwl 0   wbl wblb rbl vdd 0 0 bitcell
xb5  wwl 0   wbl wblb rbl vdd 0 0 bitcell
xb6  wwl 0   wbl wblb rbl vdd 0 0 bitcell
xb7  wwl 0   wbl wblb rbl vdd 0 0 bitcell
xb8  wwl 0   wbl wblb rbl vdd 0 0 bitcell
xb9  wwl 0   wbl wblb rbl vdd 0 0 bitcell
xb10 wwl 0   wbl wblb rbl vdd 0 0 bitcell
xb11 wwl 0   wbl wblb rbl vdd 0 0 bitcell
xb12 wwl 0   wbl wblb rbl vdd 0 0 bitcell
xb13 wwl 0   wbl wblb rbl vdd 0 0 bitcell
xb14 wwl 0   wbl wblb rbl vdd 0 0 bitcell
xb15 wwl rwl wbl wblb rbl vdd 0 0 bitcell
xs   rbl pre_n so vddp 0 rsense
xo   so lat iso_n q vddp vdd 0 rout
xql  ql q vdd 0 sg13g2_buf_2
cwq  q   0 10f
cwrb rbl 0 {c_rbl_wire}
cwso so  0 {c_so_wire}
.ends column
