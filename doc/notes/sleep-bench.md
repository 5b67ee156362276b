# Sleep testbenches

The retention mode is checked by three testbenches on the macro with the extracted array, all with the kit buffers on the inputs and the DOUT flip-flops of the macro harness. SLEEP takes a buf_8, because it carries the header's gate, 32 word-line clamps, the PCHB clamp and 16 DOUT stages, and through a buf_2 it rose over 1.8 ns at ss and reached 50 % about 1 ns after its source. With buf_8, the gaps between SLEEP and CLK at the pins come within 0.1 ns of the ones that the stimulus sets (wake_gap_ns and entry_gap_ns are printed).

| Testbench | Kind | Case | Rows |
|---|---|---|---|
| sleep_wake | command, `python3 -m ciestor.sleep wake` | wake from VDDP at VSS, reads of rows 15 and 0, a write at row 15 and its readback | sleep_retention, sleep_wake, sleep_wake_lines, sleep_wake_read |
| sleep_entry | command, `python3 -m ciestor.sleep entry` | read at row 15, then entry tOH after its falling edge | sleep_entry_retention, sleep_entry_lines, sleep_entry_dout |
| sleep_current | plain deck, benches/sleep_current.sp | the macro in sleep with VDDP at VSS, gmin 1e-16 | sleep_macro, sleep_macro_body |

The two cases are command benches because their stimulus depends on the corner. The wake clocks its first rising edge T_WAKE_NS after SLEEP falls, and the entry raises SLEEP T_OH_NS after the last falling edge, both read from model/params/CORNER.svh. ciestor.sleep writes one deck a case and corner from benches/sleep.sp and the stimulus, runs it through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and fails with a plain message when the parameter file gives no T_WAKE_NS. The cells are preset by the extracted array's flat names, so the benches refuse a schematic array.

## Wake

The deck starts with SLEEP high, CLK low, RE high and A at 15, VDDP at 0 V by `.ic` and every cell on the checkerboard. SLEEP falls at 3 ns and CLK first rises t_wake later. Four cycles of 20 ns follow: a read of row 15 (0x5555), a read of row 0 (0xAAAA), a write of 0xAAAA at row 15 and its readback.

| Figure | Definition |
|---|---|
| t_wake_ns | SLEEP at 50 % falling to VDDP at 95 % of VDD |
| wordline_max_share | highest of the 16 WL and 16 RWL from the start to CLK at 50 % rising, as a share of VDD |
| wake_read_ns | CLK at 50 % to the slowest DOUT at 50 % among the eight columns that read 0 in the first read |
| cells_wrong | cells off their state at 0.9 VDD 0.5 ns before the first edge or 5 ns after the last falling edge, or read wrong on DOUT before a capture or on the flip-flops after it, each cell counted once |
| wake_edge_vddp_share | VDDP at CLK at 50 % rising, as a share of VDD |
| wake_peak_ma | highest current from VDD between 2.5 ns and CLK at 10 % rising |
| wake_charge_pc, wake_energy_pj | charge from VDD over the same window less the current before SLEEP falls, and that charge times VDD |
| droop_read_mv, droop_write_mv | largest VDD less VDDP from the rising edge of the first read, and of the write, to 15 ns later |

The current before SLEEP falls is mostly the deck's raised gmin (below), about 30 to 45 nA, and is only subtracted. The charge window ends at the first rising edge, so it holds the whole wake only when that edge comes well after t_wake. With the edge at t_wake, the last 5 % of VDDP's recharge falls into the first cycle, and wake_charge_pc is 5 to 7 % low.

## Entry

The deck starts awake with the cells on the checkerboard, reads row 15 at 2 ns and raises SLEEP tOH after the falling edge, with RE high and A at 15 throughout. It runs 15 ns past the rise of SLEEP. wordline_max_share is the highest line from SLEEP at 10 % rising to the end. dout_sleep_max_share is the highest DOUT from 2 ns after SLEEP at 50 % to the end, and dout_low_ns the time from SLEEP at 50 % to the last DOUT falling through 10 % of VDD. cells_wrong counts the read and all 256 cells at the end.

## Sleep current

The deck feeds the array and the periphery from separate supplies, as the idle testbench does, holds SLEEP high and every other input low, starts with VDDP at 0 V by `.ic` and the cells on the checkerboard, and averages from 20 to 40 ns. ciestor.sleep checks every cell at both ends of the window before it prints.

