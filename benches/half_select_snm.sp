Ciestor read butterfly of the half-selected cell, bitlines held at VDD

* Supply
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1 $ supply grid

* Sweep source, shared by both halves
vsweep sweep_src 0 0
rsweep sweep_src sweep 1k $ source impedance, no DC drop into gates

* Halves as in the bitcell, each with its access device on from a bitline at VDD
xsnmq sweep snm_q vdd 0 latch_half
xsnmqb sweep snm_qb vdd 0 latch_half
* The bitcell's N5
xaccessq vdd vdd snm_q 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The bitcell's N6
xaccessqb vdd vdd snm_qb 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.save v(sweep) v(snm_q) v(snm_qb)
.dc vsweep 0 {vdd} 2m

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata half_select_snm.txt sweep snm_q snm_qb
let points = length(snm_q)
print points
.endc
.end
