# Replica word line fell before the word lines

The first replica path failed the decoder bench at tt with margin_fall_ns at -0.040 ns, so PCHBF began to fall while the last word line was still above 10% of VDD. The replica clock driver was a quarter of the WCLK driver but drove only the replica row driver, so REPCLK fell about 90 ps ahead of WCLK, which carries about 125 fF. REP then fell ahead of WL15.

The replica clock driver is now an eighth of the WCLK driver and is loaded with three dummy gates, about 1.4 times its share of the WCLK load. REP is loaded with five dummy gates and the NOR2 input, about 1.3 word lines. The CLK pull-up of the WCLK and RCLK gates was widened to 2 um, so both clocks fall sooner after CLK. The bench then gives 0.198 ns at tt, 0.325 ns at ss and 0.125 ns at ff.
