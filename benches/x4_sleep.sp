Ciestor 64x4 macro in sleep with VDDP collapsed, array and periphery apart

.include ../spice/ciestor_64x4.sp

* feed the periphery and the array from their own supplies at the same voltage
vperiphery vdd_periphery 0 {vdd}
varray vdd_array 0 {vdd}
vground vss 0 0
vground_array vss_array 0 0

* hold SLEEP high and every other input low through 300 ohm
vhigh high 0 {vdd}
rsleep high sleep 300
vlow low 0 0
rclk low clk 300
rwe low we 300
rre low re 300
ra0 low a0 300
ra1 low a1 300
ra2 low a2 300
ra3 low a3 300
ra4 low a4 300
ra5 low a5 300
rdin0 low din0 300
rdin1 low din1 300
rdin2 low din2 300
rdin3 low din3 300

* place the periphery and the array as the macro joins them
xperiphery vdd_periphery vss sleep clk we re a0 a1 a2 a3 a4 a5 din0 din1 din2 din3 dout0 dout1 dout2 dout3
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 ciestor_64x4_periphery
xarray
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd_array vss_array ciestor_array

* Lower gmin, because the default 1e-12 S puts about 2 pA across every junction, as much as a cell leaks
.option gmin=1e-16

* Leave KLU out: at this gmin its operating point failed both kinds of gmin stepping on the
* 16x16 macro, where the default solver converges

* Start with VDDP collapsed to VSS, every cell on the checkerboard
.ic v(xperiphery.vddp)=0

* Start the way selects at VSS too: with VDDP collapsed nothing drives them, and at tt 37 C the
* operating point stalled in gmin stepping on their singular nodes
.ic v(xperiphery.cs0)=0 v(xperiphery.cs1)=0 v(xperiphery.cs2)=0 v(xperiphery.cs3)=0
.include x4_sleep_state.sp
.include x4_sleep_saves.sp

* The window is 10 to 20 ns. At gmin 1e-16 each 1 ns step takes several Newton iterations, so the
* run is half as long as the 16 x 16 idle and sleep runs.
.tran 100p 20n 0 1n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata x4_sleep.txt all
.endc

.end
