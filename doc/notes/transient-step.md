# Transient step of the macro testbenches

The function, unique, access and power testbenches are transients of the whole schematic macro,
and almost all of their CPU time goes into time points. A point costs about 60 to 100 ms at tt,
on top of about 45 s of netlist expansion and operating point a run. The stimulus files used to
say `.tran 100p T`. Without a tmax, ngspice caps the step at tstep, so each testbench took at
least one point every 100 ps through the quiet time between edges, 15,215 points on function and
7,782 on unique.

## Accuracy of the old step

The 100 ps cap did not make the timed figures accurate. ngspice's truncation error check weighs
each device charge against chgtol (1e-14 C), which is more than a small node such as DOUT holds,
so the step stays at the cap across the edges of such nodes. In the read of 0 at tt, DOUT15 fell
from 1.85 V to 0.09 V in one 100 ps step and rang afterwards. Against a run with a fixed 5 ps step,
the old setting gave a write time 20 % long, a precharge gap 14 % short and a read access 5 %
long at tt, and errors of a similar size at ss and ff (tables below). A tmax of 1 ns alone moves
read access by a further 1.4 %. When you judge a step setting, compare its figures with a run at
a fixed 5 ps step, not with the old setting.

## Setting

Every macro testbench now runs `.tran 100p T 0 1n`, so ngspice steps by up to 1 ns between
edges. The access testbench also contains a source, vfine, which drives only a 1 kΩ resistor and
has a PWL corner every 25 ps for 3 ns after each clock edge that starts a timed figure or moves DOUT
in a judged read:

| Edge | Time | Figures timed after it |
|---|---|---|
| rising, write of 0 | 50 ns | write_ns |
| falling, end of that write | 60 ns | precharge_gap_ns |
| rising, read of 0 | 70 ns | read_ns |
| falling, end of the read of 0 | 80 ns | none, DOUT returns high |
| rising, read of 1 | 110 ns | none, the other DOUTs fall |
| falling, end of the read of 1 | 120 ns | none, those DOUTs return high |

