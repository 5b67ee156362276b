# CI cuts of release 0.4

Release 0.3's CI took 45 to 58 minutes of wall time and 202 CPU minutes at `signoff run -j 7` on
eight cores. The cuts below keep every row and every corner, and were chosen from the per-testbench
costs in the README's Simulation cost table, the largest first. Every figure here is CPU time
(user plus system) from GNU time or from the model bench's own per-run report, one ngspice thread
a run, measured on this machine with other runs beside it. Expect a few percent of scatter from
run to run.

## What was cut

| Cut | Before | After | Saved in CI |
|---|---|---|---|
| The timing decks ran twice, as three testbenches and inside the model bench. The testbenches are gone, and the model bench prints the timing figures. | 318 s a corner (timing_address 101, timing_data 124, timing_output 94, at tt) | 0 | about 26 min over five corners |
| The leakage blocks ran twice, in the leakage testbench and in the model bench. The testbench is gone, and the model bench runs the idle macro itself, at ff only, where standby_model and cell_standby judge it. | 230 s (leakage testbench at tt, run at ff in CI) | 135 s for the idle macro inside the model bench at ff | about 1.6 min |
| The model bench's column run wrote the inverse word and the word into row 15 before the read, 64 ns in all. It now presets row 15 by the extracted array's flat node names, reads once and stops 4 ns after the edge, before the falling edge. | 1246 s over five corners (316 s at tt, 524 s at fs) | 462 s over five corners | about 13 min |
| The model's reference read on the extracted macro wrote the inverse word, the word and then read (90 ns). It now writes the word and reads it back (70 ns). | 71.8 s at tt | 64.0 s at tt | about 0.7 min |
| The decoder fault was aimed at the unique row, a 32-cycle macro run. The decoder testbench now prints the wrong lines where it used to stop on a missing edge, and the fault is aimed at decoder_rows. | 201 s (unique at tt) | 23 s (decoder at five corners) | about 3 min |
| The sense fault was aimed at datasheet_read at fs, a whole model bench run. It is now aimed at model_sense, a short command testbench. | 718 s (model bench at tt; fs is slower) | 43 s (model_sense at five corners) | about 11 min |

The new rows cost little. model_sense runs at five corners in 43 s in all. datasheet_read,
datasheet_standby and cell_standby take their figures from the model bench that already runs.

## The column run

The column run took 316 s at tt and 162 s at ss with its two write cycles (1,166 and 917 time
points). At tt about 300 of the points fell between 54 and 59 ns, after the read, where no node
that the run saves moves. A single read from a preset row, run past the falling edge, took 60 s
at tt, but at ss the step fell to a few picoseconds just before the falling edge at 20 ns, again
with no saved node moving, and one such run inside the model bench went on for over 14 minutes
before it was stopped. The run now ends
at 14 ns. DOUT15 is checked low at 13.8 ns in place of the flip-flop's capture, and the flip-flop
stays on DOUT15 as its load. The macro reference still checks every flip-flop.

Presetting the other 240 cells as well made the run slower (114 s against 65 s at tt, 233 s
against 163 s at ss), and leaving row 15 to the operating point was slower at ss (254 s), so only
row 15 is preset. The table compares the two decks run in batch ngspice on the same cell netlist
with the sign-off's start-up file, two or three runs at a time. The ff, sf and fs headers were
written for this comparison in the sign-off's form, not by the sign-off.

| Corner | Release 0.3 deck: points | CPU time (s) | Release 0.4 deck: points | CPU time (s) |
|---|---|---|---|---|
| tt | 1,166 | 315.9 | 588 | 68.2 |
| ss | 917 | 161.7 | 709 | 165.9 |
| ff | 822 | 84.0 | 589 | 76.8 |
| sf | 927 | 159.7 | 578 | 69.7 |
| fs | 1,468 | 524.2 | 590 | 80.9 |
| all five | | 1,245.5 | | 461.5 |

## The sense trip and t_sense

The model splits the read at the sense trip: t_bitline runs from RWL15 to RBL15 at the trip and
t_sense from there to DOUT15. The trip used to come from a spare sense stage whose input ramped over
the column run. SO lags that ramp, so the trip read 1.0065 V at tt over a 64 ns ramp and 1.037 V
over an 18 ns ramp. The sense run now sweeps the spare stage in DC after its transient, which gives
0.9921 V at tt (a 10 mV step, within 1 µV of a 1 mV step), and the model bench splits the column
run at the same trip. The sweep costs about 5 s, because the short deck is small. On the whole
macro the same kind of sweep once took most of a 10 minute run.

