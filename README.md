# Ciestor

Ciestor is a 16-word by 16-bit single-port SRAM macro on SKY130 1.8 V devices, made for the
always-on data buffer of a wearable biosignal chip. It works from 1.62 to 1.98 V and 0 to 70 °C
at 50 MHz, and its main figure is standby leakage. The bitcell is the data-aware read-write assist
(DARWA) 11T cell: a cross-coupled latch with a tail NMOS under each pull-down, differential write
access on BL and BLB, and a three-NMOS read stack onto a precharged RBL. The periphery is plain
static CMOS with no control logic, so the clock alone sequences precharge and access.

Release 0.1 is the whole macro at transistor level. Leaf cells are xschem schematics in cells/,
the levels above them are hand-written SPICE in spice/, the testbenches are ngspice decks in
benches/, and the measurement code is Python in ciestor/.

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

RESULTS_TABLE

Read access, write time and standby are specified on the extracted array. Until the array is
drawn, the access and standby testbenches print their figures as read_ns_schematic,
write_ns_schematic and array_ua_schematic, so these rows stay open in signoff/pending.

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
samples.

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

CI_TIME

## Open items

signoff/pending lists every row that is not met yet with its best figure, and every part of the
specification that is not built yet. CI prints it at the end of each run.
