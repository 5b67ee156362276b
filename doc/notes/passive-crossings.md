# Passive crossings on the schematic

The crossings of the passives against the transistors (ff devices with high res and cap at 1.98 V and 70 °C, ss devices with low res and cap at 1.62 V and 0 °C) give the same figures as the ff and ss corners, whose res and cap go the other way. The decoder and column testbenches were run at both and compared, from the schematic:

| Run | Compared with | Figures | Differ |
|---|---|---|---|
| `signoff sim signoff/ciestor.toml decoder column --corner ff -j 1 --out build/passives/ff` | the ff, 1.98 V, 70 °C, res and cap high runs of `make crossings` | 29 | none, to the five digits printed |
| `signoff sim signoff/ciestor.toml decoder column --corner ss -j 1 --out build/passives/ss` | the ss, 1.62 V, 0 °C, res and cap low runs of `make crossings` | 29 | none, to the five digits printed |

No cell, level or testbench holds a kit resistor or capacitor. The estimated wire loads (the array's wires, the PCHB segments, the word line, clock and bitline loads) are plain R and C elements, and the equal figures show that the kit's 1.8 V transistor models take nothing from its res and cap parameters. The passive crossings therefore test only the transistors again.

The crossing becomes meaningful once the wires follow the corner. You can scale each estimated wire resistance by the kit's metal sheet resistance of the corner (sw_sky130_fd_pr__res_generic_m1_rs and _m2_rs, 0.124 ohm/sq typical, 0.143 at res high and 0.105 at res low) and each wire capacitance by the capacitance corner that the wire estimates were drawn from. The same holds for the extracted array, because a capacitance-only extraction does not change with the corner either.
