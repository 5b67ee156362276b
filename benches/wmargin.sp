* Write margin, slow word line ramp

* Supply
vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 1 $ supply grid
vground VSS 0 0

* Column levels, through a driver-sized resistance
vhigh high 0 {vdd}
vlow low 0 0
rbl0 low BL0 1k
rblb0 high BLB0 1k
rrbl0 high RBL0 1k
rbl1 high BL1 1k
rblb1 low BLB1 1k
rrbl1 high RBL1 1k
cbl0 BL0 0 12f $ bitline of 16 cells
cblb0 BLB0 0 12f
cbl1 BL1 0 12f
cblb1 BLB1 0 12f

* Read word line held low
rrwl low RWL 1k
crwl RWL 0 30f $ word line of 32 gates

* Word line ramp from 0 to VDD over 200 ns after a quiet start
* The ramp is slow (8 mV/ns at 1.62 V) so the flip voltage is read within a few mV.
vwl wl_src 0 pwl(0 0 10n 0 210n {vdd})
rwl wl_src WL 1k $ row driver
cwl WL 0 30f $ word line of 32 gates

* Cells: xw0 is written to 0 from Q high, xw1 to 1 from Q low
xw0 BL0 BLB0 RBL0 WL RWL VDD VSS bitcell
xw1 BL1 BLB1 RBL1 WL RWL VDD VSS bitcell

* Start states, checked by the post script before the ramp
.ic v(xw0.Q)={vdd} v(xw0.QB)=0 v(xw1.Q)=0 v(xw1.QB)={vdd}

.save v(WL) v(VDD) v(xw0.Q) v(xw0.QB) v(xw1.Q) v(xw1.QB)
.tran 100p 220n

.control
set wr_singlescale
set wr_vecnames
run
wrdata wmargin.dat v(WL) v(VDD) v(xw0.Q) v(xw0.QB) v(xw1.Q) v(xw1.QB)
.endc

.end
