Ciestor model reference: read at row 15 of the extracted macro

.include ../spice/ciestor.sp
.include macro_harness.sp

* Place the macro on the array that the sign-off supplies
xdut clk we re a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd 0 sleep ciestor

* Awake throughout: SLEEP held low
vsleep sleep 0 0

* Write the inverse word and the word at row 15, then read it
.include model_stimulus.sp

* Feed the supplies from the start
vmacro macro_source 0 {vdd}
rmacro macro_source vdd 0.5
vbench bench_source 0 {vdd}
rbench bench_source vbench 0.5

* Save top-level nets only
* A command bench gets no name mapping, so nothing inside the extracted array is probed.
.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* KLU solves the macro matrix about three times faster than the default sparse solver
.option klu

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata model_macro.txt clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
let macro_points = length(time)
print macro_points
.endc
.end
