# Timing search from the committed boundaries

The timing search used to start every corner from the same coarse offsets and took six or seven runs of the address testbench and seven of the data testbench to bracket every boundary to 20 ps. At about 430 s of CPU time a corner it was the largest part of the model bench, and CI repeated it at five corners on a circuit that had not changed.

The search now starts from the boundaries of the last search at the same corner. model/params/CORNER.svh holds, for each of the ten sweeps, the middle of its last bracket in planned ns (BOUNDARY_ADDRESS_A_SETUP_NS and the nine others). The first run holds the reference point and, for every sweep, one point 10 ps inside and one 10 ps outside that boundary. When the inside point passes and the outside one fails, the bracket is closed. Otherwise the sweep goes on by the rules of the coarse search, from the points it has, and the coarse offsets are tried before the further ones where every point passed. The figures are still the search's own, taken at the points that it ran. A missing or garbled boundary stops the bench, and the coarse start runs only when CIESTOR_TIMING_START=coarse asks for it (`python3 scripts/model_params.py --coarse CORNER`), for a corner without boundaries.

## Measurements

Each run is `signoff sim signoff/ciestor.toml model --corner C --out DIR` under GNU time, on the extracted array, on 8 cores shared with other jobs. The coarse runs had CIESTOR_TIMING_START=coarse and run the search as it was before this change. At tt and ss they made the same runs with the same cycle counts as the model bench runs from which the committed files were written. Their parameter files were copied into model/params/ by `python3 scripts/model_params.py --from DIR CORNER`, and every value but the new boundaries came out as committed. The runs from the committed boundaries read those files.

| Corner | Start | Timing runs (address, data) | Timing CPU time (s) | Model bench CPU time, user and system (s) | Wall time (m:s) | Peak memory (GB) |
|---|---|---|---|---|---|---|
| ss | coarse | 6, 7 | 439 | 752 | 12:31 | 2.98 |
| ss | committed boundaries | 1, 1 | 156 | 448 | 7:27 | 2.98 |
| tt | coarse | 7, 7 | 429 | 628 | 10:27 | 2.98 |
| tt | committed boundaries | 1, 6 | 187 | 384 | 6:23 | 2.98 |
| ff | coarse | 6, 7 | 414 | 980 | 16:18 | 2.98 |
| sf | coarse | 6, 7 | 447 | 684 | 11:23 | 2.98 |
| fs | coarse | 7, 7 | 469 | 692 | 11:31 | 2.99 |

Timing CPU time is the sum of the ngspice runs that the search printed, the output testbench included (47 to 54 s). The ff run also holds the idle macro. From the committed boundaries the model bench took 304 s less at ss (40 %) and 244 s less at tt (39 %). At ss every bracket closed in the first run. At tt all but one did, and DIN setup on the data testbench took five more runs of 4 to 10 cycles (19 s in all).

Figures at ss, in ns at the pins, from the coarse start and from the committed boundaries:

| Figure | Coarse | Committed boundaries | Difference (ps) |
|---|---|---|---|
| address_tsu_a_ns | -0.0213 | -0.0213 | 0.0 |
| address_tsu_we_ns | -0.4378 | -0.4379 | -0.1 |
| address_tsu_re_ns | -0.5369 | -0.5370 | -0.1 |
| address_th_a_ns | -0.4262 | -0.4239 | +2.3 |
| address_th_we_ns | -0.2392 | -0.2370 | +2.2 |
| address_th_re_ns | -0.2236 | -0.2213 | +2.3 |
| data_tsu_din_ns | -0.8002 | -0.8002 | 0.0 |
| data_tsu_we_ns | -0.4415 | -0.4415 | 0.0 |
| data_th_din_ns | +0.1370 | +0.1392 | +2.2 |
| data_th_we_ns | -8.8081 | -8.8081 | 0.0 |
| toh_ns | 2.0381 | 2.0381 | 0.0 |

Every figure at ss is within the 20 ps bracket of the committed one. A point 10 ps inside the middle of a bracket narrower than 20 ps lies up to a few ps inside its last passing point, so a figure can come out that much more pessimistic. The boundaries that the ss run wrote were the committed ones.

At tt every figure moved by 3 ps or less except DIN setup on the data testbench, which came out one bracket later, -0.5155 ns against -0.4955 ns. The point at -0.52 ns planned failed in the coarse search with a margin of -0.012 (the write 11 % long) and passed here with +0.002, so both straddling points passed and the search went on to bracket it again between -0.52 and -0.54 ns. The same point is judged differently in runs of different composition, by about 1.4 % of write time, so DIN setup is only as repeatable as that at tt. The worst data setup is WE's, so t_su_ns did not move, and the run would write a DIN boundary 20 ps further out.

Figures at tt, in ns at the pins:

| Figure | Coarse | Committed boundaries | Difference (ps) |
|---|---|---|---|
| address_tsu_a_ns | -0.0739 | -0.0725 | +1.4 |
| address_tsu_we_ns | -0.2829 | -0.2830 | -0.1 |
| address_tsu_re_ns | -0.3374 | -0.3353 | +2.1 |
| address_th_a_ns | -0.2393 | -0.2371 | +2.2 |
| address_th_we_ns | -0.1463 | -0.1442 | +2.1 |
| address_th_re_ns | -0.1464 | -0.1442 | +2.2 |
| data_tsu_din_ns | -0.4955 | -0.5155 | -20.0 |
| data_tsu_we_ns | -0.2905 | -0.2905 | 0.0 |
| data_th_din_ns | +0.1211 | +0.1211 | 0.0 |
| data_th_we_ns | -9.3552 | -9.3521 | +3.1 |
| toh_ns | 1.3147 | 1.3147 | 0.0 |

The model's read, standby, sleep and wake figures were the same in both runs at both corners, and every datasheet_error_pct was 0.

The timing testbench alone, `signoff sim signoff/ciestor.toml timing --corner ff,sf,fs -j 1`, started from the committed boundaries that the coarse runs had written and took 496 s of CPU time for the three corners (0.51 GB). At sf and fs every bracket closed in the first run, and every figure was within 4 ps of the coarse run's. At ff DIN setup did not close: the point at -0.4241 ns planned passed with a margin of +0.023, where the coarse search had failed -0.4219 ns with -0.017, and after two more runs data_tsu_din_ns came out 17.9 ps later. Every other figure at ff was within 5 ps.

DIN setup is the one sweep whose verdict near its boundary changes with the run, at tt and at ff. The data testbench keeps ngspice's default truncation check with a 0.5 ns tmax (note on setup, hold and output hold), and that is the likely cause. It does not move t_su_ns, which WE sets at every corner.

## What was not run

The model bench from the committed boundaries was run at tt and ss only, and the timing testbench alone at ff, sf and fs. A boundary that has moved was tried only on made-up pass and fail functions (tests/test_timing.py), where the search went on and found it. The data testbench was not given a sharper step for DIN setup.
