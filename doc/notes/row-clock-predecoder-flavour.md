# Device flavour of the row drivers, clock_gen and predecoders

While the macro idles with CLK low, a few PMOS in these blocks hold the full supply across their channels. In the row driver these are the WL and RWL inverter PMOS (MP4, MP8). In clock_gen they are the drivers of PCHB, PCHBFD, WCLK and RCLK (MP3, MP5, MP9, MP13) and the replica's REPCLK and REP drivers (MP17, MP21). In the predecoders every PMOS holds the supply at some address. Every other PMOS of the three cells is on, or has both ends at VDD, in every idle state, so those devices keep pfet_01v8 at L = 0.15.

Each of those devices is now a pfet_01v8_hvt at L = 0.15 with 1.5 times its old width, which gives back the drive lost to the higher threshold. clock_gen's replica copies the row driver, so MP21 matches MP4, and MP17 stays an eighth of MP9. The NMOS are unchanged.

| Cell | Devices | Before | After |
|---|---|---|---|
| row_driver | MP4, MP8 | pfet_01v8 3.0/0.15 | pfet_01v8_hvt 4.5/0.15 |
| clock_gen | MP3 | pfet_01v8 16/0.15 | pfet_01v8_hvt 24/0.15 |
| clock_gen | MP5 | pfet_01v8 2.0/0.15 | pfet_01v8_hvt 3.0/0.15 |
| clock_gen | MP9, MP13 | pfet_01v8 8.0/0.15 | pfet_01v8_hvt 12/0.15 |
| clock_gen | MP17 | pfet_01v8 1.0/0.15 | pfet_01v8_hvt 1.5/0.15 |
| clock_gen | MP21 | pfet_01v8 3.0/0.15 | pfet_01v8_hvt 4.5/0.15 |
| predecoder | MP1 to MP4, MP6, MP7, MP9, MP10, MP12, MP13 | pfet_01v8 0.84/0.15 | pfet_01v8_hvt 1.26/0.15 |
| predecoder | MP5, MP8, MP11, MP14 | pfet_01v8 2.0/0.15 | pfet_01v8_hvt 3.0/0.15 |

## Single devices

The candidates were first compared as single devices, with junction areas given (ad = 0.29 W, pd = 2 W + 0.58) and gmin at 1e-16 S. The off-current has Vgs = 0 and |Vds| = VDD, and the on-current has |Vgs| = |Vds| = VDD. Currents are per micron of width.

| Device, W/L | Off at ff, 1.98 V, 70 C | Off at tt, 1.8 V, 37 C | On at ss, 1.62 V, 0 C (uA) |
|---|---|---|---|
| pfet_01v8, 3.0/0.15 | 26 nA | 340 pA | 114 |
| pfet_01v8, 3.0/0.20 | 9.6 pA | 0.20 pA | 72 |
| pfet_01v8, 3.0/0.25 | 0.28 pA | 0.005 pA | 57 |
| pfet_01v8_hvt, 3.0/0.15 | 2.5 pA | 0.34 pA | 79 |
| pfet_01v8_hvt, 3.0/0.18 | 1.6 pA | 0.47 pA | 66 |
| pfet_01v8_hvt, 1.26/0.15 | 12 pA | 1.2 pA | 74 |
| pfet_01v8_hvt, 0.84/0.15 | 31 pA | 1.8 pA | 71 |
| pfet_01v8_hvt, 1.0/0.15 | 33 pA | 1.5 pA | 72 |

Note that the kit's models are binned by width, so the leakage per micron of a narrow device does not scale to a wide one. The hvt device at L = 0.15 leaks about 2.5 pA a micron from 2.5 um upwards but over ten times as much at 1 um. You should therefore take a budget from the block's own run, not from a 1 um device.

## Blocks

The timing candidates were compared on the decoder testbench (schematic clock_gen, predecoders and row drivers with estimated wire loads), with every changed device set to the same flavour, length and width factor. clk_wl is CLK to WL15 at 50 %, which is the decoder's share of the read access.

| Candidate | clk_wl at ss (ns) | margin_rise at ff (ns) | margin_fall at ff (ns) |
|---|---|---|---|
| pfet_01v8, L 0.15, 1x (release 0.4) | 0.764 | 0.076 | 0.125 |
| pfet_01v8_hvt, L 0.15, 1x | 0.986 | 0.077 | 0.123 |
| pfet_01v8_hvt, L 0.15, 1.5x (chosen) | 0.838 | 0.090 | 0.136 |
| pfet_01v8_hvt, L 0.15, 2x | 0.792 | 0.111 | 0.153 |
| pfet_01v8, L 0.20, 1.6x | 0.898 | 0.108 | 0.148 |
| pfet_01v8, L 0.25, 2x | 1.047 | 0.132 | 0.174 |

The hvt device at L = 0.15 gives the most drive for its gate, and a longer nominal device adds more delay for the same width factor. At 1.5 times the width the word line comes 74 ps later at ss and both margins at ff are a little wider than before. Going to 2 times would win back only another 46 ps for a third more gate on the clock and word-line drivers.

The chosen sizes give the following decoder figures. Every corner selects the right rows (decoder_rows = 0).

| Figure (ns) | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| clk_wl | 0.560 | 0.838 | 0.475 | 0.702 | 0.704 |
| margin_rise | 0.124 | 0.203 | 0.090 | 0.151 | 0.185 |
| margin_fall | 0.213 | 0.356 | 0.136 | 0.247 | 0.269 |

## Idle current

The idle testbench (`signoff sim signoff/ciestor.toml idle`, schematic blocks, extracted array in the macro) gives these block currents. The row driver figure is the mean over its four idle states at address 0. The figures before the change at tt 37 C are those of the note Leakage budget against the idle macro, section Results.

| Block (nA) | ff, before | ff, after | tt 37 C, before | tt 37 C, after |
|---|---|---|---|---|
| Row driver, each | 153.8 | 0.0289 | 2.062 | 0.0021 |
| Predecoder, each | 202.8 | 0.132 | 3.268 | 0.0075 |
| clock_gen | 930.4 | 0.267 | 9.194 | 0.0117 |
| 16 rows, clock_gen and two predecoders | 3797 | 0.99 | 48.7 | 0.060 |
| Whole idle macro | 4270.4 | 474.6 | 58.25 | 9.60 |

After the change nearly all of the idle macro is the 16 columns (29.4 nA each at ff). What is left in these three blocks is the off NMOS and the hvt PMOS, at tens of picoamps a device.

## Access and supply

The slower word line reaches the read access almost in full. The access testbench at ss on the extracted array gives 1.719 ns (1.655 ns before), and the power testbench at tt gives 75.9 uA (73.6 uA before), because the wider drivers add gate to the clocks and word lines.
