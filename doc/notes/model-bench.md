# Block runs of the model bench

The model bench splits the read of 0 at row 15, column 15 into three block runs, and the model's read access is their sum. A fourth run, the extracted macro's read at the same corner, is the reference. You start it at one corner with `signoff sim signoff/ciestor.toml model --corner tt`. Every run is a transistor-level transient, composed from the decks below with the sign-off's header and cell netlist, and each runs in its own folder.

| Run | Deck | Contents | Figure |
|---|---|---|---|
| sense | benches/model_sense.sp | one ciestor_column at column 15 with 16 schematic bitcells, the row driver of row 15 and the other 15 cells of that row, RBL15 and RWL15 loaded with the extracted array's capacitance on those nets, DOUT15 into the harness's dfxtp_1, a spare sense stage swept in DC for the trip | sense_trip_v, and t_sense_ns, RBL15 at the trip to DOUT15 at 50 % |
| word line | benches/model_wordline.sp | CLK buffer and the harness's clock inverter and flip-flops, clock_gen, the PCHB, WCLK and RCLK wires of the macro, 16 columns on PCHB and WCLK, ciestor_decoder at address 15 in a read, the extracted array with its bitlines held at VDD | t_wordline_ns, CLK at 50 % to RWL15 at 50 % |
| column | benches/model_column.sp | row driver of row 15 on buffered RCLK and WCLK through the macro's wires, the extracted array, 16 columns on the PCHB and WCLK wires, DOUT15 into a dfxtp_1 | t_bitline_ns, RWL15 at 50 % to RBL15 at the sense run's trip |
| macro | benches/model_macro.sp | the macro with the harness of the macro benches | macro_read_ns, CLK at 50 % to DOUT15 at 50 % |
| wake | benches/model_wake.sp | the word line run's periphery behind sleep_header with CLK held low, 16 columns with their bitlines at VDD, DOUT into the harness's dfxtp_1, 30 fF on each word line in place of the array, VDDP from 0 V by .ic and SLEEP falling at 2 ns through a buf_2 | t_wake_ns, SLEEP at 50 % falling to VDDP at 95 % of VDD, and wake_peak_ma, the highest current from VDD |

The column run presets row 15 to 0x0100 by the extracted array's flat node names (xarray.xr15c15_q), which a command bench must use because the sign-off renames nothing there, and reads it once. It fails unless DOUT15 is low at the end of the run. It also prints t_sense_column_ns, its own RBL15-to-DOUT15 time at the same trip, beside the sense run's. The macro run writes 0x0100 at row 15 and reads it back, and fails unless DOUT and the flip-flops give the whole word. The sense run presets its schematic bitcells by their hierarchical names and checks DOUT15 and its flip-flop. The model bench also runs the timing decks and the leakage blocks, awake and asleep, and at ff the whole idle macro. The note on the model's retention mode gives the sleep blocks and the wake run. The note on the CI cuts gives the costs and the reasons for these choices.

## Loads and edges

The word line run must load CLK as the macro benches do. In the harness CLK drives the clkinv_4 that clocks the DOUT flip-flops, and that inverter loads CLK about as much as clock_gen does. The figures below, from release 0.3's column run, which wrote the cell before reading it, compare the model bench at fs, before and after the inverter was added, with a copy of benches/model_macro.sp that also saves the macro's inner nets (CLK, RCLK, RWL15, RBL15), run in batch ngspice on the same header and cell netlist. Both are transistors with the extracted array.

| Interval at fs | Word line run without the clock inverter | Word line run with it | Column run | Macro |
|---|---|---|---|---|
| CLK edge into clock_gen, 10 to 90 % | 144 ps | 214 ps | | 215 ps |
| CLK at 50 % to RWL15 at 50 % | 0.528 ns | 0.548 ns | | 0.549 ns |
| RCLK at 50 % to RWL15 at 50 % | 0.150 ns | 0.150 ns | | 0.151 ns |
| RWL15 at 50 % to DOUT15 at 50 % | | | 0.858 ns | 0.859 ns |

So the extracted array with its bitlines held at VDD loads RWL15 as the macro does, and the column run reproduces the macro's read from RWL15 on. The trip only splits that last interval between t_bitline and t_sense, so their sum does not depend on it.

In the column run PCHB, WCLK and RCLK come from kit buffers. RCLK and WCLK rise 0.5 ns after PCHB, so that the precharge of column 15 is fully off before a word line rises, as clock_gen orders it.

## Results

Figures of release 0.3 from `signoff sim signoff/ciestor.toml model --corner C`, transistors with the extracted array, before the sense run took over t_sense. Then both block figures came from the column run, split at a trip read from a ramp. The sum of the three block figures is what the model's read access is set from.

| Corner | t_wordline_ns | t_bitline_ns | t_sense_ns | Sum, ns | macro_read_ns | Difference |
|---|---|---|---|---|---|---|
| tt | 0.4479 | 0.3644 | 0.2097 | 1.0220 | 1.0255 | 0.34 % |
| ss | 0.6571 | 0.6028 | 0.3890 | 1.6489 | 1.6524 | 0.22 % |
| fs | 0.5479 | 0.5335 | 0.3241 | 1.4055 | 1.4080 | 0.18 % |

The macro figure agrees with the access bench's read_ns (1.0253 ns at tt, `signoff sim signoff/ciestor.toml access --corner tt`), which starts from preset cells in place of written ones. The figures of release 0.4 are in the note on the CI cuts.

## Cost

Release 0.3's bench took 447 s at ff, 574 s at ss, 625 s at sf, 730 s at tt and 917 s at fs of
wall time, five corners side by side on one thread each (`make model-params`), at most 2.9 GB.
Release 0.4's costs are in the note on the CI cuts.

## Open observation

In the column run at fs, BL15 fell from 1.67 V to 1.25 V while RBL15 discharged in the read, with
WL15 low and no write in progress. BL15 floats in the high phase, so coupling in the extracted
array from a discharging read bitline is the likely cause. It was not looked into further. No row
depends on a floating BL in a read cycle, and the precharge restores it in the low phase.
