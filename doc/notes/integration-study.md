# Integration and step of the macro testbenches

Every macro testbench runs `.tran 100p T 0 TMAX` with the trapezoidal rule. The access testbench
also holds the step under 10 ps for 3 ns after each edge that it times, through the breakpoints of
its vfine source (Transient step of the macro testbenches). Outside those windows the step grows
to 1 ns. This note records the settings that were tried in release 0.4 and the ones that were
kept. The values are in TRANSIENT, timed_edges and the step constants of ciestor/march.py, and
`make generated` writes them into the stimulus files.

| Testbench | Step cap | reltol | Fine windows | Judged on |
|---|---|---|---|---|
| access | 1 ns | 1e-3 (default) | 3 ns after 50, 60, 70, 80, 110 and 120 ns | timed edges and levels, against a fixed 5 ps run at ss |
| function, unique | 5 ns | 1e-2 | none | readback at the flip-flops, with the DOUT slack, at tt and ss |
| power | 1 ns | 1e-3 (default) | none | idd_ua against a fixed 20 ps run at tt |
| model | 1 ns | 1e-3 (default) | 3 ns after 70 ns | unchanged |

## Access testbench

In the access run at ss on the extracted array, DOUT returns high about 2 ns after the falling
edge that ends the read of 0 (80 ns). That edge had no fine window, so the step was 0.25 to
0.6 ns while DOUT rose, and the trapezoidal rule left every DOUT that had read 0 zigzagging between
1.54 and 1.71 V (VDD is 1.62 V) until the next input breakpoint at 85 ns. No figure is taken in
that interval, but the ringing is not the circuit, and a later figure can start from it.

Two cures were tried: gear integration of order 2 (`.option method=gear maxord=2`), and a fourth
fine window after the falling edge at 80 ns. Each run below is the deck that
`signoff sim signoff/ciestor.toml access --corner ss` wrote, with its .tran line, vfine source or
options changed, run with `ngspice -b run.sp` beside the project's .spiceinit (one thread) and
measured with `python3 -m ciestor.access`. The reference is the same deck at a fixed 5 ps step
(`.tran 5p 150n 0 5p`). Each cell gives the figure and its difference from the reference.

