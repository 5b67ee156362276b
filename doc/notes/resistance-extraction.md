# Resistance extraction of the array

The sign-off extracts the array with capacitance only, so the resistance of its metal wires is in
no figure. To size that gap, the access testbench was run once at tt (1.8 V, 27 °C) on the array
extracted with resistance (`parasitics = "rc"` on ciestor_array in a copy of
signoff/ciestor.toml) and once on the usual capacitance-only extraction, both with the access
testbench of release 0.3 (read of 0 timed at column 15 only) and `signoff sim
signoff/ciestor.toml access --corner tt`.

| Figure | Capacitance only | Resistance and capacitance | Change |
|---|---|---|---|
| read_ns, read of 0 at row 15, column 15 | 1.0253 ns | 1.0514 ns | +2.5 % |
| write_ns | 0.1152 ns | 0.1209 ns | +4.9 % |
| precharge_gap_ns | 0.1973 ns | 0.1975 ns | equal |
| rbl1_margin_v | 0.8008 V | 0.8007 V | equal |
| CPU time of the run | 247 s | 2263 s | 9.2 times |
| peak memory | 2.91 GB | 2.98 GB | |

The wires add 2.5 % to the read and 5 % to the write at the far cell, well inside the 6 ns and
4 ns limits of the specification and inside the model's 15 % agreement. A first run with the
resistance extraction stopped at signoff's default 30-minute limit, so the run above was given
150 minutes. At nine times the CPU time of the capacitance-only run, it stays out of CI, and the
sign-off keeps the capacitance-only extraction. The other corners were not run with resistance.
