# DOUT ringing in the access testbench's read of 1

The access testbench held its fine step only over the write of 0 and the read of 0 (3 ns after the edges at 50, 60, 70 and 80 ns). In the read of 1 (rising edge at 110 ns) the fourteen DOUTs that read 0 fell about 2.3 ns after the edge inside a 330 ps step at ss, and the trapezoidal rule then swung them between -30 and +30 mV around their low level at every 1 ns step. After the falling edge at 120 ns they returned high inside a 400 ps step and zigzagged between 1.54 and 1.68 V (VDD is 1.62 V) until the next input breakpoint at 125 ns. No timed figure is taken there, but the read of 1 is judged (dout1_min_v and rbl1_min_v), and the ringing is not the circuit.

The fix puts fine windows over both edges of the read of 1 as well, so every DOUT fall and return in a read that the testbench judges has its step under 10 ps. timed_edges in ciestor/march.py now lists 50, 60, 70, 80, 110 and 120 ns, and `make netlists` wrote benches/access_stimulus.sp.

## Step study at ss

Each run is the deck that `signoff sim signoff/ciestor.toml access --corner ss` wrote for the extracted array, with its vfine source or options changed, run with `ngspice -b run.sp` under GNU time with signoff's own .spiceinit and one thread, and measured with `python3 -m ciestor.access`. The reference is the same deck at a fixed 5 ps step (`.tran 5p 150n 0 5p`), run without signoff's .spiceinit. The DOUT rows compare the sixteen DOUT waveforms with the reference: the largest shift of a 50 % crossing in the read of 1 (fall after 110 ns, return after 120 ns) and in the read of 0 (70 and 80 ns), and the largest level difference from 110 to 130 ns outside 0.5 ns around each crossing.

| Figure | Fixed 5 ps (reference) | Four windows (old) | Six windows (kept) | Four windows, `.option trtol=1` |
|---|---|---|---|---|
| write_ns | 0.1889 | 0.1888 | 0.1888 | 0.1889 |
| precharge_gap_ns | 0.3817 | 0.3819 | 0.3819 | 0.3818 |
| read_far_ns | 2.0863 | 2.0868 | 2.0868 | 2.0872 |
| read_ns | 2.0986 | 2.0992 | 2.0992 | 2.0995 |
| sense_trip_v | 0.9029 | 0.9029 | 0.9029 | 0.9030 |
| rbl1_min_v | 1.6192 | 1.6196 | 1.6193 | 1.6193 |
| dout1_min_v | 1.5619 | 1.5638 | 1.5619 | 1.5620 |
| neighbour_rbl_min_v | 1.4997 | 1.5020 | 1.5020 | 1.5000 |
| neighbour_dout_min_v | 1.5585 | 1.5584 | 1.5584 | 1.5585 |
| DOUT fall in the read of 1, largest shift (ps) | | 138.8 | 0.7 | 25.5 |
| DOUT return after the read of 1, largest shift (ps) | | 35.4 | 0.2 | 13.9 |
| DOUT crossings in the read of 0, largest shift (ps) | | 0.8 | 0.8 | 1.1 |
| DOUT level, 110 to 130 ns, largest difference (mV) | | 75.3 | 0.7 | 4.9 |
| Low DOUTs in the read of 1, peak to peak (mV) | 0.05 | 56.8 | 0.04 | 8.9 |
| Highest DOUT after the read of 1 (V) | 1.620 | 1.681 | 1.620 | 1.620 |
| Points | 31,770 | 2,623 | 3,632 | 2,923 |
| CPU time, user and system (s) | 1,908 | 274 | 327 | 324 |
| Peak memory (GB) | 3.94 | 2.99 | 2.99 | 2.99 |

The old setting ran through signoff itself. The reference kept every point in memory, which took it to 3.94 GB.

Every timed figure of every setting is within 0.6 ps of the reference, so the access figures do not move. The six windows follow the reference on every DOUT waveform, within 0.7 ps and 0.7 mV, and put dout1_min_v on the reference, 1.9 mV below the old setting. trtol=1 removes the overshoot but still wobbles the low level by 9 mV and shifts the read of 1's edges by up to 26 ps, for the same CPU time as the six windows, so the windows are kept. They cost about a fifth more CPU time than the old setting at ss, about 50 s a run. neighbour_rbl_min_v comes from the write of 1 at 90 ns, which has no window, and stays 2.3 mV (0.15 %) above the reference as before.

A single window after 120 ns was not run. It would cover the return, but not the fall that starts the wobble of the low level.
