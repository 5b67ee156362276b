# Setup, hold and output hold

Ciestor has no input latches, so A, WE, RE and DIN must be stable from tSU before the rising edge of CLK until tH after the falling edge. Three plain testbenches measure these windows in one transient each, moving one input 50 ps closer to an edge every cycle, and ciestor/timing.py judges every cycle from the saved waveforms. The inputs come from PWL sources with 100 ps edges through 300 ohm. Offsets are measured at the pins, each input's 50 % crossing against that of CLK, so they include the source's own delay. The cycle plans and the stimulus files that follow from them are written by `python3 -m ciestor.timing stimulus`.

| Testbench | Device under test | Inputs swept | A cycle passes when |
|---|---|---|---|
| timing_address | clock_gen and ciestor_decoder with the loads of benches/decoder.sp | A (rows 5 and 10 in turn, so every bit changes), WE and RE (an access at row 5 and an idle cycle in turn) | the selected WL or RWL reaches 90 % of VDD and no other passes 10 % |
| timing_data | the same, with column 15 (ciestor_column), the cell at row 15 and 15 unselected cells | DIN, and WE dropped and returned within the low phase | the cell held the opposite value 6 ns before the rising edge and holds the written one, \|Q - QB\| above 0.9 VDD, 14 ns after it |
| timing_output | the data testbench's circuit reading 0, DOUT with 5 fF of wire and a sky130_fd_sc_hd__dfxtp_1 on clkinv_4 of CLK | the D pin of a second flip-flop on the same clock | the second flip-flop captures the value from before the data edge |

Each sweep runs from 1.5 ns before the edge to 1 ns past it, so every run shows where an input fails. The setup (hold) of an input is the smallest offset before the rising (after the falling) edge that passes with every larger offset passing too, so a failing cycle between passing ones is never skipped. A figure below 0 is printed as 0, and the post log gives the signed boundary. The worst input of each testbench sets tsu_ns and th_ns.

toh_ns is CLK at 50 % falling to DOUT at 10 % rising, the lowest over 37 reads. The output testbench caps the time step at 50 ps for that edge. At 0.5 ns, toh came out 2.6 % shorter at ff, and at 20 ps and 10 ps ngspice stopped with a time step too small, so the figure at 50 ps has not been checked against a finer step. The flip-flop's hold (flop_hold_ns) is the smallest offset from its clock edge at 50 % to the data leaving its old level by 10 % that still captures the old value. capture_margin_ns is DOUT leaving its low level after the flip-flop's clock edge, less that hold.

## Results

Every figure below is from the schematic cells, through `signoff sim signoff/ciestor.toml timing_address --corner C`, and likewise timing_data and timing_output.

| Corner | tsu_ns, th_ns (address and data) | toh_ns | flop_hold_ns | capture_margin_ns |
|---|---|---|---|---|
| tt | 0 | 1.063 | -0.020 | 1.014 |
| ss | 0 | 1.587 | -0.024 | 1.509 |
| ff | 0 | 0.809 | -0.043 | 0.797 |
| sf | 0 | 1.308 | -0.026 | 1.247 |
| fs | 0 | 1.254 | -0.013 | 1.195 |

Every setup and hold passes with the input changing at the edge itself. At tt the address still passes with A changing 0.25 ns after the rising edge and 0.2 ns before the falling edge, because the clock reaches the row drivers through clock_gen and the PCHB wire, later than the address through the predecoders. DIN passes until it changes 0.3 ns before the falling edge. Its setup never fails, because a write takes whatever DIN holds late in the high phase. At fs the signed boundaries are -0.35 ns (setup of A) and -0.15 ns (hold of RE) on the address, and -0.40 ns (hold of DIN).
