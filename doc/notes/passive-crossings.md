# Passive crossings on the schematic

The first crossing runs of the passives against the transistors (ff devices with high res and cap at 1.98 V and 70 °C, ss devices with low res and cap at 1.62 V and 0 °C) gave the same figures as the ff and ss corners, whose res and cap go the other way. The decoder and column testbenches were run at both and compared, on the schematic:

| Run | Compared with | Figures | Differ |
|---|---|---|---|
| `signoff sim signoff/ciestor.toml decoder column --corner ff -j 1 --out build/passives/ff` | the ff, 1.98 V, 70 °C, res and cap high runs of `make crossings` | 29 | none, to the five digits printed |
| `signoff sim signoff/ciestor.toml decoder column --corner ss -j 1 --out build/passives/ss` | the ss, 1.62 V, 0 °C, res and cap low runs of `make crossings` | 29 | none, to the five digits printed |

No cell, level or testbench held a kit resistor or capacitor. The estimated wire loads (the array's wires, the PCHB segments, the word line, clock and bitline loads) were plain R and C elements, and the equal figures show that the kit's 1.8 V transistor models take nothing from its res and cap parameters. The passive crossings therefore tested only the transistors again.

The wire resistors of the macro's periphery (the PCHB segments across the columns and back, the WCLK segments, and WCLK and RCLK up the decoder) are now the kit's metal resistors, sky130_fd_pr__res_generic_m1 and _m2, whose sheet resistance follows the res corner (0.124 ohm/sq typical, 0.143 at res high and 0.105 at res low). The kit has no model for a wire's capacitance, so the wire capacitances, the estimated loads of the decoder and column testbenches and the capacitances of the extracted array stay plain capacitors, which no kit setting moves.

With the kit's resistors in place, `make crossings` on 2026-12-25 still gave the same access figures at the passive crossings as the clean-clone CI run of the same day at ff and ss (extracted array): read_ns 0.7434 ns at ff with res high against ff with res low, and 1.6527 ns at ss with res low against ss with res high, equal to the four digits printed, and so were write_ns, precharge_gap_ns and rbl1_margin_v. The deck of the res-high run includes the kit's res_high parameters, so the resistors did move by about 15 %. The periphery's wire resistors add up to under 200 ohm, and the equal figures show that their 15 % change moves no edge by as much as 0.1 ps. The passive crossings therefore show that the wire resistance does not matter at this size. They do not test the wire capacitance, which no kit setting moves.
