Ciestor output hold and capture at the DOUT flip-flop

.include spice/ciestor_decoder.sp
.include spice/ciestor_column.sp
.include timing_output_stimulus.sp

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

* drive the second flop's data from a kit buffer
xflopdata flop_d_source vss vss vdd vdd flop_d sky130_fd_sc_hd__buf_1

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

* place column 15 with the cell at row 15 and the other rows' cells
xcolumn pchbf wclk din vss bl blb rbl dout vddp vdd vss ciestor_column
xcell bl blb rbl wl15 rwl15 vdd vss bitcell
xload0 bl blb rbl vss vss vdd vss bitcell
xload1 bl blb rbl vss vss vdd vss bitcell
xload2 bl blb rbl vss vss vdd vss bitcell
xload3 bl blb rbl vss vss vdd vss bitcell
xload4 bl blb rbl vss vss vdd vss bitcell
xload5 bl blb rbl vss vss vdd vss bitcell
xload6 bl blb rbl vss vss vdd vss bitcell
xload7 bl blb rbl vss vss vdd vss bitcell
xload8 bl blb rbl vss vss vdd vss bitcell
xload9 bl blb rbl vss vss vdd vss bitcell
xload10 bl blb rbl vss vss vdd vss bitcell
xload11 bl blb rbl vss vss vdd vss bitcell
xload12 bl blb rbl vss vss vdd vss bitcell
xload13 bl blb rbl vss vss vdd vss bitcell
xload14 bl blb rbl vss vss vdd vss bitcell

* add the bitline wires
cbl bl 0 8f
cblb blb 0 8f
crbl rbl 0 8f

* load DOUT with its wire and a flip-flop clocked by the inverted clock
* The second flip-flop shares that clock, and 25 fF stands for the other 14 flip-flops' clock pins.
cdout dout 0 5f
xclockb clk vss vss vdd vdd clkb sky130_fd_sc_hd__clkinv_4
cclockb clkb 0 25f
xcapture clkb dout vss vss vdd vdd qout sky130_fd_sc_hd__dfxtp_1
xflop clkb flop_d vss vss vdd vdd flop_q sky130_fd_sc_hd__dfxtp_1

* start the cell at 0 and the other rows at 1
.ic v(xcell.q)=0 v(xcell.qb)={vdd}
.ic v(xload0.q)={vdd} v(xload0.qb)=0 v(xload1.q)={vdd} v(xload1.qb)=0
.ic v(xload2.q)={vdd} v(xload2.qb)=0 v(xload3.q)={vdd} v(xload3.qb)=0
.ic v(xload4.q)={vdd} v(xload4.qb)=0 v(xload5.q)={vdd} v(xload5.qb)=0
.ic v(xload6.q)={vdd} v(xload6.qb)=0 v(xload7.q)={vdd} v(xload7.qb)=0
.ic v(xload8.q)={vdd} v(xload8.qb)=0 v(xload9.q)={vdd} v(xload9.qb)=0
.ic v(xload10.q)={vdd} v(xload10.qb)=0 v(xload11.q)={vdd} v(xload11.qb)=0
.ic v(xload12.q)={vdd} v(xload12.qb)=0 v(xload13.q)={vdd} v(xload13.qb)=0
.ic v(xload14.q)={vdd} v(xload14.qb)=0

* Each read of 0 is timed by ciestor.timing: toh is CLK at 50 % falling to DOUT at 10 % rising.
* The second flop's data edge moves from 0.3 ns after its clock edge to 0.2 ns before it, and its
* hold is the smallest offset, at the data's 10 % departure, that still captures the old value.
.save v(vdd) v(clk) v(clkb) v(dout) v(flop_d) v(flop_q)

* Cap the step at 50 ps, because DOUT's edge and the flip-flop's capture are timed. At 0.5 ns toh
* came out 2.6 % shorter at ff, and at 20 ps and 10 ps ngspice stopped with a time step too small.
* trtol=1 with a 1 ns tmax matched this at tt but put the flip-flop's hold 48 ps early at ss.
.tran 50p {timing_stop} 0 50p

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata timing_output.txt v(vdd) v(clk) v(clkb) v(dout) v(flop_d) v(flop_q)
meas tran supply_v find v(vdd) at=1n
.endc

.end
