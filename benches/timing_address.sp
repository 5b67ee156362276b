Ciestor address, WE and RE setup and hold

.include spice/ciestor_decoder.sp
.include timing_address_stimulus.sp

* feed the supply
vsupply vdd 0 {vdd}
vground vss 0 0

* drive the clock and inputs through 300 ohm with 100 ps edges
vclk clk_source 0 PULSE(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk clk_source clk 300
ra0 a0_source a0 300
ra1 a1_source a1 300
ra2 a2_source a2 300
ra3 a3_source a3 300
rwe we_source we 300
rre re_source re 300

* place the clock generator and the decoder
xclock clk we re pchbf pchb wclk rclk vdd vss clock_gen
xdecoder a0 a1 a2 a3 wclk rclk
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vss ciestor_decoder

* carry PCHB across 16 columns to column 15
rpchb1 pchb pchb1 50
cpchb1 pchb1 0 30f
rpchb2 pchb1 pchb2 50
cpchb2 pchb2 0 30f
rpchb3 pchb2 pchb3 50
cpchb3 pchb3 0 30f
rpchb4 pchb3 pchbf 50
cpchb4 pchbf 0 30f

* load the clocks with the write drivers and wire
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

* Every cycle is judged by ciestor.timing: it passes when its selected line reaches 90 % of VDD
* and no other WL or RWL passes 10 %. The setup (hold) of an input is the smallest offset before
* the rising (after the falling) edge that passes with every larger offset passing.
.save v(vdd) v(clk) v(a0) v(a1) v(a2) v(a3) v(we) v(re)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)

.tran 50p {timing_stop} 0 0.5n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata timing_address.txt v(vdd) v(clk) v(a0) v(a1) v(a2) v(a3) v(we) v(re) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
meas tran supply_v find v(vdd) at=1n
.endc

.end
