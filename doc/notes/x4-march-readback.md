# Short march read back on DOUT

The first short march of the 64 x 4 macro at ss (`signoff sim signoff/ciestor.toml x4_march
--corner ss`) counted 4 errors, all in one read: address 62 (row 15, way 2) read 1111 where 0000
was written. The storage nodes of both rows were right after every write, and DOUT0 to DOUT3 fell
to 0 by 3 ns after the rising edge and stayed there through the falling edge. The kit flip-flops
took the 0 at the falling edge, their Q fell by 0.7 ns later, and then Q rose again with DOUT when
the precharge returned DOUT high 3 ns after the edge, with no clock edge in between.

A flip-flop that follows D while its clock is steady is not the circuit. The march runs at the
readback settings of the function bench (gear, reltol 1e-2, steps up to 5 ns), and the steps
through the capture were 0.13 to 0.4 ns, too coarse for the flip-flop's master latch to close. At
tt the same deck read every bit right.

The march now reads DOUT itself at the falling edge that captures it, which is the level that the
flip-flop is there to take. The flip-flops stay on DOUT as its load. Their capture is judged by the
16 x 16 row capture_margin on the timing deck, where the step is fine, and the 64 x 4 unique run at
tt still reads back through them. With the change the same ss waveforms read 0 errors.
