Ciestor model block run: sense stage of column 15

.include ../spice/ciestor_column.sp

* Feed the supplies as in the macro benches
vmacro macro_source 0 {vdd}
rmacro macro_source vdd 0.5
vbench bench_source 0 {vdd}
rbench bench_source vbench 0.5

* Buffer the clock: one read, rising edge at 5 ns
vsclk sclk 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
xbclk sclk 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2

* Drive the precharge gate, off with the clock
vspchb spchb 0 pwl(0 0 5n 0 5.1n {vdd} 15.6n {vdd} 15.7n 0)
xbpchb spchb 0 0 vbench vbench pchb sky130_fd_sc_hd__buf_2

* Drive RCLK 0.5 ns after PCHB, up the decoder's wire as in the column run
vsrclk srclk 0 pwl(0 0 5.5n 0 5.6n {vdd} 15n {vdd} 15.1n 0)
xbrclk srclk 0 0 vbench vbench rclk sky130_fd_sc_hd__buf_4
rrclkrows rclk rclkrows sky130_fd_pr__res_generic_m1 w=0.14u l=64u
crclkrows rclkrows 0 7f

* Place the row driver of row 15, selected, in a read
* Feed the periphery's gates from VDDP through the macro's sleep header, awake, as in the macro
xheader 0 vdd vddp 0 sleep_header
xrow vdd vdd 0 rclkrows 0 wl15 rwl15 vddp vdd 0 row_driver

* Load RWL15 with the rest of row 15, each cell holding 1 on a precharged RBL
* rwl_wire and rbl_wire are the extracted array's capacitance on RWL15 and RBL15, which the model
* bench reads from the sign-off's cell netlist.
xr15c0 vdd vdd vdd wl15 rwl15 vdd 0 bitcell
xr15c1 vdd vdd vdd wl15 rwl15 vdd 0 bitcell
xr15c2 vdd vdd vdd wl15 rwl15 vdd 0 bitcell
xr15c3 vdd vdd vdd wl15 rwl15 vdd 0 bitcell
xr15c4 vdd vdd vdd wl15 rwl15 vdd 0 bitcell
xr15c5 vdd vdd vdd wl15 rwl15 vdd 0 bitcell
xr15c6 vdd vdd vdd wl15 rwl15 vdd 0 bitcell
xr15c7 vdd vdd vdd wl15 rwl15 vdd 0 bitcell
xr15c8 vdd vdd vdd wl15 rwl15 vdd 0 bitcell
xr15c9 vdd vdd vdd wl15 rwl15 vdd 0 bitcell
xr15c10 vdd vdd vdd wl15 rwl15 vdd 0 bitcell
xr15c11 vdd vdd vdd wl15 rwl15 vdd 0 bitcell
xr15c12 vdd vdd vdd wl15 rwl15 vdd 0 bitcell
xr15c13 vdd vdd vdd wl15 rwl15 vdd 0 bitcell
xr15c14 vdd vdd vdd wl15 rwl15 vdd 0 bitcell
crwl rwl15 0 {rwl_wire}

* Place column 15: its periphery, the read cell at row 15 and 15 unselected cells
xcolumn15 pchb 0 0 0 bl15 blb15 rbl15 dout15 vddp vdd 0 ciestor_column
xr15c15 bl15 blb15 rbl15 wl15 rwl15 vdd 0 bitcell
xr0c15 bl15 blb15 rbl15 0 0 vdd 0 bitcell
xr1c15 bl15 blb15 rbl15 0 0 vdd 0 bitcell
xr2c15 bl15 blb15 rbl15 0 0 vdd 0 bitcell
xr3c15 bl15 blb15 rbl15 0 0 vdd 0 bitcell
xr4c15 bl15 blb15 rbl15 0 0 vdd 0 bitcell
xr5c15 bl15 blb15 rbl15 0 0 vdd 0 bitcell
xr6c15 bl15 blb15 rbl15 0 0 vdd 0 bitcell
xr7c15 bl15 blb15 rbl15 0 0 vdd 0 bitcell
xr8c15 bl15 blb15 rbl15 0 0 vdd 0 bitcell
xr9c15 bl15 blb15 rbl15 0 0 vdd 0 bitcell
xr10c15 bl15 blb15 rbl15 0 0 vdd 0 bitcell
xr11c15 bl15 blb15 rbl15 0 0 vdd 0 bitcell
xr12c15 bl15 blb15 rbl15 0 0 vdd 0 bitcell
xr13c15 bl15 blb15 rbl15 0 0 vdd 0 bitcell
xr14c15 bl15 blb15 rbl15 0 0 vdd 0 bitcell
crbl rbl15 0 {rbl_wire}

