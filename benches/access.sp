Ciestor access at row 15, columns 15 and 8

.include ../spice/ciestor.sp
.include macro_harness.sp

* Macro under test, on the array that the sign-off supplies
xdut clk we re a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd 0 sleep ciestor

* Awake throughout: SLEEP held low
vsleep sleep 0 0
.include access_stimulus.sp
.include access_state.sp

* Supplies, up from the start so that the preset cells keep their state
vmacro macro_source 0 {vdd}
rmacro macro_source vdd 0.5
vbench bench_source 0 {vdd}
rbench bench_source vbench 0.5
.csparam supply={vdd}

* Spare sense stage for its trip point: its input ramps slowly over the run
* Near the trip the six-high pull-down stack takes several ns to move SO, so the ramp spans only
* 0.4 to 0.7 VDD (3.6 mV/ns at 1.8 V), in which every corner's trip lies. The lag still reads the
* trip a little high, which lowers the margins taken against it.
vtrip trip_rbl 0 pwl(0 {0.4*vdd} 150n {0.7*vdd})
xtrip trip_rbl 0 trip_so trip_dout vdd vdd 0 sense

* Name the cells as in the extracted array, which is flat below xarray
* Keep every RBL and DOUT, because a write of 0 pulls down the floating RBL of the column beside it
.save v(clk) v(xdut.wl15) v(xdut.xperiphery.wclk15) v(xdut.xperiphery.pchb15) v(trip_rbl) v(trip_so)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15)
+ v(xdut.xarray.xr15c15_q) v(xdut.xarray.xr15c15_qb) v(xdut.xarray.xr15c14_q) v(xdut.xarray.xr15c14_qb)
+ v(xdut.xarray.xr15c9_q) v(xdut.xarray.xr15c9_qb) v(xdut.xarray.xr15c8_q) v(xdut.xarray.xr15c8_qb)
+ v(xdut.xarray.xr15c7_q) v(xdut.xarray.xr15c7_qb)

* KLU solves the macro matrix about three times faster than the default sparse solver
.option klu

.control
run
set wr_singlescale
set wr_vecnames
wrdata access.txt clk xdut.wl15 xdut.xperiphery.wclk15 xdut.xperiphery.pchb15 trip_rbl trip_so
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ xdut.rbl0 xdut.rbl1 xdut.rbl2 xdut.rbl3 xdut.rbl4 xdut.rbl5 xdut.rbl6 xdut.rbl7 xdut.rbl8 xdut.rbl9 xdut.rbl10 xdut.rbl11 xdut.rbl12 xdut.rbl13 xdut.rbl14 xdut.rbl15
+ xdut.xarray.xr15c15_q xdut.xarray.xr15c15_qb xdut.xarray.xr15c14_q xdut.xarray.xr15c14_qb
+ xdut.xarray.xr15c9_q xdut.xarray.xr15c9_qb xdut.xarray.xr15c8_q xdut.xarray.xr15c8_qb
+ xdut.xarray.xr15c7_q xdut.xarray.xr15c7_qb
.endc
.end