Each corner is a breakpoint, and ngspice restarts at a tenth of the interval after each one, so
the step stays under 10 ps in these windows at about four points an interval. The windows cover
DOUT at ss, about 1.7 ns after its edge on the extracted array at the slowest crossing, with
1.3 ns to spare. The measurements below were made with 2 ns windows on the schematic macro, and
the windows were widened to 3 ns when the access testbench moved to the extracted array, where
the read is about a fifth slower. The sense trip is a level and needs no grid. The read of 1 is
a level too, but the DOUTs that read 0 beside it ring when they fall or return inside a 1 ns step,
so its edges have windows (note on DOUT ringing in the access testbench's read of 1). The values are MAX_STEP_NS, FINE_GRID_NS, FINE_WINDOW_NS and timed_edges in
ciestor/march.py, and `make generated` writes them into the stimulus files. If a timed edge moves
more than 3 ns past its clock edge, at a new corner or after a change of the array, widen
FINE_WINDOW_NS, or that figure loses its fine step. You can see the windows in
benches/access_stimulus.sp.

The settings below were tried on the access testbench at tt. Each run is the deck that
`signoff sim signoff/ciestor.toml access --corner tt` wrote for the schematic macro, with its
.tran line changed (and an .option line or the vfine source added), run with `ngspice -b run.sp`
and measured with `python3 -m ciestor.access`. Points are the time points that ngspice wrote.
CPU time varied with the load on the machine, so it is left out here.

| Setting | Points | write_ns | precharge_gap_ns | read_ns |
|---|---|---|---|---|
| fixed 5 ps, `.tran 5p 150n 0 5p` (reference) | 30,116 | 0.0844 | 0.2415 | 0.8693 |
| fixed 10 ps | 15,116 | 0.0846 | 0.2410 | 0.8697 |
| old, `.tran 100p 150n` (run by signoff sim) | 1,698 | 0.1011 | 0.2069 | 0.9090 |
| tmax 1 ns | 557 | 0.1011 | 0.2069 | 0.9220 |
| tmax 1 ns, `.option chgtol=1e-16` | 1,246 | 0.0849 | 0.2390 | 0.8581 |
| tmax 1 ns, `.option trtol=1` | 944 | 0.0869 | 0.2367 | 0.8633 |
| tmax 1 ns, `.option chgtol=1e-16 trtol=1` | 2,909 | 0.0844 | 0.2411 | 0.8691 |
| tmax 1 ns, 40 ps grid over 3.5 ns, too short for ss | 915 | 0.0848 | 0.2390 | 0.8704 |
| tmax 1 ns, 30 ps grid over 3.1 ns, too short for ss | 967 | 0.0844 | 0.2403 | 0.8689 |
| tmax 1 ns, 25 ps grid over 3 × 2 ns (chosen) | 1,570 | 0.0846 | 0.2409 | 0.8689 |

A tmax of 2 ns was also run on unique and power in the same way. It took about 6 % fewer points
than 1 ns, with 0 errors in 256 bits and an idd_ua of 67.343, so the gain is small and 1 ns is
kept.

## Results

Each figure below comes from `signoff sim signoff/ciestor.toml BENCH --corner CORNER` under
`/usr/bin/time -v`, on the schematic macro, once with the old stimulus files (before) and once
with the new ones (after). The reference is the deck that signoff sim wrote before the change,
with `.tran 5p 150n 0 5p` for access and `.tran 10p 190n 0 10p` for power, run with
`ngspice -b run.sp` and measured by the testbench's own post script. sf and fs have no reference
run and are not listed.

Access figures at tt:

| Figure | Reference | Before | After | After against reference |
|---|---|---|---|---|
| write_ns_schematic | 0.0844 | 0.1011 | 0.0846 | +0.24 % |
| precharge_gap_ns | 0.2415 | 0.2069 | 0.2409 | −0.25 % |
| read_ns_schematic | 0.8693 | 0.9090 | 0.8689 | −0.05 % |
| sense_trip_v | 0.9984 | 0.9984 | 0.9988 | +0.04 % |
| rbl1_min_v | 1.7609 | 1.7652 | 1.7648 | +0.22 % |
| dout1_min_v | 1.7982 | 1.7988 | 1.7988 | +0.03 % |
| rbl1_inner_min_v | 1.7583 | 1.7570 | 1.7566 | −0.10 % |
| dout1_inner_min_v | 1.7982 | 1.7990 | 1.7990 | +0.04 % |
| rbl1_margin_v | 0.7599 | 0.7586 | 0.7579 | −0.26 % |
| dout1_min_share | 0.9990 | 0.9994 | 0.9994 | +0.04 % |

Access figures at ss (1.62 V, 0 °C):

| Figure | Reference | Before | After | After against reference |
|---|---|---|---|---|
| write_ns_schematic | 0.1264 | 0.1380 | 0.1264 | 0.00 % |
| precharge_gap_ns | 0.3999 | 0.3468 | 0.3994 | −0.13 % |
| read_ns_schematic | 1.3860 | 1.3957 | 1.3860 | 0.00 % |
| sense_trip_v | 0.8396 | 0.8396 | 0.8400 | +0.05 % |
| rbl1_min_v | 1.5840 | 1.5847 | 1.5850 | +0.06 % |
| dout1_min_v | 1.6187 | 1.6194 | 1.6193 | +0.04 % |
| rbl1_inner_min_v | 1.5826 | 1.5819 | 1.5817 | −0.06 % |
| dout1_inner_min_v | 1.6188 | 1.6194 | 1.6193 | +0.03 % |
| rbl1_margin_v | 0.7429 | 0.7422 | 0.7417 | −0.16 % |
| dout1_min_share | 0.9992 | 0.9996 | 0.9996 | +0.04 % |

Access figures at ff (1.98 V, 70 °C), where the timed intervals are shortest:

| Figure | Reference | Before | After | After against reference |
|---|---|---|---|---|
| write_ns_schematic | 0.0646 | 0.0724 | 0.0649 | +0.46 % |
| precharge_gap_ns | 0.1548 | 0.1300 | 0.1544 | −0.26 % |
| read_ns_schematic | 0.6382 | 0.6802 | 0.6377 | −0.08 % |
| sense_trip_v | 1.2126 | 1.2126 | 1.2127 | +0.01 % |
| rbl1_min_v | 1.9412 | 1.9420 | 1.9418 | +0.03 % |
| dout1_min_v | 1.9782 | 1.9789 | 1.9789 | +0.04 % |
| rbl1_inner_min_v | 1.9346 | 1.9333 | 1.9336 | −0.05 % |
| dout1_inner_min_v | 1.9782 | 1.9790 | 1.9790 | +0.04 % |
| rbl1_margin_v | 0.7220 | 0.7206 | 0.7208 | −0.17 % |
| dout1_min_share | 0.9991 | 0.9994 | 0.9994 | +0.03 % |

Every access figure is now within 0.5 % of the reference. The levels moved by at most 0.1 % from
before, and the three timed figures moved by 0.7 to 19 % toward the reference.

The other testbenches at tt:

| Testbench | Figure | Reference | Before | After |
|---|---|---|---|---|
| function | errors, bits | | 0 of 512 | 0 of 512 |
| unique | errors, bits | | 0 of 256 | 0 of 256 |
| power | idd_ua | 67.104 | 67.192 | 67.335 (+0.34 % against reference, +0.21 % against before) |

Cost of each run. Points are the rows that the testbench wrote with wrdata. Before and after of a
row ran at the same time or one after the other, each beside up to two other macro runs and
other users' jobs on the 8 cores, so compare CPU times within a row only. The same access run at
tt took 212 s and 192 s on two occasions.

| Testbench | Corner | Points before | Points after | CPU before (s) | CPU after (s) | Change | Wall before (m:s) | Wall after (m:s) | Peak memory (GB) |
|---|---|---|---|---|---|---|---|---|---|
| function | tt | 15,215 | 5,625 | 838 | 438 | −48 % | 14:00 | 7:23 | 2.90 |
| unique | tt | 7,782 | 2,963 | 457 | 230 | −50 % | 7:38 | 3:51 | 2.89 |
| access | tt | 1,698 | 1,570 | 192 | 170 | −12 % | 3:14 | 2:55 | 2.90 |
| access | ss | 1,663 | 1,577 | 132 | 135 | +2 % | 2:13 | 2:17 | 2.90 |
| access | ff | 1,720 | 1,567 | 193 | 203 | +5 % | 3:15 | 3:25 | 2.90 |
| power | tt | 2,173 | 756 | 143 | 85 | −40 % | 2:25 | 1:27 | 2.89 |

The access testbench costs about what it did, because its grid spends on accuracy what the lifted
cap saves. The step does not change memory. Each macro run peaks at 2.89 to 2.91 GB resident
(GNU time's kilobytes over 10^6), most of it the kit's models.
