# Ciestor

Ciestor is a 16-word by 16-bit single-port SRAM macro on SKY130 1.8 V devices, made for the
always-on data buffer of a wearable biosignal chip. It works from 1.62 to 1.98 V and 0 to 70 °C
at 50 MHz, and its main figure is standby leakage. The bitcell is the data-aware read-write assist
(DARWA) 11T cell: a cross-coupled latch with a tail NMOS under each pull-down, differential write
access on BL and BLB, and a three-NMOS read stack onto a precharged RBL. The periphery is plain
static CMOS with no control logic, so the clock alone sequences precharge and access. Every
periphery device that holds the full supply while the macro idles is a high-threshold PMOS, so the
whole idle macro draws 0.29 nA at 1.8 V and 37 °C and 4.4 nA at 1.98 V and 70 °C, more than half
of it in the cells. A retention mode (SLEEP) cuts the periphery's supply behind header switches
while the array keeps its data, and brings the macro down to 0.25 nA and 2.8 nA. A second top
level, ciestor_64x4, puts 64 words of 4 bits on the same array through a 4:1 column mux.

Leaf cells are xschem schematics in cells/, the levels above them are hand-written SPICE in
spice/, the testbenches are ngspice decks in benches/, and the measurement code is Python in
ciestor/. The 16 x 16 bitcell array is drawn by one Magic script, layout/ciestor_array.tcl, and
the macro testbenches that the specification puts on the extracted array (access, standby and
power) simulate that array as Magic extracts it, inside the schematic periphery.

## Block diagram

```
          A[3:0]       CLK WE RE                          DIN[15:0]     SLEEP
             |           |  |  |                              |           |
     +-------v-----+   +-v--v--v---+                          |    +------v-------+
     | predecoder  |   | clock_gen |---- PCHB, WCLK ------+   |    | sleep_header |
     |   x2        |   +-----+-----+                      |   |    | VDD -> VDDP  |
     +------+------+         | WCLK, RCLK                 |   |    +--------------+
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

  On VDDP: predecoder, row_driver, clock_gen, write_driver, sense
  On VDD:  ciestor_array, bl_precharge, rbl_keeper, every n-well
```
While CLK is low, BL, BLB and RBL are precharged to VDD. While CLK is high the precharge is off
and the selected row's WL (write) or RWL (read) is high. clock_gen makes WCLK = CLK and PCHBF and WE
and RCLK = CLK and PCHBF and RE, where PCHBF is the precharge gate after it has crossed column
15, so no driver or word line turns on while the precharge is still on. Because CLK enters both
gates directly, WCLK and RCLK start to fall as soon as CLK falls, and PCHB falls only after a
replica of the row driver path, also driven from CLK, has fallen, so the precharge waits for
every word line and write driver to turn off. DOUT is high while CLK is low and follows the stored bit
from tACC after the rising edge. You capture it on the falling edge of CLK.

SLEEP high puts the macro in its retention mode. The header switches of sleep_header, whose gates
are SLEEP, cut VDDP, the supply of the predecoders, row drivers, clock_gen, write drivers and sense
stages, while the array, the precharge devices and the keepers stay on VDD and keep the data.
NMOS clamps gated by SLEEP hold every WL, RWL and PCHB at VSS, so the bitlines stay precharged, and
the DOUT stage is a NOR2 of the sense output and SLEEP, so DOUT reads 0 in sleep. After SLEEP
falls, the first rising edge of CLK must wait t_wake, while the headers recharge VDDP.

## Results

