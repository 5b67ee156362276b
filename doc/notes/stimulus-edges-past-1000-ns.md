# Input edges past 1000 ns

The generated PWL sources of the function testbench had no ramp on any input edge after 1000 ns.
The stimulus generator wrote each corner time with four significant digits, so a rising clock edge
at 1010 ns and the end of its 0.1 ns ramp at 1010.1 ns were both written as 1010n. Cycles 49 to
63 of the march therefore had clock, address, enable and data edges of zero width, while the
earlier cycles had 0.1 ns ramps. ngspice accepted the repeated times without a warning, and the
readback was still clean, so no figure showed it.

The times are now written with six significant digits, and a test checks that every corner of
every generated input source is at least 0.1 ns after the one before it. Only the function
testbench runs past 1000 ns, so the unique, access, power and model stimulus files did not
change.
