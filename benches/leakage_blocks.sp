Ciestor idle and sleep current of each block, clock low

.include spice/ciestor_column.sp

* feed each block from its own supply
vcell0 vdd_cell0 0 {vdd}
vcell1 vdd_cell1 0 {vdd}
vcolumn vdd_column 0 {vdd}
vrow vdd_row 0 {vdd}
vrowa vdd_rowa 0 {vdd}
vrowb vdd_rowb 0 {vdd}
vrowab vdd_rowab 0 {vdd}
vpredecoder vdd_predecoder 0 {vdd}
vclock vdd_clock 0 {vdd}
vground vss 0 0

* hold the inputs low through 300 ohm
vlow low 0 0
vhigh high 0 {vdd}
rcellwl low cell_wl 300
rcellrwl low cell_rwl 300
rpchb low column_pchb 300
rwclk low column_wclk 300
rdin low column_din 300
rpa low row_pa 300
rpb low row_pb 300
rrowwclk low row_wclk 300
rrowrclk low row_rclk 300
ra0 low predecoder_a0 300
ra1 low predecoder_a1 300
rclk low clock_clk 300
rwe low clock_we 300
rre low clock_re 300

* one bitcell in each state, bitlines on the cell's own supply as the precharge holds them
xcell0 vdd_cell0 vdd_cell0 vdd_cell0 cell_wl cell_rwl vdd_cell0 vss bitcell
xcell1 vdd_cell1 vdd_cell1 vdd_cell1 cell_wl cell_rwl vdd_cell1 vss bitcell
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0

* one column periphery, precharge on and write drivers off
xcolumn column_pchb column_wclk column_din vss column_bl column_blb column_rbl column_dout vdd_column vdd_column vss ciestor_column
cbl column_bl 0 8f
cblb column_blb 0 8f
crbl column_rbl 0 8f
cdout column_dout 0 5f

* one row driver, unselected, clocks low
xrow row_pa row_pb row_wclk row_rclk vss row_wl row_rwl vdd_row vdd_row vss row_driver
cwl row_wl 0 30f
crwl row_rwl 0 30f

* the row driver's other idle states at address 0: PA high (rows 4, 8, 12), PB high (rows 1 to 3), both (row 0)
* The budget weighs the four states as they stand in the idle macro.
rpahigh high row_pa_high 300
rpbhigh high row_pb_high 300
xrowa row_pa_high row_pb row_wclk row_rclk vss row_wl_a row_rwl_a vdd_rowa vdd_rowa vss row_driver
xrowb row_pa row_pb_high row_wclk row_rclk vss row_wl_b row_rwl_b vdd_rowb vdd_rowb vss row_driver
xrowab row_pa_high row_pb_high row_wclk row_rclk vss row_wl_ab row_rwl_ab vdd_rowab vdd_rowab vss row_driver
cwla row_wl_a 0 30f
crwla row_rwl_a 0 30f
cwlb row_wl_b 0 30f
crwlb row_rwl_b 0 30f
cwlab row_wl_ab 0 30f
crwlab row_rwl_ab 0 30f

* one predecoder at address 0
xpredecoder predecoder_a0 predecoder_a1 predecoder_p0 predecoder_p1 predecoder_p2 predecoder_p3 vdd_predecoder vdd_predecoder vss predecoder
cp0 predecoder_p0 0 48f
cp1 predecoder_p1 0 48f
cp2 predecoder_p2 0 48f
cp3 predecoder_p3 0 48f

* the clock generator with its PCHB wire back to PCHBF
xclock clock_clk clock_we clock_re clock_pchbf vss clock_pchb clock_wclk clock_rclk vdd_clock vdd_clock vss clock_gen
rpchbwire clock_pchb clock_pchbf 200
cpchb clock_pchb 0 60f
cpchbf clock_pchbf 0 60f
cwclk clock_wclk 0 80f
crclk clock_rclk 0 80f

* feed each sleeping block's VDD and n-wells from its own supply, with VDDP at 0 V and SLEEP high
* VDDP is held at 0 V, where the sleep testbenches start it.
vsleepvddp vddp_sleep 0 0
vcolumnsleep vdd_column_sleep 0 {vdd}
vrowsleep vdd_row_sleep 0 {vdd}
vpredecodersleep vdd_predecoder_sleep 0 {vdd}
vclocksleep vdd_clock_sleep 0 {vdd}
vheader vdd_header 0 {vdd}
rsleep high sleep 300