t_sense now comes from the sense run, a short deck with one column's periphery, 16 schematic
bitcells, the row driver of row 15 and the harness's flip-flop on DOUT15. RBL15 and RWL15 carry the
extracted array's capacitance on those nets (13.65 fF and 17.79 fF in release 0.4), read from the sign-off's cell
netlist. At the same trip its t_sense is 8 to 21 ps shorter than the column run's on the extracted
array, so the model's read access is about 1.1 to 1.3 % short of the block runs that time the
whole read.

| Corner | Trip (V) | t_bitline, column run (ns) | t_sense, column run (ns) | t_sense, sense run (ns) |
|---|---|---|---|---|
| tt | 0.9921 | 0.3706 | 0.2035 | 0.1921 |
| ss | 0.8172 | 0.6374 | 0.3544 | 0.3337 |
| ff | 1.2090 | 0.2429 | 0.1443 | 0.1367 |
| sf | 0.8459 | 0.3858 | 0.2311 | 0.2175 |
| fs | 0.9254 | 0.5520 | 0.3057 | 0.2887 |

## The sense fault against model_sense

With the sense stage's widths swapped, the trip falls by 0.08 to 0.21 V. Part of the extra delay is
the time that RBL takes to reach the lower trip, which belongs to t_bitline, so the short bench,
which reruns only the sense stage, sees about half of the change in read access. Against the
committed parameters of release 0.3 the fault moved sense_error_pct to 7.24 % at tt, 7.16 % at ss,
5.41 % at ff, 10.54 % at sf and 4.98 % at fs (`signoff sim` on a patched copy), and the good
circuit gave 1.35 to 3.34 %. Against parameters regenerated with the sense run, the good circuit
gives 0 % and the fault about 7 to 13 %. The row's limit is therefore 5 %, not 10 %, so that it
fails at tt and at every corner once the parameters are regenerated.

## The model bench after the cuts

`signoff sim signoff/ciestor.toml model --corner C`, tt and ss side by side, then ff. The committed
parameters are still those of release 0.3, so datasheet_error_pct shows the new split of the read
and the new sense run, and falls to 0 once the parameters are regenerated.

| Figure | tt | ss | ff |
|---|---|---|---|
| sense_trip_v | 0.9921 | 0.8172 | 1.2090 |
| t_wordline_ns | 0.4479 | 0.6571 | 0.3528 |
| t_bitline_ns | 0.3706 | 0.6373 | 0.2429 |
| t_sense_ns | 0.1921 | 0.3337 | 0.1367 |
| model_read_ns | 1.0110 | 1.6280 | 0.7320 |
| macro_read_ns | 1.0254 | 1.6528 | 0.7433 |
| read_error_pct (model_read, at most 15 %) | 1.4071 | 1.5025 | 1.5186 |
| datasheet_error_pct (at most 10 %) | 1.0763 | 1.2735 | 1.0811 |
| datasheet_standby_error_pct (at most 10 %) | 0.0000 | 0.0000 | 0.0000 |
| standby_error_pct (ff, at most 15 %) | | | 0.0008 |
| cell_standby_error_pct (ff, at most 15 %) | | | 1.6318 |
| CPU time, user and system (s) | 491.3 | 594.5 | 618.7 |
| Peak memory (GB) | 2.91 | 2.91 | 2.90 |

At tt the runs inside took 8 s (sense), 47 s (word line), 58 s (column), 285 s (the three timing
decks), 1 s (leakage blocks) and 79 s (macro). The timing decks are now the largest part of the
bench.

## The whole spec at two jobs

`signoff run signoff/ciestor.toml --only faults -j 4` first reruns the whole spec of the clean
project at two jobs, then each fault at one. Both faults failed their rows (decoder_rows with 4
lines at every corner in 18 s, model_sense at 4 of 5 corners in 29 s), but the clean spec had not
finished after signoff's 60-minute limit, so the check ended in an error. Under GNU time that run
took 6,563 s of user and 113 s of system time, about 111 CPU minutes, in 60 minutes of wall time,
with only the last own rows left. Every model bench corner had finished, and its block runs took
541 s at tt, 600 s at ss, 677 s at ff with the idle macro, 609 s at sf and 514 s at fs, 49 minutes
in all. read_error_pct was 1.37 to 1.69 %, datasheet_error_pct 1.08 to 1.27 % and
datasheet_standby_error_pct 0 at every corner. A whole CI run on two cores therefore needs about
an hour for the spec alone, inside CI's 120 minutes.

## Jobs

`make test` runs `signoff run` with as many jobs as the machine has cores, but no more than
MemAvailable holds at 3.2 GB a macro run, and at least one. On an idle eight-core machine with
23 GB available that gives 7, and on a two-core machine 2. It prints the count that it chose.
