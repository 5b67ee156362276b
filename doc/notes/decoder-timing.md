# Decoder and clock generator timing

The decoder bench drives clock_gen and ciestor_decoder at 50 MHz through 300 ohm sources with 100 ps edges. PCHB reaches column 15 through four RC segments of 50 ohm and 30 fF, each word line carries 30 fF, and WCLK and RCLK carry 80 fF each on top of the row drivers. The bench writes row 15, reads row 15, writes row 6, reads row 9, writes row 0 and reads row 0, with the address and enables changing in the middle of the low phase.

| Figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| clk_wl_ns | 0.533 | 0.764 | 0.431 | 0.653 | 0.648 |
| clk_rwl_ns | 0.533 | 0.764 | 0.431 | 0.653 | 0.648 |
| margin_rise_ns | 0.106 | 0.176 | 0.076 | 0.122 | 0.157 |
| margin_fall_ns | 0.198 | 0.325 | 0.125 | 0.224 | 0.247 |
| wrong_rows | 0 | 0 | 0 | 0 | 0 |

All figures are from the schematic netlists with estimated wire loads. From the same runs, CLK at 50% to WCLK at 50% takes 0.37 ns at tt and 0.54 ns at ss, and WCLK to WL15 takes 0.16 ns at tt and 0.23 ns at ss. The clock generator is therefore 0.14 ns over its 0.4 ns share of the read access budget at ss, and the row driver is 0.47 ns under its 0.7 ns share.

The loop from PCHB through REP back to PCHB cannot hold itself, because the replica clock gate takes CLK directly and REP falls whenever CLK is low.