* hold the sleeping blocks' inputs low, as the clamps and the collapsed VDDP leave them
rsleeppchb low column_sleep_pchb 300
rsleepwclk low column_sleep_wclk 300
rsleepdin low column_sleep_din 300
rsleeppa low row_sleep_pa 300
rsleeppb low row_sleep_pb 300
rsleeprowwclk low row_sleep_wclk 300
rsleeprowrclk low row_sleep_rclk 300
rsleepa0 low predecoder_sleep_a0 300
rsleepa1 low predecoder_sleep_a1 300
rsleepclk low clock_sleep_clk 300
rsleepwe low clock_sleep_we 300
rsleepre low clock_sleep_re 300

* one column in sleep, precharge on so that the write stacks and the DOUT hold device see the bitlines at VDD
xcolumnsleep column_sleep_pchb column_sleep_wclk column_sleep_din sleep column_sleep_bl column_sleep_blb
+ column_sleep_rbl column_sleep_dout vddp_sleep vdd_column_sleep vss ciestor_column
cblsleep column_sleep_bl 0 8f
cblbsleep column_sleep_blb 0 8f
crblsleep column_sleep_rbl 0 8f
cdoutsleep column_sleep_dout 0 5f

* one row driver in sleep, word lines clamped
xrowsleep row_sleep_pa row_sleep_pb row_sleep_wclk row_sleep_rclk sleep row_sleep_wl row_sleep_rwl
+ vddp_sleep vdd_row_sleep vss row_driver
cwlsleep row_sleep_wl 0 30f
crwlsleep row_sleep_rwl 0 30f

* one predecoder in sleep
xpredecodersleep predecoder_sleep_a0 predecoder_sleep_a1 predecoder_sleep_p0 predecoder_sleep_p1 predecoder_sleep_p2
+ predecoder_sleep_p3 vddp_sleep vdd_predecoder_sleep vss predecoder
cp0sleep predecoder_sleep_p0 0 48f
cp1sleep predecoder_sleep_p1 0 48f
cp2sleep predecoder_sleep_p2 0 48f
cp3sleep predecoder_sleep_p3 0 48f

* the clock generator in sleep, PCHB clamped
xclocksleep clock_sleep_clk clock_sleep_we clock_sleep_re clock_sleep_pchbf sleep clock_sleep_pchb clock_sleep_wclk
+ clock_sleep_rclk vddp_sleep vdd_clock_sleep vss clock_gen
rpchbwiresleep clock_sleep_pchb clock_sleep_pchbf 200
cpchbsleep clock_sleep_pchb 0 60f
cpchbfsleep clock_sleep_pchbf 0 60f
cwclksleep clock_sleep_wclk 0 80f
crclksleep clock_sleep_rclk 0 80f

* the sleep header, off, with VDDP at 0 V
xheadersleep sleep vdd_header vddp_sleep vss sleep_header

* Lower gmin, because the default 1e-12 S puts about 2 pA across every junction, as much as a cell leaks
.option gmin=1e-16

.save v(vdd_cell0) v(xcell0.q) v(xcell0.qb) v(xcell1.q) v(xcell1.qb)
+ i(vcell0) i(vcell1) i(vcolumn) i(vrow) i(vrowa) i(vrowb) i(vrowab) i(vpredecoder) i(vclock)
+ v(column_rbl) v(column_dout) v(row_wl) v(row_rwl) v(predecoder_p0) v(clock_pchb) v(clock_wclk) v(clock_rclk)
+ i(vcolumnsleep) i(vrowsleep) i(vpredecodersleep) i(vclocksleep) i(vheader)
+ v(column_sleep_bl) v(column_sleep_blb) v(column_sleep_rbl) v(column_sleep_dout) v(row_sleep_wl) v(row_sleep_rwl)
+ v(clock_sleep_pchb)

.tran 100p 40n

.control
set num_threads=1
run

