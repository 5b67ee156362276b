Ciestor half-select of the 64 x 4 organisation

* Feed the supplies as in the macro benches
vmacro macro_source 0 {vdd}
rmacro macro_source vdd 0.5
vbench bench_source 0 {vdd}
rbench bench_source vbench 0.5

* Turn the precharge off before WL rises and back on after it falls
vspchb spchb 0 pwl(0 0 2n 0 2.1n {vdd} 15.5n {vdd} 15.6n 0)
xbpchb spchb 0 0 vbench vbench pchb sky130_fd_sc_hd__buf_2

* Drive WCLK 0.5 ns after PCHB for 12 ns, a 10 ns high phase and 2 ns more, up the decoder's wire
vswclk swclk 0 pwl(0 0 2.5n 0 2.6n {vdd} 14.5n {vdd} 14.6n 0)
xbwclk swclk 0 0 vbench vbench wclk sky130_fd_sc_hd__buf_4
rwclkrows wclk wclkrows sky130_fd_pr__res_generic_m1 w=0.14u l=64u
cwclkrows wclkrows 0 7f

* Drive WL of the selected row from VDDP through the sleep header, awake
xheader 0 vdd vddp 0 sleep_header
xrow vdd vdd wclkrows 0 0 wl rwl vddp vdd 0 row_driver
cwl wl 0 {wl_wire}

* Load WL with the access gates of the row's 14 other cells, each with one side low and one high
* One device of 14 times the width stands for each group, with its channel on or off as theirs is.
* 14 access devices on the low sides
xrowlow 0 wl 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 nf=1 ad=1.68 as=1.68 pd=19.88 ps=19.88
* 14 access devices on the high sides
xrowhigh vdd wl vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 nf=1 ad=1.68 as=1.68 pd=19.88 ps=19.88

* Column 0: the cell holding 0, its precharge, its write driver off, and the rest of the column
* The drains of the column's 15 other access devices are one device of 15 times the width on each
* bitline, off with WL low and its storage side at VDD, so that no leakage helps the bitline down.
xprecharge0 pchb bl0 blb0 vdd bl_precharge
xwrite0 0 0 bl0 blb0 vddp vdd 0 write_driver
xhold0 bl0 blb0 vdd wl rwl vdd 0 bitcell
cbl0 bl0 0 {bl_wire}
cblb0 blb0 0 {blb_wire}
* 15 access devices on BL
xcolumn0 bl0 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=1 ad=1.8 as=1.8 pd=21.3 ps=21.3
* 15 access devices on BLB
xcolumnb0 blb0 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=1 ad=1.8 as=1.8 pd=21.3 ps=21.3

* Column 1: the cell holding 1, otherwise the same
xprecharge1 pchb bl1 blb1 vdd bl_precharge
xwrite1 0 0 bl1 blb1 vddp vdd 0 write_driver
xhold1 bl1 blb1 vdd wl rwl vdd 0 bitcell
cbl1 bl1 0 {bl_wire}
cblb1 blb1 0 {blb_wire}
* 15 access devices on BL
xcolumn1 bl1 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=1 ad=1.8 as=1.8 pd=21.3 ps=21.3
* 15 access devices on BLB
xcolumnb1 blb1 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=6.3 nf=1 ad=1.8 as=1.8 pd=21.3 ps=21.3

.ic v(xhold0.q)=0 v(xhold0.qb)={vdd} v(xhold1.q)={vdd} v(xhold1.qb)=0

* Cap the step at 300 ps, with breakpoints every 25 ps for 1.5 ns from the source of WCLK, where
* the low node peaks. A 300 ps cap alone read the split up to 25 mV high at ff.
.tran 10p 22n 0 300p
vfine fine 0 pwl(
+ 0n 0
+ 2.500n 0 2.525n 0 2.550n 0 2.575n 0 2.600n 0 2.625n 0 2.650n 0 2.675n 0 2.700n 0 2.725n 0
+ 2.750n 0 2.775n 0 2.800n 0 2.825n 0 2.850n 0 2.875n 0 2.900n 0 2.925n 0 2.950n 0 2.975n 0
+ 3.000n 0 3.025n 0 3.050n 0 3.075n 0 3.100n 0 3.125n 0 3.150n 0 3.175n 0 3.200n 0 3.225n 0
+ 3.250n 0 3.275n 0 3.300n 0 3.325n 0 3.350n 0 3.375n 0 3.400n 0 3.425n 0 3.450n 0 3.475n 0
+ 3.500n 0 3.525n 0 3.550n 0 3.575n 0 3.600n 0 3.625n 0 3.650n 0 3.675n 0 3.700n 0 3.725n 0
+ 3.750n 0 3.775n 0 3.800n 0 3.825n 0 3.850n 0 3.875n 0 3.900n 0 3.925n 0 3.950n 0 3.975n 0
+ 4.000n 0)
rfine fine 0 1k

.save v(vdd) v(pchb) v(wl) v(bl0) v(blb0) v(bl1) v(blb1) v(xhold0.q) v(xhold0.qb) v(xhold1.q) v(xhold1.qb)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata half_select.txt vdd pchb wl bl0 blb0 bl1 blb1 xhold0.q xhold0.qb xhold1.q xhold1.qb
let points = length(time)
print points
.endc
.end
