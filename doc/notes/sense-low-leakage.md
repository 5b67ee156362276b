# Low-leakage sense stage

While the macro idles, RBL is precharged and the sense stage's pull-up holds the full supply between VDD and SO. As a pfet_01v8 of 1.0/0.15 it drew nearly all of the column's 29.45 nA at ff. It is now a pfet_01v8_hvt of 6.0/0.15 over a stack of six nfet_01v8 of 0.42/0.15, in place of two at 0.42/0.5, and the column draws 0.063 nA at ff. The 16 columns then take 1.0 nA of the idle macro.

| Device | Before | After | Reason |
|---|---|---|---|
| sense M1 | pfet_01v8, 1.0/0.15 | pfet_01v8_hvt, 6.0/0.15 | off while RBL is high, width holds the trip |
| sense M2 to M7 | M2, M3 nfet_01v8, 0.42/0.5 | six nfet_01v8, 0.42/0.15 | lifts the trip at the cold corners |
| sense M8, M9 | M4, M5 | unchanged sizes | DOUT inverter, renumbered |

The other devices of the column need no change. The write driver's DIN pull-up is already a pfet_01v8_hvt, and the precharge devices and the half keeper are on while the macro idles, with both ends at VDD. The NMOS that are off (the DOUT pull-down and the write stacks) leave about 0.06 nA a column. A transient of the column alone at ff (gmin 1e-16, inputs held through 300 ohm) gave 0.064 nA with DIN low and 0.083 nA with DIN high.

## Candidates

Each candidate's first inverter was swept in DC alone at every corner, with junction areas and gmin at 1e-16 S. The table gives the trip (SO at VDD/2) as a share of VDD, and the pull-up's off-current at ff with RBL at VDD. Stacks are of nfet_01v8 at W = 0.42.

| Pull-up | Stack | tt | ss | ff | sf | fs | Off-current, ff (nA) |
|---|---|---|---|---|---|---|---|
| pfet_01v8 1.0/0.15 | 2 x 0.5 | 0.551 | 0.505 | 0.610 | 0.522 | 0.571 | 31.9 |
| pfet_01v8 1.0/0.18 | 2 x 0.5 | 0.513 | 0.479 | 0.562 | 0.483 | 0.532 | 0.66 |
| pfet_01v8 2.0/0.25 | 2 x 0.5 | 0.483 | 0.458 | 0.527 | 0.456 | 0.494 | 0.0007 |
| pfet_01v8_hvt 1.5/0.15 | 2 x 0.5 | 0.497 | 0.453 | 0.561 | 0.467 | 0.516 | 0.013 |
| pfet_01v8_hvt 2.0/0.15 | 2 x 0.15 | 0.493 | 0.479 | 0.525 | 0.448 | 0.541 | 0.010 |
| pfet_01v8_hvt 3.0/0.15 | 3 x 0.15 | 0.513 | 0.495 | 0.557 | 0.472 | 0.555 | 0.007 |
| pfet_01v8_hvt 4.0/0.15 | 4 x 0.15 | 0.527 | 0.504 | 0.567 | 0.489 | 0.565 | 0.010 |
| pfet_01v8_hvt 4.0/0.15 | 2 x 0.15, 2 x 1.0 | 0.548 | 0.501 | 0.610 | 0.520 | 0.565 | 0.010 |
| pfet_01v8_hvt 6.0/0.15 | 5 x 0.15 | 0.542 | 0.514 | 0.600 | 0.508 | 0.575 | 0.014 |
| pfet_01v8_hvt 6.0/0.15 | 6 x 0.15 | 0.547 | 0.518 | 0.607 | 0.514 | 0.579 | 0.014 |
| pfet_01v8_hvt 8.0/0.15 | 4 x 0.15 | 0.543 | 0.514 | 0.607 | 0.510 | 0.575 | 0.016 |

Every candidate below 1 nA loses about 0.06 VDD of trip with the old stack. A pfet_01v8 at 0.25 um leaks least, but it gives the lowest trip and the slowest read, so the pull-up is hvt at the shortest length. Only width and a weaker, taller stack win the trip back, and six short NMOS keep their summed length near the old 1.0 um.

The speed of the shorter candidates was then taken at ss, each on a scratch copy with `signoff sim`, schematic: the column testbench (read0_ns and RWL to DOUT) and the sense run of the model testbench (trip and t_sense).

