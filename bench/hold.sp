* hold.sp : hold SNM of one cell at the retention point
*==============================================================================

.param vdd=1.2
.include ../spice/array_core.spice

* ------------------------------------------------------------------------------
* Array in retention
* ------------------------------------------------------------------------------

* VDDP has collapsed, so the wordlines sit on their clamps and the bitlines
* are held at 0 V. The write drivers' off pull-downs to VSS are far wider than
* the eight off access devices that lift each bitline.
vdd    vdd    0 {vdd}
vwl    wl_off 0 0
vbl    bl_off 0 0
vreq   foot_req 0 0
xbuf   foot_on foot_req vdd 0 sg13g2_buf_2
xfoot  foot_on vvss 0 footer

* The array sits one level down, at xdut.xarr, where the pattern switches
* reach its storage nodes.
.subckt hold_array wl bl vdd vvss vss
xarr
+ wl wl wl wl wl wl wl wl
+ wl wl wl wl wl wl wl wl
+ wl wl wl wl wl wl wl wl
+ wl wl wl wl wl wl wl wl
+ bl bl bl bl bl bl bl bl
+ bl bl bl bl bl bl bl bl
+ bl bl bl bl bl bl bl bl
+ so0 so1 so2 so3 so4 so5 so6 so7 bl vdd bl vvss vss array_core
.ends hold_array

xdut wl_off bl_off vdd vvss 0 hold_array

* stored pattern: word 0 = 10100011, word 15 = 01011100,
* even words 01010101, odd words 10101010
.include pattern_force.spice
vpattern pattern_on 0 1

* ------------------------------------------------------------------------------
* Butterfly cell
* ------------------------------------------------------------------------------

* half of the bitcell's storage loop with its write access device, the
* wordline and bitline at 0 V as in the array
.subckt halfcell in out vdd vvss vss
xpu out in  vdd  vdd sg13_lv_pmos w=0.15u l=0.25u ng=1 m=1
xpd out in  vvss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
xax vss vss out  vss sg13_lv_nmos w=0.2u  l=0.13u ng=1 m=1
.ends halfcell

* The sweep runs 50 mV past both rails of the cell, so the curves cross at
* both stable points. Its 25 mV step keeps a sample near 3 s, and the linear
* interpolation between points reads the SNM up to about 8 mV low.
vbias  bvvss 0 0.2
vsweep bin   0 0
xleft  bin bq  vdd bvvss 0 halfcell
xright bin bqb vdd bvvss 0 halfcell

.control
compose word0 values 1 1 0 0 0 1 0 1

* retention point
save vdd vvss
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach col 0 1 2 3 4 5 6 7
    save xdut.xarr.xr{$row}c{$col}.q xdut.xarr.xr{$row}c{$col}.qb
  end
end

* Nodesets alone lost every cell in some samples, when the operating point
* fell back to gmin stepping. The pattern switches are opened over a DC
* sweep instead, each point starting from the last.
dc vpattern 1 0 -0.5
let last = length(v(vvss)) - 1
let vvss_v = v(vvss)[last]
let vdd_v = v(vdd)[last]

* check every storage node
let wrong = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach col 0 1 2 3 4 5 6 7
    let bit = word0[$col]
    if $row = 15
      let bit = 1 - bit
    end
    if $row > 0 & $row < 15
      let bit = 1 - (($row + $col) % 2)
    end
    let high = v(xdut.xarr.xr{$row}c{$col}.q)[last]
    let low = v(xdut.xarr.xr{$row}c{$col}.qb)[last]
    if bit = 0
      let high = v(xdut.xarr.xr{$row}c{$col}.qb)[last]
      let low = v(xdut.xarr.xr{$row}c{$col}.q)[last]
    end
    if high < vdd_v - 0.1 | low > vvss_v + 0.1
      echo "error: cell r{$row}c{$col} lost its state"
      let wrong = wrong + 1
    end
  end
end

* butterfly at the retention point
if wrong = 0
  let vvss_mv = vvss_v * 1000
  echo "vvss_mv = $&vvss_mv"
  alter vbias dc = $&vvss_v
  let sweep_start = vvss_v - 0.05
  let sweep_end = vdd_v + 0.05
  save bq bqb
  dc vsweep $&sweep_start $&sweep_end 0.025
  wrdata butterfly.txt v(bq) v(bqb)
end
.endc
.end
