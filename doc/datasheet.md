# Ciestor datasheet

Ciestor is a 16-word by 16-bit single-port SRAM macro on SKY130 1.8 V devices, for always-on
buffers whose data must survive long idle periods on very little current. It works from 1.62 to
1.98 V and 0 to 70 °C at clock rates up to 50 MHz. The bitcell is the data-aware read-write assist
(DARWA) 11T cell, so the array itself leaks about 0.2 nA at 1.8 V and 37 °C, and the whole idle
macro about 0.3 nA, or 0.25 nA in its retention mode. The periphery is
static CMOS with no control logic and no input latches. The clock alone sequences precharge and
access, so you drive the address, enables and data directly and capture DOUT on the falling edge.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | input | precharge while low, access while high |
| A[3:0] | input | word address |
| WE | input | write enable |
| RE | input | read enable, never high together with WE |
| DIN[15:0] | input | write data |
| DOUT[15:0] | output | read data, high while CLK is low and in cycles without a read, 0 in sleep |
| SLEEP | input | retention mode while high, see Retention mode; change only while CLK is low |
| VDD, VSS | supply | 1.62 to 1.98 V, NMOS bodies on VSS and PMOS bodies on VDD |

## Operation

While CLK is low every bitline is precharged to VDD and no word line can rise. At the rising edge
the precharge turns off, and the addressed row's write word line (WE high) or read word line (RE
high) rises. In a write, DIN[i] is stored into bit i of word A. In a read, the bits of word A that
hold 0 pull DOUT low from tACC after the rising edge, and the bits that hold 1 leave DOUT high. At
the falling edge every word line and write driver turns off before the precharge turns on again,
and DOUT returns high tOH after the falling edge. A cycle with neither enable high leaves the array
untouched and DOUT high.

```
            |<----------- 20 ns at 50 MHz ----------->|
CLK     ____/''''''''''''''''''''\____________________/''''''''
           rise                 fall
A,WE,RE ==X=====================================X==============
DIN       change here            stable           change here
          (low phase)  <--tSU-->|...high...|<--tH-->
DOUT    ''''''''''''''''\________________________/'''''''''''''
                |<-tACC->|                |<tOH>|
                         valid 0 of a read     capture here (falling CLK)
```

Because there are no input latches, A, WE, RE and DIN must be stable from tSU before the rising
edge until tH after the falling edge. Change them in the middle of the low phase. tSU and tH are
signed. A negative tSU means that an input may still change that long after the rising edge, and a
negative tH that it may change that long before the falling edge. Over every corner the worst tSU
is -0.021 ns (A at ss) and the worst tH is +0.168 ns (DIN at sf), so an input may change at the
rising edge itself, but DIN must be held at least 0.17 ns past the falling edge, because DIN
drives the write stacks directly while the word line is still falling.

Capture DOUT with a flip-flop clocked on the falling edge of CLK (in the testbenches, a
sky130_fd_sc_hd__dfxtp_1 clocked through a sky130_fd_sc_hd__clkinv_4). DOUT stays at its read
value for tOH after the falling edge, which is more than the flip-flop's hold window by the capture
margin below.

Never raise WE and RE in the same cycle. Both word lines of the addressed row then rise, so that
word is written with DIN while it is read, and DOUT is undefined. The behavioural model makes that
word and DOUT unknown.

## Timing

| Corner | VDD, temperature | tACC (ns) | Write time (ns) | tSU (ns) | tH (ns) | tOH (ns) | Capture margin (ns) |
|---|---|---|---|---|---|---|---|
| tt | 1.8 V, 27 °C | 1.240 | 0.118 | -0.074 | +0.121 | 1.315 | 1.266 |
| ss | 1.62 V, 0 °C | 2.099 | 0.189 | -0.021 | +0.137 | 2.038 | 1.960 |
| ff | 1.98 V, 70 °C | 0.946 | 0.101 | -0.048 | +0.121 | 0.986 | 0.974 |
| sf | 1.62 V, 70 °C | 1.433 | 0.126 | -0.027 | +0.168 | 1.588 | 1.527 |
| fs | 1.62 V, 0 °C | 1.795 | 0.173 | -0.097 | +0.090 | 1.616 | 1.557 |

