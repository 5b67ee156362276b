# Column periphery

Each column has four leaf cells, joined in the ciestor_column subcircuit: bl_precharge, write_driver, rbl_keeper and sense. While PCHB is low, BL, BLB and RBL are held at VDD. In a write, WCLK opens one of the two NMOS stacks of the write driver, so BL falls for a 0 and BLB falls for a 1. In a read, a cell that stores 0 pulls RBL down through its read stack, the skewed inverter trips, SO rises and turns the half keeper off, and DOUT falls. DOUT is high for a stored 1 and while the clock is low.

## Devices

| Cell | Device | Type | W/L (um) | Reason |
|---|---|---|---|---|
| bl_precharge | M1, M2 | pfet_01v8 | 0.84/0.15 | restore about 20 fF of BL or BLB from 0 V in under 0.4 ns at ss |
| bl_precharge | M3 | pfet_01v8 | 0.42/0.15 | equaliser, only evens out the last few tens of mV |
| write_driver | M1 | pfet_01v8_hvt | 0.84/0.15 | DIN inverter pull-up, hvt because it leaks while DIN is high and DIN settles long before WCLK |
| write_driver | M2 | nfet_01v8 | 0.42/0.15 | DIN inverter pull-down |
| write_driver | M3, M5 | nfet_01v8 | 1.0/0.15 | WCLK devices at the top of each stack, wide enough to empty BL in about 0.2 ns |
| write_driver | M4, M6 | nfet_01v8 | 1.0/0.15 | data devices at the foot of each stack |
| rbl_keeper | M1 | pfet_01v8 | 0.84/0.15 | RBL precharge |
| rbl_keeper | M2 | pfet_01v8 | 0.42/1.0 | half keeper, a fifth of one read stack at fs and 0 °C |
| sense | M1 | pfet_01v8_hvt | 6.0/0.15 | strong pull-up of the skewed inverter, hvt because it is off while RBL is precharged (release 0.5) |
| sense | M2 to M7 | nfet_01v8 | 0.42/0.15, six stacked | weak pull-down that lifts the trip point (release 0.5; two of 0.42/0.5 before) |
| sense | M10, M8 | pfet_01v8 | 1.68/0.15, in series | DOUT pull-up of the NOR2 of SO and SLEEP, each twice the old 0.84 um inverter pull-up, so that the pair rises as it did (release 0.6) |
| sense | M9 | nfet_01v8 | 0.84/0.15 | DOUT pull-down from SO, into the flip-flop D pin and wire |
| sense | M11 | nfet_01v8 | 0.42/1.0 | holds DOUT at 0 in sleep, long so that it adds little leakage while awake (release 0.6) |

## Keeper and sense margins

These figures come from DC runs of the devices alone, outside the column testbench, with the sense stage of release 0.4. The note on the low-leakage sense stage gives the trip of the stage of release 0.5, within 0.013 VDD of these at every corner.

| Corner | Sense trip (V) | Trip / VDD | Keeper current at RBL = 0.9 V (uA) | Read stack current at RBL = 0.9 V (uA) |
|---|---|---|---|---|
| tt, 1.8 V, 27 °C | 0.985 | 0.55 | 11.2 | 69 |
| ss, 1.62 V, 0 °C | 0.817 | 0.50 | 6.1 | 41 |
| ff, 1.98 V, 70 °C | 1.187 | 0.60 | 17.7 | 97 |
| sf, 1.62 V, 70 °C | 0.843 | 0.52 | 6.5 | 63 |
| fs, 1.62 V, 0 °C | 0.917 | 0.57 | 8.5 | 42 |

With the keeper fully on and one cell storing 0, RBL settles at 77 mV at fs and 0 °C, so the keeper loses clearly. The leakage it must cover is small: an unselected cell storing 0 draws about 3 pA from RBL at sf and 70 °C, and the selected cell of a read of 1 about 13 pA, against a keeper that gives several uA.

A pfet_01v8_lvt pull-up (2/0.35) would lift the trip to about 0.62 VDD, but it leaks about 0.5 uA a column at ff, so it is not used. Lengthening M1 to 0.18 um cuts its leakage by about 50 at ff, but it pulls the trip down by about 65 mV.

## Testbench results

The column testbench drives PCHB, WCLK, WL, RWL and DIN through kit buffers (since release 0.6 the first four and the column's gates from VDDP, behind the sleep header), loads the bitlines with 16 bitcells and 8 fF of wire each, and captures DOUT in a sky130_fd_sc_hd__dfxtp_1 on the falling clock edge. It runs write 0, read 0, write 1 and read 1 at 50 MHz. Figures are from the schematic, with the sense stage of release 0.4. The note "Active rows behind the sleep header" gives those of release 0.6.

| Corner | read0_ns | rbl_to_dout_ns | write_ns | rbl1_min_v | dout1_min_v | precharge_ns | errors |
|---|---|---|---|---|---|---|---|
| tt | 1.30 | 0.46 | 0.10 | 1.787 | 1.800 | 0.25 | 0 |
| ss | 1.68 | 0.79 | 0.18 | 1.610 | 1.620 | 0.38 | 0 |
| ff | 1.13 | 0.33 | 0.08 | 1.965 | 1.979 | 0.18 | 0 |
| sf | 1.36 | 0.50 | 0.12 | 1.613 | 1.619 | 0.31 | 0 |
| fs | 1.51 | 0.66 | 0.14 | 1.606 | 1.619 | 0.28 | 0 |

Note that read0_ns starts at the bench clock, and the bench places RWL about 0.8 ns after it (0.7 ns at the buffer input plus the buffer), which stands in for clock_gen and the row driver. rbl_to_dout_ns is the column's own part. The write time is short because BL is already low when WL rises, since WCLK leads WL by the row driver.

## WE and RE together

With WE and RE high in the same cycle, both WL and RWL of the addressed row rise, so the addressed
cell takes DIN and DOUT is undefined. The column testbench shows this in two more cycles after the
read of 1: cycle 5 raises WCLK, WL and RWL with DIN at 0, cycle 6 the same with DIN at 1. It
checks the addressed cell in the low phase after each of these cycles (|Q − QB| at least 0.9 VDD
with the written sign) and the 15 other cells of the column, which must still hold 0, and prints
the count of cells that fail as we_re_errors. The row column_we_re holds it at 0. It was 0 at all
five corners, with the addressed cell at the full supply of the written sign each time. DOUT is
not judged in these cycles.

## Open points

- Release 0.4 left the sense pull-up leaking about 29 nA a column at ff while RBL is precharged. The hvt pull-up of release 0.5 brings the whole column to 0.063 nA at ff (idle testbench).
- The bitline loads are lumped to ground, so coupling from a neighbouring RBL or from the column's own BL swing onto RBL is not in these figures.
