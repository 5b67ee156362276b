Ciestor access at row 15, columns 15 and 8

.include ../spice/ciestor.sp
.include macro_harness.sp

* Macro under test, on the array that the sign-off supplies
xdut clk we re a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd 0 ciestor
.include access_stimulus.sp
.include access_state.sp

* Supplies, up from the start so that the preset cells keep their state
vmacro macro_source 0 {vdd}
rmacro macro_source vdd 0.5
vbench bench_source 0 {vdd}
rbench bench_source vbench 0.5
.csparam supply={vdd}

* Spare sense stage for its trip point: its input ramps slowly from 0 to VDD over the run
* (12 mV/ns at 1.8 V, so the stage's 0.1 ns delay moves the trip by about 1 mV)
vtrip trip_rbl 0 pwl(0 0 150n {vdd})
xtrip trip_rbl trip_so trip_dout vdd 0 sense

* Name the cells as in the extracted array, which is flat below xarray
.save v(clk) v(dout15) v(dout14) v(dout9) v(dout8) v(dout7)
+ v(xdut.wl15) v(xdut.xperiphery.wclk15) v(xdut.xperiphery.pchb15) v(xdut.rbl15) v(xdut.rbl8)
+ v(xdut.xarray.xr15c15_q) v(xdut.xarray.xr15c15_qb) v(xdut.xarray.xr15c14_q) v(xdut.xarray.xr15c14_qb)
+ v(xdut.xarray.xr15c9_q) v(xdut.xarray.xr15c9_qb) v(xdut.xarray.xr15c8_q) v(xdut.xarray.xr15c8_qb)
+ v(xdut.xarray.xr15c7_q) v(xdut.xarray.xr15c7_qb) v(trip_rbl) v(trip_so)

* KLU solves the macro matrix about three times faster than the default sparse solver
.option klu

.control
run
set wr_singlescale
set wr_vecnames
wrdata access.txt clk dout15 dout14 dout9 dout8 dout7 xdut.wl15 xdut.xperiphery.wclk15 xdut.xperiphery.pchb15 xdut.rbl15 xdut.rbl8
+ xdut.xarray.xr15c15_q xdut.xarray.xr15c15_qb xdut.xarray.xr15c14_q xdut.xarray.xr15c14_qb
+ xdut.xarray.xr15c9_q xdut.xarray.xr15c9_qb xdut.xarray.xr15c8_q xdut.xarray.xr15c8_qb
+ xdut.xarray.xr15c7_q xdut.xarray.xr15c7_qb trip_rbl trip_so
.endc
.end
