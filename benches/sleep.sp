Ciestor retention mode: wake from a collapsed VDDP, or entry from an access

.include ../spice/ciestor.sp
.include macro_harness.sp

* Macro under test, on the array that the sign-off supplies
xdut clk we re a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd 0 sleep ciestor

* Drive SLEEP through a kit buffer, as every other input
* SLEEP carries the header's gate, 32 clamps and 16 DOUT stages, about ten times the load of CLK,
* so it takes buf_8, which keeps its edges close to those of the buf_2 on CLK. ciestor.sleep writes
* the sources of SLEEP and the harness, the start of VDDP and the time step of each case, from the
* corner's t_wake and tOH.
xbsleep ssleep 0 0 vbench vbench sleep sky130_fd_sc_hd__buf_8

* Supplies, up from the start so that the preset cells keep their state
vmacro macro_source 0 {vdd}
rmacro macro_source vdd 0.5
vbench bench_source 0 {vdd}
rbench bench_source vbench 0.5

* Set every cell to the checkerboard
.include sleep_state.sp

* Keep the storage nodes, the supply current and every line that a figure needs
.include sleep_saves.sp
.save v(clk) v(sleep) v(xdut.xperiphery.vddp)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7)
+ v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
+ v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7)
+ v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* KLU solves the macro matrix about three times faster than the default sparse solver
* Skip the plain Newton iterations of the operating point: they fail on this macro and gmin
* stepping then finds it, and each iteration costs about 0.1 s here, mostly for the .ic nodes.
.option klu noopiter

* Raise gmin tenfold, to 1e-11 S. At fs with VDDP at 0 V every gmin and source stepping of the
* operating point failed at the default, and ngspice's last resort, a transient operating point,
* took minutes and did not hold VDDP at its .ic. The added 18 pA a junction is far below every
* current that this bench takes.
.option gmin=1e-11

.control
set num_threads=1
run
let points = length(time)
print points
set wr_singlescale
set wr_vecnames
wrdata sleep.txt all
.endc
.end
