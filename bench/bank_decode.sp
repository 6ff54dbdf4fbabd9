* bank_decode.sp : tile decode and local wordlines of the bank
*==============================================================================

.param vdd=1.2
.param cwwl=25f crwl=15.5f

* The 1,436 devices of the two decoders over 128 cycles make a long run, most
* of it in loading the PSP devices. A relative tolerance of 1e-3 took the
* first 12 cycles at tt from 263 to 125 s and moved no delay by more than
* 5 ps. The 50 ps step limit stays, since with 0.5 ns the fault's run stopped
* on a time step too small at 497 ns.
.option reltol=1e-3
.include ../spice/decoder.spice
.include ../spice/bank_rows.spice
.include bank_decode_stimulus.spice

vvdd  vdd  0 {vdd}
vvddp vddp 0 {vdd}

*------------------------------------------------------------------------------
* Inputs through kit buffers
*------------------------------------------------------------------------------
* 128 cycles at 100 MHz from 10 ns, a write and a read of every word. The
* address moves 1 ns after each CLK rise, while the latches are shut, so that
* the tile select changes as soon as they open.
vclk  clk_s  0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
vhigh high_s 0 {vdd}
vlow  low_s  0 0

xbclk  clk     clk_s  vdd 0 sg13g2_buf_2
xba0   a0      a0_s   vdd 0 sg13g2_buf_2
xba1   a1      a1_s   vdd 0 sg13g2_buf_2
xba2   a2      a2_s   vdd 0 sg13g2_buf_2
xba3   a3      a3_s   vdd 0 sg13g2_buf_2
xba4   a4      a4_s   vdd 0 sg13g2_buf_2
xba5   a5      a5_s   vdd 0 sg13g2_buf_2
xbwe   we      we_s   vdd 0 sg13g2_buf_2
xbre   re      re_s   vdd 0 sg13g2_buf_2
xbacc  acc_en  high_s vdd 0 sg13g2_buf_2
xbpre  pre_en  high_s vdd 0 sg13g2_buf_2
xbhold hold    low_s  vdd 0 sg13g2_buf_2

*------------------------------------------------------------------------------
* Global decoder and tile decoder
*------------------------------------------------------------------------------
xdec a0 a1 a2 a3 clk we re acc_en pre_en hold
+ gwwl0 gwwl1 gwwl2 gwwl3 gwwl4 gwwl5 gwwl6 gwwl7 gwwl8 gwwl9 gwwl10 gwwl11 gwwl12 gwwl13 gwwl14 gwwl15
+ grwl0 grwl1 grwl2 grwl3 grwl4 grwl5 grwl6 grwl7 grwl8 grwl9 grwl10 grwl11 grwl12 grwl13 grwl14 grwl15
+ wclk lat pre_n inlat inlat_n vddp 0 decoder

xrows a4 a5 inlat inlat_n hold
+ gwwl0 gwwl1 gwwl2 gwwl3 gwwl4 gwwl5 gwwl6 gwwl7 gwwl8 gwwl9 gwwl10 gwwl11 gwwl12 gwwl13 gwwl14 gwwl15
+ grwl0 grwl1 grwl2 grwl3 grwl4 grwl5 grwl6 grwl7 grwl8 grwl9 grwl10 grwl11 grwl12 grwl13 grwl14 grwl15
+ tsel0 tsel1 tsel2 tsel3
+ t0wwl0 t0wwl1 t0wwl2 t0wwl3 t0wwl4 t0wwl5 t0wwl6 t0wwl7 t0wwl8 t0wwl9 t0wwl10 t0wwl11 t0wwl12 t0wwl13 t0wwl14 t0wwl15
+ t0rwl0 t0rwl1 t0rwl2 t0rwl3 t0rwl4 t0rwl5 t0rwl6 t0rwl7 t0rwl8 t0rwl9 t0rwl10 t0rwl11 t0rwl12 t0rwl13 t0rwl14 t0rwl15
+ t1wwl0 t1wwl1 t1wwl2 t1wwl3 t1wwl4 t1wwl5 t1wwl6 t1wwl7 t1wwl8 t1wwl9 t1wwl10 t1wwl11 t1wwl12 t1wwl13 t1wwl14 t1wwl15
+ t1rwl0 t1rwl1 t1rwl2 t1rwl3 t1rwl4 t1rwl5 t1rwl6 t1rwl7 t1rwl8 t1rwl9 t1rwl10 t1rwl11 t1rwl12 t1rwl13 t1rwl14 t1rwl15
+ t2wwl0 t2wwl1 t2wwl2 t2wwl3 t2wwl4 t2wwl5 t2wwl6 t2wwl7 t2wwl8 t2wwl9 t2wwl10 t2wwl11 t2wwl12 t2wwl13 t2wwl14 t2wwl15
+ t2rwl0 t2rwl1 t2rwl2 t2rwl3 t2rwl4 t2rwl5 t2rwl6 t2rwl7 t2rwl8 t2rwl9 t2rwl10 t2rwl11 t2rwl12 t2rwl13 t2rwl14 t2rwl15
+ t3wwl0 t3wwl1 t3wwl2 t3wwl3 t3wwl4 t3wwl5 t3wwl6 t3wwl7 t3wwl8 t3wwl9 t3wwl10 t3wwl11 t3wwl12 t3wwl13 t3wwl14 t3wwl15
+ t3rwl0 t3rwl1 t3rwl2 t3rwl3 t3rwl4 t3rwl5 t3rwl6 t3rwl7 t3rwl8 t3rwl9 t3rwl10 t3rwl11 t3rwl12 t3rwl13 t3rwl14 t3rwl15
+ vddp 0 bank_rows