| Pull-up | Stack | read0_ns | RWL to DOUT (ns) | Trip (V) | t_sense (ns) |
|---|---|---|---|---|---|
| pfet_01v8 1.0/0.15 | 2 x 0.5 | 1.683 | 0.788 | 0.817 | 0.334 |
| pfet_01v8 2.0/0.25 | 2 x 0.5 | 1.799 | 0.904 | 0.737 | 0.416 |
| pfet_01v8_hvt 1.5/0.15 | 2 x 0.5 | 1.774 | 0.879 | 0.733 | 0.386 |
| pfet_01v8_hvt 2.0/0.15 | 2 x 0.15 | 1.678 | 0.783 | 0.777 | 0.359 |
| pfet_01v8_hvt 3.0/0.15 | 3 x 0.15 | 1.683 | 0.789 | 0.802 | 0.359 |
| pfet_01v8_hvt 4.0/0.15 | 4 x 0.15 | 1.694 | 0.799 | 0.817 | 0.374 |
| pfet_01v8_hvt 4.0/0.15 | 2 x 0.15, 2 x 1.0 | 1.883 | 0.988 | 0.811 | 0.442 |
| pfet_01v8_hvt 6.0/0.15 | 5 x 0.15 | 1.768 | 0.873 | 0.833 | 0.390 |
| pfet_01v8_hvt 6.0/0.15 | 6 x 0.15 | 1.781 | 0.886 | 0.839 | 0.402 |
| pfet_01v8_hvt 8.0/0.15 | 4 x 0.15 | 1.776 | 0.881 | 0.833 | 0.384 |

The 4 um pull-up over four devices reads as fast as the old stage, but its trip falls below VDD/2 at sf (0.489) and to 0.527 VDD at tt. The 6 um pull-up over six devices keeps the trip within 0.013 VDD of the old stage at every corner and above it at ss and fs, for about 6 % more read time at ss. Long NMOS cost the most speed, because their gates load RBL.

## Results

Figures from `signoff sim signoff/ciestor.toml BENCH --corner C` on the extracted array where the bench uses it. The access testbench at ss and the timing testbench at ff were not rerun before the change, and their earlier figures come from the release 0.4 runs.

| Figure | Bench, corner | Before | After |
|---|---|---|---|
| sense_trip_v (V) | model_sense, ss | 0.8172 | 0.8387 |
| t_sense_ns | model_sense, ss | 0.3337 | 0.4022 |
| column_errors, we_re_errors | column, fs | 0, 0 | 0, 0 |
| read_ns | access, fs | 1.410 | 1.533 |
| rbl1_margin_v | access, fs | 0.679 | 0.607 |
| dout1_min_share | access, fs | 0.9996 | 0.9997 |
| neighbour_rbl_margin_v | access, fs | 0.427 | 0.377 |
| neighbour_dout_min_share | access, fs | 0.9974 | 0.9974 |
| read_ns | access, ss | 1.655 | 1.785 |
| rbl1_margin_v | access, ss | not run | 0.661 |
| toh_ns | timing, ff | 0.812 | 0.922 |
| capture_margin_ns | timing, ff | 0.800 | 0.909 |
| i_column_na | idle, ff | 29.45 | 0.063 |
| Whole idle macro (nA) | idle, ff | 4270.4 | 3800.3 |

The sense run's trip at the other corners is 0.9835 V at tt, 1.1956 V at ff, 0.8314 V at sf and 0.9379 V at fs. Against the committed model parameters its sense_error_pct is 0 % at tt, 4.24 % at ss, 0.82 % at ff, 0.35 % at sf and 4.61 % at fs, and it falls to 0 once the parameters are regenerated.

Note that the access testbench reads the trip from a spare stage whose input ramps up over 150 ns. The new stage pulls SO down more slowly through its tall stack, so that ramp now reads 1.0105 V at fs and 0.9566 V at ss, 73 and 118 mV above the DC trip (12 mV at fs before). The access margins above the trip are therefore low by that much. The spare stage's ramp now spans only 0.4 to 0.7 VDD over the same 150 ns, a third of the old slope, and reads 0.9698 V at fs, 32 mV above the DC trip (`signoff sim signoff/ciestor.toml access --corner fs` with the rows, clock_gen, predecoders, sense stage and track swap of release 0.5: read_ns 1.6075, rbl1_margin_v 0.6498, neighbour_rbl_margin_v 0.5345, 251 s of CPU time).

## Swapped widths

The planted fault gives the pull-up 0.42 um and each stacked NMOS 6.0 um. On a patched copy the sense run gave these figures, with the row's limit at 5 %.

| Corner | Trip (V) | t_sense (ns) | sense_error_pct |
|---|---|---|---|
| tt | 0.7352 | 0.6136 | 41.6 |
| ss | 0.6493 | 1.0253 | 42.5 |
| ff | 0.7989 | 0.3911 | 34.8 |
| sf | 0.6066 | 0.8438 | 54.2 |
| fs | 0.7535 | 0.8786 | 42.4 |

Against the good circuit's own sense run, which is what regenerated parameters will hold, the fault moves the model's read access by 36 to 55 %.
