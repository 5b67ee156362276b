Ciestor decoder and clock generator timing

.include spice/ciestor_decoder.sp

* feed the supply
vsupply vdd 0 {vdd}
vground vss 0 0

* drive the clock and inputs through 300 ohm with 100 ps edges
vclk clk_source 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clk_source clk 300
va0 a0_source 0 PWL(0 {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd} 85n {vdd} 85.1n 0)
ra0 a0_source a0 300
va1 a1_source 0 PWL(0 {vdd} 65n {vdd} 65.1n 0)
ra1 a1_source a1 300
va2 a2_source 0 PWL(0 {vdd} 65n {vdd} 65.1n 0)
ra2 a2_source a2 300
va3 a3_source 0 PWL(0 {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd} 85n {vdd} 85.1n 0)
ra3 a3_source a3 300
vwe we_source 0 PWL(0 {vdd} 25n {vdd} 25.1n 0 45n 0 45.1n {vdd} 65n {vdd} 65.1n 0 85n 0 85.1n {vdd} 105n {vdd} 105.1n 0)
rwe we_source we 300
vre re_source 0 PWL(0 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0 65n 0 65.1n {vdd} 85n {vdd} 85.1n 0 105n 0 105.1n {vdd})
rre re_source re 300

* place the clock generator and the decoder
* feed their gates from VDDP through the macro's sleep header, awake, with the n-wells on vdd
xheader vss vdd vddp vss sleep_header
xclock clk we re pchbf vss pchb wclk rclk vddp vdd vss clock_gen
xdecoder a0 a1 a2 a3 wclk rclk vss
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vddp vdd vss ciestor_decoder

* carry PCHB across 16 columns to column 15
* Four segments of about 50 ohm and 30 fF of precharge gates and metal each.
rpchb1 pchb pchb1 50
cpchb1 pchb1 0 30f
rpchb2 pchb1 pchb2 50
cpchb2 pchb2 0 30f
rpchb3 pchb2 pchb3 50
cpchb3 pchb3 0 30f
rpchb4 pchb3 pchbf 50
cpchb4 pchbf 0 30f

* load the clocks with the write drivers and wire
* The 80 fF estimate also counts the 16 row drivers, which are simulated here as well, so these
* loads are about 40 fF heavy.
cwclk wclk 0 80f
crclk rclk 0 80f

* load each word line with 32 gates and 56 um of metal
cwl0 wl0 0 30f
cwl1 wl1 0 30f
cwl2 wl2 0 30f
cwl3 wl3 0 30f
cwl4 wl4 0 30f
cwl5 wl5 0 30f
cwl6 wl6 0 30f
cwl7 wl7 0 30f
cwl8 wl8 0 30f
cwl9 wl9 0 30f
cwl10 wl10 0 30f
cwl11 wl11 0 30f
cwl12 wl12 0 30f
cwl13 wl13 0 30f
cwl14 wl14 0 30f
cwl15 wl15 0 30f
crwl0 rwl0 0 30f
crwl1 rwl1 0 30f
crwl2 rwl2 0 30f
crwl3 rwl3 0 30f
crwl4 rwl4 0 30f
crwl5 rwl5 0 30f
crwl6 rwl6 0 30f
crwl7 rwl7 0 30f
crwl8 rwl8 0 30f
crwl9 rwl9 0 30f
crwl10 rwl10 0 30f
crwl11 rwl11 0 30f
crwl12 rwl12 0 30f
crwl13 rwl13 0 30f
crwl14 rwl14 0 30f
crwl15 rwl15 0 30f

.save v(vdd) v(vddp) v(clk) v(pchbf) v(wclk) v(rclk)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)

.tran 100p 125n

.control
set num_threads=1
run

* take thresholds from the supply
meas tran supply find v(vdd) at=1n > /dev/null
let low = 0.1 * supply
let half = 0.5 * supply
let high = 0.9 * supply