*------------------------------------------------------------------------------
* Tile wordlines and column loads
*------------------------------------------------------------------------------
* A ramp on WWL0 and RWL0 of the extracted tile drew 24.3 to 24.6 fF and 15.1
* to 15.5 fF over the three corners, and an inner row has 0.3 fF more wire.
ct0wwl0   t0wwl0  0 {cwwl}
ct0wwl1   t0wwl1  0 {cwwl}
ct0wwl2   t0wwl2  0 {cwwl}
ct0wwl3   t0wwl3  0 {cwwl}
ct0wwl4   t0wwl4  0 {cwwl}
ct0wwl5   t0wwl5  0 {cwwl}
ct0wwl6   t0wwl6  0 {cwwl}
ct0wwl7   t0wwl7  0 {cwwl}
ct0wwl8   t0wwl8  0 {cwwl}
ct0wwl9   t0wwl9  0 {cwwl}
ct0wwl10  t0wwl10 0 {cwwl}
ct0wwl11  t0wwl11 0 {cwwl}
ct0wwl12  t0wwl12 0 {cwwl}
ct0wwl13  t0wwl13 0 {cwwl}
ct0wwl14  t0wwl14 0 {cwwl}
ct0wwl15  t0wwl15 0 {cwwl}
ct0rwl0   t0rwl0  0 {crwl}
ct0rwl1   t0rwl1  0 {crwl}
ct0rwl2   t0rwl2  0 {crwl}
ct0rwl3   t0rwl3  0 {crwl}
ct0rwl4   t0rwl4  0 {crwl}
ct0rwl5   t0rwl5  0 {crwl}
ct0rwl6   t0rwl6  0 {crwl}
ct0rwl7   t0rwl7  0 {crwl}
ct0rwl8   t0rwl8  0 {crwl}
ct0rwl9   t0rwl9  0 {crwl}
ct0rwl10  t0rwl10 0 {crwl}
ct0rwl11  t0rwl11 0 {crwl}
ct0rwl12  t0rwl12 0 {crwl}
ct0rwl13  t0rwl13 0 {crwl}
ct0rwl14  t0rwl14 0 {crwl}
ct0rwl15  t0rwl15 0 {crwl}
ct1wwl0   t1wwl0  0 {cwwl}
ct1wwl1   t1wwl1  0 {cwwl}
ct1wwl2   t1wwl2  0 {cwwl}
ct1wwl3   t1wwl3  0 {cwwl}
ct1wwl4   t1wwl4  0 {cwwl}
ct1wwl5   t1wwl5  0 {cwwl}
ct1wwl6   t1wwl6  0 {cwwl}
ct1wwl7   t1wwl7  0 {cwwl}
ct1wwl8   t1wwl8  0 {cwwl}
ct1wwl9   t1wwl9  0 {cwwl}
ct1wwl10  t1wwl10 0 {cwwl}
ct1wwl11  t1wwl11 0 {cwwl}
ct1wwl12  t1wwl12 0 {cwwl}
ct1wwl13  t1wwl13 0 {cwwl}
ct1wwl14  t1wwl14 0 {cwwl}
ct1wwl15  t1wwl15 0 {cwwl}
ct1rwl0   t1rwl0  0 {crwl}
ct1rwl1   t1rwl1  0 {crwl}
ct1rwl2   t1rwl2  0 {crwl}
ct1rwl3   t1rwl3  0 {crwl}
ct1rwl4   t1rwl4  0 {crwl}
ct1rwl5   t1rwl5  0 {crwl}
ct1rwl6   t1rwl6  0 {crwl}
ct1rwl7   t1rwl7  0 {crwl}
ct1rwl8   t1rwl8  0 {crwl}
ct1rwl9   t1rwl9  0 {crwl}
ct1rwl10  t1rwl10 0 {crwl}
ct1rwl11  t1rwl11 0 {crwl}
ct1rwl12  t1rwl12 0 {crwl}
ct1rwl13  t1rwl13 0 {crwl}
ct1rwl14  t1rwl14 0 {crwl}
ct1rwl15  t1rwl15 0 {crwl}
ct2wwl0   t2wwl0  0 {cwwl}
ct2wwl1   t2wwl1  0 {cwwl}
ct2wwl2   t2wwl2  0 {cwwl}
ct2wwl3   t2wwl3  0 {cwwl}
ct2wwl4   t2wwl4  0 {cwwl}
ct2wwl5   t2wwl5  0 {cwwl}
ct2wwl6   t2wwl6  0 {cwwl}
ct2wwl7   t2wwl7  0 {cwwl}
ct2wwl8   t2wwl8  0 {cwwl}
ct2wwl9   t2wwl9  0 {cwwl}
ct2wwl10  t2wwl10 0 {cwwl}
ct2wwl11  t2wwl11 0 {cwwl}
ct2wwl12  t2wwl12 0 {cwwl}
ct2wwl13  t2wwl13 0 {cwwl}
ct2wwl14  t2wwl14 0 {cwwl}
ct2wwl15  t2wwl15 0 {cwwl}
ct2rwl0   t2rwl0  0 {crwl}
ct2rwl1   t2rwl1  0 {crwl}
ct2rwl2   t2rwl2  0 {crwl}
ct2rwl3   t2rwl3  0 {crwl}
ct2rwl4   t2rwl4  0 {crwl}
ct2rwl5   t2rwl5  0 {crwl}
ct2rwl6   t2rwl6  0 {crwl}
ct2rwl7   t2rwl7  0 {crwl}
ct2rwl8   t2rwl8  0 {crwl}
ct2rwl9   t2rwl9  0 {crwl}
ct2rwl10  t2rwl10 0 {crwl}
ct2rwl11  t2rwl11 0 {crwl}
ct2rwl12  t2rwl12 0 {crwl}
ct2rwl13  t2rwl13 0 {crwl}
ct2rwl14  t2rwl14 0 {crwl}
ct2rwl15  t2rwl15 0 {crwl}
ct3wwl0   t3wwl0  0 {cwwl}
ct3wwl1   t3wwl1  0 {cwwl}
ct3wwl2   t3wwl2  0 {cwwl}
ct3wwl3   t3wwl3  0 {cwwl}
ct3wwl4   t3wwl4  0 {cwwl}
ct3wwl5   t3wwl5  0 {cwwl}
ct3wwl6   t3wwl6  0 {cwwl}
ct3wwl7   t3wwl7  0 {cwwl}
ct3wwl8   t3wwl8  0 {cwwl}
ct3wwl9   t3wwl9  0 {cwwl}
ct3wwl10  t3wwl10 0 {cwwl}
ct3wwl11  t3wwl11 0 {cwwl}
ct3wwl12  t3wwl12 0 {cwwl}
ct3wwl13  t3wwl13 0 {cwwl}
ct3wwl14  t3wwl14 0 {cwwl}
ct3wwl15  t3wwl15 0 {cwwl}
ct3rwl0   t3rwl0  0 {crwl}
ct3rwl1   t3rwl1  0 {crwl}
ct3rwl2   t3rwl2  0 {crwl}
ct3rwl3   t3rwl3  0 {crwl}
ct3rwl4   t3rwl4  0 {crwl}
ct3rwl5   t3rwl5  0 {crwl}
ct3rwl6   t3rwl6  0 {crwl}
ct3rwl7   t3rwl7  0 {crwl}
ct3rwl8   t3rwl8  0 {crwl}
ct3rwl9   t3rwl9  0 {crwl}
ct3rwl10  t3rwl10 0 {crwl}
ct3rwl11  t3rwl11 0 {crwl}
ct3rwl12  t3rwl12 0 {crwl}
ct3rwl13  t3rwl13 0 {crwl}
ct3rwl14  t3rwl14 0 {crwl}
ct3rwl15  t3rwl15 0 {crwl}

