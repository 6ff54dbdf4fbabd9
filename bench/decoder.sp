* decoder.sp : decoder timing, edge order and row selection
*==============================================================================

.param vdd=1.2
.include ../spice/decoder.spice

vvdd  vdd  0 {vdd}
vvddp vddp 0 {vdd}

*------------------------------------------------------------------------------
* Stimulus: 100 MHz, inputs move 2.5 ns before each CLK rise
*------------------------------------------------------------------------------
* cycle    0   1   2   3   4   5    6    7      8
* access   W0  W15 R0  R15 W5  W10  idle W0+R0  R6
* ACC_EN   1   1   1   1   1   0    1    1      1
* ACC_EN and WL_HOLD move 0.2 ns after CLK fall, as from the sequencer. The
* write request stays up into cycle 6, so ACC_EN rises under a late clock.
vclk  clk_s 0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
va0   a0_s  0 pwl(0 0 17.5n 0 17.6n {vdd} 27.5n {vdd} 27.6n 0 37.5n 0 37.6n {vdd} 57.5n {vdd} 57.6n 0 67.5n 0 67.6n {vdd} 77.5n {vdd} 77.6n 0)
va1   a1_s  0 pwl(0 0 17.5n 0 17.6n {vdd} 27.5n {vdd} 27.6n 0 37.5n 0 37.6n {vdd} 47.5n {vdd} 47.6n 0 57.5n 0 57.6n {vdd} 77.5n {vdd} 77.6n 0 87.5n 0 87.6n {vdd})
va2   a2_s  0 pwl(0 0 17.5n 0 17.6n {vdd} 27.5n {vdd} 27.6n 0 37.5n 0 37.6n {vdd} 57.5n {vdd} 57.6n 0 67.5n 0 67.6n {vdd} 77.5n {vdd} 77.6n 0 87.5n 0 87.6n {vdd})
va3   a3_s  0 pwl(0 0 17.5n 0 17.6n {vdd} 27.5n {vdd} 27.6n 0 37.5n 0 37.6n {vdd} 47.5n {vdd} 47.6n 0 57.5n 0 57.6n {vdd} 77.5n {vdd} 77.6n 0)
vwe   we_s  0 pwl(0 {vdd} 27.5n {vdd} 27.6n 0 47.5n 0 47.6n {vdd} 67.5n {vdd} 67.6n 0 77.5n 0 77.6n {vdd} 87.5n {vdd} 87.6n 0)
vre   re_s  0 pwl(0 0 27.5n 0 27.6n {vdd} 47.5n {vdd} 47.6n 0 77.5n 0 77.6n {vdd})
vacc  acc_s  0 pwl(0 {vdd} 55.25n {vdd} 55.35n 0 65.25n 0 65.35n {vdd})
vpre  pre_s 0 {vdd}
vfoot foot_s 0 {vdd}
vhold hold_s 0 pwl(0 0 55.25n 0 55.35n {vdd} 65.25n {vdd} 65.35n 0)

*------------------------------------------------------------------------------
* Input buffers
*------------------------------------------------------------------------------
xbclk  clk    clk_s  vdd 0 sg13g2_buf_2
xba0   a0     a0_s   vdd 0 sg13g2_buf_2
xba1   a1     a1_s   vdd 0 sg13g2_buf_2
xba2   a2     a2_s   vdd 0 sg13g2_buf_2
xba3   a3     a3_s   vdd 0 sg13g2_buf_2
xbwe   we     we_s   vdd 0 sg13g2_buf_2
xbre   re     re_s   vdd 0 sg13g2_buf_2
xbacc  acc_en acc_s  vdd 0 sg13g2_buf_2
xbpre  pre_en pre_s  vdd 0 sg13g2_buf_2
xbhold hold   hold_s vdd 0 sg13g2_buf_2
xbfoot foot_on foot_s vdd 0 sg13g2_buf_2

*------------------------------------------------------------------------------
* Decoder
*------------------------------------------------------------------------------
xdec a0 a1 a2 a3 clk we re acc_en pre_en hold
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7
+ wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wclk lat pre_n inlat inlat_n vddp 0 decoder

* write precharge gate on VDD, as in the periphery, with FOOT_ON high
xwpre pre_n foot_on wpre_n vdd 0 wpre

