Ciestor model block run: read bitline and sense stage of column 15

.include ../spice/ciestor_column.sp

* Feed the supplies as in the macro benches
vmacro macro_source 0 {vdd}
rmacro macro_source vdd 0.5
vbench bench_source 0 {vdd}
rbench bench_source vbench 0.5

* Buffer the clock: one read, rising edge at 10 ns, and stop 4 ns later
* The model bench presets row 15 by the array's own node names and checks DOUT15 at the end, so no
* write cycle is needed. The run ends before the falling edge, because at ss the step fell to a few
* ps around that edge for no figure.
vsclk sclk 0 pwl(0 0 10n 0 10.1n {vdd})
xbclk sclk 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2

* Drive the precharge gate, off with the clock
vspchb spchb 0 pwl(0 0 10n 0 10.1n {vdd})
xbpchb spchb 0 0 vbench vbench pchb sky130_fd_sc_hd__buf_8

* Hold WCLK low and drive RCLK in the read
* RCLK rises 0.5 ns after PCHB, so that the precharge of column 15 is off before the word line
* rises, in the order that clock_gen keeps.
vswclk swclk 0 0
xbwclk swclk 0 0 vbench vbench wclk sky130_fd_sc_hd__buf_4
vsrclk srclk 0 pwl(0 0 10.5n 0 10.6n {vdd})
xbrclk srclk 0 0 vbench vbench rclk sky130_fd_sc_hd__buf_4

* Buffer the write data, held at the reference word
vsdin0 sdin0 0 0
xbdin0 sdin0 0 0 vbench vbench din0 sky130_fd_sc_hd__buf_2
vsdin1 sdin1 0 0
xbdin1 sdin1 0 0 vbench vbench din1 sky130_fd_sc_hd__buf_2
vsdin2 sdin2 0 0
xbdin2 sdin2 0 0 vbench vbench din2 sky130_fd_sc_hd__buf_2
vsdin3 sdin3 0 0
xbdin3 sdin3 0 0 vbench vbench din3 sky130_fd_sc_hd__buf_2
vsdin4 sdin4 0 0
xbdin4 sdin4 0 0 vbench vbench din4 sky130_fd_sc_hd__buf_2
vsdin5 sdin5 0 0
xbdin5 sdin5 0 0 vbench vbench din5 sky130_fd_sc_hd__buf_2
vsdin6 sdin6 0 0
xbdin6 sdin6 0 0 vbench vbench din6 sky130_fd_sc_hd__buf_2
vsdin7 sdin7 0 0
xbdin7 sdin7 0 0 vbench vbench din7 sky130_fd_sc_hd__buf_2
vsdin8 sdin8 0 {vdd}
xbdin8 sdin8 0 0 vbench vbench din8 sky130_fd_sc_hd__buf_2
vsdin9 sdin9 0 0
xbdin9 sdin9 0 0 vbench vbench din9 sky130_fd_sc_hd__buf_2
vsdin10 sdin10 0 0
xbdin10 sdin10 0 0 vbench vbench din10 sky130_fd_sc_hd__buf_2
vsdin11 sdin11 0 0
xbdin11 sdin11 0 0 vbench vbench din11 sky130_fd_sc_hd__buf_2
vsdin12 sdin12 0 0
xbdin12 sdin12 0 0 vbench vbench din12 sky130_fd_sc_hd__buf_2
vsdin13 sdin13 0 0
xbdin13 sdin13 0 0 vbench vbench din13 sky130_fd_sc_hd__buf_2
vsdin14 sdin14 0 0
xbdin14 sdin14 0 0 vbench vbench din14 sky130_fd_sc_hd__buf_2
vsdin15 sdin15 0 0
xbdin15 sdin15 0 0 vbench vbench din15 sky130_fd_sc_hd__buf_2

* Carry PCHB across the columns as in the macro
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

* Place the row driver of row 15, selected
* Feed the periphery's gates from VDDP through the macro's sleep header, awake, as in the macro
xheader 0 vdd vddp 0 sleep_header
xrow vdd vdd wclkrows rclkrows 0 wl15 rwl15 vddp vdd 0 row_driver

