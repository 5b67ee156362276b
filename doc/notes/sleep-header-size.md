# Sleep header and reservoir size

The periphery runs from VDDP behind sleep_header, so every access draws its charge through the header and VDDP droops at each edge. The droop lowers the word lines' high level, slows the sense stage and leaves the precharge PMOS, whose sources are on VDD, slightly on while PCHB sits at VDDP. The header is a pfet_01v8 at L = 0.35, eight fingers of 4.5 um, for the reasons given in the Retention mode section of the architecture (a 10 ns wake at ss with far less leakage than an hvt header of the same wake). The reservoir was then sized for the droop that read access can afford.

Each candidate ran the access testbench at ss (1.62 V, 0 °C) with `signoff sim`, on the extracted array (the access script reports which array it ran), with VDDP written out. The droop is the lowest VDDP in each cycle below the 1.62 V supply, and is the same within 7 mV in every cycle of the write and the reads.

| Header | Reservoir (MOS capacitors, nfet_01v8 8 x 8 um) | VDDP droop (mV) | Read access (ns) | Write time (ns) |
|---|---|---|---|---|
| none (release 0.5) | none | 0 | 1.892 | 0.167 |
| 8 x 4.5 um | 8, 4.0 pF | 63 (3.9 % of VDD) | 2.099 | 0.189 |
| 8 x 4.5 um | 20, 10.1 pF | 42 (2.6 %) | 2.028 | 0.179 |
| 8 x 9.0 um | 8, 4.0 pF | 45 (2.8 %) | 2.030 | 0.183 |

One nfet_01v8 capacitor of 8 x 8 um measured 505 fF at tt with its gate at 1.8 V (7.9 fF per um2), and eight through mult measured eight times that.

The 4.0 pF reservoir keeps the droop inside the 5 % of VDD that the plan allows and read access well inside its 2.5 ns target at ss. Read access still grows by 11 %, of which a larger reservoir or a wider header wins back only 4 points, at 2.5 times the wake charge or twice the header's leakage. Every wake recharges the reservoir and the periphery's own capacitance from VDD, so the smaller reservoir is kept.
