# Standby current and gmin

The array standby figure of release 0.1 (5.6 nA at ff, 1.98 V and 70 C) was taken at ngspice's default gmin of 1e-12 S, which puts about 2 pA across every junction. About half of that figure was gmin, not the devices.

The standby testbench now sets `.option gmin=1e-16`. Each run checks that every cell holds its checkerboard state at both ends of the averaging window, 50 ns and 95 ns. The same testbench was run on the extracted array at ff with three gmin values, through `signoff sim CONFIG standby --corner ff` on copies of the testbench that differ only in their gmin line:

| gmin (S) | array_ua (extracted array, ff) |
|---|---|
| 1e-12 (ngspice default) | 0.0055365 |
| 1e-16 (testbench setting) | 0.0024172 |
| 1e-17 | 0.0024166 |

The figures at 1e-16 and 1e-17 differ by 0.02 %, so gmin carries well under 1 % of the figure at the testbench setting. The schematic array at 1e-16 gave 0.0024568 uA (`signoff sim signoff/ciestor.toml standby --corner ff` before the layout key was set), 1.6 % above the extracted array. The drawn drain and source areas (0.044 to 0.12 um2) are smaller than the schematic's estimates (0.09 to 0.12 um2), which is the likely cause.
