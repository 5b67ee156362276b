Ciestor 64x4 march of all 64 words, both patterns

.include ../spice/ciestor_64x4.sp
.include x4_harness.sp

* Macro under test, on the array that the sign-off supplies
xdut clk we re a0 a1 a2 a3 a4 a5 din0 din1 din2 din3 dout0 dout1 dout2 dout3 vdd 0 sleep ciestor_64x4

* Awake throughout: SLEEP held low
vsleep sleep 0 0
.include x4_march_full_stimulus.sp
.include x4_march_state.sp

* Supplies, up from the start so that the preset cells keep their state
vmacro macro_source 0 {vdd}
rmacro macro_source vdd 0.5
vbench bench_source 0 {vdd}
rbench bench_source vbench 0.5

* Keep both rows' storage nodes, which the post checks after every write
.include x4_march_saves.sp

* KLU solves the macro matrix about three times faster than the default sparse solver
.option klu

.control
run
set wr_singlescale
set wr_vecnames
wrdata x4_march_full.txt all
.endc
.end
