Ciestor 64x4 unique words, written and read back

.include ../spice/ciestor_64x4_schematic.sp
.include x4_harness.sp

* Macro under test, on the schematic array with its estimated wires
xdut clk we re a0 a1 a2 a3 a4 a5 din0 din1 din2 din3 dout0 dout1 dout2 dout3 vdd 0 sleep ciestor_64x4_schematic

* Awake throughout: SLEEP held low
vsleep sleep 0 0

* Supplies ramp up together, each through its source resistance
vmacro macro_source 0 pwl(0 0 10n {vdd})
rmacro macro_source vdd 0.5
vbench bench_source 0 pwl(0 0 10n {vdd})
rbench bench_source vbench 0.5
.csparam supply={vdd}
.include x4_unique_stimulus.sp

.save v(vdd) v(q0) v(q1) v(q2) v(q3)

* KLU solves the macro matrix about three times faster than the default sparse solver
.option klu

.control
run

* Check the supply before the first edge
meas tran supply_start find v(vdd) at=25n
if supply_start < 0.98 * supply
  echo "ERROR: the supply reached only $&supply_start V before the first edge"
end

* Hand the flip-flop outputs to the readback
set wr_singlescale
set wr_vecnames
wrdata flops.txt q0 q1 q2 q3
.endc
.end
