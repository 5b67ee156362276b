# Readback lost to trapezoidal ringing at tt

The first clean-clone CI run with the low-leakage periphery and the swapped RBL track failed
function_tt, function and unique at tt alone: every read of 0 came back as 1 (248 of 512 bits in
the function testbench, 132 of 256 in unique), while ss, ff, sf and fs read back clean. A copy of
the unique deck at tt with the read path saved showed that the read itself was right. RWL0 rose,
RBL1 fell to 0 V and DOUT1 fell within 1.5 ns of the rising edge, and the flip-flop took the 0 at
the falling edge. After the edge the step grew to 0.3 to 1.1 ns, and under reltol 1e-2 the
trapezoidal rule rang every node that had just switched. CLK swung about 0.08 V around 0 V from
step to step, and the flip-flops' outputs jumped between -0.01 and 1.85 V, so they ended on 1 when
DOUT returned high 1.5 ns after the edge. The circuit holds DOUT for tOH, 1.30 ns at tt, and
the flip-flop's hold is about -0.02 ns (model bench), so the flip-flop cannot lose the 0 in the
circuit. The change of periphery only moved the step sequence onto a point where the ringing won.

The function and unique testbenches now integrate by gear of order 2 (`.option method=gear
maxord=2`), which damps that ringing, and keep their 5 ns step cap and reltol of 1e-2. Three
settings were tried on the failing unique deck at tt, each run with `ngspice -b` beside the header
and cell netlist that signoff had written, three at a time:

| Setting | Points | Errors of 256 |
|---|---|---|
| trapezoidal, reltol 1e-2 (old) | 1,726 | 132 |
| gear 2, reltol 1e-2 (kept) | 1,946 | 0 |
| trapezoidal, reltol 3e-3 | 2,167 | 0 |
| gear 2, reltol 3e-3 | 2,686 | 0 |

Through signoff with the kept setting, `signoff sim signoff/ciestor.toml function --corner tt`
and `--corner ss` read back 0 errors of 512 bits in 294 s and 291 s of CPU time, and `unique
--corner tt` 0 errors of 256 bits in 162 s, each at 2.92 GB. ff, sf and fs are run by CI.
