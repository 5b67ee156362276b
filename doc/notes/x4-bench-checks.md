# Two slips in the 64 x 4 testbenches' checks

The first run of `make x4-march-full` at tt simulated all 256 cycles (1600 s of CPU time) and then
stopped in its post script on a missing storage node, xr1c0. The script tracked the expected state
of every cell that a write touched, so rows 1 to 14 entered the check, while the deck saves only
rows 0 and 15. The expected states now keep to the saved rows, a pytest test holds that, and the
post script was rerun on the same waveforms: 0 of 512 bits wrong and no cell of rows 0 and 15
wrong after any write.

The planted mux fault (ways 1 and 2 swapped on their CS inside column_mux) first left the
x4_blocks row "not measured" in place of failed. The deck printed each failed check as an ngspice
ERROR line, which signoff takes as a run that gave no value, so a slip in the cells would have
looked like a broken testbench. Each failed check now prints as "check failed" and counts in the
errors figure, so the fault fails the row with 4 failed checks at every corner, and a good circuit
reads 0.