* Set the read cell to 0, the rest of column 15 to 0 and the rest of row 15 to 1
* These are schematic bitcells, so their storage nodes keep their hierarchical names.
.ic v(xr15c15.q)=0 v(xr15c15.qb)={vdd}
.ic v(xr0c15.q)=0 v(xr0c15.qb)={vdd}
.ic v(xr1c15.q)=0 v(xr1c15.qb)={vdd}
.ic v(xr2c15.q)=0 v(xr2c15.qb)={vdd}
.ic v(xr3c15.q)=0 v(xr3c15.qb)={vdd}
.ic v(xr4c15.q)=0 v(xr4c15.qb)={vdd}
.ic v(xr5c15.q)=0 v(xr5c15.qb)={vdd}
.ic v(xr6c15.q)=0 v(xr6c15.qb)={vdd}
.ic v(xr7c15.q)=0 v(xr7c15.qb)={vdd}
.ic v(xr8c15.q)=0 v(xr8c15.qb)={vdd}
.ic v(xr9c15.q)=0 v(xr9c15.qb)={vdd}
.ic v(xr10c15.q)=0 v(xr10c15.qb)={vdd}
.ic v(xr11c15.q)=0 v(xr11c15.qb)={vdd}
.ic v(xr12c15.q)=0 v(xr12c15.qb)={vdd}
.ic v(xr13c15.q)=0 v(xr13c15.qb)={vdd}
.ic v(xr14c15.q)=0 v(xr14c15.qb)={vdd}
.ic v(xr15c0.q)={vdd} v(xr15c0.qb)=0
.ic v(xr15c1.q)={vdd} v(xr15c1.qb)=0
.ic v(xr15c2.q)={vdd} v(xr15c2.qb)=0
.ic v(xr15c3.q)={vdd} v(xr15c3.qb)=0
.ic v(xr15c4.q)={vdd} v(xr15c4.qb)=0
.ic v(xr15c5.q)={vdd} v(xr15c5.qb)=0
.ic v(xr15c6.q)={vdd} v(xr15c6.qb)=0
.ic v(xr15c7.q)={vdd} v(xr15c7.qb)=0
.ic v(xr15c8.q)={vdd} v(xr15c8.qb)=0
.ic v(xr15c9.q)={vdd} v(xr15c9.qb)=0
.ic v(xr15c10.q)={vdd} v(xr15c10.qb)=0
.ic v(xr15c11.q)={vdd} v(xr15c11.qb)=0
.ic v(xr15c12.q)={vdd} v(xr15c12.qb)=0
.ic v(xr15c13.q)={vdd} v(xr15c13.qb)=0
.ic v(xr15c14.q)={vdd} v(xr15c14.qb)=0

* Load DOUT15 with the harness's flip-flop on the inverted clock
xclkb clk 0 0 vbench vbench clkb sky130_fd_sc_hd__clkinv_4
xff15 clkb dout15 0 0 vbench vbench q15 sky130_fd_sc_hd__dfxtp_1

* Find the sense trip on a spare stage, its input swept in DC after the transient
* The model bench splits the column run's read at this trip too, so t_bitline and t_sense meet.
* A ramp in the transient read the trip 30 mV high at 0.1 V/ns, because SO lags its input.
vtrip trip_rbl 0 0
xtrip trip_rbl 0 trip_so trip_dout vdd vdd 0 sense

* Cap the step at 1 ns, with breakpoints every 25 ps for 3 ns after the read's rising edge
.tran 100p 18n 0 1n
vfine fine 0 pwl(
+ 0n 0 5n 0 5.025n 0 5.05n 0 5.075n 0 5.1n 0 5.125n 0 5.15n 0 5.175n 0 5.2n 0
+ 5.225n 0 5.25n 0 5.275n 0 5.3n 0 5.325n 0 5.35n 0 5.375n 0 5.4n 0 5.425n 0 5.45n 0
+ 5.475n 0 5.5n 0 5.525n 0 5.55n 0 5.575n 0 5.6n 0 5.625n 0 5.65n 0 5.675n 0 5.7n 0
+ 5.725n 0 5.75n 0 5.775n 0 5.8n 0 5.825n 0 5.85n 0 5.875n 0 5.9n 0 5.925n 0 5.95n 0
+ 5.975n 0 6n 0 6.025n 0 6.05n 0 6.075n 0 6.1n 0 6.125n 0 6.15n 0 6.175n 0 6.2n 0
+ 6.225n 0 6.25n 0 6.275n 0 6.3n 0 6.325n 0 6.35n 0 6.375n 0 6.4n 0 6.425n 0 6.45n 0
+ 6.475n 0 6.5n 0 6.525n 0 6.55n 0 6.575n 0 6.6n 0 6.625n 0 6.65n 0 6.675n 0 6.7n 0
+ 6.725n 0 6.75n 0 6.775n 0 6.8n 0 6.825n 0 6.85n 0 6.875n 0 6.9n 0 6.925n 0 6.95n 0
+ 6.975n 0 7n 0 7.025n 0 7.05n 0 7.075n 0 7.1n 0 7.125n 0 7.15n 0 7.175n 0 7.2n 0
+ 7.225n 0 7.25n 0 7.275n 0 7.3n 0 7.325n 0 7.35n 0 7.375n 0 7.4n 0 7.425n 0 7.45n 0
+ 7.475n 0 7.5n 0 7.525n 0 7.55n 0 7.575n 0 7.6n 0 7.625n 0 7.65n 0 7.675n 0 7.7n 0
+ 7.725n 0 7.75n 0 7.775n 0 7.8n 0 7.825n 0 7.85n 0 7.875n 0 7.9n 0 7.925n 0 7.95n 0
+ 7.975n 0 8n 0)
rfine fine 0 1k

.save v(clk) v(pchb) v(rwl15) v(rbl15) v(dout15) v(q15) v(trip_rbl) v(trip_so)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata model_sense.txt clk pchb rwl15 rbl15 dout15 q15
let sense_points = length(time)
print sense_points

* Sweep the spare stage past the highest supply of the corners, 1.98 V
dc vtrip 0 2 10m
wrdata model_sense_trip.txt trip_rbl trip_so
.endc
.end
