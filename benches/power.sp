Ciestor supply current, alternating write and read at 50 MHz

.include ../spice/ciestor.sp
.include macro_harness.sp

* Macro under test, on the array that the sign-off supplies
xdut clk we re a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd 0 sleep ciestor

* Awake throughout: SLEEP held low
vsleep sleep 0 0
.include power_stimulus.sp
.include power_state.sp

* Supplies, up from the start so that the preset cells keep their state
vmacro macro_source 0 {vdd}
rmacro macro_source vdd 0.5
vbench bench_source 0 {vdd}
rbench bench_source vbench 0.5

.save vmacro#branch v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* KLU solves the macro matrix about three times faster than the default sparse solver
.option klu

.control
run
set wr_singlescale
set wr_vecnames
wrdata power.txt i(vmacro) q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc
.end
