# Standby readback saw the time column twice

The first standby run at tt voided itself because `wrdata standby.txt all` writes the time scale
and then the time vector again as one of all the vectors, and the waveform reader refuses a file
that names a column twice. The reader now drops a second column that repeats the name of the
first, and still fails if its values differ. The same run then failed because its 50 to 100 ns
window ended on the last time point, which rounding placed just before 100 ns. The window now
ends at 95 ns. The array then drew 3.0 nA at tt from the schematic.
