Ciestor model block run: wake from sleep

.include ../spice/ciestor_decoder.sp
.include ../spice/ciestor_column.sp

* Feed the supplies as in the macro benches
vmacro macro_source 0 {vdd}
rmacro macro_source vdd 0.5
vbench bench_source 0 {vdd}
rbench bench_source vbench 0.5

* Hold CLK low and drop SLEEP at 2 ns, each through a kit buffer as the harness drives its inputs
vsclk sclk 0 0
xbclk sclk 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
vssleep ssleep 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xbsleep ssleep 0 0 vbench vbench sleep sky130_fd_sc_hd__buf_2

* Load DOUT with the harness's flip-flops and their clock inverter
xclkb clk 0 0 vbench vbench clkb sky130_fd_sc_hd__clkinv_4
xff0 clkb dout0 0 0 vbench vbench q0 sky130_fd_sc_hd__dfxtp_1
xff1 clkb dout1 0 0 vbench vbench q1 sky130_fd_sc_hd__dfxtp_1
xff2 clkb dout2 0 0 vbench vbench q2 sky130_fd_sc_hd__dfxtp_1
xff3 clkb dout3 0 0 vbench vbench q3 sky130_fd_sc_hd__dfxtp_1
xff4 clkb dout4 0 0 vbench vbench q4 sky130_fd_sc_hd__dfxtp_1
xff5 clkb dout5 0 0 vbench vbench q5 sky130_fd_sc_hd__dfxtp_1
xff6 clkb dout6 0 0 vbench vbench q6 sky130_fd_sc_hd__dfxtp_1
xff7 clkb dout7 0 0 vbench vbench q7 sky130_fd_sc_hd__dfxtp_1
xff8 clkb dout8 0 0 vbench vbench q8 sky130_fd_sc_hd__dfxtp_1
xff9 clkb dout9 0 0 vbench vbench q9 sky130_fd_sc_hd__dfxtp_1
xff10 clkb dout10 0 0 vbench vbench q10 sky130_fd_sc_hd__dfxtp_1
xff11 clkb dout11 0 0 vbench vbench q11 sky130_fd_sc_hd__dfxtp_1
xff12 clkb dout12 0 0 vbench vbench q12 sky130_fd_sc_hd__dfxtp_1
xff13 clkb dout13 0 0 vbench vbench q13 sky130_fd_sc_hd__dfxtp_1
xff14 clkb dout14 0 0 vbench vbench q14 sky130_fd_sc_hd__dfxtp_1
xff15 clkb dout15 0 0 vbench vbench q15 sky130_fd_sc_hd__dfxtp_1

* Start from a VDDP collapsed to VSS
xheader sleep vdd vddp 0 sleep_header
.ic v(vddp)=0

* Place the clock generator, CLK low, in a read as in the word line run
xclock clk 0 vdd pchbf sleep pchb wclk rclk vddp vdd 0 clock_gen

* Carry PCHB across the columns and back from column 15 as in the macro
rpchb0 pchb pchb0 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb0 pchb0 0 1f
rpchb1 pchb0 pchb1 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb1 pchb1 0 1f
rpchb2 pchb1 pchb2 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb2 pchb2 0 1f
rpchb3 pchb2 pchb3 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb3 pchb3 0 1f
rpchb4 pchb3 pchb4 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb4 pchb4 0 1f
rpchb5 pchb4 pchb5 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb5 pchb5 0 1f
rpchb6 pchb5 pchb6 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb6 pchb6 0 1f
rpchb7 pchb6 pchb7 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb7 pchb7 0 1f
rpchb8 pchb7 pchb8 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb8 pchb8 0 1f
rpchb9 pchb8 pchb9 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb9 pchb9 0 1f
rpchb10 pchb9 pchb10 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb10 pchb10 0 1f
rpchb11 pchb10 pchb11 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb11 pchb11 0 1f
rpchb12 pchb11 pchb12 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb12 pchb12 0 1f
rpchb13 pchb12 pchb13 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb13 pchb13 0 1f
rpchb14 pchb13 pchb14 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb14 pchb14 0 1f
rpchb15 pchb14 pchb15 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cpchb15 pchb15 0 1f
rpchbf pchb15 pchbf sky130_fd_pr__res_generic_m1 w=0.14u l=80u
cpchbf pchbf 0 9f

