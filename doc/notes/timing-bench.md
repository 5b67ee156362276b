# Setup, hold and output hold

Ciestor has no input latches, so A, WE, RE and DIN must be stable from tSU before the rising edge of CLK until tH after the falling edge. The timing command bench finds both figures for every input on block runs, and the output hold and capture margin on a third. You run it with `signoff sim signoff/ciestor.toml timing --corner C`, and the model bench calls the same code through `timing.model_parameters(header, netlist, folder, start)`. Each run is a plain deck in benches/ whose stimulus ciestor/timing.py writes into the run's own folder, composed with the sign-off's header and netlist. The inputs come from PWL sources with 100 ps edges through 300 ohm. Offsets are measured at the pins, each input's 50 % crossing against that of CLK.

## Testbenches

| Testbench | Device under test | Inputs swept |
|---|---|---|
| timing_address | clock_gen, ciestor_decoder and column 15 (ciestor_column) with a bitcell on every row, DOUT into a sky130_fd_sc_hd__dfxtp_1 clocked by clkinv_4 of CLK | A, WE and RE |
| timing_data | clock_gen, ciestor_decoder and column 15 with the written cell at row 15 and 15 unselected cells, DIN straight into the write stacks | DIN and WE |
| timing_output | the data testbench's circuit reading 0, DOUT with 5 fF of wire and a dfxtp_1, and a second dfxtp_1 on the same clock | the second flip-flop's D pin |

Every word line keeps the 30 fF that stands for the rest of its row, so each line of the address testbench is about one cell heavy.

## Pass rule

A point passes only if every cycle in it passes all of these checks, as a memory characteriser judges a point:

- A written cell held the opposite value before the cycle, reaches |Q − QB| of at least 0.9 VDD with the right sign by the time its WL has fallen to 10 % of VDD, and stays there until the next rising edge.
- Every other cell keeps its state from 6 ns before the rising edge to the next rising edge. Rows that the sweep writes or reads are held to the planned state, the other rows to their state at the start of the point. A cell of another sweep that a failing point left undecided holds no state and is left out until it settles (at ss a cell of row 6 stayed near |Q − QB| = 0 for over 10 ns).
- In the address testbench, the selected WL or RWL reaches 90 % of VDD and no other line passes 10 %.
- In the address testbench, the flip-flop holds the read value, or 1 in a write or idle cycle, within 10 % of VDD 2 ns after the falling edge.
- Write time and read access are no more than 10 % longer than in the same cycle of the sweep's reference point, whose inputs change in the middle of the low phase. Write time is taken from CLK at 50 % to the Q and QB crossing, because a late word line still writes in the same time after its own edge. Read access is CLK at 50 % to DOUT at 50 % in a read of 0.

The unselected-line limit of 10 % is the rule of the earlier testbenches, and it sets the address holds at tt.

## Points

A point is a short group of cycles with the swept input changing at the offset in each judged cycle. Setup offsets are counted before the rising edge and hold offsets after the falling edge, so a negative offset puts the change on the far side of the edge. Each address sweep has rows of its own, preset by `.ic` lines in the stimulus, so a failing point cannot spoil the next sweep's cells.

| Sweep | Rows | Cycles of one point |
|---|---|---|
| A setup | 5 (0) and 10 (1) | read of 0 at row 5 and of 1 at row 10, each with A changing; a write of 1 at each row with A changing and the other row at 0, and an unjudged write of 0 before each |
| A hold | 6 (0) and 9 (1) | the same reads and writes, with A leaving each cycle late, and the writes of 0 and 1 judged |
| WE setup and hold | 3 and 12 | a write of 1, an idle cycle with DIN at 0, a write of 0, an idle cycle with DIN at 1 |
| RE setup and hold | 0 and 15 | a read of 0 and an idle cycle |
| DIN setup and hold | 15 | a write of 0 and a write of 1 |
| WE setup, data testbench | 15 | writes of 0 and 1, WE dropped 7 ns before the rising edge and back at the offset |
| WE hold, data testbench | 15 | writes of 0 and 1, WE dropped at the offset and back 2.5 ns before the next rising edge |

