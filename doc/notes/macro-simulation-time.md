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

## Operating point of the preset benches

A run of the 64 x 4 short march with `rusage all` showed about 10 s of netlist expansion, about
87 s for the operating point with its 512 .ic nodes, and the rest in the transient. The access and
power benches, and the 64 x 4 march and power benches, keep their supplies up from the start and
set every cell, so they now start the transient from the .ic states with `uic` and skip the
operating point. The supplies, word lines, bitlines and DOUT settle well before the first rising
edge at 30 ns, and each bench checks the cells that its figures rest on before it reads them. At
ss the access bench read 2.0991 ns and wrote in 0.1888 ns, as with the operating point, in 284 s
against about 327 s, and the power bench at tt drew 80.36 uA in 102 s against 168 s. The function,
unique and model benches ramp their supplies from 0 V or set no cells, so they keep their
operating point.
