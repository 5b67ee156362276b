* ciestor column bench

* feed the supply
vdd VDD 0 {vdd}
vss VSS 0 0
.csparam vsupply={vdd}

* feed the column's gates from VDDP through the macro's sleep header, awake, with the n-wells on VDD
xheader VSS VDD VDDP VSS sleep_header

* make the bench clock, 50 MHz, low phase first
* Cycles 1 to 4 are write 0, read 0, write 1 and read 1, after an idle cycle 0. Cycles 5 and 6
* have WE and RE high together, which raises WL and RWL of the addressed row, with DIN 0 and then 1.
vclk CLK 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)

* drive PCHB, falling 0.6 ns after the clock as it will behind the row driver replica
* The 110 fF stands for the other 15 columns and the PCHB wire. The buffers that stand for
* clock_gen and the row drivers run from VDDP, so PCHB, WCLK, WL and RWL swing to VDDP as in the macro.
vpchb PCHB_IN 0 pulse(0 {vdd} 10n 100p 100p 10.5n 20n)
xpchb PCHB_IN VSS VSS VDD VDDP PCHB sky130_fd_sc_hd__buf_4
cpchb PCHB VSS 110f

* drive WCLK in the write cycles, 0.3 ns after PCHB, with the row drivers as load
vwclk WCLK_IN 0 pwl(0 0 30.3n 0 30.4n {vdd} 40n {vdd} 40.1n 0 70.3n 0 70.4n {vdd} 80n {vdd} 80.1n 0 110.3n 0 110.4n {vdd} 120n {vdd} 120.1n 0 130.3n 0 130.4n {vdd} 140n {vdd} 140.1n 0)
xwclk WCLK_IN VSS VSS VDD VDDP WCLK sky130_fd_sc_hd__buf_4
cwclk WCLK VSS 75f

* drive WL in the write cycles and RWL in the read cycles, both in cycles 5 and 6, loaded as a whole row
vwl WL_IN 0 pwl(0 0 30.7n 0 30.8n {vdd} 40n {vdd} 40.1n 0 70.7n 0 70.8n {vdd} 80n {vdd} 80.1n 0 110.7n 0 110.8n {vdd} 120n {vdd} 120.1n 0 130.7n 0 130.8n {vdd} 140n {vdd} 140.1n 0)
xwl WL_IN VSS VSS VDD VDDP WL sky130_fd_sc_hd__buf_4
cwl WL VSS 28f
vrwl RWL_IN 0 pwl(0 0 50.7n 0 50.8n {vdd} 60n {vdd} 60.1n 0 90.7n 0 90.8n {vdd} 100n {vdd} 100.1n 0 110.7n 0 110.8n {vdd} 120n {vdd} 120.1n 0 130.7n 0 130.8n {vdd} 140n {vdd} 140.1n 0)
xrwl RWL_IN VSS VSS VDD VDDP RWL sky130_fd_sc_hd__buf_4
crwl RWL VSS 28f

* change the write data in the middle of the low phase
vdin DIN_IN 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 65n 0 65.1n {vdd} 105n {vdd} 105.1n 0 125n 0 125.1n {vdd})
xdin DIN_IN VSS VSS VDD VDD DIN sky130_fd_sc_hd__buf_1
cdin DIN VSS 5f

* place the column periphery
.include spice/ciestor_column.sp
xcolumn PCHB WCLK DIN VSS BL BLB RBL DOUT VDDP VDD VSS ciestor_column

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

.tran 100p 144n

.control
save v(CLK) v(VDDP) v(PCHB) v(WL) v(RWL) v(BL) v(RBL) v(DOUT) v(QOUT) v(xsel.Q) v(xsel.QB) v(xcell0.Q) v(xcell0.QB)
save v(xcell1.Q) v(xcell1.QB) v(xcell2.Q) v(xcell2.QB) v(xcell3.Q) v(xcell3.QB) v(xcell4.Q) v(xcell4.QB) v(xcell5.Q) v(xcell5.QB) v(xcell6.Q) v(xcell6.QB) v(xcell7.Q) v(xcell7.QB) v(xcell8.Q) v(xcell8.QB) v(xcell9.Q) v(xcell9.QB) v(xcell10.Q) v(xcell10.QB) v(xcell11.Q) v(xcell11.QB) v(xcell12.Q) v(xcell12.QB) v(xcell13.Q) v(xcell13.QB) v(xcell14.Q) v(xcell14.QB)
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

* find the lowest VDDP behind the header
meas tran vddp_low min v(VDDP) from=5n to=144n

* time the BL restore after the write of 0
meas tran t_restore trig v(PCHB) val=half fall=1 td=35n targ v(BL) val={0.9*vsupply} rise=1 td=35n

* check the word written by WE and RE together, and the other cells kept
meas tran q_we_re0 find qdiff at=125n
meas tran q_we_re1 find qdiff at=143n
let we_re_errors = 0
if q_we_re0 > -0.9*vsupply
  let we_re_errors = we_re_errors + 1
