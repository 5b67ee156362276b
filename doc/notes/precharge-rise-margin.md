# Word line clocks rose before the precharge was off

The first clock generator failed the decoder bench at tt with margin_rise_ns at -0.109 ns, so WCLK and RCLK reached 10% of VDD before PCHBF reached 90%. Its PCHB inverter (4 um PMOS) gave PCHB a 10 to 90% rise of about 0.35 ns on the 120 fF line, and the clock gates began to switch once PCHBF passed about 1 V.

The PCHB inverter is now 16 um over 5 um, behind a NOR2 of 4 um PMOS and 2 um NMOS. PCHBF also passes through two small inverters inside clock_gen before it enters the WCLK, RCLK and replica gates, and the CLK input sits next to the output of each NAND3. The bench then gives 0.106 ns at tt, 0.176 ns at ss and 0.076 ns at ff. The two inverters add about 0.1 ns to the clock edge to word line delay.
