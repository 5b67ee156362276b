Ciestor write data and WE setup and hold

.include spice/ciestor_decoder.sp
.include spice/ciestor_column.sp
.include timing_data_stimulus.sp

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

* place the clock generator and the decoder, row 15 selected throughout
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

* place column 15 with the written cell at row 15 and unselected cells on the other rows
xcolumn pchbf wclk din vss bl blb rbl dout vddp vdd vss ciestor_column
xcell15 bl blb rbl wl15 rwl15 vdd vss bitcell
xcell0 bl blb rbl vss vss vdd vss bitcell
xcell1 bl blb rbl vss vss vdd vss bitcell
xcell2 bl blb rbl vss vss vdd vss bitcell
xcell3 bl blb rbl vss vss vdd vss bitcell
xcell4 bl blb rbl vss vss vdd vss bitcell
xcell5 bl blb rbl vss vss vdd vss bitcell
xcell6 bl blb rbl vss vss vdd vss bitcell
xcell7 bl blb rbl vss vss vdd vss bitcell
xcell8 bl blb rbl vss vss vdd vss bitcell
xcell9 bl blb rbl vss vss vdd vss bitcell
xcell10 bl blb rbl vss vss vdd vss bitcell
xcell11 bl blb rbl vss vss vdd vss bitcell
xcell12 bl blb rbl vss vss vdd vss bitcell
xcell13 bl blb rbl vss vss vdd vss bitcell
xcell14 bl blb rbl vss vss vdd vss bitcell

* add the bitline and DOUT wires
cbl bl 0 8f
cblb blb 0 8f
crbl rbl 0 8f
cdout dout 0 5f

* Every point is judged by ciestor.timing from the saved waveforms. The stimulus sets the cells'
* starting states.
.save v(vdd) v(clk) v(we) v(din) v(wl15) v(xcell0.q) v(xcell0.qb) v(xcell1.q)
+ v(xcell1.qb) v(xcell2.q) v(xcell2.qb) v(xcell3.q) v(xcell3.qb) v(xcell4.q) v(xcell4.qb) v(xcell5.q)
+ v(xcell5.qb) v(xcell6.q) v(xcell6.qb) v(xcell7.q) v(xcell7.qb) v(xcell8.q) v(xcell8.qb) v(xcell9.q)
+ v(xcell9.qb) v(xcell10.q) v(xcell10.qb) v(xcell11.q) v(xcell11.qb) v(xcell12.q) v(xcell12.qb) v(xcell13.q)
+ v(xcell13.qb) v(xcell14.q) v(xcell14.qb) v(xcell15.q) v(xcell15.qb)

* The default truncation check is kept here, because this testbench times only writes. At tt
* their time from CLK came out about 4 % long against a fixed 5 ps step, but within 0.4 % from
* cycle to cycle, which is what the 10 % growth rule compares. trtol=1 cost 74 % more CPU time.
.tran 50p {timing_stop} 0 0.5n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata timing_data.txt v(vdd) v(clk) v(we) v(din) v(wl15) v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb) v(xcell2.q) v(xcell2.qb) v(xcell3.q) v(xcell3.qb) v(xcell4.q) v(xcell4.qb) v(xcell5.q) v(xcell5.qb) v(xcell6.q) v(xcell6.qb) v(xcell7.q) v(xcell7.qb) v(xcell8.q) v(xcell8.qb) v(xcell9.q) v(xcell9.qb) v(xcell10.q) v(xcell10.qb) v(xcell11.q) v(xcell11.qb) v(xcell12.q) v(xcell12.qb) v(xcell13.q) v(xcell13.qb) v(xcell14.q) v(xcell14.qb) v(xcell15.q) v(xcell15.qb)
meas tran supply_v find v(vdd) at=1n
.endc

.end
