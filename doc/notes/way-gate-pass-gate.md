# Way gate as a pass gate

The way gate was first drawn as a NAND2 of WCLK and CS into an inverter (hvt pull-up of 4.5/0.15 and pull-down of 2.0/0.15 for the 80 um WCLKS line and its four write drivers). On the block testbench at tt this put WCLKS at the far column 0.15 ns after WCLK, by which time the word line had already risen, so the bitline discharged behind WL. The write time (WL at 50 % to the Q and QB crossing) was 0.226 ns against 0.117 ns for the 16 x 16 write path that sits beside it in the same testbench, where clock_gen drives the 16 write drivers directly.

In the 16 x 16 macro the write drivers see WCLK about 0.18 ns before WL, because the word line follows WCLK through the row driver's NAND3 and inverter. Any gate in series with WCLK eats into that lead, so the way gate now passes WCLK through a transmission gate that CS opens, with an NMOS that holds an unselected WCLKS at VSS. The only device that holds the full supply while idle is the CS inverter's PMOS in the selected way, which is hvt as in release 0.5. Both ends of the pass devices sit at VSS while idle.

The pass devices were sized on a copy of the testbench cut to the first write (tt, 20 ps maximum step). The write time of the 16 x 16 path was 0.112 to 0.114 ns in every run.

| Pass NMOS / PMOS W (um) | Write time (ns) |
|---|---|
| 1.0 / 3.0 | 0.166 |
| 2.0 / 4.0 | 0.150 |
| 1.0 / 6.0 | 0.146 |
| 3.0 / 6.0 (chosen) | 0.140 |
| 2.0 / 8.0 | 0.139 |
| 4.0 / 8.0 | 0.136 |
| 6.0 / 12.0 | 0.134 |

Wider pass devices load clock_gen's WCLK with more diffusion, which delays the word line as much as WCLKS, so the write time stops improving past 3.0 / 6.0.

## Results

Figures from `signoff sim signoff/ciestor.toml x4_blocks --corner C` (schematic leaf cells, estimated wire loads), with tt at 1.8 V and 27 C, ss at 1.62 V and 0 C, and ff at 1.98 V and 70 C. Write times are the worst of the four ways and of the four reference writes.

| Figure | tt | ss | ff |
|---|---|---|---|
| errors | 0 | 0 | 0 |
| write_ns, 64 x 4 | 0.141 | 0.219 | 0.102 |
| write_ref_ns, 16 x 16 | 0.118 | 0.183 | 0.094 |
| wclks_rise_ns, WCLK to far WCLKS | 0.042 | 0.106 | 0.023 |
| wclks_fall_ns | 0.034 | 0.063 | 0.021 |
| precharge_gap_ns, 64 x 4 | 0.227 | 0.393 | 0.140 |
| precharge_gap_ref_ns, 16 x 16 | 0.219 | 0.388 | 0.136 |
| so_dout_ns, SO to DOUT through column_mux | 0.181 | 0.303 | 0.144 |
| i_predecoder_na | 0.0066 | 0.0016 | 0.132 |
| i_way_gates_na, four gates | 0.0071 | 0.0015 | 0.087 |
| i_column_mux_na | 0.0063 | 0.0012 | 0.111 |

The 64 x 4 write is still 8 to 20 % slower than the 16 x 16 write, 0.02 to 0.04 ns, which is far inside the 4 ns limit but misses the aim of no loss. Closing the rest needs the WCLKS lead over WL back, for example a later word line for the 64 x 4 organisation, which is outside these two cells. The precharge gap is a little wider than in the 16 x 16 path, because WCLKS falls with WCLK through the pass gate.
