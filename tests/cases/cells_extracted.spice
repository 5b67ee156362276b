* The cells of bench access
* ciestor_array, extracted by Magic
.subckt ciestor_array BL0 WL0 VDD VSS
X0 BL0 WL0 xr0c0_Q VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
Cw0 BL0 VSS 1.2e-15
.ends ciestor_array
.subckt latch_half IN OUT VDD VSS
XM2 OUT IN TAIL VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
.ends latch_half
