* Hold static noise margin, latch halves with the loop open

* Supply
vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 1 $ supply grid
vground VSS 0 0

* Sweep source, shared by both halves
vsweep sweep_src 0 0
rsweep sweep_src SWEEP 1k $ source impedance, no DC drop into gates

* Halves as in the bitcell: xq drives Q from QB, xqb drives QB from Q
xq SWEEP Q VDD VSS latch_half
xqb SWEEP QB VDD VSS latch_half

.save v(SWEEP) v(Q) v(QB)
* Keep the sweep on a .dc line, because {vdd} is not expanded inside .control.
.dc vsweep 0 {vdd} 2m

.control
set wr_singlescale
set wr_vecnames
run
wrdata snm.dat v(SWEEP) v(Q) v(QB)
.endc

.end