* Carry WCLK up the decoder and across the write drivers
rwclkrows wclk wclkrows sky130_fd_pr__res_generic_m1 w=0.14u l=64u
cwclkrows wclkrows 0 7f
rwclk0 wclk wclk0 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk0 wclk0 0 1f
rwclk1 wclk0 wclk1 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk1 wclk1 0 1f
rwclk2 wclk1 wclk2 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk2 wclk2 0 1f
rwclk3 wclk2 wclk3 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk3 wclk3 0 1f
rwclk4 wclk3 wclk4 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk4 wclk4 0 1f
rwclk5 wclk4 wclk5 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk5 wclk5 0 1f
rwclk6 wclk5 wclk6 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk6 wclk6 0 1f
rwclk7 wclk6 wclk7 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk7 wclk7 0 1f
rwclk8 wclk7 wclk8 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk8 wclk8 0 1f
rwclk9 wclk8 wclk9 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk9 wclk9 0 1f
rwclk10 wclk9 wclk10 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk10 wclk10 0 1f
rwclk11 wclk10 wclk11 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk11 wclk11 0 1f
rwclk12 wclk11 wclk12 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk12 wclk12 0 1f
rwclk13 wclk12 wclk13 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk13 wclk13 0 1f
rwclk14 wclk13 wclk14 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk14 wclk14 0 1f
rwclk15 wclk14 wclk15 sky130_fd_pr__res_generic_m2 w=0.14u l=5u
cwclk15 wclk15 0 1f

* Carry RCLK up the decoder
rrclkrows rclk rclkrows sky130_fd_pr__res_generic_m1 w=0.14u l=64u
crclkrows rclkrows 0 7f

* Place the decoder at address 15
xdecoder vdd vdd vdd vdd wclkrows rclkrows sleep
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vddp vdd 0 ciestor_decoder

* Load the word lines as the idle blocks do
* The array is left out, because the lines stay low through the wake and it would triple the run's memory.
cwl0 wl0 0 30f
crwl0 rwl0 0 30f
cwl1 wl1 0 30f
crwl1 rwl1 0 30f
cwl2 wl2 0 30f
crwl2 rwl2 0 30f
cwl3 wl3 0 30f
crwl3 rwl3 0 30f
cwl4 wl4 0 30f
crwl4 rwl4 0 30f
cwl5 wl5 0 30f
crwl5 rwl5 0 30f
cwl6 wl6 0 30f
crwl6 rwl6 0 30f
cwl7 wl7 0 30f
crwl7 rwl7 0 30f
cwl8 wl8 0 30f
crwl8 rwl8 0 30f
cwl9 wl9 0 30f
crwl9 rwl9 0 30f
cwl10 wl10 0 30f
crwl10 rwl10 0 30f
cwl11 wl11 0 30f
crwl11 rwl11 0 30f
cwl12 wl12 0 30f
crwl12 rwl12 0 30f
cwl13 wl13 0 30f
crwl13 rwl13 0 30f
cwl14 wl14 0 30f
crwl14 rwl14 0 30f
cwl15 wl15 0 30f
crwl15 rwl15 0 30f

* Place the column periphery with its bitlines at VDD, as the precharge holds them in sleep
xcolumn0 pchb0 wclk0 0 sleep vdd vdd vdd dout0 vddp vdd 0 ciestor_column
xcolumn1 pchb1 wclk1 0 sleep vdd vdd vdd dout1 vddp vdd 0 ciestor_column
xcolumn2 pchb2 wclk2 0 sleep vdd vdd vdd dout2 vddp vdd 0 ciestor_column
xcolumn3 pchb3 wclk3 0 sleep vdd vdd vdd dout3 vddp vdd 0 ciestor_column
xcolumn4 pchb4 wclk4 0 sleep vdd vdd vdd dout4 vddp vdd 0 ciestor_column
xcolumn5 pchb5 wclk5 0 sleep vdd vdd vdd dout5 vddp vdd 0 ciestor_column
xcolumn6 pchb6 wclk6 0 sleep vdd vdd vdd dout6 vddp vdd 0 ciestor_column
xcolumn7 pchb7 wclk7 0 sleep vdd vdd vdd dout7 vddp vdd 0 ciestor_column
xcolumn8 pchb8 wclk8 0 sleep vdd vdd vdd dout8 vddp vdd 0 ciestor_column
xcolumn9 pchb9 wclk9 0 sleep vdd vdd vdd dout9 vddp vdd 0 ciestor_column
xcolumn10 pchb10 wclk10 0 sleep vdd vdd vdd dout10 vddp vdd 0 ciestor_column
xcolumn11 pchb11 wclk11 0 sleep vdd vdd vdd dout11 vddp vdd 0 ciestor_column
xcolumn12 pchb12 wclk12 0 sleep vdd vdd vdd dout12 vddp vdd 0 ciestor_column
xcolumn13 pchb13 wclk13 0 sleep vdd vdd vdd dout13 vddp vdd 0 ciestor_column
xcolumn14 pchb14 wclk14 0 sleep vdd vdd vdd dout14 vddp vdd 0 ciestor_column
xcolumn15 pchb15 wclk15 0 sleep vdd vdd vdd dout15 vddp vdd 0 ciestor_column

* Lift the step cap to 100 ps, because VDDP ramps over nanoseconds
.tran 10p 30n 0 100p

.save v(sleep) v(vddp) i(vmacro)

.control
set num_threads=1
run
let vdd_current = -i(vmacro)
set wr_singlescale
set wr_vecnames
wrdata model_wake.txt v(sleep) v(vddp) vdd_current
let wake_points = length(time)
print wake_points
.endc
.end
