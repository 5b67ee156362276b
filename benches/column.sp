* ciestor column bench

* feed the supply
vdd VDD 0 {vdd}
vss VSS 0 0
.csparam vsupply={vdd}

* make the bench clock, 50 MHz, low phase first
* Cycles 1 to 4 are write 0, read 0, write 1 and read 1, after an idle cycle 0.
vclk CLK 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

* drive PCHB, falling 0.6 ns after the clock as it will behind the row driver replica
* The 110 fF stands for the other 15 columns and the PCHB wire.
vpchb PCHB_IN 0 pulse(0 {vdd} 10n 100p 100p 10.5n 20n)
xpchb PCHB_IN VSS VSS VDD VDD PCHB sky130_fd_sc_hd__buf_4
cpchb PCHB VSS 110f

* drive WCLK in the write cycles, 0.3 ns after PCHB, with the row drivers as load
vwclk WCLK_IN 0 pulse(0 {vdd} 30.3n 100p 100p 9.6n 40n)
xwclk WCLK_IN VSS VSS VDD VDD WCLK sky130_fd_sc_hd__buf_4
cwclk WCLK VSS 75f

* drive WL in the write cycles and RWL in the read cycles, loaded as a whole row
vwl WL_IN 0 pulse(0 {vdd} 30.7n 100p 100p 9.2n 40n)
xwl WL_IN VSS VSS VDD VDD WL sky130_fd_sc_hd__buf_4
cwl WL VSS 28f
vrwl RWL_IN 0 pulse(0 {vdd} 50.7n 100p 100p 9.2n 40n)
xrwl RWL_IN VSS VSS VDD VDD RWL sky130_fd_sc_hd__buf_4
crwl RWL VSS 28f

* change the write data in the middle of the low phase
vdin DIN_IN 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 65n 0 65.1n {vdd})
xdin DIN_IN VSS VSS VDD VDD DIN sky130_fd_sc_hd__buf_1
cdin DIN VSS 5f

* place the column periphery
.include spice/ciestor_column.sp
xcolumn PCHB WCLK DIN BL BLB RBL DOUT VDD VSS ciestor_column

* place the selected cell and 15 unselected cells
xsel BL BLB RBL WL RWL VDD VSS bitcell
xcell0 BL BLB RBL VSS VSS VDD VSS bitcell
xcell1 BL BLB RBL VSS VSS VDD VSS bitcell
xcell2 BL BLB RBL VSS VSS VDD VSS bitcell
xcell3 BL BLB RBL VSS VSS VDD VSS bitcell
xcell4 BL BLB RBL VSS VSS VDD VSS bitcell
xcell5 BL BLB RBL VSS VSS VDD VSS bitcell
xcell6 BL BLB RBL VSS VSS VDD VSS bitcell
xcell7 BL BLB RBL VSS VSS VDD VSS bitcell
xcell8 BL BLB RBL VSS VSS VDD VSS bitcell
xcell9 BL BLB RBL VSS VSS VDD VSS bitcell
xcell10 BL BLB RBL VSS VSS VDD VSS bitcell
xcell11 BL BLB RBL VSS VSS VDD VSS bitcell
xcell12 BL BLB RBL VSS VSS VDD VSS bitcell
xcell13 BL BLB RBL VSS VSS VDD VSS bitcell
xcell14 BL BLB RBL VSS VSS VDD VSS bitcell

* add the bitline wires
cbl BL VSS 8f
cblb BLB VSS 8f
crbl RBL VSS 8f

* load DOUT with its wire and a flip-flop that captures on the falling clock edge
cdout DOUT VSS 5f
xclkb CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__inv_1
xcapture CLKB DOUT VSS VSS VDD VDD QOUT sky130_fd_sc_hd__dfxtp_1

