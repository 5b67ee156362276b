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

* Cap the step at 300 ps, with breakpoints every 10 ps for 2 ns from the source of WCLK, where the
* low node peaks. A 300 ps cap alone read the split up to 25 mV high at ff.
.tran 10p 22n 0 300p
vfine fine 0 pwl(
+ 0n 0
+ 2.50n 0 2.51n 0 2.52n 0 2.53n 0 2.54n 0 2.55n 0 2.56n 0 2.57n 0 2.58n 0 2.59n 0
+ 2.60n 0 2.61n 0 2.62n 0 2.63n 0 2.64n 0 2.65n 0 2.66n 0 2.67n 0 2.68n 0 2.69n 0
+ 2.70n 0 2.71n 0 2.72n 0 2.73n 0 2.74n 0 2.75n 0 2.76n 0 2.77n 0 2.78n 0 2.79n 0
+ 2.80n 0 2.81n 0 2.82n 0 2.83n 0 2.84n 0 2.85n 0 2.86n 0 2.87n 0 2.88n 0 2.89n 0
+ 2.90n 0 2.91n 0 2.92n 0 2.93n 0 2.94n 0 2.95n 0 2.96n 0 2.97n 0 2.98n 0 2.99n 0
+ 3.00n 0 3.01n 0 3.02n 0 3.03n 0 3.04n 0 3.05n 0 3.06n 0 3.07n 0 3.08n 0 3.09n 0
+ 3.10n 0 3.11n 0 3.12n 0 3.13n 0 3.14n 0 3.15n 0 3.16n 0 3.17n 0 3.18n 0 3.19n 0
+ 3.20n 0 3.21n 0 3.22n 0 3.23n 0 3.24n 0 3.25n 0 3.26n 0 3.27n 0 3.28n 0 3.29n 0
+ 3.30n 0 3.31n 0 3.32n 0 3.33n 0 3.34n 0 3.35n 0 3.36n 0 3.37n 0 3.38n 0 3.39n 0
+ 3.40n 0 3.41n 0 3.42n 0 3.43n 0 3.44n 0 3.45n 0 3.46n 0 3.47n 0 3.48n 0 3.49n 0
+ 3.50n 0 3.51n 0 3.52n 0 3.53n 0 3.54n 0 3.55n 0 3.56n 0 3.57n 0 3.58n 0 3.59n 0
+ 3.60n 0 3.61n 0 3.62n 0 3.63n 0 3.64n 0 3.65n 0 3.66n 0 3.67n 0 3.68n 0 3.69n 0
+ 3.70n 0 3.71n 0 3.72n 0 3.73n 0 3.74n 0 3.75n 0 3.76n 0 3.77n 0 3.78n 0 3.79n 0
+ 3.80n 0 3.81n 0 3.82n 0 3.83n 0 3.84n 0 3.85n 0 3.86n 0 3.87n 0 3.88n 0 3.89n 0
+ 3.90n 0 3.91n 0 3.92n 0 3.93n 0 3.94n 0 3.95n 0 3.96n 0 3.97n 0 3.98n 0 3.99n 0
+ 4.00n 0 4.01n 0 4.02n 0 4.03n 0 4.04n 0 4.05n 0 4.06n 0 4.07n 0 4.08n 0 4.09n 0
+ 4.10n 0 4.11n 0 4.12n 0 4.13n 0 4.14n 0 4.15n 0 4.16n 0 4.17n 0 4.18n 0 4.19n 0
+ 4.20n 0 4.21n 0 4.22n 0 4.23n 0 4.24n 0 4.25n 0 4.26n 0 4.27n 0 4.28n 0 4.29n 0
+ 4.30n 0 4.31n 0 4.32n 0 4.33n 0 4.34n 0 4.35n 0 4.36n 0 4.37n 0 4.38n 0 4.39n 0
+ 4.40n 0 4.41n 0 4.42n 0 4.43n 0 4.44n 0 4.45n 0 4.46n 0 4.47n 0 4.48n 0 4.49n 0
+ 4.50n 0)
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