* check the cells at both ends of the window
meas tran level find v(vdd_cell0) at=20n
let split0_wave = v(xcell0.qb) - v(xcell0.q)
let split1_wave = v(xcell1.q) - v(xcell1.qb)
let errors = 0
foreach when 20n 40n
  meas tran split0 find split0_wave at=$when
  meas tran split1 find split1_wave at=$when
  if (split0 < 0.9 * level) | (split1 < 0.9 * level)
    let errors = errors + 1
  end
end
if errors > 0
  echo "ERROR: a cell lost its state in the window"
end

* check the idle nodes
meas tran rbl find v(column_rbl) at=40n
meas tran dout find v(column_dout) at=40n
meas tran wl find v(row_wl) at=40n
meas tran rwl find v(row_rwl) at=40n
meas tran p0 find v(predecoder_p0) at=40n
meas tran pchb find v(clock_pchb) at=40n
if (rbl < 0.9 * level) | (dout < 0.9 * level) | (wl > 0.1 * level) | (rwl > 0.1 * level) | (p0 < 0.9 * level) | (pchb > 0.1 * level)
  echo "ERROR: a block is not in its idle state"
end

* check the sleep state: bitlines precharged, DOUT, word lines and PCHB at 0
meas tran sleep_bl find v(column_sleep_bl) at=40n
meas tran sleep_blb find v(column_sleep_blb) at=40n
meas tran sleep_rbl find v(column_sleep_rbl) at=40n
meas tran sleep_dout find v(column_sleep_dout) at=40n
meas tran sleep_wl find v(row_sleep_wl) at=40n
meas tran sleep_rwl find v(row_sleep_rwl) at=40n
meas tran sleep_pchb find v(clock_sleep_pchb) at=40n
if (sleep_bl < 0.9 * level) | (sleep_blb < 0.9 * level) | (sleep_rbl < 0.9 * level) | (sleep_dout > 0.1 * level) | (sleep_wl > 0.1 * level) | (sleep_rwl > 0.1 * level) | (sleep_pchb > 0.1 * level)
  echo "ERROR: a block is not in its sleep state"
end

* average each supply's current over the window
meas tran cell0 avg i(vcell0) from=20n to=40n
meas tran cell1 avg i(vcell1) from=20n to=40n
meas tran column avg i(vcolumn) from=20n to=40n
meas tran row avg i(vrow) from=20n to=40n
meas tran rowa avg i(vrowa) from=20n to=40n
meas tran rowb avg i(vrowb) from=20n to=40n
meas tran rowab avg i(vrowab) from=20n to=40n
meas tran predecoder avg i(vpredecoder) from=20n to=40n
meas tran clock avg i(vclock) from=20n to=40n
let i_cell0_na = -cell0 * 1e9
let i_cell1_na = -cell1 * 1e9
let i_cell_na = (i_cell0_na + i_cell1_na) / 2
let i_column_na = -column * 1e9
let i_row_idle_na = -row * 1e9
let i_row_pa_na = -rowa * 1e9
let i_row_pb_na = -rowb * 1e9
let i_row_pa_pb_na = -rowab * 1e9

* weigh the row states as address 0 sets them: nine rows with neither, three with each, one with both
let i_row_na = (9 * i_row_idle_na + 3 * i_row_pa_na + 3 * i_row_pb_na + i_row_pa_pb_na) / 16
let i_predecoder_na = -predecoder * 1e9
let i_clock_gen_na = -clock * 1e9
print i_cell0_na i_cell1_na i_cell_na i_column_na i_row_idle_na i_row_pa_na i_row_pb_na i_row_pa_pb_na i_row_na
print i_predecoder_na i_clock_gen_na

* average each sleeping block's current from VDD
meas tran column_sleep avg i(vcolumnsleep) from=20n to=40n
meas tran row_sleep avg i(vrowsleep) from=20n to=40n
meas tran predecoder_sleep avg i(vpredecodersleep) from=20n to=40n
meas tran clock_sleep avg i(vclocksleep) from=20n to=40n
meas tran header avg i(vheader) from=20n to=40n
let i_column_sleep_na = -column_sleep * 1e9
let i_row_sleep_na = -row_sleep * 1e9
let i_predecoder_sleep_na = -predecoder_sleep * 1e9
let i_clock_gen_sleep_na = -clock_sleep * 1e9
let i_header_na = -header * 1e9
print i_column_sleep_na i_row_sleep_na i_predecoder_sleep_na i_clock_gen_sleep_na i_header_na
.endc

.end