tACC is CLK at 50 % rising to DOUT at 50 % falling, for a read of 0 at row 15, the row farthest
from the sense stages, timed at column 15, the column farthest from the decoder, and at the inner
column 8, and the table gives the slower of the two (column 8, by 4 to 11 ps). The write time is WL at 50 % to the crossing of Q and QB at row 15, column 15.
Both come from the access testbench on the extracted array inside the schematic periphery. The
periphery runs from VDDP behind the sleep header, whose droop makes read access 9 to 12 % longer
than in release 0.5 (note on the sleep header and the active rows).

tSU and tH are found as a memory characteriser finds them, on the schematic blocks: clock_gen, the
decoder and a column of 16 cells with its flip-flop for A, WE and RE, and one column for DIN and
WE. A point passes only if the written cell reaches |Q - QB| of at least 0.9 VDD with the right
sign by the time WL falls to 10 % and stays there, every other cell keeps its state, no unselected
word line passes 10 % of VDD, the flip-flop captures a read right, and read access and write time
grow by no more than 10 % against inputs that change in the middle of the low phase. Each boundary
is bracketed by a passing and a failing point at most 20 ps apart and given signed, and the table
gives the worst input of each corner (A for tSU, DIN for tH at every corner). tOH is CLK at 50 %
falling to DOUT at 10 % rising after a read of 0, and the capture margin is the time that DOUT
stays low after the flip-flop's clock edge, less the flip-flop's own hold. Every figure in the
table comes from the clean-clone CI run of release 0.6 on 2026-12-26 (access testbench and model
bench at every corner).

![Read access against VDD](read_access_vdd.png)

Read access falls from 1.58 ns at 1.62 V to 1.03 ns at 1.98 V at tt and 27 °C (access testbench,
extracted array, `make datasheet` on 2026-12-26).

## Behavioural model

model/ciestor.sv is a SystemVerilog model with the macro's pins, for your system simulation. Its
read access is t_access = t_wordline + t_bitline + t_sense, its standby current is
I_standby = 256 I_cell + 16 I_column + 16 I_row + I_clock, and its sleep current is
I_sleep = 256 I_cell + 16 I_column,sleep + 16 I_row,sleep + I_clock,sleep + I_header. The parameters of each corner are in
model/params/CORNER.svh, generated by `make model-params` from the model bench's block runs at that
corner. Include the file of your corner inside the module that places the model, and pass its
localparams to the instance. The ten BOUNDARY_ localparams at the end of the file are where the
characterisation's timing search starts, and the model takes none of them.

```
`include "model/params/ss.svh"
ciestor #(.T_WORDLINE_NS(T_WORDLINE_NS), .T_BITLINE_NS(T_BITLINE_NS), .T_SENSE_NS(T_SENSE_NS),
          .T_SU_NS(T_SU_NS), .T_H_NS(T_H_NS), .T_OH_NS(T_OH_NS),
          .T_WAKE_NS(T_WAKE_NS), .I_CELL_NA(I_CELL_NA), .I_COLUMN_NA(I_COLUMN_NA), .I_ROW_NA(I_ROW_NA),
          .I_CLOCK_NA(I_CLOCK_NA), .I_COLUMN_SLEEP_NA(I_COLUMN_SLEEP_NA), .I_ROW_SLEEP_NA(I_ROW_SLEEP_NA),
          .I_CLOCK_SLEEP_NA(I_CLOCK_SLEEP_NA), .I_HEADER_NA(I_HEADER_NA))
  memory (.CLK(clk), .WE(we), .RE(re), .A(a), .DIN(din), .DOUT(dout), .SLEEP(sleep));
