# Neighbour column and far column in the access testbench

In the drawn array each column's metal 2 runs BL, BLB, VSS, RBL, so RBL lies 0.31 µm from BL of
the next column up (4.8 fF of the 14.8 fF of RBL8). In a write no RWL is up and the precharge is
off, so every RBL floats on its half keeper, and a write of 0 in column c + 1 pulls RBL of column
c down by coupling. Column 15 has no column beside its RBL, so RBL15 is the lightest read bitline
(13.65 fF against 14.76 fF). Both points are findings of the design review, third round (DR-29
and DR-30).

## What the access testbench checks

The access program at row 15 now writes 0 into columns 15 and 8 together before the read of 0,
so the read is timed at both columns from the same clock edge. read_far_ns and read_inner_ns are
printed, and read_ns is the slower of the two. The read of 1 at columns 15 and 8, with columns 14,
9 and 7 reading 0, is unchanged.

In every write cycle of the program, the testbench takes the lowest RBL and the lowest DOUT in the
high phase of each column c whose column c + 1 is written to 0 (columns 0 to 14, since column 15
has nothing beside its RBL). The lowest over all such columns and cycles is printed, with the
column and cycle where it was found in the testbench's log. Two rows of the project's own hold it
at every corner:

| Row | Figure | Limit |
|---|---|---|
| write_neighbour_rbl | access.neighbour_rbl_margin_v, lowest RBL less the sense trip | at least 0.15 V |
| write_neighbour_dout | access.neighbour_dout_min_share, lowest DOUT over VDD | at least 0.85 |

These rows guard the array as it is drawn. In release 0.5 the VSS and RBL tracks are swapped, so
VSS lies between RBL and the next BL, and the rows show its effect (the note on the RBL track swap
gives the figures).

Every figure of the access testbench except the spare sense stage's trip is printed under its
row's name only when the run's cell netlist holds Magic's extraction of the array, and with the
suffix _schematic otherwise. The power testbench does the same for idd_ua, and the standby
testbench for array_ua.

## Results

Each column below is one `signoff sim signoff/ciestor.toml access --corner CORNER` run on the
extracted array, with the settings of release 0.4 (four fine windows, trapezoidal rule).

| Figure | tt | ss | fs |
|---|---|---|---|
| read_far_ns (column 15) | 1.0266 | 1.6545 | 1.4097 |
| read_inner_ns (column 8) | 1.0260 | 1.6535 | 1.4098 |
| read_ns | 1.0266 | 1.6545 | 1.4098 |
| write_ns | 0.1154 | 0.1752 | 0.1630 |
| precharge_gap_ns | 0.1973 | 0.3444 | 0.2543 |
| sense_trip_v | 0.9984 | 0.8400 | 0.9375 |
| rbl1_margin_v | 0.7998 | 0.7767 | 0.6790 |
| dout1_min_share | 0.9994 | 0.9996 | 0.9996 |
| neighbour_rbl_min_v | 1.5041 | 1.3586 | 1.3643 |
| neighbour_rbl_margin_v | 0.5057 | 0.5187 | 0.4268 |
| neighbour_dout_min_v | 1.7934 | 1.6150 | 1.6158 |
| neighbour_dout_min_share | 0.9963 | 0.9969 | 0.9974 |

The lowest RBL was RBL8 in the write of cycle 3 at every corner, where column 9 is written to 0 and
column 8 to 1. It fell by 0.30 V at tt and by 0.26 V at ss and fs, which agrees with the
two-column estimate of the review. Its margin above the sense trip is smallest at fs (0.43 V),
where the trip is highest against VDD. DOUT moved by at most 7 mV.

Columns 15 and 8 read within 1 ps of each other at every corner. RBL15 is lighter, but RWL15
reaches column 15 last, at the far end of the row from the decoder, and the two nearly cancel.
read_ns at fs is now set by column 8.
