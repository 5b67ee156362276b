# Resistance extraction of the array

The sign-off extracts the array with capacitance only, so the resistance of its metal wires is in
no figure. To size that gap, the access testbench was run once at tt (1.8 V, 27 °C) on the array
extracted with resistance and once on the usual capacitance-only extraction. Both runs use the
array with the RBL and VSS tracks swapped, the periphery of release 0.4 (before its low-leakage
devices), and the access testbench that times the read of 0 at columns 15 and 8 and prints the
neighbour figures.

The resistance run used a scratch copy of signoff/ciestor.toml outside signoff/, with
`parasitics = "rc"` on ciestor_array and `minutes = 150` on the access testbench, run as
`signoff sim COPY access --corner tt`. The capacitance-only run was `signoff sim
signoff/ciestor.toml access --corner tt`. Magic wrote about 20,500 wire resistors into the
resistance extraction, and the extraction itself took seconds.

| Figure | Capacitance only | Resistance and capacitance | Change |
|---|---|---|---|
| read_far_ns, read of 0 at row 15, column 15 | 1.0445 ns | 1.0716 ns | +2.6 % |
| read_inner_ns, read of 0 at row 15, column 8 | 1.0495 ns | 1.0769 ns | +2.6 % |
| read_ns | 1.0495 ns | 1.0769 ns | +2.6 % |
| write_ns | 0.1164 ns | 0.1221 ns | +4.9 % |
| precharge_gap_ns | 0.1967 ns | 0.1969 ns | equal |
| rbl1_margin_v | 0.8011 V | 0.8010 V | equal |
| neighbour_rbl_min_v | 1.6556 V | 1.6557 V | equal |
| neighbour_rbl_margin_v | 0.6571 V | 0.6573 V | equal |
| neighbour_dout_min_share | 0.9963 | 0.9963 | equal |
| CPU time of the run (user and system) | 276 s | 2,853 s | 10.3 times |
| wall time | 4 min 35 s | 47 min 29 s | |
| peak memory | 2.91 GB | 2.98 GB | |

The wires add 2.6 % to the read and 5 % to the write at the far cell, well inside the 6 ns and
4 ns limits of the specification and inside the model's 15 % agreement. Column 8 stays the slower
read with resistance. The coupling from a neighbouring write is set by capacitance alone, so the
neighbour figures do not move. The same comparison on the array before the swap, with the read
timed at column 15 only, gave +2.5 % on the read and +4.9 % on the write.

Note that the resistance run needs more than the sign-off's default 30 minutes for one testbench,
which is why the copy raises the limit. At ten times the CPU time of the capacitance-only run it
stays out of CI, and the sign-off keeps the capacitance-only extraction. The other corners were
not run with resistance.
