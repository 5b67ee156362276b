# Sleep current and wake time of the model

In sleep the array, the precharge devices, the keepers and every n-well of the periphery stay on VDD, while the header cuts VDDP. The model's sleep current is therefore

I_sleep = 256 I_cell + 16 I_column,sleep + 16 I_row,sleep + I_clock,sleep + I_header

where I_cell is the idle term, which does not change in sleep, and I_clock,sleep counts clock_gen and both predecoders. An access is good only t_wake after SLEEP falls. Both come from block runs of the model bench at each corner and go into model/params/ as I_COLUMN_SLEEP_NA, I_ROW_SLEEP_NA, I_CLOCK_SLEEP_NA, I_HEADER_NA and T_WAKE_NS.

## Sleep blocks

benches/leakage_blocks.sp holds, beside the idle blocks, one column, one row driver, one predecoder, clock_gen and sleep_header in the sleep state. SLEEP is high through 300 ohm, one source holds VDDP at 0 V, and each block's VDD (its n-wells, and for the column its precharge devices and keeper) is on a source of its own. VDDP is held at 0 V, where the sleep testbenches start it. The column's PCHB is held low, as the clamp holds it, so the precharge is on and the write stacks and the NOR2's hold device see the bitlines at VDD. DIN, the addresses and the clocks are held low. The deck fails unless the column's bitlines are above 0.9 VDD and its DOUT, the row driver's word lines and clock_gen's PCHB are below 0.1 VDD at the end of the window. Each current is the mean from 20 to 40 ns with gmin at 1e-16 S, as for the idle blocks.

## Wake run

benches/model_wake.sp places the periphery as the word line run does (CLK buffer, clock_gen, the PCHB, WCLK and RCLK wires, ciestor_decoder at address 15 and 16 columns with their bitlines at VDD) behind sleep_header, with DOUT into the harness's flip-flops. VDDP starts at 0 V by .ic, CLK stays low, and SLEEP falls at 2 ns through a buf_2. t_wake runs from SLEEP at 50 % falling to VDDP at 95 % of VDD, and the run also gives the highest current from VDD. The measure fails unless VDDP is below 0.1 VDD when SLEEP falls and reaches 95 % before the run ends at 30 ns.

The run leaves the array out and puts 30 fF on each word line, and it lifts the step cap to 100 ps. Both were checked at tt against the kept deck, each composed with the header and cell netlist that signoff wrote for the model bench and run in batch ngspice (schematic blocks).

| Run at tt, 1.8 V, 27 C | Points | t_wake | Peak current from VDD | CPU time | Memory |
|---|---|---|---|---|---|
| kept: `.tran 10p 30n 0 100p`, 30 fF word-line loads | 317 | 4.4265 ns | 2.144 mA | 12.6 s | 1.07 GB |
| fixed 5 ps step | 6,014 | 4.4290 ns | 2.133 mA | 55 s | 1.07 GB |
| extracted array in place of the loads, KLU | 317 | 4.4265 ns | 2.143 mA | 305 s | 3.79 GB |

The word lines stay low through the wake, so the array does not move t_wake at all, and it would cost 25 times the CPU time. The 100 ps cap reads t_wake 0.06 % short and the peak 0.5 % high against the fixed step.

## Results

`signoff sim signoff/ciestor.toml model --corner tt` (schematic blocks, 1.8 V, 27 C) gave the figures below, from which model/params/tt.svh was written. A second run on the written file met every row of the bench at tt. The idle bench, `signoff sim signoff/ciestor.toml idle --corner tt --at temp=37`, runs the same leakage blocks and prints the sleep terms at body temperature (196 s of CPU time, 2.67 GB with its idle macro). `make model-params` then wrote ss, ff, sf and fs from the model bench at those corners, and the CI run of release 0.6 met every row of the model bench at every corner on the committed files (datasheet_read and datasheet_standby 0 % at every corner). Its t_wake is 3.54 ns at ff, 6.33 ns at ss, 6.28 ns at sf and 5.09 ns at fs, 5 to 6 % longer than the sleep_wake testbench's macro in the same run, and its I_sleep at ff is 2.86 nA against the 2.80 nA of the whole macro in sleep (sleep_current testbench).

| Figure | tt, 27 C (model bench) | tt, 37 C (idle bench) |
|---|---|---|
| I_cell | 0.000718 nA | 0.000773 nA |
| I_column,sleep | 0.00314 nA | 0.00330 nA |
| I_row,sleep | 0.0000238 nA | 0.0000748 nA |
| I_predecoder,sleep | 0.0000426 nA | 0.000132 nA |
| I_clock_gen,sleep | 0.000103 nA | 0.000339 nA |
| I_header | 0.000749 nA | 0.000805 nA |
| Sum of the sleep terms, I_sleep | 0.235 nA | 0.253 nA |
| Sum of the idle terms, I_standby | 0.259 nA | 0.289 nA |
| t_wake | 4.43 ns | not run |
| Peak current from VDD on wake | 2.14 mA | not run |

The cells draw 78 % of the sleep current and the 16 columns 21 %. A column draws more asleep (3.1 pA) than idle (1.3 pA). A run of the column's leaf cells at tt, each on a source of its own, put 3.09 pA of it in the sense stage's n-well, because with VDDP at 0 V both diffusions of each PMOS in that stage sit at 0 V under the n-well at VDD, where awake only the drains of the off devices did. The write stacks drew 0.05 pA from the precharged bitlines, and the precharge devices and keeper under 0.1 fA. The row drivers, clock_gen and the predecoders draw only their n-wells' junction current. The model's sleep current is not compared here with the whole macro in sleep, which is a testbench of its own.

The leakage blocks took 1 s of CPU time at 0.33 GB, and the wake run 7 s in the model bench (12.6 s when run beside other jobs) at 1.07 GB. The whole model bench at tt took 630 s of CPU time before the sleep runs were added, and 608 s and 636 s in two runs after, so the spread of the timing runs hides the 7 s that the new runs add. Its largest run, the macro's read, took 2.98 GB each time.
