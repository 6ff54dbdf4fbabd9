* hold.sp : hold SNM of one cell at the retention point
*==============================================================================

.param vdd=1.2
.include ../spice/array16x8.spice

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

xarray
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ bl_off bl_off bl_off bl_off bl_off bl_off bl_off bl_off
+ bl_off bl_off bl_off bl_off bl_off bl_off bl_off bl_off
+ bl_off bl_off bl_off bl_off bl_off bl_off bl_off bl_off
+ vdd vvss 0 array16x8

* stored pattern: word 0 = 10100011, word 15 = 01011100,
* even words 01010101, odd words 10101010
.nodeset v(vvss)=0.2
.nodeset v(xarray.xr0c0.q)={vdd} v(xarray.xr0c0.qb)=0.2 v(xarray.xr0c1.q)={vdd} v(xarray.xr0c1.qb)=0.2
+ v(xarray.xr0c2.q)=0.2 v(xarray.xr0c2.qb)={vdd} v(xarray.xr0c3.q)=0.2 v(xarray.xr0c3.qb)={vdd}
+ v(xarray.xr0c4.q)=0.2 v(xarray.xr0c4.qb)={vdd} v(xarray.xr0c5.q)={vdd} v(xarray.xr0c5.qb)=0.2
+ v(xarray.xr0c6.q)=0.2 v(xarray.xr0c6.qb)={vdd} v(xarray.xr0c7.q)={vdd} v(xarray.xr0c7.qb)=0.2
.nodeset v(xarray.xr1c0.q)=0.2 v(xarray.xr1c0.qb)={vdd} v(xarray.xr1c1.q)={vdd} v(xarray.xr1c1.qb)=0.2
+ v(xarray.xr1c2.q)=0.2 v(xarray.xr1c2.qb)={vdd} v(xarray.xr1c3.q)={vdd} v(xarray.xr1c3.qb)=0.2
+ v(xarray.xr1c4.q)=0.2 v(xarray.xr1c4.qb)={vdd} v(xarray.xr1c5.q)={vdd} v(xarray.xr1c5.qb)=0.2
+ v(xarray.xr1c6.q)=0.2 v(xarray.xr1c6.qb)={vdd} v(xarray.xr1c7.q)={vdd} v(xarray.xr1c7.qb)=0.2
.nodeset v(xarray.xr2c0.q)={vdd} v(xarray.xr2c0.qb)=0.2 v(xarray.xr2c1.q)=0.2 v(xarray.xr2c1.qb)={vdd}
+ v(xarray.xr2c2.q)={vdd} v(xarray.xr2c2.qb)=0.2 v(xarray.xr2c3.q)=0.2 v(xarray.xr2c3.qb)={vdd}
+ v(xarray.xr2c4.q)={vdd} v(xarray.xr2c4.qb)=0.2 v(xarray.xr2c5.q)=0.2 v(xarray.xr2c5.qb)={vdd}
+ v(xarray.xr2c6.q)={vdd} v(xarray.xr2c6.qb)=0.2 v(xarray.xr2c7.q)=0.2 v(xarray.xr2c7.qb)={vdd}
.nodeset v(xarray.xr3c0.q)=0.2 v(xarray.xr3c0.qb)={vdd} v(xarray.xr3c1.q)={vdd} v(xarray.xr3c1.qb)=0.2
+ v(xarray.xr3c2.q)=0.2 v(xarray.xr3c2.qb)={vdd} v(xarray.xr3c3.q)={vdd} v(xarray.xr3c3.qb)=0.2
+ v(xarray.xr3c4.q)=0.2 v(xarray.xr3c4.qb)={vdd} v(xarray.xr3c5.q)={vdd} v(xarray.xr3c5.qb)=0.2
+ v(xarray.xr3c6.q)=0.2 v(xarray.xr3c6.qb)={vdd} v(xarray.xr3c7.q)={vdd} v(xarray.xr3c7.qb)=0.2
.nodeset v(xarray.xr4c0.q)={vdd} v(xarray.xr4c0.qb)=0.2 v(xarray.xr4c1.q)=0.2 v(xarray.xr4c1.qb)={vdd}
+ v(xarray.xr4c2.q)={vdd} v(xarray.xr4c2.qb)=0.2 v(xarray.xr4c3.q)=0.2 v(xarray.xr4c3.qb)={vdd}
+ v(xarray.xr4c4.q)={vdd} v(xarray.xr4c4.qb)=0.2 v(xarray.xr4c5.q)=0.2 v(xarray.xr4c5.qb)={vdd}
+ v(xarray.xr4c6.q)={vdd} v(xarray.xr4c6.qb)=0.2 v(xarray.xr4c7.q)=0.2 v(xarray.xr4c7.qb)={vdd}
.nodeset v(xarray.xr5c0.q)=0.2 v(xarray.xr5c0.qb)={vdd} v(xarray.xr5c1.q)={vdd} v(xarray.xr5c1.qb)=0.2
+ v(xarray.xr5c2.q)=0.2 v(xarray.xr5c2.qb)={vdd} v(xarray.xr5c3.q)={vdd} v(xarray.xr5c3.qb)=0.2
+ v(xarray.xr5c4.q)=0.2 v(xarray.xr5c4.qb)={vdd} v(xarray.xr5c5.q)={vdd} v(xarray.xr5c5.qb)=0.2
+ v(xarray.xr5c6.q)=0.2 v(xarray.xr5c6.qb)={vdd} v(xarray.xr5c7.q)={vdd} v(xarray.xr5c7.qb)=0.2
.nodeset v(xarray.xr6c0.q)={vdd} v(xarray.xr6c0.qb)=0.2 v(xarray.xr6c1.q)=0.2 v(xarray.xr6c1.qb)={vdd}
+ v(xarray.xr6c2.q)={vdd} v(xarray.xr6c2.qb)=0.2 v(xarray.xr6c3.q)=0.2 v(xarray.xr6c3.qb)={vdd}
+ v(xarray.xr6c4.q)={vdd} v(xarray.xr6c4.qb)=0.2 v(xarray.xr6c5.q)=0.2 v(xarray.xr6c5.qb)={vdd}
+ v(xarray.xr6c6.q)={vdd} v(xarray.xr6c6.qb)=0.2 v(xarray.xr6c7.q)=0.2 v(xarray.xr6c7.qb)={vdd}
.nodeset v(xarray.xr7c0.q)=0.2 v(xarray.xr7c0.qb)={vdd} v(xarray.xr7c1.q)={vdd} v(xarray.xr7c1.qb)=0.2
+ v(xarray.xr7c2.q)=0.2 v(xarray.xr7c2.qb)={vdd} v(xarray.xr7c3.q)={vdd} v(xarray.xr7c3.qb)=0.2
+ v(xarray.xr7c4.q)=0.2 v(xarray.xr7c4.qb)={vdd} v(xarray.xr7c5.q)={vdd} v(xarray.xr7c5.qb)=0.2
+ v(xarray.xr7c6.q)=0.2 v(xarray.xr7c6.qb)={vdd} v(xarray.xr7c7.q)={vdd} v(xarray.xr7c7.qb)=0.2
.nodeset v(xarray.xr8c0.q)={vdd} v(xarray.xr8c0.qb)=0.2 v(xarray.xr8c1.q)=0.2 v(xarray.xr8c1.qb)={vdd}
+ v(xarray.xr8c2.q)={vdd} v(xarray.xr8c2.qb)=0.2 v(xarray.xr8c3.q)=0.2 v(xarray.xr8c3.qb)={vdd}
+ v(xarray.xr8c4.q)={vdd} v(xarray.xr8c4.qb)=0.2 v(xarray.xr8c5.q)=0.2 v(xarray.xr8c5.qb)={vdd}
+ v(xarray.xr8c6.q)={vdd} v(xarray.xr8c6.qb)=0.2 v(xarray.xr8c7.q)=0.2 v(xarray.xr8c7.qb)={vdd}
.nodeset v(xarray.xr9c0.q)=0.2 v(xarray.xr9c0.qb)={vdd} v(xarray.xr9c1.q)={vdd} v(xarray.xr9c1.qb)=0.2
+ v(xarray.xr9c2.q)=0.2 v(xarray.xr9c2.qb)={vdd} v(xarray.xr9c3.q)={vdd} v(xarray.xr9c3.qb)=0.2
+ v(xarray.xr9c4.q)=0.2 v(xarray.xr9c4.qb)={vdd} v(xarray.xr9c5.q)={vdd} v(xarray.xr9c5.qb)=0.2
+ v(xarray.xr9c6.q)=0.2 v(xarray.xr9c6.qb)={vdd} v(xarray.xr9c7.q)={vdd} v(xarray.xr9c7.qb)=0.2
.nodeset v(xarray.xr10c0.q)={vdd} v(xarray.xr10c0.qb)=0.2 v(xarray.xr10c1.q)=0.2 v(xarray.xr10c1.qb)={vdd}
+ v(xarray.xr10c2.q)={vdd} v(xarray.xr10c2.qb)=0.2 v(xarray.xr10c3.q)=0.2 v(xarray.xr10c3.qb)={vdd}
+ v(xarray.xr10c4.q)={vdd} v(xarray.xr10c4.qb)=0.2 v(xarray.xr10c5.q)=0.2 v(xarray.xr10c5.qb)={vdd}
+ v(xarray.xr10c6.q)={vdd} v(xarray.xr10c6.qb)=0.2 v(xarray.xr10c7.q)=0.2 v(xarray.xr10c7.qb)={vdd}
.nodeset v(xarray.xr11c0.q)=0.2 v(xarray.xr11c0.qb)={vdd} v(xarray.xr11c1.q)={vdd} v(xarray.xr11c1.qb)=0.2
+ v(xarray.xr11c2.q)=0.2 v(xarray.xr11c2.qb)={vdd} v(xarray.xr11c3.q)={vdd} v(xarray.xr11c3.qb)=0.2
+ v(xarray.xr11c4.q)=0.2 v(xarray.xr11c4.qb)={vdd} v(xarray.xr11c5.q)={vdd} v(xarray.xr11c5.qb)=0.2
+ v(xarray.xr11c6.q)=0.2 v(xarray.xr11c6.qb)={vdd} v(xarray.xr11c7.q)={vdd} v(xarray.xr11c7.qb)=0.2
.nodeset v(xarray.xr12c0.q)={vdd} v(xarray.xr12c0.qb)=0.2 v(xarray.xr12c1.q)=0.2 v(xarray.xr12c1.qb)={vdd}
+ v(xarray.xr12c2.q)={vdd} v(xarray.xr12c2.qb)=0.2 v(xarray.xr12c3.q)=0.2 v(xarray.xr12c3.qb)={vdd}
+ v(xarray.xr12c4.q)={vdd} v(xarray.xr12c4.qb)=0.2 v(xarray.xr12c5.q)=0.2 v(xarray.xr12c5.qb)={vdd}
+ v(xarray.xr12c6.q)={vdd} v(xarray.xr12c6.qb)=0.2 v(xarray.xr12c7.q)=0.2 v(xarray.xr12c7.qb)={vdd}
.nodeset v(xarray.xr13c0.q)=0.2 v(xarray.xr13c0.qb)={vdd} v(xarray.xr13c1.q)={vdd} v(xarray.xr13c1.qb)=0.2
+ v(xarray.xr13c2.q)=0.2 v(xarray.xr13c2.qb)={vdd} v(xarray.xr13c3.q)={vdd} v(xarray.xr13c3.qb)=0.2
+ v(xarray.xr13c4.q)=0.2 v(xarray.xr13c4.qb)={vdd} v(xarray.xr13c5.q)={vdd} v(xarray.xr13c5.qb)=0.2
+ v(xarray.xr13c6.q)=0.2 v(xarray.xr13c6.qb)={vdd} v(xarray.xr13c7.q)={vdd} v(xarray.xr13c7.qb)=0.2
.nodeset v(xarray.xr14c0.q)={vdd} v(xarray.xr14c0.qb)=0.2 v(xarray.xr14c1.q)=0.2 v(xarray.xr14c1.qb)={vdd}
+ v(xarray.xr14c2.q)={vdd} v(xarray.xr14c2.qb)=0.2 v(xarray.xr14c3.q)=0.2 v(xarray.xr14c3.qb)={vdd}
+ v(xarray.xr14c4.q)={vdd} v(xarray.xr14c4.qb)=0.2 v(xarray.xr14c5.q)=0.2 v(xarray.xr14c5.qb)={vdd}
+ v(xarray.xr14c6.q)={vdd} v(xarray.xr14c6.qb)=0.2 v(xarray.xr14c7.q)=0.2 v(xarray.xr14c7.qb)={vdd}
.nodeset v(xarray.xr15c0.q)=0.2 v(xarray.xr15c0.qb)={vdd} v(xarray.xr15c1.q)=0.2 v(xarray.xr15c1.qb)={vdd}
+ v(xarray.xr15c2.q)={vdd} v(xarray.xr15c2.qb)=0.2 v(xarray.xr15c3.q)={vdd} v(xarray.xr15c3.qb)=0.2
+ v(xarray.xr15c4.q)={vdd} v(xarray.xr15c4.qb)=0.2 v(xarray.xr15c5.q)=0.2 v(xarray.xr15c5.qb)={vdd}
+ v(xarray.xr15c6.q)={vdd} v(xarray.xr15c6.qb)=0.2 v(xarray.xr15c7.q)=0.2 v(xarray.xr15c7.qb)={vdd}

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
    save xarray.xr{$row}c{$col}.q xarray.xr{$row}c{$col}.qb
  end
end
op
let vvss_v = v(vvss)
let vdd_v = v(vdd)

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
    let high = v(xarray.xr{$row}c{$col}.q)
    let low = v(xarray.xr{$row}c{$col}.qb)
    if bit = 0
      let high = v(xarray.xr{$row}c{$col}.qb)
      let low = v(xarray.xr{$row}c{$col}.q)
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
