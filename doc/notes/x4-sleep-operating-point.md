# Operating point of the 64 x 4 macro in sleep

The first sleep run of the 64 x 4 macro at tt 37 °C (`signoff sim signoff/ciestor.toml x4_sleep
--corner tt --at temp=37`) did not finish. Its log warned of a singular matrix at the way select
xperiphery.cs3 and went into dynamic gmin stepping, where it was still searching after 6 minutes of
CPU time. The same deck at ff found its operating point in about 150 s, with one warning at
xperiphery.cs1_0.

With VDDP collapsed, the column predecoder that drives CS[3:0] has no supply, so the way selects
and their wires across the mux strip are held only by leakage. It is the same kind of floating net
as the decoder's WCLK, on which the 16 x 16 sleep deck failed at tt 50 °C (note on the operating
point of the collapsed macro).

The x4_sleep deck now starts CS0 to CS3 at 0 V by `.ic`, as it starts VDDP. A collapsed VDDP
leaves them near VSS anyway, and the transient releases them. The run at tt 37 °C then found its
operating point and took 105 s in all, with every cell on its checkerboard at both ends of the
window and the sleep current 0.254 nA. The deck keeps gmin at 1e-16, because its figure is leakage.

Two cuts of the idle deck's cost were tried at tt 37 °C and dropped. Setting Q alone in place of
both storage nodes made the operating point slower (over 13 minutes against about 3.5), and steps of
up to 5 ns in place of 1 ns made the 40 ns transient slower (over 8 minutes in all against 7.3),
because each step took more Newton iterations at gmin 1e-16. The idle deck keeps both storage nodes
and the 1 ns step of the 16 x 16 deck. A run at ff took about 225 s. Both 64 x 4 decks now run
20 ns and take their figures from 10 to 20 ns, half the 16 x 16 window, which cut the sleep runs at
ff and at ff 37 °C from 311 to 211 s of CPU time with the same currents to three digits.

The idle run's cost was traced with `rusage all` at tt 37 °C, each deck run alone with the
sign-off's ngspice settings. The 16 x 16 idle macro (the idle testbench's leakage_macro deck) took
346 s: 326 s for its operating point and 9 s for its 40 ns transient, whose 101 iterations
factored the matrix in 5 s. The 64 x 4 idle deck, then still 40 ns long, took 437 s: about 208 s
for its operating point and 219 s for the transient, whose 503 iterations spent 193 s factoring,
about 0.38 s a factorization against 0.05 s. The 64 x 4 matrix is about eight times dearer to
factor at gmin 1e-16 and needs five times the iterations a step; the cause was not found, and KLU,
which might factor it faster, went into gmin stepping on the operating point and was stopped
after 6 minutes. In CI this run varied from about 6 to about 16 minutes.
