# Operating point of the collapsed macro

The first wake run at fs (1.62 V, 0 °C) did not finish. With SLEEP high and VDDP held at 0 V by `.ic`, dynamic gmin stepping ran for over five minutes, failed, and true gmin stepping followed. The other four corners found the same operating point in about 20 s.

The failure is numerical and needs the array and the collapsed periphery together. Each of the following was run at fs with a 0.2 ns transient, KLU and `.option noopiter`:

| Circuit | VDDP at the start | Operating point |
|---|---|---|
| clock_gen, the decoder or one column alone, behind the header | 0 V by `.ic` | found |
| ciestor_periphery alone, inputs from sources | 0 V by `.ic` | every stepping failed, then a transient operating point |
| ciestor_periphery alone | 1 mV, 50 mV or 200 mV by `.ic`, or free | found |
| ciestor_periphery with schematic bitcells on column 0, Q preset | 1 mV | found by dynamic gmin stepping |
| the same on columns 0 and 15 | 1 mV, 100 mV | every stepping failed, then a transient operating point |
| the same on all 16 columns | 1 mV | found after 394 s |
| the whole wake deck | 1 mV | found after 2,818 iterations and 681 s |
| the whole wake deck, cells not preset | 1 mV | every stepping failed, then a transient operating point, which left VDDP at 0.30 V |

Neither the default solver, nor a spice3 gmin ladder of 20 steps, nor `.option rshunt=1e12` found it, and on the whole deck more plain Newton iterations (itl1 300) and source stepping alone were both still searching after several minutes. A larger device gmin did find it. On the periphery with schematic bitcells on columns 0 and 15, `.option gmin=1e-11` or 1e-10 found the operating point in about 3 s with VDDP at 1 mV or at 0 V, and so did `rshunt` of 1e9 to 1e11 Ω. On all 16 columns, gmin 1e-11 with VDDP at 0 V took 18 s.

The sleep_wake and sleep_entry decks therefore set `.option gmin=1e-11`, which leaves VDDP's initial condition at exactly 0 V. The wake at fs then finds its operating point in 22 s. The added conductance puts about 18 pA across each junction at 1.8 V, which shows only in the current before SLEEP falls (about 30 to 45 nA, which the wake charge subtracts) and is far below the milliamperes of the wake and the microamperes of an access. The sleep_current deck keeps gmin at 1e-16, because its figure is leakage. It runs at ff and at tt 37 °C, where its operating point converged without stepping at ff.

Note that a transient operating point does not hold a node at its `.ic`, so a run whose log shows "Transient op started" has not started from the state that the deck sets.

## The sleep current away from its rows' corners

The datasheet's curve runs the sleep_current deck at tt from 0 to 70 °C. At 0, 27, 37 and 70 °C its operating point converged. At 50 °C the plain Newton iterations and dynamic gmin stepping failed on a singular matrix at the floating WCLK net of the decoder (xperiphery.wclkrows), and true gmin stepping was still searching after 17 minutes, with `.option noopiter` as well as without. The run was stopped, and the curve leaves 50 °C out. The rows of the deck (ff and tt at 37 °C) are not affected, but a new corner or temperature of the sleep current must check that its log shows no "Transient op started" and no stepping left unfinished. A weak tie from the floating clock nets to VSS in the deck might let the operating point converge; it was not tried.