*------------------------------------------------------------------------------
* Array and column loads
*------------------------------------------------------------------------------
* WWL: 16 access gates of 0.2 um (5 fF) and 8 cells of wire (5 fF), plus margin.
* RWL: 8 read gates of 0.3 um (4 fF) and the same wire.
* Columns: 8 write-driver gates on WCLK, 8 latches on LAT, 8 read precharge
* PMOS gates of 1 um on PRE_N (with the write precharge gate's input in xwpre),
* and 16 write precharge PMOS gates of 0.6 um with 8 column pitches of wire
* on WPRE_N, at about 1.7 fF per um of gate.
cwwl0  wwl0  0 12f
cwwl1  wwl1  0 12f
cwwl2  wwl2  0 12f
cwwl3  wwl3  0 12f
cwwl4  wwl4  0 12f
cwwl5  wwl5  0 12f
cwwl6  wwl6  0 12f
cwwl7  wwl7  0 12f
cwwl8  wwl8  0 12f
cwwl9  wwl9  0 12f
cwwl10 wwl10 0 12f
cwwl11 wwl11 0 12f
cwwl12 wwl12 0 12f
cwwl13 wwl13 0 12f
cwwl14 wwl14 0 12f
cwwl15 wwl15 0 12f
crwl0  rwl0  0 9f
crwl1  rwl1  0 9f
crwl2  rwl2  0 9f
crwl3  rwl3  0 9f
crwl4  rwl4  0 9f
crwl5  rwl5  0 9f
crwl6  rwl6  0 9f
crwl7  rwl7  0 9f
crwl8  rwl8  0 9f
crwl9  rwl9  0 9f
crwl10 rwl10 0 9f
crwl11 rwl11 0 9f
crwl12 rwl12 0 9f
crwl13 rwl13 0 9f
crwl14 rwl14 0 9f
crwl15 rwl15 0 9f
cwclk  wclk  0 12f
clat   lat   0 10f
cpre   pre_n 0 14f
cwpre  wpre_n 0 21f
* 8 data latches on INLAT and INLAT_N, with their column wire
cinl   inlat   0 10f
cinln  inlat_n 0 13f

.control
save v(vdd) v(clk) v(lat) v(pre_n) v(wpre_n) v(wclk)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
tran 5p 100n

let vsup  = v(vdd)[0]
let vhalf = 0.5*vsup
let vlow  = 0.1*vsup
let vhigh = 0.9*vsup

* selected rows a cycle, 99 for none
compose selw values 0 15 99 99 5 99 99 0 99
compose selr values 99 99 0 15 99 99 99 99 6
let ncycle = length(selw)

*------------------------------------------------------------------------------
* Edge timing of the selected wordlines
*------------------------------------------------------------------------------
let unset  = -1e30
let t_wwl  = unset
let t_rwl  = unset
let t_fall = 1e30
let t_rise = 1e30
let t_lat  = 1e30
let t_wfall = 1e30
let t_wrise = 1e30
let t_wclk_end = 1e30
let t_wclk_start = 1e30
let missing = 0
let k = 0
while k < ncycle
  let tstart = 7.5e-9 + 10e-9*k
  let tfall  = tstart + 6.5e-9
  let isread = 0
  foreach line wwl rwl
    if isread
      let row = selr[k]
    else
      let row = selw[k]
    end
    if row < 99
      let tup = unset
      let gapdown = unset
      let gapup = unset
      meas tran tup trig v(clk) val=$&vhalf rise=1 td=$&tstart targ v($line$&row) val=$&vhalf rise=1 td=$&tstart > /dev/null
      meas tran gapdown trig v($line$&row) val=$&vlow fall=1 td=$&tfall targ v(pre_n) val=$&vhigh fall=1 td=$&tfall > /dev/null
      meas tran gapup trig v(pre_n) val=$&vhigh rise=1 td=$&tstart targ v($line$&row) val=$&vlow rise=1 td=$&tstart > /dev/null
      let wgapdown = unset
      let wgapup = unset
      meas tran wgapdown trig v($line$&row) val=$&vlow fall=1 td=$&tfall targ v(wpre_n) val=$&vhigh fall=1 td=$&tfall > /dev/null
      meas tran wgapup trig v(wpre_n) val=$&vhigh rise=1 td=$&tstart targ v($line$&row) val=$&vlow rise=1 td=$&tstart > /dev/null
      if tup = unset | gapdown = unset | gapup = unset | wgapdown = unset | wgapup = unset
        let missing = missing + 1
      end
      let t_fall = min(t_fall, gapdown)
      let t_rise = min(t_rise, gapup)
      let t_wfall = min(t_wfall, wgapdown)
      let t_wrise = min(t_wrise, wgapup)
      if isread
        let t_rwl = max(t_rwl, tup)
        let latgap = unset
        meas tran latgap trig v(lat) val=$&vhalf fall=1 td=$&tfall targ v(rwl$&row) val=$&vhalf fall=1 td=$&tfall > /dev/null
        if latgap = unset
          let missing = missing + 1
        end
        let t_lat = min(t_lat, latgap)
      else
        let t_wwl = max(t_wwl, tup)
* the write stacks' gate WCLK against the write precharge
        let wclkup = unset
        let wclkdown = unset
        meas tran wclkup trig v(wpre_n) val=$&vhigh rise=1 td=$&tstart targ v(wclk) val=$&vlow rise=1 td=$&tstart > /dev/null
        meas tran wclkdown trig v(wclk) val=$&vlow fall=1 td=$&tfall targ v(wpre_n) val=$&vhigh fall=1 td=$&tfall > /dev/null
        if wclkup = unset | wclkdown = unset
          let missing = missing + 1
        end
        let t_wclk_end = min(t_wclk_end, wclkup)
        let t_wclk_start = min(t_wclk_start, wclkdown)
      end
    end
    let isread = 1
  end
  let k = k + 1
end

*------------------------------------------------------------------------------
* Pulses on unselected rows, and selected rows that stayed low
*------------------------------------------------------------------------------
let wrong = 0
let lost = 0
let k = 0
while k < ncycle
  let tstart = 7.5e-9 + 10e-9*k
  let tstop  = tstart + 10e-9
  let isread = 0
  foreach line wwl rwl
    if isread
      let row = selr[k]
    else
      let row = selw[k]
    end
    let i = 0
    while i < 16
      let peak = unset
      meas tran peak max v($line$&i) from=$&tstart to=$&tstop > /dev/null
      if peak = unset
        let missing = missing + 1
      end
      if i = row
        if peak < vhalf
          let lost = lost + 1
        end
      else
        if peak > vhalf
          let wrong = wrong + 1
        end
      end
      let i = i + 1
    end
    let isread = 1
  end
  let k = k + 1
end

*------------------------------------------------------------------------------
* Figures
*------------------------------------------------------------------------------
if missing > 0 | lost > 0
  echo "decoder: $&missing measures failed, $&lost selected wordlines stayed low"
else
  let t_rwl_ns = t_rwl*1e9
  let t_wwl_ns = t_wwl*1e9
  let t_nonoverlap_fall_ns = t_fall*1e9
  let t_nonoverlap_rise_ns = t_rise*1e9
  let t_lat_before_rwl_ns = t_lat*1e9
  let t_wpre_nonoverlap_fall_ns = t_wfall*1e9
  let t_wpre_nonoverlap_rise_ns = t_wrise*1e9
  let t_wpre_end_before_wclk_ns = t_wclk_end*1e9
  let t_wclk_fall_before_wpre_ns = t_wclk_start*1e9
  echo "t_rwl_ns = $&t_rwl_ns"
  echo "t_wwl_ns = $&t_wwl_ns"
  echo "t_nonoverlap_fall_ns = $&t_nonoverlap_fall_ns"
  echo "t_nonoverlap_rise_ns = $&t_nonoverlap_rise_ns"
  echo "t_lat_before_rwl_ns = $&t_lat_before_rwl_ns"
  echo "t_wpre_nonoverlap_fall_ns = $&t_wpre_nonoverlap_fall_ns"
  echo "t_wpre_nonoverlap_rise_ns = $&t_wpre_nonoverlap_rise_ns"
  echo "t_wpre_end_before_wclk_ns = $&t_wpre_end_before_wclk_ns"
  echo "t_wclk_fall_before_wpre_ns = $&t_wclk_fall_before_wpre_ns"
  echo "wrong_wordlines = $&wrong"
end
.endc

.end
