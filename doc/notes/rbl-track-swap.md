# RBL and VSS track swap

Each column's metal 2 now runs BL, BLB, RBL, VSS (BL at x = 0.155 µm, BLB at 2.595, RBL at 3.90 and
VSS at 4.305 in the 4.72 µm cell), so the VSS line lies between RBL and the next column's BL. The N7
drain contact stays where it was, and its metal 1 pad runs west to the via under the RBL track. The
VSS track moves to the old RBL position, with its via to the VSS rail. The cell keeps its 4.72 by 3.185
µm size, so the array is still 4,000.5 µm² (15.63 µm² a bit), and Magic's DRC, the kit's KLayout
deck and LVS are clean. The swap answers finding DR-29 of the design review, because the old order
left RBL 0.31 µm from the next column's BL.

## Extracted couplings

Magic's extraction of the array (`signoff extract signoff/ciestor_array.toml ciestor_array`),
before and after the swap:

| Net and neighbour | Before (fF) | After (fF) |
|---|---|---|
| RBL8 to BL9 | 4.80 | 0.61 |
| RBL8 to its own BLB8 | 0.125 | 2.07 |
| RBL8, total | 14.76 | 15.13 |
| RBL15, total | 13.65 | 14.80 |
| WL, inner row, total | 22.95 | 23.12 |
| RWL, inner row, total | 17.81 | 18.06 |

RBL now lies 1.045 µm from its own BLB, which is the larger of its two couplings. The longer
metal 1 pad of the N7 drain adds 0.17 fF to each WL and 0.25 fF to each RWL. RBL15 is now 0.33 fF
lighter than RBL8, against 1.1 fF before the swap.

## Access testbench at fs and ss

Each column is one `signoff sim signoff/ciestor.toml access --corner CORNER` run on the extracted
array, before the swap and after it. Both sides use the periphery of release 0.4, so that only the layout differs. The CI run of
release 0.5, with the low-leakage periphery as well, gives neighbour_rbl_margin_v 0.535 V at fs.

| Figure | fs, before | fs, after | ss, before | ss, after |
|---|---|---|---|---|
| neighbour_rbl_min_v | 1.3643 | 1.4961 | 1.3586 | 1.4861 |
| neighbour_rbl_margin_v | 0.4268 | 0.5586 | 0.5187 | 0.6461 |
| neighbour_dout_min_share | 0.9974 | 0.9974 | 0.9969 | 0.9969 |
| rbl1_margin_v | 0.6790 | 0.6817 | 0.7767 | 0.7792 |
| read_far_ns (column 15) | 1.4097 | 1.4370 | 1.6545 | 1.6867 |
| read_inner_ns (column 8) | 1.4098 | 1.4447 | 1.6535 | 1.6959 |
| read_ns | 1.4098 | 1.4447 | 1.6545 | 1.6959 |
| write_ns | 0.1630 | 0.1643 | 0.1752 | 0.1761 |
| CPU time (s) | 270 | 262 | not run | 262 |

The ss figures before the swap are those recorded for release 0.4 on the same layout (note
"Neighbour column and far column in the access testbench"), which the fs run before the swap
repeated to four digits. At fs the lowest RBL beside a column written to 0 is still RBL8 in the
write of cycle 3, but it now falls by 0.12 V from 1.62 V instead of 0.26 V, so the margin above the
sense trip grows by 0.13 V. In that cycle column 8 is written to 1, so its own BLB falls with BL9,
and judging by the capacitances above, about three quarters of the remaining drop comes through
BLB8. Read access grows by 2.5 % at fs and at ss, with 0.4 fF more on every inner RBL and 1.2 fF
more on RBL15. Column 8 now reads 8 ps after column 15 at fs (9 ps at ss) and sets read_ns. At ss
read_ns is 1.696 ns, inside the 3.5 ns stretch limit and the 2.5 ns target.

At tt the capacitance-only run of the note "Resistance extraction of the array" gives
neighbour_rbl_margin_v 0.6571 V against 0.5057 V before the swap, and read_ns 1.0495 ns against
1.0266 ns.
