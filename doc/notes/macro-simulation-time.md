# Slow access testbench

The first access testbench took 10.5 minutes at tt, against about 2 minutes for its six cycles.
Most of that time went into a DC sweep of the spare sense stage after the transient, because
ngspice solved the whole macro at each of 360 sweep points to find the trip of one inverter.
Profiling a 40 ns cut of the deck with `rusage all` also showed about 15 s of netlist expansion,
30 s for the operating point with its .ic lines and 2.9 GB of memory a run, and about 130 ms a
time point with the default sparse solver against 43 ms with KLU.

The sweep is gone. The spare sense stage's input now ramps from 0 to VDD over the 150 ns
transient, about 12 mV/ns at 1.8 V, and the trip is read where its output falls through VDD/2.
Its own delay of about 0.1 ns moves that point by about 1 mV. Every macro testbench now sets
`.option klu`. The access testbench takes 2.4 minutes at tt and the function testbench 12.6
minutes.