* set the selected cell opposite to the first write, and the others to the state that leaks most from RBL
.ic v(xsel.Q)={vdd} v(xsel.QB)=0
.ic v(xcell0.Q)=0 v(xcell0.QB)={vdd}
.ic v(xcell1.Q)=0 v(xcell1.QB)={vdd}
.ic v(xcell2.Q)=0 v(xcell2.QB)={vdd}
.ic v(xcell3.Q)=0 v(xcell3.QB)={vdd}
.ic v(xcell4.Q)=0 v(xcell4.QB)={vdd}
.ic v(xcell5.Q)=0 v(xcell5.QB)={vdd}
.ic v(xcell6.Q)=0 v(xcell6.QB)={vdd}
.ic v(xcell7.Q)=0 v(xcell7.QB)={vdd}
.ic v(xcell8.Q)=0 v(xcell8.QB)={vdd}
.ic v(xcell9.Q)=0 v(xcell9.QB)={vdd}
.ic v(xcell10.Q)=0 v(xcell10.QB)={vdd}
.ic v(xcell11.Q)=0 v(xcell11.QB)={vdd}
.ic v(xcell12.Q)=0 v(xcell12.QB)={vdd}
.ic v(xcell13.Q)=0 v(xcell13.QB)={vdd}
.ic v(xcell14.Q)=0 v(xcell14.QB)={vdd}

.tran 100p 104n

.control
save v(CLK) v(PCHB) v(WL) v(RWL) v(BL) v(RBL) v(DOUT) v(QOUT) v(xsel.Q) v(xsel.QB) v(xcell0.Q) v(xcell0.QB)
run
let half = vsupply/2

* check the start states
meas tran q_start find v(xsel.Q) at=5n
meas tran qb_start find v(xsel.QB) at=5n
meas tran q_other find v(xcell0.Q) at=5n
meas tran qb_other find v(xcell0.QB) at=5n
if (q_start - qb_start) < 0.9*vsupply
  echo "ERROR: selected cell did not start with Q high"
end
if (qb_other - q_other) < 0.9*vsupply
  echo "ERROR: unselected cell did not start with Q low"
end

* time both writes
let qdiff = v(xsel.Q) - v(xsel.QB)
meas tran t_write0 trig v(WL) val=half rise=1 td=25n targ qdiff val=0 fall=1 td=25n
meas tran t_write1 trig v(WL) val=half rise=1 td=65n targ qdiff val=0 rise=1 td=65n
meas tran q_after0 find qdiff at=45n
meas tran q_after1 find qdiff at=85n

* time the read of 0
meas tran t_read0 trig v(CLK) val=half rise=1 td=45n targ v(DOUT) val=half fall=1 td=45n
meas tran t_rwl_dout trig v(RWL) val=half rise=1 td=45n targ v(DOUT) val=half fall=1 td=45n
meas tran out0 find v(QOUT) at=63n

* watch RBL and DOUT in the read of 1
meas tran rbl1_min min v(RBL) from=90n to=100n
meas tran dout1_min min v(DOUT) from=90n to=100n
meas tran out1 find v(QOUT) at=103n

* time the BL restore after the write of 0
meas tran t_restore trig v(PCHB) val=half fall=1 td=35n targ v(BL) val={0.9*vsupply} rise=1 td=35n

* count errors and print the figures
let errors = 0
if q_after0 > -0.9*vsupply
  let errors = errors + 1
end
if out0 > half
  let errors = errors + 1
end
if q_after1 < 0.9*vsupply
  let errors = errors + 1
end
if out1 < half
  let errors = errors + 1
end
let read0_ns = t_read0*1e9
let rbl_to_dout_ns = t_rwl_dout*1e9
let write0_ns = t_write0*1e9
let write1_ns = t_write1*1e9
let write_ns = write0_ns
if write1_ns > write0_ns
  let write_ns = write1_ns
end
let rbl1_min_v = rbl1_min
let dout1_min_v = dout1_min
let precharge_ns = t_restore*1e9
print read0_ns
print rbl_to_dout_ns
print write0_ns
print write1_ns
print write_ns
print rbl1_min_v
print dout1_min_v
print precharge_ns
print errors
.endc

.end