| Figure | fixed 5 ps (reference) | trapezoidal, three windows (old) | gear, three windows | trapezoidal, four windows (kept) | gear, four windows | gear, no windows |
|---|---|---|---|---|---|---|
| write_ns | 0.1751 | 0.1752 (+0.06 %) | 0.1753 (+0.11 %) | 0.1752 (+0.06 %) | 0.1753 (+0.11 %) | 0.1841 (+5.14 %) |
| precharge_gap_ns | 0.3451 | 0.3444 (-0.20 %) | 0.3441 (-0.29 %) | 0.3444 (-0.20 %) | 0.3441 (-0.29 %) | 0.3202 (-7.22 %) |
| read_far_ns | 1.6544 | 1.6545 (+0.01 %) | 1.6545 (+0.01 %) | 1.6545 (+0.01 %) | 1.6545 (+0.01 %) | 1.6275 (-1.63 %) |
| read_inner_ns | 1.6534 | 1.6535 (+0.01 %) | 1.6535 (+0.01 %) | 1.6535 (+0.01 %) | 1.6535 (+0.01 %) | 1.6275 (-1.57 %) |
| read_ns | 1.6544 | 1.6545 (+0.01 %) | 1.6545 (+0.01 %) | 1.6545 (+0.01 %) | 1.6545 (+0.01 %) | 1.6275 (-1.63 %) |
| sense_trip_v | 0.8396 | 0.8400 (+0.05 %) | 0.8401 (+0.06 %) | 0.8400 (+0.05 %) | 0.8401 (+0.06 %) | 0.8406 (+0.12 %) |
| rbl1_min_v | 1.6170 | 1.6188 (+0.11 %) | 1.6170 (+0.00 %) | 1.6167 (-0.02 %) | 1.6165 (-0.03 %) | 1.6170 (+0.00 %) |
| dout1_min_v | 1.6188 | 1.6194 (+0.04 %) | 1.6194 (+0.04 %) | 1.6194 (+0.04 %) | 1.6194 (+0.04 %) | 1.6194 (+0.04 %) |
| rbl1_inner_min_v | 1.6191 | 1.6194 (+0.02 %) | 1.6192 (+0.01 %) | 1.6189 (-0.01 %) | 1.6191 (+0.00 %) | 1.6192 (+0.01 %) |
| dout1_inner_min_v | 1.6187 | 1.6193 (+0.04 %) | 1.6193 (+0.04 %) | 1.6194 (+0.04 %) | 1.6193 (+0.04 %) | 1.6193 (+0.04 %) |
| rbl1_margin_v | 0.7774 | 0.7788 (+0.18 %) | 0.7769 (-0.06 %) | 0.7767 (-0.09 %) | 0.7764 (-0.13 %) | 0.7764 (-0.13 %) |
| dout1_min_share | 0.9992 | 0.9996 (+0.04 %) | 0.9996 (+0.04 %) | 0.9996 (+0.04 %) | 0.9996 (+0.04 %) | 0.9996 (+0.04 %) |
| neighbour_rbl_min_v | 1.3573 | 1.3586 (+0.10 %) | 1.3578 (+0.04 %) | 1.3586 (+0.10 %) | 1.3578 (+0.04 %) | 1.3578 (+0.04 %) |
| neighbour_dout_min_v | 1.6161 | 1.6150 (-0.07 %) | 1.6165 (+0.02 %) | 1.6150 (-0.07 %) | 1.6165 (+0.02 %) | 1.6165 (+0.02 %) |
| neighbour_rbl_margin_v | 0.5177 | 0.5186 (+0.17 %) | 0.5176 (-0.02 %) | 0.5187 (+0.19 %) | 0.5176 (-0.02 %) | 0.5172 (-0.10 %) |
| neighbour_dout_min_share | 0.9976 | 0.9969 (-0.07 %) | 0.9979 (+0.03 %) | 0.9969 (-0.07 %) | 0.9979 (+0.03 %) | 0.9979 (+0.03 %) |
| highest DOUT15, 81 to 90 ns (V) | 1.620 | 1.708 | 1.633 | 1.620 | 1.620 | 1.633 |
| points | 36,282 | 2,100 | 2,224 | 2,609 | 2,718 | 709 |
| CPU (s) | 6,792 | 254 | 297 | 265 | 317 | 187 |

Every setting with fine windows is within 0.3 % of the reference on every figure, the old one
too, so the zigzag had not yet reached a figure. Gear removes most of it but leaves 13 mV of
overshoot, and it costs about a sixth more CPU time than the trapezoidal rule with the same
windows, because each of its points takes more Newton iterations. Without fine windows gear is
cheap but wrong, with the timed figures 1.6 to 7 % off. The trapezoidal rule with the fourth
window rings no more than gear with it, and is the cheapest setting that is right, so it is kept.
It costs about 4 % more than the old setting. The reference itself took 6,792 s.

## Function and unique testbenches

The function testbench was the largest CPU item of CI (about 430 s a corner at tt, five corners).
It judges only the readback at the flip-flops, 5 ns after each falling edge, so its step needs to
be right only to the point that every read settles well before the capture. Each setting below was
run on the function deck with its includes written out, behind the header and cell netlist that
signoff writes for the corner, with DOUT0 to DOUT15 saved as well. The DOUT slack is the time from
the slowest DOUT falling through VDD/2 in a read of 0 to the falling clock edge at 50 %, over all
512 bits. The lowest DOUT of a 1 is the lowest DOUT in the high phase of a read of 1, as a share
of VDD.

| Corner | Setting | Points | CPU (s) | Errors of 512 | DOUT slack (ns) | Lowest DOUT of a 1 |
|---|---|---|---|---|---|---|
| tt | trapezoidal, cap 1 ns (old) | 5,811 | 426 | 0 | 9.040 | 0.9963 |
| tt | gear order 2, cap 1 ns | 7,472 | 593 | 0 | 9.133 | 0.9973 |
| tt | trapezoidal, cap 5 ns | 5,366 | 417 | 0 | 9.040 | 0.9963 |
| tt | trapezoidal, cap 1 ns, reltol 3e-3 | 4,533 | 298 | 0 | 9.052 | 0.9971 |
| tt | trapezoidal, cap 5 ns, reltol 1e-2 (kept in release 0.4) | 3,338 | 257 | 0 | 9.118 | 0.9987 |
| ss | trapezoidal, cap 1 ns (old) | 5,942 | 458 | 0 | 8.555 | 0.9965 |
| ss | trapezoidal, cap 5 ns, reltol 1e-2 (kept in release 0.4) | 3,229 | 235 | 0 | 8.240 | 0.9996 |

