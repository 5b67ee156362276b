# Timing search from the committed boundaries

The timing search used to start every corner from the same coarse offsets and took six or seven runs of the address testbench and seven of the data testbench to bracket every boundary to 20 ps. At about 430 s of CPU time a corner it was the largest part of the model bench, and CI repeated it at five corners on a circuit that had not changed.

The search now starts from the boundaries of the last search at the same corner. model/params/CORNER.svh holds, for each of the ten sweeps, the middle of its last bracket in planned ns (BOUNDARY_ADDRESS_A_SETUP_NS and the nine others). The first run holds the reference point and, for every sweep, one point 10 ps inside and one 10 ps outside that boundary. When the inside point passes and the outside one fails, the bracket is closed. Otherwise the sweep goes on by the rules of the coarse search, from the points it has, and the coarse offsets are tried before the further ones where every point passed. The figures are still the search's own, taken at the points that it ran. A missing or garbled boundary stops the bench, and the coarse start runs only when CIESTOR_TIMING_START=coarse asks for it (`python3 scripts/model_params.py --coarse CORNER`), for a corner without boundaries.

## Measurements

Each run is `signoff sim signoff/ciestor.toml model --corner C --out DIR` under GNU time, on the extracted array, on 8 cores shared with other jobs. The coarse runs had CIESTOR_TIMING_START=coarse and ran exactly the runs and points of the search before this change, which the logs of the last `make model-params` confirm point for point. Their parameter files were copied into model/params/ by `python3 scripts/model_params.py --from DIR CORNER`, and every value but the new boundaries came out as committed. The runs from the committed boundaries read those files.

| Corner | Start | Timing runs (address, data) | Timing CPU time (s) | Model bench CPU time, user and system (s) | Wall time (m:s) | Peak memory (GB) |
|---|---|---|---|---|---|---|
| ss | coarse | 6, 7 | 439 | 752 | 12:31 | 2.98 |
| ss | committed boundaries | 1, 1 | 156 | 448 | 7:27 | 2.98 |
| tt | coarse | 7, 7 | 429 | 628 | 10:27 | 2.98 |
| tt | committed boundaries | TT_WARM_RUNS | TT_WARM_TIMING | TT_WARM_CPU | TT_WARM_WALL | TT_WARM_MEMORY |

Timing CPU time is the sum of the ngspice runs that the search printed, the output testbench included (47 s at ss). At ss the model bench took 304 s less, 40 % of its CPU time. Every bracket closed in the first run.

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

Every figure is within the 20 ps bracket of the committed one. A point 10 ps inside the middle of a bracket narrower than 20 ps lies up to a few ps inside its last passing point, so a figure can come out that much more pessimistic, never less. The boundaries that the run wrote were the committed ones, so a later `make model-params` on the same circuit changes only such figures.

TT_FIGURES

## What was not run

The runs from the committed boundaries were made at tt and ss only. ff, sf and fs got their boundaries from coarse runs, and CI runs them from the committed boundaries. A boundary that has moved was tried only on made-up pass and fail functions (tests/test_timing.py), where the search went on and found it.
