# Cell leakage below the gmin floor

The first cell standby run (benches/cell_leakage.sp at ff, 1.98 V and 70 C) gave 21.8 pA a cell, and a single off nfet_01v8 of 0.42/0.15 gave almost the same current at 27 C as at 70 C. That current is ngspice's default gmin of 1e-12 S across each junction (about 2 pA at 1.8 V), not the devices. With `.option gmin=1e-16` the nfet rises about twentyfold from 27 C to 70 C as expected, and the cell draws 9.6 pA at ff and 0.72 pA at tt. The cell leakage testbench now sets gmin to 1e-16. Note that a testbench run at the default gmin adds about 2 pA a junction, which is small against the array's 2 uA limit but larger than the cell itself.