Gear takes more points and more time than the trapezoidal rule, so it was not tried further. A cap
of 5 ns alone saves little, because most points fall on the edges of each cycle, not between them.
A reltol of 1e-2 and a cap of 5 ns together take 40 % less CPU time at tt and 49 % less at ss,
with a clean readback and DOUT settled more than 8 ns before every capture. At ss the slowest DOUT
falls 0.32 ns later than with the old setting (about 1.76 ns against 1.44 ns after the rising
edge), so this setting must not be used for a timed figure. ss is the slowest corner for a read,
so tt and ss bound the readback that this setting must get right.

The unique testbench is the same macro with 32 cycles, and takes the same setting. In release 0.5 both testbenches moved to gear of order 2 at the same step cap and tolerance, because the trapezoidal rule rang the flip-flops after a capture (note on the readback lost to trapezoidal ringing).

| Corner | Setting | Points | CPU (s) | Errors of 256 | DOUT slack (ns) | Lowest DOUT of a 1 |
|---|---|---|---|---|---|---|
| tt | trapezoidal, cap 1 ns (old) | 2,963 | 243 | 0 | 9.040 | 0.9963 |
| tt | trapezoidal, cap 5 ns, reltol 1e-2 (kept in release 0.4) | 1,689 | 137 | 0 | 9.118 | 0.9987 |

## Power testbench

The power testbench's figure is the mean supply current over six cycles, so its step must carry
the charge of every edge. Each setting was run on the power deck, built as the function deck
above, at tt on the extracted array, and measured with `python3 -m ciestor.supply power`. The
reference is the same deck at a fixed 20 ps step (`.tran 20p 190n 0 20p`).

| Setting | Points | CPU (s) | idd_ua | Against the reference |
|---|---|---|---|---|
| fixed 20 ps (reference) | 9,658 | 773 | 73.331 | |
| trapezoidal, cap 1 ns (kept) | 752 | 186 | 73.564 | +0.32 % |
| trapezoidal, cap 5 ns | 680 | 216 | 73.557 | +0.31 % |
| trapezoidal, cap 5 ns, reltol 1e-2 | 432 | 138 | 74.399 | +1.46 % |

The readback setting moves idd_ua by 1.5 %, which is too much for a figure with a limit, and a cap
of 5 ns alone saves no measurable time, so the power testbench keeps its setting.

## Cost

CPU time is user plus system time from GNU time, on a machine shared with other macro runs. The
same access deck at ss took 254 s on one occasion and 225 s on another, so compare settings within
one table. Every macro run peaked at 2.89 to 2.93 GB resident, whatever the setting.

With the kept settings, the function testbench takes about 170 s less at tt and 220 s less at ss.
ff, sf and fs were not compared, and if they save as much, the five corners take about 16 minutes
less. The unique testbench takes about 105 s less, and the fourth fine window adds about 11 s a
corner to the access testbench. A CI run therefore needs about a quarter of an hour less CPU time.

The kept settings were then run through signoff as they are committed:

| Command | Figures | CPU (s) | Peak (GB) |
|---|---|---|---|
| `signoff sim signoff/ciestor.toml function --corner tt` | errors 0, bits 512 | 299 | 2.89 |
| `signoff sim signoff/ciestor.toml function --corner ss` | errors 0, bits 512 | 243 | 2.89 |
| `signoff sim signoff/ciestor.toml unique --corner tt` | errors 0, bits 256 | 155 | 2.89 |
| `signoff sim signoff/ciestor.toml power --corner tt` (setting unchanged) | idd_ua 73.564, extracted | 205 | 2.91 |
| `signoff sim signoff/ciestor.toml access --corner tt` | 2,608 points, figures in Neighbour column and far column in the access testbench | 328 | 2.91 |
| `signoff sim signoff/ciestor.toml access --corner ss` | as the kept column of the table above | 270 | 2.91 |
| `signoff sim signoff/ciestor.toml access --corner fs` | figures in Neighbour column and far column in the access testbench | 331 | 2.91 |