* WCLK and PRE_N run across the four tiles' columns (161 um), PRE_N to 32
* read precharge gates of 1 um; LAT and INLAT as in the decoder bench.
cwclk  wclk    0 40f
cpre   pre_n   0 90f
clat   lat     0 10f
cinl   inlat   0 10f
cinln  inlat_n 0 13f

.control
save v(vdd) v(a0_s) v(a1_s) v(a2_s) v(a3_s) v(a4_s) v(a5_s) v(we_s)
+ v(tsel0) v(tsel1) v(tsel2) v(tsel3)
+ v(gwwl0) v(gwwl1) v(gwwl2) v(gwwl3) v(gwwl4) v(gwwl5) v(gwwl6) v(gwwl7) v(gwwl8) v(gwwl9) v(gwwl10) v(gwwl11) v(gwwl12) v(gwwl13) v(gwwl14) v(gwwl15)
+ v(grwl0) v(grwl1) v(grwl2) v(grwl3) v(grwl4) v(grwl5) v(grwl6) v(grwl7) v(grwl8) v(grwl9) v(grwl10) v(grwl11) v(grwl12) v(grwl13) v(grwl14) v(grwl15)
+ v(t0wwl0) v(t0wwl1) v(t0wwl2) v(t0wwl3) v(t0wwl4) v(t0wwl5) v(t0wwl6) v(t0wwl7) v(t0wwl8) v(t0wwl9) v(t0wwl10) v(t0wwl11) v(t0wwl12) v(t0wwl13) v(t0wwl14) v(t0wwl15)
+ v(t0rwl0) v(t0rwl1) v(t0rwl2) v(t0rwl3) v(t0rwl4) v(t0rwl5) v(t0rwl6) v(t0rwl7) v(t0rwl8) v(t0rwl9) v(t0rwl10) v(t0rwl11) v(t0rwl12) v(t0rwl13) v(t0rwl14) v(t0rwl15)
+ v(t1wwl0) v(t1wwl1) v(t1wwl2) v(t1wwl3) v(t1wwl4) v(t1wwl5) v(t1wwl6) v(t1wwl7) v(t1wwl8) v(t1wwl9) v(t1wwl10) v(t1wwl11) v(t1wwl12) v(t1wwl13) v(t1wwl14) v(t1wwl15)
+ v(t1rwl0) v(t1rwl1) v(t1rwl2) v(t1rwl3) v(t1rwl4) v(t1rwl5) v(t1rwl6) v(t1rwl7) v(t1rwl8) v(t1rwl9) v(t1rwl10) v(t1rwl11) v(t1rwl12) v(t1rwl13) v(t1rwl14) v(t1rwl15)
+ v(t2wwl0) v(t2wwl1) v(t2wwl2) v(t2wwl3) v(t2wwl4) v(t2wwl5) v(t2wwl6) v(t2wwl7) v(t2wwl8) v(t2wwl9) v(t2wwl10) v(t2wwl11) v(t2wwl12) v(t2wwl13) v(t2wwl14) v(t2wwl15)
+ v(t2rwl0) v(t2rwl1) v(t2rwl2) v(t2rwl3) v(t2rwl4) v(t2rwl5) v(t2rwl6) v(t2rwl7) v(t2rwl8) v(t2rwl9) v(t2rwl10) v(t2rwl11) v(t2rwl12) v(t2rwl13) v(t2rwl14) v(t2rwl15)
+ v(t3wwl0) v(t3wwl1) v(t3wwl2) v(t3wwl3) v(t3wwl4) v(t3wwl5) v(t3wwl6) v(t3wwl7) v(t3wwl8) v(t3wwl9) v(t3wwl10) v(t3wwl11) v(t3wwl12) v(t3wwl13) v(t3wwl14) v(t3wwl15)
+ v(t3rwl0) v(t3rwl1) v(t3rwl2) v(t3rwl3) v(t3rwl4) v(t3rwl5) v(t3rwl6) v(t3rwl7) v(t3rwl8) v(t3rwl9) v(t3rwl10) v(t3rwl11) v(t3rwl12) v(t3rwl13) v(t3rwl14) v(t3rwl15)
tran 50p 1290n
rusage all > rusage_tran.txt