## Operating point

An iteration of the operating point took about 0.47 s on the macro with both storage nodes of every cell preset, 0.14 to 0.19 s with Q alone and 15 ms with no cell preset (entry deck at ss, KLU), because ngspice's handling of each `.ic` node grows with the number of nodes in the circuit. The sleep decks therefore set Q alone and let each latch settle QB, which cut the operating point at ss from 89 s to 42 s, and skip the plain Newton iterations (`.option noopiter`), which fail on this macro before gmin stepping finds the solution, which cut it to 20 s. The wake at fs still failed after that, as the note Operating point of the collapsed macro describes.

## Time step

The wake deck runs `.tran 100p T 0 1n` with breakpoints every 50 ps for 1.5 ns after the source of SLEEP falls (the peak current), every 200 ps from there to the first rising edge (the word lines through the exit), and every 50 ps for 2.5 ns after that edge (the first read). The entry deck has no timed edge and takes the 1 ns tmax alone. The settings were judged on the wake deck at ss, cut after the first read at 18.5 ns, against a fixed 5 ps step. The decks were written by `signoff sim` with T_WAKE_NS at 12 ns, before the raised gmin and the Q-only preset, and run with `ngspice -b`:

| Setting | Points | t_wake_ns | wake_peak_ma | wake_charge_pc | wordline_max_share | wake_read_ns |
|---|---|---|---|---|---|---|
| fixed 5 ps (reference) | 3,720 | 6.067 | 1.190 | 5.704 | 0.0029 | 2.072 |
| tmax 1 ns, no breakpoints | 74 | 6.144 | 1.277 | 5.703 | 0.0008 | 2.137 |
| tmax 1 ns and the breakpoints above | 615 | 6.068 | 1.191 | 5.704 | 0.0028 | 2.073 |

## Figures

Each corner ran once with `signoff sim` on the extracted array and the schematic periphery, with T_WAKE_NS set to 12 ns for these runs, so VDDP was fully up at the first edge (wake_edge_vddp_share 1.000 to 1.001) and the wake charge is the whole wake's.

| Corner | t_wake_ns | wake_read_ns | wake_peak_ma | wake_charge_pc | wake_energy_pj | droop_read_mv | droop_write_mv | dout_sleep_max_share |
|---|---|---|---|---|---|---|---|---|
| tt | 4.22 | 1.224 | 2.15 | 6.67 | 12.0 | 61 | 77 | 0.0017 |
| ss | 6.04 | 2.073 | 1.19 | 5.69 | 9.2 | 50 | 62 | 0.0072 |
| ff | 3.37 | 0.929 | 3.31 | 7.69 | 15.2 | 75 | 83 | 0.0025 |
| sf | 5.99 | 1.415 | 1.31 | 5.98 | 9.7 | 60 | 70 | 0.0034 |
| fs | 4.85 | 1.772 | 1.56 | 5.77 | 9.3 | 53 | 68 | 0.0058 |

No cell was wrong in any run. With the first edge at t_wake instead, VDDP is at 95 % of VDD as the first read starts, and that read is slower and droops further. At ss with T_WAKE_NS at 6.0 ns, wake_read_ns was 2.235 and droop_read_mv 102 (6.3 % of VDD), and at tt with T_WAKE_NS at 4.43 ns they were 1.288 and 96 mV.

| Sleep current (sleep_current) | array_na | periphery_na | macro_na |
|---|---|---|---|
| ff, 1.98 V, 70 °C | 2.416 | 0.381 | 2.796 |
| tt, 1.8 V, 37 °C | 0.197 | 0.051 | 0.248 |

## Cost

Measured with GNU time around `signoff sim` on this machine, with up to four other macro runs beside it:

| Run | CPU time (user) | Peak memory |
|---|---|---|
| sleep_wake, each corner | 94 to 104 s | 3.0 GB |
| sleep_entry, each corner | 38 to 50 s | 3.0 GB |
| sleep_entry with the planted fault, each corner | 39 to 48 s | 3.0 GB |
| sleep_current at ff | 69 s | 2.7 GB |
| sleep_current at tt, 37 °C | 81 s | 2.7 GB |

A CI run takes the five wake and five entry runs, two sleep-current runs and five fault runs, about 1,080 s of user and 45 s of system time, or 19 CPU minutes in all.
