# Active rows behind the sleep header

Release 0.6 feeds the predecoders, row drivers, clock_gen, write drivers and sense stages from
VDDP, behind sleep_header (a pfet_01v8 header of 8 x 4.5 um at L 0.35 and about 4 pF of MOS
capacitors), and makes the DOUT stage a NOR2 of SO and SLEEP. Every active row was run again with
SLEEP low, at every corner that the row uses, and every row is met. No device was resized.

## Runs

Each figure comes from one `signoff sim signoff/ciestor.toml BENCH --corner C` run, with GNU time
around it, at most two runs at a time. Before is release 0.5 (commit ba51ef4). After is release 0.6
(commit 25f9650) with the SLEEP port of the schematic-array macro restored (note "Schematic-array macro without
its SLEEP port") and
with the column and decoder testbenches fed through the header, as described below. The timing rows
were taken from the timing search alone (`signoff sim signoff/ciestor.toml timing`), which is the
search that the model bench runs. The model bench itself was not run.

| Testbench | What it simulates |
|---|---|
| access, power, standby | the extracted array inside the schematic periphery (each script found Magic's extraction in every run) |
| function, unique | the schematic copy of the array with its wire loads, in the schematic periphery |
| timing, decoder, column | schematic blocks |
| model_sense | the schematic sense stage, timed into the behavioural model |

## Figures

Each cell gives the figure before and after, in that order.

| Row | Figure | Limit | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| read_access | read_ns | at most 6.0 ns | 1.126 / 1.240 | 1.892 / 2.099 | 0.866 / 0.946 | 1.302 / 1.433 | 1.607 / 1.795 |
| write_time | write_ns | at most 4.0 ns | 0.108 / 0.118 | 0.167 / 0.189 | 0.094 / 0.101 | 0.115 / 0.126 | 0.152 / 0.173 |
| read1_margin | rbl1_margin_v | at least 0.15 V | 0.808 / 0.808 | 0.720 / 0.717 | 0.782 / 0.781 | 0.780 / 0.779 | 0.650 / 0.647 |
| read1_dout | dout1_min_share | at least 0.85 | 0.9995 / 0.9610 | 0.9996 / 0.9653 | 0.9993 / 0.9540 | 0.9996 / 0.9557 | 0.9996 / 0.9661 |
| write_neighbour_rbl | neighbour_rbl_margin_v | at least 0.15 V | 0.680 / 0.676 | 0.599 / 0.599 | 0.632 / 0.633 | 0.656 / 0.654 | 0.534 / 0.531 |
| write_neighbour_dout | neighbour_dout_min_share | at least 0.85 | 0.9965 / 0.9578 | 0.9981 / 0.9620 | 0.9948 / 0.9582 | 0.9973 / 0.9579 | 0.9974 / 0.9592 |
| precharge_after_write | precharge_gap_ns | at least 0 ns | 0.217 / 0.219 | 0.375 / 0.382 | 0.128 / 0.129 | 0.258 / 0.261 | 0.278 / 0.283 |
| function_tt, function | function.errors | 0 bits | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| function_bits | function.bits | at least 512 | 512 / 512 | 512 / 512 | 512 / 512 | 512 / 512 | 512 / 512 |
| decoder_rows | wrong_rows | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| decoder_rise_margin | margin_rise_ns | at least 0 ns | 0.124 / 0.124 | 0.203 / 0.211 | 0.089 / 0.086 | 0.151 / 0.157 | 0.185 / 0.199 |
| decoder_fall_margin | margin_fall_ns | at least 0 ns | 0.213 / 0.213 | 0.355 / 0.365 | 0.136 / 0.135 | 0.247 / 0.249 | 0.269 / 0.271 |
| column_errors | column.errors | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| column_we_re | we_re_errors | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| setup_address | address_tsu_margin_ns | at least 0 ns | 5.099 / 5.074 | 5.126 / 5.021 | 5.077 / 5.048 | 5.095 / 5.027 | 5.151 / 5.097 |
| hold_address | address_th_margin_ns | at least 0 ns | 5.146 / 5.146 | 5.224 / 5.224 | 5.116 / 5.116 | 5.177 / 5.193 | 5.193 / 5.193 |
| setup_data | data_tsu_margin_ns | at least 0 ns | 5.283 / 5.290 | 5.405 / 5.441 | 5.223 / 5.246 | 5.344 / 5.351 | 5.371 / 5.371 |
| hold_data | data_th_margin_ns | at least 0 ns | 4.879 / 4.879 | 4.863 / 4.863 | 4.879 / 4.879 | 4.832 / 4.832 | 4.910 / 4.910 |
| output_hold | toh_ns | at least 0 ns | 1.299 / 1.315 | 2.000 / 2.038 | 0.975 / 0.986 | 1.566 / 1.588 | 1.584 / 1.616 |
| capture_margin | capture_margin_ns | at least 0.1 ns | 1.249 / 1.266 | 1.922 / 1.960 | 0.963 / 0.974 | 1.505 / 1.527 | 1.526 / 1.557 |

The rows of a single corner:

| Row | Figure | Limit | Corner | Before | After |
|---|---|---|---|---|---|
| unique | unique.errors | 0 bits | tt | 0 of 256 | 0 of 256 |
| supply | idd_ua | at most 120 uA | tt | 79.59 | 80.36 |
| standby | array_ua | at most 2.0 uA | ff | 0.00242 | 0.00242 |
| model_sense | sense_error_pct | at most 5 % | tt | 0.00 | 1.73 |

model_sense compares the sense run's t_sense with the committed model parameters, which are still
those of release 0.5. Its t_sense grows from 0.196 to 0.215 ns, and the figure will return to 0 once
the parameters are regenerated.

## What moved

Read access grows by 9 to 12 % at every corner (2.099 ns at ss), well inside the 3.5 ns stretch
limit. Most of it comes from VDDP, not from the NOR2. In the column testbench with its gates still
on VDD, the NOR2 alone adds 2 to 20 ps to the clock-to-DOUT time (fs the most). It puts M8, twice
the old pull-up, and M11 on DOUT. Fed through the header, the same testbench adds another 7 to
82 ps, and in the decoder testbench CLK to WL15 grows by 26 to 80 ps.

DOUT now rises to VDDP, so the read-of-1 and neighbour DOUT levels follow VDDP's droop in the high
phase. Their lowest shares are 0.954 (read1_dout, ff) and 0.958 (write_neighbour_dout, tt),
against 0.85. The RBL margins are unchanged within 4 mV, because RBL, its precharge and keeper stay
on VDD.

DOUT's rise now goes through two PMOS in series, each twice the old 0.84 um pull-up. The rise after
the falling edge is a little later, so output_hold and capture_margin grow by 11 to 38 ps at every
corner. The NOR2 was therefore not resized.

The setup of A grows by up to 0.105 ns (ss, signed setup from -0.126 to -0.021 ns). At ss it is
set by the search's 10 % allowance on the access (the failing point takes 1.181 ns against
1.072 ns), and the predecoders now run from VDDP. The margin is still 5.02 ns. The hold of A, WE
and RE moves by at most 16 ps, hold_data not at all, and setup_data gains up to 36 ps.

## Column and decoder testbenches

In release 0.6 as first written, the column and decoder testbenches tied the gates' supply pin to
VDD, so their rows did not see the header. Both now place sleep_header between VDD and VDDP, as the
timing decks do. The decoder testbench feeds clock_gen and the decoder from VDDP. The column
testbench feeds the column's gates from VDDP, and also the kit buffers that stand for clock_gen and
the row drivers, so that PCHB, WCLK, WL and RWL swing to VDDP as in the macro. DIN's buffer and the
capture flip-flop stay on VDD. Both testbenches now print vddp_min_v, the lowest VDDP of the run.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| decoder vddp_min_v (V) | 1.709 | 1.546 | 1.881 | 1.538 | 1.542 |
| column vddp_min_v (V) | 1.732 | 1.555 | 1.909 | 1.553 | 1.556 |

Note that the decoder testbench's 80 fF clock loads are about 40 fF heavy, which adds to its
droop. With the gates on VDD (release 0.6 as first written), the decoder margins were within 2 ps of
release 0.5 at every corner, and so the small changes in the table above come from VDDP.

## CPU time

User and system time from GNU time, summed over the runs above, and the largest resident set of any
run. The machine was shared with other runs throughout, and a repeated run varies by about a tenth.

| Testbench | Runs | Before (s) | After (s) | Change | Peak memory, after (GB) |
|---|---|---|---|---|---|
| timing | 5 | 1809 | 2088 | +15 % | 0.51 |
| access | 5 | 1259 | 1348 | +7 % | 2.99 |
| function | 5 | 1355 | 1303 | -4 % | 2.97 |
| power | 1 (tt) | 179 | 176 | -2 % | 2.98 |
| unique | 1 (tt) | 146 | 156 | +7 % | 2.97 |
| standby | 1 (ff) | 49 | 51 | +4 % | 2.18 |
| decoder | 5 | 27 | 30 | +13 % | 0.32 |
| column | 5 | 22 | 22 | +3 % | 0.21 |
| model_sense | 1 (tt) | 12 | 12 | +3 % | 0.35 |

Peak memory grows by 0.03 to 0.06 GB a run. The timing search is the one clear increase. Over
the five corners it simulates 1,946 cycles against 1,865, as the moved boundaries take a few more
points, and each cycle costs about 11 % more CPU time (1.06 s against 0.96 s). Because the model
bench runs the same search at every corner, CI should take about 5 CPU minutes more there.

## Not run

The model bench, the idle and sleep testbenches, snm and wmargin were not run here. The CI run of
release 0.6 ran every testbench at every corner of its rows on the merged circuit and met every
row, with the figures recorded in the README, and `make crossings` was run again on it.
