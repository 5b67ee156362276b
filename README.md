# Ciestor

Ciestor is a 16-word by 16-bit single-port SRAM macro on SKY130 1.8 V devices, made for the
always-on data buffer of a wearable biosignal chip. It works from 1.62 to 1.98 V and 0 to 70 °C
at 50 MHz, and its main figure is standby leakage. The bitcell is the data-aware read-write assist
(DARWA) 11T cell: a cross-coupled latch with a tail NMOS under each pull-down, differential write
access on BL and BLB, and a three-NMOS read stack onto a precharged RBL. The periphery is plain
static CMOS with no control logic, so the clock alone sequences precharge and access.

Leaf cells are xschem schematics in cells/, the levels above them are hand-written SPICE in
spice/, the testbenches are ngspice decks in benches/, and the measurement code is Python in
ciestor/. The 16 x 16 bitcell array is drawn by one Magic script, layout/ciestor_array.tcl, and
the macro testbenches that the specification puts on the extracted array (access, standby and
power) simulate that array as Magic extracts it, inside the schematic periphery.

## Block diagram

```
          A[3:0]       CLK WE RE                          DIN[15:0]
             |           |  |  |                              |
     +-------v-----+   +-v--v--v---+                          |
     | predecoder  |   | clock_gen |---- PCHB, WCLK ------+   |
     |   x2        |   +-----+-----+                      |   |
     +------+------+         | WCLK, RCLK                 |   |
       PA, PB|               |                            |   |
     +------v----------------v--+  WL[15:0]   +-----------v---v--------+
     | row_driver x16           |------------>| ciestor_array 16 x 16  |
     | NAND3 and inverter for   |  RWL[15:0]  | bitcell x256           |
     | each of WL and RWL       |------------>| row 15 at the top      |
     +--------------------------+             +---+--------+-------+---+
                                           BL, BLB|     RBL|       |
                                   +--------------v--+ +---v-------v---+
                                   | bl_precharge x16| | rbl_keeper x16|
                                   | write_driver x16| | sense x16     |
                                   +-----------------+ +-------+-------+
                                                               |
                                                          DOUT[15:0]
```

While CLK is low, BL, BLB and RBL are precharged to VDD. While CLK is high the precharge is off
and the selected row's WL (write) or RWL (read) is high. clock_gen makes WCLK = CLK and PCHBF and WE
and RCLK = CLK and PCHBF and RE, where PCHBF is the precharge gate after it has crossed column
15, so no driver or word line turns on while the precharge is still on. Because CLK enters both
gates directly, WCLK and RCLK start to fall as soon as CLK falls, and PCHB falls only after a
replica of the row driver path, also driven from CLK, has fallen, so the precharge waits for
every word line and write driver to turn off. DOUT is high while CLK is low and follows the stored bit
from tACC after the rising edge. You capture it on the falling edge of CLK.

## Results

Figures are from the schematic netlists with estimated wire loads, simulated by
`signoff sim signoff/ciestor.toml BENCH --corner CORNER` or by `signoff run` in CI. No figure
comes from an extracted layout or from the model yet. The worst corner is given where a row runs
at every corner.