A read of 1 beside a row that holds 0 shows a read line that rises early or falls late, and an idle cycle with DIN against the cell shows a spurious write. The data sweeps share row 15, so each starts with a write of 1.

## Search

The search starts from the committed boundaries of its corner. model/params/CORNER.svh holds, for every sweep, the middle of the last 20 ps bracket that the search found when the file was written (boundary_address_a_setup_ns and the nine others, in planned ns, which the model does not read). The first run holds the reference point (offset 5 ns) and, for every sweep, one point 10 ps inside and one 10 ps outside that boundary. On an unchanged circuit every bracket closes to 20 ps in that one run. A committed file that is missing, or lacks or garbles a boundary, stops the bench with an error.

You can start from the coarse offsets instead, 0 and -0.5 ns on the address testbench and 0.5, 0 and -0.5 ns on the data testbench, by setting CIESTOR_TIMING_START=coarse. Use it only for a corner that has no committed boundaries yet, with `python3 scripts/model_params.py --coarse CORNER`, which runs the model bench and writes the corner's file. The coarse run's stimulus is committed as benches/timing_address_stimulus.sp and benches/timing_data_stimulus.sp, written by `python3 -m ciestor.timing stimulus`, and every search checks it against its generator.

Every later run adds points inside each open bracket until the last passing and the first failing point are at most 20 ps apart. A bracket that the first run did not close (both straddling points pass, or the inside one fails) goes on by the same rules as a search from the coarse run:

