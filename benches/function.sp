Ciestor function, checkerboard march at 50 MHz

.include ../spice/ciestor.sp
.include macro_harness.sp

* Supplies ramp up together, each through its source resistance
vmacro macro_source 0 pwl(0 0 10n {vdd})
rmacro macro_source vdd 0.5
vbench bench_source 0 pwl(0 0 10n {vdd})
rbench bench_source vbench 0.5
.csparam supply={vdd}
.include function_stimulus.sp

.save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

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
wrdata flops.txt q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc
.end