| Row | Limit | Figure | Worst corner | Run | Source |
|---|---|---|---|---|---|
| function_tt: both patterns, 256 bits each, read back at 50 MHz | 0 errors | 0 errors, 512 bits | tt | `signoff run` in CI | schematic |
| function: the same at every corner | 0 errors | 0 errors at all five corners | all equal | `signoff run` in CI | schematic |
| read_access: CLK rise to DOUT at 50 % | at most 6.0 ns (stretch 3.5) | not measured: the extracted array is not drawn; read_ns_schematic 1.396 ns | ss | `signoff run` in CI | schematic, open |
| write_time: WL at 50 % to the Q and QB crossing | at most 4.0 ns | not measured: the extracted array is not drawn; write_ns_schematic 0.138 ns | ss | `signoff run` in CI | schematic, open |
| hold_snm: hold SNM, worst of 30 mismatch samples | at least 150 mV | 623.1 mV | tt (the row runs at tt) | `signoff run` in CI | schematic |
| hold_snm_corners: the same at each of the five corners | at least 150 mV | 469.4 mV | sf, sample 2 | `signoff run` in CI | schematic |
| write_margin: VDD minus the WL flip voltage, worst of 30 samples | at least 300 mV | 772.9 mV | tt (the row runs at tt) | `signoff run` in CI | schematic |
| write_margin_corners: the same at each of the five corners | at least 300 mV | 495.9 mV | fs, sample 15 | `signoff run` in CI | schematic |
| standby: array current, word lines low, bitlines precharged | at most 2.0 uA (stretch 1.0) | not measured: the extracted array is not drawn; array_ua_schematic 0.0056 uA | ff (the row's corner) | `signoff run` in CI | schematic, open |
| supply: macro current, alternating write and read at 50 MHz | at most 120 uA | 67.2 uA | tt (the row's corner) | `signoff run` in CI | schematic |
| model_read: model read access against the extracted macro | at most 15 % | not measured: the model is not built | | | open |
| unique: sixteen address-unique words written and read back | 0 errors | 0 errors, 256 bits | tt | `signoff run` in CI | schematic |
| read1_margin: lowest RBL of a read of 1 above the sense trip, columns 15 and 8 | at least 0.15 V | 0.647 V | fs | `signoff run` in CI | schematic |
| read1_dout: lowest DOUT of a read of 1 as a share of VDD, columns 15 and 8 | at least 0.85 | 0.9994 | tt | `signoff run` in CI | schematic |
| precharge_after_write: PCHB on after WL15 and WCLK are off, end of a write at column 15 | at least 0 ns | 0.130 ns | ff | `signoff run` in CI | schematic |

The planted decoder fault (in a patched copy, the upper predecoder takes A2 on both inputs) is caught by
the unique row in the same run.

Read access, write time and standby are specified on the extracted array. Until the array is
drawn, the access and standby testbenches print their figures as read_ns_schematic,
write_ns_schematic and array_ua_schematic, so these rows stay open in signoff/pending.

## Layout

The array is drawn under the kit's ordinary logic rules by layout/ciestor_array.tcl, which
`make layout` runs in batch Magic with the kit's magicrc. It draws the bitcell once and places it
16 x 16 into build/layout/. The bitcell is 4.72 um by 3.185 um (15.03 um2). One n-diffusion
strip carries both access devices and both stacked pull-downs, the read stack sits beside it, and
the two high-threshold pull-ups share one VDD contact above. The latch halves are mirror images.
VSS, WL, RWL and VDD run across each row in metal 1 (poly stays inside the cell), and BL, BLB and
RBL run up each column in metal 2 with a VSS line between RBL and BLB. Odd rows are mirrored, so
each pair of rows shares a VSS rail and an N-well, and every cell has its own substrate and well
contacts. The VDD and VSS rails are strapped in metal 2 at the west and east edges.

| Instance | Row 0 | Column 0 | Ports |
|---|---|---|---|
| xr{row}c{column}, storage nodes labelled Q and QB | south, next to the column periphery | west, next to the decoder | BL, BLB, RBL on the south edge, WL, RWL on the west edge, VDD and VSS on both straps |

![Bitcell](doc/bitcell.png)

![Corner of the array at row 15, column 15](doc/array_corner.png)

The two pictures are rendered from the GDS by `make layout-png` (scripts/layout_png.py).
signoff/ciestor_array.toml checks the array alone: zero DRC errors in Magic's full rules and the
kit's KLayout deck, an LVS match of 2,816 devices and 82 ports, the extraction, and the array's
own standby row. AREA_LINE

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | precharge while low, access while high |
| A[3:0] | input | row address, held from tSU before the rising edge to tH after the falling edge |
| WE | input | write enable, same timing as A |
| RE | input | read enable, same timing as A, never high together with WE |
| DIN[15:0] | input | write data, same timing as A |
| DOUT[15:0] | output | read data, valid tACC after the rising edge until tOH after the falling edge, high otherwise |
| VDD, VSS | supply | 1.62 to 1.98 V, NMOS bodies on VSS and PMOS bodies on VDD |

A, WE, RE and DIN must change only inside the low phase of CLK, because there are no input
latches. In a cycle with WE and RE both high, DOUT is undefined and the array is not disturbed.

## Running it

You need ngspice, xschem, the SKY130 PDK under PDK_ROOT, Python 3 with numpy, pytest and
matplotlib, and `signoff`, the sign-off command installed on this machine. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

| Command | What it does |
|---|---|
| `make function` | builds the netlists and runs the function testbench at tt |
| `make test` | builds the netlists, runs the pytest tests and `signoff run -j 5` on each configuration in signoff/, then prints signoff/pending |

`make test` fails on SIGNOFF FAIL or ERROR. CI runs .ci/run, which installs the packages and
calls `make test` in a fresh clone.

## Simulation cost

Each testbench was run alone at tt with `signoff sim signoff/ciestor.toml BENCH --corner tt`
under GNU time, one ngspice thread a run. CPU time is the user time of the whole command, and
peak memory is the largest resident set of its processes. The mismatch testbenches run 30
samples at one corner here; in CI they run 30 samples at each of the five corners.

| Testbench | Device under test | CPU time (s) | Wall time (s) | Peak memory (GB) |
|---|---|---|---|---|
| function | macro, 64 cycles, 1.31 us | 750 | 757 | 2.9 |
| unique | macro, 32 cycles | 420 | 426 | 2.9 |
| access | macro, 6 cycles | 138 | 147 | 2.9 |
| power | macro, 8 alternating write and read cycles | 132 | 139 | 2.9 |
| standby | array with its precharge devices | 21 | 26 | 2.2 |
| snm | two latch_half, 30 samples | 14 | 3 | 0.10 |
| wmargin | one bitcell, 30 samples | 17 | 4 | 0.10 |
| decoder | clock_gen and ciestor_decoder (run by hand) | 5 | 5 | 0.31 |
| column | one ciestor_column with 16 bitcells (run by hand) | 3 | 3 | 0.21 |

About 15 s of each macro run is spent expanding the netlist and 30 s on the operating point.
The macro testbenches solve with KLU, which is about three times faster than the default sparse
solver on this netlist. Five macro runs side by side take about 15 GB of memory.

The whole CI run, from the package installation to the printed pending list, took 31 minutes
on this machine's 8 cores with `signoff run -j 5`, 1 minute over the aim of 30 minutes. The spec
check took 1460 s of it and the planted fault 417 s; the longest single runs are the function
testbench at the five corners.

## Open items

signoff/pending lists every row that is not met yet with its best figure, and every part of the
specification that is not built yet. CI prints it at the end of each run.