let vsup  = v(vdd)[0]
let vhalf = 0.5*vsup
let vfull = 0.9*vsup
let vth   = 0.2*vsup
let unset = -1e30

*------------------------------------------------------------------------------
* Highest local wordline of each tile
*------------------------------------------------------------------------------
set write = wwl
set read = rwl
let t = 0
while t < 4
  let r = 0
  let top = v(t$&t$write$&r)
  while r < 16
    let line = v(t$&t$write$&r)
    let top = 0.5*(top + line + abs(top - line))
    let line = v(t$&t$read$&r)
    let top = 0.5*(top + line + abs(top - line))
    let r = r + 1
  end
  let top$&t = top
  let t = t + 1
end

* access of each cycle, from the ideal sources
let code = (v(a0_s) gt vhalf) + 2*(v(a1_s) gt vhalf) + 4*(v(a2_s) gt vhalf)
let code = code + 8*(v(a3_s) gt vhalf) + 16*(v(a4_s) gt vhalf) + 32*(v(a5_s) gt vhalf)
let code = code + 64*(v(we_s) gt vhalf)

*------------------------------------------------------------------------------
* Wanted pulses, pulses in the other tiles, and the tile select race
*------------------------------------------------------------------------------
let pulses  = 0
let missed  = 0
let peak    = 0
let delay_w = 0
let delay_r = 0
let margin  = 1e30
let changes = 0
let last_tile = -1
let last_row  = -1
set last_kind = wwl
let k = 0
while k < 128
  let tk = 10e-9 + 10e-9*k
  let access = unset
  meas tran access find code at=$&tk > /dev/null
  if access < 0
    let missed = missed + 1
    let pulses = pulses + 1
    let k = k + 1
    continue
  end
  let access = floor(access + 0.5)
  let tile = floor(access/16) - 4*floor(access/64)
  let row = access - 16*floor(access/16)
  if access ge 64
    set kind = wwl
  else
    set kind = rwl
  end

  let tend = tk + 6e-9
  let high = unset
  let delay = unset
  meas tran high max v(t$&tile$kind$&row) from=$&tk to=$&tend > /dev/null
  meas tran delay trig v(g$kind$&row) val=$&vhalf rise=1 td=$&tk targ v(t$&tile$kind$&row) val=$&vhalf rise=1 td=$&tk > /dev/null
  if high < vfull | delay = unset
    let missed = missed + 1
  else
    if access ge 64
      let delay_w = max(delay_w, delay)
    else
      let delay_r = max(delay_r, delay)
    end
  end