```

Define USE_POWER_PINS to give the model its VDD and VSS pins. The model makes DOUT unknown for the
cycle, and in a write also every word that the address could select, when WE and RE are high
together, when an input is unknown at the rising edge, or when A, WE, RE or DIN changes inside the
window from tSU before the rising edge to tH after the falling edge, with tSU and tH signed as in
the timing table. The other words keep their data. It also models the retention mode as the
section Retention mode describes: DOUT is 0 while SLEEP is high, an access while SLEEP is high or
within t_wake after it falls makes DOUT unknown and, in a write, the addressed word, and a change
of SLEEP while CLK is high makes the addressed word unknown. A SLEEP left unknown or floating
makes DOUT unknown.

| Corner | t_wordline (ns) | t_bitline (ns) | t_sense (ns) | Model tACC (ns) | Extracted macro tACC (ns) | Model error |
|---|---|---|---|---|---|---|
| tt | 0.503 | 0.426 | 0.215 | 1.144 | 1.232 | 7.12 % |
| ss | 0.770 | 0.713 | 0.440 | 1.923 | 2.084 | 7.70 % |
| ff | 0.427 | 0.302 | 0.148 | 0.878 | 0.939 | 6.53 % |
| sf | 0.638 | 0.449 | 0.240 | 1.327 | 1.423 | 6.78 % |
| fs | 0.622 | 0.618 | 0.389 | 1.629 | 1.781 | 8.55 % |

t_wordline is CLK at 50 % to RWL15 at 50 %, t_bitline is RWL15 at 50 % to RBL15 at the sense
stage's trip point, and t_sense is that trip to DOUT15 at 50 %, with the flip-flop on DOUT. The
trip point is taken from a DC sweep of the sense stage. The word-line and column runs carry the
extracted array as their load, and the sense run carries the extracted capacitance of RBL15 and
RWL15. The last two columns compare the model's read, timed by its Icarus testbench, with the read
of 0 at row 15, column 15 of the extracted macro at the same corner, a write followed by the read.
They come from the model bench in the CI run of release 0.6, whose block runs gave the same
parameters as `make model-params` on 2026-12-26, and the specification allows the model 15 %. The
model reads 6.5 to 8.6 % fast. Each block run feeds its gates through the same sleep header as the
macro, but carries only its own block, so VDDP droops less in the block runs than in the macro,
where every block draws from VDDP in the same edge. Before the header the model read 1.7 to 2.2 %
fast.

## Supply current and energy

At tt, 1.8 V and 27 °C, with writes and reads alternating at 50 MHz, the macro draws 80.4 µA, so
a cycle takes about 2.89 pJ (power testbench, extracted array inside the schematic periphery, from
the CI run of release 0.6 on 2026-12-26). The wider high-threshold drivers of the low-leakage
periphery added about 6 µA to the 73.6 µA of release 0.4, and the sleep header 0.8 µA more.

## Standby current

When CLK stays low the macro is idle. The bitlines stay precharged and every word line stays low,
so the array holds its data on leakage alone. Every periphery device that holds the full supply
across its channel while the macro idles is a high-threshold PMOS (pfet_01v8_hvt) or an NMOS, so
the whole idle macro draws little more than its 256 cells.

| Block | Count | tt, 1.8 V, 37 °C (nA) | ff, 1.98 V, 70 °C (nA) | Release 0.4, tt 37 °C (nA) | Release 0.4, ff (nA) |
|---|---|---|---|---|---|
| bitcell | 256 | 0.198 | 2.457 | 0.198 | 2.457 |
| column periphery (precharge, write driver, keeper, sense) | 16 | 0.031 | 1.036 | 9.34 | 471.2 |
| row driver | 16 | 0.033 | 0.462 | 32.98 | 2460.9 |
| predecoder | 2 | 0.015 | 0.265 | 6.54 | 405.6 |
| clock_gen | 1 | 0.012 | 0.267 | 9.19 | 930.4 |
| Model I_standby, the sum | | 0.289 | 4.487 | 58.25 | 4270.5 |
| Whole idle macro | | 0.289 | 4.446 | 58.25 | 4270.4 |
| of which the array | | 0.197 | 2.416 | 0.197 | 2.42 |

Each block's figure is its count times the idle current of one block, taken from a transient with
its inputs held as an idle clock leaves them, its cell states set and checked, and gmin at
1e-16 S. The whole idle macro is the schematic periphery with the extracted array, CLK, the enables,
the address and the data low, and every cell on a checkerboard, checked at both ends of the window.
Its array share is the current out of the array's own ground, so it includes the bitline leakage
that reaches the cells through the precharge devices. The figures of this release come from the
CI run of release 0.6 (the idle testbench at tt 37 °C and the model bench at ff, which run the same
leakage blocks and idle macro), and those of release 0.4 from the same testbench and the CI run
of release 0.4, when every off PMOS of the periphery was a pfet_01v8 at L = 0.15. The idle macro is
held to at most 100 nA at ff and 5 nA at tt 37 °C by rows of the project's own (idle_macro and
idle_macro_body). The specification's array standby at ff is 2 µA at most, and the array alone,
with its bitlines held, drew 0.00242 µA in the standby testbench of the CI run of release 0.6.

![Idle current against temperature](standby_temperature.png)

At tt and 1.8 V the array's share grows from 0.17 to 0.46 nA from 0 to 70 °C, and the periphery's
from 0.063 to 0.36 nA, so the array draws more than the periphery across the whole range (idle
testbench, `make datasheet` on 2026-12-26, extracted array inside the schematic periphery). In
release 0.4 the periphery drew 4.2 to 350 nA over the same range.

## Retention mode

SLEEP high turns the periphery off while the array keeps its data on VDD. The predecoders, row
drivers, clock_gen, write drivers and sense stages run from VDDP, a supply inside the macro behind
PMOS header switches whose gates are SLEEP. The array, the precharge devices of BL, BLB and RBL,
the RBL keepers and every n-well of the periphery stay on VDD. In sleep, NMOS clamps hold every
WL, every RWL and PCHB at VSS, so the bitlines stay precharged, and DOUT reads 0.

| Step | What you do | What the macro does |
|---|---|---|
| Entry | raise SLEEP at least tOH after the last falling edge of CLK, with CLK low | the headers turn off, DOUT goes to 0 |
| Sleep | keep CLK low; the other inputs may sit at any level | VDDP falls on the periphery's leakage, the array holds its data |
| Exit | lower SLEEP, with CLK low | the headers recharge VDDP |
| First access | the first rising edge of CLK comes at least t_wake after SLEEP at 50 % falling | normal operation |

```
CLK     ''\________________________________________________________/''
          fall                                                    first access
            |<-tOH->|                              |<-- t_wake -->|
