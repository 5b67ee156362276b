Ciestor 64x4 supply current, alternating write and read at 50 MHz

.include ../spice/ciestor_64x4.sp
.include x4_harness.sp

* Macro under test, on the array that the sign-off supplies
xdut clk we re a0 a1 a2 a3 a4 a5 din0 din1 din2 din3 dout0 dout1 dout2 dout3 vdd 0 sleep ciestor_64x4

* Awake throughout: SLEEP held low
vsleep sleep 0 0
.include x4_power_stimulus.sp
.include x4_power_state.sp

* Supplies, up from the start so that the preset cells keep their state
vmacro macro_source 0 {vdd}
rmacro macro_source vdd 0.5
vbench bench_source 0 {vdd}
rbench bench_source vbench 0.5

.save vmacro#branch v(q0) v(q1) v(q2) v(q3)

* KLU solves the macro matrix about three times faster than the default sparse solver
.option klu

.control
run
set wr_singlescale
set wr_vecnames
wrdata x4_power.txt i(vmacro) q0 q1 q2 q3
.endc
.end
