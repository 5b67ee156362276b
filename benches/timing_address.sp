Ciestor address, WE and RE setup and hold

.include spice/ciestor_decoder.sp
.include spice/ciestor_column.sp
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
rdin din_source din 300

* place the clock generator and the decoder
* Feed the periphery's gates from VDDP through the macro's sleep header, awake, as in the macro
xheader vss vdd vddp vss sleep_header
xclock clk we re pchbf vss pchb wclk rclk vddp vdd vss clock_gen
xdecoder a0 a1 a2 a3 wclk rclk vss
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vddp vdd vss ciestor_decoder

* carry PCHB across 16 columns to column 15
rpchb1 pchb pchb1 50
cpchb1 pchb1 0 30f
rpchb2 pchb1 pchb2 50
cpchb2 pchb2 0 30f
rpchb3 pchb2 pchb3 50
cpchb3 pchb3 0 30f
rpchb4 pchb3 pchbf 50
cpchb4 pchbf 0 30f

* load the clocks with the other write drivers and wire
cwclk wclk 0 80f
crclk rclk 0 80f

* load each word line with the rest of its row
* The 30 fF stands for 32 gates and 56 um of metal, so with the one cell placed here each line is
* about one cell heavy.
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

* place column 15 with a cell on every row
xcolumn pchbf wclk din vss bl blb rbl dout vddp vdd vss ciestor_column
xcell0 bl blb rbl wl0 rwl0 vdd vss bitcell
xcell1 bl blb rbl wl1 rwl1 vdd vss bitcell
xcell2 bl blb rbl wl2 rwl2 vdd vss bitcell
xcell3 bl blb rbl wl3 rwl3 vdd vss bitcell
xcell4 bl blb rbl wl4 rwl4 vdd vss bitcell
xcell5 bl blb rbl wl5 rwl5 vdd vss bitcell
xcell6 bl blb rbl wl6 rwl6 vdd vss bitcell
xcell7 bl blb rbl wl7 rwl7 vdd vss bitcell
xcell8 bl blb rbl wl8 rwl8 vdd vss bitcell
xcell9 bl blb rbl wl9 rwl9 vdd vss bitcell
xcell10 bl blb rbl wl10 rwl10 vdd vss bitcell
xcell11 bl blb rbl wl11 rwl11 vdd vss bitcell
xcell12 bl blb rbl wl12 rwl12 vdd vss bitcell
xcell13 bl blb rbl wl13 rwl13 vdd vss bitcell
xcell14 bl blb rbl wl14 rwl14 vdd vss bitcell
xcell15 bl blb rbl wl15 rwl15 vdd vss bitcell

* add the bitline wires
cbl bl 0 8f
cblb blb 0 8f
crbl rbl 0 8f

* load DOUT with its wire and a flip-flop clocked by the inverted clock
* The 25 fF stands for the other 15 flip-flops' clock pins.
cdout dout 0 5f
xclockb clk vss vss vdd vdd clkb sky130_fd_sc_hd__clkinv_4
cclockb clkb 0 25f
xcapture clkb dout vss vss vdd vdd qout sky130_fd_sc_hd__dfxtp_1

* Every point is judged by ciestor.timing from the saved waveforms. The stimulus sets the cells'
* starting states.
.save v(vdd) v(clk) v(clkb) v(a0) v(a1) v(a2) v(a3) v(we)
+ v(re) v(din) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5)
+ v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13)
+ v(wl14) v(wl15) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5)
+ v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13)
+ v(rwl14) v(rwl15) v(dout) v(qout) v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb)
+ v(xcell2.q) v(xcell2.qb) v(xcell3.q) v(xcell3.qb) v(xcell4.q) v(xcell4.qb) v(xcell5.q) v(xcell5.qb)
+ v(xcell6.q) v(xcell6.qb) v(xcell7.q) v(xcell7.qb) v(xcell8.q) v(xcell8.qb) v(xcell9.q) v(xcell9.qb)
+ v(xcell10.q) v(xcell10.qb) v(xcell11.q) v(xcell11.qb) v(xcell12.q) v(xcell12.qb) v(xcell13.q) v(xcell13.qb)
+ v(xcell14.q) v(xcell14.qb) v(xcell15.q) v(xcell15.qb)

* Tighten the truncation check, because the growth of read access and write time is judged
* against 10 %. With the default trtol a read of 0 at tt came out up to 1.5 % long and moved by 4 %
* between runs, while trtol=1 with a 1 ns tmax matched chgtol=1e-16 within 0.2 %.
.option trtol=1
.tran 50p {timing_stop} 0 1n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata timing_address.txt v(vdd) v(clk) v(clkb) v(a0) v(a1) v(a2) v(a3) v(we) v(re) v(din) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15) v(dout) v(qout) v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb) v(xcell2.q) v(xcell2.qb) v(xcell3.q) v(xcell3.qb) v(xcell4.q) v(xcell4.qb) v(xcell5.q) v(xcell5.qb) v(xcell6.q) v(xcell6.qb) v(xcell7.q) v(xcell7.qb) v(xcell8.q) v(xcell8.qb) v(xcell9.q) v(xcell9.qb) v(xcell10.q) v(xcell10.qb) v(xcell11.q) v(xcell11.qb) v(xcell12.q) v(xcell12.qb) v(xcell13.q) v(xcell13.qb) v(xcell14.q) v(xcell14.qb) v(xcell15.q) v(xcell15.qb)
meas tran supply_v find v(vdd) at=1n
.endc

.end
