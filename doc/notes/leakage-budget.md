# Leakage budget against the idle macro

The model's standby is 256 I_cell + 16 I_column + 16 I_row + I_clock, where I_clock counts clock_gen and both predecoders. benches/leakage_blocks.sp gives each block its own supply source, holds its inputs low through 300 ohm as CLK low leaves them, and averages each supply current from 20 to 40 ns with gmin at 1e-16 S. The cell's bitlines sit on the cell's own supply, so I_cell includes the current that the access and read devices draw from the precharged bitlines. benches/leakage_macro.sp runs the whole idle macro, with the periphery and the extracted array on separate supply sources at the same voltage, the array on a ground source of its own, and every cell preset to the checkerboard and checked at 20 and 40 ns. The model's standby is printed by the model itself, run in Icarus on a parameter file that holds this run's currents.

## Results

The figures come from `signoff sim signoff/ciestor.toml leakage --corner tt --at temp=37` and `--corner ff`. The blocks are schematics. The macro is the schematic periphery with the extracted array.

| Figure (nA) | tt, 1.8 V, 37 C | ff, 1.98 V, 70 C |
|---|---|---|
| I_cell, mean of both states | 0.000773 | 0.00960 |
| I_column | 0.584 | 29.45 |
| I_row | 2.062 | 153.8 |
| I_predecoder | 3.268 | 202.8 |
| I_clock_gen | 9.194 | 930.4 |
| Model I_standby | 58.25 | 4270.5 |
| Macro, array ground | 0.197 | 2.417 |
| Macro, the rest | 58.06 | 4268.0 |
| Macro, total | 58.25 | 4270.4 |
| Model against macro | 0.0003 % | 0.0008 % |

The 16 row drivers take 57 to 58 % of the macro's standby at both temperatures, clock_gen 16 % at tt 37 C and 22 % at ff, the 16 columns 16 % and 11 %, the two predecoders 11 % and 9.5 %, and the 256 cells under 0.4 %. The array's supply carries only part of the cells' current (0.68 nA of 2.42 nA at ff), because a cell's access and read devices draw from the bitlines, which the column's precharge devices hold on the periphery supply. The array's share is therefore taken from its own ground, which carries all of it, and agrees with the array standby testbench (2.42 nA at ff).

The row driver's state barely matters. At address 0, nine rows see PA and PB low, three see only PA high, three only PB high and one both. The weighted mean of the four states differs from the all-low state by under 0.01 % at both temperatures, because the current is set by the off PMOS of the WL and RWL inverters, not by the NAND3 stack.

## Release 0.5

The results above are those of release 0.4, in which every off PMOS of the periphery was a pfet_01v8 at L = 0.15. In release 0.5 each device that holds the full supply while the macro idles is a pfet_01v8_hvt (notes on the device flavour of the row drivers, clock_gen and predecoders, and on the low-leakage sense stage). The same testbench then gives the figures below (`signoff sim signoff/ciestor.toml idle --corner tt --at temp=37` and `--corner ff --at temp=70`, schematic blocks, extracted array in the macro).

| Figure (nA) | tt, 1.8 V, 37 C | ff, 1.98 V, 70 C |
|---|---|---|
| I_cell, mean of both states | 0.000773 | 0.00960 |
| I_column | 0.00173 | 0.0628 |
| I_row | 0.00209 | 0.0289 |
| I_predecoder | 0.00747 | 0.132 |
| I_clock_gen | 0.0117 | 0.267 |
| Model I_standby | 0.286 | 4.457 |
| Macro, array ground | 0.197 | 2.416 |
| Macro, the rest | 0.089 | 2.000 |
| Macro, total | 0.286 | 4.415 |

The whole idle macro falls from 58.25 to 0.286 nA at tt 37 C and from 4270 to 4.42 nA at ff, so the 256 cells now draw more than half of it (69 % at tt 37 C and 55 % at ff). Of the periphery, the 16 columns and the 16 row drivers take 1.0 and 0.46 nA at ff and clock_gen with both predecoders 0.53 nA. What is left in each block is the off NMOS and the hvt PMOS, tens of picoamps a device. The model's sum is 0.9 % (0.042 nA) above the macro at ff, inside the 15 % that the row standby_model allows. Nearly all of it is the cells' term: 256 I_cell is 2.457 nA against 2.416 nA out of the array's ground in the macro (cell_standby, 1.69 %), while the periphery's blocks add up to 2.000 nA against the macro's 2.000 nA.

## Solver

With gmin at 1e-16 S, KLU failed both dynamic and true gmin stepping on the macro's operating point and ran on for over 15 minutes. The default sparse solver converges, and the whole leakage bench (blocks and macro) took 131 s at ff and 201 s at tt 37 C with a peak of 2.6 GB, so the macro deck leaves KLU out.