SLEEP   ____________/\_____________________
VDDP    \___ falls on leakage ________/
DOUT    \___ 0 in sleep _________________/'
```

Never let SLEEP change while CLK is high, and never clock the macro while SLEEP is high or within
t_wake after it falls. The behavioural model makes DOUT unknown for such an access and, in a write,
the addressed word. A change of SLEEP while CLK is high makes the addressed word unknown, and the
other words keep their data.

| Corner | t_wake (ns) | First read after wake (ns) | Peak current from VDD on wake (mA) | Wake charge (pC) | Wake energy (pJ) | VDDP droop, read and write (mV) |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 4.22 | 1.288 | 2.15 | 6.67 | 12.0 | 96 and 77 |
| ss, 1.62 V, 0 °C | 6.04 | 2.196 | 1.19 | 5.69 | 9.2 | 80 and 62 |
| ff, 1.98 V, 70 °C | 3.37 | 0.968 | 3.31 | 7.69 | 15.2 | 108 and 83 |
| sf, 1.62 V, 70 °C | 5.99 | 1.495 | 1.31 | 5.98 | 9.7 | 87 and 70 |
| fs, 1.62 V, 0 °C | 4.84 | 1.874 | 1.56 | 5.77 | 9.3 | 82 and 68 |

t_wake is SLEEP at 50 % falling to VDDP at 95 % of VDD, from VDDP at VSS. The first read after
wake is CLK at 50 % to the slowest DOUT at 50 %, at row 15, with CLK rising t_wake after SLEEP
falls, where t_wake is the model's figure of the corner (3.54 to 6.33 ns, a little longer than
the macro's own). That read starts while VDDP is still at 96 % of VDD, so it droops further than a
read in steady operation and takes up to 4.6 % longer than tACC. The droop is the largest VDD
less VDDP in that first read and in the write two cycles later. The figures of t_wake, the first
read, the peak current and the droop come from the sleep_wake testbench of the CI run of release
0.6 (extracted array in the schematic periphery). The wake charge and energy are taken from VDD
over the whole wake, less the current before SLEEP falls, in runs of the same testbench with the
first edge 12 ns after SLEEP (`signoff sim`, note on the sleep testbenches). A read in steady
operation droops VDDP by 50 to 75 mV in those runs, 3.1 % of VDD at ss.

### Sleep current

| Corner | Array (nA) | Periphery and header (nA) | Whole macro in sleep (nA) | Model I_sleep (nA) | Whole idle macro (nA) |
|---|---|---|---|---|---|
| tt, 1.8 V, 37 °C | 0.197 | 0.051 | 0.248 | 0.253 | 0.289 |
| ff, 1.98 V, 70 °C | 2.416 | 0.381 | 2.796 | 2.860 | 4.446 |

The sleep current is taken with VDDP at VSS, where the testbench starts it, from the sleep_current
testbench (whole macro, every cell on a checkerboard and checked at both ends of the window, gmin
at 1e-16 S), in the CI run of release 0.6. It is not an upper bound. In a long sleep VDDP
settles above VSS, where DINB of each write driver follows it and opens the write stack below
each precharged bitline, so at ff the settled current is higher than this figure. Nearly all of
it is the array's own leakage, which does not change in sleep. The periphery's share is
mostly the n-wells of the switched blocks, which stay on VDD, with the header and the write stacks
on the precharged bitlines. The model's I_sleep comes from the block runs of the model bench at ff
and of the idle testbench at tt 37 °C, and the idle macro from the model bench at ff and the idle
testbench at tt 37 °C, all in the same CI run. The specification's rows of the project's own hold
the macro in sleep to 10 nA at ff and 1 nA at tt 37 °C.

![Sleep current against temperature](sleep_temperature.png)

At tt and 1.8 V the whole macro in sleep draws 0.22 nA at 0 °C and 0.62 nA at 70 °C, and the
periphery's share grows from 0.044 to 0.16 nA, against 0.063 to 0.36 nA while idle (sleep_current
testbench, `make datasheet` on 2026-12-26, extracted array inside the schematic periphery). The
curve has no point at 50 °C, where the deck's operating point did not converge (note on the
operating point of the collapsed macro).

### Energy of a sleep and wake

A wake from a collapsed VDDP recharges the reservoir and the periphery's own capacitance from VDD,
the wake energy in the table above. Sleep saves the difference between the idle and the sleep
current for as long as it lasts, so it saves energy once the gap is longer than the wake energy
divided by VDD times that difference.

| Corner | Wake energy (pJ) | Idle less sleep current (nA) | Shortest gap for which sleep saves energy |
|---|---|---|---|
| tt, 1.8 V, 37 °C | 12.0 | 0.041 | 0.16 s |
| ff, 1.98 V, 70 °C | 15.2 | 1.65 | 4.7 ms |

The wake energy is an upper bound, because it is that of a VDDP collapsed to VSS. The sleep
current is not (see Sleep current), so the gap at ff is an estimate, not a bound. After a shorter
sleep VDDP has fallen less and the wake recharges only what the periphery leaked. The wake energy at tt was taken at 27 °C, where it is a
charge of capacitors and hardly moves with temperature. At body temperature the low-leakage
periphery draws only about a third of the idle macro, so sleep saves 14 % of the idle current and
pays back only over gaps of a fraction of a second. At the hot corner it saves 37 % and pays back
within milliseconds. The energy that your own logic
spends to drive SLEEP (the headers' gates, 33 clamps and 16 DOUT stages) is not included.

## Cell stability

| Figure | Limit | Worst of 30 mismatch samples at each corner | Corner |
|---|---|---|---|
| Hold SNM | at least 150 mV | 469.4 mV | sf |
| Write margin, VDD minus the WL flip voltage | at least 300 mV | 495.9 mV | fs |

Both come from the schematic bitcell (snm and wmargin testbenches, CI run of release 0.6 on
2026-12-26). The hold SNM of the nominal cell at tt is 694 mV.

![Hold butterfly curve](butterfly.png)

The butterfly curve is the nominal cell at tt and 27 °C, with the loop of the two latch halves
opened (snm testbench, schematic, `make datasheet`). The switching point sits near 0.7 V because
each pull-down is stacked over its tail NMOS.

## Layout and area

The array is drawn under the kit's ordinary logic rules. The bitcell is 4.72 µm by 3.185 µm
(15.03 µm²), and the 16 x 16 array with its supply straps covers 4000.5 µm², so 15.63 µm² a bit
(extracted layout, `signoff run signoff/ciestor_array.toml`). BL, BLB and RBL leave the array on
its south edge, WL and RWL on its west edge, and VDD and VSS on both straps.

![Bitcell](bitcell.png)
