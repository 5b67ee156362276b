* The cells of bench model_sense
* ciestor_array, extracted by Magic
.subckt ciestor_array BLB15 RBL14 RBL15 RWL15 VDD VSS
X0 RBL15 RWL15 xr15c15_r1 VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15

Cw0 RBL15 VSS 1.0e-14
Cw1 BLB15 RBL15 2.5e-16
Cw2 rbl15 RWL15 0.5f
Cw3 RWL15 VSS 1.7e-14
Cw4 RBL14 VSS 9e-15
.ends ciestor_array
* A second definition, which ngspice ignores
.subckt ciestor_array RBL15 RWL15 VSS
Cw9 RBL15 VSS 1e-12
.ends ciestor_array