* The window runs to the next rise, so it takes in the old global select
* falling against the next tile's select.
  let tstart = max(tk, 1e-9)
  let tstop = tk + 10e-9
  let u = 0
  while u < 4
    if u ne tile
      let p = unset
      meas tran p max top$&u from=$&tstart to=$&tstop > /dev/null
      if p > vth | p = unset
        let pulses = pulses + 1
      end
      let peak = max(peak, p)
    end
    let u = u + 1
  end

  if last_tile ge 0 & tile ne last_tile
    let tlast = tk - 9e-9
    let gfall = unset
    let srise = unset
    meas tran gfall when v(g$last_kind$&last_row)=$&vth fall=1 td=$&tlast > /dev/null
    meas tran srise when v(tsel$&tile)=$&vth rise=1 td=$&tlast > /dev/null
    if gfall = unset | srise = unset
      let missed = missed + 1
    else
      let margin = min(margin, srise - gfall)
      let changes = changes + 1
    end
  end
  let last_tile = tile
  let last_row = row
  set last_kind = $kind
  let k = k + 1
end

*------------------------------------------------------------------------------
* Figures
*------------------------------------------------------------------------------
echo "unselected_pulses = $&pulses"
echo "missed_pulses = $&missed"
if pulses = 0 & missed = 0
  let unselected_peak_mv = peak*1e3
  let local_wwl_delay_ns = delay_w*1e9
  let local_rwl_delay_ns = delay_r*1e9
  let tsel_margin_ns = margin*1e9
  echo "unselected_peak_mv = $&unselected_peak_mv"
  echo "local_wwl_delay_ns = $&local_wwl_delay_ns"
  echo "local_rwl_delay_ns = $&local_rwl_delay_ns"
  echo "tsel_margin_ns = $&tsel_margin_ns"
  echo "tile_changes = $&changes"
end
.endc

.end