* check the idle state before the first edge
echo "checking the idle state"
let idle_peak = 0
meas tran peak max v(pchbf) from=1n to=9.5n > /dev/null
let idle_peak = max(idle_peak, peak)
meas tran peak max v(wclk) from=1n to=9.5n > /dev/null
let idle_peak = max(idle_peak, peak)
meas tran peak max v(rclk) from=1n to=9.5n > /dev/null
let idle_peak = max(idle_peak, peak)
let j = 0
while j < 16
  meas tran peak max v(wl$&j) from=1n to=9.5n > /dev/null
  let idle_peak = max(idle_peak, peak)
  meas tran peak max v(rwl$&j) from=1n to=9.5n > /dev/null
  let idle_peak = max(idle_peak, peak)
  let j = j + 1
end
if idle_peak > low
  echo "ERROR: PCHBF, a clock or a word line is not low before the first edge"
end

* list the rows: write 15, read 15, write 6, read 9, write 0, read 0
let row = vector(6)
let row[0] = 15
let row[1] = 15
let row[2] = 6
let row[3] = 9
let row[4] = 0
let row[5] = 0

* time the access path at row 15
meas tran clk_wl trig v(clk) val=$&half rise=1 targ v(wl15) val=$&half rise=1 > /dev/null
meas tran clk_rwl trig v(clk) val=$&half rise=2 targ v(rwl15) val=$&half rise=1 > /dev/null
let clk_wl_ns = clk_wl * 1e9
let clk_rwl_ns = clk_rwl * 1e9

* measure both precharge margins in every cycle
* A failed measure keeps its old value, so every time is reset first and checked after.
let margin_rise_ns = 1e3
let margin_fall_ns = 1e3
let missed = 0
let k = 0
while k < 6
  let count = k + 1
  let clock_count = floor(k / 2) + 1
  let r = row[k]
  let pchbf_up = -1
  let pchbf_down = -1
  let clock_up = -1
  let line_down = -1
  meas tran pchbf_up when v(pchbf)=$&high rise=$&count > /dev/null
  meas tran pchbf_down when v(pchbf)=$&high fall=$&count > /dev/null
  if k % 2 = 0
    meas tran clock_up when v(wclk)=$&low rise=$&clock_count > /dev/null
    meas tran line_down when v(wl$&r)=$&low fall=1 > /dev/null
  else
    meas tran clock_up when v(rclk)=$&low rise=$&clock_count > /dev/null
    meas tran line_down when v(rwl$&r)=$&low fall=1 > /dev/null
  end
  if (pchbf_up < 0) | (pchbf_down < 0) | (clock_up < 0) | (line_down < 0)
    let missed = missed + 1
    echo "cycle $&k, row $&r: an edge of PCHBF, the clock or the selected line is missing"
  else
    let rise_ns = (clock_up - pchbf_up) * 1e9
    let fall_ns = (pchbf_down - line_down) * 1e9
    echo "cycle $&k, row $&r: precharge off $&rise_ns ns before the clock, on $&fall_ns ns after the line"
    let margin_rise_ns = min(margin_rise_ns, rise_ns)
    let margin_fall_ns = min(margin_fall_ns, fall_ns)
  end
  let k = k + 1
end

* fail both margins where an edge is missing
* A cycle without its edges has no margin, so a missing line must not read as a pass. The wrong
* rows below say which line it was.
if missed > 0
  echo "$&missed cycles miss an edge, so both margins print as -1 ns"
  let margin_rise_ns = -1
  let margin_fall_ns = -1
end

* count lines that rise unselected or fail to rise
echo "checking every word line in every cycle"
let wrong_rows = 0
let k = 0
while k < 6
  let from = 5e-9 + 20e-9 * k
  let to = from + 20e-9
  let write = (k % 2 = 0)
  let j = 0
  while j < 16
    let selected = (j = row[k])
    meas tran peak max v(wl$&j) from=$&from to=$&to > /dev/null
    if selected & write
      let wrong_rows = wrong_rows + (peak lt high)
    else
      let wrong_rows = wrong_rows + (peak gt low)
    end
    meas tran peak max v(rwl$&j) from=$&from to=$&to > /dev/null
    if selected & (write = 0)
      let wrong_rows = wrong_rows + (peak lt high)
    else
      let wrong_rows = wrong_rows + (peak gt low)
    end
    let j = j + 1
  end
  let k = k + 1
end

* find the lowest VDDP behind the header
meas tran vddp_min_v min v(vddp) from=5n to=125n > /dev/null

print clk_wl_ns clk_rwl_ns margin_rise_ns margin_fall_ns wrong_rows vddp_min_v
.endc

.end
