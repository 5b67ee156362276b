# Wire loads of the schematic array

The function and unique testbenches simulate the schematic copy of the array, ciestor_array_schematic,
with ciestor_array_wires beside it. Its capacitors are taken from Magic's extraction of the drawn
array after the VSS and RBL tracks were swapped (`signoff extract signoff/ciestor_array.toml
ciestor_array`, build/extracted/ciestor_array.spice). They replace the estimates for a 5.0 by 4.0 µm
cell, which gave every word line 9 fF and coupled RBL to the next column's RBL (design review, DR-31).

## What is counted

Magic's capacitors in the extracted netlist are wire capacitance only. The kit's Magic rules give
diffusion no area capacitance, and the extracted devices carry the schematic's W, L and junction
areas (ad 0.1197 µm² against 0.12 in the schematic). The gate and junction capacitance of the
bitcells is therefore already in the schematic copy, and each wire load is the sum of the extracted
capacitors on its net, with nothing taken off for the devices. Couplings that swing against each
other in normal operation are written out, and every other capacitor of the net (to VSS, VDD, the
crossing lines and the cells' inner nodes) goes to VSS.

| Net | Extracted total (fF) | To VSS (fF) | Written-out couplings (fF) |
|---|---|---|---|
| WL, row 8 | 23.12 | 20.45 | RWL of the same row 2.68 |
| RWL, row 8 | 18.06 | 15.39 | WL of the same row 2.68 |
| BL, column 8 | 11.76 | 10.03 | BLB 1.12, RBL of the column below 0.61 |
| BL, column 0 | 10.84 | 9.72 | BLB 1.12 |
| BLB, column 8 | 10.09 | 6.91 | BL 1.12, RBL 2.07 |
| RBL, column 8 | 15.13 | 12.45 | BLB 2.07, BL of the next column 0.61 |
| RBL, column 15 | 14.80 | 12.74 | BLB 2.07 |

Rows 0 and 15 have 22.99 fF on WL and 18.04 fF on RWL, which the inner value covers within 0.6 %.
The 0.47 fF between the word lines of neighbouring rows goes to VSS, because both are held by
their drivers whenever one of them moves. With these constants every port's total in
ciestor_array_wires is within 0.61 % of the extraction.

## Check against the extracted array

To confirm that no device capacitance is counted twice, the array alone was simulated at tt with
each of WL8 and RWL8 ramped from 0 to 1.8 V in 1 ns and each of BL8, BLB8 and RBL8 from 1.8 V to 0,
every other port held by a source and the cells preset to a checkerboard. The charge drawn from the
ramped source over 2 ns, divided by 1.8 V, is the net's whole load, devices included.

| Net | Extracted array (fF) | Schematic copy with its wires (fF) | Difference |
|---|---|---|---|
| WL8 | 34.21 | 34.57 | +1.0 % |
| RWL8 | 28.34 | 28.49 | +0.5 % |
| BL8 | 16.88 | 16.89 | +0.1 % |
| BLB8 | 15.21 | 15.23 | +0.1 % |
| RBL8 | 20.25 | 20.26 | +0.1 % |

The runs took 177 s (extracted) and 195 s (schematic) of CPU time, and 2.7 GB each.

With these loads and the periphery of release 0.4 the unique testbench (`signoff sim
signoff/ciestor.toml unique --corner tt`) read all 256 bits back with no error, in 117 s of CPU
time. With the low-leakage periphery the same testbench first lost every read of 0 at tt to the
trapezoidal rule's ringing, and reads back clean with gear integration (note on the readback lost
to trapezoidal ringing).