* Place the column periphery
xcolumn0 pchb0 wclk0 din0 0 bl0 blb0 rbl0 dout0 vddp vdd 0 ciestor_column
xcolumn1 pchb1 wclk1 din1 0 bl1 blb1 rbl1 dout1 vddp vdd 0 ciestor_column
xcolumn2 pchb2 wclk2 din2 0 bl2 blb2 rbl2 dout2 vddp vdd 0 ciestor_column
xcolumn3 pchb3 wclk3 din3 0 bl3 blb3 rbl3 dout3 vddp vdd 0 ciestor_column
xcolumn4 pchb4 wclk4 din4 0 bl4 blb4 rbl4 dout4 vddp vdd 0 ciestor_column
xcolumn5 pchb5 wclk5 din5 0 bl5 blb5 rbl5 dout5 vddp vdd 0 ciestor_column
xcolumn6 pchb6 wclk6 din6 0 bl6 blb6 rbl6 dout6 vddp vdd 0 ciestor_column
xcolumn7 pchb7 wclk7 din7 0 bl7 blb7 rbl7 dout7 vddp vdd 0 ciestor_column
xcolumn8 pchb8 wclk8 din8 0 bl8 blb8 rbl8 dout8 vddp vdd 0 ciestor_column
xcolumn9 pchb9 wclk9 din9 0 bl9 blb9 rbl9 dout9 vddp vdd 0 ciestor_column
xcolumn10 pchb10 wclk10 din10 0 bl10 blb10 rbl10 dout10 vddp vdd 0 ciestor_column
xcolumn11 pchb11 wclk11 din11 0 bl11 blb11 rbl11 dout11 vddp vdd 0 ciestor_column
xcolumn12 pchb12 wclk12 din12 0 bl12 blb12 rbl12 dout12 vddp vdd 0 ciestor_column
xcolumn13 pchb13 wclk13 din13 0 bl13 blb13 rbl13 dout13 vddp vdd 0 ciestor_column
xcolumn14 pchb14 wclk14 din14 0 bl14 blb14 rbl14 dout14 vddp vdd 0 ciestor_column
xcolumn15 pchb15 wclk15 din15 0 bl15 blb15 rbl15 dout15 vddp vdd 0 ciestor_column

* Place the extracted array, the other rows' word lines held low
xarray
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15
+ vdd 0 ciestor_array

* Load DOUT15 with the harness's flip-flop on the inverted clock, its D pin and clock as in the macro
xclkb clk 0 0 vbench vbench clkb sky130_fd_sc_hd__clkinv_4
xff15 clkb dout15 0 0 vbench vbench q15 sky130_fd_sc_hd__dfxtp_1

* Cap the step at 1 ns, with breakpoints every 25 ps for 3 ns after the read's rising edge
.tran 100p 14n 0 1n
vfine fine 0 pwl(
+ 0n 0 10n 0 10.025n 0 10.05n 0 10.075n 0 10.1n 0 10.125n 0 10.15n 0 10.175n 0 10.2n 0
+ 10.225n 0 10.25n 0 10.275n 0 10.3n 0 10.325n 0 10.35n 0 10.375n 0 10.4n 0 10.425n 0 10.45n 0
+ 10.475n 0 10.5n 0 10.525n 0 10.55n 0 10.575n 0 10.6n 0 10.625n 0 10.65n 0 10.675n 0 10.7n 0
+ 10.725n 0 10.75n 0 10.775n 0 10.8n 0 10.825n 0 10.85n 0 10.875n 0 10.9n 0 10.925n 0 10.95n 0
+ 10.975n 0 11n 0 11.025n 0 11.05n 0 11.075n 0 11.1n 0 11.125n 0 11.15n 0 11.175n 0 11.2n 0
+ 11.225n 0 11.25n 0 11.275n 0 11.3n 0 11.325n 0 11.35n 0 11.375n 0 11.4n 0 11.425n 0 11.45n 0
+ 11.475n 0 11.5n 0 11.525n 0 11.55n 0 11.575n 0 11.6n 0 11.625n 0 11.65n 0 11.675n 0 11.7n 0
+ 11.725n 0 11.75n 0 11.775n 0 11.8n 0 11.825n 0 11.85n 0 11.875n 0 11.9n 0 11.925n 0 11.95n 0
+ 11.975n 0 12n 0 12.025n 0 12.05n 0 12.075n 0 12.1n 0 12.125n 0 12.15n 0 12.175n 0 12.2n 0
+ 12.225n 0 12.25n 0 12.275n 0 12.3n 0 12.325n 0 12.35n 0 12.375n 0 12.4n 0 12.425n 0 12.45n 0
+ 12.475n 0 12.5n 0 12.525n 0 12.55n 0 12.575n 0 12.6n 0 12.625n 0 12.65n 0 12.675n 0 12.7n 0
+ 12.725n 0 12.75n 0 12.775n 0 12.8n 0 12.825n 0 12.85n 0 12.875n 0 12.9n 0 12.925n 0 12.95n 0
+ 12.975n 0 13n 0)
rfine fine 0 1k

* Save the block ports; the model bench times RBL15 against the sense run's trip
.save v(clk) v(pchb15) v(rclk) v(wl15) v(rwl15) v(bl15) v(blb15) v(rbl15) v(dout15) v(q15)

* KLU solves the array's matrix about three times faster than the default sparse solver
.option klu

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata model_column.txt clk pchb15 rclk wl15 rwl15 bl15 blb15 rbl15 dout15 q15
let column_points = length(time)
print column_points
.endc
.end
