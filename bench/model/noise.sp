* noise.sp : RBL noise at the sense instant of a read 1
*==============================================================================

.param vdd=1.2
.include column.spice

*==============================================================================
* Supplies and controls
*==============================================================================

vvdd  VDD   0 {vdd}
vvddp VDDP  0 {vdd}
vpre  PRE_N 0 dc {vdd} ac 1
vrwl  rwl   0 {vdd}
vwwl  wwl   0 0
vwbl  wbl   0 {vdd}
vhi   hi    0 {vdd}

*==============================================================================
* Column during a read 1
*==============================================================================

* Row 15 holds 1 and is read, the other fifteen hold 0 and leak. The storage
* nodes are held by sources, so the noise of the cells' own inverters is left
* out. RBL sits at the keeper's hold point.
xcol wwl rwl wbl wbl PRE_N hi hi q VDD VDDP column

* The default solver serves here, since KLU breaks .noise.
.control
noise v(xcol.rbl) vpre dec 20 $f_low 1e11
rusage all > rusage_noise.txt
setplot noise2
let total = onoise_total
echo "onoise_total = $&total"
.endc

.end