- A bracket is halved by one point a run. Each point also carries a margin, the smallest slack of its checks (a level as a share of VDD, or 1.1 less the ratio of a time to the reference's), below 0 where it fails. Where both ends of a bracket have margins in the range where the failing check acts (below 0.08 on the passing end and above -0.5 on the failing end), the next run puts two points 20 ps apart where the margins interpolate to 0, which usually closes the bracket. A failing end below -0.5 failed outright (a wrong row selected, a cell that never flips), and says nothing of the distance. A bracket that such a pair missed is halved next.
- Where every offset passes, the next run tries the next four of the coarse offsets and the further ones (-1, -1.5, -2.5, -4, -6, -8, -9, -9.5 and -9.8 ns) past the last point, down to -9.8 ns, where the change comes before the word line's own edge. At ff, WE on the data testbench still passes at -9.5 ns.
- A bracket wider than 1 ns first gets points 0.25, 0.5, 1 and 2 ns from its failing end, because a boundary just past a coarse offset is the likely case.

Later runs compare their times with the reference point of the first run. The search stops after 12 runs, and a sweep that is then unresolved fails the bench.

The setup (hold) of an input is the offset at the pins of the last passing point before the first failing one, counted from the reference outward, so a failing point between passing ones is never skipped. The worst input of each testbench sets the testbench's figure.

## Figures

| Figure | Meaning |
|---|---|
| address_tsu_a_ns, address_tsu_we_ns, address_tsu_re_ns | signed setup of each input on the address testbench |
| address_th_a_ns, address_th_we_ns, address_th_re_ns | signed hold of each input on the address testbench |
| address_tsu_ns, address_th_ns | the worst of them |
| data_tsu_din_ns, data_tsu_we_ns, data_th_din_ns, data_th_we_ns, data_tsu_ns, data_th_ns | the same on the data testbench |
| address_tsu_margin_ns, address_th_margin_ns, data_tsu_margin_ns, data_th_margin_ns | 5 ns less the worst figure, held at 0 or above by the rows setup_address, hold_address, setup_data and hold_data |
| toh_ns | CLK at 50 % falling to DOUT at 10 % rising after a read of 0, lowest of 21 reads |
| flop_hold_ns | the second flip-flop's hold, from its clock edge to the data leaving its old level by 10 % |
| dout_after_flop_edge_ns, capture_margin_ns | DOUT leaving its low level after the flip-flop's clock edge, and that less flop_hold_ns |

The model takes t_su_ns and t_h_ns as the largest signed setup and hold of all five inputs, and t_oh_ns as toh_ns. The rows hold the margin against the 5 ns that the inputs are given, because a row that holds a negative figure with a lone maximum fails.

## Step

The address testbench runs `.option trtol=1` with a 1 ns tmax. With the default truncation check, a read of 0 at tt came out up to 1.5 % long against a run with chgtol=1e-16, and the same reference cycle differed by 4 % between two runs, which is too close to the 10 % growth rule. trtol=1 matched chgtol=1e-16 within 0.2 % for about 10 % more CPU time, where chgtol=1e-16 doubled it. The output testbench keeps its 50 ps step cap. trtol=1 with a 1 ns tmax gave the same toh and flip-flop hold at tt, but at ss it put the flip-flop's hold at -0.072 ns against -0.024 ns with the cap, and toh 0.9 % short, for no saving in CPU time there. The data testbench times only writes, which were 4 % long but steady within 0.4 % at the default setting, so it keeps the default with a 0.5 ns tmax.

## Results

Every figure below is from the schematic blocks, through `signoff sim signoff/ciestor.toml timing --corner C --out build/signoff/timing_C`, one or two corners at a time, in ns at the pins. A negative setup lets the input change that long after the rising edge, and a negative hold that long before the falling edge.

| Corner | A | WE | RE | DIN | WE, data testbench | Worst setup |
|---|---|---|---|---|---|---|
| tt | -0.077 | -0.256 | -0.286 | -0.458 | -0.266 | -0.077 (A) |
| ss | -0.091 | -0.375 | -0.432 | -0.671 | -0.380 | -0.091 (A) |
| ff | -0.065 | -0.200 | -0.223 | -0.370 | -0.215 | -0.065 (A) |
| sf | -0.067 | -0.306 | -0.344 | -0.558 | -0.318 | -0.067 (A) |
| fs | -0.119 | -0.317 | -0.384 | -0.558 | -0.343 | -0.119 (A) |

Setup, ns before the rising edge.

| Corner | A | WE | RE | DIN | WE, data testbench | Worst hold |
|---|---|---|---|---|---|---|
| tt | -0.240 | -0.131 | -0.131 | +0.105 | -9.346 | +0.105 (DIN) |
| ss | -0.395 | -0.208 | -0.208 | +0.106 | -8.912 | +0.106 (DIN) |
| ff | -0.162 | -0.100 | -0.100 | +0.105 | -9.532 | +0.105 (DIN) |
| sf | -0.302 | -0.162 | -0.162 | +0.137 | -9.114 | +0.137 (DIN) |
| fs | -0.302 | -0.177 | -0.177 | +0.074 | -9.094 | +0.074 (DIN) |

Hold, ns after the falling edge.

| Corner | toh_ns | flop_hold_ns | capture_margin_ns | Runs | CPU time (s) | Peak memory (GB) |
|---|---|---|---|---|---|---|
| tt | 1.064 | -0.019 | 1.015 | 14 | 429 | 0.50 |
| ss | 1.587 | -0.024 | 1.508 | 14 | 431 | 0.50 |
| ff | 0.812 | -0.043 | 0.800 | 15 | 379 | 0.49 |
| sf | 1.310 | -0.026 | 1.249 | 14 | 385 | 0.49 |
| fs | 1.256 | -0.013 | 1.197 | 13 | 382 | 0.50 |

The worst over the five corners is a setup of -0.065 ns (A at ff) and a hold of +0.137 ns (DIN at sf). Every row of the testbench is met at every corner: the smallest setup and hold margins are 5.065 ns and 4.863 ns.

CPU time is user and system time from GNU time for the whole command, on 8 cores that ran other jobs at a load of about 5.5. At that load the three earlier testbenches took 302 s at tt (timing_address 96 s, timing_data 121 s, timing_output 85 s), so the command bench costs about a third more. The address testbench is most of it (228 s to 272 s a corner, against 85 s to 112 s for the data testbench and 47 s to 59 s for the output testbench), because each of its cycles carries a column of 16 cells and the flip-flop besides the decoder, about 3.6 times the CPU time of a cycle of the earlier decoder-only testbench. Each ngspice run peaks at about 0.5 GB.
