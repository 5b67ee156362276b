# Half-select testbench

In the 64 x 4 organisation a write raises WL across the whole row, so the cells of the three other ways are half-selected: WL is high while their bitlines float from VDD. The half_select testbench (`python3 -m ciestor.half_select`) checks such a cell from its own closed transient, with the kit's mismatch over 30 fixed-seed samples at every corner, and holds the rows half_select, half_select_goal and half_select_recovery.

## Circuit

The deck, benches/half_select.sp, places two schematic bitcells on one word line, one holding 0 and one holding 1, each on a column of its own. Both sides are checked because the cell is not symmetric (QB carries the gate of the read stack) and because mismatch can make either half the weak one. In the runs below the cell holding 1 gave the lower split in 3 to 11 of the 30 samples, depending on the corner.

| Part | As placed |
|---|---|
| Word line | row_driver leaf from VDDP through sleep_header, WCLK from a kit buf_4 up the decoder's wire (64 µm of metal 1 and 7 fF), PA and PB high |
| Word line load | WL15's wire capacitance from the extracted array, and the access gates of the row's 14 other cells as two devices of 14 times the width, one with its channel on and one off |
| Bitlines | BL15's and BLB15's wire capacitance from the extracted array, and the drains of the column's 15 other access devices as one device of 15 times the width on each bitline, off, with its storage side at VDD |
| Precharge | bl_precharge leaf, PCHB from a kit buf_2, off 0.5 ns before WCLK's source rises and back on 1 ns after it falls |
| Write driver | write_driver leaf with WCLK and DIN low |

The wire loads are read from the sign-off's cell netlist by the parser of the sense run (ciestor.model_sense), with coupling capacitors counted as if grounded. The extraction holds no resistance, so the bitlines and the word line carry none. The capacitance of the other cells' devices is not in the extracted capacitors (note on the wire loads of the schematic array), which is why the deck adds the wide devices. At tt without mismatch, the 15 devices on each bitline lowered the split by 18 mV against the wire load alone, and the 28 gates on the word line delayed WL by 6 ps and did not change the split.

WCLK is held high for 12 ns, the 10 ns high phase at 50 MHz and 2 ns more. The run ends 6.4 ns after the precharge is back.

## Figures

| Figure | Definition |
|---|---|
| half_select_share | lowest split of the cell in the direction of its data (QB − Q for a 0, Q − QB for a 1), from WL at 10 % rising to WL at 10 % falling, as a share of VDD, worse of the two cells |
| recovery_share | the same split 5 ns after PCHB falls through 90 % of VDD, as a share of VDD, worse cell, so that a flipped cell reads negative |
| snm_mv | read butterfly with the bitlines held at VDD, smaller lobe, for the datasheet only |

The bench fails when PCHB has not passed 90 % of VDD before WL reaches 10 %, when WL has not fallen through 10 % before PCHB falls through 90 %, when a cell's split is under 0.9 VDD before WL rises, or when the run ends before the recovery time. The figures are renamed with _schematic when the cell netlist holds the schematic array, which has no wires.

The butterfly runs in a deck of its own, benches/half_select_snm.sp, with the two latch halves and an access device beside each, in the same run folder and sample. A DC sweep in the transient deck cost about 4 s a sample under the sign-off's ngspice settings, and the separate deck costs 0.3 s. Its halves are open copies, so they draw other mismatch than the closed cells do.

## Time step

The deck runs `.tran 10p 22n 0 300p` with breakpoints every 25 ps from 2.5 to 4.0 ns, where WL rises and the low node peaks (2.96 to 3.19 ns at tt, sf and ff). The settings were judged on the worst samples at sf (sample 7) and ff (sample 2), with the deck that `signoff sim` wrote and the sign-off's .spiceinit, against a fixed 5 ps step:

| Setting | Points | sf, holding 0 (V) | sf, holding 1 (V) | ff, holding 0 (V) | ff, holding 1 (V) |
|---|---|---|---|---|---|
| fixed 5 ps (reference) | 4,432 | 1.357 | 1.389 | 1.640 | 1.654 |
| tmax 300 ps, no breakpoints | 139 | 1.362 | 1.398 | 1.639 | 1.679 |
| tmax 50 ps | 476 | 1.359 | 1.390 | 1.640 | 1.657 |
| tmax 300 ps, 25 ps breakpoints (chosen) | 391 | 1.357 | 1.389 | 1.640 | 1.654 |

## Results

Each corner ran once as `signoff sim signoff/ciestor.toml half_select --corner CORNER -j 2`, 30 mismatch samples on the schematic cells and periphery with the wire loads of the extracted array, under `/usr/bin/time`. CPU time is that of the whole `signoff sim` (the array's extraction, 30 samples of two ngspice runs each and the sign-off's own work) on a machine shared with other runs, and peak memory is the largest process.

| Corner | half_select_share, worst of 30 | Sample | recovery_share, worst | snm_mv, worst | Sample | CPU time (s) | Peak memory (MB) |
|---|---|---|---|---|---|---|---|
| tt | 0.8303 | 7 | 1.000 | 111.0 | 2 | 42 | 188 |
| ss | 0.8478 | 7 | 1.000 | 161.9 | 13 | 42 | 188 |
| ff | 0.8216 | 7 | 1.000 | 26.5 | 16 | 41 | 188 |
| sf | 0.8378 | 7 | 1.000 | 18.8 | 16 | 40 | 188 |
| fs | 0.8402 | 7 | 1.000 | 209.8 | 13 | 47 | 188 |

Every sample at every corner meets the limit of 0.5 VDD and the goal of 0.7 VDD, and every cell is back at its full split 5 ns after the precharge. The lowest split comes 0.25 to 0.6 ns after WL rises, while the bitline is still near VDD, and the bitline is discharged about 1 ns after WL rises, after which the cell holds as in a read. With the bitlines held at VDD the read butterfly falls to 18.8 mV at sf and 26.5 mV at ff, so the margin rests on the bitlines floating, as the architecture requires.