end
if q_we_re1 < 0.9*vsupply
  let we_re_errors = we_re_errors + 1
end
let kept = v(xcell0.QB) - v(xcell0.Q)
meas tran kept0_0 find kept at=125n
meas tran kept0_1 find kept at=143n
if kept0_0 < 0.9*vsupply | kept0_1 < 0.9*vsupply
  let we_re_errors = we_re_errors + 1
end
let kept = v(xcell1.QB) - v(xcell1.Q)
meas tran kept1_0 find kept at=125n
meas tran kept1_1 find kept at=143n
if kept1_0 < 0.9*vsupply | kept1_1 < 0.9*vsupply
  let we_re_errors = we_re_errors + 1
end
let kept = v(xcell2.QB) - v(xcell2.Q)
meas tran kept2_0 find kept at=125n
meas tran kept2_1 find kept at=143n
if kept2_0 < 0.9*vsupply | kept2_1 < 0.9*vsupply
  let we_re_errors = we_re_errors + 1
end
let kept = v(xcell3.QB) - v(xcell3.Q)
meas tran kept3_0 find kept at=125n
meas tran kept3_1 find kept at=143n
if kept3_0 < 0.9*vsupply | kept3_1 < 0.9*vsupply
  let we_re_errors = we_re_errors + 1
end
let kept = v(xcell4.QB) - v(xcell4.Q)
meas tran kept4_0 find kept at=125n
meas tran kept4_1 find kept at=143n
if kept4_0 < 0.9*vsupply | kept4_1 < 0.9*vsupply
  let we_re_errors = we_re_errors + 1
end
let kept = v(xcell5.QB) - v(xcell5.Q)
meas tran kept5_0 find kept at=125n
meas tran kept5_1 find kept at=143n
if kept5_0 < 0.9*vsupply | kept5_1 < 0.9*vsupply
  let we_re_errors = we_re_errors + 1
end
let kept = v(xcell6.QB) - v(xcell6.Q)
meas tran kept6_0 find kept at=125n
meas tran kept6_1 find kept at=143n
if kept6_0 < 0.9*vsupply | kept6_1 < 0.9*vsupply
  let we_re_errors = we_re_errors + 1
end
let kept = v(xcell7.QB) - v(xcell7.Q)
meas tran kept7_0 find kept at=125n
meas tran kept7_1 find kept at=143n
if kept7_0 < 0.9*vsupply | kept7_1 < 0.9*vsupply
  let we_re_errors = we_re_errors + 1
end
let kept = v(xcell8.QB) - v(xcell8.Q)
meas tran kept8_0 find kept at=125n
meas tran kept8_1 find kept at=143n
if kept8_0 < 0.9*vsupply | kept8_1 < 0.9*vsupply
  let we_re_errors = we_re_errors + 1
end
let kept = v(xcell9.QB) - v(xcell9.Q)
meas tran kept9_0 find kept at=125n
meas tran kept9_1 find kept at=143n
if kept9_0 < 0.9*vsupply | kept9_1 < 0.9*vsupply
  let we_re_errors = we_re_errors + 1
end
let kept = v(xcell10.QB) - v(xcell10.Q)
meas tran kept10_0 find kept at=125n
meas tran kept10_1 find kept at=143n
if kept10_0 < 0.9*vsupply | kept10_1 < 0.9*vsupply
  let we_re_errors = we_re_errors + 1
end
let kept = v(xcell11.QB) - v(xcell11.Q)
meas tran kept11_0 find kept at=125n
meas tran kept11_1 find kept at=143n
if kept11_0 < 0.9*vsupply | kept11_1 < 0.9*vsupply
  let we_re_errors = we_re_errors + 1
end
let kept = v(xcell12.QB) - v(xcell12.Q)
meas tran kept12_0 find kept at=125n
meas tran kept12_1 find kept at=143n
if kept12_0 < 0.9*vsupply | kept12_1 < 0.9*vsupply
  let we_re_errors = we_re_errors + 1
end
let kept = v(xcell13.QB) - v(xcell13.Q)
meas tran kept13_0 find kept at=125n
meas tran kept13_1 find kept at=143n
if kept13_0 < 0.9*vsupply | kept13_1 < 0.9*vsupply
  let we_re_errors = we_re_errors + 1
end
let kept = v(xcell14.QB) - v(xcell14.Q)
meas tran kept14_0 find kept at=125n
meas tran kept14_1 find kept at=143n
if kept14_0 < 0.9*vsupply | kept14_1 < 0.9*vsupply
  let we_re_errors = we_re_errors + 1
end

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
let vddp_min_v = vddp_low
print read0_ns
print rbl_to_dout_ns
print write0_ns
print write1_ns
print write_ns
print rbl1_min_v
print dout1_min_v
print precharge_ns
print vddp_min_v
print errors
print we_re_errors
.endc

.end
