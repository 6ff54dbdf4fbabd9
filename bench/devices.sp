* devices.sp : sg13_lv off current and threshold against L
*==============================================================================

.param vdd=1.2

vsup vsup 0 {vdd}

* NMOS off, Vgs = 0, Vds = vdd, W = 1 um
vn130  dn130  0 {vdd}
vn180  dn180  0 {vdd}
vn250  dn250  0 {vdd}
vn500  dn500  0 {vdd}
vn1000 dn1000 0 {vdd}
xn130  dn130  0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xn180  dn180  0 0 0 sg13_lv_nmos w=1u l=0.18u ng=1
xn250  dn250  0 0 0 sg13_lv_nmos w=1u l=0.25u ng=1
xn500  dn500  0 0 0 sg13_lv_nmos w=1u l=0.5u  ng=1
xn1000 dn1000 0 0 0 sg13_lv_nmos w=1u l=1u    ng=1

* PMOS off, Vsg = 0, Vsd = vdd, W = 1 um
vp130  dp130  0 0
vp180  dp180  0 0
vp250  dp250  0 0
vp500  dp500  0 0
vp1000 dp1000 0 0
xp130  dp130  vsup vsup vsup sg13_lv_pmos w=1u l=0.13u ng=1
xp180  dp180  vsup vsup vsup sg13_lv_pmos w=1u l=0.18u ng=1
xp250  dp250  vsup vsup vsup sg13_lv_pmos w=1u l=0.25u ng=1
xp500  dp500  vsup vsup vsup sg13_lv_pmos w=1u l=0.5u  ng=1
xp1000 dp1000 vsup vsup vsup sg13_lv_pmos w=1u l=1u    ng=1

* threshold, 100 nA * W / L at |Vds| = 50 mV
vgn  gn  0 0
vdn  dth 0 0.05
vsgp vsup gp 0
vdp  pth 0 {vdd-0.05}
xtn130  dtn130  gn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xtn1000 dtn1000 gn 0 0 sg13_lv_nmos w=1u l=1u ng=1
vtn130  dth dtn130  0
vtn1000 dth dtn1000 0
xtp130  dtp130  gp vsup vsup sg13_lv_pmos w=1u l=0.13u ng=1
xtp1000 dtp1000 gp vsup vsup sg13_lv_pmos w=1u l=1u ng=1
vtp130  dtp130  pth 0
vtp1000 dtp1000 pth 0

.control
op
let in130 = -i(vn130)*1e9
let in180 = -i(vn180)*1e9
let in250 = -i(vn250)*1e9
let in500 = -i(vn500)*1e9
let in1000 = -i(vn1000)*1e9
let ip130 = i(vp130)*1e9
let ip180 = i(vp180)*1e9
let ip250 = i(vp250)*1e9
let ip500 = i(vp500)*1e9
let ip1000 = i(vp1000)*1e9
echo "ioff_n_l130_na_um = $&in130"
echo "ioff_n_l180_na_um = $&in180"
echo "ioff_n_l250_na_um = $&in250"
echo "ioff_n_l500_na_um = $&in500"
echo "ioff_n_l1000_na_um = $&in1000"
echo "ioff_p_l130_na_um = $&ip130"
echo "ioff_p_l180_na_um = $&ip180"
echo "ioff_p_l250_na_um = $&ip250"
echo "ioff_p_l500_na_um = $&ip500"
echo "ioff_p_l1000_na_um = $&ip1000"
dc vgn 0 1 0.002
meas dc vtn_l130_v when i(vtn130)=769n
meas dc vtn_l1000_v when i(vtn1000)=100n
dc vsgp 0 1 0.002
meas dc vtp_l130_v when i(vtp130)=769n
meas dc vtp_l1000_v when i(vtp1000)=100n
.endc
.end