Every figure below comes from the run of .ci/run on a clean clone of release 0.7 on 2026-12-26
(commit 12ebf91), which ran `signoff run` on each configuration in signoff/. The access, standby, power,
model, idle and sleep testbenches simulate the macro with the array as Magic extracted it from its layout (marked extracted); the
function and unique testbenches simulate the schematic copy of the array with wire loads taken
from the extraction (marked schematic). The periphery is the schematic in every run, and so are the blocks of the
model bench's timing search. signoff's own table labels every row of this models configuration
"met on the schematic". The access, standby, power and model scripts check which array the run's
cell netlist holds, and give every figure that this README calls extracted a name ending in
_schematic when it is not Magic's extraction, so that no row can pass on the schematic array. They
found the extraction at every corner. The worst corner is given where a row runs at every corner.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| function_tt: both patterns, 256 bits each, read back at 50 MHz | 0 errors | 0 errors, 512 bits | tt | schematic |
| function: the same at every corner | 0 errors | 0 errors at all five corners | all equal | schematic |
| read_access: CLK rise to DOUT at 50 %, read of 0 at row 15, slower of columns 15 and 8 | at most 6.0 ns (stretch 3.5) | 2.099 ns (tt 1.240, ff 0.945, sf 1.432, fs 1.794) | ss | extracted |
| write_time: WL at 50 % to the Q and QB crossing | at most 4.0 ns | 0.189 ns | ss | extracted |
| hold_snm: hold SNM, worst of 30 mismatch samples at each corner | at least 150 mV | 469.4 mV | sf, sample 2 | schematic |
| write_margin: VDD minus the WL flip voltage, worst of 30 samples at each corner | at least 300 mV | 495.9 mV | fs, sample 15 | schematic |
| standby: array current, word lines low, bitlines precharged, gmin 1e-16 | at most 2.0 uA (stretch 1.0) | 0.00242 uA | ff (the row's corner) | extracted |
| idle_macro: whole idle macro, CLK low, cells preset and checked, gmin 1e-16 | at most 100 nA (goal 30) | 4.45 nA, of which the array 2.42 nA | ff (the row's corner) | extracted array, schematic periphery |
| idle_macro_body: the same at tt, 1.8 V, 37 °C | at most 5 nA (goal 1) | 0.289 nA, of which the array 0.197 nA | tt 37 °C (the row's corner) | extracted array, schematic periphery |
| supply: macro current, alternating write and read at 50 MHz | at most 120 uA | 80.4 uA | tt (the row's corner) | extracted array, schematic periphery |
| model_read: model read access against the extracted macro at the same corner | at most 15 % | 8.55 % (tt 7.12, ss 7.70, ff 6.53, sf 6.78) | fs | model against extracted |
| unique: sixteen address-unique words written and read back | 0 errors | 0 errors, 256 bits | tt | schematic |
| sleep_retention: cells wrong after a wake from VDDP at VSS, all 256 storage nodes, reads of rows 15 and 0, a write and readback | 0 cells | 0 at all five corners | all equal | extracted |
| sleep_wake: t_wake, SLEEP at 50 % falling to VDDP at 95 % of VDD | at most 20 ns (goal 10) | 6.04 ns (tt 4.22, ff 3.37, sf 5.99, fs 4.84) | ss | extracted |
| sleep_wake_lines: highest WL and RWL from sleep to the first rising edge | at most 0.1 VDD (goal 0.05) | 0.0037 VDD | ff | extracted |
| sleep_wake_read: first read after wake, CLK rising t_wake after SLEEP | at most 6 ns | 2.196 ns (tt 1.288, ff 0.968, sf 1.495, fs 1.874) | ss | extracted |
| sleep_entry_retention: cells wrong after entry, a read and all 256 storage nodes | 0 cells | 0 at all five corners | all equal | extracted |
| sleep_entry_lines: highest WL and RWL through the entry | at most 0.1 VDD (goal 0.05) | 0.0011 VDD | ff | extracted |
| sleep_entry_dout: highest DOUT from 2 ns after SLEEP rises | at most 0.1 VDD | 0.0068 VDD | ss | extracted |
| sleep_macro: whole macro in sleep, VDDP at VSS, cells preset and checked, gmin 1e-16 | at most 10 nA (goal 4) | 2.80 nA, of which the array 2.42 nA | ff (the row's corner) | extracted array, schematic periphery |
| sleep_macro_body: the same at tt, 1.8 V, 37 °C | at most 1 nA (goal 0.3) | 0.248 nA, of which the array 0.197 nA | tt 37 °C (the row's corner) | extracted array, schematic periphery |
| read1_margin: lowest RBL of a read of 1 above the sense trip, columns 15 and 8 | at least 0.15 V | 0.647 V | fs | extracted |
| read1_dout: lowest DOUT of a read of 1 as a share of VDD, columns 15 and 8 | at least 0.85 | 0.952 | ff | extracted |
| write_neighbour_rbl: lowest RBL above the sense trip of a column beside one written to 0 | at least 0.15 V | 0.531 V | fs | extracted |
| write_neighbour_dout: lowest DOUT as a share of VDD in the same writes | at least 0.85 | 0.958 | tt | extracted |
| precharge_after_write: PCHB on after WL15 and WCLK are off, end of a write at column 15 | at least 0 ns | 0.129 ns | ff | extracted |
| ciestor_array standby (own row of the array alone, bitlines held through resistors) | at most 2.0 uA | 0.00242 uA | ff (the row's corner) | extracted |
| decoder_rows: word lines that rise unselected or stay low when selected (decoder testbench) | 0 | 0 at all five corners | all equal | schematic |
| decoder_rise_margin: PCHBF at 90 % before WCLK or RCLK at 10 % | at least 0 ns | 0.086 ns | ff | schematic |
| decoder_fall_margin: last word line at 10 % before PCHBF at 90 % falling | at least 0 ns | 0.135 ns | ff | schematic |
| column_errors: one column with 16 bitcells, both writes and reads | 0 | 0 at all five corners | all equal | schematic |
| column_we_re: WE and RE high together, the addressed cell written and the other 15 unchanged | 0 | 0 at all five corners | all equal | schematic |
| setup_address: 5 ns less the signed setup of A, WE and RE | at least 0 ns | 5.021 ns (setup -0.021 ns, A) | ss | schematic |
| hold_address: 5 ns less the signed hold of A, WE and RE | at least 0 ns | 5.114 ns (hold -0.114 ns, WE and RE) | ff | schematic |
| setup_data: 5 ns less the signed setup of DIN and WE, one column | at least 0 ns | 5.246 ns (setup -0.246 ns, WE) | ff | schematic |
| hold_data: 5 ns less the signed hold of DIN and WE, one column | at least 0 ns | 4.830 ns (hold +0.170 ns, DIN) | sf | schematic |
| output_hold: CLK falling to DOUT leaving its low level | at least 0 ns | 0.986 ns | ff | schematic |
| capture_margin: DOUT held past the flip-flop's clock edge, less its hold | at least 0.1 ns | 0.974 ns | ff | schematic |
| standby_model: model I_standby against the whole idle macro | at most 15 % | 0.92 % | ff (the row's corner) | model against extracted array, schematic periphery |
| cell_standby: 256 I_cell against the idle macro's array ground current | at most 15 % | 1.69 % | ff (the row's corner) | model against extracted array |
| datasheet_read: model read access against the model on the committed parameters | at most 10 % | 0.00 % at all five corners | all equal | model |
| datasheet_standby: model I_standby against the model on the committed parameters | at most 10 % | 0.00 % at all five corners | all equal | model |
| model_sense: model read access with this run's t_sense against the committed parameters | at most 5 % | 0.00 % at all five corners | all equal | model |

The planted layout fault (in a patched copy of the layout script, the word line stubs of the
mirrored rows are drawn unmirrored) is caught by LVS in that run. The two circuit faults aim at
short rows. The decoder fault (the upper predecoder takes A2 on both inputs) fails decoder_rows
with 4 wrong lines at every corner, the read-path fault (the widths of the sense stage's first
inverter swapped) fails model_sense with 30.1 to 53.6 % against its 5 % at every corner, and the
retention fault (the gate of the DOUT stage's series PMOS on VSS in place of SLEEP, so that the
NOR2 fights its own hold device in sleep) fails sleep_entry_dout with DOUT at 0.52 to 0.65 VDD
after entry against its 0.1 VDD at every corner, all in the same CI run.
The same layout fault also fails DRC, with eight m1.1 errors in the KLayout deck and eight met1.1
errors in Magic (`signoff run signoff/ciestor_array.toml --only drc` on a patched copy of the
layout with the swapped RBL track), because the misplaced stubs break the width rule of metal 1.
Each block's shortest testbench was also run at the
six crossings of the supply, temperature and passive corners, outside CI, and signoff found every
row met at every crossing (Crossings record, made by `make crossings` on 2026-12-26 on the circuit of release 0.6). The passive
crossings gave the same figures as the ff and ss corners to four digits, because the periphery's
wire resistors are too small to move an edge and the kit has no model for a wire's capacitance.
The schematic copy of the array carries wire loads summed from Magic's extraction of the drawn
array (WL 23.1 fF, RWL 18.1 fF, BL 11.8 fF, BLB 10.1 fF and RBL 15.1 fF at row 8 and column 8,
with RBL's couplings to its own BLB and to the next column's BL written out). Ramped one at a
time, these nets draw the same charge on the schematic copy as on the extracted array within 1 %
(note on the array's wire loads).

## 64 x 4 organisation

ciestor_64x4 (spice/ciestor_64x4.sp) is a second top level on the same drawn array, with the same
leaf cells, clock_gen, row decoder and column periphery, and a 4:1 column mux, so it holds 64
words of 4 bits. A[5:2] drive the row decoder and A[1:0] select the way. Column c holds bit c div 4
of way c mod 4, so the four columns of each bit sit side by side under one mux, and row 15,
column 15 (bit 3 of way 3) is still the critical cell. The 16 x 16 macro is unchanged, and both
organisations are signed off in signoff/ciestor.toml.

| Pin | Direction | Function |
|---|---|---|
| CLK, WE, RE, SLEEP | input | as in the 16 x 16 macro |
| A[5:0] | input | word address: A[5:2] the row, A[1:0] the way, same timing as WE |
| DIN[3:0] | input | write data, same timing as WE |
| DOUT[3:0] | output | read data, valid tACC after the rising edge until tOH after the falling edge, high otherwise, 0 in sleep |
| VDD, VSS | supply | as in the 16 x 16 macro |

```
   A[1:0]      A[5:2]    CLK WE RE                         DIN[3:0]
     |            |        |  |  |                             |
 +---v------+ +---v----+ +-v--v--v---+  WCLK  +----------+     |
 |predecoder| |decoder | | clock_gen |------->| way_gate |--WCLKS[3:0], across the row
 +---+------+ +---+----+ +-----------+        |  x4      |     |
     | CS[3:0]    | WL, RWL                   +----------+     |
     |            v                                            v
     |     +------------------------+   BL, BLB   +----------------------------+
     |     | ciestor_array 16 x 16  |<----------->| column x16: write driver of |
     |     +-----------+------------+             | column c on WCLKS[c mod 4]  |
     |                 | RBL                      | and DIN[c div 4]            |
     |          sense x16, SO[15:0]               +----------------------------+
     |                 |
     +---------> column_mux x4: DOUT[b] from SO[4b..4b+3] and CS
                       |
                   DOUT[3:0]
```

A write raises WL across the whole row, but only the way gate of the selected way passes WCLK to
its four write drivers. The other 12 cells of the row are half-selected: WL is high while their
bitlines float from VDD, because the precharge is off in the high phase and their write drivers
are off. Each pulls one of its bitlines down as in a read, and the next low phase recharges it.
Nothing may hold BL or BLB while WL is high. With the bitlines held at VDD, the half-selected
cell's read butterfly is only 18.8 mV worst of 30 mismatch samples at sf, while with them
floating the cell keeps a split of more than 0.8 VDD (half_select row). The way gate is a pass
gate opened by CS, so that it adds no gate delay between WCLK and the write drivers (note on the
way gate as a pass gate). A read raises RWL across the row, all 16 sense stages work as in the
16 x 16 macro, and column_mux drives DOUT[b] low when the selected way's SO is high. Every SO is
low while CLK is low, so DOUT is high in the low phase whatever CS does, and a change of A[1:0]
there cannot glitch it. In sleep the mux's NOR2 stage holds DOUT at 0, as the 16 x 16 DOUT stage
does. Each column's sense leaf keeps its own DOUT stage, which drives nothing in this organisation,
so that the columns are exactly those of the 16 x 16 macro.

The figures below are from the clean-clone CI run of release 0.7 (commit 12ebf91). The march,
power, idle and sleep testbenches simulate the 64 x 4 macro with the extracted array and the
schematic periphery, and the unique testbench the schematic copy of the array.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| x4_unique: 64 words that differ by address and by bit, written and read back through the DOUT flip-flops | 0 errors | 0 errors, 256 bits | tt (the row's corner) | schematic |
| x4_march: rows 0 and 15, all four ways, both patterns, read back on DOUT at the capturing edge | 0 errors | 0 errors, 64 bits, at all five corners | all equal | extracted |
| x4_march_cells: cells of rows 0 and 15 off their expected bit after each write | 0 cells | 0 at all five corners | all equal | extracted |
| x4_read_access: read of 0 at row 15, way 3, worse of DOUT3 (column 15) and DOUT2 (column 11) | at most 6 ns (goal 2.0 at ss) | 2.327 ns (tt 1.380, ff 1.058, sf 1.624, fs 1.961); the goal is missed at ss | ss | extracted |
| x4_write: WL15 at 50 % to the Q and QB crossing of column 15 | at most 4 ns (goal 0.2) | 0.194 ns (tt 0.125, ff 0.100, sf 0.133, fs 0.185) | ss | extracted |
| half_select: lowest split of a half-selected cell while WL is high, worst of 30 samples | at least 0.5 VDD (goal 0.7) | 0.822 VDD (tt 0.830, ss 0.848, sf 0.838, fs 0.840) | ff, sample 7 | schematic cell, extracted bitline loads |
| half_select_recovery: the split 5 ns after the precharge is back | at least 0.9 VDD | 1.000 VDD in every sample | all equal | schematic cell, extracted bitline loads |
| x4_power: supply at 50 MHz, alternating write and read | at most 120 uA (goal 80) | 84.3 uA; the goal is missed | tt (the row's corner) | extracted |
| x4_idle: whole idle 64 x 4 macro, cells preset and checked, gmin 1e-16 | at most 100 nA (goal 30) | 5.11 nA, of which the array 2.42 nA | ff (the row's corner) | extracted |
| x4_idle_body: the same at tt, 1.8 V, 37 °C | at most 5 nA (goal 1) | 0.348 nA, of which the array 0.197 nA | tt 37 °C | extracted |
| x4_sleep: whole 64 x 4 macro in sleep, VDDP at VSS, cells preset and checked | at most 10 nA (goal 4) | 2.84 nA, of which the array 2.42 nA | ff (the row's corner) | extracted |
| x4_sleep_body: the same at tt, 1.8 V, 37 °C | at most 1 nA (goal 0.3) | 0.254 nA, of which the array 0.197 nA | tt 37 °C | extracted |
| x4_sleep_retention: cells off their checkerboard at either end of the sleep window | 0 cells | 0 | ff (the row's corner) | extracted |
| x4_blocks: way gates and column mux on their own (writes, reads of each way, CS changes in the low phase, sleep) | 0 failed checks | 0 at all five corners | all equal | schematic |

Each extracted run checks which array its cell netlist holds, as the 16 x 16 ones do. The
half-select butterfly with BL and BLB held at VDD, printed by the half_select testbench for the
datasheet, is 18.8 mV worst of 30 samples at sf, 26.5 mV at ff, 111 mV at tt, 162 mV at ss and 210 mV at fs. The planted fault of this organisation (in column_mux the NAND2 gates of
ways 1 and 2 take each other's CS) fails x4_blocks with 4 failed checks at every corner (reads of ways 1 and 2, as 0 and as 1) in the same CI run. The
physical checkerboard of the march makes every word 0000 or 1111, so only x4_unique can show a
write driver on the wrong DIN; its words are chosen so that such a slip, a swapped pair of data
bits or an aliased address bit changes some word, which a pytest test checks on the words.

`make x4-march-full` ran the march of all 64 words, both patterns (256 cycles), once at tt on
commit b956e83: 0 of 512 bits read back wrong, and every cell of rows 0 and 15 held its
expected bit after each of the 128 writes. It took 1600 s of CPU time at a peak of 2.9 GB. Its
post script stopped on a missing storage node the first time, because it tracked the cells of
every written row while the deck keeps only rows 0 and 15; it was mended and rerun by hand on the
same waveforms.

The 64 x 4 timing deck with its setup and hold rows (DR-40) and the model's 64 x 4 rows come with
release 0.8, and stay on signoff/pending until then.

## Model and datasheet

doc/datasheet.md is the user guide to the macro: its pins and timing diagram, the timing at each
corner, the behavioural model, the supply and standby current with the leakage budget by block,
the retention mode with its sequence, wake time, sleep current and energy, the cell's stability,
the area and its main curves. The behavioural model, model/ciestor.sv, has
the macro's pins and a 16 x 16 memory. Its read access is t_wordline + t_bitline + t_sense and its
standby current 256 I_cell + 16 I_column + 16 I_row + I_clock. In sleep its current is
256 I_cell + 16 I_column,sleep + 16 I_row,sleep + I_clock,sleep + I_header, and an access is good
only t_wake after SLEEP falls. There is one parameter file a corner in model/params/, which `make
model-params` writes from the model bench's block runs (`python3 scripts/model_params.py --from
DIR tt` copies them from a finished run instead). The model bench
(ciestor/model_bench.py) is a command testbench of signoff/ciestor.toml. At each corner it runs the
word-line and column block runs on the extracted array, the sense-stage run, the timing decks and
the leakage blocks, writes the parameters into its run folder, times the model's read of 0 at row
15, column 15 in Icarus, and compares it with the extracted macro's read (model_read) and with the
model on the committed parameters (datasheet_read, and datasheet_standby for I_standby). It also
runs the periphery's wake from a collapsed VDDP for t_wake. Its timing search starts from the
boundary of each input that the parameter file of its corner holds, so on an unchanged circuit
every bracket closes in the first run of each timing deck, and a moved boundary is searched for
as before (note on the timing search's start; `python3 scripts/model_params.py --coarse CORNER`
starts a corner from the coarse offsets). At ff it
also runs the whole idle macro for idle_macro, standby_model and cell_standby, and the idle
testbench (ciestor/leakage.py) runs the same blocks and idle macro at tt and 37 °C for
idle_macro_body. The model bench checks which
array its cell netlist holds and prints the figures that this README calls extracted with the
suffix _schematic when it was not the extraction, so that their rows fail. The short model_sense
testbench reruns only the sense stage, puts its t_sense into a copy of the committed parameters
and compares the model's read access with the committed one. The model's own testbench, model/ciestor_tb.sv, runs in
pytest: more than 10,000 seeded random cycles and a March C- test over every address with seven
data backgrounds against a reference memory, the cases that must make DOUT unknown while the
other words keep their data, and the retention cases (data kept and DOUT at 0 in sleep, accesses
in sleep and on either side of t_wake, SLEEP changing while CLK is high).

## Layout

The array is drawn under the kit's ordinary logic rules by layout/ciestor_array.tcl, which
`make layout` runs in batch Magic with the kit's magicrc. It draws the bitcell once and places it
16 x 16 into build/layout/. The bitcell is 4.72 um by 3.185 um (15.03 um2). One n-diffusion
strip carries both access devices and both stacked pull-downs, the read stack sits beside it, and
the two high-threshold pull-ups share one VDD contact above. The latch halves are mirror images.
VSS, WL, RWL and VDD run across each row in metal 1 (poly stays inside the cell), and BL, BLB and
RBL run up each column in metal 2, in that order, with a VSS line between RBL and the next
column's BL that shields the floating RBL from a write next door. Odd rows are mirrored, so
neighbouring rows share their VSS rail or their N-well, and every cell has its own substrate and
well contacts. The VDD and VSS rails are strapped in metal 2 at the west and east edges.

| Instance | Row 0 | Column 0 | Ports |
|---|---|---|---|
| xr{row}c{column}, storage nodes labelled Q and QB | south, next to the column periphery | west, next to the decoder | BL, BLB, RBL on the south edge, WL, RWL on the west edge, VDD and VSS on both straps |

![Bitcell](doc/bitcell.png)

![Corner of the array at row 15, column 15](doc/array_corner.png)

The two pictures are rendered from the GDS by `make layout-png` (scripts/layout_png.py).
signoff/ciestor_array.toml checks the array alone: zero DRC errors in Magic's full rules and the
kit's KLayout deck, an LVS match of 2,816 devices and 82 ports, the extraction, and the array's
own standby row. The array's area is 4000.5 um2 (ciestor_array.area_um2), so 15.63 um2 a bit
with the edge straps, from `signoff run signoff/ciestor_array.toml` in the same CI run.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | precharge while low, access while high |
| A[3:0] | input | row address, held from tSU before the rising edge to tH after the falling edge |
| WE | input | write enable, same timing as A |
| RE | input | read enable, same timing as A, never high together with WE |
| DIN[15:0] | input | write data, same timing as A |
| DOUT[15:0] | output | read data, valid tACC after the rising edge until tOH after the falling edge, high otherwise, 0 in sleep |
| SLEEP | input | retention mode while high: the periphery is off and the array keeps its data; change only while CLK is low |
| VDD, VSS | supply | 1.62 to 1.98 V, NMOS bodies on VSS and PMOS bodies on VDD |

A, WE, RE and DIN must change only inside the low phase of CLK, because there are no input
latches. In a cycle with WE and RE both high, both word lines of the addressed row rise, so that
row takes DIN, the other rows keep their data, and DOUT is undefined, as the datasheet says. The
column testbench runs two such cycles (DIN 0, then 1) and checks that the addressed cell takes DIN
and the other 15 cells of the column keep their state (row column_we_re).

## Running it

You need ngspice, xschem, Magic, netgen and KLayout, the SKY130 PDK under PDK_ROOT, Python 3 with
numpy, pytest and matplotlib, and `signoff`, the sign-off command installed on this machine. Only
a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make netlists` | netlists the leaf cells and writes the generated SPICE and stimulus files |
| `make layout` | draws the bitcell array in batch Magic into build/layout/ |
| `make layout-png` | renders doc/bitcell.png and doc/array_corner.png from the GDS |
| `make function` | builds the netlists and runs the function testbench at tt |
| `make crossings` | runs each block's shortest testbench at the six crossings and writes the Crossings record (outside CI, about 15 minutes) |
| `make model-params` | runs the model bench at every corner and writes model/params/ (about 15 minutes with five runs side by side) |
| `make datasheet` | runs the datasheet's curves and writes doc/read_access_vdd.png, doc/standby_temperature.png, doc/sleep_temperature.png and doc/butterfly.png (about 20 minutes) |
| `make x4-march-full` | runs the march of all 64 words of the 64 x 4 organisation, both patterns, at X4_CORNER (tt unless given), outside CI (about 27 CPU minutes at tt) |
| `make test` | builds the netlists and the layout, runs the pytest tests and `signoff run` on each configuration in signoff/, then prints signoff/pending |

`make test` fails on SIGNOFF FAIL or ERROR. CI runs .ci/run, which installs the packages and
calls `make test` in a fresh clone. The signoff target runs as many jobs as the machine has cores,
but no more than MemAvailable holds at 3.2 GB a macro run, and at least one, and prints the count
it chose. `make jobs` prints that count alone, and JOBS on the make command line overrides it.

| Configuration | Kind | What it holds |
|---|---|---|
| signoff/ciestor.toml | models | every locked row and the project's own rows, on the macro with the extracted array (access, standby, power, model, idle and the sleep testbenches, and the 64 x 4 march, power, idle and sleep testbenches) or the schematic copy (function, unique, x4_unique); the model bench also runs the timing, leakage and wake block runs on the schematic blocks, and the half_select and x4_blocks testbenches run schematic leaves |
| signoff/ciestor_array.toml | analog | the drawn array alone: DRC, LVS, extraction, its standby row at ff and the layout fault |

## Simulation cost

Each testbench of signoff/ciestor.toml, and the standby testbench of signoff/ciestor_array.toml,
was run once at tt on release 0.3 (commit 4e554fd) with
`/usr/bin/time -v signoff sim signoff/ciestor.toml BENCH --corner tt`, at most two at a time on
this machine's eight cores while other runs shared the machine. GNU time reports the user and
system time and the largest resident set of the command and of every process that it waited for,
so ngspice, Icarus and the Python scripts are included (checked with a child that allocates 0.8 GB,
which GNU time reported as 0.79 GB). Every simulation runs ngspice on one thread. The mismatch
testbenches ran their 30 samples. CI runs each testbench at the corners of the rows that use it, so
the last column multiplies the tt figure by that count.

| Testbench | Device under test | User (s) | System (s) | Peak memory (GB) | Corners in CI, release 0.3 | CPU time in CI (min) |
|---|---|---|---|---|---|---|
| model | word-line, column, timing and leakage block runs, the model and the extracted macro's read | 704.2 | 13.9 | 2.91 | 5, and the sense fault at fs | 71.8 |
| function | macro on the schematic array, 64 cycles | 393.4 | 4.3 | 2.89 | 5 | 33.1 |
| access | macro on the extracted array, 6 cycles | 257.3 | 2.5 | 2.91 | 5 | 21.7 |
| power | macro on the extracted array, 8 alternating write and read cycles | 232.3 | 2.7 | 2.91 | 1 (tt) | 3.9 |
| leakage | leakage blocks and the whole idle macro | 227.8 | 2.5 | 2.60 | 1 (ff) | 3.8 |
| unique | macro on the schematic array, 32 cycles | 198.4 | 2.5 | 2.89 | 1 (tt), and the decoder fault | 6.7 |
| timing_data | one column with one bitcell, DIN and WE swept | 123.0 | 0.7 | 0.46 | 5 | 10.3 |
| timing_address | clock_gen and the decoder, A, WE and RE swept | 100.4 | 0.7 | 0.34 | 5 | 8.4 |
| timing_output | one column with its flip-flop | 93.0 | 0.7 | 0.49 | 5 | 7.8 |
| standby | extracted array with its precharge devices | 67.1 | 3.7 | 2.18 | 1 (ff) | 1.2 |
| standby of ciestor_array.toml | extracted array, bitlines held | 66.5 | 3.0 | 2.12 | 1 (ff) | 1.2 |
| wmargin | one bitcell, 30 samples | 19.2 | 2.8 | 0.10 | 5 | 1.8 |
| snm | two latch_half, 30 samples | 15.5 | 2.4 | 0.10 | 5 | 1.5 |
| decoder | clock_gen and ciestor_decoder | 6.0 | 0.4 | 0.31 | 5 | 0.5 |
| column | one ciestor_column with 16 bitcells | 3.9 | 0.7 | 0.21 | 5 | 0.4 |

These add up to about 174 CPU minutes for release 0.3, with tt standing in for every corner. The
model bench takes longer at ss and fs than at tt, and the clean-clone CI run of release 0.3 took
202 CPU minutes. The cuts below were chosen from this table, the largest first. The note
doc/notes/ci-cuts.md gives each one's measured saving.

| Cut in release 0.4 | CPU time saved in CI (min) |
|---|---|
| Timing testbenches removed: the model bench already runs their decks and prints their figures | 26.5 |
| Model bench's column run: one read from a preset row 15 in place of two writes and a read, stopped before the falling edge (1246 s to 462 s over five corners) | 13.1 |
| Sense fault aimed at model_sense, a short command testbench, in place of datasheet_read, a whole model bench run at fs | 11.2 |
| Leakage testbench removed: the model bench already runs its blocks, and now runs the idle macro at ff (135 s) | 1.6 |
| Decoder fault aimed at decoder_rows, on the decoder testbench, in place of the unique testbench | 3.0 |
| Model's reference read: one write and the read in place of two writes and the read (71.8 s to 64.0 s at tt) | 0.7 |

The function and unique testbenches also step by up to 5 ns with a reltol of 1e-2, which cuts
their CPU time by 40 to 49 % and still reads every bit back with DOUT settled more than 8 ns before each capture
(note on integration and step). The access testbench holds its fine step through DOUT's return
after the read, which ends the trapezoidal rule's ringing there for 4 % more CPU time.

Release 0.7 adds the 64 x 4 testbenches, about 60 CPU minutes a run, and cuts elsewhere: the
timing search starts from the committed boundaries (note on the timing search's start), which
took the model bench from 3324 s to 2255 s over five corners; the access and power testbenches
and the 64 x 4 march and power testbenches start from their preset cells without an operating
point (note on the macro testbench's simulation time); the march of all 64 words is a make
target; and the 64 x 4 fault is aimed at the short x4_blocks row. Two clean-clone CI runs of
release 0.7 on 2026-12-26, with an empty HOME on this machine's eight cores and 7 jobs, ended
SIGNOFF PASS in both configurations with every row met. Commit 555e8e8 took 35.5 minutes of wall
time and 174 CPU minutes (GNU time 2132.9 s wall, 10187.3 s user, 246.5 s system), with the 64 x 4
fault then on x4_unique (481 s). Commit 12ebf91, with the fault on x4_blocks and the 64 x 4 idle
and sleep runs halved, took 41.5 minutes and 202 CPU minutes (2491.7 s wall, 11881.5 s user,
257.1 s system, peak 3.0 GB). The second run was slower in nearly every testbench, by 1 to 36 % in
the 16 x 16 testbenches whose decks had not changed (sleep_current was 11 % faster), and its 64 x 4
idle run at tt 37 °C took about
16 minutes against 7 in a run on its own, whose operating point at gmin 1e-16 is the slowest step
of the 64 x 4 testbenches. Both runs miss release 0.7's budget of 30 minutes of wall time and 170
CPU minutes, so ci_cpu_budget stays on signoff/pending with these figures.

A clean-clone run of commit 12ebf91 pinned to two cores (`taskset -c 0,1`, so make chose 2 jobs),
started at 09:46 on the same day with the other six cores idle, ended SIGNOFF PASS in both
configurations after 94.0 minutes of wall time and 185 CPU minutes (GNU time 5642.2 s wall,
10895.6 s user, 225.4 s system), inside CI's 120 minutes.

| Testbench, release 0.7 | Runs | Commit 555e8e8 (s) | Commit 12ebf91 (s) |
|---|---|---|---|
| model (timing search from the committed boundaries) | 5 | 2255 | 2598 |
| function | 5 | 1300 | 1440 |
| access (six fine windows, preset start) | 5 | 1207 | 1280 |
| x4_march (short march, extracted array, preset start) | 5 | 1191 | 1322 |
| x4_idle (idle 64 x 4 macro at ff and at tt 37 °C) | 2 | 603 | 1155 |
| x4_unique (128 cycles, schematic array) | 1 | 524 | 644 |
| sleep_wake | 5 | 493 | 556 |
| sleep_entry, and the retention fault | 5 and 5 | 220 and 222 | 260 and 343 |
| 64 x 4 fault | 1 or 5 | 481 (x4_unique) | 296 (x4_blocks, with its netlist build) |
| idle | 1 | 235 | 320 |
| x4_sleep (64 x 4 macro in sleep at ff and at tt 37 °C) | 2 | 196 | 319 |
| sleep_current | 2 | 245 | 218 |
| x4_blocks | 5 | 239 | 226 |
| half_select (30 samples) | 150 | 184 | 216 |
| unique, power, x4_power | 1 each | 140, 96 and 104 | 165, 105 and 121 |
| wmargin, snm | 150 each | 98 and 75 | 102 and 76 |
| standby, model_sense, decoder, column | 1, 5, 5 and 5 | 48, 33, 24 and 19 | 52, 36, 28 and 22 |

The final clean-clone CI run of release 0.6 on 2026-12-26 (commit f661a12, with an empty HOME)
took 23 minutes of wall time and 135 CPU minutes (131.9 user, 3.3 system, from `times` at the end
of .ci/run; GNU time around .ci/run gave 1374.7 s wall, 7912.8 s user and 197.3 s system, with a
peak of 3.0 GB) on this machine's eight cores, with 7 jobs chosen from 24.1 GB of available memory.
signoff's spec check took 1173 s, its faults 121 s, and signoff/ciestor_array.toml about a minute.
Both configurations ended SIGNOFF PASS. On two cores with two macro runs side by side, 135 CPU
minutes would take about 68 minutes, inside CI's 120. The final run of release 0.5 (commit 07da2e1)
took 19 minutes and 110 CPU minutes, and that of release 0.4 (commit 977d089) 18 minutes and 95
CPU minutes. The run time of each testbench, taken from its run folders and near its CPU time,
because every run has one ngspice thread, is given for each:

| Testbench | Runs | Release 0.4 (s) | Release 0.5 (s) | Release 0.6 (s) | Peak memory (GB) |
|---|---|---|---|---|---|
| model (timing search, block runs, the model and the macro's read; the idle macro at ff) | 5 | 2757 | 3031 | 3324 | 2.98 |
| function | 5 | 1105 | 1331 | 1443 | 2.97 |
| access | 5 | 1227 | 1172 | 1347 | 2.99 |
| sleep_wake (wake from a collapsed VDDP, reads, a write and its readback) | 5 | not built | not built | 465 | 3.0 |
| sleep_entry (a read and the entry into sleep) | 5, and 5 with the retention fault | not built | not built | 222, and about 220 | 3.0 |
| sleep_current (the macro in sleep at ff and at tt 37 °C) | 2 | not built | not built | 162 | 2.7 |
| idle (leakage blocks and the idle macro at tt 37 °C) | 1 | not in CI | 265 | 152 | 2.67 |
| power | 1 | 156 | 168 | 168 | 2.98 |
| unique | 1 | 117 | 137 | 140 | 2.97 |
| wmargin, snm | 150 each | 82 and 66 | 98 and 70 | 92 and 81 | 0.10 |
| standby | 1 | 45 | 45 | 46 | 2.18 |
| model_sense, decoder, column | 5 each | 32, 23 and 17 | 36, 22 and 17 | 34, 25 and 18 | 0.35, 0.32 and 0.21 |

A second clean-clone run on commit fa26085, after changes to the tests, the model's
testbench, the datasheet script and the documents only, gave the same verdicts with every row met,
in 25 minutes and 153 CPU minutes (149.3 user, 3.5 system; GNU time 1528.7 s wall, 8955.7 s user,
212.3 s system), and a third on commit 64ce568, after the sleep testbenches were made to read their timing through
the model's parameter reader, gave them again in 25 minutes and 140 CPU minutes (136.4 user, 3.2
system; GNU time 1498.2 s wall, 8183.1 s user, 189.0 s system), with the same figures as the
first. So the CPU time of release 0.6 varies between 135 and 153 minutes on this machine and sits
at the ceiling of 150. On two cores that is 68 to 77 minutes, inside CI's 120. The CPU budget stays
on the pending list until a release cuts it back.

Release 0.6 takes 25 CPU minutes more than release 0.5. The three sleep testbenches and the
retention fault take about 18 of them. The rest is the header in the supply path of every run, and
a timing search that simulates about 4 % more cycles at about 11 % more CPU time each (note on the
sleep header and the active rows). The total stays inside the 150 CPU minutes that release 0.4 set
aside for releases 0.5 and 0.6.

The release 0.4 figures are from its run at commit 455fbe1, which gave the same totals as its final
run. Release 0.5 takes 15 CPU minutes more. Most of it is the idle testbench at body temperature
for the row idle_macro_body, the function and unique testbenches, which now integrate by gear and
take about 13 % more points (note on the readback lost to trapezoidal ringing), and a model bench
about a tenth slower on the new blocks. The total stays inside the 150 CPU minutes that release 0.4
set aside for releases 0.5 and 0.6. Two later clean-clone runs on text-only changes gave the same
verdicts, with every row met: at commit 012ac43 in 19 minutes and 112.5 CPU minutes, and at commit c0f6a35 in
21 minutes and 123 CPU minutes (120.5 user, 2.7 system, from GNU time around .ci/run), so the CPU
time varies by about a tenth from run to run on this machine. On two cores with two macro runs side
by side, 123 CPU minutes would take about 62 minutes, inside CI's 120.

## Open items

signoff/pending lists every row that is not met yet with its best figure, and every part of the
specification that is not built yet. CI prints it at the end of each run. Every row of the
specification is built and met, so it holds no row of signoff's. Under keys of the project's own
it lists the parts of the 64 x 4 organisation that release 0.8 brings (x4_timing, the timing deck
with its setup and hold rows of DR-40, and x4_model, the model's 64 x 4 rows and the leakage terms
of DR-42), so that they stay in sight until they are built.
